import numpy as np
import pytest

from benches import driver


def test_no_corner_table():
    # the corners come from the signoff header alone
    assert not hasattr(driver, "CORNERS")


def test_detector_in_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver dp dn\n.ends driver\n")
    assert not driver.carries_detector(netlist)
    netlist.write_text(".SUBCKT driver dp dn\n.ends\n  .subckt duty_detector padp padn wclk\n.ends\n")
    assert driver.carries_detector(netlist)
    netlist.write_text("* .subckt duty_detector_unit a b\n.subckt duty_detector_unit a b\n.ends\n")
    assert not driver.carries_detector(netlist)


def test_detector_required(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver dp dn\n.ends driver\n")
    with pytest.raises(driver.BenchError, match="duty_detector"):
        driver.with_detector(netlist)
    netlist.write_text(".subckt driver dp dn\n.ends driver\n.subckt duty_detector padp padn\n.ends\n")
    assert driver.with_detector(netlist) is True


@pytest.mark.parametrize("code", ["0101", "010111", "01021", ""])
def test_bad_codes(code):
    with pytest.raises(driver.BenchError, match="5 bits"):
        driver.checked(code)


def test_deck_carries_detector_and_pseudo_transient(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duty_detector padp padn\n.ends\n")
    text, names = driver.deck("header.spice", netlist, "01011", 100e-12, driver.PATTERN, "out.data",
                              detector=True)
    assert "xdetector padp padn wclk ib_det up vcc vdd 0 duty_detector" in text
    assert "sg13g2_stdcell.spice" in text
    assert "optran 0 0 0" in text and ".nodeset v(ib)=" in text
    assert "ven2 en2 0 {0}" in text and "ven0 en0 0 {vdd}" in text

    # cells that signoff already wrote are not included twice
    netlist.write_text(".subckt duty_detector padp padn\n.ends\n.subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    text, _ = driver.deck("header.spice", netlist, "01011", 100e-12, driver.PATTERN, "out.data", detector=True)
    assert "sg13g2_stdcell.spice" not in text
    text, _ = driver.deck("header.spice", netlist, "01011", 100e-12, driver.PATTERN, "out.data",
                          detector=False)
    assert "duty_detector" not in text


def test_front_end_streams():
    # at 10 Gb/s the even bits go to E and the odd bits to O, at 5 Gb/s every bit goes to both
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    lines, stop = driver.front_end(100e-12, bits)
    assert stop == pytest.approx((driver.FRONT_PREAMBLE + len(bits) // 2 + driver.FRONT_SPARE) * 200e-12)
    levels = {}
    for line in lines:
        if line.split()[0] in ("vep", "vop"):
            values = [float(value) for value in line[line.index("(") + 1:-1].split()[1::2]]
            levels[line.split()[0]] = [value for index, value in enumerate(values)
                                       if index == 0 or value != values[index - 1]]
    assert levels["vep"] == [0.0, -0.3, 0.0, -0.3]
    assert levels["vop"] == [-0.3, 0.0, -0.3, 0.0]
    lines, stop = driver.front_end(200e-12, bits)
    assert stop == pytest.approx((driver.FRONT_PREAMBLE + len(bits) + driver.FRONT_SPARE) * 200e-12)


def test_nan_in_log_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver dp dn\n.ends driver\n")
    log = "Note: Transient op started\nThe temperature limiting function received NaN.\n"
    monkeypatch.setattr(driver.spice, "run", lambda text, folder, name: log)
    with pytest.raises(driver.BenchError, match="received NaN"):
        driver.simulate("header.spice", netlist, "01011", 100e-12, driver.PATTERN, tmp_path, "run",
                        [100e-12])


@pytest.mark.parametrize("delay", [40e-12, 123e-12, 350e-12])
def test_latency(delay):
    # the pad follows the pattern DELAY after each source transition, with 30 ps ramps
    ui, lead = 100e-12, driver.FRONT_START
    t = np.arange(0, lead + (len(driver.PATTERN) + 6) * ui, 1e-12)
    level = np.array([2 * driver.PATTERN[min(max(int(np.floor((time - lead - delay) / ui)), 0),
                                             len(driver.PATTERN) - 1)] - 1 for time in t], dtype=float)
    pad = np.convolve(level, np.ones(30) / 30, mode="same")
    assert driver.latency(t, pad, ui, driver.PATTERN, lead) == pytest.approx(delay, abs=2e-12)
    with pytest.raises(driver.BenchError, match="too few"):
        driver.latency(t, np.full_like(t, 0.1), ui, driver.PATTERN, lead)
