"""Closed-form cases of the sizing tool (specification: the sizing tool's tests), its errors, and the
generated ladder values."""

import math
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from genpadrx import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def tool(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "genpadrx.sizing", *args], cwd=cwd, capture_output=True, text=True)


def test_lone_shunt_swr():
    """A lone 200 fF shunt on 50 ohm at 10 GHz gives an SWR of 1.86."""
    zin = sizing.input_impedance([10e9], [200e-15], [], sizing.Load(resistance=50.0), q=10)
    assert round(float(sizing.swr(sizing.reflection(zin, 50.0))[0]), 2) == 1.86


def test_lone_shunt_swr_by_command():
    """The same case through the command: its SWR line at 10 GHz reads 1.856 (1.86 to two places)."""
    run = tool("--cnodes", "200f", "--fmin", "1e9", "--fmax", "10e9")
    assert run.returncode == 0, run.stderr
    line = [text for text in run.stdout.splitlines() if text.startswith("f =  10.00 GHz")][0]
    assert float(line.split("SWR = ")[1].split()[0]) == pytest.approx(1.856, abs=0.001)


def test_image_impedance_low_frequency():
    """125 pH with 50 fF per section gives a 50 ohm image impedance at low frequency."""
    assert sizing.image_impedance(125e-12, 50e-15, 1e6) == pytest.approx(50.0, rel=1e-6)


def test_uniform_ladder_of_image_sections_matches():
    """Eight such sections (half sections at the ends) on 50 ohm, lossless: |S11| stays small to 8 GHz."""
    caps = [25e-15] + [50e-15] * 7 + [25e-15]
    inds = [125e-12] * 8
    zin = sizing.input_impedance(np.geomspace(1e8, 8e9, 50), caps, inds, sizing.Load(resistance=50.0), q=1e12)
    assert np.max(np.abs(sizing.reflection(zin, 50.0))) < 0.05


def test_section_method_review_example():
    """The design review's S3 example (230, 140, 140, 150 fF on 50 ohm at 8 GHz): the section method alone
    gives L of about 328, 262 and 232 pH from the load end and leaves the pad node unmatched (|S11| 0.27)."""
    caps = [230e-15, 140e-15, 140e-15, 150e-15]
    load = sizing.Load(resistance=50.0)
    inds = sizing.section_method(caps, load, 8e9, q=10)
    assert [l_h * 1e12 for l_h in inds] == pytest.approx([232, 262, 328], abs=1)
    gamma = sizing.reflection(sizing.input_impedance([8e9], caps, inds, load, q=10), 50.0)
    assert abs(gamma[0]) == pytest.approx(0.27, abs=0.01)


def test_joint_split_meets_the_design_margin():
    """With the split and L1..L3 chosen together, the same total (660 fF) holds 15 dB to 8 GHz
    (architecture, Budgets: return loss as designed), with at least half the diode at the pad node."""
    load = sizing.Load(resistance=50.0)
    diode, caps, inds = sizing.optimise(520e-15, [40e-15, 30e-15, 30e-15, 40e-15], 0.5, 0.08, load, 1e8, 8e9, 50.0, 10.0)
    assert diode[0] >= 0.5 * 520e-15 * 0.999
    gamma = sizing.reflection(sizing.input_impedance(sizing.band(1e8, 8e9), caps, inds, load, 10.0), 50.0)
    assert sizing.return_loss_db(np.max(np.abs(gamma))) >= 15


def test_l_max_sets_the_segment_budget():
    """--l-max is the segments' upper bound. A heavy ladder (900 fF of diode and 100 fF fixed a node on
    50 ohm, sized to 4 GHz) wants more than 700 pH: at the default budget L1 and L2 stop at 700 pH,
    with 1 nH the tool uses it and the least return loss rises (13.4 to 16.7 dB)."""
    load = sizing.Load(resistance=50.0)
    band = sizing.band(1e8, 4e9)

    def sized(**budget):
        _, caps, inds = sizing.optimise(900e-15, [100e-15] * 4, 0.5, 0.08, load, 1e8, 4e9, 50.0, 10.0, **budget)
        gamma = sizing.reflection(sizing.input_impedance(band, caps, inds, load, 10.0), 50.0)
        return inds, sizing.return_loss_db(np.max(np.abs(gamma)))

    assert sizing.L_MAX == pytest.approx(700e-12)
    inds_700, rl_700 = sized()
    inds_1n, rl_1n = sized(l_max=1e-9)
    assert max(inds_700) == pytest.approx(700e-12, rel=2e-3)
    assert max(inds_1n) > 750e-12 and max(inds_1n) <= 1e-9 * 1.001
    assert rl_1n > rl_700 + 2


def test_l_max_by_command_default_is_the_budget():
    """The command's --l-max defaults to 700p: naming it changes nothing in the written values."""
    args = ["--cdiode", "900f", "--cfixed", "100f,100f,100f,100f", "--fmax", "4e9",
            "--cn-per-um", "0.386f", "--cp-per-um", "0.327f"]
    plain = tool(*args)
    named = tool(*args, "--l-max", "700p")
    wider = tool(*args, "--l-max", "1n")
    assert plain.returncode == named.returncode == wider.returncode == 0, plain.stderr + wider.stderr
    assert plain.stdout == named.stdout
    assert wider.stdout != plain.stdout


def test_rl_min_gives_the_largest_pad_share_that_holds():
    """--rl-min (design review E1): the share found holds the target, is above the least share, and a
    share 0.02 larger (four search steps) no longer holds it. The command's path runs in
    test_committed_ladder_values_are_fresh, whose inputs name --rl-min."""
    load = sizing.Load(resistance=50.0)
    args = (480e-15, [60e-15, 20e-15, 20e-15, 20e-15], 0.35, 0.08, load, 1e8, 8e9, 50.0, 10.0)
    share, diode, caps, inds, rl = sizing.weighted_to_pad(*args, rl_min=15.0)
    assert share > 0.35 and rl >= 15.0
    assert diode[0] >= share * 480e-15 * 0.999
    _, caps_up, inds_up = sizing.optimise(*args[:2], share + 0.02, *args[3:])
    rl_up = sizing.return_loss_db(sizing.worst_gamma(caps_up, inds_up, load, 10.0, 50.0, sizing.band(1e8, 8e9)))
    assert rl_up < 15.0


@pytest.mark.parametrize("args, says", [
    (["--cnodes", "230f,140f", "--rl-min", "12"], "--rl-min needs --cdiode"),
    (["--cdiode", "480f", "--cfixed", "60f,20f,20f,20f", "--rl-min", "40"], "no pad-node share"),
    (["--cdiode", "480f", "--rl-min", "-3"], "--rl-min must be positive"),
    (["--cnodes", "230f,14x0f,140f"], "cannot read the number"),
    (["--cnodes", ""], "no node capacitances"),
    (["--cnodes", ",,"], "no node capacitances"),
    (["--cnodes", "230f,-140f,140f"], "negative"),
    (["--cnodes", "230f,140f", "--fmax", "0"], "--fmax must be positive"),
    (["--cdiode", "480f", "--cfixed", ""], "no fixed capacitances"),
    (["--cdiode=-480f"], "--cdiode must be positive"),
    (["--cnodes", "230f,140f", "--load", str(CASES / "load_garbled.csv")], "expected freq_hz,re_y_s,im_y_s"),
    (["--cnodes", "230f,140f", "--load", "nofile.csv"], "neither a resistance nor a file"),
    (["--cnodes", "1,2"], "missing scale"),
    (["--cnodes", "1f", "--bogus"], "unrecognized arguments"),
    (["--cdiode", "480f", "--l-max", "100p"], "--l-max"),
    (["--cdiode", "480f", "--l-max", "1x"], "cannot read the number"),
])
def test_garbled_input_exits_2_with_one_line(args, says):
    run = tool(*args)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    assert says in lines[0]
    assert run.stdout == ""


def test_committed_ladder_values_are_fresh(tmp_path):
    """models/ladder_values.sp equals a fresh --write from the committed inputs named in its first line."""
    committed = ROOT / "models" / "ladder_values.sp"
    first = committed.read_text().splitlines()[0]
    prefix = "* generated by python -m genpadrx.sizing "
    assert first.startswith(prefix), first
    args = shlex.split(first[len(prefix):].split(" --write;")[0])
    fresh = tmp_path / "ladder_values.sp"
    run = tool(*args, "--write", str(fresh))
    assert run.returncode == 0, run.stderr
    assert fresh.read_text() == committed.read_text()
