"""Cases of the prbs bench's eye (benches/eye.py, design review C8), through its main() on files
written as the deck's wrdata writes them: known answers from a synthetic output, a factor of 2, an
inverted output, crossings spread by a known jitter, and the files that must fail."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("eye", ROOT / "benches" / "eye.py")
eye = importlib.util.module_from_spec(spec)
spec.loader.exec_module(eye)

UI = 100e-12
BITS = np.where(np.array(eye.prbs7()) == 1, 1.0, -1.0)


def synthetic(amp=0.1, edge=40e-12, delay=437.3e-12, jitter=0.0, t_end=38.1e-9):
    """PRBS7 repeated from t = 0 (bit k in [k UI, (k+1) UI) of each period), levels +-amp, each
    transition a raised cosine `edge` wide centred `delay` after its bit's start, alternate
    transitions moved by +-jitter/2 (so the crossings spread by jitter). Sampled from 25.3 ns, as
    the deck saves, on an uneven grid of 0.5 to 2 ps steps."""
    rng = np.random.default_rng(7)
    t = 25.3e-9 + np.cumsum(rng.uniform(0.5e-12, 2e-12, 13000))
    t = np.append(25.3e-9, np.append(t[t < t_end], t_end))
    levels = np.tile(BITS, 4)
    v = np.full_like(t, levels[0])
    n = 0
    for k in range(1, len(levels)):
        step = levels[k] - levels[k - 1]
        if step:
            centre = k * UI + delay + (jitter / 2 if n % 2 else -jitter / 2)
            x = np.clip((t - centre) / edge + 0.5, 0, 1)
            v += step * (0.5 - 0.5 * np.cos(np.pi * x))
            n += 1
    return t, amp * v


def write(folder, rows):
    path = Path(folder) / "prbs_out.txt"
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in rows))  # as ngspice's wrdata
    return path


def measure(tmp_path, monkeypatch, capsys, t, v):
    """eye_height_mv and eye_width_ui as main() prints them."""
    write(tmp_path, zip(t, v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    eye.main()
    out = capsys.readouterr().out
    return [float(re.search(rf"^{name} = (-?[0-9.]+)$", out, re.M).group(1))
            for name in ("eye_height_mv", "eye_width_ui")]


def fails(tmp_path, monkeypatch, match):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match=match) as exit_:
        eye.main()
    assert isinstance(exit_.value.code, str)  # a message, and exit status 1


# the last period from a pattern start, and from the middle of a bit
@pytest.mark.parametrize("t_end", [38.1e-9, 38.05e-9])
def test_known_eye_on_uneven_grid(tmp_path, monkeypatch, capsys, t_end):
    height, width = measure(tmp_path, monkeypatch, capsys, *synthetic(t_end=t_end))
    assert height == pytest.approx(200, abs=0.5)
    assert width == pytest.approx(1.0, abs=0.005)


def test_twice_the_amplitude_reads_twice_the_height(tmp_path, monkeypatch, capsys):
    height, _ = measure(tmp_path, monkeypatch, capsys, *synthetic(amp=0.2))
    assert height == pytest.approx(400, abs=1)


def test_spread_crossings_narrow_the_eye(tmp_path, monkeypatch, capsys):
    height, width = measure(tmp_path, monkeypatch, capsys, *synthetic(jitter=20e-12))
    assert width == pytest.approx(0.8, abs=0.005)
    assert height == pytest.approx(200, abs=0.5)  # a 40 ps window stays open between the edges


def test_inverted_output_fails(tmp_path, monkeypatch):
    t, v = synthetic()
    write(tmp_path, zip(t, -v))
    fails(tmp_path, monkeypatch, "does not follow the pattern")


def test_flat_output_fails(tmp_path, monkeypatch):
    t, _ = synthetic()
    write(tmp_path, zip(t, np.zeros_like(t)))
    fails(tmp_path, monkeypatch, "does not follow the pattern")


def test_missing_file_fails(tmp_path, monkeypatch):
    fails(tmp_path, monkeypatch, "is missing")


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        eye.main()


def test_file_shorter_than_a_period_fails(tmp_path, monkeypatch):
    t, v = synthetic()
    keep = t > t[-1] - 10e-9  # 10 ns of the 12.7 ns period, thousands of rows
    write(tmp_path, zip(t[keep], v[keep]))
    fails(tmp_path, monkeypatch, "shorter than one PRBS7 period")


def test_file_of_a_few_rows_fails(tmp_path, monkeypatch):
    t, v = synthetic()
    write(tmp_path, zip(t[:50], v[:50]))
    fails(tmp_path, monkeypatch, "holds no waveform")


@pytest.mark.parametrize("text", ["Error: no such vector out_p\n" * 200,
                                  "".join(f"{k * 1e-12:.6e}\n" for k in range(20000))],
                         ids=["text", "one_column"])
def test_garbled_file_fails(tmp_path, monkeypatch, text):
    (tmp_path / "prbs_out.txt").write_text(text)
    fails(tmp_path, monkeypatch, "holds no waveform")
