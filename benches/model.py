"""The model's command bench: the real-number model's parameters from block runs at the corner, the model
and the transistors on the same PRBS7, and their eyes (architecture, Model; the specification asks the
two to agree within 15 % at the typical corner).

signoff runs it once a corner with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the cells,
the drawn ones extracted) and SIGNOFF_DIR (this run's folder) set, from the project's root. It
1. runs the block decks benches/model_front.sp (the whole IP: source-to-pad and source-to-gate .ac, and
   the DC sweep that shows how the pad and the gate are held) and benches/model_buffer.sp (the buffer
   alone: .ac, and the DC sweep that shows its limit), each behind the corner's header and netlist;
2. fits the source-to-gate transfer and the buffer's as gain, delay and poles up to FIT_FMAX
   (genpadrx.polefit), and the holds of the pad and the gate (genpadrx.holdfit), and writes them as
   rnm_params.svh for model/genpadrx_rnm.sv;
3. runs the model's self-checking testbench (model/genpadrx_rnm_tb.sv) and then the model on the
   prbs bench's PRBS7 (model/genpadrx_rnm_prbs.sv), in Icarus Verilog;
4. at tt, where the specification compares the model with the transistors (the row model_eye_error),
   runs the prbs bench's own deck (benches/prbs.sp) on the same header and netlist;
5. reads the model's eye with benches/eye.py and prints model_eye_mv (the row model_eye_height, every
   corner), and at tt the transistors' eye too, tran_eye_mv and eye_error_pct.
At the other corners the transistors' PRBS7 is not run here: it is the prbs bench's own run at that
corner (the same deck on the same netlists), which the eye_height row judges, and it would double the
bench's cost (design review D1). MODEL_COMPARE=all in the environment runs it at every corner (`make
model-corners`, for the datasheet's table of the model against the transistors).
Every deck runs on ngspice's Sparse 1.3, not on the configuration's KLU: with KLU the front end's .dc
sweep beyond the rails stops with 'singular matrix' at tt, ss_0c and ff_105c, and the prbs deck's
operating point at ff_105c passes through one (signoff run and signoff sim, all five blocks extracted).
Any simulation that fails, any file that is missing or unread, or a fit that strays exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from eye import eye, load  # noqa: E402
from prbs7 import EDGE, SWING, UI, VCM, prbs7  # noqa: E402

from genpadrx.holdfit import HoldError, fit_hold  # noqa: E402
from genpadrx.polefit import FitError, fit, read_ac  # noqa: E402

#: The fits' band. The PRBS7's spectrum at 10 Gb/s with 25 ps edges, times the front end's own roll-off
#: (about -17 dB from source to output at 15 GHz at tt), leaves little above it.
FIT_FMAX = 15e9
#: The shapes that model/genpadrx_rnm.sv carries, (real poles, complex pairs), fewest poles first. The
#: source-to-gate transfer (the line's cut-off) may take a pair; the buffer takes real poles alone, and
#: a looser fit: above its pole it falls more slowly than a pole does (the pair's gate-drain feed-forward,
#: a zero that the model leaves out), and a pair would stand for that with a resonance far above the band.
GATE_SHAPES = [(1, 0), (2, 0), (0, 1), (1, 1), (2, 1)]
BUFFER_SHAPES = [(1, 0), (2, 0)]
GATE_TOL = dict(tol_db=0.25, tol_deg=5.0)
BUFFER_TOL = dict(tol_db=0.5, tol_deg=5.0)
DT = 0.25e-12  # the model's step
ERRORS = re.compile(r"^(error|fatal)|timestep too small|singular matrix|aborted|no such", re.I | re.M)


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (this is signoff's command bench for the model)")
    return value


def spiceinit(folder):
    osdi = sorted(Path(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("no PSP models (*.osdi) under PDK_ROOT's ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {p}" for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(name, folder):
    """benches/NAME.sp behind the corner's header and the cells' netlist, its own includes made absolute."""
    source = ROOT / "benches" / f"{name}.sp"
    lines = source.read_text().splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT / 'benches' / m[1]}", line, flags=re.I)
            for line in lines[1:]]
    # Sparse 1.3 after the header's own .option line (see the docstring)
    text = [lines[0], f".include {env('SIGNOFF_HEADER')}", ".options sparse",
            f".include {env('SIGNOFF_NETLIST')}"] + body
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def ngspice(name, folder, outputs):
    path = deck(name, folder)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}).returncode
    text = log.read_text(errors="replace")
    bad = ERRORS.search(text)
    if code != 0 or bad:
        raise BenchError(f"ngspice {name}: exit {code}" + (f", '{bad[0]}'" if bad else "") + f" (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice {name}: wrote no {output} (see {log})")
    return text


def dc_columns(path, vectors):
    """ngspice wrdata of real vectors: (sweep, value) pairs side by side."""
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 * vectors or len(data) < 20 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {2 * vectors} columns of finite numbers")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(vectors)]


def parameters(folder):
    """Fit the model's parameters to the block runs; returns them as a dict of name: value."""
    f, (pad, gate, src) = read_ac(folder / "model_front_ac.txt", vectors=3)
    k_pad = float(np.real(pad[0] / src[0]))
    gate_fit = fit(f, gate / src, fmax=FIT_FMAX, shapes=GATE_SHAPES, what="source to gate", **GATE_TOL)
    fb, (hb,) = read_ac(folder / "model_buffer_ac.txt", vectors=1)
    buf_fit = fit(fb, hb, fmax=FIT_FMAX, shapes=BUFFER_SHAPES, what="buffer", **BUFFER_TOL)

    vs, (pad_dc, gate_dc) = dc_columns(folder / "model_front_dc.txt", 2)
    pad_hold = fit_hold(vs, pad_dc, VCM, k_pad, what="the pad's DC sweep")
    gate_hold = fit_hold(vs, gate_dc, VCM, gate_fit.gain, what="the gate's DC sweep")

    vd, (vout, ocm) = dc_columns(folder / "model_buffer_dc.txt", 2)
    vsw = float(max(vout.max(), -vout.min()))
    law = vsw * np.tanh(buf_fit.gain * vd / vsw)
    tanh_err = float(np.max(np.abs(law - vout)))
    if tanh_err > 0.1 * vsw:
        raise BenchError(f"the buffer's DC sweep strays {tanh_err * 1000:.0f} mV from the tanh law")

    notes_extra = []
    p = {"DT": DT, "VCM": VCM, "PAD_VCM": pad_hold.y0, "K_PAD": k_pad}
    for name, hold in (("PAD", pad_hold), ("GATE", gate_hold)):
        p.update({f"{name}_HI": hold.hi, f"S_{name}_HI": hold.s_hi, f"W_{name}_HI": hold.w_hi,
                  f"{name}_LO": hold.lo, f"S_{name}_LO": hold.s_lo, f"W_{name}_LO": hold.w_lo})
    p.update({"GATE_VCM": gate_hold.y0, "K_GATE": gate_fit.gain})
    for name, result in (("GATE", gate_fit), ("BUF", buf_fit)):
        poles = result.poles + [0.0] * (2 - len(result.poles))
        f0, q = result.pairs[0] if result.pairs else (0.0, 0.7)
        # A negative delay (the fit may take one, down to -50 ps, for a far zero) is dropped: the model's
        # delay line runs forward only, and a delay alone does not move the eye (read at its best phase).
        # The notes say when it happens; no corner's fit has taken one (make model-corners).
        if result.delay < 0:
            notes_extra.append(f"{name}: the fit's delay {result.delay * 1e12:.2f} ps dropped to 0")
        p.update({f"TD_{name}": max(result.delay, 0.0), f"P1_{name}": poles[0], f"P2_{name}": poles[1],
                  f"F_{name}": f0, f"Q_{name}": q})
    p.update({"A_BUF": buf_fit.gain, "VSW_BUF": vsw, "OCM_BUF": float(np.interp(0.0, vd, ocm))})
    # For the self-checking testbench: the block run's pad and gate at four sources, the ends of the
    # sweep and halfway from the common mode to each, and the PRBS source's constants.
    checks = {}
    for i, u in enumerate([vs[0], (vs[0] + VCM) / 2, (vs[-1] + VCM) / 2, vs[-1]], 1):
        checks.update({f"CHK_SRC_{i}": u, f"CHK_PAD_{i}": float(np.interp(u, vs, pad_dc)),
                       f"CHK_GATE_{i}": float(np.interp(u, vs, gate_dc))})
    # The buffer's block run at the gates' DC difference for 100 mV across the sources, and at its top.
    checks.update({"CHK_DV": 0.1, "CHK_VOUT": float(np.interp(gate_fit.gain * 0.1, vd, vout)),
                   "CHK_VMAX": float(vout[-1])})
    checks.update({"HOLD_TOL": 0.05, "UI": UI, "EDGE": EDGE, "SWING": SWING})
    notes = [f"source to gate (to {FIT_FMAX / 1e9:.0f} GHz): {gate_fit.describe()}",
             f"buffer (to {FIT_FMAX / 1e9:.0f} GHz): {buf_fit.describe()}",
             f"pad from source: {pad_hold.describe()}", f"gate from source: {gate_hold.describe()}",
             f"buffer: limit {vsw * 1000:.1f} mV, tanh law within {tanh_err * 1000:.1f} mV of the DC sweep"]
    notes += notes_extra
    return p, checks, notes


def write_params(folder, p, checks, notes):
    corner = env("SIGNOFF_CORNER")
    lines = [f"// generated by benches/model.py (the model's command bench) at corner {corner}; do not edit",
             "// The fits behind these values:"] + [f"//   {n}" for n in notes]
    lines += [f"localparam real {k} = {v:.9e};" for k, v in {**p, **checks}.items()]
    overrides = ", ".join(f".{k}({k})" for k in p)
    lines.append(f"`define RNM_OVERRIDES #({overrides})")
    (folder / "rnm_params.svh").write_text("\n".join(lines) + "\n")
    (folder / "prbs7_bits.mem").write_text("\n".join(str(b) for b in prbs7()) + "\n")


def icarus(top, folder):
    sources = [ROOT / "model" / "genpadrx_rnm.sv", ROOT / "model" / f"{top}.sv"]
    # Run from the folder: Icarus looks for an `include in the working folder first.
    build = subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", top] + [str(s) for s in sources],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError(f"iverilog {top}: exit {build.returncode}: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", top], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "PASS" not in run.stdout:
        raise BenchError(f"vvp {top}: exit {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def main():
    folder = Path(env("SIGNOFF_DIR"))
    spiceinit(folder)
    ngspice("model_front", folder, ["model_front_ac.txt", "model_front_dc.txt"])
    ngspice("model_buffer", folder, ["model_buffer_ac.txt", "model_buffer_dc.txt"])
    p, checks, notes = parameters(folder)
    write_params(folder, p, checks, notes)
    for note in notes:
        print(f"# {note}")
    print("# " + next(line for line in icarus("genpadrx_rnm_tb", folder).splitlines() if "PASS" in line))
    icarus("genpadrx_rnm_prbs", folder)
    model_height, model_width = eye(*load(folder / "model_out.txt"))

    corner = env("SIGNOFF_CORNER")
    compare = os.environ.get("MODEL_COMPARE", "tt")
    if compare not in ("tt", "all"):
        raise BenchError(f"MODEL_COMPARE is {compare!r}: it takes tt (the default) or all")
    print(f"model_eye_mv = {model_height * 1000:.2f}")
    if corner != "tt" and compare != "all":
        print(f"# eye width: model {model_width:.3f} UI; the transistors' PRBS7 is not run at {corner}"
              " (the prbs bench's run there; MODEL_COMPARE=all runs it)")
        return
    ngspice("prbs", folder, ["prbs_out.txt"])
    tran_height, tran_width = eye(*load(folder / "prbs_out.txt"))
    print(f"# eye width: model {model_width:.3f} UI, transistors {tran_width:.3f} UI")
    print(f"tran_eye_mv = {tran_height * 1000:.2f}")
    print(f"eye_error_pct = {abs(model_height - tran_height) / tran_height * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, HoldError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
