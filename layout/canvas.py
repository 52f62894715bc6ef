"""Drawing helpers shared by layout/draw.py and the cells it draws: the kit's layers by name, its
PCells (SG13_dev) one at a time, cut arrays, via stacks, tie rings, and the device lines of a
netlist (sizes are read from the netlists, so that a re-size redraws)."""
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UM = 1000  # database units per um (dbu 1 nm)


# ---- sizes from the netlists -------------------------------------------------------------------

def read_params(path):
    """The .param values of a SPICE file as floats in SI units ('281u' -> 2.81e-4)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    out = {}
    with open(path) as fh:
        for line in fh:
            if not line.lower().startswith(".param"):
                continue
            for name, num, suf in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumk])?", line):
                out[name] = float(num) * scale.get((suf or "").lower(), 1.0)
    if not out:
        raise RuntimeError(f"draw.py: no .param values in {path}")
    return out


def um(x):
    """An SI length in metres as whole database units (nm)."""
    return int(round(x * 1e9))


# ---- drawing helpers ---------------------------------------------------------------------------

class Canvas:
    """One top cell with the kit's layers by name and the PCells of SG13_dev, one at a time."""

    def __init__(self, layout, name):
        self.ly = layout
        self.top = layout.create_cell(name)
        self.layers = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.layers:
            lmap = {"Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14, "Via1": 19,
                    "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66,
                    "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
                    "NWell": 31, "ThickGateOx": 44, "Substrate": 40, "MIM": 36, "Vmim": 129,
                    "EXTBlock": 111, "TEXT": 63}
            dtype = {"drawing": 0, "pin": 2, "label": 25 if name != "TEXT" else 0}[purpose]
            self.layers[key] = self.ly.layer(lmap[name], dtype)
        return self.layers[key]

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        """Places one kit PCell (parameters as strings, '2u') with its origin at (x, y) in nm."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"draw.py: the kit has no PCell {name}")
        trans = pya.Trans(rot, mirror, x, y)
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def box(self, layer, x1, y1, x2, y2, purpose="drawing"):
        self.top.shapes(self.layer(layer, purpose)).insert(pya.Box(min(x1, x2), min(y1, y2),
                                                                    max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        """A port label on metal (the pin purpose shape's text), which LVS reads as the port."""
        self.top.shapes(self.layer(layer, "pin")).insert(pya.Text(text, x, y))
        self.top.shapes(self.layer(layer, "drawing")).insert(pya.Text(text, x, y))

    def ring(self, ptie, x1, y1, x2, y2, width=600):
        """A tie ring of the given Activ width on the outer box: p+ substrate ties (ptie) or n+ n-well
        ties, one row of contacts a side (kept off the corners, so that rings may share a side)."""
        for bx in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                   (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("Activ", *bx)
            self.box("Metal1", *bx)
            if ptie:
                self.box("pSD", bx[0] - 100, bx[1] - 100, bx[2] + 100, bx[3] + 100)
            horiz = bx[2] - bx[0] > bx[3] - bx[1]
            a, b = (bx[0], bx[2]) if horiz else (bx[1], bx[3])
            c = (bx[1] + bx[3]) // 2 if horiz else (bx[0] + bx[2]) // 2
            for t in range(a + width + 300, b - width - 300 - 160 + 1, 360):
                self.box("Cont", *((t, c - 80, t + 160, c + 80) if horiz else (c - 80, t, c + 80, t + 160)))

    def via(self, bottom, top, x1, y1, x2, y2):
        """A via stack from layer bottom to layer top (kit names: 'Metal2', 'TopMetal1') filling the
        box as far as the cuts' pitch allows (0.41 um for Via1..4, 0.84 um for TopVia1), centred, by
        the kit's via_stack PCell. Returns the cuts a level of Via1..4 and of TopVia1."""
        w, h = abs(x2 - x1), abs(y2 - y1)
        nx, ny = max(1, (w - 100) // 410), max(1, (h - 100) // 410)
        tx, ty = max(1, (w - 420) // 840), max(1, (h - 420) // 840)
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": nx, "vn_rows": ny,
                                 "vt1_columns": tx, "vt1_rows": ty}, (x1 + x2) // 20 * 10,
                   (y1 + y2) // 20 * 10)
        return nx * ny, tx * ty if top.startswith("Top") else 0

    def cuts(self, layer, x1, y1, x2, y2, size, space, space_y=None, snap=True):
        """A grid of square cuts (size, space in nm; space_y between rows if given, else space)
        centred in the box, its corner on the 10 nm grid unless snap is false; returns their number
        (none if the box does not hold one)."""
        sy = space if space_y is None else space_y
        nx, ny = max(0, (x2 - x1 + space) // (size + space)), max(0, (y2 - y1 + sy) // (size + sy))
        x0 = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) // 2
        y0 = y1 + (y2 - y1 - (ny * size + (ny - 1) * sy)) // 2
        if snap:
            x0, y0 = x0 // 10 * 10, y0 // 10 * 10
        for i in range(nx):
            for j in range(ny):
                xa, ya = x0 + i * (size + space), y0 + j * (size + sy)
                self.box(layer, xa, ya, xa + size, ya + size)
        return nx * ny

    def rail_stack(self, x1, y1, x2, y2):
        """A solid stack Metal1 .. TopMetal2 over the box, cuts at every level (the kit's V1..V4, TV1
        and TV2 rules: Via1..4 0.19 um at 0.29 um space, as V1.b1..V4.b1 ask in an array of more than
        3 x 3, 0.1 um in; TopVia1 0.42 at 0.42, 0.42 in; TopVia2 0.9 at 1.06, 0.5 in). Returns the
        cuts of the sparsest Via1..4 level, of TopVia1 and of TopVia2."""
        for lay in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            self.box(lay, x1, y1, x2, y2)
        vn = min(self.cuts(v, x1 + 100, y1 + 100, x2 - 100, y2 - 100, 190, 290)
                 for v in ("Via1", "Via2", "Via3", "Via4"))
        vt1 = self.cuts("TopVia1", x1 + 420, y1 + 420, x2 - 420, y2 - 420, 420, 420)
        vt2 = self.cuts("TopVia2", x1 + 500, y1 + 500, x2 - 500, y2 - 500, 900, 1060)
        return vn, vt1, vt2


def stack(c, bottom, top, x1, y1, x2, y2):
    """Canvas.via, with each metal of the stack drawn at least 0.4 x 0.4 um over the box (the
    via_stack PCell's inner pads alone fall under M1.d to M4.d, minimum areas)."""
    c.via(bottom, top, x1, y1, x2, y2)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    cx, cy = (x1 + x2) // 20 * 10, (y1 + y2) // 20 * 10
    hw, hh = max(200, abs(x2 - x1) // 2), max(200, abs(y2 - y1) // 2)
    for lay in order[order.index(bottom):order.index(top) + 1]:
        if lay != "TopMetal1":
            c.box(lay, cx - hw, cy - hh, cx + hw, cy + hh)


def vias(c, layer, x1, y1, x2, y2, size, space):
    """Canvas.cuts centred in the box, not snapped (as the clamp draws them)."""
    return c.cuts(layer, x1, y1, x2, y2, size, space, snap=False)


def devices(path):
    """The device lines of a subcircuit file: name, nodes, model and SI parameters (w, l, ng, m)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    models = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim",
              "gate_well"}
    lines, out = [], []
    with open(path) as fh:
        for raw in fh:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    for line in lines:
        tok = line.split()
        if not tok[0].upper().startswith("X"):
            continue
        mi = [i for i, t in enumerate(tok) if t in models]
        if not mi:
            continue
        dev = {"name": tok[0], "nodes": tok[1:mi[0]], "model": tok[mi[0]], "m": 1.0, "ng": 1.0}
        for key, num, suf in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)([fpnumk]?)", " ".join(tok[mi[0] + 1:])):
            dev[key.lower()] = float(num) * scale.get(suf.lower(), 1.0)
        out.append(dev)
    if not out:
        raise RuntimeError(f"draw.py: no devices in {path}")
    return out
