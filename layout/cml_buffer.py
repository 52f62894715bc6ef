"""cml_buffer, drawn with klayout.db and the kit's PCells (run by layout/draw.py: `make layout
CELLS=cml_buffer` writes build/layout/cml_buffer.gds). Every size comes from ip/cml_buffer.sp: the
pair's w, l and ng and the loads' w and l, so a re-size redraws.

Floorplan (x to the right, y up; the pair's active bottom at y = 0), all inside one p+ tie ring on VSS:

    ring | TAIL bar | dummy | A B B A (the pair, ng / 2 units a side) | dummy | loads | ring

- The pair: a row of equal nmos PCells of two fingers each (source, gate, drain, gate, source: the two
  fingers of a unit share their drain), one PCell a unit, every unit in an active of its own so that
  every finger sees the same active ends. The units alternate A B B A (repeated), a common centroid
  of each side along the row (an odd unit count a side, which no ABBA covers, ends in A B). A is the
  device on the first input port (XM1, INP), B the other (XM2, INN).
- Dummies: one more equal PCell at each end of the row, at the units' pitch, so that the end units
  have the same neighbours as the inner ones; gates, sources and drains on the ring (VSS), so that
  LVS drops them.
- Gates: A's two fingers joined by a poly bar above the unit, B's by one below, each bar with its
  contacts on a Metal1 pad and Via1 to its Metal2 gate line, INP above the row, INN below: the two
  lines run the same length over the whole row, each unit reaches its own by the same short stack,
  and the drawing is the same for both sides up to a mirror in y (with A and B swapped).
- Over the fingers, bottom up: TAIL (Metal2), OUTP, OUTN (Metal3), TAIL (Metal2). The source stripes
  reach both TAIL lines by Via1, each drain stripe its own side's output line by stacked Via1 and Via2.
  The two output lines are equal in length (the whole row, then straight on to their loads), lie
  symmetric about the fingers' middle, and each has the other output as its one Metal3 neighbour;
  on Metal3 they keep off the TAIL lines' sides (on Metal2 beside them they had 0.35 fF more to
  TAIL each). Most of an output's capacitance to TAIL (3.7 fF a side in `signoff extract` at
  today's size) is the drain stripes' Metal1 beside the source stripes inside the PCells, which the
  kit's stripe pitch sets; so the drain stripes are widened for Via1 under their vias only.
  The TAIL lines join the TAIL bar (Metal2) at the ring's left side, the port.
- Loads: the two rppd bars, turned along x, side by side to the right of the pair, OUTN's above and
  OUTP's below the fingers' middle at equal distances, so each output line goes straight into its
  load's inner head (Via2 and Via1 columns down to the head). The outer heads join on a Metal2 VDD
  strap. EXTBlock is drawn over each rppd (Magic writes rppd without it).

The cell's wiring capacitance is what the capacitance-only extraction gives (signoff run
signoff/cml_buffer.toml); the schematic keeps no estimated wire loads.
"""
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ROOT, UM, Canvas, devices, um, vias  # noqa: E402

NETLIST = os.path.join(ROOT, "ip", "cml_buffer.sp")
RING, GAP = 600, 600      # tie ring Activ width; device (or gate bar, rppd implant) to the ring (nm)
UNIT_GAP = 600            # active to active between neighbouring PCells of the row (nm)
LOAD_GAP = 1500           # the row's last active to the loads' implant (nm)
LOAD_SEP = 1000           # between the two load bodies (nm)
M0 = 300                  # Metal2 lines kept this far inside the fingers' ends (Via1 endcap on Metal1)
W_OUT = 800               # output line width (nm): 0.5 mA needs 0.25 um of Metal2 (2 mA/um DC)
W_TAIL_MAX = 1500         # TAIL line width at most (nm); two lines carry the 1 mA tail
W_TAIL_MIN = 500          # and at least (nm): 1 mA over two lines at 2 mA/um
S_OUT = 500               # each output line's least space to the other and to its TAIL line (nm)
W_VDD = 1000              # VDD strap width (nm): 1 mA at 2 mA/um with a margin
W_TBAR = 900              # TAIL bar width (nm)
BAR = (100, 760)          # gate bar: from the active's end, out to (nm)
CONT_Y = (500, 660)       # gate contacts in the bar (nm from the active's end)
PAD_Y = (430, 730)        # gate Metal1 pad (nm from the active's end)
VIA_Y = (485, 675)        # gate Via1 on the pad
LINE_Y = (330, 830)       # gate Metal2 line


def ports(path):
    """The port list of the .subckt line (continuation lines included)."""
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"cml_buffer.py: no .subckt in {path}")
    return m.group(1), m.group(2).replace("\n+", " ").split()


def pattern(n):
    """The row of n units a side: A B B A repeated; an odd n ends in A B."""
    return "ABBA" * (n // 2) + ("AB" if n % 2 else "")


def draw(ly):
    name, port_list = ports(NETLIST)
    if name != "cml_buffer":
        raise RuntimeError(f"cml_buffer.py: {NETLIST} defines {name}, not cml_buffer")
    devs = devices(NETLIST)
    mos = [d for d in devs if d["model"] == "sg13_lv_nmos"]
    res = [d for d in devs if d["model"] == "rppd"]
    if len(mos) != 2 or len(res) != 2 or len(devs) != 4:
        raise RuntimeError("cml_buffer.py: expected two sg13_lv_nmos (the pair) and two rppd (the loads)")
    a, b = mos
    for d in mos + res:
        if d["m"] != 1:
            raise RuntimeError(f"cml_buffer.py: {d['name']} has m = {d['m']:g}: each side and each load is "
                               "one instance (copies made with m share one mismatch draw)")
    if (a["w"], a["l"], a["ng"]) != (b["w"], b["l"], b["ng"]):
        raise RuntimeError("cml_buffer.py: the pair's two sides differ in w, l or ng")
    tail, vss = a["nodes"][2], a["nodes"][3]
    if b["nodes"][2] != tail or b["nodes"][3] != vss:
        raise RuntimeError("cml_buffer.py: the pair's sources and bulks are not common")
    load = {}
    for d in mos:
        r = [x for x in res if d["nodes"][0] in x["nodes"][:2]]
        if len(r) != 1:
            raise RuntimeError(f"cml_buffer.py: no single rppd load on {d['nodes'][0]}")
        load[d["name"]] = r[0]
    ra, rb = load[a["name"]], load[b["name"]]
    vdd = [n for n in ra["nodes"][:2] if n != a["nodes"][0]][0]
    if vdd not in rb["nodes"][:2] or ra["nodes"][2] != vss or rb["nodes"][2] != vss:
        raise RuntimeError("cml_buffer.py: the loads do not share their supply and bulk")
    if (ra["w"], ra["l"]) != (rb["w"], rb["l"]):
        raise RuntimeError("cml_buffer.py: the two loads differ in w or l (they must match)")
    nets = {"A": {"g": a["nodes"][1], "d": a["nodes"][0]}, "B": {"g": b["nodes"][1], "d": b["nodes"][0]}}
    want = {nets["A"]["g"], nets["B"]["g"], nets["A"]["d"], nets["B"]["d"], tail, vdd, vss}
    if set(port_list) != want or len(port_list) != 7:
        raise RuntimeError(f"cml_buffer.py: ports {port_list} are not the pair's and loads' nets {sorted(want)}")

    c = Canvas(ly, "cml_buffer")
    ng = int(a["ng"])
    fpu = 2 if ng % 2 == 0 else 1                   # fingers a unit: two sharing their drain
    nunit = ng // fpu                                # units a side
    fw = um(a["w"] / ng)                             # finger width (nm)
    if fw % 10:
        raise RuntimeError(f"cml_buffer.py: finger width {fw} nm is off the 10 nm grid")
    params = {"w": f"{fw * fpu}n", "l": f"{um(a['l'])}n", "ng": fpu}
    proto = ly.create_cell("nmos", "SG13_dev", params)
    act = pya.Region(proto.begin_shapes_rec(c.layer("Activ"))).bbox()
    gates = sorted((p.bbox() for p in pya.Region(proto.begin_shapes_rec(c.layer("GatPoly"))).merged().each()),
                   key=lambda bx: bx.left)
    stripes = sorted(p.bbox().center().x for p in
                     pya.Region(proto.begin_shapes_rec(c.layer("Metal1"))).merged().each())
    h, aw = act.height(), act.width()
    if len(stripes) != fpu + 1 or len(gates) != fpu:
        raise RuntimeError("cml_buffer.py: the nmos PCell's stripes or gates are not as expected")

    # Metal2 lines over the fingers, symmetric about the middle ym: TAIL, OUTP, OUTN, TAIL
    ym = h // 2
    w_tail = min(W_TAIL_MAX, (h // 2 - M0 - W_OUT - S_OUT - S_OUT // 2) // 10 * 10)
    if w_tail < W_TAIL_MIN:
        raise RuntimeError(f"cml_buffer.py: fingers of {fw} nm leave {w_tail} nm for each TAIL line "
                           f"(at least {W_TAIL_MIN}): too short for the four Metal2 lines")
    e_in = h - M0 - w_tail                           # upper TAIL line's lower edge
    lo, hi = ym + S_OUT // 2 + W_OUT // 2, e_in - S_OUT - W_OUT // 2   # range of the upper output's centre
    boff = ((lo + hi) // 2 - ym) // 10 * 10          # the outputs' offset from the middle
    out_y = {"A": (ym + boff - W_OUT // 2, ym + boff + W_OUT // 2),
             "B": (ym - boff - W_OUT // 2, ym - boff + W_OUT // 2)}
    tail_y = [(M0, M0 + w_tail), (h - M0 - w_tail, h - M0)]

    # the row: dummy, pattern, dummy; unit k's active from x_unit[k]
    row = ["D"] + list(pattern(nunit)) + ["D"]
    pitch = aw + UNIT_GAP
    x_first = RING + GAP
    x_unit = [x_first + k * pitch for k in range(len(row))]
    y_lo = -(BAR[1] + GAP + RING)                    # ring's outer bottom
    y_hi = h + BAR[1] + GAP + RING                   # ring's outer top (raised below for big loads)

    # the loads: turned rppd PCells (rot 1: along x); body centres at ym +- dl
    rp = {"w": f"{um(ra['w'])}n", "l": f"{um(ra['l'])}n", "b": "0"}
    rcell = ly.create_cell("rppd", "SG13_dev", rp)
    rot = pya.Trans(1, False, 0, 0)
    rbb = rot * rcell.bbox()                         # the whole PCell, implants included
    body = rot * rcell.bbox()
    pres = ly.find_layer(128, 0)
    if pres is not None:
        body = rot * pya.Region(rcell.begin_shapes_rec(pres)).bbox()   # PolyRes: the resistor's body
    heads = sorted((rot * p.bbox() for p in pya.Region(rcell.begin_shapes_rec(c.layer("Metal1"))).merged().each()),
                   key=lambda bx: bx.left)
    ext = rot * pya.Region(rcell.begin_shapes_rec(c.layer("EXTBlock"))).bbox()
    if len(heads) != 2:
        raise RuntimeError("cml_buffer.py: the rppd PCell's heads are not as expected")
    wl = body.height()
    dl = max(boff, (wl + LOAD_SEP) // 2)
    x_load = x_unit[-1] + aw + LOAD_GAP - rbb.left   # the PCell's origin x
    loads = {}
    for side, sgn in (("A", 1), ("B", -1)):
        oy = ym + sgn * dl - (body.top + body.bottom) // 2
        oy = oy // 10 * 10
        c.pcell("rppd", rp, x_load, oy, rot=1)
        t = pya.Trans(0, False, x_load, oy)
        loads[side] = {"bb": t * rbb, "in": t * heads[0], "out": t * heads[1], "ext": t * ext}
        c.box("EXTBlock", *_xy(t * ext))
    y_lo = min(y_lo, loads["B"]["bb"].bottom - GAP - RING)
    y_hi = max(y_hi, loads["A"]["bb"].top + GAP + RING)
    x_hi = loads["A"]["bb"].right + GAP + RING

    # the tie ring on VSS around everything
    c.ring(True, 0, y_lo, x_hi, y_hi, RING)

    # units
    def gate_bar(x0, top):
        """A unit's gates joined by a poly bar above (top) or below its fingers, contacts on a Metal1
        pad; returns the pad's box."""
        g1, g2 = x0 + gates[0].left, x0 + gates[-1].right
        cx = (g1 + g2) // 2
        g1, g2 = min(g1, cx - 190), max(g2, cx + 190)  # room for one contact in poly (one finger)
        f = (lambda y: h + y) if top else (lambda y: -y)
        c.box("GatPoly", g1, f(BAR[0]), g2, f(BAR[1]))
        c.cuts("Cont", g1 + 20, min(f(CONT_Y[0]), f(CONT_Y[1])), g2 - 20, max(f(CONT_Y[0]), f(CONT_Y[1])),
               160, 180)
        c.box("Metal1", g1, f(PAD_Y[0]), g2, f(PAD_Y[1]))
        return g1, g2, f

    pair_x = [x for x, u in zip(x_unit, row) if u != "D"]
    line_x = (pair_x[0] + gates[0].left, pair_x[-1] + gates[-1].right)
    for x0, u in zip(x_unit, row):
        c.pcell("nmos", params, x0 - act.left, -act.bottom)
        sx = [x0 - act.left + s for s in stripes]
        if u == "D":
            # dummy: stripes down to the ring's bottom side, gates by their bar up to its top side
            for s in sx:
                c.box("Metal1", s - 80, y_lo + RING // 2, s + 80, 0)
            g1, g2, f = gate_bar(x0 - act.left, True)
            c.box("Metal1", g1, f(PAD_Y[0]), g2, y_hi - RING // 2)
            continue
        for k, s in enumerate(sx):
            spans = tail_y if k % 2 == 0 else [out_y[u]]
            for y1, y2 in spans:
                # the 0.16 um stripe widened to 0.21 um under its Via1 only (V1.c 0.01 um a side):
                # a stripe widened all along sat 0.27 um from its neighbour, and the drain-to-source
                # Metal1 coupling came to 5.8 fF an output (extraction, first cut)
                n = vias(c, "Via1", s - 95, y1 + 100, s + 95, y2 - 100, 190, 220)
                ny = n
                yv = y1 + 100 + (y2 - y1 - 200 - (ny * 190 + (ny - 1) * 220)) // 2
                c.box("Metal1", s - 105, yv - 50, s + 105, yv + ny * 190 + (ny - 1) * 220 + 50)
                if k % 2:   # a drain: on up by Via2 (stacked) to its Metal3 output line
                    vias(c, "Via2", s - 95, y1 + 100, s + 95, y2 - 100, 190, 220)
                    c.box("Metal2", s - 145, y1, s + 145, y2)
        g1, g2, f = gate_bar(x0 - act.left, u == "A")
        vias(c, "Via1", g1 + 50, min(f(VIA_Y[0]), f(VIA_Y[1])), g2 - 50, max(f(VIA_Y[0]), f(VIA_Y[1])), 190, 220)
    gate_lines = {}
    for u, top in (("A", True), ("B", False)):
        f = (lambda y: h + y) if top else (lambda y: -y)
        box = (line_x[0], min(f(LINE_Y[0]), f(LINE_Y[1])), line_x[1], max(f(LINE_Y[0]), f(LINE_Y[1])))
        c.box("Metal2", *box)
        gate_lines[u] = box

    # TAIL: two lines from the TAIL bar over the left dummy to the last pair unit
    x_tail_end = pair_x[-1] + aw + 200
    for y1, y2 in tail_y:
        c.box("Metal2", 0, y1, x_tail_end, y2)
    c.box("Metal2", 0, tail_y[0][0], W_TBAR, tail_y[1][1])

    # outputs: each line from the first pair unit straight to its load's inner head
    pins = {}
    x_out = pair_x[0] - 300
    for u in ("A", "B"):
        hd = loads[u]["in"]
        y1, y2 = out_y[u]
        c.box("Metal3", x_out, y1, hd.right + 100, y2)
        c.box("Metal3", hd.left - 100, min(y1, hd.bottom), hd.right + 100, max(y2, hd.top))
        c.box("Metal2", hd.left - 100, hd.bottom, hd.right + 100, hd.top)
        vias(c, "Via1", hd.left + 55, hd.bottom + 60, hd.right - 55, hd.top - 60, 190, 220)
        vias(c, "Via2", hd.left + 55, hd.bottom + 60, hd.right - 55, hd.top - 60, 190, 220)
        pins[nets[u]["d"]] = ("Metal3", hd.center().x, (hd.bottom + hd.top) // 2 // 10 * 10)
    # VDD: the outer heads on one Metal2 strap, up over the ring's top side
    hs = [loads[u]["out"] for u in ("A", "B")]
    xc = hs[0].center().x
    for hd in hs:
        vias(c, "Via1", hd.left + 55, hd.bottom + 60, hd.right - 55, hd.top - 60, 190, 220)
    c.box("Metal2", xc - W_VDD // 2, min(hd.bottom for hd in hs), xc + W_VDD // 2, y_hi)

    pins[nets["A"]["g"]] = ("Metal2", line_x[0] + 300, (gate_lines["A"][1] + gate_lines["A"][3]) // 2)
    pins[nets["B"]["g"]] = ("Metal2", line_x[0] + 300, (gate_lines["B"][1] + gate_lines["B"][3]) // 2)
    pins[tail] = ("Metal2", W_TBAR // 2, ym)
    pins[vdd] = ("Metal2", xc, y_hi - RING // 2)
    pins[vss] = ("Metal1", x_hi // 2 // 10 * 10, y_lo + RING // 2)
    for p in port_list:                              # in the subcircuit's port order
        c.label(pins[p][0], p, pins[p][1], pins[p][2])
    print(f"cml_buffer: pair {a['name']}/{b['name']} as {nunit} units a side of {fpu} x {fw / UM:.2f} um "
          f"(L {um(a['l']) / UM:.2f} um), row {' '.join(row)}; loads {ra['name']}/{rb['name']} "
          f"rppd {um(ra['w']) / UM:.2f} x {um(ra['l']) / UM:.2f} um at +-{dl / UM:.2f} um")
    return c.top


def _xy(box):
    return box.left, box.bottom, box.right, box.top
