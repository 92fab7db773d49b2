import math
from pathlib import Path

import numpy as np
import pytest

from benches import modelflow, wake

UI = wake.UI
CASES = Path(__file__).parent / "cases"


def approach(times, final, start, tau, above=False):
    """A swing that leaves 0 at START and closes on FINAL with time constant TAU, from below or
    from above."""
    rise = 1 - np.exp(-np.clip(times - start, 0, None) / tau)
    if above:
        return np.where(times < start, 0.0, final * (2 - rise))
    return final * rise


def pattern(times, envelope, delay=37e-12):
    """Clock pattern 1010 at the pads, crossing at DELAY and every UI after, ENVELOPE(t) peak to
    peak at the middle of each bit."""
    return envelope / 2 * np.tanh(5 * np.sin(np.pi * (times - delay) / UI)) / np.tanh(5)


# settling from a swing sequence

@pytest.mark.parametrize("above", [False, True])
def test_settling_known_time(above):
    times = np.arange(0, 300e-9, UI) + UI / 2
    swings = approach(times, 0.8, 5e-9, 10e-9, above)
    found = wake.settling(times, swings)
    # within 10% once exp(-t / tau) < 0.1
    expected = 5e-9 + 10e-9 * math.log(10)
    assert found.time == pytest.approx(expected, abs=UI)
    assert found.final == pytest.approx(0.8, rel=1e-3)
    assert abs(found.drift) < 1e-3


def test_settling_catches_doubled_time_constant():
    times = np.arange(0, 300e-9, UI) + UI / 2
    slow = wake.settling(times, approach(times, 0.8, 5e-9, 20e-9))
    assert slow.time == pytest.approx(5e-9 + 20e-9 * math.log(10), abs=UI)


def test_settling_first_bit_and_band_edge():
    times = np.arange(0, 40e-9, UI)
    swings = np.where(times < 10e-9, 0.0, 0.8)
    swings[150] = 0.71
    found = wake.settling(times, swings)
    assert found.first_bit == pytest.approx(10e-9, abs=1e-15)
    assert found.time == pytest.approx(15.1e-9, abs=1e-15)
    swings[150] = 0.73
    assert wake.settling(times, swings).time == pytest.approx(10e-9, abs=1e-15)


@pytest.mark.parametrize("swings, message", [
    (np.full(200, np.nan), "NaN"),
    (np.zeros(200), "final swing"),
    (np.full(100, 0.8), "fewer than twice"),
    (np.tile([0.0, 0.8], 100), "final 64 bits"),
])
def test_settling_refuses_bad_input(swings, message):
    times = np.arange(len(swings)) * UI
    with pytest.raises(wake.BenchError, match=message):
        wake.settling(times, swings)


def test_settling_refuses_mismatched_lengths():
    with pytest.raises(wake.BenchError, match="shape"):
        wake.settling(np.arange(200) * UI, np.ones(199))


def test_settling_of_a_recorded_run():
    times, pads = np.loadtxt(CASES / "wake_pads_ss.txt", unpack=True)
    found = wake.settling(times[1:], np.abs(np.diff(pads)))
    assert (found.time - wake.timeline().registered) * 1e9 == pytest.approx(34.02, abs=0.01)
    assert found.final == pytest.approx(0.8229, abs=1e-4)
    assert (found.first_bit - wake.timeline().registered) * 1e9 == pytest.approx(21.52, abs=0.01)
    # cut at 22 ns the run has not settled before its final bits
    cut = times < 22e-9
    with pytest.raises(wake.BenchError, match="final 64 bits"):
        wake.settling(times[cut][1:], np.abs(np.diff(pads[cut])))


# the pads' waveform

def test_swing_settling_from_waveform():
    t = np.arange(0, 60e-9, 1e-12)
    envelope = approach(t, 0.8, 6e-9, 5e-9)
    found = wake.swing_settling(t, pattern(t, envelope), 0.0)
    assert found.final == pytest.approx(0.8, rel=0.01)
    # the swing of bit n spans bits n - 1 and n, so it settles up to a UI after the envelope
    assert 6e-9 + 5e-9 * math.log(10) - UI / 2 <= found.time <= 6e-9 + 5e-9 * math.log(10) + 1.5 * UI


def test_swing_settling_refuses_other_patterns():
    t = np.arange(0, 40e-9, 1e-12)
    # 1100 at the pads gives every other bit no swing
    doubled = np.sign(np.sin(np.pi * (t - 37e-12) / (2 * UI))) * 0.4
    with pytest.raises(wake.BenchError):
        wake.swing_settling(t, doubled, 0.0)
    with pytest.raises(wake.BenchError, match="crossings"):
        wake.swing_settling(t, np.full(len(t), -0.4), 0.0)
    with pytest.raises(wake.BenchError):
        wake.swing_settling(t, pattern(t, np.full(len(t), np.nan)), 0.0)


def test_bit_phase():
    t = np.arange(0, 20e-9, 1e-12)
    assert wake.bit_phase(t, pattern(t, 0.8, delay=37e-12), 10e-9, 20e-9) == pytest.approx(37e-12, abs=1e-12)
    assert wake.bit_phase(t, pattern(t, 0.8, delay=98e-12), 10e-9, 20e-9) == pytest.approx(98e-12, abs=1e-12)


def test_per_bit_means():
    t = np.linspace(0, 10e-9, 10001)
    middles, means = wake.per_bit_means(t, 1e-3 + 1e-3 * (t > 5e-9), 0.0)
    assert len(means) == 99
    assert middles[0] == pytest.approx(UI / 2)
    assert means[10] == pytest.approx(1e-3) and means[60] == pytest.approx(2e-3)


# idle check and power

def test_idle_check():
    running = {"driver_vcc": 27e-3, "driver_vdd": 5e-10, "mux2_vcc": 4.2e-3}
    assert wake.idle_check({"driver_vcc": 260e-6, "driver_vdd": 5e-10, "mux2_vcc": 1e-7}, running) == []
    failures = wake.idle_check({"driver_vcc": 308e-6, "driver_vdd": 5e-10, "mux2_vcc": 1e-7}, running)
    assert failures == [("driver_vcc", 308e-6, pytest.approx(270e-6))]
    # a leakage rail is held to the floor, not to 1% of its leakage
    assert wake.idle_check({"driver_vcc": 1e-6, "driver_vdd": 0.9e-6, "mux2_vcc": 1e-7}, running) == []
    assert wake.idle_check({"driver_vcc": 1e-6, "driver_vdd": 1.1e-6, "mux2_vcc": 1e-7}, running)[0][0] == "driver_vdd"
    # idle and running swapped
    assert len(wake.idle_check({"driver_vcc": 27e-3, "mux2_vcc": 4.2e-3, "driver_vdd": 0},
                               {"driver_vcc": 260e-6, "mux2_vcc": 1e-7, "driver_vdd": 0})) == 2


@pytest.mark.parametrize("idle, running", [
    ({"driver_vcc": 1e-6}, {"driver_vcc": 27e-3, "mux2_vcc": 4e-3}),
    ({}, {}),
    ({"driver_vcc": float("nan")}, {"driver_vcc": 27e-3}),
])
def test_idle_check_refuses_bad_input(idle, running):
    with pytest.raises(wake.BenchError):
        wake.idle_check(idle, running)


def test_idle_power():
    setup = wake.gated(1.2, 2.5, 0)
    idle = {f"{block}_{rail}": 0.0 for block, rail, _ in setup.supplies}
    idle["bias_vdd"] = 2e-3
    idle["driver_vcc"] = 1e-3
    assert wake.idle_power(idle, setup) == pytest.approx(2e-3 * 1.2 + 1e-3 * 2.5)
    del idle["detector_vcc"]
    with pytest.raises(KeyError):
        wake.idle_power(idle, setup)


# release timeline and deck

def test_release_timeline():
    times = wake.timeline()
    assert times.registered == pytest.approx(times.release_edge - 6.4e-9)
    assert times.tails == pytest.approx(times.release_edge + 190e-12)
    # hclk takes bit 0 3.2 ns after the sending edge and sends it 1.6 ns later, and c625 takes it
    # on its next rising edge (1.12 ns into each 1.6 ns period) and sends it 0.8 ns later
    send = times.release_edge + 6.4e-9
    assert times.lanes - send == pytest.approx(6.67e-9 + wake.MUX4_OUT, abs=1e-13)
    # the CML stages need about 1.9 ns more to bring bit 0 to cml_mux2's selector
    remaining = modelflow.pipeline_delay() - (times.lanes - send)
    assert 1.5e-9 < remaining < 2.4e-9


def test_pattern_lanes():
    assert wake.PATTERN_LANES == [0, 2, 4, 6]


def test_deck_stays_outside_the_driver(tmp_path):
    setup = wake.gated(1.14, 2.375, 36)
    text = wake.deck(setup, "header.spice", "cells.spice", stop=60e-9)
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert "xdriver" in instances and "xchannel" in instances and "xreceiver" in instances
    assert not [name for name in instances if name.startswith(("xlogic", "xmux4cmos", "xclockgate"))]
    assert sum(name.startswith("xshift") for name in instances) == 8
    assert "xdriver." not in text.lower()
    assert "d_cosim" not in text
    assert "v_mux4cmos" not in text
    idle = wake.deck(setup, "header.spice", "cells.spice")
    assert "pwl" not in idle and "alter vtail_en_drv dc=0" in idle


def test_duty_code(monkeypatch):
    monkeypatch.delenv("WAKE_DUTY", raising=False)
    assert wake.duty_code("ss", -20.0) == 48
    assert wake.duty_code("ss", 70.0) == 42
    assert wake.duty_code("tt", -20.0) == 46
    with pytest.raises(wake.BenchError, match="WAKE_DUTY"):
        wake.duty_code("sf", 27.0)
    monkeypatch.setenv("WAKE_DUTY", "70")
    with pytest.raises(wake.BenchError, match="outside"):
        wake.duty_code("tt", 27.0)
