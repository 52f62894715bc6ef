"""Draws genpadrx's drawn cells with klayout.db and the kit's PCells: esd_ladder_core and rail_clamp
here, rx_term, cml_buffer, tail_mirror and decap each in a file of its own beside this one (layout/CELL.py).

Run by `make layout` as `klayout -zz -r layout/draw.py -rd out=build/layout [-rd cells=NAME,...]`, with
KLAYOUT_PATH set to the kit's klayout folder. The sizes come from models/ladder_values.sp and from the
cells' netlists (ip/CELL.sp), so a re-size redraws. Writes build/layout/CELL.gds, one cell a file.
"""
import importlib
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ROOT, UM, Canvas, devices, read_params, stack, um, vias  # noqa: E402

# ---- the cells -----------------------------------------------------------------------------------

# ---- esd_ladder_core -----------------------------------------------------------------------------
# Strap rule (the taps Tk and the rails): the kit gives DC limits only (SG13G2 process specification,
# section 2.15, Maximum Current Densities: Metal1 1 mA/um, Metal2..5 2 mA/um, TopMetal1 15 mA/um,
# TopMetal2 16 mA/um, Cont 0.3 mA (JMAXCNT), Via1..4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA a cut);
# it documents no pulse rating. For the HBM pulse (1.33 A peak, 150 ns decay) this cell takes ten
# times the DC figure (the project's assumption, not the kit's): Metal1 10 mA/um, TopMetal1 150 mA/um,
# TopMetal2 160 mA/um, Cont 3 mA, Via1..4 4 mA, TopVia1 14 mA and TopVia2 100 mA a cut. So each
# Tk runs on TopMetal1 over its section's column, and T1, which takes most of the zap, is at least
# 1.33 A / 150 mA/um = 8.9 um wide, with at least 333 Via1..4 cuts a level and 95 TopVia1 cuts for
# each polarity. Every drain stripe goes straight up to Tk by its own stack, so
# Tk carries no Metal2..5 over the sources or gates (the taps' wiring capacitance). The same rule
# rates each polarity's rail: the outermost tie-ring strip, a solid stack up to TopMetal2 and the
# TopMetal2 rail (>= 333 Via1..4, 95 TopVia1 and 14 TopVia2 cuts). Both are printed and checked
# below; the script stops if a re-size breaks a tap (T1 at I_HBM, each other at its section's share)
# or a rail. Each ladder device is one ringed slot with long fingers (FW_MAX), so every tie ring's
# outer side lies on its rail's stack (three stacked
# slots a polarity left the inner two reaching it over 0.6 um of Metal1 and the well, unrated). In a
# zap the diode current leaves the substrate (NMOS) or the n-well (PMOS) through the tie ring's Activ
# and contacts into Metal1. Each ring's outer side is therefore widened under the whole rail stack
# (its Activ, with a Cont array under the stack's Via1 array), so that its contacts rise straight
# into the stack, with no run along Metal1: the path rated for each slot's share of I_HBM (its width
# over section 1's of its polarity) is those contacts, the stack's cuts above them (its column's
# span, shared sides halved) and TopMetal2, printed and checked below (`make layout`, today's sizes:
# least 944 contacts under the stack, 2.83 A, for section 1's 1.33 A). That path alone carries the
# whole share, so the rating counts no other part of the ring: the far side (facing the 3 um N/P
# gap), the two 0.6 um sides and the ring's own outer row of contacts lie in parallel with it and
# reach the stack over 0.6 um of Metal1 (6 mA at the pulse rule) or over the 0.9 um Metal1 band
# between the ring and the first Via1 row; they can only take current off the rated path, and what
# they carry themselves is not rated (their share of the substrate's current is not modelled).
# Tk stays on TopMetal1: the floorplan's two 40 um TopMetal2 straps cover the whole core.
ROWS = 1            # each ladder device is drawn in ROWS ringed slots stacked in its section's column
FW_MAX = 20000      # longest ladder finger (nm): the cell's height, 2 FW_MAX + about 32 um, within 80
GAP, RING = 600, 600  # device box (thick oxide, n-well) to tie ring; ring Activ width (nm)
J_TM1, I_CUT, I_TOPVIA = 0.150, 0.004, 0.014  # A/um, A a cut (pulse, as above)
J_TM2, I_TOPVIA2 = 0.160, 0.100                # A/um, A a cut (pulse, as above)
I_CONT = 0.003                                 # A a Cont (pulse, as above: 10 x JMAXCNT 0.3 mA)
RAIL_IN, RAIL_OUT, RAIL = 300, 6100, 10000     # the rail stack's span and the TopMetal2 rail's reach
                                               # beyond the outer ring edge (nm)
I_HBM = 1.33                                   # A, the HBM peak at 2 kV (1.5 kohm)
PORTS = "T1 T2 T3 T4 RX GATE GN GP GS GV VDD VSS".split()  # .subckt esd_ladder_core
RPPD = {"w": "4u", "l": "0.9u", "b": 0}                    # XRS in ip/esd_ladder_core.sp


def long_fingers(w):
    """The drawn ng of a ladder device: the fewest even fingers no longer than FW_MAX, as the
    netlist's ng={2*max(1,ceil(w/40u))} in ip/esd_ladder_core.sp."""
    return 2 * max(1, -(-um(w) // (2 * FW_MAX)))


def split(ng, rows):
    """ng fingers in up to `rows` even parts, the largest first."""
    pairs = ng // 2
    parts = [2 * (pairs // rows + (1 if i < pairs % rows else 0)) for i in range(rows)]
    return [p for p in parts if p]


class Slot:
    """One ringed device: a kit nmosHV or pmosHV PCell, its gates joined by a poly bar to the ring,
    its drains (or all its stripes, for a string diode) on a Metal2 strip across the fingers."""

    def __init__(self, ly, kind, ng, fw, string=False):
        self.kind, self.ng, self.string = kind, ng, string
        self.name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        self.params = {"w": f"{fw * ng}n", "ng": ng, "l": "0.45u" if kind == "n" else "0.40u"}
        cell = ly.create_cell(self.name, "SG13_dev", self.params)
        self.bb = cell.bbox()
        self.act = fw
        m1 = ly.layer(8, 0)
        self.xs = sorted((s.box.center().x for s in cell.shapes(m1).each()))
        gp = ly.layer(5, 0)
        gates = sorted((s.box.left, s.box.right) for s in cell.shapes(gp).each())
        self.g1, self.g2 = gates[0][0], gates[-1][1]
        self.gx = [(a + b) // 2 for a, b in gates]
        self.top = max(self.bb.top, fw + 1100)
        self.w = self.bb.width() + 2 * (GAP + RING)       # outer ring width
        self.h = self.top - self.bb.bottom + 2 * (GAP + RING)

    def draw(self, cv, x1, y1, x2, y2, tap_cols=0):
        """Draws the slot in the outer ring box (x1, y1, x2, y2); the device is centred in x and sits
        on the ring's bottom. Returns the Metal2 strip's box (drains, or the anode); with tap_cols,
        each drain stripe instead goes straight up to TopMetal1 by its own via stack (tap_cols columns
        of Via1..4 along the finger, one of TopVia1), with no Metal2 across the fingers, and the
        return is the (Via1..4 cuts a level, TopVia1 cuts) of the slot."""
        if tap_cols:
            return self._draw_taps(cv, x1, y1, x2, y2, tap_cols)
        ox, oy, a = self._place(cv, x1, y1, x2, y2)
        # stripes: sources down to the ring; drains (string: all) up by Via1 to the Metal2 strip
        sy1, sy2 = oy + a // 50 * 10, oy + 4 * a // 50 * 10
        for i, x in enumerate(self.xs):
            if i % 2 == 0 and not self.string:
                cv.box("Metal1", ox + x - 80, y1 + RING // 2, ox + x + 80, oy + 200)
            else:
                cv.via("Metal1", "Metal2", ox + x - 150, sy1, ox + x + 150, sy2)
        strip = (ox + self.xs[0] - 150 if self.string else ox + self.xs[1] - 150, sy1,
                 ox + self.xs[-1] + 150 if self.string else ox + self.xs[-2] + 150, sy2)
        cv.box("Metal2", *strip)
        return strip

    def _place(self, cv, x1, y1, x2, y2):
        """The device centred in x on the ring's bottom, its thick-oxide marker, the tie ring, and the
        gates: a poly bar above the fingers with a contact a gate, on a Metal1 plate up to the ring.
        Returns the PCell's origin (ox, oy) and the active height a."""
        ox = ((x1 + x2) - (self.bb.left + self.bb.right)) // 20 * 10
        oy = y1 + RING + GAP - self.bb.bottom
        cv.pcell(self.name, self.params, ox, oy)
        a = self.act
        cv.box("ThickGateOx", ox + self.bb.left, oy + self.bb.bottom, ox + self.bb.right, oy + a + 1100)
        cv.ring(self.kind == "n", x1, y1, x2, y2)
        cv.box("GatPoly", ox + self.g1, oy + a + 100, ox + self.g2, oy + a + 760)
        for gx in self.gx:
            cv.box("Cont", ox + gx - 80, oy + a + 500, ox + gx + 80, oy + a + 660)
        cv.box("Metal1", ox + self.g1, oy + a + 450, ox + self.g2, y2 - RING // 2)
        return ox, oy, a

    def _draw_taps(self, cv, x1, y1, x2, y2, cols):
        """The device, ring, gate bar and sources as in draw; each drain stripe a via stack Metal1 to
        TopMetal1 of the finger's length (Via1..4 at 0.41 um pitch, TopVia1 at 0.84 um)."""
        ox, oy, a = self._place(cv, x1, y1, x2, y2)
        rows = (a + 120) // 410                    # the stack's Metal1 (0.41 rows - 0.12 um) within the finger
        trows = max(1, (410 * rows - 120 - 420) // 840)
        yc = (oy + a // 2) // 10 * 10
        vn = vt = 0
        for i, x in enumerate(self.xs):
            if i % 2 == 0:
                cv.box("Metal1", ox + x - 80, y1 + RING // 2, ox + x + 80, oy + 200)
            else:
                cv.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": cols,
                                       "vn_rows": rows, "vt1_columns": 1, "vt1_rows": trows}, ox + x, yc)
                vn, vt = vn + cols * rows, vt + trows
        return vn, vt


def draw_esd_ladder_core(ly):
    """Four dual-diode sections in signal order and the secondary stage (ip/esd_ladder_core.sp)."""
    cv = Canvas(ly, "esd_ladder_core")
    v = read_params(os.path.join(ROOT, "models", "ladder_values.sp"))
    # section columns 1..4 in signal order, left to right: PMOS slots above (n-well on VDD), NMOS
    # slots below, each device split over ROWS slots; column 5, the secondary dual diode (XPS, XNS)
    cols = []
    for k in range(1, 5):
        col = {}
        for kind, key in (("p", f"lad_wp{k}"), ("n", f"lad_wn{k}")):
            ng = long_fingers(v[key])
            fw = int(round(v[key] / ng * 1e8)) * 10  # finger width on a 10 nm grid (nm)
            col[kind] = [Slot(ly, kind, part, fw) for part in split(ng, ROWS)]
        cols.append(col)
    cols.append({"p": [Slot(ly, "p", 4, 5000)], "n": [Slot(ly, "n", 2, 5000)]})  # XPS 20u, XNS 10u
    widths = [max(s.w for s in c["p"] + c["n"]) for c in cols]
    hn = [max(c["n"][r].h for c in cols if r < len(c["n"])) for r in range(ROWS)]
    hp = [max(c["p"][r].h for c in cols if r < len(c["p"])) for r in range(ROWS)]
    xs = [0]
    for w in widths:
        xs.append(xs[-1] + w - RING)  # neighbouring rings share their side
    ys_n = [0]
    for h in hn:
        ys_n.append(ys_n[-1] + h - RING)
    y_p0 = ys_n[-1] + RING + 3000   # N and P tie rings 3 um apart (latch-up: N+ and P+ regions apart)
    ys_p = [y_p0]
    for h in hp:
        ys_p.append(ys_p[-1] + h - RING)
    strips, pins = [], {}
    y_top = ys_p[-1] + RING
    for c, col in enumerate(cols):
        st = {"n": [], "p": []}
        for kind, ys in (("n", ys_n), ("p", ys_p)):
            w1 = sum(s.ng for s in cols[0][kind])
            for r, slot in enumerate(col[kind]):
                # taps: the fewest Via1..4 columns a drain that rate the section at its share of
                # I_HBM (its width over section 1's: no section conducts more per um than T1)
                tc = 0
                if c < 4:
                    ndr = sum(s.ng // 2 for s in col[kind])
                    share = I_HBM * min(1.0, ndr * 2 / w1)
                    rows = (slot.act + 120) // 410
                    tc = 1 if ndr * rows * I_CUT >= share else 2
                st[kind].append(slot.draw(cv, xs[c], ys[r], xs[c + 1] + RING, ys[r + 1] + RING, tc))
        strips.append(st)
    x_end = xs[len(cols)] + RING
    # the n-well also under the VDD stack, where the PMOS rings' outer side widens (n+ ties, below)
    cv.box("NWell", -620, y_p0 - 620, x_end + 620, y_top + RAIL_OUT + 620)
    # Tk on TopMetal1 over column k, 1.64 um (TM1.b) from the next and from the rails' stacks, which
    # it stops short of; every drain stripe of the section reaches it by its own stack (Slot)
    for k in range(4):
        t1, t2 = xs[k] + 820 + (RING // 2), xs[k + 1] - 820 + (RING // 2)
        cv.box("TopMetal1", t1, -RAIL_IN + 1640 + 60, t2, y_top + RAIL_IN - 1640 - 60)
        vn = min(sum(c[0] for c in strips[k][kind]) for kind in "np")  # a polarity: N or P conducts
        vt = min(sum(c[1] for c in strips[k][kind]) for kind in "np")
        rating = min((t2 - t1) / UM * J_TM1, vn * I_CUT, vt * I_TOPVIA)
        print(f"esd_ladder_core: T{k + 1} on {(t2 - t1) / UM:.1f} um of TopMetal1, {vn} Via1..4 and "
              f"{vt} TopVia1 cuts a polarity: {rating:.2f} A at the pulse rule")
        # each tap against its section's share of I_HBM (its width over section 1's, the larger of
        # the two polarities'): T1 the whole of it
        share = I_HBM * max(min(1.0, v[f"lad_w{kd}{k + 1}"] / v[f"lad_w{kd}1"]) for kd in "np")
        if rating < share:
            raise RuntimeError(f"draw.py: T{k + 1} is rated {rating:.2f} A, short of its {share:.2f} A")
        pins[f"T{k + 1}"] = ("TopMetal1", (t1 + t2) // 20 * 10, y_top + RAIL_IN - 3000)
    # VSS and VDD: the outermost ring strips (the NMOS rows' bottom, the PMOS rows' top) continue
    # outwards on Metal1 into a solid stack up to TopMetal2, and the TopMetal2 rail runs RAIL um
    # beyond the rings along the ladder's width, where the floorplan's strap of the net lies over it
    for net, ya, yb, yr in (("VSS", -RAIL_OUT, -RAIL_IN, -RAIL), ("VDD", y_top + RAIL_IN,
                                                                   y_top + RAIL_OUT, y_top + RAIL)):
        cv.box("Metal1", 0, ya if net == "VSS" else y_top - RING, x_end, RING if net == "VSS" else yb)
        # the rings' outer side widened under the stack: Activ (p+ ties on VSS, n+ in the n-well on
        # VDD) joined to the rings' outer strip, and a Cont array under the stack's Via1 array
        # (0.16 um cuts, Cnt.a, at 0.18 um along a row, Cnt.b, and 0.20 um between rows, Cnt.b1 in
        # an array over 4 x 4; 0.1 um in the Activ, Cnt.c 0.07; the ring's own contact row lies
        # 0.6 um away)
        ta, tb = (ya, 0) if net == "VSS" else (y_top, yb)
        cv.box("Activ", 0, ta, x_end, tb)
        if net == "VSS":
            cv.box("pSD", -100, ta - 100, x_end + 100, tb + 100)
        cv.cuts("Cont", 100, ya + 100, x_end - 100, yb - 100, 160, 180, 200)
        vn, vt1, vt2 = cv.rail_stack(0, ya, x_end, yb)
        cv.box("TopMetal2", 0, min(yr, ya), x_end, max(yr, yb))
        width = (x_end - 1000) / UM    # the stack's length, less the cuts' inset at its ends
        rating = min(vn * I_CUT, vt1 * I_TOPVIA, vt2 * I_TOPVIA2, width * J_TM1, width * J_TM2)
        print(f"esd_ladder_core: {net} rail on {RAIL / UM:.1f} x {x_end / UM:.1f} um of TopMetal2, "
              f"{vn} Via1..4, {vt1} TopVia1 and {vt2} TopVia2 cuts from the ring: {rating:.2f} A at the "
              f"pulse rule")
        if rating < I_HBM:
            raise RuntimeError(f"draw.py: the {net} rail is rated {rating:.2f} A, short of {I_HBM} A")
        # each slot's tie ring: the contacts under the stack along its outer side and the stack's cuts
        # over them (its column's span, shared sides halved) against its share of I_HBM, its width
        # over section 1's of its polarity; the ring's other sides are not counted (see above)
        kind, r = ("n", 0) if net == "VSS" else ("p", ROWS - 1)
        w1 = sum(s.ng * s.act for s in cols[0][kind])
        least = least_ct = None
        for c, col in enumerate(cols):
            if r >= len(col[kind]):
                continue
            slot = col[kind][r]
            span = pya.Box(xs[c] + RING // 2, min(ya, yb), xs[c + 1] + RING // 2, max(ya, yb))
            n = {v: sum(1 for sh in cv.top.shapes(cv.layer(v)).each_overlapping(span)
                        if sh.bbox().inside(span))
                 for v in ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")}
            got = min(n["Cont"] * I_CONT, min(n[v] for v in ("Via1", "Via2", "Via3", "Via4")) * I_CUT,
                      n["TopVia1"] * I_TOPVIA, n["TopVia2"] * I_TOPVIA2)
            need = I_HBM * min(1.0, slot.ng * slot.act / w1)
            if got < need:
                raise RuntimeError(f"draw.py: column {c + 1}'s {net} tie ring is rated {got:.2f} A "
                                   f"({n['Cont']} contacts under the stack), short of its {need:.2f} A")
            if least is None or got / need < least[0]:
                least = (got / need, c, got, need)
            if least_ct is None or n["Cont"] * I_CONT / need < least_ct[0]:
                least_ct = (n["Cont"] * I_CONT / need, c, n["Cont"], need)
        print(f"esd_ladder_core: {net} tie rings, each on the rail's stack along its outer side: least "
              f"margin column {least[1] + 1}, {least[2]:.2f} A rated for its {least[3]:.2f} A share; "
              f"contacts: least margin column {least_ct[1] + 1}, {least_ct[2]} under the stack, "
              f"{least_ct[2] * I_CONT:.2f} A for its {least_ct[3]:.2f} A share")
        pins[net] = ("TopMetal2", x_end // 20 * 10, (min(yr, ya) + max(yr, yb)) // 20 * 10)
    # secondary dual diode: GN, GP on their Metal2 strips
    for kind, port in (("n", "GN"), ("p", "GP")):
        s = strips[4][kind][0]
        pins[port] = ("Metal2", (s[0] + s[2]) // 2, (s[1] + s[3]) // 2)
    # column 6, beside T4, RX and GATE, outside the VDD n-well by 2.5 um (NW.b1 1.8 um), top down:
    # the string GS -> MID -> GATE (PD1, PD2), Rs (RX -> GATE), the string GV -> MV -> VSS (PV1, PV2),
    # each string diode in its own n-well ringed by n+ ties (its cathode, joined to its gate)
    sd = Slot(ly, "p", 2, 5000, string=True)  # w 10u ng 2 as XPD1, XPD2, XPV1, XPV2
    x6 = x_end + 620 + 2500 + 620
    cx = x6 + sd.w // 20 * 10
    boxes, strs = {}, {}
    y = ys_p[-1] + RING
    for name in ("PD1", "PD2", "RS", "PV1", "PV2"):
        if name == "RS":
            rs_bb = ly.create_cell("rppd", "SG13_dev", RPPD).bbox()
            ry = y - 620 - 1000 - rs_bb.top
            cv.pcell("rppd", RPPD, cx - rs_bb.center().x // 10 * 10, ry)
            y = ry + rs_bb.bottom - 1000 - 620
            continue
        boxes[name] = (x6, y - sd.h, x6 + sd.w, y)
        strs[name] = sd.draw(cv, *boxes[name])
        cv.box("NWell", x6 - 620, y - sd.h - 620, x6 + sd.w + 620, y + 620)
        if name == "PD2":
            gate_well = (sd.w + 1240, sd.h + 1240)
        y -= sd.h + 2 * 620 + 2500
    # PD2's n-well is GATE (design review D5): its junction to the substrate, which a capacitance-only
    # extraction of metal leaves out, is modelled in the level above (XNWG in ip/esd_ladder.sp) with
    # this well's size; the script stops if the two part
    nwg = {d["name"]: d for d in devices(os.path.join(ROOT, "ip", "esd_ladder.sp"))}.get("XNWG")
    if nwg is None:
        raise RuntimeError("draw.py: ip/esd_ladder.sp has no XNWG line (GATE's n-well, design review D5)")
    drawn = sorted((gate_well[0] / UM, gate_well[1] / UM))
    if any(abs(a - b * 1e6) > 0.01 for a, b in zip(drawn, sorted((nwg["w"], nwg["l"])))):
        raise RuntimeError(f"draw.py: GATE's n-well is drawn {drawn[0]:.2f} x {drawn[1]:.2f} um, but XNWG "
                           f"in ip/esd_ladder.sp models {nwg['w'] * 1e6:.2f} x {nwg['l'] * 1e6:.2f} um")
    print(f"esd_ladder_core: GATE's n-well (the VDD -> GATE string's second diode) {drawn[0]:.2f} x "
          f"{drawn[1]:.2f} um, as XNWG in ip/esd_ladder.sp")
    # MID and MV: the upper diode's ring (cathode) by Metal2 down to the lower one's anode strip
    for up, low in (("PD1", "PD2"), ("PV1", "PV2")):
        yb = boxes[up][1]
        cv.via("Metal1", "Metal2", cx - 500, yb, cx + 500, yb + RING)
        cv.box("Metal2", cx - 500, strs[low][1], cx + 500, yb + RING)
    # GATE: PD2's ring down on Metal1 to Rs's upper head; RX on its lower head
    cv.box("Metal1", cx - 1000, ry + 1030, cx + 1000, boxes["PD2"][1] + RING)
    pins["RX"] = ("Metal1", cx, ry - 280)
    pins["GATE"] = ("Metal1", cx, ry + 1180)
    for port, name in (("GS", "PD1"), ("GV", "PV1")):
        s = strs[name]
        pins[port] = ("Metal2", (s[0] + s[2]) // 2, (s[1] + s[3]) // 2)
    # PV2's n-well on VSS: its ring by Metal2 to the NMOS ties' right side
    yb = max(boxes["PV2"][1], 0)
    cv.via("Metal1", "Metal2", x_end - RING, yb, x_end, yb + RING)
    cv.via("Metal1", "Metal2", x6, yb, x6 + RING, yb + RING)
    cv.box("Metal2", x_end - RING, yb, x6 + RING, yb + RING)
    for port in PORTS:  # in the schematic's port order
        cv.label(pins[port][0], port, pins[port][1], pins[port][2])
    return cv.top


def draw_rail_clamp(ly):
    """The RC-triggered clamp (ip/rail_clamp.sp): every device of the netlist, sizes from its lines.

    Floorplan (um, origin at the first array device's active corner), bottom up: the VSS strap (XRT
    and XRB lie under it, Metal1 and Metal2 only); the big NMOS as R rows of C nmosHV PCells of 50
    fingers, a ptap1 row under every device row; one more row of the same pitch, row N, with the
    trigger's NMOS (XMN, XRS, XMT, XME, XMD, XNE, XND) and a ptap1 row over it; a channel of Metal2
    tracks, one a trigger net (CG RC EN HS HG TG P); row P, the PMOS (XMP, XMT1, XPD, XPE) in one
    n-well ringed by n+ ties on VDD; the VDD strap (XR1 and XRP under it). Every trigger terminal
    reaches its net's track by one straight Metal3 line (a via stack at each end). The array: each
    row's gates joined by a poly strap above the row into a Metal2 spine (CG) at the left; sources
    (the even Metal1 stripes) run down into the tie row below; Metal2 bands over each row (VSS low,
    VDD high) take the stripes by Via1; a Metal3 comb of alternating VSS and VDD stripes takes the
    bands by Via2 into the VSS strap and, by Via3 and Metal4 stripes, into the VDD strap, each strap
    stacked to TopMetal2, on which the port is labelled. The MIMs lie above (Metal5 to TopMetal1),
    in two rows: the kick's copies and XC1 over the array, XCT and XCP over the channel and row P.

    Strap rule: the core's (ten times the kit's DC electromigration figures for the HBM pulse, the
    project's assumption; J_TM1, I_CUT, ... above), for the clamp's whole current path at I_HBM:
    the straps, the comb, the Metal2 bands and the array's Metal1 stripes; printed and checked below
    (make layout, 1000 fingers of 10 um: least 1.40 A, the 35 VDD Metal4 comb stripes of 2 um; the
    straps, 6.6 um tall, 9.15 A; 222.0 x 131.0 um = 29,082 um2).
    """
    c = Canvas(ly, "rail_clamp")
    L = c.layer
    devs = devices(os.path.join(ROOT, "ip", "rail_clamp.sp"))
    big = [d for d in devs if d["model"] == "sg13_hv_nmos" and set(d["nodes"][::2]) == {"VDD", "VSS"}]
    if len(big) != 1:
        raise RuntimeError("draw.py: rail_clamp: expected one sg13_hv_nmos from VDD to VSS (the clamp)")
    big = big[0]
    byname = {d["name"]: d for d in devs}
    ng = int(big["ng"])
    per = 50                                    # fingers a PCell: 41.8 um wide, the fingers tall
    if ng % per:
        raise RuntimeError(f"draw.py: rail_clamp: the clamp's {ng} fingers are no multiple of {per}")
    npc = ng // per
    cols = 5
    rows = -(-npc // cols)
    wpc = f"{big['w'] * per / ng * 1e6:.4g}u"
    lgate = f"{big['l'] * 1e6:.4g}u"

    # one PCell, read for its stripes and fingers
    proto = ly.create_cell("nmosHV", "SG13_dev", {"w": wpc, "l": lgate, "ng": str(per)})
    m1 = sorted((b for b in pya.Region(proto.begin_shapes_rec(L("Metal1"))).merged().each()),
                key=lambda p: p.bbox().left)
    stripes = [p.bbox() for p in m1]
    act = pya.Region(proto.begin_shapes_rec(L("Activ"))).bbox()
    poly = pya.Region(proto.begin_shapes_rec(L("GatPoly"))).bbox()
    dw, dh = act.width(), act.height()
    gapx = 1000
    pitch_x = dw + gapx
    tie_h = 780
    tie_gap = 1200                               # tie active to device active
    pitch_y = dh + 4000                          # device, gate strap, tie: 14 um at 10 um fingers
    row_w = cols * dw + (cols - 1) * gapx
    xs = [i * pitch_x for i in range(cols)]
    ys = [r * pitch_y for r in range(rows)]
    y_n = rows * pitch_y                         # row N: the trigger's NMOS, ties as the array's
    h_n = max(um(d["w"] / max(1, d["ng"])) for d in devs
              if d["model"] == "sg13_hv_nmos" and d is not big)   # its longest finger
    tie_lo = -tie_gap - tie_h                    # the bottom tie row's lower edge
    tie_top = y_n + h_n + 4000 - tie_gap         # row N's upper tie row's upper edge
    bar = 6600                                   # strap height (two resistor lines under each)
    vss_bar = (tie_lo - 2000 - bar, tie_lo - 2000)
    nets = ["CG", "RC", "EN", "HS", "HG", "TG", "P"]
    track = {n: tie_top + 800 + 1200 * k for k, n in enumerate(nets)}   # Metal2, 600 tall
    ring_lo = track[nets[-1]] + 600 + 1000       # row P's n+ ring, outer bottom edge
    y_p = ring_lo + RING + GAP + 800             # row P's active bottom (gate straps below)
    x_lo, x_hi = -5000, row_w + 3000
    drops = []                                   # Metal3 lines: (net, x, y1, y2)

    def drop(net, x, y):
        """One straight Metal3 line from a pin at (x, y) to its net's track, a Via2 on the track."""
        ty = track[net] + 300
        c.box("Metal3", x - 250, min(y, ty - 250), x + 250, max(y, ty + 250))
        stack(c, "Metal2", "Metal3", x - 250, ty - 250, x + 250, ty + 250)
        drops.append((net, x, min(y, ty - 250), max(y, ty + 250)))

    # row P's box and the cell's top come first: the thick oxide covers array, rows N and P
    p_height = max(um(byname[n]["w"] / max(1, byname[n]["ng"])) for n in byname
                   if byname[n]["model"] == "sg13_hv_pmos")
    ring_hi = y_p + p_height + GAP + RING
    vdd_bar = (ring_hi + 620 + 1600, ring_hi + 620 + 1600 + bar)
    c.box("ThickGateOx", -6000, tie_lo - 1000, x_hi, ring_hi + 1000)

    n = 0
    for r, y in enumerate(ys):
        for x in xs:
            if n == npc:
                break
            c.pcell("nmosHV", {"w": wpc, "l": lgate, "ng": str(per)}, x, y)
            n += 1
            for k, s in enumerate(stripes):
                xc = x + s.center().x
                lo = y - tie_gap - tie_h + 200 if k % 2 == 0 else y     # sources reach the tie row
                c.box("Metal1", xc - 155, lo, xc + 155, y + dh)
                band = (y + 400, y + dh // 2 - 400) if k % 2 == 0 else (y + dh // 2 + 400, y + dh - 400)
                vias(c, "Via1", xc - 95, band[0] + 100, xc + 95, band[1] - 100, 190, 220)
        # the row's gate strap: poly over the finger ends, contacts, Metal1, out to the CG spine
        gy = y + poly.top
        c.box("GatPoly", xs[0] + poly.left, gy, xs[-1] + poly.right, gy + 600)
        vias(c, "Cont", xs[0] + poly.left + 200, gy + 220, xs[-1] + poly.right - 200, gy + 380, 160, 180)
        c.box("Metal1", -3500, gy + 120, xs[-1] + poly.right, gy + 480)
        c.box("Metal2", -3500, gy, -2000, gy + 600)
        vias(c, "Via1", -3400, gy + 200, -2100, gy + 400, 190, 220)
        # Metal2 bands: VSS over the lower half of the fingers, VDD over the upper
        c.box("Metal2", 0, y + 300, row_w, y + dh // 2 - 300)
        c.box("Metal2", 0, y + dh // 2 + 300, row_w, y + dh - 300)
    # tie rows: one under each device row (the array's and row N) and one over row N
    tie_ys = ys + [y_n, y_n + h_n + 4000]
    for y in tie_ys:
        c.pcell("ptap1", {"w": f"{row_w / 1000 + 2:.3f}u", "l": f"{tie_h / 1000:.2f}u"},
                -1000, y - tie_gap - tie_h)
    # row N's two tie rows joined on Metal1 at the right end (the upper one has no source on it)
    c.box("Metal1", row_w + 300, y_n - tie_gap - tie_h, row_w + 900, tie_top)

    # Metal3 comb: VSS stripes (even) from the VSS strap up over every row's VSS band and over each
    # tie row below row N's devices (Via1 and Via2 there: every tie row is on VSS by metal); VDD
    # stripes (odd) over every row's VDD band, joined by Via3 to Metal4 stripes up to the VDD strap
    n_comb = (row_w + 1000) // 3000
    for i in range(n_comb):
        x1, x2 = i * 3000, i * 3000 + 2000
        if i % 2 == 0:
            c.box("Metal3", x1, vss_bar[0], x2, y_n - tie_gap)
            for y in tie_ys[:-1]:
                c.via("Metal1", "Metal3", x1 + 200, y - tie_gap - tie_h, x2 - 200, y - tie_gap)
        else:
            c.box("Metal3", x1, ys[0] + dh // 2, x2, ys[-1] + dh)
            c.box("Metal4", x1, ys[0] + dh // 2, x2, vdd_bar[1])
        for y in ys:
            band = (y + 300, y + dh // 2 - 300) if i % 2 == 0 else (y + dh // 2 + 300, y + dh - 300)
            vias(c, "Via2", x1 + 150, band[0] + 150, x2 - 150, band[1] - 150, 190, 290)  # V2.b1: 0.29 um in arrays over 3 x 3
            if i % 2:
                vias(c, "Via3", x1 + 150, band[0] + 150, x2 - 150, band[1] - 150, 190, 290)  # V3.b1

    # the straps, Metal3 (VSS) or Metal4 (VDD) up to TopMetal2, the whole width of the cell
    strap_cuts = {}

    def strap(name, y1, y2, lowest):
        stack = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        cuts = {"Via3": (190, 580, 300), "Via4": (190, 580, 300), "TopVia1": (420, 420, 600),
                "TopVia2": (900, 1060, 800)}
        stack = stack[stack.index(lowest):]
        for lay in stack:
            c.box(lay, x_lo, y1, x_hi, y2)
        got = {}
        for cut, lower in zip(["Via3", "Via4", "TopVia1", "TopVia2"], ["Metal3", "Metal4", "Metal5", "TopMetal1"]):
            if lower in stack:
                size, space, inset = cuts[cut]
                got[cut] = vias(c, cut, x_lo + inset, y1 + inset, x_hi - inset, y2 - inset, size, space)
        strap_cuts[name] = got
    strap("VSS", *vss_bar, "Metal3")
    strap("VDD", *vdd_bar, "Metal4")

    # ---- row N: the trigger's NMOS and XRS, active bottoms on y_n ----
    x = 2000
    mos_n = [d for d in devs if d["model"] == "sg13_hv_nmos" and d is not big]
    xmn = [d for d in mos_n if d["nodes"][2] == "NS"]
    xrs = [d for d in devs if d["model"] == "rppd" and "NS" in d["nodes"]]
    if len(xmn) != 1 or len(xrs) != 1:
        raise RuntimeError("draw.py: rail_clamp: expected one NMOS and one rppd on NS (XMN, XRS)")
    order = xmn + sorted((d for d in mos_n if d is not xmn[0]), key=lambda d: -d["w"] * d["ng"])
    for d in order:
        box = _clamp_mos(c, d, x, y_n, "VSS", y_n - tie_gap - tie_h + 200, drop)
        if d is xmn[0]:
            # XRS beside XMN: its upper head under XMN's NS band (extended), its lower one to the ties
            rs = xrs[0]
            prs = {"w": f"{rs['w'] * 1e6:.4g}u", "l": f"{rs['l'] * 1e6:.4g}u", "b": "0"}
            rbb = ly.create_cell("rppd", "SG13_dev", prs).bbox()
            rx, ry = box.right + 2000, y_n + 2000
            c.pcell("rppd", prs, rx, ry)
            # no thick oxide over the resistor: the kit's KLayout LVS deck takes no poly resistor
            # under ThickGateOx (polyres_exclude), and the macro's LVS runs that deck
            tgo_hole = pya.Box(rx + rbb.left - 600, ry + rbb.bottom - 600, rx + rbb.right + 600,
                               ry + rbb.top + 600)
            head_top = ry + rbb.top - 480                        # upper head: top - 0.48 .. top - 0.18
            c.box("Metal2", box.right - 3000, y_n + 300, rx + rbb.right, y_n + h_n // 2 - 300)
            vias(c, "Via1", rx + 300, head_top + 40, rx + rbb.right - 500, head_top + 260, 190, 220)
            c.box("Metal1", rx + 20, y_n - tie_gap - tie_h + 200, rx + 1000, ry - 130)
            box = pya.Box(box.left, box.bottom, rx + rbb.right, box.top)
        x = box.right + 3000
    if x > row_w:
        raise RuntimeError(f"draw.py: rail_clamp: row N runs to {x / UM:.1f} um, past the array's {row_w / UM:.1f}")

    # ---- row P: the PMOS in one n-well, ringed by n+ ties on VDD, gates below, sources up ----
    x = 2000
    mos_p = sorted((d for d in devs if d["model"] == "sg13_hv_pmos"), key=lambda d: -d["w"])
    for d in mos_p:
        box = _clamp_mos(c, d, x, y_p, "VDD", ring_hi - RING // 2, drop, flip=True)
        x = box.right + 3000
    ring_x2 = x - 1000
    c.ring(False, -1500, ring_lo, ring_x2, ring_hi)
    c.box("NWell", -1500 - 620, ring_lo - 620, ring_x2 + 620, ring_hi + 620)
    for i in range(1, n_comb, 2):                  # the ring's top side on each VDD Metal4 stripe
        if i * 3000 + 2000 < ring_x2 - RING:
            stack(c, "Metal1", "Metal4", i * 3000 + 100, ring_hi - RING, i * 3000 + 1900, ring_hi)

    # ---- rppd lines under the straps: the rail end by a stack to the strap, the other by a line ----
    res = [d for d in devs if d["model"] == "rppd" and d not in xrs]
    def place_res(d, x1, yc):
        """A turned rppd PCell along x, its left head from x1; returns the two heads' centres."""
        p = {"w": f"{d['w'] * 1e6:.4g}u", "l": f"{d['l'] * 1e6:.4g}u", "b": "0"}
        ox = x1 + um(d["l"]) + 430
        c.pcell("rppd", p, ox, yc - um(d["w"]) // 2, rot=1)    # turned: heads at x1 and ox + 130
        return (x1 + 150, yc), (ox + 280, yc)

    def rail_res(d, x1, yc, rail, lowest):
        """A resistor from a rail: the left head by a stack to the strap; returns the other's net and head."""
        other = [nn for nn in d["nodes"][:2] if nn != rail]
        if len(other) != 1:
            raise RuntimeError(f"draw.py: rail_clamp: {d['name']} is not between {rail} and a trigger net")
        (lx, _), right = place_res(d, x1, yc)
        stack(c, "Metal1", lowest, lx - 200, yc - 300, lx + 200, yc + 300)
        return other[0], right
    # under the VDD strap: the longer, then the shorter resistor from VDD
    vdd_res = sorted((d for d in res if "VDD" in d["nodes"][:2]), key=lambda d: -d["l"])
    vss_res = sorted((d for d in res if "VDD" not in d["nodes"][:2]), key=lambda d: -d["l"])
    if len(vdd_res) > 2 or len(vss_res) > 2 or sum(1 for d in vss_res if "CG" not in d["nodes"][:2]) > 1:
        raise RuntimeError("draw.py: rail_clamp: more rppd than the two lines under each strap hold")
    for k, d in enumerate(vdd_res):
        net, (hx, hy) = rail_res(d, ring_x2 + 2500, vdd_bar[0] + 1600 + 3000 * k, "VDD", "Metal4")
        stack(c, "Metal1", "Metal3", hx - 300, hy - 300, hx + 300, hy + 300)
        drop(net, hx, hy)
    # under the VSS strap: the longest ends at the right margin, whose line climbs to its track;
    # a resistor on CG starts at the CG spine's foot
    for k, d in enumerate(vss_res):
        yc = vss_bar[0] + 1600 + 3000 * k
        net = [nn for nn in d["nodes"][:2] if nn != "VSS"][0]
        if net == "CG":         # CG head under the spine, which runs down to it; VSS head to the strap
            (lx, ly_), (rx_, ry_) = place_res(d, -3000, yc)
            stack(c, "Metal1", "Metal2", lx - 200, yc - 300, lx + 200, yc + 300)
            c.box("Metal2", -3500, yc - 300, -2000, ys[0] + poly.top)
            stack(c, "Metal1", "Metal3", rx_ - 200, yc - 300, rx_ + 200, yc + 300)
        else:
            net, (hx, hy) = rail_res(d, row_w - um(d["l"]) - 360, yc, "VSS", "Metal3")
            mx = row_w + 2100
            stack(c, "Metal1", "Metal2", hx - 300, hy - 300, hx + 300, hy + 300)
            c.box("Metal2", hx - 300, hy - 300, mx + 300, hy + 300)
            c.box("Metal2", mx - 300, hy - 300, mx + 300, vss_bar[1] + 1500)
            stack(c, "Metal2", "Metal3", mx - 300, vss_bar[1] + 900, mx + 300, vss_bar[1] + 1500)
            drop(net, mx, vss_bar[1] + 1200)

    # ---- the MIMs: each cap_cmim line of the netlist, m copies; the top plate is the first node ----
    caps = [d for d in devs if d["model"] == "cap_cmim"]
    kick = [d for d in caps if d["nodes"][1] == "CG"]
    timing = [d for d in caps if d["nodes"][1] == "VSS" and um(d["w"]) > 40000]
    small = [d for d in caps if d not in kick and d not in timing]
    if len(kick) != 1 or len(timing) != 1:
        raise RuntimeError("draw.py: rail_clamp: expected one kick cap_cmim (VDD to CG) and one timing C")
    y1m = vss_bar[1] + 3600                      # row 1's MIM bottom
    mx = -3000
    for k in range(int(kick[0]["m"])):
        w, l = um(kick[0]["w"]), um(kick[0]["l"])
        c.pcell("cmim", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"}, mx, y1m)
        cx = mx + w // 2
        c.box("TopMetal1", cx - 10000, y1m + l // 2, cx + 10000, vdd_bar[0] + 1000)
        if k:                                    # the bottom plates (CG) joined on Metal5
            c.box("Metal5", mx - 4800, y1m + l // 2 - 5000, mx, y1m + l // 2 + 5000)
        mx += w + 4200
    y1top = y1m + um(kick[0]["l"])
    # the kick's CG: a stack from the spine up to the first copy's bottom plate
    sy = ys[0] + dh // 2
    for lay in ("Metal3", "Metal4"):
        c.box(lay, -3500, sy, -2000, sy + 3000)
    for cut in ("Via2", "Via3", "Via4"):
        vias(c, cut, -3350, sy + 150, -2150, sy + 2850, 190, 220)
    c.box("Metal2", -3500, ys[0] + poly.top, -2000, track["CG"] + 600)
    # XC1: RC on top, its bottom plate down to the VSS strap's Metal5, a TopMetal1 tab up to a stack
    d = timing[0]
    w, l = um(d["w"]), um(d["l"])
    c.pcell("cmim", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"}, mx, y1m)
    c.box("Metal5", mx + w // 2 - 10000, vss_bar[1] - 1000, mx + w // 2 + 10000, y1m)
    sx = (mx + w // 2) // 6000 * 6000 + 1000
    c.box("TopMetal1", sx - 1000, y1m + l // 2, sx + 1000, y1m + l + 3600)
    stack(c, "Metal3", "TopMetal1", sx - 1000, y1m + l + 2000, sx + 1000, y1m + l + 3600)
    drop(d["nodes"][0], sx, y1m + l + 2800)
    if mx + w + 600 > x_hi:
        raise RuntimeError("draw.py: rail_clamp: the MIMs' first row runs past the cell")
    # row 2: the small MIMs over the channel and row P, right of the kick's TopMetal1 straps
    y2m = y1top + 600 + 4000 + 600
    mx = -3000 + 2 * (um(kick[0]["w"]) + 4200) - 4200 + 4000
    for d in sorted(small, key=lambda d: d["nodes"][0] != "VDD"):
        w, l = um(d["w"]), um(d["l"])
        c.pcell("cmim", {"w": f"{w / 1000:.3f}u", "l": f"{l / 1000:.3f}u"}, mx, y2m)
        top, bot = d["nodes"][0], d["nodes"][1]
        cx = mx + w // 2
        sx = cx // 6000 * 6000 + 7000          # a stack between the VDD Metal4 stripes, past row N
        if top == "VDD":       # the top plate up to the VDD strap's TopMetal1
            c.box("TopMetal1", cx - min(10000, w // 2 - 400), y2m + l // 2, cx + min(10000, w // 2 - 400), vdd_bar[0] + 1000)
        else:                  # a TopMetal1 tab down past the plate to a stack, a line to its track
            c.box("TopMetal1", sx - 1000, y2m - 2800, sx + 1000, y2m + l // 2)
            stack(c, "Metal3", "TopMetal1", sx - 1000, y2m - 2800, sx + 1000, y2m - 1200)
            drop(top, sx, y2m - 2000)
        if bot == "VSS":       # a Metal5 tab down to a stack on row N's upper tie row (right part)
            vx = sx + 6000 * (1 if top != "VDD" else 0)
            c.box("Metal5", vx - 600, tie_top - tie_h, vx + 600, y2m)
            stack(c, "Metal1", "Metal5", vx - 600, tie_top - tie_h, vx + 600, tie_top)
        else:                  # a Metal5 tab down to a stack, a line to the net's track
            c.box("Metal5", sx - 600, y2m - 2800, sx + 600, y2m)
            stack(c, "Metal3", "Metal5", sx - 600, y2m - 2800, sx + 600, y2m - 1200)
            drop(bot, sx, y2m - 2000)
        mx += w + 4200

    drops.append(("CG", -2750, track["CG"], track["CG"] + 600))    # the spine meets the CG track
    # tracks: each net's Metal2 from its leftmost to its rightmost line; lines of two nets must not meet
    for net in nets:
        on = [dx for nn, dx, _, _ in drops if nn == net]
        if on:
            c.box("Metal2", min(on) - 250, track[net], max(on) + 250, track[net] + 600)
    for i, (n1, x1, a1, b1) in enumerate(drops):
        for n2, x2, a2, b2 in drops[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 500 + 300 and a1 < b2 and a2 < b1:
                raise RuntimeError(f"draw.py: rail_clamp: the {n1} and {n2} lines meet at x {x1 / UM:.2f} um")

    _clamp_ratings(c, rows, cols, per, n_comb, stripes, dh, row_w, strap_cuts, x_hi - x_lo)
    tgo = c.top.shapes(c.layer("ThickGateOx"))
    cut = pya.Region(tgo) - pya.Region(tgo_hole)
    tgo.clear()
    tgo.insert(cut)
    c.label("TopMetal2", "VDD", (x_lo + x_hi) // 2, (vdd_bar[0] + vdd_bar[1]) // 2)
    c.label("TopMetal2", "VSS", (x_lo + x_hi) // 2, (vss_bar[0] + vss_bar[1]) // 2)
    return c.top


def _clamp_mos(c, d, x0, y0, rail, rail_y, drop, flip=False):
    """One trigger MOS (nmosHV or pmosHV PCell, sizes from its netlist line) with its active's lower
    left corner at (x0, y0). Stripes on the rail run on Metal1 to rail_y; a many-finger device's
    other stripes join a Metal2 band over half the fingers (sources low, drains high); a small one's
    stripes each get a stack to Metal3. The gates: a poly bar above (below, flip) with a contact and
    a stack left of the device. Each pin not on the rail gets its line by drop(net, x, y). Returns
    the device's box (active and gate pin)."""
    name = "pmosHV" if d["model"] == "sg13_hv_pmos" else "nmosHV"
    ngd = int(d["ng"])
    p = {"w": f"{d['w'] * 1e6:.4g}u", "l": f"{d['l'] * 1e6:.4g}u", "ng": str(ngd)}
    cell = c.ly.create_cell(name, "SG13_dev", p)
    if cell is None:
        raise RuntimeError(f"draw.py: the kit has no PCell {name}")
    act = pya.Region(cell.begin_shapes_rec(c.layer("Activ"))).bbox()
    gates = sorted((b.bbox() for b in pya.Region(cell.begin_shapes_rec(c.layer("GatPoly"))).merged().each()),
                   key=lambda b: b.left)
    sx = sorted(b.bbox().center().x for b in pya.Region(cell.begin_shapes_rec(c.layer("Metal1"))).merged().each())
    ox, oy = x0 - act.left, y0 - act.bottom
    c.pcell(name, p, ox, oy)
    h = act.height()
    dnet, gnet, snet = d["nodes"][0], d["nodes"][1], d["nodes"][2]
    many = ngd >= 4
    for k, s in enumerate(sx):
        net = snet if k % 2 == 0 else dnet
        xc = ox + s
        if net == rail:
            c.box("Metal1", xc - 80, min(oy, rail_y), xc + 80, max(oy + h, rail_y))
        elif many:
            band = (oy + 300, oy + h // 2 - 300) if (k % 2 == 0) else (oy + h // 2 + 300, oy + h - 300)
            if flip:
                band = (oy + 300, oy + h // 2 - 300)
            c.box("Metal1", xc - 155, oy, xc + 155, oy + h)
            vias(c, "Via1", xc - 95, band[0] + 100, xc + 95, band[1] - 100, 190, 220)
        else:
            ym = oy + h // 2
            stack(c, "Metal1", "Metal3", xc - 150, ym - 150, xc + 150, ym + 150)
            drop(net, xc, ym)
    if many:   # the bands, and a line from the band of the net that is not the rail
        for k0, net in ((0, snet), (1, dnet)):
            if net == rail:
                continue
            band = (oy + 300, oy + h // 2 - 300) if (k0 == 0 or flip) else (oy + h // 2 + 300, oy + h - 300)
            xa, xb = ox + sx[k0] - 155, ox + sx[-1 if (len(sx) - 1) % 2 == k0 else -2] + 155
            c.box("Metal2", xa, band[0], xb, band[1])
            if net != "NS":
                px = xb - 400
                stack(c, "Metal2", "Metal3", px - 250, band[0] + 200, px + 250, band[0] + 700)
                drop(net, px, band[0] + 450)
    # gates: a poly bar over (under) the finger ends from the first gate to a contact left of them
    gx = x0 - 900
    g1, g2 = ox + gates[0].left, ox + gates[-1].right
    if not flip:
        yb = (oy + h + 100, oy + h + 760)
        yc = oy + h + 500
    else:
        yb = (oy - 760, oy - 100)
        yc = oy - 660
    c.box("GatPoly", gx - 250, yb[0], g2, yb[1])
    c.box("Cont", gx - 80, yc, gx + 80, yc + 160)
    stack(c, "Metal1", "Metal3", gx - 250, yc - 170, gx + 250, yc + 330)
    drop(gnet, gx, yc + 80)
    return pya.Box(gx - 250, min(oy, yb[0]), ox + act.right, max(oy + h, yb[1]))


def _clamp_ratings(c, rows, cols, per, n_comb, stripes, dh, row_w, strap_cuts, strap_len):
    """The clamp's current path rated by the core's pulse rule (ten times the kit's DC figures):
    each section's rating is the clamp current at which its most loaded part reaches its limit.
    Prints every section and the least; raises below I_HBM."""
    j_mx = 0.020                 # Metal2..5, A/um (10 x 2 mA/um DC, Process Specification 2.15)
    i_m1n = 0.0036               # Metal1 0.16 to 0.36 um wide, A (10 x IMAXM1 0.36 mA DC)
    out = []
    for name, lowest in (("VSS", "Via3"), ("VDD", "Via4")):
        got = strap_cuts[name]
        r = min([got[v] * I_CUT for v in ("Via3", "Via4") if v in got] +
                [got["TopVia1"] * I_TOPVIA, got["TopVia2"] * I_TOPVIA2, (strap_len - 1600) / UM * J_TM2])
        out.append((f"{name} strap ({got.get('Via3', got['Via4'])} {lowest}, {got['TopVia1']} TopVia1, "
                    f"{got['TopVia2']} TopVia2 cuts)", r))
    n_vss, n_vdd = (n_comb + 1) // 2, n_comb // 2
    out.append((f"comb, {n_vss} VSS Metal3 stripes of 2 um", n_vss * 2.0 * j_mx))
    out.append((f"comb, {n_vdd} VDD Metal4 stripes of 2 um", n_vdd * 2.0 * j_mx))
    # Via2 (VSS) and Via2, Via3 (VDD) where a stripe crosses a row's band: each row takes 1/rows
    band_h = dh // 2 - 600
    cuts_x = (2000 - 300 + 290) // (190 + 290)
    cuts_y = (band_h - 300 + 290) // (190 + 290)
    out.append((f"comb to bands, {cuts_x * cuts_y} Via2 a crossing", min(n_vss, n_vdd) * rows * cuts_x * cuts_y * I_CUT))
    # Metal2 bands: at most 3 um of a row's current flows along a band to the nearest stripe
    out.append((f"Metal2 bands, {band_h / UM:.1f} um", band_h / UM * j_mx * rows * row_w / 3000))
    # the array's Metal1 stripes: a drain stripe carries two fingers; outside its Via1 field it
    # carries the fingers' share beyond the field (about half the finger), within 3.6 mA
    n_d = rows * cols * (per // 2)
    share = (dh // 2 + 500) / dh
    out.append((f"array Metal1 stripes ({n_d} a side, {share:.2f} of a stripe's current beyond its Via1)",
                n_d * i_m1n / share))
    v1 = ((band_h - 400 - 200 + 220) // (190 + 220))
    out.append((f"array Via1, {v1} a stripe", n_d * v1 * I_CUT))
    conts = (dh - 200) // 340
    out.append((f"array contacts, about {conts} a stripe", n_d * conts * I_CONT))
    for what, r in out:
        print(f"rail_clamp: {what}: {r:.2f} A at the pulse rule")
    least = min(out, key=lambda t: t[1])
    print(f"rail_clamp: least rating {least[1]:.2f} A ({least[0]}), against {I_HBM} A")
    if least[1] < I_HBM:
        raise RuntimeError(f"draw.py: rail_clamp: {least[0]} is rated {least[1]:.2f} A, short of {I_HBM} A")


def _own_file(module):
    """A cell drawn in a file of its own (layout/MODULE.py, whose draw(ly) returns the top cell)."""
    def run(ly):
        return importlib.import_module(module).draw(ly)
    return run


CELLS = {"esd_ladder_core": draw_esd_ladder_core, "rail_clamp": draw_rail_clamp,
         "rx_term": _own_file("rx_term"), "cml_buffer": _own_file("cml_buffer"),
         "tail_mirror": _own_file("tail_mirror"), "decap": _own_file("decap")}


def main():
    out = globals().get("out", "build/layout")
    names = globals().get("cells", ",".join(CELLS)).split(",")
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise RuntimeError(f"draw.py: no cell named {name}; the cells are {', '.join(CELLS)}")
        ly = pya.Layout()
        ly.dbu = 0.001
        ly.technology_name = "sg13g2"
        top = CELLS[name](ly)
        box = top.bbox()
        print(f"{name}: {box.width() / UM:.1f} x {box.height() / UM:.1f} um = "
              f"{box.width() * box.height() / UM ** 2:.0f} um2")
        ly.write(os.path.join(out, f"{name}.gds"))


main()
