"""The Touchstone view (design review D7), read back with scikit-rf: the files that `make touchstone`
writes into build/touchstone/ (generated, never committed), at tt and at the return loss's worst
corner. Each genpadrx_CORNER.s4p must hold four ports over 0.1 to 20 GHz, and its differential return
loss at the pads must give the sparam bench's rl_min_db at that corner (genpadrx_CORNER.json beside
it, and rl_min_db.txt for all five corners) within 0.2 dB.

The network holds the 20 fF on each output (benches/touchstone.sp keeps powered_ip.inc whole) and
reaches the outputs through DC blocks, so the sparam bench's two-port, whose outputs carry the 20 fF
alone, is this network with ports 3 and 4 left open: each is terminated in an open one-port (an
added 20 fF capacitor there would put 40 fF on each output). Then Sdd11 comes from scikit-rf's mixed-
mode conversion, and the least return loss -20 log10 |Sdd11| over 0.1 to 8 GHz (the sparam bench's
points, 0.1 to 7.94 GHz at 40 a decade) is compared.

Missing files fail (never skip), with the message to run `make touchstone`."""

import json
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.network import connect

ROOT = Path(__file__).resolve().parents[1]
TS = ROOT / "build" / "touchstone"
CORNERS = ["tt", "ss_0c", "ss_105c", "ff_105c", "ss_105c_bcs"]
TOLERANCE_DB = 0.2
RUN = "run `make touchstone` first (it writes build/touchstone/, which is never committed)"


def sparam_rl_min_db():
    """The sparam bench's rl_min_db at each of the five corners, as make touchstone recorded it."""
    path = TS / "rl_min_db.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing: {RUN}")
    table = {}
    for line in path.read_text().splitlines():
        corner, value = line.split()
        table[corner] = float(value)
    assert sorted(table) == sorted(CORNERS), f"{path}: corners {sorted(table)}"
    return table


def corner_of(role):
    """tt, or the corner with the least rl_min_db (the return loss's worst corner)."""
    table = sparam_rl_min_db()
    return "tt" if role == "tt" else min(table, key=table.get)


def load(corner):
    s4p = TS / f"genpadrx_{corner}.s4p"
    side = TS / f"genpadrx_{corner}.json"
    for path in (s4p, side):
        if not path.is_file():
            pytest.fail(f"{path} is missing: {RUN}")
    return skrf.Network(str(s4p)), json.loads(side.read_text())


def sdd11_rl_min_db(ntw, fmax=8e9):
    """Least -20 log10 |Sdd11| up to fmax, ports 3 and 4 open, ports 1 and 2 the pair."""
    media = skrf.media.DefinedGammaZ0(ntw.frequency, z0=50)
    two = connect(ntw, 2, media.open(), 0)
    two = connect(two, 2, media.open(), 0)
    assert two.nports == 2
    mixed = two.copy()
    mixed.se2gmm(p=1)
    sdd11 = mixed.s[:, 0, 0]
    band = ntw.f <= fmax * (1 + 1e-9)
    return float(np.min(-20 * np.log10(np.abs(sdd11[band])))), int(band.sum())


@pytest.mark.parametrize("role", ["tt", "worst"])
def test_four_ports_over_the_band(role):
    corner = corner_of(role)
    ntw, _ = load(corner)
    assert ntw.nports == 4
    assert np.allclose(ntw.z0, 50)
    assert ntw.f[0] == pytest.approx(0.1e9, rel=1e-9)
    assert ntw.f[-1] == pytest.approx(20e9, rel=1e-9)
    assert np.all(np.diff(ntw.f) > 0)


@pytest.mark.parametrize("role", ["tt", "worst"])
def test_sdd11_matches_the_sparam_bench(role):
    table = sparam_rl_min_db()
    corner = corner_of(role)
    ntw, side = load(corner)
    assert side["corner"] == corner
    assert side["rl_min_db"] == pytest.approx(table[corner], abs=1e-9)
    assert side["worst"] == (corner == min(table, key=table.get))
    rl, points = sdd11_rl_min_db(ntw)
    assert points == 77, "the sparam bench's grid: 0.1 to 7.94 GHz, 40 a decade"
    assert abs(rl - table[corner]) <= TOLERANCE_DB, (
        f"{corner}: Touchstone {rl:.4f} dB against the sparam bench's {table[corner]:.4f} dB")
