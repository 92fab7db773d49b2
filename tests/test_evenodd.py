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


# Even and odd UI of random data, from the bit grid

from tests.bitwave import UI, bit_wave  # noqa: E402
from tools.evenodd import boundaries  # noqa: E402
from tools.prbs import prbs7  # noqa: E402

FILL = [1, 0] * 10


def data_wave(**errors):
    bits = np.concatenate([FILL, prbs7(254)])
    return bit_wave(bits, **errors)


def grid_start():
    # the fill's first rising crossing starts bit 0, an even bit
    return 300e-12


def test_data_mismatch_both_signs():
    window = (300e-12 + 20 * UI, 300e-12 + 270 * UI)
    for even_error, odd_error, mismatch in ((-2e-12, 3e-12, 10e-12), (3e-12, -2e-12, -10e-12)):
        t, v = data_wave(even_error=even_error, odd_error=odd_error)
        found = boundaries(t, v, UI, grid_start() + even_error, *window)
        assert found.mismatch == pytest.approx(mismatch, abs=1e-14)
        assert abs(found.rise_late) < 0.1e-12


def test_data_rise_late_is_not_even_odd():
    t, v = data_wave(rise_shift=4e-12)
    found = boundaries(t, v, UI, grid_start() + 4e-12, 300e-12 + 20 * UI, 300e-12 + 274 * UI)
    assert found.rise_late == pytest.approx(4e-12, abs=1e-14)
    assert abs(found.mismatch) < 0.1e-12
    flipped = boundaries(t, -v, UI, grid_start(), 300e-12 + 20 * UI, 300e-12 + 274 * UI)
    assert flipped.rise_late == pytest.approx(-4e-12, abs=1e-14)


def test_data_parity_from_the_grid():
    # a grid started one UI late swaps even and odd
    t, v = data_wave(even_error=-2e-12, odd_error=3e-12)
    found = boundaries(t, v, UI, grid_start() + UI, 300e-12 + 20 * UI, 300e-12 + 270 * UI)
    assert found.mismatch == pytest.approx(-10e-12, abs=1e-14)


def test_data_bad_input():
    t, v = data_wave()
    with pytest.raises(EvenOddError, match="off the bit grid"):
        boundaries(t, v, UI, grid_start() + UI / 2, 300e-12 + 20 * UI, 300e-12 + 270 * UI)
    with pytest.raises(EvenOddError, match="need 8 crossings"):
        boundaries(t, v, UI, grid_start(), 300e-12 + 20 * UI, 300e-12 + 30 * UI)
    with pytest.raises(EvenOddError, match="no samples"):
        boundaries(t, v, UI, grid_start(), 1e-6, 2e-6)
    with pytest.raises(EvenOddError, match="UI"):
        boundaries(t, v, -UI, grid_start(), 0, 1e-8)
    broken = v.copy()
    broken[100] = np.inf
    with pytest.raises(EvenOddError, match="NaN"):
        boundaries(t, broken, UI, grid_start(), 0, 1e-8)


# Fitted even/odd mismatch

from tools.evenodd import fitted  # noqa: E402


@pytest.mark.parametrize("even_error, odd_error, mismatch", [(-1e-12, 1.5e-12, 5e-12), (1.5e-12, -1e-12, -5e-12)])
def test_fit_takes_out_lone_bits(even_error, odd_error, mismatch):
    t, v = data_wave(even_error=even_error, odd_error=odd_error, rise_shift=1e-12, into_lone=2e-12,
                     out_of_lone=-3e-12)
    window = (300e-12 + 20 * UI, 300e-12 + 147 * UI)
    found = fitted(t, v, UI, grid_start() + even_error, *window)
    assert found.mismatch == pytest.approx(mismatch, abs=0.02e-12)
    assert found.rise_late == pytest.approx(1e-12, abs=0.02e-12)
    assert found.into_lone == pytest.approx(2e-12, abs=0.02e-12)
    assert found.out_of_lone == pytest.approx(-3e-12, abs=0.02e-12)
    assert found.residual < 0.02e-12
    # over one period the plain means take in the lone bits' edges
    plain = boundaries(t, v, UI, grid_start() + even_error, *window)
    assert abs(plain.mismatch - mismatch) > 0.2e-12


def test_fit_needs_data():
    t, v = bit_wave([1, 0] * 80)
    with pytest.raises(EvenOddError, match="can't separate"):
        fitted(t, v, UI, 300e-12, 300e-12 + 10 * UI, 300e-12 + 150 * UI)
    t, v = data_wave()
    with pytest.raises(EvenOddError, match="off the bit grid"):
        fitted(t, v, UI, grid_start() + UI / 2, 300e-12 + 20 * UI, 300e-12 + 147 * UI)
    with pytest.raises(EvenOddError, match="no samples"):
        fitted(t, v, UI, grid_start(), 1e-6, 2e-6)
