"""Draws rx_term (ip/rx_term.sp) with klayout.db and the kit's PCells: the 2 x 50 ohm rppd termination
with its centre tap on VCM, three binary trim legs a side and the three hv inverters that drive the
switch gates. Called by layout/draw.py (`make layout CELLS=rx_term`), which writes build/layout/rx_term.gds.

Matching: the two sides are one drawn half (the cell rx_term_half, the N side, right of x = 0) placed
twice, as itself and as its mirror image about the VCM spine at x = 0 (the P side), so that INP and INN
see the same devices, wiring and resistor surroundings to the nanometre. A half, from the spine out:
each leg in a row of its own, the switch (an sg13_lv_pmos PCell turned so that its fingers run along x,
one n-well for both sides' switches around the spine), then the leg's rppd along x, its outer head on
the pad strap (INP or INN, Metal2, a Via1 column on each head) that runs up the cell's outer edge;
the resistors of a side lie side by side (parallel bars, outer heads in line), with no dummies. Rows
from the bottom: the trim legs from the highest bit, then the fixed leg, whose inner head joins the
spine by a Metal2 plate. Each switch: its gate fingers joined by a poly bar at the spine end, a
contact below the fingers and a stack to a Metal3 gate line that runs over the spine to the mirror
switch; its sources on a Metal2 band over the
inner half of the fingers into the spine, its drains on a band over the outer half into a Metal2 link
to the resistor's inner head. The spine: an n+ tie in the n-well (Activ, Metal1) under a Metal2 strap.
Below the rows, the hv inverters (one a bit, PMOS over NMOS, VCM to VSS) in the same n-well, each
output by a stack to a Metal4 riser over the spine up to its bit's gate line (the risers lie 1 um
apart over the 4 um spine, so only they are not mirrored: each bit has one, and the spine's Metal2
lies between them and everything of INP and INN); each input, TRIMk, on a
Metal2 line down to the cell's bottom. A p+ tie ring on VSS around the cell (the rppd's bulk and the
inverters' NMOS sources). VDD, used by no device of rx_term, is a port labelled on a small Metal2
piece of its own (no connection).

Sizes are read from the netlist (canvas.devices): each leg's rppd w and l, each switch's w, ng and m,
each inverter device's w and l; the two sides must agree line by line (the drawing mirrors one half),
and the script stops where they do not. An m-fold device is drawn as one PCell of m times the width
(and fingers), which LVS merges alike. Only pitches and the kit's rules are fixed below.

Strap rule (the project's, as for the ladder core: ten times the kit's DC figures for a pulse): the pad
straps and the spine are 3 um and 4 um of Metal2 (60 and 80 mA), for the HBM tail of tens of mA that
reaches the termination behind the ladder; the fixed leg's heads have a Via1 every 0.41 um (4 mA a cut).
The straps stay on Metal2: a Metal5 strap with a via stack up each outer head was tried and put more
capacitance on each pad (8.0 fF against 6.1 fF, the capacitors on INP summed in the netlist that
`signoff extract signoff/rx_term.toml rx_term` writes: the stacks' Metal2..4 columns along the heads
cost more than Metal5 saves). As drawn today (make layout): 45.5 x 36.1 um, 6.1 fF of wiring on each
pad, 4.8 fF of it to VSS, the rest to VCM and the rppd bodies (the schematic's estimate was 2.4 fF).
"""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ROOT, UM, Canvas, devices, stack, um, vias  # noqa: E402

PORTS = "INP INN VCM TRIM2 TRIM1 TRIM0 VDD VSS".split()     # .subckt rx_term
STRAP_W = 3000         # pad strap (INP, INN): Metal2 width (nm)
SPINE_MIN = 2000       # VCM spine: least Metal2 half-width (nm)
NTAP_HW = 400          # the spine's n+ tie: Activ half-width (nm)
XA = 3000              # the switches' active, inner edge (nm from the spine's centre)
GATE_ZONE = 1000       # below each switch's active: the gate bar's contact and stack (nm)
ROW_GAP = 800          # between the rows' extents (nm)
RES_NW = 1000          # rppd (its implant) to the n-well (nm)
RING = 600             # tie ring Activ width (nm)
INV_PITCH = 3500       # inverters, centre to centre (nm)
RISER_PITCH = 1000     # Metal4 gate risers over the spine (nm)
INV_GAP = 1600         # inverter PMOS active to NMOS active (n-well edge between: NW.c1, NW.d1 0.62 um)
I_M2, I_CUT = 0.020, 0.004   # A/um, A a Via1 cut (pulse rule, 10 x the kit's DC figure)


def _legs(devs, pad):
    """One side's legs from the netlist: the fixed rppd (pad to VCM) and each trim leg (rppd, switch,
    the bit's input), the highest bit first."""
    res = [d for d in devs if d["model"] == "rppd" and pad in d["nodes"][:2]]
    fixed = [d for d in res if "VCM" in d["nodes"][:2]]
    if len(fixed) != 1:
        raise RuntimeError(f"rx_term.py: expected one rppd from {pad} to VCM, found {len(fixed)}")
    legs = []
    for r in res:
        if r is fixed[0]:
            continue
        mid = [n for n in r["nodes"][:2] if n != pad][0]
        sw = [m for m in devs if m["model"] == "sg13_lv_pmos" and mid in (m["nodes"][0], m["nodes"][2])]
        if len(sw) != 1:
            raise RuntimeError(f"rx_term.py: {r['name']}: expected one sg13_lv_pmos on {mid}")
        sw = sw[0]
        if {sw["nodes"][0], sw["nodes"][2]} != {mid, "VCM"} or sw["nodes"][3] != "VCM":
            raise RuntimeError(f"rx_term.py: {sw['name']} is not a switch from {mid} to VCM, well on VCM")
        gate = sw["nodes"][1]
        inv = [m for m in devs if m["model"].startswith("sg13_hv") and m["nodes"][0] == gate]
        bits = {m["nodes"][1] for m in inv}
        if len(inv) != 2 or len(bits) != 1:
            raise RuntimeError(f"rx_term.py: {gate}: expected one hv inverter driving it")
        legs.append({"bit": bits.pop(), "gate": gate, "res": r, "sw": sw,
                     "inv": {m["model"]: m for m in inv}})
    legs.sort(key=lambda g: g["bit"], reverse=True)
    return fixed[0], legs


def _size(d, key):
    return d[key] * d.get("m", 1.0)


def _same(a, b):
    for key in ("w", "l", "ng", "m"):
        if abs(a.get(key, 1.0) - b.get(key, 1.0)) > 1e-12:
            raise RuntimeError(f"rx_term.py: {a['name']} and {b['name']} differ in {key}: the two sides "
                               f"are drawn as mirror images of one half and must be equal")


def _geometry(ly, name, params, rot):
    """A kit PCell turned by rot (quarter turns): its active box, its gates and its Metal1 stripes
    (merged boxes, sorted), all relative to the active's lower left corner; and that corner's offset
    from the PCell's origin."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"rx_term.py: the kit has no PCell {name}")
    t = pya.Trans(rot, False, 0, 0)

    def boxes(layer):
        reg = pya.Region(cell.begin_shapes_rec(ly.layer(layer, 0))).merged().transformed(t)
        return [p.bbox() for p in reg.each()]
    act = pya.Region(cell.begin_shapes_rec(ly.layer(1, 0))).bbox().transformed(t)
    sh = pya.Vector(-act.left, -act.bottom)
    key = (lambda b: (b.bottom, b.left)) if rot % 2 else (lambda b: (b.left, b.bottom))
    gates = sorted((b.moved(sh) for b in boxes(5)), key=key)
    stripes = sorted((b.moved(sh) for b in boxes(8)), key=key)
    return {"act": act.moved(sh), "gates": gates, "stripes": stripes, "origin": (-act.left, -act.bottom)}


def _mos_params(d):
    return {"w": f"{_size(d, 'w') * 1e6:.4g}u", "l": f"{d['l'] * 1e6:.4g}u", "ng": str(int(_size(d, "ng")))}


def _res_params(d):
    return {"w": f"{_size(d, 'w') * 1e6:.4g}u", "l": f"{d['l'] * 1e6:.4g}u", "b": "0"}


def _place_res(c, d, x_outer, y0):
    """An rppd turned to run along x, its outer (right) head centred on x_outer, its body from y0 up
    (w tall); EXTBlock over the body and heads (the trap: Magic writes rppd without it). Returns the
    inner head's centre x and the body's y span."""
    w, l = um(_size(d, "w")), um(d["l"])
    tx = x_outer - 280          # turned PCell: heads' Metal1 at tx + 130..430 and tx - l - 430..-130
    c.pcell("rppd", _res_params(d), tx, y0, rot=1)
    c.box("EXTBlock", tx - l - 610, y0 - 200, tx + 610, y0 + w + 200)
    return tx - l - 280, (y0, y0 + w)


def _head_vias(c, x, y1, y2):
    """A column of Via1 on a turned rppd head (Metal1 0.3 um wide, centred on x) from y1 to y2."""
    return vias(c, "Via1", x - 95, y1, x + 95, y2, 190, 220)


def draw(ly):
    top = Canvas(ly, "rx_term")
    half = Canvas(ly, "rx_term_half")
    devs = devices(os.path.join(ROOT, "ip", "rx_term.sp"))
    fixed_p, legs_p = _legs(devs, "INP")
    fixed_n, legs_n = _legs(devs, "INN")
    if [g["bit"] for g in legs_p] != [g["bit"] for g in legs_n]:
        raise RuntimeError("rx_term.py: the two sides have different trim bits")
    _same(fixed_p, fixed_n)
    for gp, gn in zip(legs_p, legs_n):
        _same(gp["res"], gn["res"])
        _same(gp["sw"], gn["sw"])
        if gp["gate"] != gn["gate"]:
            raise RuntimeError(f"rx_term.py: bit {gp['bit']} drives {gp['gate']} and {gn['gate']}")
    nbits = len(legs_n)
    spine = max(SPINE_MIN, ((nbits - 1) * RISER_PITCH) // 2 + 1000)

    # ---- one half (the N side), right of the spine: rows of legs from y = 0 up ----
    h = half
    rows = []
    for g in legs_n:
        sw = g["sw"]
        ng = int(_size(sw, "ng"))
        fw = um(sw["w"] / sw["ng"])
        if fw % 10 or fw < 2400:
            raise RuntimeError(f"rx_term.py: {sw['name']}'s fingers ({fw} nm) are off the 10 nm grid or too "
                               "short for the two Metal2 bands (2.4 um)")
        geo = _geometry(ly, "pmos", _mos_params(sw), 1)
        if len(geo["stripes"]) != ng + 1:
            raise RuntimeError(f"rx_term.py: {sw['name']}: {len(geo['stripes'])} stripes for {ng} fingers")
        rows.append({"leg": g, "geo": geo, "fw": fw, "H": geo["act"].height()})
    nw_right = XA + max(r["fw"] for r in rows) + 620           # NW.c1 0.62 um (as for thick devices)
    l_max = max(um(r["leg"]["res"]["l"]) for r in rows + [{"leg": {"res": fixed_n}}])
    x_ro = (nw_right + RES_NW + l_max + 890) // 10 * 10        # the outer heads' centre x
    y = 0
    gate_y = {}
    sw_top = 0
    res_ys = []
    for r in rows:
        g, geo, fw, H = r["leg"], r["geo"], r["fw"], r["H"]
        w_r = um(_size(g["res"], "w"))
        ya = y + GATE_ZONE
        yc = ya + H // 2
        ty = (yc - w_r // 2) // 10 * 10
        if ty - 200 < y:                       # the resistor is taller than the switch and its gate zone
            ya += y - (ty - 200)
            yc = ya + H // 2
            ty = (yc - w_r // 2) // 10 * 10
        ox, oy = geo["origin"]
        h.pcell("pmos", _mos_params(g["sw"]), XA + ox, ya + oy, rot=1)
        # gates: a poly bar at the spine end of the fingers, down to a contact and a stack to Metal3
        h.box("GatPoly", XA - 760, ya - 900, XA - 100, ya + geo["gates"][-1].top)
        h.box("Cont", XA - 580, ya - 680, XA - 420, ya - 520)
        stack(h, "Metal1", "Metal3", XA - 700, ya - 800, XA - 300, ya - 400)
        h.box("Metal3", -250, ya - 850, XA - 300, ya - 350)
        gate_y[g["bit"]] = ya - 600
        # stripes: sources (even) by Via1 to a Metal2 band over the inner half of the fingers, drains
        # (odd) to one over the outer half
        sb = (XA + 300, XA + fw // 2 - 300)
        db = (XA + fw // 2 + 300, XA + fw - 300)
        for k, s in enumerate(geo["stripes"]):
            band = sb if k % 2 == 0 else db
            yc_s = ya + s.center().y
            h.box("Metal1", band[0], yc_s - 155, band[1], yc_s + 155)
            vias(h, "Via1", band[0] + 100, yc_s - 95, band[1] - 100, yc_s + 95, 190, 220)
        h.box("Metal2", spine - 500, ya, sb[1], ya + H)            # sources into the spine
        h.box("Metal2", db[0], ya, db[1], ya + H)                  # drains
        # the leg's rppd, outer head on the pad strap; its inner head by a Metal2 link to the drains
        xi, (r0, r1) = _place_res(h, g["res"], x_ro, ty)
        lk = (max(ya, r0 + 120), min(ya + H, r1 - 120))
        if lk[1] - lk[0] < 600:
            lk = (yc - 300, yc + 300)
        h.box("Metal2", db[1] - 200, lk[0], xi + 200, lk[1])
        _head_vias(h, xi, max(lk[0], r0 + 120), min(lk[1], r1 - 120))
        _head_vias(h, x_ro, r0 + 120, r1 - 120)
        res_ys.append((r0, r1))
        sw_top = ya + H
        y = max(ya + H + 300, ty + w_r + 200) + ROW_GAP
    # the fixed leg on top: its inner head by a Metal2 plate to the spine
    w_f = um(_size(fixed_n, "w"))
    ty = y + 200
    xi, (r0, r1) = _place_res(h, fixed_n, x_ro, ty)
    h.box("Metal2", spine - 500, r0 + 120, xi + 200, r1 - 120)
    _head_vias(h, xi, r0 + 120, r1 - 120)
    nf = _head_vias(h, x_ro, r0 + 120, r1 - 120)
    res_ys.append((r0, r1))
    y_top = r1 + 200
    # the pad strap over every outer head
    h.box("Metal2", x_ro - 150, res_ys[0][0] + 20, x_ro - 150 + STRAP_W, res_ys[-1][1] - 20)
    i_strap = STRAP_W / UM * I_M2
    print(f"rx_term: pad straps {STRAP_W / UM:.1f} um of Metal2 ({i_strap * 1e3:.0f} mA), spine "
          f"{2 * spine / UM:.1f} um ({2 * spine / UM * I_M2 * 1e3:.0f} mA), fixed leg {nf} Via1 a head "
          f"({nf * I_CUT * 1e3:.0f} mA) at the pulse rule")

    # ---- the two halves: N as drawn, P mirrored about the spine ----
    top.top.insert(pya.CellInstArray(half.top.cell_index(), pya.Trans(0, False, 0, 0)))
    top.top.insert(pya.CellInstArray(half.top.cell_index(), pya.Trans(2, True, 0, 0)))   # x -> -x
    c = top

    # ---- the inverters below the rows, one a bit, the lowest bit at the left ----
    bits = sorted(g["bit"] for g in legs_n)
    inv = {g["bit"]: g["inv"] for g in legs_n}
    y_tie = -ROW_GAP - 600                    # the n+ tie strip (VCM) under the lowest row: its bottom
    pg = _geometry(ly, "pmosHV", _mos_params(inv[bits[0]]["sg13_hv_pmos"]), 0)
    ng_ = _geometry(ly, "nmosHV", _mos_params(inv[bits[0]]["sg13_hv_nmos"]), 0)
    for b in bits:
        for model, geo in (("sg13_hv_pmos", pg), ("sg13_hv_nmos", ng_)):
            d = inv[b][model]
            if int(_size(d, "ng")) != 1:
                raise RuntimeError(f"rx_term.py: {d['name']}: the inverters are drawn with one finger")
            ref = inv[bits[0]][model]
            if abs(_size(d, "w") - _size(ref, "w")) > 1e-12 or abs(d["l"] - ref["l"]) > 1e-12:
                raise RuntimeError(f"rx_term.py: {d['name']} differs from {ref['name']}: one inverter size")
    hp, hn = pg["act"].height(), ng_["act"].height()
    yp = y_tie - 1200 - hp                    # PMOS active bottom
    yn = yp - INV_GAP - hn                    # NMOS active bottom
    ymid = (yp - INV_GAP // 2) // 10 * 10
    y_ring = yn - 1500 - RING                 # the ring's outer bottom edge
    src_p, drn_p = pg["stripes"][0], pg["stripes"][1]
    src_n, drn_n = ng_["stripes"][0], ng_["stripes"][1]
    gp_, gn_ = pg["gates"][0], ng_["gates"][0]
    dx = drn_p.center().x
    pins = {}
    x_inv = []
    for i, b in enumerate(bits):
        xc = int(round((i - (len(bits) - 1) / 2) * INV_PITCH))      # the drains' line
        xr = int(round((i - (len(bits) - 1) / 2) * RISER_PITCH))    # the bit's riser over the spine
        xa = xc - dx                                                  # actives' left edge
        x_inv.append(xa)
        d = inv[b]
        c.pcell("pmosHV", _mos_params(d["sg13_hv_pmos"]), xa + pg["origin"][0], yp + pg["origin"][1])
        c.pcell("nmosHV", _mos_params(d["sg13_hv_nmos"]), xa + ng_["origin"][0], yn + ng_["origin"][1])
        # sources: PMOS up to the n+ tie strip (VCM), NMOS down to the ring (VSS)
        c.box("Metal1", xa + src_p.left, yp + src_p.top - 100, xa + src_p.right, y_tie + 300)
        c.box("Metal1", xa + src_n.left, y_ring + RING // 2, xa + src_n.right, yn + 100)
        # drains joined across the gap, a stack to Metal4 there, a Metal4 jog to the riser
        c.box("Metal1", xa + drn_n.left, yn + drn_n.bottom, xa + drn_p.right, yp + drn_p.top)
        stack(c, "Metal1", "Metal4", xc - 200, ymid - 200, xc + 200, ymid + 200)
        c.box("Metal4", min(xc, xr) - 200, ymid - 200, max(xc, xr) + 200, ymid + 200)
        c.box("Metal4", xr - 200, ymid - 200, xr + 200, gate_y[b] + 250)
        vias(c, "Via3", xr - 95, gate_y[b] - 95, xr + 95, gate_y[b] + 95, 190, 220)
        # gates: one poly line from the NMOS gate to the PMOS gate, a branch left to the input contact
        c.box("GatPoly", xa + min(gn_.left, gp_.left), yn + gn_.top - 100, xa + max(gn_.right, gp_.right),
              yp + gp_.bottom + 100)
        c.box("GatPoly", xa - 650, ymid - 180, xa + max(gn_.right, gp_.right), ymid + 180)
        c.box("Cont", xa - 580, ymid - 80, xa - 420, ymid + 80)
        stack(c, "Metal1", "Metal2", xa - 700, ymid - 200, xa - 300, ymid + 200)
        c.box("Metal2", xa - 650, y_ring + 100, xa - 350, ymid)
        pins[b] = ("Metal2", xa - 500, y_ring + 300)
    xa_lo, xa_hi = x_inv[0], x_inv[-1] + pg["act"].width()
    c.box("ThickGateOx", xa_lo - 1300, yn - 600, xa_hi + 700, yp + hp + 620)

    # ---- the spine: an n+ tie from the strip up the rows, under the Metal2 strap; the n-well ----
    xs = max(-xa_lo, xa_hi) + 1000
    c.box("Activ", -xs, y_tie, xs, y_tie + 600)
    c.box("Metal1", -xs, y_tie, xs, y_tie + 600)
    c.box("Activ", -NTAP_HW, y_tie, NTAP_HW, sw_top)
    c.box("Metal1", -NTAP_HW, y_tie, NTAP_HW, sw_top)
    vias(c, "Cont", -xs + 100, y_tie + 220, xs - 100, y_tie + 380, 160, 180)
    vias(c, "Cont", -80, y_tie + 800, 80, sw_top - 100, 160, 180)
    c.box("Metal2", -spine, y_tie, spine, y_top)
    vias(c, "Via1", -NTAP_HW + 100, y_tie + 100, NTAP_HW - 100, sw_top - 100, 190, 220)
    c.box("NWell", -max(nw_right, xs + 300), yp - 700, max(nw_right, xs + 300), sw_top + 620)

    # ---- the VSS tie ring; the labels ----
    x_ring = x_ro - 150 + STRAP_W + 1000 + RING
    y_rtop = y_top + 1000 + RING
    c.ring(True, -x_ring, y_ring, x_ring, y_rtop, RING)
    # VDD: no device of rx_term uses it (ip/rx_term.sp), but it stays a port of the subcircuit, so it is
    # labelled on a Metal2 piece of its own over the ring, joined to nothing; LVS (netgen) matches it
    # as an unconnected port on both sides
    c.box("Metal2", x_ring - 3000, y_ring + 100, x_ring - 2400, y_ring + 700)
    yl = (res_ys[0][0] + res_ys[-1][1]) // 20 * 10
    pins.update({"INN": ("Metal2", x_ro + STRAP_W // 2, yl), "INP": ("Metal2", -x_ro - STRAP_W // 2, yl),
                 "VCM": ("Metal2", 0, y_top - 500), "VDD": ("Metal2", x_ring - 2700, y_ring + 400),
                 "VSS": ("Metal1", 0, y_ring + RING // 2)})
    for port in PORTS:
        if port not in pins:
            raise RuntimeError(f"rx_term.py: no pin drawn for the port {port}")
        c.label(pins[port][0], port, pins[port][1], pins[port][2])
    return c.top
