import numpy as np
import pytest

from tools.eye import EyeError, eye

UI = 100e-12
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
PAD = 2

# bit shape over the UI: a 0.1 UI gap at each end, then a top that slopes from 1 to 0.5
SHAPE = [(0, 0), (0.1, 0), (0.25, 1), (0.75, 0.5), (0.9, 0), (1, 0)]


def pulse_train(weak_one, weak_zero, mirror=False):
    """Bits of +-0.4 V on SHAPE, with the 3rd one and the 2nd zero weaker.

    The opening is (weak_one - weak_zero) * SHAPE, so the eye is 0.8 UI wide and peaks at
    0.25 UI (0.75 UI when mirrored)."""
    shape = [(1 - phase, value) for phase, value in reversed(SHAPE)] if mirror else SHAPE
    amplitudes = np.where(np.array(BITS) == 1, 0.4, -0.4)
    amplitudes[[i for i, bit in enumerate(BITS) if bit][2]] = weak_one
    amplitudes[[i for i, bit in enumerate(BITS) if not bit][1]] = weak_zero
    amplitudes = np.concatenate(([0.4] * PAD, amplitudes, [-0.4] * PAD))

    corners = [((slot + phase) * UI, amplitude * value)
               for slot, amplitude in enumerate(amplitudes) for phase, value in shape]
    times, values = np.array(sorted(set(corners))).T
    steps = np.random.default_rng(3).uniform(0, times[-1], 2000)
    t = np.unique(np.concatenate((times, steps)))
    return t, np.interp(t, times, values)


@pytest.mark.parametrize("weak_one, weak_zero, mirror, peak", [
    (0.3, -0.35, False, 0.25),
    (0.38, -0.25, True, 0.75),
])
@pytest.mark.parametrize("shift", [0.0, 0.6])
def test_known_eye(weak_one, weak_zero, mirror, peak, shift):
    t, v = pulse_train(weak_one, weak_zero, mirror)
    result = eye(t, v, UI, (PAD - shift) * UI, BITS)
    assert result.height == pytest.approx(weak_one - weak_zero, rel=1e-6)
    assert result.width_ui == pytest.approx(0.8, abs=2e-3)
    assert result.phase_ui == pytest.approx((peak + shift) % 1, abs=1e-6)


def test_closed_eye():
    t, v = pulse_train(0.3, -0.35)
    result = eye(t, v, UI, PAD * UI, [1 - bit for bit in BITS])
    assert result.height <= 0 and result.width_ui == 0


def test_bad_input():
    t, v = pulse_train(0.3, -0.35)
    with pytest.raises(EyeError, match="positive"):
        eye(t, v, 0.0, PAD * UI, BITS)
    with pytest.raises(EyeError, match="positive"):
        eye(t, v, -UI, PAD * UI, BITS)
    with pytest.raises(EyeError, match="run past"):
        eye(t, v, UI, PAD * UI, BITS + [1] * 3)
    with pytest.raises(EyeError, match="run past"):
        eye(t, v, UI, -UI, BITS)
    with pytest.raises(EyeError, match="0 and 1"):
        eye(t, v, UI, PAD * UI, BITS[:-1] + [2])
    with pytest.raises(EyeError, match="both"):
        eye(t, v, UI, PAD * UI, [1] * len(BITS))
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(EyeError, match="NaN"):
        eye(t, broken, UI, PAD * UI, BITS)
