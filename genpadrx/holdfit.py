"""The holds of a DC transfer, for the real-number model: the levels and slopes at which a node is held.

The model (model/genpadrx_rnm.sv, function held) carries a node's DC transfer from its source u as a
line that bends, at a level on either side, to a smaller slope:

    y = y0 + k x - (k - s_hi) w_hi ln(1 + exp((x - x_hi) / w_hi)) + (k - s_lo) w_lo ln(1 + exp((x_lo - x) / w_lo))

with x = u - vcm, x_hi = (hi - y0) / k and x_lo = (lo - y0) / k: slope k about the common mode, held
at the level hi (lo) with the slope s_hi (s_lo) beyond it, the bend taking about w_hi (w_lo) of source.
y0 and k are given (the node at the common mode, and the .ac's gain, so that the small signal is the
.ac's); ``fit_hold`` finds the rest by least squares over a DC sweep.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class HoldError(ValueError):
    """A DC sweep that cannot be read as a held transfer."""


def softplus(z):
    return np.logaddexp(0.0, z)


@dataclass
class Hold:
    vcm: float
    y0: float
    k: float
    hi: float
    s_hi: float
    w_hi: float
    lo: float
    s_lo: float
    w_lo: float
    err: float = 0.0  # worst error over the sweep, V

    def describe(self):
        return (f"y0 {self.y0:.4f} V, k {self.k:.4f}; held at {self.hi:.3f} V (slope {self.s_hi:.3f}, bend "
                f"{self.w_hi:.3f} V) and {self.lo:.3f} V (slope {self.s_lo:.3f}, bend {self.w_lo:.3f} V); "
                f"within {self.err * 1000:.0f} mV")

    def __call__(self, u):
        x = np.asarray(u, dtype=float) - self.vcm
        x_hi, x_lo = (self.hi - self.y0) / self.k, (self.lo - self.y0) / self.k
        return (self.y0 + self.k * x
                - (self.k - self.s_hi) * self.w_hi * softplus((x - x_hi) / self.w_hi)
                + (self.k - self.s_lo) * self.w_lo * softplus((x_lo - x) / self.w_lo))


def fit_hold(u, y, vcm, k, tol=0.05, what="DC sweep"):
    """Fit the levels, slopes and bends to a sweep (u ascending) through vcm, held at both ends."""
    u, y = np.asarray(u, dtype=float), np.asarray(y, dtype=float)
    if len(u) < 20 or len(u) != len(y) or not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise HoldError(f"{what}: fewer than 20 finite points")
    if np.any(np.diff(u) <= 0) or not u[0] < vcm < u[-1]:
        raise HoldError(f"{what}: the sweep is not ascending across {vcm} V")
    if k <= 0:
        raise HoldError(f"{what}: the gain {k} is not positive")
    y0 = float(np.interp(vcm, u, y))
    slope = np.gradient(y, u)
    # Start: the levels where the local slope has fallen to half the middle's.
    upper = np.nonzero((u > vcm) & (slope < k / 2))[0]
    lower = np.nonzero((u < vcm) & (slope < k / 2))[0]
    if len(upper) == 0 or len(lower) == 0:
        raise HoldError(f"{what}: the node is not held within the sweep (its slope never falls to {k / 2:.3g})")
    x0 = [y[upper[0]], k / 4, 0.2, y[lower[-1]], k / 4, 0.2]
    low = [y0, 0.0, 0.01, -np.inf, 0.0, 0.01]
    high = [np.inf, k, 2.0, y0, k, 2.0]

    def residual(x):
        return Hold(vcm, y0, k, *x)(u) - y

    sol = least_squares(residual, x0, bounds=(low, high))
    hold = Hold(vcm, y0, k, *[float(v) for v in sol.x])
    hold.err = float(np.max(np.abs(residual(sol.x))))
    if hold.err > tol:
        raise HoldError(f"{what}: the held transfer strays {hold.err * 1000:.0f} mV from the sweep "
                        f"(at most {tol * 1000:.0f} mV)")
    return hold
