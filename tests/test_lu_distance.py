"""Cases of the project's own latch-up distance (layout/lu_distance.py, design review C7), on layouts
that the tests draw themselves with klayout.db: a known answer, the worst of two bars in both
orders, N+ in an n-well left out, and the errors that must fail."""

import functools

import pytest

import klayout.db as db  # from PyPI (.ci/run installs it); a missing module fails, never skips

from measure_cli import ROOT, figure_of, fails_with_no_figure, garbled_files, netlists, run_script

SCRIPT = ROOT / "layout" / "lu_distance.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
FIGURE = "lu_max_um"


run = functools.partial(run_script, SCRIPT)
figure = functools.partial(figure_of, name=FIGURE)


def um(x):
    return round(x * 1000)


def write(path, tie_boxes, nplus_boxes, nwell_boxes=(), sub_nplus=()):
    """A top cell with ties (Activ and pSD), N+ bars (Activ alone) and n-wells, boxes in um;
    sub_nplus bars go into a subcell placed once, to check that the script flattens."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    act, psd, nw = (ly.layer(*ld) for ld in (ACTIV, PSD, NWELL))

    def box(cell, layer, b):
        cell.shapes(layer).insert(db.Box(*(um(v) for v in b)))

    for b in tie_boxes:
        box(top, act, b)
        box(top, psd, (b[0] - 0.1, b[1] - 0.1, b[2] + 0.1, b[3] + 0.1))
    for b in nplus_boxes:
        box(top, act, b)
    for b in nwell_boxes:
        box(top, nw, b)
    if sub_nplus:
        sub = ly.create_cell("SUB")
        for b in sub_nplus:
            box(sub, act, b)
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    ly.write(str(path))
    return path


def test_bar_30um_from_its_tie(tmp_path):
    """An N+ bar 0 to 29 um, 2 um tall, with its only tie at -3 to -1 um: the far end lies 30 um
    from the tie and reads 30 um, over the 20 um limit, although the bar's near end lies in the
    tie's 20 um halo (which is all that the kit's LU.b asks)."""
    gds = write(tmp_path / "bar.gds", [(-3, 0, -1, 2)], [(0, 0, 29, 2)])
    value = figure(run(gds))
    assert value == pytest.approx(30.0, abs=0.02)
    assert value > 20.0


def test_corner_distance_is_euclidean(tmp_path):
    """A 1 x 1 um N+ square whose far corner lies 30 um right and 40 um up of a tie's corner: 50 um."""
    gds = write(tmp_path / "diag.gds", [(-1, -1, 0, 0)], [(29, 39, 30, 40)])
    assert figure(run(gds)) == pytest.approx(50.0, abs=0.02)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two_bars(tmp_path, order):
    """Two bars from one tie, their far ends 12 um and 25 um away, drawn in both orders: 25 um."""
    near, far = (1, 0, 12, 2), (1, 4, 25, 6)
    bars = [near, far] if order == "near_first" else [far, near]
    gds = write(tmp_path / f"two_{order}.gds", [(-1, 0, 0, 6)], bars)
    assert figure(run(gds)) == pytest.approx(25.0, abs=0.02)


def test_worst_bar_in_a_subcell(tmp_path):
    """The far bar (25 um) drawn in a subcell counts as well: the layout is read flattened."""
    gds = write(tmp_path / "sub.gds", [(-1, 0, 0, 6)], [(1, 0, 12, 2)], sub_nplus=[(1, 4, 25, 6)])
    assert figure(run(gds)) == pytest.approx(25.0, abs=0.02)


def test_nplus_in_nwell_is_not_counted(tmp_path):
    """N+ inside an n-well (an n-well tie) is not N+ in p-well: a far one does not count."""
    gds = write(tmp_path / "nw.gds", [(-1, 0, 0, 2)], [(1, 0, 10, 2), (80, 0, 90, 2)],
                nwell_boxes=[(78, -2, 92, 4)])
    assert figure(run(gds)) == pytest.approx(10.0, abs=0.02)


def test_missing_gds_fails(tmp_path):
    fails_with_no_figure(run(tmp_path / "nothing.gds"), FIGURE)


def test_garbled_gds_fails(tmp_path):
    """A GDS cut short after its header, and one of text: both fail, with no figure."""
    for path in garbled_files(tmp_path, write(tmp_path / "bar.gds", [(-3, 0, -1, 2)], [(0, 0, 29, 2)])):
        fails_with_no_figure(run(path), FIGURE)


def test_no_tie_fails(tmp_path):
    gds = write(tmp_path / "notie.gds", [], [(0, 0, 29, 2)])
    res = run(gds)
    assert res.returncode != 0 and "no substrate tie" in res.stderr


def test_no_nplus_fails(tmp_path):
    gds = write(tmp_path / "nonplus.gds", [(0, 0, 2, 2)], [])
    res = run(gds)
    assert res.returncode != 0 and "no N+ active" in res.stderr


def test_netlist_must_define_the_cell(tmp_path):
    """With --netlist (signoff's $SIGNOFF_NETLIST), the measured top cell must be a .subckt there."""
    gds = write(tmp_path / "bar.gds", [(-3, 0, -1, 2)], [(0, 0, 29, 2)])
    good, bad = netlists(tmp_path)
    assert figure(run(gds, "--netlist", good)) == pytest.approx(30.0, abs=0.02)
    for netlist in bad:
        fails_with_no_figure(run(gds, "--netlist", netlist), FIGURE)
