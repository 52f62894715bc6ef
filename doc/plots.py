"""Generator of doc/rl_tt.png, doc/eye_tt.png, doc/rl_corners.png, doc/eye_worst.png, doc/model_eye_tt.png,
doc/hbm_zap.png and doc/layout_CELL.png for the six drawn cells and the macro: the README's and the
datasheet's plots.

Inputs, each a fixed path (a missing one stops the script with its name):
- the last `signoff run signoff/genpadrx.toml` (`make test`), build/signoff/genpadrx/: the sparam bench's
  return-loss curve at every corner (spec/sparam/CORNER/sparam_rl.txt), the prbs bench's output
  (spec/prbs/CORNER/prbs_out.txt) at tt and at the corner whose eye_height figure is least in
  spec/values.csv; every bench of that run simulates the capacitance-only extraction of the two drawn
  cells (esd_ladder_core, rail_clamp), the rest schematic;
- the model bench of that run at tt, build/signoff/genpadrx/spec/model/tt/: model_out.txt (the real-number
  model's OUT_P - OUT_N) and prbs_out.txt (the transistors', benches/prbs.sp), on the same PRBS7, each
  eye read by benches/eye.py's eye() as the bench reads it (made also by
  `signoff sim signoff/genpadrx.toml model --corner tt`, which empties build/signoff/genpadrx/ first);
- one HBM zap, build/plots_hbm/spec/hbm/tt_zap_1.0/hbm_wave.txt, written by the wrdata line of
  benches/hbm.sp in the run
      signoff sim signoff/genpadrx.toml hbm --corner tt --at zap=1 --out build/plots_hbm
  (zap 1: +2 kV into PAD_P, VSS grounded, the IP unpowered; both drawn cells extracted);
- the drawn cells, build/layout/CELL.gds (`make layout`), and the hard macro, build/layout/genpadrx.gds
  (`make macro-layout`), rendered with the kit's layer properties
  ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp) by the klayout module's LayoutView, each
  compared with the GDS that its configuration's last signoff run extracted (the macro's:
  build/signoff/genpadrx_macro/).
Run: make plots (after `make test` and the signoff sim above)
"""

import csv
import io
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# benches/eye.py's eye(), imported as benches/model.py imports it: the model bench's own eye reader.
sys.path.insert(0, str(ROOT / "benches"))
from eye import eye  # noqa: E402
DOC = ROOT / "doc"
SIGNOFF = ROOT / "build" / "signoff" / "genpadrx"
RUNS = SIGNOFF / "spec"
MODEL_RUN = RUNS / "model" / "tt"
MODEL_CMD = ("run `signoff run signoff/genpadrx.toml` (or `signoff sim signoff/genpadrx.toml model --corner tt`,"
             " which empties build/signoff/genpadrx/ first)")
HBM_RUN = ROOT / "build" / "plots_hbm" / "spec" / "hbm" / "tt_zap_1.0"
HBM_CMD = "signoff sim signoff/genpadrx.toml hbm --corner tt --at zap=1 --out build/plots_hbm"
LAYOUTS = ROOT / "build" / "layout"
UI = 100e-12
SIZE = (5, 3.2)  # inches, at 100 dpi
DPI = 100
META = {"Software": "doc/plots.py (generated)"}
EXTRACTED = "all six blocks extracted"
DRAWN = ("esd_ladder_core", "rail_clamp", "rx_term", "cml_buffer", "tail_mirror", "decap")


def need(path, how):
    """The path, or a stop that names it and the command that makes it."""
    if not path.is_file():
        raise SystemExit(f"plots.py: {path.relative_to(ROOT)} is missing; {how}")
    return path


def signoff_file(*parts):
    return need(RUNS.joinpath(*parts), "run `make test` (or `signoff run signoff/genpadrx.toml`) first")


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise SystemExit(f"plots.py: {path.relative_to(ROOT)} holds no numbers") from None
    if len(data) < 2:
        raise SystemExit(f"plots.py: {path.relative_to(ROOT)} holds no curve")
    return data


def figures(row):
    """The values.csv figures of one row of the last signoff run: {where: value}, in the file's order."""
    with open(signoff_file("values.csv"), newline="") as fh:
        out = {r["where"]: float(r["value"]) for r in csv.DictReader(fh) if r["row"] == row and r["value"]}
    if not out:
        raise SystemExit(f"plots.py: no {row} figures in {(RUNS / 'values.csv').relative_to(ROOT)}")
    return out


def save(fig, name, colours=None, tight=True):
    """Writes doc/NAME; with colours, as a palette PNG of that many (a stippled layout is otherwise
    several times larger); tight=False keeps the figure's own placement (the layout plots)."""
    if tight:
        fig.tight_layout()
    if colours is None:
        fig.savefig(DOC / name, dpi=DPI, metadata=META)
    else:
        from PIL import Image, PngImagePlugin

        buf = io.BytesIO()
        fig.savefig(buf, dpi=DPI, format="png")
        info = PngImagePlugin.PngInfo()
        for key, value in META.items():
            info.add_text(key, value)
        image = Image.open(buf).convert("RGB").quantize(colors=colours)
        image.save(DOC / name, optimize=True, pnginfo=info)
    plt.close(fig)


def rl_axes(title):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.axhline(10, color="r", ls="--", lw=1, label="limit 10 dB")
    for f in (8, 12):
        ax.axvline(f, color="grey", ls=":", lw=1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("return loss, -|Sdd11| (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def plot_rl():
    """Return loss: tt alone (the README's) and every corner (the datasheet's)."""
    rl = load(signoff_file("sparam", "tt", "sparam_rl.txt"))
    fig, ax = rl_axes("sparam bench, tt, signoff run, " + EXTRACTED)
    ax.semilogx(rl[:, 0] / 1e9, rl[:, 1], label="return loss, -|Sdd11|")
    ax.legend(fontsize=8)
    save(fig, "rl_tt.png")

    least = figures("return_loss")  # corners in the run's order, with each one's least RL to 8 GHz
    fig, ax = rl_axes("sparam bench, every corner, signoff run, " + EXTRACTED)
    for corner, rlmin in least.items():
        rl = load(signoff_file("sparam", corner, "sparam_rl.txt"))
        ax.semilogx(rl[:, 0] / 1e9, rl[:, 1], lw=1, label=f"{corner} ({rlmin:.1f} dB to 8 GHz)")
    ax.set_ylim(0, None)
    ax.text(8, 0.5, "8 GHz ", fontsize=7, color="grey", ha="right")
    ax.text(12, 0.5, " 12", fontsize=7, color="grey")
    ax.legend(fontsize=6.5, loc="lower left")
    save(fig, "rl_corners.png")


def plot_eye(corner, name):
    wave = load(signoff_file("prbs", corner, "prbs_out.txt"))
    t, v = wave[:, 0], wave[:, 1]
    start = t[-1] - 127 * UI  # the last of the three PRBS7 periods, as benches/eye.py folds it
    keep = t >= start
    phase = ((t[keep] - start) % (2 * UI)) / UI
    height = figures("eye_height")[corner]
    width = figures("eye_width")[corner]
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(phase, v[keep] * 1000, ",", color="tab:blue")
    ax.set_xlabel("time (UI, two UI folded)")
    ax.set_ylabel("OUT_P - OUT_N (mV)")
    ax.set_title(f"prbs bench, PRBS7 10 Gb/s, 100 mV in, {corner}: eye {height:.1f} mV, {width:.3f} UI\n"
                 f"(benches/eye.py), signoff run, {EXTRACTED}", fontsize=7)
    ax.grid(True, alpha=0.3)
    save(fig, name)


def plot_eyes():
    plot_eye("tt", "eye_tt.png")
    heights = figures("eye_height")
    worst = min(heights, key=heights.get)  # by figure, not by name
    plot_eye(worst, "eye_worst.png")
    return worst


def folded(t, v):
    """The last PRBS7 period (as benches/eye.py takes it) folded at two UI, as one line with a break
    (NaN) at each wrap, phase in UI and value in mV."""
    keep = t >= t[-1] - 127 * UI
    phase = ((t[keep] - (t[-1] - 127 * UI)) % (2 * UI)) / UI
    mv = v[keep] * 1000
    wraps = np.flatnonzero(np.diff(phase) < 0) + 1
    return np.insert(phase, wraps, np.nan), np.insert(mv, wraps, np.nan)


def plot_model_eye():
    """The model bench at tt: the transistors' eye and the real-number model's, overlaid, with each
    height as benches/eye.py reads it (the bench's tran_eye_mv and model_eye_mv)."""
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    heights, top, bottom = {}, -np.inf, np.inf
    for name, label, colour in (("prbs_out.txt", "transistors (benches/prbs.sp)", "tab:blue"),
                                ("model_out.txt", "model (model/genpadrx_rnm.sv)", "tab:orange")):
        wave = load(need(MODEL_RUN / name, MODEL_CMD))
        heights[name] = eye(wave[:, 0], wave[:, 1])[0]
        phase, mv = folded(wave[:, 0], wave[:, 1])
        top, bottom = max(top, np.nanmax(mv)), min(bottom, np.nanmin(mv))
        ax.plot(phase, mv, color=colour, lw=0.5, alpha=0.7,
                label=f"{label}: eye {heights[name] * 1000:.1f} mV")
    error = abs(heights["model_out.txt"] - heights["prbs_out.txt"]) / heights["prbs_out.txt"] * 100
    ax.set_ylim(bottom - 0.05 * (top - bottom), top + 0.4 * (top - bottom))  # room for the legend
    ax.set_xlabel("time (UI, two UI folded)")
    ax.set_ylabel("OUT_P - OUT_N (mV)")
    ax.set_title(f"model bench, PRBS7 10 Gb/s, 100 mV in, tt: eye error {error:.2f} %\n"
                 f"signoff run, {EXTRACTED}", fontsize=8)
    ax.legend(fontsize=6.5, loc="upper center")
    ax.grid(True, alpha=0.3)
    save(fig, "model_eye_tt.png")
    return heights["model_out.txt"], heights["prbs_out.txt"]


def plot_hbm():
    """One zap (zap 1, tt): the columns are those of the wrdata line in benches/hbm.sp, each vector
    after its own time column."""
    path = need(HBM_RUN / "hbm_wave.txt", f"run `{HBM_CMD}` first")
    d = load(path)
    if d.shape[1] != 10:
        raise SystemExit(f"plots.py: {path.relative_to(ROOT)} has {d.shape[1]} columns, not the 10 of"
                         " benches/hbm.sp's wrdata line (pad, Vgs, gate to bulk, rail, clamp gate)")
    t = d[:, 0] * 1e9
    curves = [
        (1, "PAD_P", "k"),
        (5, "buffer gate to bulk (GATE_P - VSS, vox)", "tab:red"),
        (3, "buffer Vgs (GATE_P - TAIL)", "tab:orange"),
        (7, "P core's rail (VDD - VSS)", "tab:blue"),
        (9, "clamp gate (CG - VSS)", "tab:green"),
    ]
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    keep = t >= 0.01
    for col, label, colour in curves:
        ax.semilogx(t[keep], d[keep, col], color=colour, lw=1.2, label=label)
    ax.axhline(3.0, color="r", ls="--", lw=1, label="thin-oxide limit 3.0 V")
    ax.set_xlim(0.01, 1000)
    ax.set_ylim(-0.3, 6.2)
    ax.set_xlabel("time after the zap starts (ns)")
    ax.set_ylabel("V")
    ax.set_title("hbm bench, zap 1 (+2 kV into PAD_P, VSS grounded, unpowered), tt,\n"
                 f"signoff sim, {EXTRACTED}", fontsize=8)
    ax.legend(fontsize=6, loc="upper center", ncol=2)
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "hbm_zap.png")


# Layers drawn in the layout plots, bottom up, with their names in the legend: devices, resistor
# bodies, wells and metals in the kit's own colours and stipples (sg13g2.lyp); the kit's marker, text
# and via layers are left out so the wiring reads (design review D6).
SHOWN = {(31, 0): "NWell", (1, 0): "Activ", (5, 0): "GatPoly", (128, 0): "PolyRes", (8, 0): "Metal1",
         (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5", (36, 0): "MIM",
         (126, 0): "TopMetal1", (134, 0): "TopMetal2"}
LAYOUT_PX = 1600  # the rendered width of a layout plot's longer side (pixels)


def same_geometry(gds, flat):
    """True if the drawn GDS and the flat copy that the signoff run extracted hold the same shapes, layer
    by layer (the GDS's bytes differ between two draws: KLayout writes the time into them)."""
    import klayout.db as kdb

    def regions(path):
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        return {(info.layer, info.datatype): kdb.Region(top.begin_shapes_rec(index))
                for index, info in ((i, layout.get_info(i)) for i in layout.layer_indexes())}

    a, b = regions(gds), regions(flat)
    return all((a.get(key, kdb.Region()) ^ b.get(key, kdb.Region())).is_empty() for key in set(a) | set(b))


def plot_layout(cell, run_dir=None, script="make layout (layout/draw.py)"):
    """doc/layout_CELL.png: the drawn cell rendered by KLayout's LayoutView with the kit's layer
    properties at LAYOUT_PX on its longer side, one pixel to a rendered pixel, under a legend of the
    layers shown (their fill colours) and a scale in um."""
    import klayout.lay as klay
    from matplotlib.patches import Patch

    gds = need(LAYOUTS / f"{cell}.gds", "run `make layout` first")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("plots.py: PDK_ROOT is not set (the kit's layer properties are read from it)")
    lyp = need(Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
               "the kit's KLayout layer properties are needed")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    colours = {}
    props = view.begin_layers()
    while not props.at_end():
        p = props.current()
        key = (p.source_layer, p.source_datatype)
        shown = key in SHOWN
        if shown:
            colours[key] = "#%06x" % (p.eff_fill_color(True) & 0xFFFFFF)
        if p.visible != shown:
            q = p.dup()
            q.visible = shown
            view.set_layer_properties(props, q)
        props.next()
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    scale = LAYOUT_PX / max(box.width(), box.height())
    px_w, px_h = int(round(box.width() * scale)), int(round(box.height() * scale))
    pixels = view.get_pixels_with_options(px_w, px_h, 1, 1, 0, box)
    image = mpimg.imread(io.BytesIO(pixels.to_png_data()), format="png")

    flat = need((run_dir or SIGNOFF) / "cells" / cell / "flat.gds",
                "run `make test` (or `signoff run` on the cell's configuration) first")
    same = same_geometry(gds, flat)
    run = "the GDS that the signoff run extracted" if same else "not the GDS of the last signoff run"
    margin = 1.3  # inches for the title, the legend and the axis labels
    fig = plt.figure(figsize=(px_w / DPI + 1.0, px_h / DPI + margin), dpi=DPI)
    ax = fig.add_axes((0.7 / (px_w / DPI + 1.0), 0.55 / (px_h / DPI + margin),
                       px_w / DPI / (px_w / DPI + 1.0), px_h / DPI / (px_h / DPI + margin)))
    ax.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    ax.set_xlabel("x (um)", fontsize=9)
    ax.set_ylabel("y (um)", fontsize=9)
    ax.tick_params(labelsize=8)
    fig.suptitle(f"{cell}, {box.width():.1f} x {box.height():.1f} um, {script}, {run}",
                 fontsize=10, y=1 - 0.12 / (px_h / DPI + margin))
    layout = view.cellview(0).layout()
    drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes()
             if not top.bbox_per_layer(i).empty()}
    present = [key for key in SHOWN if key in colours and key in drawn]
    fig.legend(handles=[Patch(facecolor=colours[k], edgecolor="black", linewidth=0.4, label=SHOWN[k])
                        for k in present],
               loc="upper center", ncol=len(present), fontsize=8, frameon=False,
               bbox_to_anchor=(0.5, 1 - 0.3 / (px_h / DPI + margin)))
    save(fig, f"layout_{cell}.png", colours=96, tight=False)
    return box.width(), box.height(), same


def main():
    plot_rl()
    worst = plot_eyes()
    model_mv, tran_mv = plot_model_eye()
    plot_hbm()
    sizes = {cell: plot_layout(cell) for cell in DRAWN}
    # the hard macro, from its own configuration's run (signoff/genpadrx_macro.toml)
    sizes["genpadrx"] = plot_layout("genpadrx", ROOT / "build" / "signoff" / "genpadrx_macro",
                                    "make macro-layout (layout/genpadrx.py)")
    print(f"plots.py: wrote rl_tt, rl_corners, eye_tt, eye_worst ({worst}), model_eye_tt, hbm_zap, "
          + ", ".join(f"layout_{cell}" for cell in DRAWN + ("genpadrx",)) + " (doc/*.png)")
    print(f"plots.py: model bench, tt: eye {model_mv * 1000:.2f} mV (model), {tran_mv * 1000:.2f} mV (transistors)")
    for cell, (w, h, same) in sizes.items():
        print(f"plots.py: {cell} {w:.1f} x {h:.1f} um = {w * h:.0f} um2"
              f"{'' if same else ' (not the GDS that the last signoff run extracted)'}")


if __name__ == "__main__":
    sys.exit(main())
