"""genpadrx.holdfit: a known held transfer is recovered; a sweep that never holds fails."""

import numpy as np
import pytest

from genpadrx.holdfit import Hold, HoldError, fit_hold

U = np.linspace(-2.5, 4.5, 701)


def test_known_holds_recovered():
    law = Hold(0.8, 0.79, 0.47, 1.55, 0.09, 0.15, -0.3, 0.12, 0.1)
    got = fit_hold(U, law(U), 0.8, 0.47)
    assert (got.hi, got.s_hi, got.lo, got.s_lo) == pytest.approx((1.55, 0.09, -0.3, 0.12), abs=5e-3)


def test_a_soft_knee_is_fitted_within_tolerance():
    # A diode-like soft hold: y = vcm + k u until the knee, then logarithmic.
    x = U - 0.8
    above, below = np.maximum(x - 1.6, 0), np.maximum(-2.2 - x, 0)
    y = 0.8 + 0.5 * np.clip(x, -2.2, 1.6) + 0.5 * 0.3 * (np.log1p(above / 0.3) - np.log1p(below / 0.3))
    got = fit_hold(U, y, 0.8, 0.5)
    assert got.err < 0.02 and 1.5 < got.hi < 1.9 and got.s_hi < 0.25


def test_a_sweep_that_is_never_held_fails():
    with pytest.raises(HoldError, match="not held"):
        fit_hold(U, 0.8 + 0.5 * (U - 0.8), 0.8, 0.5)


def test_a_sweep_that_misses_the_common_mode_fails():
    with pytest.raises(HoldError, match="ascending across"):
        fit_hold(U[U > 1], U[U > 1], 0.8, 0.5)
