"""genpadrx.polefit: a known response is recovered, a wrong pole is caught, bad .ac files fail."""

import numpy as np
import pytest

from genpadrx.polefit import Fit, FitError, check, fit, read_ac

F = np.logspace(7, np.log10(40e9), 200)


def write_ac(path, f, *vectors):
    with open(path, "w") as out:
        for k in range(len(f)):
            out.write(" ".join(f"{f[k]:.8e} {h[k].real:.8e} {h[k].imag:.8e}" for h in vectors) + "\n")


def test_first_order_recovered():
    h = Fit(2.1, 0.0, [7e9]).response(F)
    got = fit(F, h)
    assert len(got.poles) == 1
    assert got.gain == pytest.approx(2.1, rel=1e-3)
    assert got.poles[0] == pytest.approx(7e9, rel=0.01)
    assert abs(got.delay) < 0.2e-12


def test_second_order_with_delay_recovered():
    h = Fit(0.48, 35e-12, [9e9, 30e9]).response(F)
    got = fit(F, h, tol_db=0.05, tol_deg=0.5)
    assert len(got.poles) == 2
    assert got.poles[0] == pytest.approx(9e9, rel=0.02)
    assert got.poles[1] == pytest.approx(30e9, rel=0.05)
    assert got.delay == pytest.approx(35e-12, abs=0.5e-12)


def test_complex_pair_recovered():
    h = Fit(0.47, 5e-12, [6e9], [(12e9, 1.0)]).response(F)
    got = fit(F, h, fmax=20e9, tol_db=0.05, tol_deg=0.5)
    assert got.order == 3 and len(got.pairs) == 1
    assert got.poles[0] == pytest.approx(6e9, rel=0.02)
    assert got.pairs[0][0] == pytest.approx(12e9, rel=0.02)
    assert got.pairs[0][1] == pytest.approx(1.0, rel=0.03)


def test_inverting_gain_keeps_its_sign():
    got = fit(F, Fit(-1.5, 0.0, [5e9]).response(F))
    assert got.gain == pytest.approx(-1.5, rel=1e-3)


def test_factor_of_two_in_a_pole_is_caught():
    h = Fit(2.0, 0.0, [6e9, 20e9]).response(F)
    check(Fit(2.0, 0.0, [6e9, 20e9]), F, h)  # the right poles pass
    with pytest.raises(FitError, match="off by"):
        check(Fit(2.0, 0.0, [12e9, 20e9]), F, h)
    with pytest.raises(FitError, match="off by"):
        check(Fit(2.0, 0.0, [6e9, 10e9]), F, h)


def test_a_response_beyond_three_poles_fails():
    h = Fit(1.0, 0.0, [3e9, 3e9, 3e9, 3e9, 3e9]).response(F)
    with pytest.raises(FitError, match="no fit"):
        fit(F, h, tol_db=0.05, tol_deg=0.5)


def test_read_ac_round_trip(tmp_path):
    h1, h2 = Fit(0.5, 0, [40e9]).response(F), Fit(0.9, 20e-12, [15e9]).response(F)
    write_ac(tmp_path / "ac.txt", F, h1, h2)
    f, (g1, g2) = read_ac(tmp_path / "ac.txt", vectors=2)
    assert np.allclose(f, F) and np.allclose(g1, h1, rtol=1e-6) and np.allclose(g2, h2, rtol=1e-6)
    assert fit(f, g2).poles[0] == pytest.approx(15e9, rel=0.01)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(FitError, match="no such"):
        read_ac(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, what", [
    ("", "too few"),
    ("1e7 0.5 0\n" * 3, "too few"),
    ("frequency real imag\n" + "1e7 0.5 0\n" * 20, "not a row of numbers"),
    ("1e7 0.5\n" * 20, "columns"),
    ("".join(f"{1e7 * (k + 1)} nan 0\n" for k in range(20)), "not finite"),
    ("".join(f"{1e9 - 1e7 * k} 0.5 0\n" for k in range(20)), "ascending"),
])
def test_garbled_ac_file_fails(tmp_path, text, what):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(FitError, match=what):
        read_ac(tmp_path / "ac.txt")


def test_a_response_that_is_not_flat_at_the_bottom_fails():
    with pytest.raises(FitError, match="not flat"):
        fit(F[F > 3e9], Fit(1.0, 0.0, [5e9]).response(F[F > 3e9]))
