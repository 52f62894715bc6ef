"""model/genpadrx_rnm_tb.sv in Icarus on the tt parameters (tests/cases/rnm_params_tt.svh, as the model's
command bench wrote them): the self-check passes on them, and fails where a parameter is wrong."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rnm_params_tt.svh"


def run_tb(tmp_path, change=None):
    text = CASE.read_text()
    if change:
        name, value = change
        text, n = re.subn(rf"^localparam real {name} = .*;$", f"localparam real {name} = {value};", text, flags=re.M)
        assert n == 1, name
    (tmp_path / "rnm_params.svh").write_text(text)
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH (.ci/run installs it)")
    build = subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "tb", str(ROOT / "model" / "genpadrx_rnm.sv"),
                            str(ROOT / "model" / "genpadrx_rnm_tb.sv")], cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", "tb"], cwd=tmp_path, capture_output=True, text=True)


def test_the_tt_parameters_pass(tmp_path):
    run = run_tb(tmp_path)
    assert run.returncode == 0 and "PASS" in run.stdout, run.stdout + run.stderr


@pytest.mark.parametrize("change, says", [
    (("A_BUF", "-2.66"), "gain sign"),            # the buffer's sign reversed
    (("K_GATE", "0.0/0.0"), "not a finite number"),  # a NaN gain
    (("VSW_BUF", "0.28"), "limit"),               # half the tail current's limit
    (("GATE_HI", "1.5"), "gate at the sweep's top"),  # the secondary's hold 0.24 V low
    (("PAD_LO", "-0.3"), "pad at the sweep's bottom"),  # the ladder's hold 0.3 V high
])
def test_a_wrong_parameter_fails(tmp_path, change, says):
    run = run_tb(tmp_path, change)
    assert run.returncode != 0 and "PASS" not in run.stdout
    assert says in run.stdout, run.stdout
