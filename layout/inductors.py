"""The geometry of genpadrx's six line-segment inductors (L1, L2, L3 of each leg) as the kit's inductor2
PCell (KLayout library SG13_dev: a TopMetal2 octagonal spiral with a TopMetal1 underpass), and their area.

Chosen on paper. The hard macro (layout/genpadrx.py) draws them at this geometry; the benches of
signoff/genpadrx.toml model each as L with Q = 10 at 8 GHz (models/line_segment.sp), the macro's own
netlist by models/inductor2.sp. No EM run stands behind any figure here: the inductance is the
modified Wheeler expression (Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for
Planar Spiral Inductances", IEEE JSSC, 1999, octagonal: K1 = 2.25, K2 = 3.55)
    L = K1 mu0 n^2 d_avg / (1 + K2 rho),  d_avg = (d_out + d_in) / 2,  rho = (d_out - d_in) / (d_out + d_in)
and the series resistance is the DC resistance of the drawn metal. Q, self-resonance, coupling and
substrate capacitance are not computed.

For each needed L (lad_l1..lad_l3 from models/ladder_values.sp, `make size`) it searches the grid below
for a PCell geometry whose Wheeler L is within 2 % of it, places each candidate in a scratch layout in
memory, reads the drawn spiral and the PCell's IND box (which holds the 30 um keep-out: no fill, no
devices), and keeps the smallest footprint. It prints one table and the total for two legs, and the
Wheeler check against the PCell's own estimate at its default geometry. With `-rd out=PATH` it also
writes the chosen geometries as .params (models/inductors.sp, `make inductors`), which the macro's
drawing (layout/genpadrx.py), its netlist (ip/genpadrx_macro.sp) and the inductors' L-R model
(models/inductor2.sp) read: a re-size redraws.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/inductors.py
[-rd out=models/inductors.sp] (klayout swallows sys.exit, so every error raises RuntimeError).
"""
import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES = os.path.join(ROOT, "models", "ladder_values.sp")
SEGMENTS = ("lad_l1", "lad_l2", "lad_l3")

MU0 = 4e-7 * math.pi
K1, K2 = 2.25, 3.55  # modified Wheeler, octagonal spiral (Mohan et al., 1999)
TOL = 0.02  # Wheeler L within 2 % of the needed L

# The grid: every (w, n, d) with w in WIDTHS, n in TURNS and d in DIAMETERS, at the PCell's own spacing
# (its default s, 2.1 um, read from the PCell). 1 um steps in d move L by about 1 to 2 %, so every
# segment has candidates inside the 2 % window. A d below the PCell's minimum for (w, n) is widened by
# the PCell; such a candidate is dropped (its drawn d_out is not the one asked for).
WIDTHS = (2, 3, 4, 5, 6, 8, 10)  # um, TopMetal2 line width; 2 um is the PCell's minimum
TURNS = (1, 2, 3, 4)
DIAMETERS = range(10, 151)  # um, inner diameter (flat to flat of the innermost turn)
# One screen, so that the smallest footprint is not a narrow coil that cannot reach the model's Q = 10 at
# 8 GHz: the DC resistance of the drawn metal must leave omega L / R_dc >= 20 at 8 GHz, twice the model's
# Q, as room for skin and proximity effect (the skin depth in TopMetal2 is about 1 um at 8 GHz, a third
# of its 3 um) and substrate loss, none of which this estimate computes. Without it every segment would
# take w = 2 um, at omega L / R_dc of 5 to 10 (printed below the table).
# The PCell's own least inner diameter, which grows with w and n (room for the underpass's crossing),
# keeps every candidate hollow and leaves one or two turns for these inductances.
Q_DC_MIN = 20.0
F_Q = 8e9
# Sheet resistances, typical, from the kit's interconnect description (libs.tech/parasitics/itf,
# sg13g2_typ.itf: CONDUCTOR TopMetal2 RPSQ=0.011, TopMetal1 RPSQ=0.018). The squares of a layer are
# its drawn area over w^2 (spiral, underpass and the PCell's two 30 um leads; the vias are left out).
# At the PCell's default geometry this reads 0.648 ohm against the PCell's own 0.578 ohm (printed).
RPSQ = {(134, 0): 0.011, (126, 0): 0.018}
TM2 = (134, 0)  # TopMetal2 drawing
IND = (27, 0)   # IND drawing: the inductor's marker and keep-out, the footprint


def read_params(path):
    """The .param values of a SPICE file as floats in SI units ('657p' -> 6.57e-10)."""
    if not os.path.isfile(path):
        raise RuntimeError(f"inductors.py: {os.path.relpath(path, ROOT)} is missing; run `make size`")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    out = {}
    with open(path) as fh:
        for line in fh:
            if line.lower().startswith(".param"):
                for name, num, suf in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumk])?", line):
                    out[name] = float(num) * scale.get((suf or "").lower(), 1.0)
    missing = [n for n in SEGMENTS if n not in out]
    if missing:
        raise RuntimeError(f"inductors.py: {os.path.relpath(path, ROOT)} has no {', '.join(missing)}; "
                           "run `make size`")
    return [out[n] for n in SEGMENTS]


def wheeler(d_in, d_out, n):
    """Modified Wheeler L (H) of an octagonal spiral, diameters in um."""
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return K1 * MU0 * n * n * d_avg * 1e-6 / (1 + K2 * rho)


def si(value):
    """'2.1u' or a number -> float in SI units."""
    if isinstance(value, (int, float)):
        return float(value)
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(meg|[fpnumk])?\s*(h|H)?\s*", str(value))
    if not m:
        raise RuntimeError(f"inductors.py: cannot read the PCell value {value!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


class Scratch:
    """A layout in memory that holds inductor2 variants; nothing is written."""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("inductors_scratch")
        self.x = 0

    def measure(self, params):
        """Makes the inductor2 variant for params (strings, '5u'; {} for the PCell's defaults) in the
        scratch layout and reads it back: its parameters, the spiral's outer size (TopMetal2 across),
        the IND box and the DC resistance of its metal."""
        cell = self.ly.create_cell("inductor2", "SG13_dev", params)
        if cell is None:
            raise RuntimeError("inductors.py: the kit has no PCell inductor2 in SG13_dev "
                               "(is KLAYOUT_PATH the kit's klayout folder?)")
        p = cell.pcell_parameters_by_name()
        w, s, d, n = si(p["w"]) * 1e6, si(p["s"]) * 1e6, si(p["d"]) * 1e6, int(p["nr_r"])
        dbu = self.ly.dbu
        tm2 = cell.bbox(self.ly.layer(*TM2))
        ind = cell.bbox(self.ly.layer(*IND))
        if tm2.empty() or ind.empty():
            raise RuntimeError(f"inductors.py: inductor2 {params} drew no TopMetal2 or no IND box")
        r_dc = 0.0
        for layer, rpsq in RPSQ.items():
            area = pya.Region(cell.begin_shapes_rec(self.ly.layer(*layer))).merged().area() * dbu * dbu
            r_dc += rpsq * area / (w * w)
        return {"w": w, "s": s, "d": d, "n": n, "d_out": tm2.width() * dbu,
                "ind_w": ind.width() * dbu, "ind_h": ind.height() * dbu, "r_dc": r_dc,
                "l_estim": p.get("lEstim"), "r_estim": p.get("rEstim"), "cell": cell}

    def place(self, cell):
        """Places a chosen variant in the scratch top cell, in a row, and returns the footprint of the
        placed instance, its IND box (w, h in um). Nothing is written."""
        inst = self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(self.x, 0)))
        self.x += cell.bbox().width() + 10000
        box = inst.bbox(self.ly.layer(*IND))
        return box.width() * self.ly.dbu, box.height() * self.ly.dbu


def choose(scratch, need, spacing):
    """The smallest-footprint geometry of the grid for the needed L (H) that passes the Q screen, the
    smallest without the screen, and the counts of candidates within TOL and passing the screen."""
    within, passed = [], []
    for w in WIDTHS:
        for n in TURNS:
            for d in DIAMETERS:
                d_out = d + 2 * n * w + 2 * (n - 1) * spacing  # the PCell's spiral, before its 10 nm grid
                if abs(wheeler(d, d_out, n) / need - 1) > TOL + 0.01:
                    continue  # not near the window: not worth a PCell
                m = scratch.measure({"w": f"{w}u", "d": f"{d}u", "nr_r": n})
                if abs(m["d_out"] - d_out) > 0.1:
                    continue  # the PCell widened d to its minimum
                m["l"] = wheeler(d, m["d_out"], n)
                if abs(m["l"] / need - 1) > TOL:
                    continue
                m["q_dc"] = 2 * math.pi * F_Q * m["l"] / m["r_dc"]
                within.append(m)
                if m["q_dc"] >= Q_DC_MIN:
                    passed.append(m)
    if not passed:
        raise RuntimeError(f"inductors.py: no geometry of the grid gives {need * 1e12:.0f} pH within "
                           f"{TOL:.0%} and passes the Q screen ({len(within)} within {TOL:.0%})")

    def least(ms):
        return min(ms, key=lambda m: (m["ind_w"] * m["ind_h"], -m["q_dc"]))

    return least(passed), least(within), len(within), len(passed)


def geometry(m):
    return f"w {m['w']:g} um, d {m['d']:g} um, {m['n']} turn{'s' if m['n'] > 1 else ''}"


def main():
    needs = read_params(VALUES)
    scratch = Scratch()

    # The PCell's default geometry: the Wheeler check against its own estimate (lEstim), which it gives
    # for this geometry only (the parameter keeps its default for any other geometry).
    default = scratch.measure({})
    spacing = default["s"]
    l_default = wheeler(default["d"], default["d_out"], default["n"])
    l_estim = si(default["l_estim"])
    print("inductors.py: area estimate of the six line-segment inductors as the kit's inductor2 PCell")
    print("(SG13_dev); on paper: modified Wheeler L (Mohan et al., IEEE JSSC 1999, octagonal, K1 2.25,")
    print("K2 3.55) and the DC resistance of the drawn metal; no EM run.")
    print(f"PCell default geometry ({geometry(default)}, s {spacing:g} um, spiral {default['d_out']:.2f} um "
          f"across): Wheeler {l_default * 1e12:.1f} pH, PCell lEstim {l_estim * 1e12:.1f} pH "
          f"({(l_default / l_estim - 1) * 100:+.1f} %); R_dc {default['r_dc']:.3f} ohm, PCell rEstim "
          f"{si(default['r_estim']):.3f} ohm")
    print(f"grid: w {', '.join(map(str, WIDTHS))} um; {', '.join(map(str, TURNS))} turns; d {DIAMETERS.start} "
          f"to {DIAMETERS.stop - 1} um in 1 um steps; s {spacing:g} um (the PCell's). Kept: Wheeler L within "
          f"{TOL:.0%} and omega L / R_dc >= {Q_DC_MIN:g} at {F_Q / 1e9:g} GHz; the least IND box area wins.")
    print()

    head = ("segment", "L needed", "PCell geometry", "L (Wheeler)", "PCell lEstim", "R_dc, wL/R_dc",
            "spiral (TopMetal2)", "footprint (IND box)", "area", "kept")
    rows, unscreened, total, chosen = [], [], 0.0, []
    for name, need in zip(("L1", "L2", "L3"), needs):
        m, bare, within, passed = choose(scratch, need, spacing)
        chosen.append((name, need, m))
        m["ind_w"], m["ind_h"] = scratch.place(m["cell"])
        area = m["ind_w"] * m["ind_h"]
        total += area
        estim = "none" if m["l_estim"] == default["l_estim"] else f"{si(m['l_estim']) * 1e12:.1f} pH"
        rows.append((name, f"{need * 1e12:.0f} pH", geometry(m),
                     f"{m['l'] * 1e12:.0f} pH ({(m['l'] / need - 1) * 100:+.1f} %)", estim,
                     f"{m['r_dc']:.2f} ohm, {m['q_dc']:.1f}", f"{m['d_out']:.1f} x {m['d_out']:.1f} um",
                     f"{m['ind_w']:.1f} x {m['ind_h']:.1f} um", f"{area:,.0f} um2",
                     f"{passed} of {within} within {TOL:.0%}"))
        unscreened.append(f"{name} {geometry(bare)}, {bare['ind_w']:.1f} x {bare['ind_h']:.1f} um, "
                          f"wL/R_dc {bare['q_dc']:.1f}")
    widths = [max(len(r[i]) for r in rows + [head]) for i in range(len(head))]
    for r in [head, tuple("-" * k for k in widths)] + rows:
        print(" | ".join(c.ljust(k) for c, k in zip(r, widths)).rstrip())
    print()
    print(f"one leg: {total:,.0f} um2; two legs, six inductors: {2 * total:,.0f} um2 = {2 * total / 1e6:.3f} mm2 "
          "(IND boxes, the 30 um keep-out included)")
    print("without the Q screen, the least footprint within 2 %: " + "; ".join(unscreened))
    print("lEstim 'none': the PCell keeps its default-geometry figure "
          f"({default['l_estim']}) for any other geometry.")
    print("spiral: the octagon's outer size, flat to flat, without the PCell's 30 um leads.")
    if OUT:
        write_params(os.path.join(ROOT, OUT) if not os.path.isabs(OUT) else OUT, chosen)


def write_params(path, chosen):
    """The chosen geometries as .params, one line a segment: ind1_w, ind1_s, ind1_d, ind1_n (L1), ..."""
    with open(path, "w") as fh:
        fh.write("* generated by make inductors (layout/inductors.py -rd out=models/inductors.sp) from models/ladder_values.sp; "
                 "do not edit\n")
        fh.write("* The kit's inductor2 PCell geometry of each line segment (the same for both legs): line width w,\n"
                 "* spacing s, inner diameter d (um) and turns n, the least footprint within 2 % of the needed L by\n"
                 "* the modified Wheeler expression that passes the DC-resistance screen (layout/inductors.py).\n")
        for i, (name, need, m) in enumerate(chosen, 1):
            fh.write(f"* {name}: needed {need * 1e12:.0f} pH, Wheeler {m['l'] * 1e12:.0f} pH\n")
            fh.write(f".param ind{i}_w={m['w']:g}u ind{i}_s={m['s']:g}u ind{i}_d={m['d']:g}u ind{i}_n={m['n']}\n")
    print(f"wrote {os.path.relpath(path, ROOT)}")


# klayout -rd out=PATH sets the global `out`
OUT = globals().get("out")
main()
