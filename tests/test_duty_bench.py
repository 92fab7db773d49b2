import re

import numpy as np
import pytest

from benches import driverdeck, duty


def pwl_points(line):
    pairs = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [float(value.rstrip("p")) * 1e-12 for value in pairs[0::2]]
    return np.array(times), np.array([float(value) for value in pairs[1::2]])


def test_clock_source():
    lines = driverdeck.clock_source(periods=4)
    times, positive = pwl_points(lines[0])
    _, negative = pwl_points(lines[2])

    # whole picoseconds, both sides at the crossing at time 0, 600 mVppd under vcc
    assert np.all(np.abs(times * 1e12 - np.round(times * 1e12)) < 1e-9)
    assert positive[0] == negative[0] == pytest.approx(-0.15)
    assert positive.max() == pytest.approx(0) and positive.min() == pytest.approx(-0.3)

    # crossings of the difference: high for 90 ps of every 200 ps
    t = np.arange(0, times[-1], 0.25e-12)
    difference = np.interp(t, times, positive) - np.interp(t, times, negative)
    sign = difference > 1e-9
    edges = t[1:][sign[1:] != sign[:-1]]
    highs = edges[1::2] - edges[0::2][:len(edges[1::2])]
    assert highs == pytest.approx(driverdeck.HIGH_TIME, abs=0.5e-12)
    assert np.diff(edges[0::2]) == pytest.approx(driverdeck.PERIOD, abs=0.5e-12)


@pytest.mark.parametrize("code, bits", [(0, "0000000"), (1, "1000000"), (-1, "1111111"),
                                        (21, "1010100"), (-64, "0000001"), (63, "1111110")])
def test_duty_pins(code, bits):
    lines = driverdeck.duty_pins(code)
    assert len(lines) == 7
    for bit, line in enumerate(lines):
        assert line.startswith(f"vduty{bit} duty{bit} 0 ")
        assert line.endswith("{vdd}" if bits[bit] == "1" else "{0}")


@pytest.mark.parametrize("code", [64, -65])
def test_duty_pins_range(code):
    with pytest.raises(driverdeck.BenchError, match="outside"):
        driverdeck.duty_pins(code)


def test_edge_pins():
    lines = driverdeck.edge_pins("01011")
    assert lines[0].endswith("{vdd}") and lines[2].endswith("{0}") and lines[4].endswith("{0}")


def test_static_pattern():
    # even input high and odd input low, so a positive pad is the even bit
    levels = {line.split()[0]: float(line.split()[-1]) for line in duty.static_data() if line.startswith("v")}
    assert levels == {"vep": 0, "ven": -0.3, "vop": -0.3, "von": 0}


def test_nan_in_log_fails(tmp_path, monkeypatch):
    log = "The temperature limiting function received NaN.\n"
    monkeypatch.setattr(duty.spice, "run", lambda text, folder, name: log)
    with pytest.raises(driverdeck.BenchError, match="received NaN"):
        duty.mismatches("header.spice", tmp_path / "cells.spice", tmp_path, [0, 21], "01011", False, 1.14)


def test_schedule():
    windows = duty.schedule([0, 21, -5])
    assert [code for code, _, _ in windows] == [0, 21, -5]
    assert windows[0][1] == pytest.approx(duty.SETTLE)
    for code, start, stop in windows:
        assert stop - start == pytest.approx(duty.WINDOW)
    for before, after in zip(windows, windows[1:]):
        assert after[1] - before[2] == pytest.approx(duty.STEP_SETTLE)
    with pytest.raises(driverdeck.BenchError, match="outside"):
        duty.schedule([0, 70])


def test_duty_steps():
    # code 0 from the operating point, then 21 (0010101) and -5 (1111011), bit 0 first
    lines = duty.duty_steps([0, 21, -5], 1.2)
    windows = duty.schedule([0, 21, -5])
    expected = {0: [0, 1, 1], 1: [0, 0, 1], 2: [0, 1, 0], 3: [0, 0, 1], 4: [0, 1, 1], 5: [0, 0, 1], 6: [0, 0, 1]}
    for bit, line in enumerate(lines):
        times, levels = pwl_points(line)
        assert line.startswith(f"vduty{bit} duty{bit} 0 pwl(")
        for (code, start, stop), want in zip(windows, expected[bit]):
            assert np.interp(start, times, levels) == pytest.approx(1.2 * want)
            assert np.interp(stop - 1e-12, times, levels) == pytest.approx(1.2 * want)
