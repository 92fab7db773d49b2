import numpy as np
import pytest

from tools.evenodd import EvenOddError, even_odd, from_file
from tools.waves import WaveError

RAMP = 40e-12


def square(even, odd, periods=8, delay=37e-12, step=0.7e-12):
    """A +-0.4 V 1010 pattern, the even bit high, with linear ramps centred on each crossing."""
    corners = [(0.0, -0.4)]
    start = delay
    for _ in range(periods):
        corners += [(start - RAMP / 2, -0.4), (start + RAMP / 2, 0.4)]
        start += even
        corners += [(start - RAMP / 2, 0.4), (start + RAMP / 2, -0.4)]
        start += odd
    corners.append((start + odd, -0.4))
    times, values = np.array(corners).T
    t = np.arange(0.0, times[-1], step)
    return t, np.interp(t, times, values)


def test_known_mismatch():
    t, v = square(110e-12, 90e-12)
    found = even_odd(t, v)
    assert found.periods == 7
    assert found.even == pytest.approx(110e-12, abs=1e-15)
    assert found.odd == pytest.approx(90e-12, abs=1e-15)
    assert found.mismatch == pytest.approx(20e-12, abs=1e-15)


def test_swapped_pair():
    t, v = square(110e-12, 90e-12)
    found = even_odd(t, -v)
    assert found.mismatch == pytest.approx(-20e-12, abs=1e-15)
    assert found.even == pytest.approx(90e-12, abs=1e-15)


def test_window():
    # only the periods inside the window count, and the start is not a whole period
    t, v = square(103e-12, 97e-12, periods=12)
    found = even_odd(t, v, start=250e-12, stop=1.9e-9)
    assert found.periods == 7
    assert found.mismatch == pytest.approx(6e-12, abs=1e-15)


def test_too_few_crossings():
    t, v = square(110e-12, 90e-12, periods=3)
    with pytest.raises(EvenOddError, match="rising crossings"):
        even_odd(t, v)
    with pytest.raises(EvenOddError, match="rising crossings"):
        even_odd(t, np.full_like(t, 0.3))
    with pytest.raises(EvenOddError, match="no samples"):
        even_odd(t, v, start=1e-6)


def test_glitch():
    t, v = square(110e-12, 90e-12)
    glitch = (t > 600e-12) & (t < 605e-12)
    v = np.where(glitch, -v, v)
    with pytest.raises(EvenOddError, match="glitch"):
        even_odd(t, v)


def test_bad_input():
    t, v = square(110e-12, 90e-12)
    broken = v.copy()
    broken[40] = np.nan
    with pytest.raises(EvenOddError, match="NaN"):
        even_odd(t, broken)
    with pytest.raises(EvenOddError, match="one length"):
        even_odd(t[:-1], v)


def test_file(tmp_path):
    t, v = square(95e-12, 105e-12)
    path = tmp_path / "pad.txt"
    path.write_text("".join(f" {time:.9e} {value:.9e}\n" for time, value in zip(t, v)))
    assert from_file(path).mismatch == pytest.approx(-10e-12, abs=1e-15)

    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 0.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="columns"):
        from_file(path)
    with pytest.raises(WaveError, match="cannot read"):
        from_file(tmp_path / "missing.txt")
