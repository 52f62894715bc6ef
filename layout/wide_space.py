"""The project's own TopMetal2 wide-line spacing: the longest parallel run of a TopMetal2 space under
5.0 um beside a TopMetal2 line wider than 5.0 um, outside the inductors' IND areas, in one drawn layout
(the kit's recommended TM2.bR: 5.0 um of space where the run is more than 50.0 um).

The kit's deck, as signoff runs it, checks TopMetal2 against its own wide part with a two-layer
separation check, which passes a space inside one merged TopMetal2 shape: a slit between two stripes of
a strap that meet at an end. The macro's straps are such shapes. This script measures every space,
notches and slits included.

Layers and sizes, as the kit's deck has them (libs.tech/klayout/tech/drc: rule_decks/beol/
5_25_topmetal2.drc, rule TM2.bR, and rule_decks/sg13g2_tech_default.json, TM2_bR, TM2_bR_w, TM2_bR_cr):
    wide   = (TopMetal2 (134/0) not IND (27/0)) sized by -2.5 um, then by +2.5 um
    spaces = TopMetal2's spaces and notches under 5.0 um, edges facing each other (projection)
A space counts where it lies along the wide part (the band within 5.0 um outside its sides). Spaces
that touch are joined, and a joined space's run is its longest side: for a slit, its length between the
bridges that close it.

    python layout/wide_space.py CELL.gds [--cell TOP] [--netlist FILE]

prints `tm2_wide_run_um = N` (0 when no such space lies beside a wide line; each space over 50 um, and
the longest, on stderr) and exits non-zero on any error: a missing or unreadable file, no single top
cell, no TopMetal2, or a netlist given that does not define the cell.
"""
import sys

import klayout.db as db

from gds_measure import Measure, region

TOPMETAL2, IND = (134, 0), (27, 0)
WIDE_UM, SPACE_UM, RUN_UM = 5.0, 5.0, 50.0
MEASURE = Measure("wide_space", __doc__)


def runs(tm2, ind, dbu):
    """[(run um, bbox of the space in um)] of every space under SPACE_UM beside a wide line, each
    clipped to the stretch that lies along the wide line."""
    half = round(WIDE_UM / 2 / dbu)
    wide = (tm2 - ind).sized(-half).sized(half)
    beside = wide.edges().extended_out(round(SPACE_UM / dbu))    # the band along the wide lines' sides
    pairs = tm2.space_check(round(SPACE_UM / dbu), False, db.Metrics.Projection)
    spaces = db.Region()
    for pair in pairs.each():
        spaces.insert(pair.polygon(0))
    spaces = (spaces & beside).merged()
    found = []
    for poly in spaces.each():
        longest = max(e.length() for e in poly.each_edge())
        b = poly.bbox()
        found.append((longest * dbu, (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)))
    return found


def main(argv=None):
    ly, top = MEASURE.read(argv)
    tm2, ind, name = region(ly, top, TOPMETAL2), region(ly, top, IND), top.name
    if tm2.is_empty():
        MEASURE.fail(f"{MEASURE.path}: no TopMetal2 in {name}")
    MEASURE.check_netlist(name)
    found = sorted(runs(tm2, ind, ly.dbu), reverse=True)
    for run, (x1, y1, x2, y2) in found:
        if run > RUN_UM:
            print(f"wide_space: {name}: a space under {SPACE_UM:g} um beside a wide line runs {run:.2f} um "
                  f"at {x1:.2f},{y1:.2f} .. {x2:.2f},{y2:.2f}", file=sys.stderr)
    worst = found[0][0] if found else 0.0
    where = " at {:.2f},{:.2f} .. {:.2f},{:.2f}".format(*found[0][1]) if found else ""
    return MEASURE.report(f"{name}: {len(found)} TopMetal2 spaces under {SPACE_UM:g} um beside a line "
                          f"wider than {WIDE_UM:g} um; the longest runs {worst:.2f} um{where}",
                          "tm2_wide_run_um", worst)


if __name__ == "__main__":
    sys.exit(main())
