"""Post script of the prbs bench: folds the last PRBS7 period of the buffer's differential output at
one UI and prints the eye (architecture, Benches).

eye_height_mv: at the best sampling phase, the least '1' less the greatest '0', each bit judged by the
pattern that was sent (aligned by the delay that best correlates output and pattern).
eye_width_ui: one UI less the peak-to-peak spread of the zero crossings, folded at one UI.
It reads $SIGNOFF_DIR/prbs_out.txt (time, value) as the deck wrote it; anything missing or unreadable
exits non-zero, so the bench fails rather than reading a zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prbs7 import UI, prbs7  # noqa: E402

PERIOD = 127 * UI
STEP = 1e-12  # resampling grid


def load(path):
    try:
        data = np.loadtxt(path)
    except ValueError:  # text where numbers should be: exit with a message, not a traceback
        raise SystemExit(f"eye.py: {path} holds no waveform") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise SystemExit(f"eye.py: {path} holds no waveform")
    return data[:, 0], data[:, 1]


def eye(t, v):
    t_end = t[-1]
    start = t_end - PERIOD
    if start < t[0] - 1e-15:
        raise SystemExit("eye.py: the waveform is shorter than one PRBS7 period")
    grid = start + np.arange(int(round(PERIOD / STEP))) * STEP
    wave = np.interp(grid, t, v)
    bits = np.array(prbs7())
    # The sent pattern of this period: bit k occupies [k UI, (k+1) UI) of each period from t = 0.
    offset = int(round((start % PERIOD) / STEP))
    n_ui = int(round(UI / STEP))
    ideal = np.repeat(np.where(bits == 1, 1.0, -1.0), n_ui)
    ideal = np.roll(ideal, -offset)
    # Delay of the front end: the circular shift that best correlates output and pattern.
    spectrum = np.fft.irfft(np.fft.rfft(wave - wave.mean()) * np.conj(np.fft.rfft(ideal)), n=len(wave))
    delay = int(np.argmax(spectrum))
    # A PRBS's correlation off its peak is slightly negative, so an inverted output still has a
    # positive maximum (there, its height reads about minus the true one while its width reads as
    # good): the peak must also outweigh the deepest trough.
    if spectrum[delay] <= max(0.0, -spectrum.min()):
        raise SystemExit("eye.py: output does not follow the pattern (flat or inverted)")
    aligned = np.roll(wave, -delay)  # aligned[i] belongs with ideal[i]
    heights = []
    for phase in range(n_ui):
        samples = aligned[phase::n_ui][: len(bits)]
        levels = ideal[phase::n_ui][: len(samples)]
        ones, zeros = samples[levels > 0], samples[levels < 0]
        heights.append(ones.min() - zeros.max())
    height = max(heights)
    # Zero crossings over the period, folded at one UI about their circular mean.
    sign = np.signbit(wave)
    idx = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(idx) == 0:
        raise SystemExit("eye.py: the output never crosses zero")
    frac = wave[idx] / (wave[idx] - wave[idx + 1])
    crossings = (grid[idx] + frac * STEP) % UI
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / UI)))
    centre = (angle / (2 * np.pi)) * UI
    folded = (crossings - centre + UI / 2) % UI - UI / 2
    spread = folded.max() - folded.min()
    width = 1 - spread / UI
    return height, width


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("eye.py: SIGNOFF_DIR is not set")
    path = Path(folder) / "prbs_out.txt"
    if not path.is_file():
        raise SystemExit(f"eye.py: {path} is missing")
    height, width = eye(*load(path))
    print(f"eye_height_mv = {height * 1000:.2f}")
    print(f"eye_width_ui = {width:.4f}")


if __name__ == "__main__":
    main()
