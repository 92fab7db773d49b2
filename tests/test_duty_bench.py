import re
from pathlib import Path

import numpy as np
import pytest

from benches import driverdeck, duty

DIVIDER_VARIABLES = [("time", "time"), ("v(anode)", "voltage"), ("v(supply)", "voltage"), ("v(tap)", "voltage"),
                     ("i(vsupply)", "current"), ("v(xdivider.inner)", "voltage")]


def divider_raw(points=6):
    """An ASCII raw file in ngspice's layout for a 3 V supply into 1k, 1k (subcircuit divider, node
    inner between them) and 2k, with a diode through 10k, the supply rising to 6 V over the first
    1 ns. The divider's nodes scale with the supply, and the diode's anode moves a little."""
    lines = ["Title: * three-resistor divider from 3 v, the supply stepping to 6 v after time 0",
             "Date: Mon Dec 21 19:19:20  2026", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(DIVIDER_VARIABLES)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(DIVIDER_VARIABLES)]
    lines.append("Values:")
    for point in range(points):
        time = point * 0.2e-9
        supply = 3.0 + 3.0 * point / (points - 1)
        values = [time, 0.6413472132659220 + 0.01 * point, supply, supply / 3, -supply / 2427.5, supply * 2 / 3]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.fixture
def divider(tmp_path):
    path = tmp_path / "divider.raw"
    path.write_text(divider_raw())
    return path


def header_at(folder, temperature):
    path = Path(folder) / "header.spice"
    path.write_text(f"* ss temp={temperature}\n.lib models.lib hbt_wcs\n.temp {temperature}\n.param vcc=2.375\n")
    return path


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


@pytest.mark.parametrize("temperature", [-20, 105])
def test_nan_in_log_fails(tmp_path, monkeypatch, temperature):
    log = "The temperature limiting function received NaN.\n"
    monkeypatch.setattr(duty.spice, "run", lambda text, folder, name: log)
    with pytest.raises(driverdeck.BenchError, match="received NaN"):
        duty.mismatch(header_at(tmp_path, temperature), tmp_path / "cells.spice", tmp_path, 21, "01011", False)


def test_deck_holds_its_code_with_the_clock_centred():
    text = duty.deck("header.spice", "cells.spice", 40, "01011", False)
    lines = text.splitlines()
    # 40 is 0101000, bit 0 first, held from the operating point on
    for bit, level in enumerate("0001010"):
        assert f"vduty{bit} duty{bit} 0 {{{'vdd' if level == '1' else 0}}}" in lines
    assert not any(line.startswith("vduty") and "pwl" in line for line in lines)
    # the lane's c5g with the centring offset added, and the lane's bias block
    assert any(line.startswith("bc5gp c5gp_src vcc v=") and "v(c5g_centre)/2" in line for line in lines)
    assert any(line.startswith("bc5gn c5gn_src vcc v=") and "-v(c5g_centre)/2" in line for line in lines)
    assert any(line.startswith("bc5g_centre c5g_centre 0 i=") and "v(ckp)-v(ckn)" in line for line in lines)
    assert any(line.startswith("xbias iref bias_ok ") for line in lines)
    assert not any(line.startswith("iib_") for line in lines)
    assert f"tran 2p {round((duty.SETTLE + 2 * duty.HALF) * 1e12)}p 0 2p" in lines


def test_deck_of_the_earlier_bench_form():
    lines = duty.deck("header.spice", "cells.spice", 40, "01011", False, clock="ramps", references="ideal").splitlines()
    assert any(line.startswith("bc5gp_centre c5gp_source ") for line in lines)
    assert "iib_ckbuf vdd ib_ckbuf 100u" in lines and not any(line.startswith("xbias ") for line in lines)
    with pytest.raises(driverdeck.BenchError):
        duty.deck("header.spice", "cells.spice", 40, "01011", False, clock="nokind")


def pattern(first_even, second_even, step=0.5e-12, swing=0.8):
    """1010 at the pad with even UIs of FIRST_EVEN in the first half of the read and SECOND_EVEN
    in the second, over a 200 ps period, with 4.5 ps edges."""
    t = np.arange(0, duty.SETTLE + 2 * duty.HALF + 50e-12, step)
    even = np.where(t < duty.SETTLE + duty.HALF, first_even, second_even)
    pad = np.where(np.mod(t - 30.125e-12, 200e-12) < even, swing / 2, -swing / 2)
    return t, np.convolve(pad, np.ones(9) / 9, mode="same")


@pytest.mark.parametrize("first, second", [(110e-12, 109e-12), (96e-12, 96.5e-12)])
def test_halves_of_known_pattern(first, second):
    read = duty.halves(*pattern(first, second))
    assert read.first == pytest.approx(2 * first - 200e-12, abs=0.05e-12)
    assert read.second == pytest.approx(2 * second - 200e-12, abs=0.05e-12)
    assert read.drift == pytest.approx(2 * (second - first), abs=0.1e-12)
    assert read.whole == pytest.approx(first + second - 200e-12, abs=0.2e-12)


def test_halves_refuse_a_flat_pad():
    t, _ = pattern(110e-12, 110e-12)
    with pytest.raises(duty.waves.WaveError):
        duty.halves(t, np.full(len(t), 0.4))


def test_short_run_fails(tmp_path, monkeypatch):
    t, pad = pattern(110e-12, 110e-12)
    short = t < duty.SETTLE + duty.HALF

    def run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "start":
            (folder / duty.OPERATING_POINT).write_text(divider_raw())
        else:
            np.savetxt(folder / "pad.txt", np.column_stack([t[short], pad[short]]))
        return ""

    monkeypatch.setattr(duty.spice, "run", run)
    with pytest.raises(driverdeck.BenchError, match="stops at"):
        duty.mismatch(header_at(tmp_path, 105), tmp_path / "cells.spice", tmp_path, 0, "01011", False)


@pytest.mark.parametrize("sweep", ["16,x", "16,70"])
def test_bad_sweep_fails(monkeypatch, sweep):
    monkeypatch.setattr(duty.sys, "argv", ["duty.py", "--sweep", sweep])
    with pytest.raises(SystemExit) as stopped:
        duty.main()
    assert stopped.value.code != 0


def test_operating_point_of_known_divider(divider):
    # the first point, not the later ones at up to 6 V
    volts = duty.operating_point(divider)
    assert sorted(volts) == ["anode", "supply", "tap", "xdivider.inner"]
    assert volts["supply"] == pytest.approx(3.0, abs=1e-12)
    assert volts["xdivider.inner"] == pytest.approx(2.0, abs=1e-12)
    assert volts["tap"] == pytest.approx(1.0, abs=1e-12)
    assert volts["anode"] == pytest.approx(0.6413, abs=1e-4)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(driverdeck.BenchError, match="cannot read"):
        duty.operating_point(tmp_path / "none.raw")


def garbled(text):
    values = text.index("Values:")
    return {
        "truncated": text[:values + 400],
        "no values": text[:values],
        "nan": text.replace("\t1.000000000000000e+00\n", "\tnan\n", 1),
        "not a number": text.replace("\t1.000000000000000e+00\n", "\t1.0x\n", 1),
        "later start": text.replace(" 0\t0.000000000000000e+00", " 0\t1.000000000000000e-13", 1),
        "no count": text.replace("No. Variables: 6", "Variables counted: 6"),
        "variable missing": text.replace("\t5\tv(xdivider.inner)\tvoltage\n", ""),
        "no time": text.replace("\t0\ttime\ttime", "\t0\tv(time)\tvoltage"),
        "no voltage": text.replace("\tvoltage", "\tcurrent"),
    }


@pytest.mark.parametrize("kind", sorted(garbled(divider_raw())))
def test_garbled_operating_point_fails(tmp_path, kind):
    path = tmp_path / "op.raw"
    path.write_text(garbled(divider_raw())[kind])
    with pytest.raises(driverdeck.BenchError):
        duty.operating_point(path)


def test_nodesets_hold_every_node_once():
    volts = {f"node{index}": 0.1 * index + 1e-7 for index in range(19)}
    lines = duty.nodeset_lines(volts)
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    held = dict(re.findall(r"v\((\w+)\)=(\S+)", " ".join(lines)))
    assert sorted(held) == sorted(volts)
    assert all(float(held[name]) == pytest.approx(value, abs=1e-9) for name, value in volts.items())


def test_deck_starts_from_a_given_operating_point(divider):
    volts = duty.operating_point(divider)
    lines = duty.deck("header.spice", "cells.spice", 36, "01011", False, start=volts).splitlines()
    assert ".nodeset v(anode)=0.641347213 v(supply)=3 v(tap)=1 v(xdivider.inner)=2" in lines
    assert not any("v(ib_ckbuf)" in line for line in lines)
    assert any(line.startswith("tran 2p ") for line in lines)


def test_operating_point_deck_writes_one_step_at_its_own_temperature():
    lines = duty.deck("header.spice", "cells.spice", 40, "01011", False, stop=None, temperature=-20).splitlines()
    control = lines[lines.index(".control"):]
    assert control.index("option temp=-20") < control.index("optran 0 0 0 0.5n 400n 0")
    assert control.index("tran 2p 2p 0 2p") < control.index("set filetype=ascii") < control.index(
        f"write {duty.OPERATING_POINT}")
    assert not any(line.startswith("wrdata") for line in lines)
    assert any(line.startswith(".nodeset v(ib_ckbuf)=") for line in lines)
    assert not any(line.startswith("option temp") for line in duty.deck("h", "c", 0, "01011", False).splitlines())


def test_start_point_without_its_file_fails(tmp_path, monkeypatch):
    # an earlier run's point is no answer
    (tmp_path / duty.OPERATING_POINT).write_text(divider_raw())
    monkeypatch.setattr(duty.spice, "run", lambda text, folder, name: "")
    with pytest.raises(driverdeck.BenchError, match="cannot read"):
        duty.start_point("header.spice", tmp_path / "cells.spice", tmp_path, 40, "01011", False)


def fake_runs(decks, t, pad):
    def run(text, folder, name):
        decks[name] = text
        folder.mkdir(parents=True, exist_ok=True)
        if name == "start":
            (folder / duty.OPERATING_POINT).write_text(divider_raw())
        else:
            np.savetxt(folder / "pad.txt", np.column_stack([t, pad]))
        return ""
    return run


def test_a_hot_run_starts_from_its_own_cold_point(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(duty.spice, "run", fake_runs(decks, *pattern(110e-12, 110e-12)))
    read = duty.mismatch(header_at(tmp_path, 105), tmp_path / "cells.spice", tmp_path, 37, "01011", False)
    assert read.whole == pytest.approx(20e-12, abs=0.2e-12)
    for name in ("start", "duty"):
        assert "vduty0 duty0 0 {vdd}" in decks[name] and "vduty5 duty5 0 {vdd}" in decks[name]
    assert "\noption temp=-20\n" in decks["start"] and "\ntran 2p 2p 0 2p\n" in decks["start"]
    assert "option temp" not in decks["duty"]
    assert "v(tap)=1 v(xdivider.inner)=2" in decks["duty"]
    assert (tmp_path / "code_37" / "start" / duty.OPERATING_POINT).is_file()


def test_a_cold_run_takes_the_bench_nodesets_alone(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(duty.spice, "run", fake_runs(decks, *pattern(110e-12, 110e-12)))
    duty.mismatch(header_at(tmp_path, "-20.0"), tmp_path / "cells.spice", tmp_path, 37, "01011", False)
    assert sorted(decks) == ["duty"]
    assert any(line.startswith(".nodeset v(ib_ckbuf)=") for line in decks["duty"].splitlines())


@pytest.mark.parametrize("text, temperature", [(".temp 105\n", 105.0), ("* ff\n.TEMP -20.0\n.param vdd=1.26\n", -20.0)])
def test_header_temperature(tmp_path, text, temperature):
    (tmp_path / "header.spice").write_text(text)
    assert duty.header_temperature(tmp_path / "header.spice") == temperature


@pytest.mark.parametrize("text", ["* ss temp=105\n.param vcc=2.375\n", ".temp hot\n", ".temp 105\n.temp -20\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(driverdeck.BenchError, match="header"):
        duty.header_temperature(tmp_path / "header.spice")


def test_missing_header_fails(tmp_path):
    with pytest.raises(driverdeck.BenchError, match="cannot read"):
        duty.header_temperature(tmp_path / "header.spice")
