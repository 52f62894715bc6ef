"""Cases of the Touchstone writer (benches/touchstone.py), through its main() on files written as the
touchstone bench's wrdata writes them. tests/cases/touchstone_wrdata.txt holds three frequencies (0.1,
0.2 and 20 GHz) where S_i_j has the real part (10 i + j) / 100 and the imaginary part -(k + 1) / 10 at
the k-th frequency, so every value shows where it went; tests/cases/touchstone_wrdata_garbled.txt is
the same file with its second row cut short by one column, which must fail."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("touchstone", ROOT / "benches" / "touchstone.py")
touchstone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(touchstone)

CASE = ROOT / "tests" / "cases" / "touchstone_wrdata.txt"
GARBLED = ROOT / "tests" / "cases" / "touchstone_wrdata_garbled.txt"
FREQS = [1e8, 2e8, 2e10]


def expected(k, i, j):
    """S_i_j (1-based) at the k-th frequency of the case file."""
    return complex((10 * i + j) / 100, -(k + 1) / 10)


def test_layout_of_the_format(tmp_path):
    out = tmp_path / "case.s4p"
    assert touchstone.main([str(out), str(CASE), "--comment", "a case"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "! a case"
    assert lines[1] == "# HZ S RI R 50"
    data = lines[2:]
    assert len(data) == 4 * len(FREQS)
    for k, f in enumerate(FREQS):
        block = data[4 * k:4 * k + 4]
        first = block[0].split()
        assert float(first[0]) == f
        assert len(first) == 9
        # rows 2 to 4 continue the frequency's record: they start with blanks, not a number
        assert all(line[0].isspace() for line in block[1:])
        for i in range(1, 5):
            fields = block[i - 1].split()[1:] if i == 1 else block[i - 1].split()
            assert len(fields) == 8
            for j in range(1, 5):
                v = complex(float(fields[2 * j - 2]), float(fields[2 * j - 1]))
                assert v == pytest.approx(expected(k, i, j), abs=1e-12)


def test_read_back_by_scikit_rf(tmp_path):
    """scikit-rf reads the file as four ports with each S_i_j in its place (row i, column j)."""
    out = tmp_path / "case.s4p"
    assert touchstone.main([str(out), str(CASE)]) == 0
    ntw = skrf.Network(str(out))
    assert ntw.nports == 4
    assert np.allclose(ntw.f, FREQS)
    assert np.allclose(ntw.z0, 50)
    for k in range(len(FREQS)):
        for i in range(1, 5):
            for j in range(1, 5):
                assert ntw.s[k, i - 1, j - 1] == pytest.approx(expected(k, i, j), abs=1e-12)


def test_files_joined_in_order(tmp_path):
    """The sweep and the point at 20 GHz come in two files; they join in the order given."""
    lines = CASE.read_text().splitlines()
    first = tmp_path / "sweep.txt"
    last = tmp_path / "top.txt"
    first.write_text("\n".join(lines[:3]) + "\n")
    last.write_text("\n".join([lines[0], lines[3]]) + "\n")
    out = tmp_path / "joined.s4p"
    assert touchstone.main([str(out), str(first), str(last)]) == 0
    assert np.allclose(skrf.Network(str(out)).f, FREQS)
    # the other order does not rise: it fails and writes nothing
    bad = tmp_path / "bad.s4p"
    assert touchstone.main([str(bad), str(last), str(first)]) == 2
    assert not bad.exists()


def test_garbled_case_fails(tmp_path, capsys):
    out = tmp_path / "garbled.s4p"
    assert touchstone.main([str(out), str(GARBLED)]) == 2
    assert not out.exists()
    assert "32 columns, expected 33" in capsys.readouterr().err


def test_missing_input_fails(tmp_path, capsys):
    out = tmp_path / "missing.s4p"
    assert touchstone.main([str(out), str(tmp_path / "nofile.txt")]) == 2
    assert not out.exists()
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("edit, why", [
    (lambda ls: [], "empty"),
    (lambda ls: ls[:1], "no data rows"),
    (lambda ls: [ls[0].replace("s_2_3", "s_3_2", 1)] + ls[1:], "header"),
    (lambda ls: [ls[0].replace(" frequency", " time", 1)] + ls[1:], "header"),
    (lambda ls: [ls[0], ls[1].replace("e-01", "e-0x", 1)] + ls[2:], "not a number"),
    (lambda ls: [ls[0], ls[1].replace("1.1000000000e-01", "nan", 1)] + ls[2:], "not finite"),
    (lambda ls: [ls[0], ls[2], ls[1], ls[3]], "does not rise"),
    (lambda ls: [ls[0], ls[1], ls[1]], "does not rise"),
])
def test_garbled_inputs_fail(tmp_path, capsys, edit, why):
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(edit(CASE.read_text().splitlines())) + "\n")
    out = tmp_path / "bad.s4p"
    assert touchstone.main([str(out), str(bad)]) == 2
    assert not out.exists()
    assert why in capsys.readouterr().err


def test_output_name_must_be_s4p(tmp_path):
    assert touchstone.main([str(tmp_path / "case.s2p"), str(CASE)]) == 2
