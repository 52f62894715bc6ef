"""Draws the hard macro genpadrx: the drawn leaf cells (build/layout/CELL.gds, `make layout`) placed and
wired by hand, the kit's bond pads and the kit's inductor2 PCells for the six line segments.

Run by `make macro-layout` as `klayout -zz -r layout/genpadrx.py -rd out=build/layout`, with KLAYOUT_PATH
set to the kit's klayout folder. Writes two files:
  build/layout/genpadrx.gds         top cell genpadrx, the macro (its LVS netlist: ip/genpadrx_macro.sp)
  build/layout/genpadrx_wiring.gds  top cell genpadrx_wiring: the same drawing without its six
                                    inductors, the inductors' lead nets labelled (N2_P N3_P RX_P and the
                                    N leg's), which Magic extracts for the macro's own netlist (Magic
                                    cannot extract the kit's inductor; `make macro-netlist`)

The floorplan (doc/floorplan.md), bottom up (y is away from the chip's edge; the N leg is the P leg's
mirror image about x = 0):
  the four bond pads VSS, PAD_P, PAD_N, VDD at 100 um pitch, 80 um square (the kit's bondpad PCell,
    TopMetal2 and TopMetal1 only, so that no lower metal adds to the pad's capacitance);
  a VSS strap (TopMetal2) behind the pads, joined to the VSS pad, that the two ladder cores sit on;
  the two ladder cores behind their pads, each pad rising to its T1 on TopMetal1 under the strap;
  the termination and the buffer between the cores, the tail mirror under the VSS strap;
  a VDD strap (TopMetal2) over the cores' tops, joined to the VDD pad by a riser beside core N;
  the rail clamp upside down on the VDD strap (its VDD strap on it), the decoupling block on the
    clamp (their VSS straps abut), a VSS sheet down the left side from them to the VSS strap, and a
    VDD riser up the right side with TopMetal2 fingers over the block onto its TopMetal1 VDD sheet;
  the three line segments of each leg in a column beside it, outside the sheet or the riser, each lead
    fed to its ladder node on TopMetal1 (under the sheet) and into the core on TopMetal2 stripes over
    its taps;
  the macro's static pins (VCM IREF TRIM2..0) on Metal5 at the top edge, up a channel between the
    decoupling block and the VDD riser, and the buffer's outputs (OUT_P OUT_N) on a path of their own up
    the left, under slits of the VDD strap and the VSS sheet.
Sizes come from the leaf cells as drawn, models/inductors.sp (`make inductors`) and the constants
below; each wire's rating against the HBM peak is printed, as the cells' scripts print theirs.
"""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ROOT, UM, Canvas, read_params  # noqa: E402

LEAVES = ("esd_ladder_core", "rail_clamp", "rx_term", "cml_buffer", "tail_mirror", "decap")
I_HBM = 1.33                    # A, the HBM peak at 2 kV (1.5 kohm)
J_TM1, J_TM2 = 0.150, 0.160     # A/um: ten times the kit's DC figures for a pulse (layout/draw.py)

# ---- the floorplan (um) --------------------------------------------------------------------------
PAD, PITCH = 80.0, 100.0        # bond pads: size and pitch; centres at -150, -50, 50, 150
CL, YC = -94.0, 147.0           # core P's origin (core N: mirrored about x = 0)
MIR_Y = 93.1                    # the tail mirror's origin: its active 11.2 um from the pads (Pad.d1R)
VSS_Y = (86.0, YC - 9.0)        # the VSS strap behind the pads (the cores' bottom straps sit on it)
VDD_Y = (YC + 55.0, YC + 115.0) # the VDD strap over the cores' tops
X_COL = -262.0                  # the P leg's inductor column: the leads' edge
INDUCTOR_Y0 = 86.0              # the column's bottom (L1, then L2, then L3 above, 5 um apart)
# the P leg's feeds: each node's vertical in the bay between the column and the VSS sheet (TopMetal1,
# 5 um wide, nested so that none crosses another), and its entry height into the core. Above the pad's
# lead only N2, N3 and RX run on up the bay, so N2 and N3 step west there (a jog at JOG_Y onto UP_X) and
# the three stand 7 and 11 um apart, not 2: side by side over 150 to 300 um, 2 um apart, they put 25 and
# 36 fF from one ladder node to the next, across the line's segments
FEED_W = 5.0
BAY_X = {"PAD": -258.0, "N2": -251.0, "N3": -244.0, "RX": -235.0}
ENTRY_Y = {"PAD": YC + 1.5, "N2": YC + 14.0, "N3": YC + 23.0, "RX": YC + 32.0}
UP_X = {"PAD": BAY_X["PAD"], "N2": -263.0, "N3": -251.0, "RX": BAY_X["RX"]}
JOG_Y = {"N2": YC + 29.0, "N3": YC + 37.0}
PAD_W = 10.0                    # the pad's riser to T1 (TopMetal1): 1.33 A at 150 mA/um asks 8.9 um
RISER_L = (-228.0, -112.0)      # the VSS sheet (left) and the VDD riser (right), x spans
RISER_R = (173.0, 228.0)
CHANNEL = (154.0, 168.0)        # the static pins' channel to the top edge
SLIT_W, SLIT_GAP = 28.0, 3.0    # TopMetal2 straps: stripes at most 28 um wide, 3 um apart
# and each slit closed by a 3 um bridge at least every 45 um: the kit's recommended TM2.bR asks 5 um
# beside a TopMetal2 line wider than 5 um over a parallel run of more than 50 um (the kit's deck, as
# signoff runs it, does not see a slit inside one merged TopMetal2 shape, which every strap here is)
SLIT_RUN, BRIDGE = 45.0, 3.0


def U(x):
    """um to database units (nm)."""
    return int(round(x * UM))


class Macro:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.c = Canvas(self.ly, "genpadrx")
        self.top = self.c.top
        self.cells = {}
        self.inductors = []
        self.feeds = {}

    # -- shapes (um), optionally mirrored about x = 0 for the N leg --------------------------------
    def box(self, layer, x1, y1, x2, y2, s=1):
        x1, x2 = sorted((s * x1, s * x2))
        self.c.box(layer, U(x1), U(min(y1, y2)), U(x2), U(max(y1, y2)))

    def label(self, layer, text, x, y):
        """A port label: text on the metal's pin, drawing and label purposes (Magic reads the first
        two, the kit's KLayout LVS deck the last)."""
        self.c.label(layer, text, U(x), U(y))
        self.top.shapes(self.c.layer(layer, "label")).insert(pya.Text(text, U(x), U(y)))

    def cuts(self, via, x1, y1, x2, y2, s=1):
        """A cut array of one via level filling the box as the kit's rules allow; returns the count."""
        size, space, inset = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06),
                              "Via3": (0.19, 0.29, 0.06), "Via4": (0.19, 0.29, 0.06),
                              "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}[via]
        x1, x2 = sorted((s * x1, s * x2))
        n = self.c.cuts(via, U(x1 + inset), U(y1 + inset), U(x2 - inset), U(y2 - inset),
                        U(size), U(space))
        if n == 0:
            raise RuntimeError(f"genpadrx.py: no {via} cut fits in {x1:.2f},{y1:.2f} .. {x2:.2f},{y2:.2f}")
        return n

    def strap(self, x1, y1, x2, y2, vertical=False, layer="TopMetal2"):
        """A strap (TopMetal2 unless given) over the box as stripes along its length (x, or y if
        vertical), each at most SLIT_W wide, SLIT_GAP apart, filling its width."""
        for a, b in stripes(*((x1, x2) if vertical else (y1, y2))):
            if vertical:
                self.box(layer, a, y1, b, y2)
            else:
                self.box(layer, x1, a, x2, b)

    def bridges(self, lo, hi, a, b, vertical=False, layer="TopMetal2"):
        """Bridges BRIDGE long across the slit a .. b (y, or x if vertical) where it lies open from lo
        to hi along its length, evenly spaced on the 10 nm grid so that no stretch of it is longer than
        SLIT_RUN."""
        n = max(1, int(-(-(hi - lo + BRIDGE) // (SLIT_RUN + BRIDGE))))   # the slit's stretches
        run = int((hi - lo - (n - 1) * BRIDGE) / n * 100) / 100
        for k in range(1, n):
            c = round(lo + k * run + (k - 1) * BRIDGE, 2)
            if vertical:
                self.box(layer, a, c, b, c + BRIDGE)
            else:
                self.box(layer, c, a, c + BRIDGE, b)

    def cut(self, via, x, y, s=1):
        """One cut of a via level centred at (x, y) um."""
        h = {"Via1": 0.095, "Via2": 0.095, "Via3": 0.095, "Via4": 0.095, "TopVia1": 0.21,
             "TopVia2": 0.45}[via]
        self.box(via, x - h, y - h, x + h, y + h, s)

    def stack(self, lo, hi, x1, y1, x2, y2, s=1):
        """Metal from layer lo to layer hi over the box, with cuts at every level between."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
        i, j = order.index(lo), order.index(hi)
        for k in range(i, j + 1):
            self.box(order[k], x1, y1, x2, y2, s)
        return [self.cuts(vias[k], x1, y1, x2, y2, s) for k in range(i, j)]

    # -- cells -------------------------------------------------------------------------------------
    def read_leaves(self):
        opts = pya.LoadLayoutOptions()
        opts.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
        for name in LEAVES:
            path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
            if not os.path.isfile(path):
                raise RuntimeError(f"genpadrx.py: {os.path.relpath(path, ROOT)} is missing; run `make layout`")
            self.ly.read(path, opts)
            cell = self.ly.cell(name)
            if cell is None:
                raise RuntimeError(f"genpadrx.py: {os.path.relpath(path, ROOT)} has no top cell {name}")
            self.cells[name] = cell

    def place(self, name, x, y, mirror_x=False, mirror_y=False):
        """Places a leaf cell with its origin at (x, y) um; mirror_x mirrors it about its vertical axis
        (x -> -x), mirror_y about its horizontal axis (y -> -y)."""
        if mirror_x and mirror_y:
            t = pya.Trans(pya.Trans.R180, U(x), U(y))
        elif mirror_x:
            t = pya.Trans(pya.Trans.M90, U(x), U(y))
        elif mirror_y:
            t = pya.Trans(pya.Trans.M0, U(x), U(y))
        else:
            t = pya.Trans(U(x), U(y))
        return self.top.insert(pya.CellInstArray(self.cells[name].cell_index(), t))

    def pcell(self, name, params, trans):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"genpadrx.py: the kit has no PCell {name} (is KLAYOUT_PATH the kit's?)")
        return cell, self.top.insert(pya.CellInstArray(cell.cell_index(), trans))


def grover(length, width, thick=2.0):
    """Partial self-inductance (H) of a straight rectangular conductor, length, width and thickness in
    um (Grover, Inductance Calculations, 1946): 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]
    nH with l in mm. A wire's own inductance on paper: bends and the return path are left out."""
    l, wt = length * 1e-3, (width + thick) * 1e-3
    return 0.2e-9 * l * (__import__("math").log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


def pins(cell, ly):
    """The inductor2 PCell's two lead pins as boxes (um, in its own coordinates), left (LA, as the
    kit's LVS deck reads it) then right, and their layer: TopMetal1 where the spiral has an underpass
    (two turns or more), TopMetal2 for one turn."""
    for layer, name in ((126, "TopMetal1"), (134, "TopMetal2")):
        region = pya.Region()
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.layer == layer and info.datatype == 2:
                region += pya.Region(cell.begin_shapes_rec(li))
        boxes = sorted((p.bbox() for p in region.merged().each()), key=lambda b: b.left)
        if len(boxes) == 2:
            return name, [(b.left / UM, b.bottom / UM, b.right / UM, b.top / UM) for b in boxes]
    raise RuntimeError("genpadrx.py: inductor2 has no two lead pins on TopMetal1 or TopMetal2")


def draw():
    m = Macro()
    m.read_leaves()
    par = read_params(os.path.join(ROOT, "models", "inductors.sp"))
    geo = [(par[f"ind{k}_w"], par[f"ind{k}_s"], par[f"ind{k}_d"], int(round(par[f"ind{k}_n"])))
           for k in (1, 2, 3)]

    # ---- pads --------------------------------------------------------------------------------------
    pad_x = {"VSS": -1.5 * PITCH, "PAD_P": -0.5 * PITCH, "PAD_N": 0.5 * PITCH, "VDD": 1.5 * PITCH}
    for name, x in pad_x.items():
        m.pcell("bondpad", {"shape": "square", "diameter": f"{PAD:g}u", "topMetal": "TM2",
                            "bottomMetal": "TM1"}, pya.Trans(U(x), U(PAD / 2)))
        # the label on the pad's TopMetal2 ring outside the passivation opening (which Magic reads as
        # glass, not metal): at the pad's top edge, 1 um in
        m.label("TopMetal2", name, x, PAD - 1.0)

    # ---- leaf cells ----------------------------------------------------------------------------------
    m.place("esd_ladder_core", CL, YC)
    m.place("esd_ladder_core", -CL, YC, mirror_x=True)
    rx_y, buf_x, buf_y, mir_x, mir_y = YC + 13.0, -11.6, YC + 44.0, -43.0, MIR_Y
    m.place("rx_term", 0.0, rx_y)
    m.place("cml_buffer", buf_x, buf_y)
    m.place("tail_mirror", mir_x, mir_y)
    clamp_x, clamp_y = -105.0, VDD_Y[1] - 5.0 + 120.42   # upside down: its VDD strap on the VDD strap
    m.place("rail_clamp", clamp_x, clamp_y, mirror_y=True)
    clamp_top = clamp_y + 10.58
    decap_x, decap_y = -150.55, clamp_top + 13.6          # its VSS strap on the clamp's VSS strap
    m.place("decap", decap_x, decap_y)
    decap_vdd = (decap_y + 290.2, decap_y + 302.2)

    # ---- supply straps -------------------------------------------------------------------------------
    # each strap is drawn as parallel TopMetal2 stripes at most SLIT_W wide, SLIT_GAP apart (the kit's
    # Slt.c.TM2: no TopMetal2 wider than 30 um without a slit), and a stripe that meets a cell's strap
    # is narrow enough that the two together stay under 30 um
    m.strap(RISER_L[0], VSS_Y[0], 100.0, VSS_Y[1] - 21.0 - SLIT_GAP)         # VSS strap, lower stripe
    m.strap(RISER_L[0], VSS_Y[1] - 21.0, 100.0, VSS_Y[1])                      # and upper (the cores)
    for x1, x2 in ((-190.0, -164.0), (-136.0, -110.0)):                       # VSS pad to the strap
        m.box("TopMetal2", x1, PAD - 2, x2, VSS_Y[0] + 1)
    m.strap(-100.0, VDD_Y[0], RISER_R[1], VDD_Y[0] + 19.0)                     # VDD strap (the cores)
    m.strap(-100.0, VDD_Y[0] + 19.0 + SLIT_GAP, RISER_R[1], VDD_Y[1])          # and upper (the clamp)
    m.strap(114.0, PAD - 2, 190.0, VDD_Y[0] + 1, vertical=True)                # VDD pad riser
    # the clamp's and the decoupling block's VSS (their straps abut at clamp_top) back to the VSS strap:
    # a TopMetal2 sheet from the VSS strap up to their left ends, beside core P's feeds' gap (the N
    # leg's feeds cross the right side on TopMetal1, so no return runs there)
    m.strap(RISER_L[0], VSS_Y[0], RISER_L[1], clamp_top + 12, vertical=True)   # VSS sheet
    m.box("TopMetal2", RISER_L[0], clamp_top - 6.6, clamp_x, clamp_top + 12)   # over 5 um of the straps
    m.strap(RISER_R[0], VDD_Y[0], RISER_R[1], decap_vdd[1], vertical=True)    # VDD riser
    m.box("TopMetal2", decap_x + 301.0, decap_vdd[0], RISER_R[1], decap_vdd[1])
    # the riser widened beside the clamp (over the pins' channel, which runs on Metal5) and, over the
    # decoupling block, TopMetal2 fingers from it down by TopVia2 onto the block's TopMetal1 VDD sheet
    # (its MIMs' top plate, over the whole array; only its straps use TopMetal2): the block's VDD then
    # enters along its whole height, not only by its top strap
    m.strap(clamp_x + 216.0 + 4.0, VDD_Y[1] - 5.0, RISER_R[1], clamp_top - 2.0, vertical=True)
    finger_y = clamp_top + 12.0 + 5.0   # 5 um above the block's VSS strap (TopMetal2 to clamp_top + 12)
    y = finger_y
    while y + 20.0 <= decap_vdd[0] - 5.0:
        m.box("TopMetal2", decap_x + 6.0, y, RISER_R[1], y + 20.0)
        m.cuts("TopVia2", decap_x + 6.0, y, decap_x + 298.0, y + 20.0)
        y += 28.0
    # each slit bridged over the stretch where it lies open (TM2.bR), and only there, so that no bridge
    # ends within 2 um of metal that already crosses it (TM2.b): the VSS strap's slit east of the sheet;
    # the VDD strap's slits west of the riser; the pad riser's between the pad and the VDD strap; the
    # sheet's between the VSS strap and the join to the clamp; the VDD riser's from the VDD strap to the
    # first finger (the fingers and the join to the block's strap cross it above) and the widened
    # riser's other two slits, which end at its top
    m.bridges(RISER_L[1], 100.0, VSS_Y[1] - 21.0 - SLIT_GAP, VSS_Y[1] - 21.0)
    for c in [VDD_Y[0] + 19.0 + SLIT_GAP / 2] + slits(VDD_Y[0] + 19.0 + SLIT_GAP, VDD_Y[1]):
        m.bridges(-100.0, RISER_R[0], c - SLIT_GAP / 2, c + SLIT_GAP / 2)
    for c in slits(114.0, 190.0):
        m.bridges(PAD, VDD_Y[0], c - SLIT_GAP / 2, c + SLIT_GAP / 2, vertical=True)
    for c in slits(*RISER_L):
        m.bridges(VSS_Y[1], clamp_top - 6.6, c - SLIT_GAP / 2, c + SLIT_GAP / 2, vertical=True)
    for c in slits(*RISER_R):
        m.bridges(VDD_Y[1], finger_y, c - SLIT_GAP / 2, c + SLIT_GAP / 2, vertical=True)
    for c in slits(clamp_x + 216.0 + 4.0, RISER_R[1]):
        if c < RISER_R[0]:
            m.bridges(VDD_Y[1], clamp_top - 2.0, c - SLIT_GAP / 2, c + SLIT_GAP / 2, vertical=True)
    m.label("TopMetal2", "VSS", RISER_L[0] + 5.0, 300.0)     # on each riser's outer stripe
    m.label("TopMetal2", "VDD", RISER_R[1] - 5.0, 400.0)

    # ---- ratings: each wire of an HBM path against the peak, as the cells' scripts print theirs --------
    def strap_w(lo, hi):
        return sum(b - a for a, b in stripes(lo, hi))
    wires = [("VSS strap (TopMetal2, its stripes' height)", strap_w(VSS_Y[0], VSS_Y[1] - 21.0 - SLIT_GAP)
              + 21.0, J_TM2),
             ("VSS pad to the strap (TopMetal2, two tabs)", 2 * 26.0, J_TM2),
             ("VDD strap (TopMetal2)", 19.0 + strap_w(VDD_Y[0] + 19.0 + SLIT_GAP, VDD_Y[1]), J_TM2),
             ("VDD pad riser (TopMetal2)", strap_w(114.0, 190.0), J_TM2),
             ("VSS sheet to the clamp and the block (TopMetal2)", strap_w(*RISER_L), J_TM2),
             ("its join to the clamp's VSS strap (TopMetal2)", 18.6, J_TM2),
             ("VDD riser to the block (TopMetal2)", strap_w(*RISER_R), J_TM2),
             ("each pad's riser to T1 (TopMetal1)", PAD_W, J_TM1),
             ("each line segment's feed (TopMetal1; the line's share only, not the pad's)", FEED_W, J_TM1)]
    print("genpadrx: straps rated at ten times the kit's DC current density (layout/draw.py's pulse "
          f"rule), against the HBM peak {I_HBM} A:")
    for name, width, j in wires:
        print(f"  {name}: {width:.1f} um, {width * j:.2f} A")
        if width * j < I_HBM and "feed" not in name:
            raise RuntimeError(f"genpadrx.py: {name} is rated {width * j:.2f} A, short of {I_HBM} A")

    # ---- the legs ------------------------------------------------------------------------------------
    m.leads = {}
    for s, leg in ((1, "P"), (-1, "N")):
        m.leads[leg] = leg_wiring(m, s, leg, geo)
    centre_wiring(m, rx_y, buf_x, buf_y, mir_x, mir_y, decap_y + 302.2)

    top = m.top
    box = top.bbox()
    print(f"genpadrx: {box.width() / UM:.1f} x {box.height() / UM:.1f} um = "
          f"{box.width() * box.height() / UM ** 2:,.0f} um2")
    return m


def centre_wiring(m, rx_y, bx, by, mx, my, top_y):
    """The termination, the buffer and the tail mirror: their supplies, the two gates, the tail, and
    the macro's signal pins up the channel to the top edge. Not mirrored: one instance each."""
    # the gates leave each core at its right on Metal3 (leg_wiring) at y = YC + 30.6 .. 31.4
    gy1 = YC + 30.6
    inp_y, inn_y = by + 9.58, by - 0.58          # cml_buffer's INP and INN bars (Metal2)
    # GATE_P up to the buffer's INP (over the buffer's Metal3, which ends at by + 7.98)
    m.box("Metal3", -28.3, gy1, -27.7, inp_y + 0.5)
    m.box("Metal3", -28.3, inp_y - 0.5, -4.2, inp_y + 0.5)
    m.cut("Via2", -4.5, inp_y)
    # GATE_N to the buffer's INN (under the buffer's Metal3, which starts at by + 1.02)
    m.box("Metal3", 27.7, gy1, 28.3, inn_y + 0.5)
    m.box("Metal3", -4.8, inn_y - 0.5, 28.3, inn_y + 0.5)
    m.cut("Via2", -4.5, inn_y)
    # the tail: the mirror's TAIL (Metal3 along its bottom) up on Metal4 to the buffer's TAIL (Metal2)
    tx = bx + 0.45
    m.box("Metal4", tx - 0.3, my - 0.5, tx + 0.3, by + 4.8)
    m.box("Metal3", tx - 0.3, my - 0.5, tx + 0.3, my + 1.5)
    m.cut("Via3", tx, my + 0.5)
    m.box("Metal3", tx - 0.3, by + 4.0, tx + 0.3, by + 4.8)
    m.cut("Via3", tx, by + 4.4)
    m.cut("Via2", tx, by + 4.4)
    # the buffer's VDD (Metal2 bar at its right) out to a stack into the VDD strap
    m.box("Metal2", bx + 21.05, by + 6.0, bx + 26.2, by + 10.96)
    m.stack("Metal2", "TopMetal2", bx + 23.2, by + 5.5, bx + 26.2, by + 11.0)
    m.box("TopMetal2", bx + 23.2, by + 5.5, bx + 26.2, VDD_Y[0] + 1)
    # the buffer's VSS (Metal1 along its bottom) out to the left, down on Metal4 into the VSS strap
    m.box("Metal1", bx - 5.4, by - 1.96, bx, by - 1.36)
    m.stack("Metal1", "Metal4", bx - 5.4, by - 2.3, bx - 2.9, by - 1.0)
    m.box("Metal4", bx - 5.0, VSS_Y[1] - 6.0, bx - 3.4, by - 1.0)
    m.stack("Metal4", "TopMetal2", bx - 5.6, VSS_Y[1] - 6.0, bx - 2.6, VSS_Y[1] - 0.5)
    # the termination's VSS (Metal1 along its bottom) down into the VSS strap
    m.box("Metal1", -9.0, VSS_Y[1] + 1.0, -5.0, rx_y - 8.7)
    m.stack("Metal1", "TopMetal2", -9.0, VSS_Y[1] + 1.0, -5.0, VSS_Y[1] + 6.0)
    m.box("TopMetal2", -9.0, VSS_Y[1] - 0.5, -5.0, VSS_Y[1] + 6.0)
    # the termination's VDD (a Metal2 square at its bottom right) out on Metal3, up on Metal4
    vx, vy = 19.96, rx_y - 8.9
    m.cut("Via2", vx, vy)
    m.box("Metal3", vx - 0.3, vy - 0.3, 24.6, vy + 0.3)
    m.box("Metal4", 23.6, vy - 0.3, 24.6, VDD_Y[0] - 4.0)
    m.cut("Via3", 24.1, vy)
    m.stack("Metal4", "TopMetal2", 22.5, VDD_Y[0] - 6.0, 26.5, VDD_Y[0] - 0.5)
    m.box("TopMetal2", 22.5, VDD_Y[0] - 6.0, 26.5, VDD_Y[0] + 1.0)
    # the bias and trim pins (static levels): each from its cell up on Metal5 to its own row of the run
    # (Metal4, over core N's top, under the VDD strap), along it to the channel, and up the channel on
    # Metal5 to the top edge
    pins = [("IREF", mx + 12.4, my + 40.5, "Metal2"),
            ("TRIM0", -4.98, rx_y - 8.6, "Metal2"), ("TRIM1", -1.48, rx_y - 8.6, "Metal2"),
            ("VCM", 0.0, rx_y + 24.0, "Metal2"), ("TRIM2", 2.02, rx_y - 8.6, "Metal2")]
    order = ["Metal2", "Metal3", "Metal4", "Metal5"]
    for k, (name, x, y, layer) in enumerate(pins):
        run_y = VDD_Y[0] + 8.0 + 2.0 * k            # the run's rows, 1 um wide, 1 um apart
        cx = CHANNEL[0] + 0.5 + 2.0 * k             # the channel's columns
        for lay in order[order.index(layer):3]:     # up to Metal4 at the pin
            m.box(lay, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for via, lay in (("Via2", "Metal2"), ("Via3", "Metal3")):
            if order.index(lay) >= order.index(layer):
                m.cut(via, x, y)
        m.box("Metal5", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        m.cut("Via4", x, y)
        m.box("Metal5", x - 0.3, y - 0.2, x + 0.3, run_y + 0.5)
        m.box("Metal4", x - 0.3, run_y - 0.5, cx + 0.5, run_y + 0.5)
        m.box("Metal5", x - 0.3, run_y - 0.5, x + 0.3, run_y + 0.5)
        m.cut("Via4", x, run_y)
        m.box("Metal5", cx - 0.5, run_y - 0.5, cx + 0.5, top_y)
        m.box("Metal4", cx - 0.5, run_y - 0.5, cx + 0.5, run_y + 0.5)
        m.cut("Via4", cx, run_y)
        m.label("Metal5", name, cx, top_y - 1.0)
    # the buffer's outputs: a pair of their own, apart from every other signal, each a 1 um Metal5 line
    # (Magic's 88 mohm a square: about 61 and 63 ohm over its 689 and 717 um, against the 560 ohm load,
    # which the capacitance-only extraction leaves out; narrower lines save little, the edges' fringe being
    # most of the capacitance) from the buffer's output bar (Metal3) up to a row of its own west under a
    # slit of the VDD strap, then up under a slit of the VSS sheet to the top edge, where no TopMetal2 lies
    # over it above the sheet (the block's VDD fingers and the riser beside the clamp cover the channel on
    # the east): the least capacitance that the floorplan allows, two paths alike, 20 to 30 um between
    # them (the pins' old run of 1 um lines 1 um apart, OUT_P beside TRIM2, put 91.8 and 76.2 fF on them,
    # 35 fF of it from one to the other)
    rows = slits(VDD_Y[0] + 19.0 + SLIT_GAP, VDD_Y[1])          # the slits of the VDD strap's upper part
    rows = [VDD_Y[0] + 19.0 + SLIT_GAP / 2] + rows                # and the one below it
    cols = slits(RISER_L[0], RISER_L[1])                          # the VSS sheet's slits, west to east
    outs = [("OUT_P", bx + 14.79, by + 2.5, 2.0, rows[0], cols[0]),
            ("OUT_N", bx + 14.79, by + 6.5, 4.8, rows[1], cols[1])]
    for name, x, y, step, row, col in outs:
        vx = x + step                               # stepped east on Metal4, clear of TRIM2's riser
        m.box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        m.cut("Via3", x, y)
        m.box("Metal4", x - 0.3, y - 0.3, vx + 0.3, y + 0.3)
        m.cut("Via4", vx, y)
        m.box("Metal5", vx - 0.5, y - 0.5, vx + 0.5, row + 0.5)
        m.box("Metal5", col - 0.5, row - 0.5, vx + 0.5, row + 0.5)
        m.box("Metal5", col - 0.5, row - 0.5, col + 0.5, top_y)
        m.label("Metal5", name, col, top_y - 1.0)


def stripes(lo, hi):
    """A strap's stripes across its width lo .. hi (um), as (start, end): as few as keep each at most
    SLIT_W wide, SLIT_GAP apart, filling the width (the last one takes the 10 nm grid's remainder)."""
    n = max(1, int(-(-(hi - lo + SLIT_GAP) // (SLIT_W + SLIT_GAP))))
    w = int((hi - lo - (n - 1) * SLIT_GAP) / n * 100) / 100     # on the 10 nm grid
    return [(lo + k * (w + SLIT_GAP), lo + k * (w + SLIT_GAP) + w if k < n - 1 else hi) for k in range(n)]


def slits(lo, hi):
    """The centres of the slits (um) between the stripes of a strap from lo to hi across its width."""
    edges = stripes(lo, hi)
    return [(b + a2) / 2 for (_, b), (a2, _) in zip(edges, edges[1:])]


def leg_wiring(m, s, leg, geo):
    """One leg's pad riser, core joins, inductors and feeds (P coordinates, mirrored by s)."""
    def core(x, y):      # a point of the core's own drawing in the macro (P coordinates)
        return CL + x, YC + y

    # the pad rises to T1 on TopMetal1 (under the VSS strap) in the gap left of the pad
    m.box("TopMetal1", -107.0, PAD - PAD_W, -107.0 + PAD_W, ENTRY_Y["PAD"] + PAD_W, s)
    m.box("TopMetal1", -107.0, PAD - PAD_W, -86.0, PAD, s)
    m.box("TopMetal1", -107.0, ENTRY_Y["PAD"], core(1.6, 0)[0], ENTRY_Y["PAD"] + PAD_W, s)
    # core joins: GN, GP, GV and GATE on Metal3 (the core's ports; in ip/esd_ladder.sp each meets GATE
    # through an on-resistance model), leaving the core at the right on Metal3 for the buffer; GS to
    # the core's VDD strap on Metal3; the RX port (Metal1) to TopMetal2 beside the core
    for (x, y) in ((51.21, 4.22), (51.21, 30.84), (61.23, 14.65)):
        px, py = core(x, y)
        m.box("Metal3", px - 0.2, py - 0.2, px + 0.2, py + 0.2, s)
        m.cut("Via2", px, py, s)
    gx, gy = core(61.23, 26.5)
    m.box("Metal2", gx - 0.6, gy - 1.0, gx + 0.6, gy + 1.0, s)
    m.box("Metal3", gx - 0.6, gy - 1.0, gx + 0.6, gy + 1.0, s)
    m.cuts("Via1", gx - 0.4, gy - 0.8, gx + 0.4, gy + 0.8, s)
    m.cuts("Via2", gx - 0.4, gy - 0.8, gx + 0.4, gy + 0.8, s)
    x0, y0 = core(50.91, 3.9)
    x1, y1 = core(51.51, 31.4)
    m.box("Metal3", x0, y0, x1, y1, s)                       # GN - GP
    x0, y0 = core(60.93, 14.3)
    m.box("Metal3", x0, y0, core(61.53, 31.4)[0], y1, s)     # GV - GATE
    m.box("Metal3", core(50.91, 0)[0], core(0, 30.6)[1], core(66.0, 0)[0], y1, s)
    gs = core(61.23, 45.73)
    m.box("Metal3", gs[0] - 0.3, gs[1] - 0.3, gs[0] + 0.3, core(0, 52.5)[1], s)
    m.cut("Via2", gs[0], gs[1], s)
    m.box("Metal3", core(53.5, 0)[0], core(0, 51.5)[1], gs[0] + 0.3, core(0, 52.5)[1], s)
    # RX: the core's RX port (the secondary resistor's end, Metal1) out to a stack to TopMetal2 beside
    # the core, up to the RX stripe
    rxp = core(63.0, 21.25)
    m.box("Metal1", rxp[0], rxp[1], -26.0, rxp[1] + 0.3, s)
    m.stack("Metal1", "TopMetal2", -28.2, rxp[1] - 1.6, -25.3, rxp[1] + 2.4, s)
    m.box("TopMetal2", -28.2, rxp[1] - 1.6, -25.3, ENTRY_Y["RX"] + FEED_W, s)
    # the feeds' entries: the pad's node onto T1 on TopMetal1; N2, N3 and RX up by TopVia2 in the gap
    # left of the core to TopMetal2 stripes over the taps, down by TopVia2 onto T2, T3 and T4
    taps = {"N2": (26.3, 31.12), "N3": (32.76, 39.14), "RX": (40.78, 47.16)}
    y1, y2 = ENTRY_Y["PAD"], ENTRY_Y["PAD"] + FEED_W
    m.box("TopMetal1", BAY_X["PAD"], y1, core(1.6, 0)[0], y2, s)
    for net, (t1, t2) in taps.items():
        y1, y2 = ENTRY_Y[net], ENTRY_Y[net] + FEED_W
        m.box("TopMetal1", BAY_X[net], y1, -96.0, y2, s)
        m.cuts("TopVia2", -104.0, y1, -96.0, y2, s)
        x_end = core(t2, 0)[0] if net != "RX" else -18.1
        m.box("TopMetal2", -104.0, y1, x_end, y2, s)
        m.box("TopMetal1", core(t1, 0)[0], y1, core(t2, 0)[0], y2, s)
        m.cuts("TopVia2", core(t1, 0)[0], y1, core(t2, 0)[0], y2, s)
    # RX on to the termination's input (its Metal2 bar, rx_term's INP for P, INN for N)
    y1, y2 = ENTRY_Y["RX"], ENTRY_Y["RX"] + FEED_W
    m.stack("Metal2", "TopMetal2", -21.0, y1, -18.1, y2, s)

    # ---- inductors: the column beside the leg, leads facing the core ------------------------------
    trans = pya.Trans.R90 if s == 1 else pya.Trans.M45
    y = INDUCTOR_Y0
    leads = {}
    for k, (w, sp, d, n) in enumerate(geo, 1):
        params = {"w": f"{w * 1e6:g}u", "s": f"{sp * 1e6:g}u", "d": f"{d * 1e6:g}u", "nr_r": n}
        cell = m.ly.create_cell("inductor2", "SG13_dev", params)
        if cell is None:
            raise RuntimeError("genpadrx.py: the kit has no PCell inductor2")
        layer, (la, lb) = pins(cell, m.ly)
        half = cell.bbox().width() / UM / 2          # the IND box is as wide as it is high
        yc = y + half
        inst = m.top.insert(pya.CellInstArray(cell.cell_index(),
                                              pya.Trans(trans, U(s * X_COL), U(yc))))
        m.inductors.append(inst)
        # R90: (x, y) -> (-y, x); a pin at x in [a, b] lands at y in [yc + a, yc + b]
        leads[f"L{k}A"] = (yc + la[0], yc + la[2], layer)
        leads[f"L{k}B"] = (yc + lb[0], yc + lb[2], layer)
        y += 2 * half + 5.0
    nets = {"PAD": ["L1A"], "N2": ["L1B", "L2A"], "N3": ["L2B", "L3A"], "RX": ["L3B"]}
    taps = {"PAD": core(1.12, 0)[0], "N2": core(28.7, 0)[0], "N3": core(35.95, 0)[0],
            "RX": core(43.97, 0)[0]}
    if s == 1:
        print("genpadrx: each lead's feed to its ladder node's tap, its length along the drawn wires "
              "and its partial self-inductance on paper (Grover, a 5 um TopMetal1 line; not extracted):")
    for net, ends in nets.items():
        bx, ux = BAY_X[net], UP_X[net]
        top = max(leads[e][1] for e in ends)
        jog = JOG_Y.get(net, top)                   # the vertical's step from bx to ux (none: bx == ux)
        for e in ends:
            mid = (leads[e][0] + leads[e][1]) / 2
            join = bx if mid < jog else ux          # the lead meets the vertical below or above its step
            length = abs(join - X_COL) + abs(mid - ENTRY_Y[net]) + abs(bx - join) + (taps[net] - bx)
            m.feeds[(leg, e)] = grover(length, FEED_W)
            if s == 1:
                print(f"  {leg} {e[:2]}.{'LA' if e[2] == 'A' else 'LB'} to {net}: {length:.0f} um, "
                      f"{grover(length, FEED_W) * 1e12:.0f} pH")
        if ux == bx:
            m.box("TopMetal1", bx, ENTRY_Y[net], bx + FEED_W, top, s)      # the bay vertical
        else:
            m.box("TopMetal1", bx, ENTRY_Y[net], bx + FEED_W, jog + FEED_W, s)
            m.box("TopMetal1", min(bx, ux), jog, max(bx, ux) + FEED_W, jog + FEED_W, s)
            m.box("TopMetal1", ux, jog, ux + FEED_W, top, s)
        for e in ends:          # lead to the vertical (a TopMetal2 lead drops by TopVia2 onto it)
            y1, y2, layer = leads[e]
            x = bx if (y1 + y2) / 2 < jog else ux
            m.box(layer, X_COL - 1.0, y1, x + FEED_W, y2, s)
            if layer == "TopMetal2":
                m.box("TopMetal1", x, y1, x + FEED_W, y2, s)
                m.cuts("TopVia2", x, y1, x + FEED_W, y2, s)
    return leads


def wiring_variant(m):
    """The drawing without its six inductors, as top cell genpadrx_wiring, with each lead net labelled
    on its feed (TopMetal1, the bay vertical): what Magic extracts (ip/genpadrx_macro.sp's
    genpadrx_wiring)."""
    for inst in m.inductors:
        inst.delete()
    m.top.name = "genpadrx_wiring"
    for s, leg in ((1, "P"), (-1, "N")):
        for net in ("N2", "N3", "RX"):
            m.label("TopMetal1", f"{net}_{leg}", s * (BAY_X[net] + FEED_W / 2), ENTRY_Y[net] + FEED_W / 2)


def main():
    out = globals().get("out", "build/layout")
    out = out if os.path.isabs(out) else os.path.join(ROOT, out)
    os.makedirs(out, exist_ok=True)
    macro = draw()
    macro.ly.write(os.path.join(out, "genpadrx.gds"))
    # each inductor's two feeds' inductance on paper, for the macro's own netlist (layout/macro_netlist.py
    # gives it to each inductor2 instance as lfeed, which models/inductor2.sp puts in series)
    with open(os.path.join(out, "genpadrx_feeds.sp"), "w") as fh:
        fh.write("* generated by layout/genpadrx.py (make macro-layout); do not edit\n")
        fh.write("* each line segment's two feeds, lead to ladder node, as partial self-inductance on paper "
                 "(Grover)\n")
        for leg in ("P", "N"):
            for k in (1, 2, 3):
                lf = macro.feeds[(leg, f"L{k}A")] + macro.feeds[(leg, f"L{k}B")]
                fh.write(f".param feed_l{k}{leg.lower()}={lf * 1e12:.1f}p\n")
    wiring_variant(macro)
    macro.ly.write(os.path.join(out, "genpadrx_wiring.gds"))


main()
