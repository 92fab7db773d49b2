import math

import numpy as np
import pytest

from benches import lanedeck


def waveform(clock, times):
    shape = lanedeck.clock_shape(clock)
    return np.array([eval(shape, {"tanh": math.tanh, "sin": math.sin, "time": t}) for t in times])


def crossings(times, values, level, rising):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for n in index:
        if bool(above[n + 1]) != rising:
            continue
        t0, t1, v0, v1 = times[n], times[n + 1], values[n], values[n + 1]
        found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("name", ["hclk", "c625", "c5g"])
def test_clock_keeps_its_edge_and_crossing(name):
    clock = next(c for c in lanedeck.CLOCKS if c.name == name)
    period = clock.divide / lanedeck.F5G
    times = np.arange(0, 2 * period, 0.05e-12)
    values = waveform(clock, times)

    rise_20 = crossings(times, values, -0.6, True)[0]
    rise_80 = crossings(times, values, 0.6, True)[0]
    assert rise_80 - rise_20 == pytest.approx(clock.edge_2080, rel=0.01)

    middle = crossings(times, values, 0.0, True)[0]
    assert middle == pytest.approx(clock.delay + clock.edge_2080 / 0.6 / 2, abs=0.1e-12)
    falls = crossings(times, values, 0.0, False)
    assert falls[0] - middle == pytest.approx(clock.high * period, abs=0.1e-12) or \
        middle - falls[0] == pytest.approx((1 - clock.high) * period, abs=0.1e-12)
    assert values.max() == pytest.approx(1.0, abs=1e-6) and values.min() == pytest.approx(-1.0, abs=1e-6)


def test_c5g_is_the_45_55_clock():
    clock = next(c for c in lanedeck.CLOCKS if c.name == "c5g")
    assert clock.high == 0.45
    times = np.arange(0, 400e-12, 0.05e-12)
    values = waveform(clock, times)
    rises, falls = crossings(times, values, 0.0, True), crossings(times, values, 0.0, False)
    high = [fall - rise for rise, fall in zip(rises, [f for f in falls if f > rises[0]])]
    assert high[0] == pytest.approx(90e-12, abs=0.1e-12)


def test_high_share_out_of_range_is_refused():
    with pytest.raises(ValueError):
        lanedeck.clock_shape(lanedeck.Clock("odd", 1, "cml", 25e-12, 0.0, high=0.1))


def test_edge_gain_tracks_the_edge():
    assert lanedeck.edge_gain(35e-12, 5e9) < lanedeck.edge_gain(25e-12, 5e9)
    slow = lanedeck.Clock("slow", 1, "cml", 35e-12, 0.0)
    times = np.arange(0, 200e-12, 0.05e-12)
    values = waveform(slow, times)
    edge = crossings(times, values, 0.6, True)[0] - crossings(times, values, -0.6, True)[0]
    assert edge == pytest.approx(35e-12, rel=0.01)


def test_edge_slower_than_a_sine_is_refused():
    with pytest.raises(ValueError):
        lanedeck.edge_gain(50e-12, 5e9)


def test_compared_bits_and_stop():
    lane = lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5)
    last_sample = lane.stop - 2 * lanedeck.UI
    assert int((last_sample - lane.first_compared) / lanedeck.UI) == 127
    assert lane.first_compared == pytest.approx(lane.first_bit_estimate + lane.skip_bits * lanedeck.UI)
    assert lane.skip_bits > 6
    assert lane.bits_simulated == round(lane.stop / lanedeck.UI)


def test_deck_has_one_clock_gate_for_eight_serialisers(tmp_path):
    lane = lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5)
    deck = lane.deck(tmp_path / "header.sp", tmp_path / "cells.sp")
    lines = deck.splitlines()
    gates = [line for line in lines if line.endswith(" cmos_clock_gate")]
    serialisers = [line for line in lines if line.endswith(" cmos_mux4")]
    assert len(gates) == 1
    assert len(serialisers) == 8
    assert all(" gh ghb gc gcb lane" in line for line in serialisers)
    assert not any(line.lower().startswith("v") and "pulse(" in line.lower() for line in lines)
    assert "set xtrtol=3" in lines


def test_5g_lane_counts_its_own_bits_and_starts_a_word_later(tmp_path):
    fast = lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5)
    slow = lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5, rate="5G")
    assert slow.ui == pytest.approx(2 * fast.ui)
    assert slow.first_bit_estimate - fast.first_bit_estimate == pytest.approx(32 / lanedeck.F5G)
    assert slow.skip_bits * slow.ui == pytest.approx(fast.skip_bits * fast.ui)
    last_sample = slow.stop - 2 * slow.ui
    assert int((last_sample - slow.first_compared) / slow.ui) == 127
    assert '"+rate=1"' in slow.deck(tmp_path / "header.sp", tmp_path / "cells.sp")
    assert "+rate" not in fast.deck(tmp_path / "header.sp", tmp_path / "cells.sp")


def test_unknown_rate_is_refused():
    with pytest.raises(ValueError, match="rate"):
        lanedeck.Lane(bits=127, vdd=1.2, vcc=2.5, rate="8G")
