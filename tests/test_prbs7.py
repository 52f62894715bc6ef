"""Cases of the prbs bench's source generator (benches/prbs7.py, design review C8): the maximal-length
sequence, the PWL pair's levels and edges, and the committed benches/prbs7.inc as it generates."""

import importlib.util
import io
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("prbs7", ROOT / "benches" / "prbs7.py")
prbs7 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prbs7)

UI_PS = 100


def points(text):
    """(times in ps, values in V) of a PWL point list as pwl() writes it."""
    tokens = text.split()
    return (np.array([float(t.rstrip("p")) for t in tokens[0::2]]),
            np.array([float(v) for v in tokens[1::2]]))


def test_maximal_length_sequence():
    bits = prbs7.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert prbs7.prbs7(254) == bits + bits  # period 127 (prime, and not constant)
    ring = bits + bits[:6]
    states = {int("".join(map(str, ring[k:k + 7])), 2) for k in range(127)}
    assert states == set(range(1, 128))  # every nonzero 7-bit state once


def test_pwl_levels_antiphase_and_bits():
    bits = prbs7.prbs7()
    tp, vp = points(prbs7.pwl(bits, +1))
    tn, vn = points(prbs7.pwl(bits, -1))
    assert np.array_equal(tp, tn)
    assert set(np.round(vp, 3)) == {0.75, 0.85}
    assert np.allclose(vp + vn, 1.6)  # antiphase about the 0.8 V common mode
    mid = (np.arange(127) + 0.5) * UI_PS  # each bit settled by its middle
    assert np.allclose(np.interp(mid, tp, vp), 0.8 + 0.05 * (2 * np.array(bits) - 1))


def test_pwl_edges_25ps_and_one_smooth_period():
    t, v = points(prbs7.pwl(prbs7.prbs7(), +1))
    assert t[0] == 0 and t[-1] == 127 * UI_PS and v[0] == v[-1]
    dt, dv = np.diff(t), np.diff(v)
    assert np.all(dt[dv != 0] == 25)  # every change ramps over 25 ps
    assert np.all(dt >= 0)


def test_committed_include_is_generated():
    out = io.StringIO()
    prbs7.main(out)
    assert out.getvalue() == (ROOT / "benches" / "prbs7.inc").read_text()
