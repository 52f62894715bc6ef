"""What the tests of the project's own layout measurements (layout/lu_distance.py, layout/wide_space.py)
share: running a script on a GDS that a test drew, reading its one figure line, and the cases of bad
input that every such script must fail with no figure."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def figure_of(res, name):
    """The value of the script's one line 'name = N'; the run must have passed."""
    assert res.returncode == 0, res.stderr
    found = re.findall(rf"^{name} = ([0-9.]+)$", res.stdout, re.M)
    assert len(found) == 1, res.stdout
    return float(found[0])


def fails_with_no_figure(res, name):
    assert res.returncode != 0, res.stdout
    assert name not in res.stdout


def garbled_files(tmp_path, good):
    """A good GDS's bytes cut short after its header, and a file of text: both must fail."""
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    text = tmp_path / "text.gds"
    text.write_text("this is not a GDS stream\n")
    return cut, text


def netlists(tmp_path):
    """(a netlist that defines .subckt TOP, [one that defines another cell, one that is missing])."""
    good = tmp_path / "good.spice"
    good.write_text(".subckt TOP A B\nR1 A B 1k\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt rail_clamp VDD VSS\n.ends\n")
    return good, [other, tmp_path / "missing.spice"]
