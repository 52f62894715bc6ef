"""Draws decap (ip/decap.sp) with klayout.db and the kit's PCells: an array of decap_nx x decap_ny
identical tiles of sg13_hv NMOS capacitance in inversion with a cmim above each. Called by
layout/draw.py (`make layout CELLS=decap`), which writes build/layout/decap.gds.

A tile, bottom up: a p+ substrate tie strip (ptap1, VSS); a row of decap_nf nmosHV fingers whose n+
stripes run down on Metal1 into the tie strip (sources, drains and bulk all on VSS); the fingers' poly
bar above them with a contact a finger, under a Metal1..Metal4 VDD strip (the gates); one cmim over
the tile. The tiles of a row abut, sharing their outer n+ stripes, so a row is one long device. On
Metal5 the tie strips join one VSS plane by Via4 (the MIMs' bottom plates); the VDD strips rise to
Metal5 only on a segment a tile (SEG long, a hole in the plane around it), and by TopVia1 to one
TopMetal1 VDD sheet over the whole array, which is also every MIM's top plate. Below the array a VSS
strap, above it a VDD strap, each a stack Metal1..TopMetal2 across the whole width, ports labelled on
TopMetal2.

Sizes are read from the netlist: the tile counts (.param decap_nf, decap_nx, decap_ny) and the
finger's w and l from XMC; the MIM's w and l follow from the tile and are checked against XCM, so a
re-size redraws and a netlist that no longer matches the drawing stops the script.

Strap rule (the project's, as for the ladder core and the clamp: ten times the kit's DC electro-
migration figures for a pulse, SG13G2 Process Specification, Maximum Current Densities): each strap's
TopMetal1 and TopMetal2 across its height, and its cuts, printed below at DC and at the pulse rule
against the CDM peak through a pin at TC 250 (3.2 A at tt, the CDM bench) and the HBM peak (1.33 A).
"""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ROOT, UM, Canvas, devices, read_params, um  # noqa: E402

PORTS = "VDD VSS".split()       # .subckt decap
SD = 380                        # nmosHV PCell: n+ stripe between gates (nm; gate pitch l + 0.38 um)
SD_END = 300                    # nmosHV PCell: the outer n+ stripes' active, centred 0.15 um in
TIE_H = 1200                    # the p+ tie strip's height (ptap1 l)
TIE_GAP = 800                   # tie strip to the fingers' active
BAR_LO, BAR_HI = 180, 780       # the poly bar above the active's top (Gat.c: 0.18 um end cap)
STRIP_LO, STRIP_HI = 330, 1930  # the VDD strip (Metal1..Metal4) above the active's top
ROW_GAP = 600                   # VDD strip to the next row's tie strip (wide-metal spacing)
SEG = 20000                     # the VDD strip's Metal5 segment a tile, with TopVia1 (nm)
M5_SPACE = 600                  # Metal5 plane to a VDD segment; MIM.c and MIM.b are 0.6 um too
STRAP = 12000                   # strap height (TopMetal1 and TopMetal2 across it)
EDGE = 1000                     # the straps and planes beyond the row's active, each side
TM1_SPACE = 2000                # the VSS strap's TopMetal1 to the VDD sheet (TM1.b 1.64 um)
# DC figures (A/um, A a cut), Process Specification; the pulse rule is ten times these
J_TM1, J_TM2, I_V, I_TV1, I_TV2 = 0.015, 0.016, 0.0004, 0.0014, 0.010
I_CDM, I_HBM = 3.2, 1.33


def _cuts(c, layer, x1, y1, x2, y2, size, space, inset):
    return c.cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def draw(ly):
    c = Canvas(ly, "decap")
    path = os.path.join(ROOT, "ip", "decap.sp")
    par = read_params(path)
    nf, nx, ny = (int(round(par[k])) for k in ("decap_nf", "decap_nx", "decap_ny"))
    devs = {d["name"]: d for d in devices(path)}
    mos, mim = devs.get("XMC"), devs.get("XCM")
    if mos is None or mim is None or mos["model"] != "sg13_hv_nmos" or mim["model"] != "cap_cmim":
        raise RuntimeError("decap.py: expected XMC (sg13_hv_nmos) and XCM (cap_cmim) in ip/decap.sp")
    if mos["nodes"] != ["VSS", "VDD", "VSS", "VSS"] or mim["nodes"] != ["VDD", "VSS"]:
        raise RuntimeError("decap.py: XMC must be VSS VDD VSS VSS and XCM VDD VSS (top plate on VDD)")
    fw, lg = um(mos["w"] / mos["ng"]), um(mos["l"])
    if fw % 10 or lg % 10:
        raise RuntimeError(f"decap.py: finger {fw} x {lg} nm is off the 10 nm grid")
    pitch = lg + SD
    tw = nf * pitch                               # tile width: the rows' tiles share outer stripes
    rw = nx * tw + SD_END                             # a row's active
    q = TIE_H + TIE_GAP + fw + STRIP_HI + ROW_GAP  # tile height (row pitch)
    mim_w = tw - M5_SPACE                         # MIM.b between the tiles' MIMs
    # the band of Metal5 between two VDD strips: from the lower strip's top + M5_SPACE (the tie
    # strip's bottom) to this row's strip bottom - M5_SPACE; the MIM sits M5_SPACE inside it
    band_h = TIE_H + TIE_GAP + fw + STRIP_LO - M5_SPACE
    mim_h = band_h - 2 * M5_SPACE
    if abs(um(mim["w"]) - mim_w) > 10 or abs(um(mim["l"]) - mim_h) > 10:
        raise RuntimeError(f"decap.py: XCM must be w={mim_w / UM:.2f}u l={mim_h / UM:.2f}u for this tile "
                           f"(it reads w={mim['w'] * 1e6:.3f}u l={mim['l'] * 1e6:.3f}u)")
    if mim_w * mim_h > 5625 * UM * UM:
        raise RuntimeError("decap.py: the tile's MIM exceeds MIM.g (5625 um2)")
    if tw < SEG + 2 * M5_SPACE + 2000:
        raise RuntimeError("decap.py: the tile is too narrow for its Metal5 VDD segment and the bridges")

    # one finger row PCell a tile, read once for its gates
    proto = ly.create_cell("nmosHV", "SG13_dev", {"w": f"{fw * nf / UM:.4g}u", "l": f"{lg / UM:.4g}u",
                                                   "ng": str(nf)})
    act = pya.Region(proto.begin_shapes_rec(c.layer("Activ"))).bbox()
    if act.width() != tw + SD_END or act.height() != fw:
        raise RuntimeError(f"decap.py: nmosHV draws {act.width()} x {act.height()} nm, expected "
                           f"{tw + SD_END} x {fw}")
    gates = sorted(b.bbox().center().x for b in
                   pya.Region(proto.begin_shapes_rec(c.layer("GatPoly"))).merged().each())
    ox, oy = -act.left, -act.bottom

    x_lo, x_hi = -EDGE, rw + EDGE
    segs, plane_top, strip_top = [], 0, 0
    for r in range(ny):
        y0 = r * q
        ya = y0 + TIE_H + TIE_GAP                 # the fingers' active bottom
        at = ya + fw                              # ... and top
        # the p+ tie strip across the row (ptap1: its Activ w along x), with Metal2..4 and cuts up
        c.pcell("ptap1", {"w": f"{(rw + 1000) / UM:.3f}u", "l": f"{TIE_H / UM:.2f}u"}, -500, y0)
        t1, t2 = y0 + 110, y0 + TIE_H - 110       # the ptap1's Metal1
        for lay in ("Metal1", "Metal2", "Metal3", "Metal4"):
            c.box(lay, x_lo, t1, x_hi, t2)
        for v in ("Via1", "Via2", "Via3", "Via4"):
            _cuts(c, v, x_lo, t1, x_hi, t2, 190, 290, 100)
        # the tiles: nmosHV PCells side by side, sharing the outer n+ stripes
        for k in range(nx):
            c.pcell("nmosHV", {"w": f"{fw * nf / UM:.4g}u", "l": f"{lg / UM:.4g}u", "ng": str(nf)},
                    k * tw + ox, ya + oy)
        # every n+ stripe down into the tie strip on Metal1
        for j in range(nx * nf + 1):
            xc = j * pitch + SD_END // 2
            c.box("Metal1", xc - 80, y0 + 600, xc + 80, ya + 100)
        # the poly bar over the fingers' tops, a contact a finger, the VDD strip over it
        g = [k * tw + ox + gx for k in range(nx) for gx in gates]
        c.box("GatPoly", g[0] - lg // 2, at + BAR_LO, g[-1] + lg // 2, at + BAR_HI)
        for gx in g:
            c.box("Cont", gx - 80, at + 400, gx + 80, at + 560)
        s1, s2 = at + STRIP_LO, at + STRIP_HI
        for lay in ("Metal1", "Metal2", "Metal3", "Metal4"):
            c.box(lay, x_lo, s1, x_hi, s2)
        for v in ("Via1", "Via2", "Via3"):
            _cuts(c, v, x_lo, s1, x_hi, s2, 190, 290, 100)
        # the strip's Metal5 segment a tile, Via4 and TopVia1 on it; the tile's MIM in the band
        for k in range(nx):
            xm = k * tw + SD_END // 2 + tw // 2
            seg = (xm - SEG // 2, s1, xm + SEG // 2, s2)
            c.box("Metal5", *seg)
            _cuts(c, "Via4", *seg, 190, 290, 100)
            _cuts(c, "TopVia1", *seg, 420, 420, 150)
            segs.append(pya.Box(*seg))
            c.pcell("cmim", {"w": f"{mim_w / UM:.3f}u", "l": f"{mim_h / UM:.3f}u"},
                    xm - mim_w // 2, y0 + M5_SPACE)
        plane_top, strip_top = s1 - M5_SPACE, s2

    # the Metal5 VSS plane: from the VSS strap to the last row's band, less a hole at each segment
    vss_hi = -ROW_GAP - 1000                      # the VSS strap's top (TM1.b to the MIMs' top plates)
    vss = (x_lo, vss_hi - STRAP, x_hi, vss_hi)
    plane = pya.Region(pya.Box(x_lo, vss[1], x_hi, plane_top))
    plane -= pya.Region(segs).sized(M5_SPACE)
    c.top.shapes(c.layer("Metal5")).insert(plane)
    # the VSS strap below the array: Metal1..TopMetal2; its Metal1..Metal4 up into row 0's tie strip
    vss_cuts = c.rail_stack(*vss)
    for lay in ("Metal1", "Metal2", "Metal3", "Metal4"):
        c.box(lay, x_lo, vss_hi - 200, x_hi, 600)
    # the VDD strap above the array, abutting the last row's VDD strip
    # (its cuts 0.2 um further up than the strip's, V1.b..V4.b; Metal1..Metal5 join it to the strip)
    vdd = (x_lo, strip_top + 200, x_hi, strip_top + 200 + STRAP)
    vdd_cuts = c.rail_stack(*vdd)
    for lay in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        c.box(lay, x_lo, strip_top - 300, x_hi, strip_top + 300)
    # the TopMetal1 VDD sheet: every MIM's top plate and every segment's TopVia1, into the VDD strap
    c.box("TopMetal1", x_lo, vss_hi + TM1_SPACE + 400, x_hi, strip_top + 200)
    # thick oxide over all the devices
    c.box("ThickGateOx", -1500, -500, rw + 1500, strip_top - ROW_GAP)   # TGO.a: 0.27 um over the ties too

    # ratings: each strap along its height (TopMetal1 and TopMetal2 together), and its cuts
    for name, cuts in (("VSS", vss_cuts), ("VDD", vdd_cuts)):
        h = STRAP / UM
        along = h * (J_TM1 + J_TM2)
        into = min(cuts[0] * I_V, cuts[1] * I_TV1, cuts[2] * I_TV2)
        print(f"decap: {name} strap {h:.1f} um of TopMetal1 and TopMetal2 (across): {along * 1e3:.0f} mA DC, "
              f"{10 * along:.2f} A pulse; its cuts ({cuts[0]} a Via1..4 level, {cuts[1]} TopVia1, "
              f"{cuts[2]} TopVia2): {into:.2f} A DC, {10 * into:.1f} A pulse; against {I_CDM} A CDM "
              f"(TC 250) and {I_HBM} A HBM")
        if 10 * along < I_CDM:
            raise RuntimeError(f"decap.py: the {name} strap is rated {10 * along:.2f} A, short of {I_CDM} A")
    ntv1 = len(segs) * ((SEG - 300 + 420) // 840) * ((STRIP_HI - STRIP_LO - 300 + 420) // 840)
    print(f"decap: {nx} x {ny} tiles of {nf} fingers {fw / UM:.1f} x {lg / UM:.2f} um, tile "
          f"{tw / UM:.2f} x {q / UM:.2f} um, MIM {mim_w / UM:.2f} x {mim_h / UM:.2f} um; "
          f"gate area {nx * ny * nf * fw * lg / UM ** 2:.0f} um2, MIM area {nx * ny * mim_w * mim_h / UM ** 2:.0f} um2; "
          f"about {ntv1} TopVia1 to the VDD strips ({ntv1 * I_TV1 * 10:.0f} A pulse)")
    c.label("TopMetal2", "VDD", (x_lo + x_hi) // 2, (vdd[1] + vdd[3]) // 2)
    c.label("TopMetal2", "VSS", (x_lo + x_hi) // 2, (vss[1] + vss[3]) // 2)
    return c.top
