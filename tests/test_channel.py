import re

import numpy as np
import pytest

from channel import ladder, pulse

UI = 100e-12
CORNER = 3e9
TAU = 1 / (2 * np.pi * CORNER)
KNOTS = ([0, 100e-12, 150e-12, 200e-12, 250e-12], [0, 0, 1, 1, 0])


def trapezoid(t):
    return np.interp(t, *KNOTS)


def rc_response(t):
    """Exact single-pole response to the trapezoid, segment by segment."""
    times, levels = KNOTS
    times = list(times) + [t[-1] + 1]
    levels = list(levels) + [0]
    out = np.zeros_like(t)
    start_value = 0.0
    for k in range(len(times) - 1):
        t0, t1 = times[k], times[k + 1]
        slope = (levels[k + 1] - levels[k]) / (t1 - t0)
        a = levels[k]
        inside = (t >= t0) & (t < t1)
        elapsed = t[inside] - t0
        out[inside] = a + slope * (elapsed - TAU) + (start_value - a + slope * TAU) * np.exp(-elapsed / TAU)
        span = t1 - t0
        start_value = a + slope * (span - TAU) + (start_value - a + slope * TAU) * np.exp(-span / TAU)
    return out


@pytest.fixture
def rc():
    freq = np.arange(0, 200e9 + 1, 50e6)
    transfer = 1 / (1 + 1j * freq / CORNER)
    time = np.arange(0, 2e-9, 0.5e-12)
    return freq, transfer, time, trapezoid(time), rc_response(time)


def test_rc_both_ways_agree(rc):
    result = pulse.compare(*rc)
    assert result.error_pct < 0.5
    assert result.predicted.max() == pytest.approx(rc[4].max(), rel=0.005)


def test_scaled_response_is_caught(rc):
    freq, transfer, time, stimulus, response = rc
    assert pulse.compare(freq, transfer, time, stimulus, 2 * response).error_pct > 90


def test_late_response_is_caught(rc):
    freq, transfer, time, stimulus, response = rc
    late = np.interp(time - UI, time, response, left=0)
    assert pulse.compare(freq, transfer, time, stimulus, late).error_pct > 50


def test_worst_sample_either_sign(rc):
    freq, transfer, time, stimulus, response = rc
    peak = response.max()
    first = np.abs(time - 400e-12) < 5e-12
    second = np.abs(time - 800e-12) < 5e-12
    for up, down in ((first, second), (second, first)):
        bent = response + peak * (0.03 * up - 0.06 * down)
        assert pulse.compare(freq, transfer, time, stimulus, bent).error_pct == pytest.approx(6, abs=0.5)
        bent = response + peak * (0.06 * up - 0.03 * down)
        assert pulse.compare(freq, transfer, time, stimulus, bent).error_pct == pytest.approx(6, abs=0.5)


def test_missing_input_raises(rc):
    freq, transfer, time, stimulus, response = rc
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time, stimulus, None)
    with pytest.raises(ValueError):
        pulse.compare([], [], time, stimulus, response)
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer[:-1], time, stimulus, response)
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time, stimulus, response[:-10])


def test_garbled_input_raises(rc):
    freq, transfer, time, stimulus, response = rc
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time, stimulus, broken)
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time[::-1], stimulus, response)
    with pytest.raises(ValueError):
        pulse.compare(freq + 1e6, transfer, time, stimulus, response)
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time, np.where(time > 1e-9, 1.0, stimulus), response)
    with pytest.raises(ValueError):
        pulse.compare(freq, transfer, time, ["a"] * len(time), response)


def test_short_sweep_raises(rc):
    freq, transfer, time, stimulus, response = rc
    short = freq <= 5e9
    with pytest.raises(ValueError, match="sweep ends"):
        pulse.compare(freq[short], transfer[short], time, stimulus, response)


def test_coarse_step_raises(rc):
    freq, transfer, time, stimulus, response = rc
    coarse = slice(None, None, 20)
    late = transfer * np.exp(-2j * np.pi * freq * 0.4e-9)
    with pytest.raises(ValueError, match="too coarse"):
        pulse.compare(freq[coarse], late[coarse], time, stimulus, response)


def tokens(text):
    found = []
    for token in re.split(r"[\s{}*/=()]+", text):
        try:
            found.append(float(token))
        except ValueError:
            found.append(token)
    return found


def test_ladder_meets_loss_and_matches_netlist():
    fitted = ladder.fit()
    for freq, loss in ladder.TARGETS:
        assert ladder.loss_db(fitted, freq) == pytest.approx(loss, abs=1e-3)

    # the committed netlist must be the one the fit writes, to the printed precision
    committed = tokens((ladder.HERE / "channel.sp").read_text())
    written = tokens(ladder.netlist(fitted))
    assert len(committed) == len(written)
    for old, new in zip(committed, written):
        assert old == (pytest.approx(new, rel=1e-4) if isinstance(new, float) else new)
