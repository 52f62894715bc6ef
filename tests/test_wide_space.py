"""Cases of the project's own TopMetal2 wide-line spacing (layout/wide_space.py), on layouts that the
tests draw themselves with klayout.db: a slit inside one merged shape, the same slit bridged, a space of
5 um, narrow lines, a space inside an IND area, a space beside a line that is wide for part of its
length, and the errors that must fail."""

import functools

import pytest

import klayout.db as db  # from PyPI (.ci/run installs it); a missing module fails, never skips

from measure_cli import ROOT, figure_of, fails_with_no_figure, garbled_files, netlists, run_script

SCRIPT = ROOT / "layout" / "wide_space.py"
TOPMETAL2, IND = (134, 0), (27, 0)
FIGURE = "tm2_wide_run_um"


run = functools.partial(run_script, SCRIPT)
figure = functools.partial(figure_of, name=FIGURE)


def um(x):
    return round(x * 1000)


def write(path, tm2_boxes, ind_boxes=(), sub_tm2=()):
    """A top cell with TopMetal2 and IND boxes in um; sub_tm2 boxes go into a subcell placed once,
    to check that the script flattens and merges."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    tm2, ind = ly.layer(*TOPMETAL2), ly.layer(*IND)
    for b in tm2_boxes:
        top.shapes(tm2).insert(db.Box(*(um(v) for v in b)))
    for b in ind_boxes:
        top.shapes(ind).insert(db.Box(*(um(v) for v in b)))
    if sub_tm2:
        sub = ly.create_cell("SUB")
        for b in sub_tm2:
            sub.shapes(tm2).insert(db.Box(*(um(v) for v in b)))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    ly.write(str(path))
    return path


# two stripes 28 um wide, 3 um apart, 120 um long, joined at their left end by a 10 um tie: one merged
# shape with a slit 110 um long (the case that the kit's deck, as signoff runs it, does not report)
STRIPES = [(0, 0, 120, 28), (0, 31, 120, 59), (0, 0, 10, 59)]


def test_slit_inside_one_shape(tmp_path):
    gds = write(tmp_path / "slit.gds", STRIPES)
    res = run(gds)
    assert figure(res) == pytest.approx(110.0, abs=0.01)
    assert "runs 110.00 um" in res.stderr


def test_slit_between_two_shapes(tmp_path):
    """The same stripes without the tie: two shapes, the space 120 um long."""
    gds = write(tmp_path / "two.gds", STRIPES[:2])
    assert figure(run(gds)) == pytest.approx(120.0, abs=0.01)


def test_bridged_slit(tmp_path):
    """Bridges 3 um long at x 50 and 90: the slit's stretches are 40, 37 and 27 um."""
    gds = write(tmp_path / "bridged.gds", STRIPES + [(50, 28, 53, 31), (90, 28, 93, 31)])
    assert figure(run(gds)) == pytest.approx(40.0, abs=0.01)


def test_bridge_in_a_subcell(tmp_path):
    """A bridge drawn in a subcell closes the slit as well: the layout is read flattened."""
    gds = write(tmp_path / "sub.gds", STRIPES + [(90, 28, 93, 31)], sub_tm2=[(50, 28, 53, 31)])
    assert figure(run(gds)) == pytest.approx(40.0, abs=0.01)


def test_five_um_space_passes(tmp_path):
    """A 5.0 um slit is the rule's least space: not under it, so nothing counts."""
    gds = write(tmp_path / "five.gds", [(0, 0, 120, 28), (0, 33, 120, 61), (0, 0, 10, 61)])
    assert figure(run(gds)) == 0.0


def test_narrow_lines_do_not_count(tmp_path):
    """Two 5.0 um lines (not wider than 5 um) 3 um apart over 200 um: nothing counts."""
    gds = write(tmp_path / "narrow.gds", [(0, 0, 200, 5), (0, 8, 200, 13)])
    assert figure(run(gds)) == 0.0


def test_wide_for_part_of_its_length(tmp_path):
    """A 4 um line 3 um from a line that is 20 um wide over 30 um of its 200 um and 4 um elsewhere:
    only the 30 um beside the wide part count."""
    gds = write(tmp_path / "part.gds", [(0, 0, 200, 4), (0, 7, 200, 11), (80, 7, 110, 27)])
    assert figure(run(gds)) == pytest.approx(30.0, abs=0.01)


def test_inside_ind_is_not_counted(tmp_path):
    """The slit's stripes inside an IND area are not wide lines (the kit's rule leaves IND out)."""
    gds = write(tmp_path / "ind.gds", STRIPES, ind_boxes=[(-5, -5, 125, 64)])
    assert figure(run(gds)) == 0.0


def test_missing_gds_fails(tmp_path):
    fails_with_no_figure(run(tmp_path / "nothing.gds"), FIGURE)


def test_garbled_gds_fails(tmp_path):
    """A GDS cut short after its header, and one of text: both fail, with no figure."""
    for path in garbled_files(tmp_path, write(tmp_path / "slit.gds", STRIPES)):
        fails_with_no_figure(run(path), FIGURE)


def test_no_topmetal2_fails(tmp_path):
    gds = write(tmp_path / "empty.gds", [], ind_boxes=[(0, 0, 10, 10)])
    res = run(gds)
    assert res.returncode != 0 and "no TopMetal2" in res.stderr


def test_netlist_must_define_the_cell(tmp_path):
    """With --netlist (signoff's $SIGNOFF_NETLIST), the measured top cell must be a .subckt there."""
    gds = write(tmp_path / "slit.gds", STRIPES)
    good, bad = netlists(tmp_path)
    assert figure(run(gds, "--netlist", good)) == pytest.approx(110.0, abs=0.01)
    for netlist in bad:
        fails_with_no_figure(run(gds, "--netlist", netlist), FIGURE)
