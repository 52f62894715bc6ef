"""Sizing of genpadrx's distributed ESD ladder: the ABCD section method at f_max.

The ladder of one leg is four shunt nodes (the pad node and three more) joined by three line
segments, each a lumped inductor L with a series R for Q = 10 at 8 GHz, and ended in the
receiver's load Y(f) (the termination, the secondary stage and the buffer's gate). Every node
carries part of the ESD diodes' capacitance plus a fixed parasitic (the pad, wiring).

Two ways to size it:

* ``--cnodes C1,C2,C3,C4`` fixes the node capacitances and sets only the inductors, by the
  section method of Ito, Banerjee and Dutton (2002), Section VI, eqs. 13-17, with a lumped L for
  the line: from the load end, each segment's L cancels the imaginary part of the impedance at
  f_max. Nothing then cancels the pad node itself.
* ``--cdiode CTOTAL`` gives the total diode capacitance of a leg; the tool chooses its split over
  the four nodes (at least ``--t1-min`` of it at the pad node, where the ESD current enters) and
  the three inductors together, starting from the section method, so that the least return loss
  over ``--fmin`` to ``--fmax`` is as large as it can be (L1 then also compensates the pad node).
  Each segment stays within 150 pH and ``--l-max`` (default 700 pH, the segment budget).
* ``--cdiode CTOTAL --rl-min DB`` weights the ladder to the pad: the tool finds, by bisection to
  0.005, the largest pad-node share (at least ``--t1-min``) whose split and inductors, chosen as
  above, still hold the least return loss over the band at DB or more. A pad-node section with more
  junction edge drops less voltage in an ESD discharge (the charged-device discharge's first
  nanosecond sees the pad node's section first), so this spends the return loss's margin on it.

``--write`` emits the .params that ip/esd_ladder.sp includes: each section's NMOS and PMOS diode
width (from the capacitance per um of edge of each, and the NMOS to PMOS edge ratio) and the three
inductances. Bad input exits 2 with one line saying why.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

#: The line segments' Q is specified at 8 GHz whatever band is sized (specification: "a Q of 10 at 8 GHz").
Q_FREQ = 8e9
#: Segment inductance budget (architecture, Budgets: segments); --l-max sets another upper bound.
L_MIN, L_MAX = 150e-12, 700e-12

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(f|h|hz|ohm|s)?$", re.I)


class InputError(ValueError):
    """Input that the tool cannot size from; its text is the one line printed."""


def parse_value(text: str) -> float:
    """A SPICE-style number: 230f, 0.8, 8e9, 8g, 1meg, with an optional unit after the scale (F, H, Hz, ohm, s)."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise InputError(f"cannot read the number '{text}'")
    value = float(match[1])
    if match[2]:
        value *= _SUFFIX[match[2].lower()]
    if not math.isfinite(value):
        raise InputError(f"the number '{text}' is not finite")
    return value


def parse_list(text: str, what: str) -> list[float]:
    words = [word for word in text.split(",") if word.strip()]
    if not words:
        raise InputError(f"no {what} given")
    return [parse_value(word) for word in words]


def check_capacitance(c: float, what: str) -> float:
    """A capacitance of this IP lies between 0 and 1 pF; more is a missing scale (1 for 1f)."""
    if c < 0:
        raise InputError(f"{what} is negative: {c:g} F")
    if c > 1e-12:
        raise InputError(f"{what} of {c:g} F is not a pad node's (a missing scale such as f?)")
    return c


# ---------------------------------------------------------------------------------------------
# Two-port algebra (eqs. 13 and 14: the ABCD matrices of a series impedance and a shunt admittance)


def abcd_series(z):
    """ABCD of a series impedance Z (an array over frequency)."""
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def abcd_shunt(y):
    """ABCD of a shunt admittance Y."""
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(*stages):
    """The product of ABCD matrices, each of shape (2, 2, n)."""
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijn,jkn->ikn", total, stage)
    return total


def segment_r(l_h: float, q: float) -> float:
    """Series resistance of a lumped segment of inductance L and quality factor q at 8 GHz."""
    return 2 * math.pi * Q_FREQ * l_h / q


@dataclass
class Load:
    """The receiver's admittance at the line end, Y(f): a table, or a plain resistor."""

    freq: np.ndarray | None = None
    y: np.ndarray | None = None
    resistance: float | None = None

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if self.resistance is not None:
            return np.full(f.shape, 1 / self.resistance, dtype=complex)
        if f.min() < self.freq[0] * (1 - 1e-9) or f.max() > self.freq[-1] * (1 + 1e-9):
            raise InputError(f"the load table covers {self.freq[0]:g} to {self.freq[-1]:g} Hz, not {f.min():g} to {f.max():g} Hz")
        return np.interp(f, self.freq, self.y.real) + 1j * np.interp(f, self.freq, self.y.imag)


def read_load(text: str) -> Load:
    """--load: a resistance (50) or a CSV file of freq_hz, re_y_s, im_y_s rows ('#' lines are comments)."""
    try:
        resistance = parse_value(text)
    except InputError:
        resistance = None
    if resistance is not None:
        if resistance <= 0:
            raise InputError(f"the load resistance must be positive, not {text}")
        return Load(resistance=resistance)
    path = Path(text)
    if not path.is_file():
        raise InputError(f"the load '{text}' is neither a resistance nor a file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.lower().startswith("freq"):
            continue
        words = line.split(",")
        if len(words) != 3:
            raise InputError(f"{path}:{number}: expected freq_hz,re_y_s,im_y_s")
        rows.append([parse_value(word) for word in words])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows of load data")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise InputError(f"{path}: frequencies must be positive and rising")
    return Load(freq=table[:, 0], y=table[:, 1] + 1j * table[:, 2])


# ---------------------------------------------------------------------------------------------
# The ladder


def input_impedance(f, caps, inds, load: Load, q: float):
    """Zin at the pad of shunt C1, L1, C2, L2, ... Cn, then the load, over the frequencies f."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * math.pi * f
    stages = []
    for k, c in enumerate(caps):
        stages.append(abcd_shunt(1j * w * c))
        if k < len(inds):
            stages.append(abcd_series(segment_r(inds[k], q) + 1j * w * inds[k]))
    m = cascade(*stages)
    zl = 1 / load(f)
    return (m[0, 0] * zl + m[0, 1]) / (m[1, 0] * zl + m[1, 1])


def reflection(zin, z0: float):
    return (zin - z0) / (zin + z0)


def swr(gamma):
    g = np.minimum(np.abs(gamma), 1 - 1e-12)
    return (1 + g) / (1 - g)


def return_loss_db(gamma):
    return -20 * np.log10(np.abs(gamma))


def section_method(caps, load: Load, fmax: float, q: float) -> list[float]:
    """From the load end, each segment's L cancels the imaginary part of the impedance at f_max.

    At node k the impedance looking toward the load is Z_k = 1 / (jwC_k + 1/Z_{k+1}'), where
    Z_{k+1}' = R + jwL + Z_{k+1}; L_k is chosen so that Im(Z_{k+1}') = 0 (eq. 16 with a lumped L).
    """
    w = 2 * math.pi * fmax
    z = 1 / (load(np.array([fmax]))[0] + 1j * w * caps[-1])
    inds = []
    for c in reversed(caps[:-1]):
        l_h = -z.imag / w
        if l_h <= 0:
            raise InputError("the load is inductive at f_max; the section method has no positive L")
        inds.insert(0, l_h)
        z = 1 / (1j * w * c + 1 / (segment_r(l_h, q) + z.real))
    return inds


def band(fmin: float, fmax: float, points: int = 121):
    return np.geomspace(fmin, fmax, points)


def worst_gamma(caps, inds, load, q, z0, freqs) -> float:
    return float(np.max(np.abs(reflection(input_impedance(freqs, caps, inds, load, q), z0))))


def optimise(cdiode, cfixed, t1_min, tk_min, load, fmin, fmax, z0, q, l_max=L_MAX):
    """The diode split and the inductors that minimise the worst |S11| over the band.

    Variables: the shares of the diode capacitance at nodes 2..4 (node 1 takes the rest, at least
    t1_min) and L1..L3 within the segment budget, L_MIN to l_max (700 pH unless --l-max sets
    another). Deterministic: Nelder-Mead from fixed starts.
    """
    from scipy.optimize import minimize

    n = len(cfixed)
    freqs = band(fmin, fmax)

    def unpack(x):
        shares = np.abs(x[: n - 1])
        c_rest = shares * cdiode
        c1 = cdiode - c_rest.sum()
        caps = [cfixed[0] + c1] + [cfixed[k + 1] + c_rest[k] for k in range(n - 1)]
        inds = list(x[n - 1:] * 1e-12)
        return c1, caps, inds

    def cost(x):
        c1, caps, inds = unpack(x)
        penalty = 0.0
        if c1 < t1_min * cdiode:
            penalty += (t1_min * cdiode - c1) / cdiode * 10
        for share in np.abs(x[: n - 1]):
            penalty += max(0.0, tk_min - share) * 10
        for l_h in inds:
            penalty += max(0.0, L_MIN - l_h) / L_MIN * 10 + max(0.0, l_h - l_max) / l_max * 10
        return worst_gamma(caps, inds, load, q, z0, freqs) + penalty

    best = None
    for t1_share in sorted({t1_min, min(1.0, t1_min + 0.1), min(1.0, t1_min + 0.2)}):
        for tail in ([1, 1, 1], [1, 1, 0.5], [0.5, 1, 1]):
            rest = np.maximum(tk_min, (1 - t1_share) * np.array(tail[: n - 1]) / sum(tail[: n - 1]))
            caps0 = [cfixed[0] + t1_share * cdiode] + [cfixed[k + 1] + rest[k] * cdiode for k in range(n - 1)]
            try:
                inds0 = [min(max(l_h, L_MIN), l_max) for l_h in section_method(caps0, load, fmax, q)]
            except InputError:
                inds0 = [300e-12] * (n - 1)
            x0 = np.concatenate([rest, np.array(inds0) * 1e12])
            result = minimize(cost, x0, method="Nelder-Mead",
                              options={"maxiter": 4000, "maxfev": 8000, "xatol": 1e-4, "fatol": 1e-7})
            if best is None or result.fun < best.fun:
                best = result
    c1, caps, inds = unpack(best.x)
    shares_ok = all(share >= tk_min * (1 - 1e-3) for share in np.abs(best.x[: n - 1]))
    if not shares_ok or c1 < t1_min * cdiode * (1 - 1e-3) or any(l_h < L_MIN * 0.999 or l_h > l_max * 1.001 for l_h in inds):
        raise InputError("no split and inductors within the budgets were found")
    diode = [c1] + [caps[k] - cfixed[k] for k in range(1, n)]
    return diode, caps, inds


#: Resolution of --rl-min's search over the pad-node share.
SHARE_STEP = 0.005


def weighted_to_pad(cdiode, cfixed, t1_min, tk_min, load, fmin, fmax, z0, q, rl_min, l_max=L_MAX):
    """The largest pad-node share (t1_min or more, to SHARE_STEP) whose optimised ladder keeps the least
    return loss over the band at rl_min dB or more; returns (share, diode, caps, inds, least RL in dB).

    The least return loss of the optimised ladder falls as the pad node's share rises (the pad node is
    the one capacitance that no segment ahead of it can cancel), so a bisection over the share finds
    the largest that holds."""
    freqs = band(fmin, fmax)

    def sized(share):
        """The optimised ladder at this least share and its least return loss; none within the budgets
        counts as -inf dB (the share fails)."""
        try:
            diode, caps, inds = optimise(cdiode, cfixed, share, tk_min, load, fmin, fmax, z0, q, l_max)
        except InputError:
            return None, None, None, -math.inf
        rl = float(return_loss_db(worst_gamma(caps, inds, load, q, z0, freqs)))
        return diode, caps, inds, rl

    lo = t1_min
    best = sized(lo)
    if best[3] < rl_min:
        raise InputError(f"no pad-node share of {t1_min:g} or more holds {rl_min:g} dB "
                         f"(at {t1_min:g}: {best[3]:.2f} dB)")
    hi = 1 - tk_min * (len(cfixed) - 1)
    top = sized(hi) if hi > lo else None
    if top is not None and top[3] >= rl_min:
        return (hi, *top)
    while hi - lo > SHARE_STEP:
        mid = round((lo + hi) / 2, 6)
        trial = sized(mid)
        if trial[3] >= rl_min:
            lo, best = mid, trial
        else:
            hi = mid
    return (lo, *best)


def image_impedance(l_h: float, c_f: float, f: float) -> float:
    """Image impedance of a symmetric T section of series L and shunt C: sqrt(L/C) sqrt(1 - w^2 LC/4)."""
    w = 2 * math.pi * f
    return math.sqrt(l_h / c_f) * math.sqrt(max(0.0, 1 - w * w * l_h * c_f / 4))


# ---------------------------------------------------------------------------------------------
# The command


class _Parser(argparse.ArgumentParser):
    """argparse, but a usage error is one line on stderr and exit 2."""

    def error(self, message):
        print(f"genpadrx.sizing: error: {message}", file=sys.stderr)
        raise SystemExit(2)


def build_parser():
    p = _Parser(prog="python -m genpadrx.sizing", description=__doc__.split("\n\n")[0])
    what = p.add_mutually_exclusive_group(required=True)
    what.add_argument("--cnodes", help="fixed node capacitances, pad node first: 230f,140f,140f,150f")
    what.add_argument("--cdiode", help="total diode capacitance of a leg, to be split by the tool: 480f")
    p.add_argument("--cfixed", default="0,0,0,0", help="fixed parasitics at each node with --cdiode (pad, wiring): 50f,10f,10f,10f")
    p.add_argument("--t1-min", default="0.5", help="least share of the diode capacitance at the pad node (default 0.5)")
    p.add_argument("--tk-min", default="0.08", help="least share at each other node, so that every section protects (default 0.08)")
    p.add_argument("--rl-min", help="with --cdiode: the largest pad-node share that holds this least return loss (dB) over the band")
    p.add_argument("--l-max", default="700p", help="largest segment inductance with --cdiode (default 700p, the segment budget)")
    p.add_argument("--load", default="50", help="the line end's load: a resistance, or a CSV of freq_hz,re_y_s,im_y_s")
    p.add_argument("--fmax", default="8e9", help="the band's top, where the sections are set (default 8e9)")
    p.add_argument("--fmin", default="0.1e9", help="the band's bottom for |S11| (default 0.1e9)")
    p.add_argument("--z0", default="50", help="the reference impedance (default 50)")
    p.add_argument("--q", default="10", help="each segment's Q at 8 GHz (default 10)")
    p.add_argument("--cn-per-um", help="NMOS diode capacitance per um of edge, for --write: 0.6f")
    p.add_argument("--cp-per-um", help="PMOS diode capacitance per um of edge, for --write: 0.6f")
    p.add_argument("--np-ratio", default="0.7", help="NMOS edge over PMOS edge in each section (default 0.7)")
    p.add_argument("--write", metavar="FILE", nargs="?", const="models/ladder_values.sp",
                   help="emit the .params that esd_ladder.sp includes (default models/ladder_values.sp)")
    return p


def _positive(value: float, what: str) -> float:
    if value <= 0:
        raise InputError(f"{what} must be positive, not {value:g}")
    return value


def run(argv) -> int:
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    fmax = _positive(parse_value(args.fmax), "--fmax")
    fmin = _positive(parse_value(args.fmin), "--fmin")
    if fmin >= fmax:
        raise InputError(f"--fmin {fmin:g} must lie below --fmax {fmax:g}")
    z0 = _positive(parse_value(args.z0), "--z0")
    q = _positive(parse_value(args.q), "--q")
    load = read_load(args.load)
    load(band(fmin, fmax))  # a table that does not cover the band fails here, before any sizing

    if args.cnodes is not None:
        if args.rl_min is not None:
            raise InputError("--rl-min needs --cdiode (the tool chooses the split)")
        caps = parse_list(args.cnodes, "node capacitances")
        for c in caps:
            check_capacitance(c, "a node capacitance")
        diode = None
        inds = section_method(caps, load, fmax, q)
    else:
        cdiode = check_capacitance(_positive(parse_value(args.cdiode), "--cdiode"), "--cdiode")
        cfixed = [check_capacitance(c, "a fixed capacitance") for c in parse_list(args.cfixed, "fixed capacitances")]
        if len(cfixed) < 2:
            raise InputError("a ladder needs at least two nodes")
        t1_min = parse_value(args.t1_min)
        tk_min = parse_value(args.tk_min)
        if not 0 <= t1_min <= 1:
            raise InputError(f"--t1-min must lie between 0 and 1, not {t1_min:g}")
        if not 0 <= tk_min or t1_min + tk_min * (len(cfixed) - 1) > 1:
            raise InputError(f"--tk-min {tk_min:g} on {len(cfixed) - 1} nodes leaves no room for --t1-min {t1_min:g}")
        l_max = parse_value(args.l_max)
        if l_max <= L_MIN:
            raise InputError(f"--l-max {l_max:g} H must lie above the least segment, {L_MIN:g} H")
        if args.rl_min is None:
            diode, caps, inds = optimise(cdiode, cfixed, t1_min, tk_min, load, fmin, fmax, z0, q, l_max)
        else:
            rl_min = _positive(parse_value(args.rl_min), "--rl-min")
            share, diode, caps, inds, _ = weighted_to_pad(cdiode, cfixed, t1_min, tk_min, load, fmin, fmax,
                                                          z0, q, rl_min, l_max)
            print(f"pad-node share {share:.3f} of the diode capacitance: the largest (to {SHARE_STEP:g}) "
                  f"that holds {rl_min:g} dB over {fmin / 1e9:g} to {fmax / 1e9:g} GHz")

    freqs = band(fmin, fmax)
    gamma = reflection(input_impedance(freqs, caps, inds, load, q), z0)
    worst = int(np.argmax(np.abs(gamma)))
    print(f"ladder of {len(caps)} nodes, f_max {fmax / 1e9:g} GHz, z0 {z0:g} ohm, segment Q {q:g} at 8 GHz")
    print(f"{'node':>4} {'C_node/fF':>10} {'C_diode/fF':>11} {'L_next/pH':>10} {'Z_image/ohm':>12}")
    for k, c in enumerate(caps):
        l_text = f"{inds[k] * 1e12:10.1f}" if k < len(inds) else f"{'-':>10}"
        z_text = f"{image_impedance(inds[k], caps[k + 1], fmin):12.1f}" if k < len(inds) else f"{'-':>12}"
        d_text = f"{diode[k] * 1e15:11.1f}" if diode is not None else f"{'-':>11}"
        print(f"{k + 1:>4} {c * 1e15:10.1f} {d_text} {l_text} {z_text}")
    for f in (fmin, 1e9, 2e9, 4e9, 6e9, fmax):
        if fmin <= f <= fmax:
            g = reflection(input_impedance([f], caps, inds, load, q), z0)
            print(f"f = {f / 1e9:6.2f} GHz  |S11| = {abs(g[0]):.4f}  SWR = {swr(g)[0]:.3f}  RL = {return_loss_db(g)[0]:.2f} dB")
    print(f"least return loss over {fmin / 1e9:g} to {fmax / 1e9:g} GHz: {return_loss_db(gamma[worst]):.2f} dB "
          f"at {freqs[worst] / 1e9:.2f} GHz (SWR {swr(gamma[worst]):.3f})")

    if args.write:
        if diode is None:
            raise InputError("--write needs --cdiode (the tool chooses the split it writes)")
        if args.cn_per_um is None or args.cp_per_um is None:
            raise InputError("--write needs --cn-per-um and --cp-per-um")
        cn = _positive(parse_value(args.cn_per_um), "--cn-per-um")
        cp = _positive(parse_value(args.cp_per_um), "--cp-per-um")
        ratio = _positive(parse_value(args.np_ratio), "--np-ratio")
        write_values(Path(args.write), diode, inds, cn, cp, ratio, argv)
        print(f"wrote {args.write}")
    return 0


def write_values(path: Path, diode, inds, cn, cp, ratio, argv):
    """The .params of ip/esd_ladder.sp: widths in um rounded to 1 um, inductances rounded to 1 pH."""
    command = " ".join(arg for arg in _without_write(argv))
    wn, wp = [], []
    for c in diode:
        # C = Wn cn + Wp cp with Wn = ratio Wp
        p_um = c / (ratio * cn + cp)  # F over F per um of edge
        wp.append(max(1, round(p_um)))
        wn.append(max(1, round(ratio * p_um)))
    lines = [
        f"* generated by python -m genpadrx.sizing {command} --write; do not edit (make size)",
        "* Section diode widths (total device width, m) and segment inductances (H) of one leg, chosen by the",
        "* ABCD section method at f_max with the split and L1..L3 optimised together (genpadrx/sizing.py).",
        ".param " + " ".join(f"lad_wn{k + 1}={w}u" for k, w in enumerate(wn)),
        ".param " + " ".join(f"lad_wp{k + 1}={w}u" for k, w in enumerate(wp)),
        ".param " + " ".join(f"lad_l{k + 1}={round(l_h * 1e12)}p" for k, l_h in enumerate(inds)),
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _without_write(argv):
    skip = False
    for k, arg in enumerate(argv):
        if skip:
            skip = False
            continue
        if arg == "--write":
            if k + 1 < len(argv) and not argv[k + 1].startswith("--"):
                skip = True
            continue
        if arg.startswith("--write="):
            continue
        yield arg


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return run(argv)
    except InputError as error:
        print(f"genpadrx.sizing: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
