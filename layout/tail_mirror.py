"""Draws tail_mirror (ip/tail_mirror.sp) with the kit's PCells: the 1:m sg13_hv NMOS mirror and its
rppd level shift. Called by layout/draw.py (`make layout CELLS=tail_mirror`), whose draw(ly) returns
the top cell. Every size is read from the netlist's device lines (w, l, ng, m), so a re-size redraws.

Floorplan (origin at the units' active bottom, the row's left end at x = 0), bottom up:
- the p+ tie ring's lower side (VSS), 1.2 um under the actives; every source stripe runs down into it
  on Metal1;
- one row of units, each a kit nmosHV PCell of the reference's w, ng and l: a dummy, then m // 2
  output units (XMT), the reference (XMR), the other output units, and a dummy, all at one pitch, so
  that each unit's diffusion sees the same neighbours and the reference sits on the output units'
  centroid (for an even m exactly; an odd m leaves it half a pitch off, which the script prints);
  the dummies are two fingers of the unit's width and length with gate, drain and source on VSS;
- the drains (odd stripes) by Via1 to Metal2 bands over the fingers: one band for each group of
  output units (TAIL) and one for the reference (NREF); a Metal3 strap over the whole row joins the
  TAIL bands by Via2 (the ten output drains on wide metal);
- above the fingers, each unit's gate bar (poly with contacts) under one Metal1 gate line (IREF)
  from the first output unit to the last; the dummies' bars on their outer source stripe;
- XRS, the rppd turned along the row above the gate line: its right head over the reference (NREF,
  by a Metal2 line straight down to the reference's band), its left head down on Metal1 to the gate
  line (IREF) and up by Via1 to a Metal2 pad, on which IREF is labelled;
- the ring's upper side; the ring around the whole, with its Activ 0.6 um from the thick-oxide
  marker, which covers the row and its gate bars.
Ports on metal in the top cell, in the subcircuit's order: IREF (Metal2), TAIL (Metal3), VSS (Metal1).
TAIL's path is rated by the kit's DC limits (SG13G2 process specification 2.15: Metal2 and Metal3
2 mA/um, Via1 and Via2 0.4 mA a cut) against m x IREF_NOM, printed, and the script stops below it.

`make layout CELLS=tail_mirror`, today's netlist (ten output units of 64u, ng 8, l 2u): 238.0 x 14.2 um
= 3380 um2; the reference 0.00 um off the outputs' centroid; TAIL's least rating 6.0 mA (the Metal3
strap, 3.0 um), against 1.0 mA.
"""
import os

import pya

from canvas import ROOT, UM, Canvas, devices, um, vias

PORTS = ["IREF", "TAIL", "VSS"]  # .subckt tail_mirror
GAPX = 1000        # active to active between neighbouring units (nm)
TIE_GAP = 1200     # unit active to the ring's Activ (nm)
RING = 600         # ring Activ width (nm)
RING_GAP = 600     # thick-oxide marker or resistor box to the ring's Activ (nm)
IREF_NOM = 100e-6  # A, the reference current (ip/tail_mirror.sp's header; the bench's IREF)
J_MX, I_CUT = 2e-3, 0.4e-3  # Metal2, Metal3 A/um and Via1, Via2 A a cut (kit, DC)
NETLIST = os.path.join(ROOT, "ip", "tail_mirror.sp")


def _ports(path):
    """The port list of the .subckt line (the order the labels follow)."""
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if tok and tok[0].lower() == ".subckt" and tok[1] == "tail_mirror":
                return tok[2:]
    raise RuntimeError(f"tail_mirror.py: no .subckt tail_mirror in {path}")


def _shapes(cell, layer, merged=True):
    """The boxes of one layer of a PCell, sorted by their left edge."""
    reg = pya.Region(cell.begin_shapes_rec(layer))
    if merged:
        reg = reg.merged()
    return sorted((p.bbox() for p in reg.each()), key=lambda b: (b.left, b.bottom))


def draw(ly):
    c = Canvas(ly, "tail_mirror")
    L = c.layer
    if _ports(NETLIST) != PORTS:
        raise RuntimeError(f"tail_mirror.py: the netlist's ports are not {' '.join(PORTS)}")
    devs = devices(NETLIST)
    res = [d for d in devs if d["model"] == "rppd"]
    mos = [d for d in devs if d["model"] == "sg13_hv_nmos"]
    out = [d for d in mos if d["nodes"][0] == "TAIL"]
    if len(res) != 1 or len(out) != 1 or len(mos) != 2:
        raise RuntimeError("tail_mirror.py: expected one rppd, one sg13_hv_nmos on TAIL (XMT) and one more (XMR)")
    xrs, xmt = res[0], out[0]
    xmr = [d for d in mos if d is not xmt][0]
    nref = xmr["nodes"][0]
    if (xmr["nodes"][1:] != ["IREF", "VSS", "VSS"] or xmt["nodes"][1:] != ["IREF", "VSS", "VSS"]
            or sorted(xrs["nodes"][:2]) != sorted(["IREF", nref]) or xrs["nodes"][2] != "VSS"):
        raise RuntimeError("tail_mirror.py: the netlist is no longer IREF -> XRS -> NREF, XMR and XMT gates on IREF")
    if any(abs(xmr[k] - xmt[k]) > 1e-12 for k in ("w", "l")) or xmr["ng"] != xmt["ng"] or xmr["m"] != 1:
        raise RuntimeError("tail_mirror.py: XMT is no set of copies of XMR's unit (w, l, ng equal, XMR m = 1)")
    ng, m = int(xmr["ng"]), int(round(xmt["m"]))
    if abs(xmt["m"] - m) > 1e-9 or m < 1:
        raise RuntimeError(f"tail_mirror.py: XMT's m = {xmt['m']} is no whole number of units")
    fw = um(xmr["w"] / ng)                       # finger width (nm)
    if fw % 10 or fw < 1500:
        raise RuntimeError(f"tail_mirror.py: finger width {fw} nm is off the 10 nm grid or too short for the bands")
    lg = f"{xmr['l'] * 1e6:.4g}u"
    unit_p = {"w": f"{xmr['w'] * 1e6:.4g}u", "l": lg, "ng": str(ng)}
    dummy_p = {"w": f"{2 * fw / 1000:.4g}u", "l": lg, "ng": "2"}

    # the two PCells, read for their active, stripes (Metal1) and gates (GatPoly)
    geo = {}
    for kind, p in (("unit", unit_p), ("dummy", dummy_p)):
        cell = ly.create_cell("nmosHV", "SG13_dev", p)
        if cell is None:
            raise RuntimeError("tail_mirror.py: the kit has no PCell nmosHV")
        act = pya.Region(cell.begin_shapes_rec(L("Activ"))).bbox()
        if act.height() != fw:
            raise RuntimeError(f"tail_mirror.py: the {kind} PCell's active is {act.height()} nm tall, not {fw}")
        geo[kind] = {"p": p, "act": act, "bb": cell.bbox(),
                     "m1": [b.center().x - act.left for b in _shapes(cell, L("Metal1"))],
                     "gates": [(b.left - act.left, b.right - act.left) for b in _shapes(cell, L("GatPoly"))]}
        if len(geo[kind]["m1"]) != int(p["ng"]) + 1 or len(geo[kind]["gates"]) != int(p["ng"]):
            raise RuntimeError(f"tail_mirror.py: the {kind} PCell has {len(geo[kind]['m1'])} stripes for {p['ng']} fingers")
    a = fw

    # ---- the row: D, m // 2 x T, R, the rest T, D at one pitch ----
    left = m // 2
    order = ["D"] + ["T"] * left + ["R"] + ["T"] * (m - left) + ["D"]
    xs, x = [], 0
    for k in order:
        xs.append(x)
        x += geo["dummy" if k == "D" else "unit"]["act"].width() + GAPX
    row_right = x - GAPX
    uw = geo["unit"]["act"].width()
    cen_t = sum(xs[i] + uw / 2 for i, k in enumerate(order) if k == "T") / m
    cen_r = xs[order.index("R")] + uw / 2
    print(f"tail_mirror: one row of {m} output units and the reference ({unit_p['w']}, ng {ng}, l {lg} "
          f"each) between two dummies; reference {(cen_r - cen_t) / UM:+.2f} um off the outputs' centroid")

    y_ring = -TIE_GAP - RING                     # the ring's lower side, outer edge
    plate = (a + 400, a + 1000)                  # the Metal1 gate line over the gate bars
    band = (300, a - 300)                        # Metal2 drain bands over the fingers
    bands = []                                   # (net, x1, x2)
    for i, k in enumerate(order):
        g = geo["dummy" if k == "D" else "unit"]
        ox, oy = xs[i] - g["act"].left, -g["act"].bottom
        c.pcell("nmosHV", g["p"], ox, oy)
        x0 = xs[i]
        # gate bar: poly over the finger ends, contacts across each gate, Metal1 over them
        g1, g2 = x0 + g["gates"][0][0], x0 + g["gates"][-1][1]
        c.box("GatPoly", g1, a + 100, g2, a + 760)
        for gl, gr in g["gates"]:
            vias(c, "Cont", x0 + gl + 100, a + 500, x0 + gr - 100, a + 660, 160, 180)
        drains = []
        for s, sx in enumerate(g["m1"]):
            xc = x0 + sx
            if s % 2 == 0 or k == "D":           # sources, and every dummy stripe: down into the ring
                c.box("Metal1", xc - 80, y_ring + RING // 2, xc + 80, 200)
            else:                                # drains: widened for a Via1 column
                c.box("Metal1", xc - 155, 0, xc + 155, a)
                vias(c, "Via1", xc - 95, band[0] + 100, xc + 95, band[1] - 100, 190, 220)
                drains.append(xc)
        if k == "D":                             # the dummy's bar on its outer source stripe (VSS)
            so = x0 + (g["m1"][0] if i == 0 else g["m1"][-1])
            c.box("Metal1", min(so - 80, g1), plate[0], max(so + 80, g2), plate[1])
            c.box("Metal1", so - 80, 0, so + 80, plate[1])
        else:
            net = "TAIL" if k == "T" else nref
            if bands and bands[-1][0] == net:
                bands[-1] = (net, bands[-1][1], drains[-1] + 155)
            else:
                bands.append((net, drains[0] - 155, drains[-1] + 155))
    for net, x1, x2 in bands:
        c.box("Metal2", x1, band[0], x2, band[1])
    # the gate line (IREF): one Metal1 line over every unit's bar, first output unit to last
    i1, i2 = 1, len(order) - 2
    gl_x1 = xs[i1] + geo["unit"]["gates"][0][0]
    gl_x2 = xs[i2] + geo["unit"]["gates"][-1][1]
    c.box("Metal1", gl_x1, plate[0], gl_x2, plate[1])
    # TAIL: a Metal3 strap over the row, Via2 on each TAIL band (V2.b1: 0.29 um in arrays)
    tail = [(x1, x2) for net, x1, x2 in bands if net == "TAIL"]
    strap = ((band[0] + band[1]) // 2 - 1500, (band[0] + band[1]) // 2 + 1500)
    if band[1] - band[0] < 3400:
        strap = (band[0], band[1])
    c.box("Metal3", tail[0][0], strap[0], tail[-1][1], strap[1])
    n_v2 = sum(vias(c, "Via2", x1 + 150, strap[0] + 150, x2 - 150, strap[1] - 150, 190, 290) for x1, x2 in tail)
    # the thick-oxide marker over the row and its gate bars
    bbu, bbd = geo["unit"]["bb"], geo["dummy"]["bb"]
    tgo = (bbd.left - geo["dummy"]["act"].left, min(bbu.bottom, bbd.bottom) - geo["unit"]["act"].bottom,
           row_right + bbd.right - geo["dummy"]["act"].right, a + 1100)
    c.box("ThickGateOx", *tgo)

    # ---- XRS: the rppd turned along the row over the gate line ----
    rp = {"w": f"{xrs['w'] * 1e6:.4g}u", "l": f"{xrs['l'] * 1e6:.4g}u", "b": "0"}
    rcell = ly.create_cell("rppd", "SG13_dev", rp)
    if rcell is None:
        raise RuntimeError("tail_mirror.py: the kit has no PCell rppd")
    rot = pya.Trans(1, False, 0, 0)              # turned 90 degrees: the heads at the ends along x
    rbb = rot * rcell.bbox()
    heads = sorted((rot * b for b in _shapes(rcell, L("Metal1"))), key=lambda b: b.left)
    body = rot * pya.Region(rcell.begin_shapes_rec(L("EXTBlock"))).bbox()
    xr = xs[order.index("R")]
    ry = plate[1] + 600 - rbb.bottom              # its box 0.6 um over the gate line
    rx = (xr + uw // 2 - heads[1].center().x) // 10 * 10   # right head over the reference's middle
    c.pcell("rppd", rp, rx, ry, rot=1)
    c.box("EXTBlock", rx + body.left, ry + body.bottom, rx + body.right, ry + body.top)  # Magic drops it
    hl, hr = (pya.Box(h.left + rx, h.bottom + ry, h.right + rx, h.top + ry) for h in heads)
    if hl.left < gl_x1 + 300:
        raise RuntimeError("tail_mirror.py: XRS is longer than half the row: its IREF head misses the gate line")
    # NREF: a Metal2 line from the right head straight down to the reference's band
    ref_band = [b for b in bands if b[0] == nref][0]
    hx = (hr.left + hr.right) // 2
    if not ref_band[1] + 300 <= hx <= ref_band[2] - 300:
        raise RuntimeError("tail_mirror.py: XRS's NREF head is not over the reference's band")
    c.box("Metal2", hx - 300, band[1] - 600, hx + 300, hr.top)
    vias(c, "Via1", hr.left + 55, hr.bottom + 60, hr.right - 55, hr.top - 60, 190, 220)
    # IREF: the left head down on Metal1 to the gate line, and up by Via1 to a Metal2 pad (the port)
    c.box("Metal1", hl.left, plate[0], hl.right, hl.top)
    vias(c, "Via1", hl.left + 55, hl.bottom + 60, hl.right - 55, hl.top - 60, 190, 220)
    ix = (hl.left + hl.right) // 2
    c.box("Metal2", ix - 300, hl.bottom - 100, ix + 300, hl.top + 100)

    # ---- the p+ ring around the whole (VSS) ----
    x1 = min(tgo[0], rx + rbb.left) - RING_GAP - RING
    x2 = max(tgo[2], rx + rbb.right) + RING_GAP + RING
    y2 = ry + rbb.top + RING_GAP + RING
    c.ring(True, x1 // 10 * 10, y_ring, -(-x2 // 10) * 10, -(-y2 // 10) * 10, RING)

    # TAIL's DC rating: the strap, the Via2 cuts, and the least unit's Via1 cuts and band (each unit's
    # drains carry its own share, IREF_NOM, to the strap)
    n_v1 = (band[1] - band[0] - 200 + 220) // (190 + 220) * (len(geo["unit"]["m1"]) // 2)
    rating = [(f"the Metal3 strap, {(strap[1] - strap[0]) / UM:.1f} um", (strap[1] - strap[0]) / UM * J_MX),
              (f"{n_v2} Via2 cuts", n_v2 * I_CUT),
              (f"{n_v1} Via1 cuts a unit", n_v1 * I_CUT * m),
              (f"the Metal2 bands, {(band[1] - band[0]) / UM:.1f} um", (band[1] - band[0]) / UM * J_MX * len(tail))]
    least = min(rating, key=lambda t: t[1])
    print(f"tail_mirror: TAIL's least DC rating {least[1] * 1e3:.1f} mA ({least[0]}), against "
          f"{m * IREF_NOM * 1e3:.1f} mA")
    if least[1] < m * IREF_NOM:
        raise RuntimeError(f"tail_mirror.py: TAIL's {least[0]} is rated {least[1] * 1e3:.2f} mA, short of "
                           f"{m * IREF_NOM * 1e3:.2f} mA")
    print(f"tail_mirror: TAIL on {len(tail)} Metal2 bands ({(band[1] - band[0]) / UM:.1f} um) and a Metal3 "
          f"strap {(strap[1] - strap[0]) / UM:.1f} x {(tail[-1][1] - tail[0][0]) / UM:.1f} um, {n_v2} Via2 cuts")
    pins = {"IREF": ("Metal2", ix, (hl.bottom + hl.top) // 2),
            "TAIL": ("Metal3", (tail[0][0] + tail[-1][1]) // 20 * 10, (strap[0] + strap[1]) // 2),
            "VSS": ("Metal1", (x1 + x2) // 20 * 10, y_ring + RING // 2)}
    for port in PORTS:
        c.label(pins[port][0], port, pins[port][1], pins[port][2])
    return c.top
