"""The project's own latch-up distance: the farthest point of N+ active outside an n-well from the
nearest substrate tie, in one drawn cell (design review C7).

The kit's LU.b, as signoff runs it, keeps only the N+ active in p-well that does not interact at all
with the substrate ties grown by 20 um, so a long active with a tie near one end passes however far
its other end lies. This script measures every point instead.

Layers, as the kit's KLayout deck defines them (libs.tech/klayout/tech/drc: ihp-sg13g2.drc, general
derivations, and rule_decks/feol/7_2_latchup.drc, rule LU.b):
    pwell    = chip extent not PWell:block (46/21) not NWell (31/0)
    nactiv   = Activ (1/0) not (pSD (14/0) or nSD:block (7/21))
    nact_fet = nactiv and pwell           -- "N+ active outside an n-well", what LU.b checks
    ptap     = Activ and pSD and pwell    -- the substrate tie that LU.b grows
The deck also takes the 1 nm edge of a DigiSub area out of pwell; no cell here draws DigiSub, and
this script does not model it.

The distance of a point is Euclidean, to the nearest ptap polygon (zero inside one). The figure is
found by bisection: the N+ area less the ties grown by d (a Minkowski sum with a 256-gon inscribed in
a circle of radius d) is empty exactly when no N+ point lies farther than d, up to the polygon's
shortfall (cos(pi/256), 8e-5 of d, read high, so the figure errs on the safe side) and the 1 nm grid.

    python layout/lu_distance.py CELL.gds [--cell TOP] [--netlist FILE]

prints `lu_max_um = N` (and where the worst point lies, on stderr) and exits non-zero on any error:
a missing or unreadable file, no single top cell, no N+ active, no substrate tie, or a netlist
given that does not define the cell.
"""
import math
import sys

import klayout.db as db

from gds_measure import Measure, region

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
SIDES = 256
TOL_UM = 0.005
MEASURE = Measure("lu_distance", __doc__)
fail = MEASURE.fail


def disk(r_dbu):
    """A 256-gon inscribed in the circle of radius r_dbu (database units), centred on the origin."""
    pts = [db.Point(round(r_dbu * math.cos(2 * math.pi * k / SIDES)),
                    round(r_dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(pts)


def layers(ly, top, path):
    """(N+ active in p-well, substrate ties, dbu, top cell name) of a GDS's top cell, flattened."""
    activ = region(ly, top, ACTIV)
    psd = region(ly, top, PSD)
    nwell = region(ly, top, NWELL)
    chip = db.Region(top.bbox())
    pwell = chip - region(ly, top, PWELL_BLOCK) - nwell
    nact_fet = (activ - (psd + region(ly, top, NSD_BLOCK))) & pwell
    ptap = activ & psd & pwell
    if nact_fet.is_empty():
        fail(f"{path}: no N+ active outside an n-well in {top.name}")
    if ptap.is_empty():
        fail(f"{path}: no substrate tie (P+ active in p-well) in {top.name}")
    return nact_fet, ptap, ly.dbu, top.name


def farthest(nact, ptap, dbu):
    """(distance in um, one worst point (x, y) in um): the farthest N+ point from the nearest tie."""
    def uncovered(d_um):
        return nact - ptap.minkowski_sum(disk(d_um / dbu))

    lo, hi = 0.0, 1.0
    while not uncovered(hi).is_empty():
        lo, hi = hi, hi * 2
        if hi > 1e5:
            fail("no tie within 100 mm of the N+ active")
    while hi - lo > TOL_UM:
        mid = 0.5 * (lo + hi)
        if uncovered(mid).is_empty():
            hi = mid
        else:
            lo = mid
    where = uncovered(lo).bbox().center()
    return hi, (where.x * dbu, where.y * dbu)


def main(argv=None):
    ly, top = MEASURE.read(argv)
    nact, ptap, dbu, name = layers(ly, top, MEASURE.path)
    MEASURE.check_netlist(name)
    dist, (x, y) = farthest(nact, ptap, dbu)
    return MEASURE.report(f"{name}: {nact.count()} N+ areas, {ptap.count()} ties; worst point near "
                          f"({x:.2f}, {y:.2f}) um", "lu_max_um", dist)


if __name__ == "__main__":
    sys.exit(main())
