"""Pole fitting for the real-number model: a gain, a delay and real poles from an .ac response.

The model (model/genpadrx_rnm.sv) carries each linear stage as

    H(f) = K exp(-j 2 pi f td) / prod_i (1 + j f / p_i) / prod_k (1 + j f / (Q_k f_k) - (f / f_k)^2)

with K the low-frequency gain (signed), td a pure delay (the artificial line's, or the stage's excess
phase), p_i real poles and (f_k, Q_k) complex pole pairs, in Hz (an LC line's cut-off is a pair).
``fit`` finds the fewest poles (one to ``max_order``, pairs counting two) whose response is
within ``tol_db`` in magnitude and ``tol_deg`` in phase of the data over the band, by least squares
on log |H| and phase; ``check`` measures any such response against data and raises FitError where it
strays, so that a pole off by a factor of 2 is caught. ``read_ac`` reads ngspice's wrdata of complex
vectors (frequency, real, imaginary for each vector) and refuses a missing, short or garbled file.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """A response that cannot be read or fitted, or a fit that strays from its data."""


@dataclass
class Fit:
    gain: float  # K, V/V, signed
    delay: float  # td, s
    poles: list[float] = field(default_factory=list)  # p_i, Hz, ascending
    pairs: list[tuple[float, float]] = field(default_factory=list)  # (f_k in Hz, Q_k)
    err_db: float = 0.0  # worst magnitude error over the band, dB
    err_deg: float = 0.0  # worst phase error over the band (the delay removed), degrees

    def response(self, f):
        f = np.asarray(f, dtype=float)
        h = self.gain * np.exp(-2j * np.pi * f * self.delay)
        for p in self.poles:
            h = h / (1 + 1j * f / p)
        for f0, q in self.pairs:
            h = h / (1 + 1j * f / (q * f0) - (f / f0) ** 2)
        return h

    def describe(self):
        parts = [f"K {self.gain:.4f}, td {self.delay * 1e12:.2f} ps"]
        parts += [f"pole {p / 1e9:.2f} GHz" for p in self.poles]
        parts += [f"pair {f0 / 1e9:.2f} GHz Q {q:.3f}" for f0, q in self.pairs]
        return ", ".join(parts) + f"; within {self.err_db:.2f} dB and {self.err_deg:.1f} degrees"

    @property
    def order(self):
        return len(self.poles) + 2 * len(self.pairs)


def read_ac(path, vectors=1):
    """Frequency and the complex vectors of an ngspice wrdata file of ``vectors`` complex vectors.

    Each line holds, for each vector, its frequency, real and imaginary part. Returns (f, [h1, ...]).
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such .ac file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 3 * vectors:
            raise FitError(f"{path}:{number}: {len(values)} columns, expected {3 * vectors}")
        rows.append(values)
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} rows, too few for a fit")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    f = data[:, 0]
    for k in range(vectors):
        if not np.array_equal(data[:, 3 * k], f):
            raise FitError(f"{path}: the vectors' frequencies differ")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError(f"{path}: frequencies are not positive and ascending")
    return f, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def _errors(fit, f, h):
    ratio = fit.response(f) / h
    err_db = 20 * np.log10(np.abs(ratio))
    err_deg = np.degrees(np.angle(ratio))
    return err_db, err_deg


def check(fit, f, h, tol_db=0.5, tol_deg=10.0, what="response"):
    """Raise FitError where ``fit`` strays from the data by more than tol_db or tol_deg; else return it."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if np.any(np.abs(h) == 0):
        raise FitError(f"{what}: the data cross zero")
    err_db, err_deg = _errors(fit, f, h)
    k_db, k_deg = int(np.argmax(np.abs(err_db))), int(np.argmax(np.abs(err_deg)))
    fit.err_db, fit.err_deg = float(abs(err_db[k_db])), float(abs(err_deg[k_deg]))
    if fit.err_db > tol_db:
        raise FitError(f"{what}: the fit is off by {err_db[k_db]:+.2f} dB at {f[k_db] / 1e9:.3g} GHz "
                       f"(at most {tol_db} dB)")
    if fit.err_deg > tol_deg:
        raise FitError(f"{what}: the fit is off by {err_deg[k_deg]:+.1f} degrees at {f[k_deg] / 1e9:.3g} GHz "
                       f"(at most {tol_deg} degrees)")
    return fit


#: The shapes tried, fewest poles first: (real poles, complex pairs).
SHAPES = [(1, 0), (2, 0), (0, 1), (3, 0), (1, 1), (4, 0), (2, 1), (0, 2), (3, 1), (1, 2)]


def _fit_shape(f, h, gain, n_real, n_pair):
    """Least squares on log|H| (in nepers) and phase (radians), over log p_i, log f_k, log Q_k and td."""
    mag = np.abs(h) / abs(gain)
    phase = np.unwrap(np.angle(h / gain))
    # Start from the -3 dB point (or the band's top if the data never fall that far).
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    f3 = f[below[0]] if len(below) else f[-1]
    n = n_real + 2 * n_pair

    def unpack(x):
        poles = [float(p) for p in np.exp(x[:n_real])]
        pairs = [(math.exp(x[n_real + 2 * k]), math.exp(x[n_real + 2 * k + 1])) for k in range(n_pair)]
        return Fit(gain, float(x[-1]) * 1e-12, poles, pairs)

    def residual(x):
        model = unpack(x).response(f) / gain
        return np.concatenate([np.log(np.abs(model)) - np.log(mag), np.unwrap(np.angle(model)) - phase])

    # Bounds: poles from 0.1 GHz to 1 THz, Q from 0.3 to 10 (a pair beyond is no front end's), delay
    # from -50 to 500 ps (the line's is tens of ps; a small negative one stands for a far zero).
    low = [math.log(1e8)] * n_real + [math.log(1e8), math.log(0.3)] * n_pair + [-50.0]
    high = [math.log(1e12)] * n_real + [math.log(1e12), math.log(10.0)] * n_pair + [500.0]
    best = None
    for td0 in (0.0, 10.0, 50.0):  # ps
        for q0 in (0.6, 1.0):
            x0 = [math.log(f3 * math.sqrt(n) * 1.5 ** (k - (n_real - 1) / 2)) for k in range(n_real)]
            for k in range(n_pair):
                x0 += [math.log(f3 * math.sqrt(n) * 1.3 ** k), math.log(q0)]
            x0 = np.clip(np.array(x0 + [td0]), np.array(low) + 1e-9, np.array(high) - 1e-9)
            sol = least_squares(residual, x0, bounds=(low, high), max_nfev=4000)
            if best is None or sol.cost < best.cost:
                best = sol
            if n_pair == 0:
                break
    result = unpack(best.x)
    result.poles.sort()
    result.pairs.sort()
    return result


def fit(f, h, fmax=None, shapes=None, max_order=4, tol_db=0.5, tol_deg=10.0, what="response"):
    """The fewest poles (one to ``max_order``) and a delay that follow h within tol over f <= fmax.

    ``shapes`` limits the (real poles, pairs) tried, in order, to those that a model carries.

    The gain K is the response at the lowest frequency (its sign kept: a response that starts near
    180 degrees is an inverting stage). Raises FitError if no order meets the tolerances.
    """
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if fmax is not None:
        keep = f <= fmax
        f, h = f[keep], h[keep]
    if len(f) < 10:
        raise FitError(f"{what}: fewer than ten points in the band")
    if np.any(np.abs(h) == 0) or not np.all(np.isfinite(h)):
        raise FitError(f"{what}: the data are zero or not finite")
    gain = float(np.real(h[0]))
    if abs(np.imag(h[0])) > 0.05 * abs(h[0]):
        raise FitError(f"{what}: the lowest frequency {f[0]:.3g} Hz is not flat (phase "
                       f"{math.degrees(np.angle(h[0])):.1f} degrees); start the sweep lower")
    last = None
    for n_real, n_pair in shapes or SHAPES:
        if n_real + 2 * n_pair > max_order:
            continue
        candidate = _fit_shape(f, h, gain, n_real, n_pair)
        try:
            return check(candidate, f, h, tol_db, tol_deg, what)
        except FitError as error:
            last = error
    raise FitError(f"{what}: no fit with up to {max_order} poles ({last})")
