"""Draws tail_mirror (ip/tail_mirror.sp) with the kit's PCells: the 1:m sg13_hv NMOS mirror and its
rppd level shift. Called by layout/draw.py (`make layout CELLS=tail_mirror`), whose draw(ly) returns
the top cell. Every size is read from the netlist's device lines (XMR's and XMT's w, l, ng, m, XRS's
w and l), so a re-size redraws; the number of rows follows from m and ng.

The array: every finger (w/ng by l, the netlist's) sits in R rows, each row one kit nmosHV PCell of
one continuous diffusion, so that each finger sees the same neighbours. A row, left to right:
    2 dummy fingers | A output fingers | ng/R reference fingers | B output fingers | 2 dummy fingers
with A + B = m ng / R. Stripes alternate source (even, VSS) and drain (odd); two neighbouring fingers
share a drain, so ng/R and A are even. The reference's fingers sit at each row's centre. Where
A = B would be odd (m and ng/(2R) odd), the rows alternate A = B - 2 and A = B + 2, so the reference
steps one finger pair right and left from row to row and its centroid still falls on the outputs'
in x (exactly for an even R). Every row holds the same fingers of each kind, so the centroids agree
in y. The dummies' gates, drains and sources are on VSS (LVS drops them; they have no netlist line).
R is the divisor of ng/2 that brings the drawing nearest to square (printed, with the centroids).

Floorplan (origin at the lowest row's active, left end), bottom up:
- the p+ tie ring's lower side (VSS); rows in pairs, the lower row's sources down and the upper row
  mirrored (sources up), so that the pair shares one gate channel between its rows and each pair's
  sources run on Metal1 straight into a p+ tie strip (VSS) across the cell between pairs, and the
  last row's into one above it (every N+ point within a finger's width and 1.2 um of a tie);
- each gate channel: one poly bar over every output and reference gate of both rows, contacted
  under a Metal1 line (IREF); the dummies' gates on a bar of their own, joined on Metal1 to their
  outer source stripe (VSS);
- IREF: each channel's Metal1 line by Via1 to a Metal2 jog, and one Metal2 column at the left end,
  over the left dummies, through every channel up to XRS;
- drains by Via1 to Metal2 bands over each row's fingers: two TAIL bands and the reference's (NREF)
  between them; TAIL by Via2 to Metal3 straps over the left and right halves (each piece at most
  20 um wide: the kit asks slits in metal wider than 30 um), which a Metal3 bar across the cell's foot
  joins (the port); NREF on its own Metal3 line up the array's centre to XRS;
- XRS, the rppd turned along x above the last strip: its right head over the centre (NREF, on the
  Metal3 line), its left head by Via1 to a Metal2 line to the IREF column;
- the thick-oxide marker over each pair of rows and its gate channel; the ring around the whole,
  0.6 um from the markers and the resistor.
Ports on metal in the top cell, in the subcircuit's order: IREF (Metal2), TAIL (Metal3), VSS (Metal1).
TAIL's path is rated by the kit's DC limits (SG13G2 process specification 2.15: Metal1 1 mA/um,
Metal2 and Metal3 2 mA/um, Cont 0.3 mA, Via1 and Via2 0.4 mA a cut), each part against the share of
m x IREF_NOM that it carries (the fingers' currents taken equal), printed; the script stops unless
the least rating holds DC_MARGIN times m x IREF_NOM.

`make layout CELLS=tail_mirror`, today's netlist (XMR 64u ng 8, XMT m 15, l 2u): four rows of 36
fingers (2 dummies, 14 or 16 outputs, 2 reference, 16 or 14 outputs, 2 dummies), 89.1 x 44.4 um =
3957 um2 (2.0:1); the reference +0.00 um off the outputs' centroid in x and in y; TAIL's least rating
9.6 mA (the Metal3 bar, 4.8 um), against 3 x 1.5 mA.
"""
import os

import pya

from canvas import ROOT, UM, Canvas, devices, um

PORTS = ["IREF", "TAIL", "VSS"]  # .subckt tail_mirror
TIE_GAP = 1200     # row active to a tie strip's Activ (nm): the marker's 0.52 um overhang + 0.68 (TGO.b 0.27)
RING = 600         # ring and strip Activ width (nm)
RING_GAP = 600     # thick-oxide marker or resistor box to the ring's Activ (nm)
H_CH = 1200        # gate channel between a pair's actives: poly bar 0.1 um off each, one Cont row (nm)
M1_LINE = (300, 900)  # the channel's Metal1 line, above the lower active's top edge (nm)
SPACE_WIDE = 1000  # Metal3 between TAIL and NREF, and between TAIL pieces (Mn.f asks 0.6 um)
PIECE_MAX = 20000  # widest TAIL Metal3 piece (nm): Slt.c asks slits above 30 um
COL = (1000, 2200)  # the IREF Metal2 column, over the left dummies (nm, from the row's left end)
IREF_NOM = 100e-6  # A, the reference current (ip/tail_mirror.sp's header; the bench's IREF)
DC_MARGIN = 3      # TAIL's path holds at least this many times m x IREF_NOM
J_M1, J_MX = 1e-3, 2e-3        # A/um: Metal1; Metal2 and Metal3 (kit, DC)
I_CONT, I_CUT = 0.3e-3, 0.4e-3  # A a cut: Cont; Via1 and Via2 (kit, DC)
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


def _u(nm):
    """A length in nm as a PCell parameter string ('288u', '8.5u')."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def _split(x1, x2):
    """[x1, x2] in the fewest equal pieces no wider than PIECE_MAX, SPACE_WIDE apart (10 nm grid)."""
    n = 1
    while (x2 - x1 - (n - 1) * SPACE_WIDE) / n > PIECE_MAX:
        n += 1
    w = (x2 - x1 - (n - 1) * SPACE_WIDE) // n // 10 * 10
    return [(x1 + k * (w + SPACE_WIDE), x1 + k * (w + SPACE_WIDE) + w) for k in range(n)]


def _plan(rows, m, nr, pitch, act_extra, a, rbox):
    """Each row's A (output fingers left of the reference) and the cell's outline (nm) for a row
    count, before drawing; rbox is the turned resistor's (length, height)."""
    nt = m * nr                                  # output fingers a row
    h = nt // 2
    if h % 2 == 0:
        splits = [h] * rows
    else:                                        # alternate so that A stays even
        splits = [h - 1 if r % 2 == 0 else h + 1 for r in range(rows)]
    n = 4 + nt + nr
    width = max(n * pitch + act_extra, rbox[0] + COL[1] + 1500) + 2 * (270 + RING_GAP + RING)
    height = (rows * a + (rows + 1) // 2 * H_CH + ((rows + 1) // 2 - 1) * (2 * TIE_GAP + RING)
              + 2 * (TIE_GAP + RING) + rbox[1] + 2 * RING_GAP + RING)
    return splits, n, width, height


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
    if ng % 2:
        raise RuntimeError(f"tail_mirror.py: ng = {ng} is odd: the reference's fingers go in pairs about a shared drain")
    fw = um(xmr["w"] / ng)                       # finger width (nm)
    if fw % 10 or fw < 1500:
        raise RuntimeError(f"tail_mirror.py: finger width {fw} nm is off the 10 nm grid or too short for the bands")
    a = fw
    lg = _u(um(xmr["l"]))

    # the finger pitch and the active's overhang, from a two-finger PCell of the unit's finger
    probe = ly.create_cell("nmosHV", "SG13_dev", {"w": _u(2 * fw), "l": lg, "ng": "2"})
    if probe is None:
        raise RuntimeError("tail_mirror.py: the kit has no PCell nmosHV")
    m1p = [b.center().x for b in _shapes(probe, L("Metal1"))]
    pitch = m1p[1] - m1p[0]
    act_extra = pya.Region(probe.begin_shapes_rec(L("Activ"))).bbox().width() - 2 * pitch
    rp = {"w": _u(um(xrs["w"])), "l": _u(um(xrs["l"])), "b": "0"}
    rcell = ly.create_cell("rppd", "SG13_dev", rp)
    if rcell is None:
        raise RuntimeError("tail_mirror.py: the kit has no PCell rppd")
    rbox = (rcell.bbox().height(), rcell.bbox().width())

    # rows: a divisor of ng/2 (the reference's fingers in pairs, the same in every row), nearest square
    best = None
    for rows in [r for r in range(1, ng // 2 + 1) if (ng // 2) % r == 0]:
        splits, n, wid, hei = _plan(rows, m, ng // rows, pitch, act_extra, a, rbox)
        score = (max(wid / hei, hei / wid), rows % 2)
        if best is None or score < best[0]:
            best = (score, rows, splits, n)
    _, R, splits, N = best
    nr, nt = ng // R, m * ng // R

    # the row PCell: N fingers of the unit's width and length in one diffusion
    row_p = {"w": _u(N * fw), "l": lg, "ng": str(N)}
    rowc = ly.create_cell("nmosHV", "SG13_dev", row_p)
    act = pya.Region(rowc.begin_shapes_rec(L("Activ"))).bbox()
    if act.height() != fw:
        raise RuntimeError(f"tail_mirror.py: the row PCell's active is {act.height()} nm tall, not {fw}")
    sx = [b.center().x - act.left for b in _shapes(rowc, L("Metal1"))]      # stripe centres
    gates = [(b.left - act.left, b.right - act.left) for b in _shapes(rowc, L("GatPoly"))]
    if len(sx) != N + 1 or len(gates) != N:
        raise RuntimeError(f"tail_mirror.py: the row PCell has {len(sx)} stripes for {N} fingers")
    if any(g2 - g1 != um(xmr["l"]) for g1, g2 in gates):
        raise RuntimeError(f"tail_mirror.py: the row PCell's gates are not {lg} long")
    bb = rowc.bbox()
    tgo_x = (bb.left - act.left, bb.right - act.left)   # the PCell's own marker, beside its active
    tgo_y = act.bottom - bb.bottom                       # and beyond its ends
    ncont = len([b for b in _shapes(rowc, L("Cont"), merged=False)
                 if abs(b.center().x - act.left - sx[1]) < pitch // 2])   # Cont in one stripe

    # ---- rows, channels and strips (y) ----
    ys, flip = [], []
    y = 0
    for r in range(R):
        if r > 0:
            y += a + (H_CH if r % 2 else 2 * TIE_GAP + RING)
        ys.append(y)
        flip.append(r % 2 == 1)
    y_ring = -TIE_GAP - RING                     # the ring's lower side, outer edge
    strips = [(ys[r] + a + TIE_GAP, ys[r] + a + TIE_GAP + RING) for r in range(1, R - 1, 2)]
    channels = [(ys[r] + a, ys[r + 1]) for r in range(0, R - 1, 2)]
    if R % 2:                                    # the last row alone: its channel above it
        channels.append((ys[-1] + a, ys[-1] + a + H_CH))
        top_strip = (ys[-1] + a + H_CH + TIE_GAP, ys[-1] + a + H_CH + TIE_GAP + RING)
    else:
        top_strip = (ys[-1] + a + TIE_GAP, ys[-1] + a + TIE_GAP + RING)
    strips.append(top_strip)

    # ---- finger assignment, centroids ----
    kinds = []                                   # a row's fingers: D, T or R
    for A in splits:
        kinds.append(["D"] * 2 + ["T"] * A + ["R"] * nr + ["T"] * (nt - A) + ["D"] * 2)
    cen = {"T": [0.0, 0.0, 0], "R": [0.0, 0.0, 0]}
    for r, ks in enumerate(kinds):
        for k, kd in enumerate(ks):
            if kd in cen:
                cen[kd][0] += (gates[k][0] + gates[k][1]) / 2
                cen[kd][1] += ys[r] + a / 2
                cen[kd][2] += 1
    if cen["T"][2] != m * ng or cen["R"][2] != ng:
        raise RuntimeError("tail_mirror.py: the rows do not hold m ng output and ng reference fingers")
    dx = (cen["R"][0] / ng - cen["T"][0] / (m * ng)) / UM
    dy = (cen["R"][1] / ng - cen["T"][1] / (m * ng)) / UM
    print(f"tail_mirror: {R} rows of {N} fingers ({fw / UM:g} x {lg} each): 2 dummies, "
          f"{' / '.join(f'{A} + {nr} ref + {nt - A}' for A in splits)} outputs, 2 dummies; the reference's "
          f"{nr} fingers a row at its centre, {dx:+.2f} um in x and {dy:+.2f} um in y off the outputs' centroid")

    # ---- the rows ----
    bands = []                                   # (net, row, x1, x2, fingers)
    for r in range(R):
        y0, ks = ys[r], kinds[r]
        if flip[r]:                              # mirrored about x: active from y0 to y0 + a
            c.top.insert(pya.CellInstArray(rowc.cell_index(), pya.Trans(0, True, -act.left, y0 + a + act.bottom)))
        else:
            c.top.insert(pya.CellInstArray(rowc.cell_index(), pya.Trans(0, False, -act.left, y0 - act.bottom)))
        src = y0 + a if flip[r] else y0          # the source side's active edge
        out_dir = 1 if flip[r] else -1
        gate_edge = y0 if flip[r] else y0 + a
        drains = {}
        for s, x in enumerate(sx):
            left_k = ks[s - 1] if s > 0 else "D"
            right_k = ks[s] if s < N else "D"
            if s % 2 == 0 or (left_k == "D" and right_k == "D"):   # sources and the dummies' middle
                c.box("Metal1", x - 80, src, x + 80, src + out_dir * 400)
                if s in (0, N):                  # outer stripes: on to the dummy bars in the channel
                    c.box("Metal1", x - 80, gate_edge, x + 80, gate_edge - out_dir * M1_LINE[1])
            else:                                # drains: widened for a Via1 column
                net = "TAIL" if left_k == "T" else nref
                if left_k != right_k:
                    raise RuntimeError("tail_mirror.py: a drain stripe between an output and a reference finger")
                c.box("Metal1", x - 155, y0, x + 155, y0 + a)
                c.cuts("Via1", x - 95, y0 + 400, x + 95, y0 + a - 400, 190, 220)
                drains.setdefault(net, []).append((s, x))
        # the drain bands: TAIL left, NREF, TAIL right (split where the net changes)
        run = []
        for s, x in sorted(v for lst in drains.values() for v in lst):
            net = "TAIL" if ks[s - 1] == "T" else nref
            if run and run[-1][0] == net:
                run[-1][2].append(x)
            else:
                run.append((net, s, [x]))
        for net, s, xs_ in run:
            if net == nref:                      # across the reference, source stripe to source stripe
                x1, x2 = sx[s - 1] - 80, sx[s + 2 * len(xs_) - 1] + 80
            else:
                x1, x2 = xs_[0] - 155, xs_[-1] + 155
            bands.append((net, r, x1, x2, 2 * len(xs_)))
            c.box("Metal2", x1, y0 + 300, x2, y0 + a - 300)

    # ---- gate channels: poly bars, contacts, Metal1 line (IREF), dummy bars (VSS) ----
    g_lo, g_hi = gates[2][0], gates[N - 3][1]
    for cy1, cy2 in channels:
        pb = (cy1 + 100, cy2 - 100)
        ly_ = (cy1 + M1_LINE[0], cy1 + M1_LINE[1])
        yc = (ly_[0] + ly_[1]) // 2
        for x1, x2, net in ((gates[0][0], gates[1][1], "VSS"), (g_lo, g_hi, "IREF"),
                            (gates[N - 2][0], gates[N - 1][1], "VSS")):
            c.box("GatPoly", x1, pb[0], x2, pb[1])
            for k in range(N):
                if x1 <= gates[k][0] and gates[k][1] <= x2:
                    c.cuts("Cont", gates[k][0] + 100, yc - 80, gates[k][1] - 100, yc + 80, 160, 180)
            if net == "VSS":                     # the dummies' bar, out to their outer source stripe
                xo = sx[0] if x1 == gates[0][0] else sx[N]
                c.box("Metal1", min(x1, xo - 80), ly_[0], max(x2, xo + 80), ly_[1])
            else:
                c.box("Metal1", x1, ly_[0], x2, ly_[1])
        # IREF: Via1 at the line's left end, Metal2 jog to the column
        c.cuts("Via1", g_lo + 100, ly_[0] + 50, g_lo + 1000, ly_[1] - 50, 190, 220)
        c.box("Metal2", COL[0], ly_[0], g_lo + 1100, ly_[1])

    # ---- the thick-oxide marker over each pair and its channel ----
    groups = [(r, min(r + 1, R - 1)) for r in range(0, R, 2)]
    for r1, r2 in groups:
        yb = ys[r1] - tgo_y
        yt = ys[r2] + a + (tgo_y if r2 != r1 else H_CH + 200)
        c.box("ThickGateOx", tgo_x[0], yb, tgo_x[1], yt)

    # ---- TAIL: Metal3 pieces over each half, a Metal3 bar at the foot (the port) ----
    mid = (sx[N // 2 - nr // 2], sx[N // 2 + nr // 2])      # the NREF line over the array's centre
    left_rng = (sx[3] - 155, mid[0] - SPACE_WIDE)
    right_rng = (mid[1] + SPACE_WIDE, sx[N - 3] + 155)
    pieces = _split(*left_rng) + _split(*right_rng)
    band_top = max(ys) + a - 300
    bar = (y_ring, a // 2 - SPACE_WIDE)          # below row 0's NREF via
    for x1, x2 in pieces:
        c.box("Metal3", x1, bar[0], x2, band_top)
    c.box("Metal3", pieces[0][0], bar[0], pieces[-1][1], bar[1])
    n_v2 = {}
    for i, (net, r, x1, x2, nf) in enumerate(bands):
        y0 = ys[r]
        if net == nref:
            yb = y0 + 300 if r > 0 else a // 2 + 100
            c.cuts("Via2", max(x1, mid[0]) + 150, yb + 150, min(x2, mid[1]) - 150, y0 + a - 450, 190, 290)
            continue
        n_v2[i] = sum(c.cuts("Via2", max(x1, p1) + 150, y0 + 450, min(x2, p2) - 150, y0 + a - 450, 190, 290)
                      for p1, p2 in pieces if min(x2, p2) - max(x1, p1) >= 490)
        if n_v2[i] == 0:
            raise RuntimeError("tail_mirror.py: a TAIL band reaches no Metal3 piece")

    # ---- XRS: the rppd turned along x above the last strip ----
    rot = pya.Trans(1, False, 0, 0)              # turned 90 degrees: the heads at the ends along x
    rbb = rot * rcell.bbox()
    heads = sorted((rot * b for b in _shapes(rcell, L("Metal1"))), key=lambda b: b.left)
    body = rot * pya.Region(rcell.begin_shapes_rec(L("EXTBlock"))).bbox()
    xc = (mid[0] + mid[1]) // 2
    ry = top_strip[1] + RING_GAP - rbb.bottom
    rx = (xc - heads[1].center().x) // 10 * 10   # right head over the NREF line
    c.pcell("rppd", rp, rx, ry, rot=1)
    c.box("EXTBlock", rx + body.left, ry + body.bottom, rx + body.right, ry + body.top)  # Magic drops it
    hl, hr = (pya.Box(h.left + rx, h.bottom + ry, h.right + rx, h.top + ry) for h in heads)
    if hl.left < COL[1] + 1500:
        raise RuntimeError("tail_mirror.py: XRS is longer than the array's left half: its IREF head misses the column")
    # NREF: the Metal3 line from row 0's band up to the right head (Via1, Metal2, Via2)
    hx = (hr.left + hr.right) // 2
    c.box("Metal3", mid[0], a // 2, mid[1], hr.top + 100)
    c.cuts("Via1", hr.left + 55, hr.bottom + 60, hr.right - 55, hr.top - 60, 190, 220)
    c.box("Metal2", hx - 300, hr.bottom - 100, hx + 300, hr.top + 100)
    c.cuts("Via2", hx - 150, hr.bottom - 50, hx + 150, hr.top + 50, 190, 290)
    # IREF: the left head by Via1 to a Metal2 line along to the column, which runs down every channel
    c.cuts("Via1", hl.left + 55, hl.bottom + 60, hl.right - 55, hl.top - 60, 190, 220)
    c.box("Metal2", COL[0], hl.bottom - 100, hl.right + 100, hl.top + 100)
    c.box("Metal2", COL[0], channels[0][0] + M1_LINE[0], COL[1], hl.top + 100)

    # ---- the p+ ring around the whole, the strips across it, the sources' Metal1 (VSS) ----
    x1 = min(tgo_x[0], rx + rbb.left) - RING_GAP - RING
    x2 = max(tgo_x[1], rx + rbb.right) + RING_GAP + RING
    x1, x2 = x1 // 10 * 10, -(-x2 // 10) * 10
    y2 = -(-(ry + rbb.top + RING_GAP + RING) // 10) * 10
    c.ring(True, x1, y_ring, x2, y2, RING)
    c.box("Metal1", x1, y_ring, x2, -300)        # the ring's lower side widened up to row 0's sources
    for sy1, sy2 in strips:
        c.box("Activ", x1, sy1, x2, sy2)
        c.box("pSD", x1 - 100, sy1 - 100, x2 + 100, sy2 + 100)
        c.cuts("Cont", x1 + RING + 300, sy1 + 220, x2 - RING - 300, sy2 - 220, 160, 200)
        faced_below = any(ys[r] + a + TIE_GAP == sy1 and flip[r] for r in range(R))
        faced_above = any(ys[r] - TIE_GAP == sy2 and not flip[r] for r in range(R))
        c.box("Metal1", x1, sy1 - TIE_GAP + 300 if faced_below else sy1, x2,
              sy2 + TIE_GAP - 300 if faced_above else sy2)

    # ---- TAIL's DC rating: each part against its share of m x IREF_NOM ----
    i_tot = m * IREF_NOM
    need = DC_MARGIN * i_tot
    n_ft = m * ng                                # output fingers
    n_v1 = (a - 800 - 190) // (190 + 220) + 1    # Via1 a drain stripe
    share = {}                                   # each piece's fingers: each drain to the nearest piece
    for r, ks in enumerate(kinds):
        for s in range(1, N, 2):
            if ks[s - 1] == "T":
                k = min(range(len(pieces)), key=lambda i: abs((pieces[i][0] + pieces[i][1]) / 2 - sx[s]))
                share[k] = share.get(k, 0) + 2
    rating = [(f"the Metal3 bar, {(bar[1] - bar[0]) / UM:.1f} um", (bar[1] - bar[0]) / UM * J_MX)]
    for k, (p1, p2) in enumerate(pieces):
        rating.append((f"Metal3 piece {k + 1}, {(p2 - p1) / UM:.1f} um", (p2 - p1) / UM * J_MX * n_ft / share.get(k, 1)))
    for i, n in n_v2.items():
        rating.append((f"{n} Via2 cuts of a band of {bands[i][4]} fingers", n * I_CUT * n_ft / bands[i][4]))
    wband = (a - 600) / UM
    nb = max(b[4] for b in bands if b[0] == "TAIL")
    rating += [(f"the Metal2 bands, {wband:.1f} um, up to {nb} fingers", wband * J_MX * n_ft / nb),
               (f"{n_v1} Via1 cuts a drain stripe", n_v1 * I_CUT * n_ft / 2),
               ("the 0.31 um Metal1 drain stripes", 0.31 * J_M1 * n_ft / 2),
               (f"{ncont} Cont a drain stripe", ncont * I_CONT * n_ft / 2)]
    least = min(rating, key=lambda t: t[1])
    print(f"tail_mirror: TAIL's least DC rating {least[1] * 1e3:.1f} mA ({least[0]}), against "
          f"{DC_MARGIN} x {i_tot * 1e3:.2f} mA = {need * 1e3:.2f} mA")
    if least[1] < need:
        raise RuntimeError(f"tail_mirror.py: TAIL's {least[0]} is rated {least[1] * 1e3:.2f} mA, short of "
                           f"{need * 1e3:.2f} mA")
    print(f"tail_mirror: TAIL on {len(bands) - R} Metal2 bands ({wband:.1f} um), {len(pieces)} Metal3 pieces "
          f"({' '.join(f'{(p2 - p1) / UM:.1f}' for p1, p2 in pieces)} um) and a {(bar[1] - bar[0]) / UM:.1f} um "
          f"Metal3 bar, {sum(n_v2.values())} Via2 cuts")
    pins = {"IREF": ("Metal2", (COL[0] + COL[1]) // 2, (hl.bottom + hl.top) // 2),
            "TAIL": ("Metal3", (pieces[0][0] + pieces[-1][1]) // 20 * 10, (bar[0] + bar[1]) // 2),
            "VSS": ("Metal1", (x1 + x2) // 20 * 10, y_ring + RING // 2)}
    for port in PORTS:
        c.label(pins[port][0], port, pins[port][1], pins[port][2])
    return c.top
