"""benches/sim_check.py: the main job passes a `signoff sim` run whose only binding misses are on the
pending list, and nothing else."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from sim_check import CheckError, check  # noqa: E402

CONFIG = str(ROOT / "signoff" / "genpadrx.toml")
LOG = (ROOT / "tests" / "cases" / "sim_cdm_tt.log").read_text()


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lu_b_halo    tool: a reason\ngenpadrx:spec:cdm_vrev    a reason\n")
    return str(path)


def test_a_binding_miss_on_the_pending_list_passes(pending):
    assert "cdm_vrev" in check(CONFIG, LOG, 1, pending)


def test_exit_zero_passes(pending):
    assert check(CONFIG, "anything", 0, pending) == "passed"


def test_a_binding_miss_not_on_the_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("cdm500    the stretch rows\n")
    with pytest.raises(CheckError, match="cdm_vrev"):
        check(CONFIG, LOG, 1, str(path))


def test_a_row_not_measured_fails(pending):
    log = LOG.replace("row cdm_vox, met:", "row cdm_vox, not measured: 1 of 4 runs gave no value;")
    with pytest.raises(CheckError, match="not measured"):
        check(CONFIG, log, 1, pending)


def test_a_log_cut_short_fails(pending):
    log = "\n".join(LOG.splitlines()[:-1])
    with pytest.raises(CheckError, match="end"):
        check(CONFIG, log, 1, pending)


def test_a_traceback_fails(pending):
    log = "Traceback (most recent call last):\n" + LOG
    with pytest.raises(CheckError, match="traceback"):
        check(CONFIG, log, 1, pending)


def test_stretch_misses_alone_do_not_account_for_a_failure(pending):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("row cdm_vrev"))
    with pytest.raises(CheckError, match="stretch"):
        check(CONFIG, log, 1, pending)


def test_a_row_unknown_to_the_configuration_fails(pending):
    log = LOG.replace("row cdm_vrev, missed:", "row cdm_nonesuch, missed:")
    with pytest.raises(CheckError, match="not a row"):
        check(CONFIG, log, 1, pending)
