import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import driver, driverdeck

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits/driver.sp"
FLAT = ROOT / "tests/cases/driver_flat.spice"
DETECTOR = ".subckt duty_detector padp padn wclk ib up vcc vdd gnd\n.ends\n"


def test_no_corner_table():
    # the corners come from the signoff header alone
    assert not hasattr(driver, "CORNERS")


def test_detector_in_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver dp dn\n.ends driver\n")
    assert not driverdeck.carries_detector(netlist)
    netlist.write_text(".SUBCKT driver dp dn\n.ends\n  .subckt duty_detector padp padn wclk\n.ends\n")
    assert driverdeck.carries_detector(netlist)
    netlist.write_text("* .subckt duty_detector_unit a b\n.subckt duty_detector_unit a b\n.ends\n")
    assert not driverdeck.carries_detector(netlist)


def test_detector_required(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt driver dp dn\n.ends driver\n")
    with pytest.raises(driverdeck.BenchError, match="duty_detector"):
        driver.with_detector(netlist)
    netlist.write_text(".subckt driver dp dn\n.ends driver\n.subckt duty_detector padp padn\n.ends\n")
    assert driver.with_detector(netlist) is True
    assert driver.with_detector(netlist, alone=True) is False


@pytest.mark.parametrize("code", ["0101", "010111", "01021", ""])
def test_bad_codes(code):
    with pytest.raises(driverdeck.BenchError, match="5 bits"):
        driver.checked(code)


def test_deck_carries_detector_and_pseudo_transient(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.read_text() + DETECTOR)
    text, names = driverdeck.deck("header.spice", netlist, "01011", 100e-12, driverdeck.PATTERN, "out.data",
                                  detector=True)
    assert "xdetector padp padn wclk ib_det up vcc vdd 0 duty_detector" in text
    assert "sg13g2_stdcell.spice" in text
    assert "optran 0 0 0" in text and ".nodeset v(ib)=" in text
    assert "ven2 en2 0 {0}" in text and "ven0 en0 0 {vdd}" in text

    # cells that signoff already wrote are not included twice
    netlist.write_text(FLAT.read_text() + DETECTOR + ".subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    text, _ = driverdeck.deck("header.spice", netlist, "01011", 100e-12, driverdeck.PATTERN, "out.data", detector=True)
    assert "sg13g2_stdcell.spice" not in text
    text, _ = driverdeck.deck("header.spice", netlist, "01011", 100e-12, driverdeck.PATTERN, "out.data",
                              detector=False)
    assert "duty_detector" not in text
    assert "wrdata out.data v(padp) v(padn) i(vvcc) i(vvdd) v(xdut.xleg0_fp)" in text


def test_front_end_streams():
    # at 10 Gb/s the even bits go to E and the odd bits to O, at 5 Gb/s every bit goes to both
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    lines, stop = driverdeck.front_end(100e-12, bits)
    assert stop == pytest.approx((driverdeck.FRONT_PREAMBLE + len(bits) // 2 + driverdeck.FRONT_SPARE) * 200e-12)
    levels = {}
    for line in lines:
        if line.split()[0] in ("vep", "vop"):
            values = [float(value) for value in line[line.index("(") + 1:-1].split()[1::2]]
            levels[line.split()[0]] = [value for index, value in enumerate(values)
                                       if index == 0 or value != values[index - 1]]
    assert levels["vep"] == [0.0, -0.3, 0.0, -0.3]
    assert levels["vop"] == [-0.3, 0.0, -0.3, 0.0]
    lines, stop = driverdeck.front_end(200e-12, bits)
    assert stop == pytest.approx((driverdeck.FRONT_PREAMBLE + len(bits) + driverdeck.FRONT_SPARE) * 200e-12)


def test_nan_in_log_fails(tmp_path, monkeypatch):
    netlist = FLAT
    log = "Note: Transient op started\nThe temperature limiting function received NaN.\n"
    monkeypatch.setattr(driver.spice, "run", lambda text, folder, name: log)
    with pytest.raises(driverdeck.BenchError, match="received NaN"):
        driver.simulate("header.spice", netlist, "01011", 100e-12, driverdeck.PATTERN, tmp_path, "run",
                        [100e-12])


@pytest.mark.parametrize("delay", [40e-12, 123e-12, 350e-12])
def test_latency(delay):
    # the pad follows the pattern DELAY after each source transition, with 30 ps ramps
    ui, lead = 100e-12, driverdeck.FRONT_START
    t = np.arange(0, lead + (len(driverdeck.PATTERN) + 6) * ui, 1e-12)
    level = np.array([2 * driverdeck.PATTERN[min(max(int(np.floor((time - lead - delay) / ui)), 0),
                                                 len(driverdeck.PATTERN) - 1)] - 1 for time in t], dtype=float)
    pad = np.convolve(level, np.ones(30) / 30, mode="same")
    assert driverdeck.latency(t, pad, ui, driverdeck.PATTERN, lead) == pytest.approx(delay, abs=2e-12)
    with pytest.raises(driverdeck.BenchError, match="too few"):
        driverdeck.latency(t, np.full_like(t, 0.1), ui, driverdeck.PATTERN, lead)


# Probe names

def test_schematic_probe_names():
    found = driverdeck.probes(SCHEMATIC)
    assert found.form == driverdeck.SCHEMATIC
    assert len(found.names) == len(found.written) == 4 + 4 * driverdeck.LEGS
    leg = found.names.index("fp4")
    assert found.written[leg:leg + 4] == ["v(xdut.xleg4.fp)", "v(xdut.xleg4.fn)",
                                          "@q.xdut.xleg4.xqa.qnpn13g2[ic]", "@q.xdut.xleg4.xqb.qnpn13g2[ic]"]
    assert found.saved == found.written


def test_flat_probe_names():
    found = driverdeck.probes(FLAT)
    assert found.form == driverdeck.EXTRACTED
    leg = found.names.index("fp3")
    assert found.written[leg:leg + 4] == ["v(xdut.xleg3_fp)", "v(xdut.xleg3_fn)",
                                          "@q.xdut.xleg3_xqa.qnpn13g2[ic]", "@q.xdut.xleg3_xqb.qnpn13g2[ic]"]
    assert sorted(found.saved) == sorted(found.written)


def test_flat_device_drawn_in_parts(tmp_path):
    # an output device drawn as two loses its name, and its currents are added up
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.read_text().replace(
        "Xleg2_xqb padp xleg2_fn xleg2_e gnd npn13g2 nx=2",
        "X7 padp xleg2_fn__1 xleg2_e gnd npn13g2 nx=1\nX8 padp xleg2_fn xleg2_e gnd npn13g2 nx=1"))
    found = driverdeck.probes(netlist)
    assert found.written[found.names.index("ib2")] == "@q.xdut.x7.qnpn13g2[ic]+@q.xdut.x8.qnpn13g2[ic]"
    assert {"@q.xdut.x7.qnpn13g2[ic]", "@q.xdut.x8.qnpn13g2[ic]"} <= set(found.saved)


def test_deck_reads_the_schematic_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text() + DETECTOR)
    text, _ = driverdeck.deck("header.spice", netlist, "01011", 100e-12, driverdeck.PATTERN, "out.data", detector=True)
    assert "@q.xdut.xleg2.xqb.qnpn13g2[ic]" in text and "xleg2_" not in text


@pytest.mark.parametrize("text, message", [
    (".subckt driver dp dn padp padn\nxq padp dp e 0 npn13g2\n.ends\n", "neither"),
    (".subckt driver_leg a b\n.ends\n", "no driver"),
    (FLAT.read_text().replace("xleg3_fn ", "xleg3_fm "), "no net xleg3_fn"),
    (FLAT.read_text().replace("Xleg1_xqa padn", "Xleg1_xqa vcc"), "xleg1_fp to padn"),
    (SCHEMATIC.read_text().replace("xqb padp fn e", "xqc padp fn e"), "no npn13G2 xqb"),
    (SCHEMATIC.read_text().replace("xleg3 lp3", "xlegs3 lp3"), "no leg xleg3"),
])
def test_unknown_form_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(driverdeck.BenchError, match=message):
        driverdeck.probes(netlist)


# Configurations

LANE_LIKE = '''include = "signoff/lane.limits.toml"
[library]
cells = ["bias", "driver"]
schematic = "circuits/{cell}.sp"
'''


@pytest.mark.parametrize("text, drawn", [
    (LANE_LIKE, False),
    (LANE_LIKE + '[[cell]]\nname = "driver"\nlayout = "build/layout/driver.gds"\n', True),
    (LANE_LIKE + '[[cell]]\nname = "bias"\nlayout = "build/layout/bias.gds"\n', False),
    (LANE_LIKE.replace("[library]", '[library]\nlayout = "build/layout/{cell}.gds"'), True),
    ('kind = "analog"\n[library]\ncells = ["driver"]\nlayout = "build/layout/{cell}.gds"\n', True),
    ('kind = "analog"\n[library]\ncells = ["driver"]\nlayout = "build/layout/{cell}.gds"\n'
     '[[cell]]\nname = "driver"\nlayout = ""\n', False),
    ('kind = "models"\n[library]\ncells = ["duty_detector"]\nlayout = "x.gds"\n', False),
])
def test_configured_layout(tmp_path, text, drawn):
    # kind models comes from the included limits; an analog configuration gives its own
    path = tmp_path / "dev.toml"
    path.write_text(text)
    assert driver.configured_layout(path) is drawn


def test_configured_layout_follows_includes(tmp_path):
    included = tmp_path / "drawn.toml"
    included.write_text('kind = "models"\n[[cell]]\nname = "driver"\nlayout = "build/layout/driver.gds"\n')
    path = tmp_path / "dev.toml"
    path.write_text(f'include = ["{included}"]\n[library]\ncells = ["driver"]\n')
    assert driver.configured_layout(path)
    path.write_text('include = "missing.toml"\n')
    with pytest.raises(driverdeck.BenchError, match="missing.toml"):
        driver.configured_layout(path)


def test_configuration_in_command_line():
    words = ["/opt/eda/bin/python3", "-I", "-B", "-c", "import sys", "/opt/signoff", "sim",
             "build/driver_dev/dev.toml", "driver", "--corner", "tt"]
    assert driver.configuration_in(words) == "build/driver_dev/dev.toml"
    assert driver.configuration_in(["signoff", "run", "-j", "2", "signoff/driver.toml"]) == "signoff/driver.toml"
    assert driver.configuration_in(["python3", "benches/driver.py", "--alone"]) is None


def test_running_configuration(tmp_path):
    # a parent whose command line reads like signoff's names the configuration, relative to its folder
    inner = "from benches import driver; print(driver.running_configuration())"
    outer = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {inner!r}])"
    done = subprocess.run([sys.executable, "-c", outer, "/opt/signoff", "sim", "dev.toml", "driver"],
                          cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, check=True)
    assert done.stdout.strip() == str(tmp_path / "dev.toml")
    done = subprocess.run([sys.executable, "-c", inner], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "None"


# Extracted or schematic

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """main() on a netlist of the test's choice, with the configuration that signoff runs and
    the simulations replaced."""
    for name in ("DRIVER_RATE", "DRIVER_EN", "DRIVER_FRONT", "DRIVER_SWEEP"):
        monkeypatch.delenv(name, raising=False)
    netlist = tmp_path / "cells.spice"
    drawn = tmp_path / "drawn.toml"
    drawn.write_text(LANE_LIKE + '[[cell]]\nname = "driver"\nlayout = "build/layout/driver.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text(LANE_LIKE)
    monkeypatch.setattr(driver, "LANE_CONFIGURATION", plain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    runs = []

    def simulate(header, netlist, code, ui, bits, folder, name, uis, detector=None, front=False, found=None):
        runs.append((code, ui, detector, found.form))
        return dict(swing=0.85, rise=0.3 * ui, fall=0.3 * ui, share={u: [0.999] * driverdeck.LEGS for u in uis},
                    inputs={u: [0.3] * driverdeck.LEGS for u in uis}, ivcc=0.029, ivdd=2.4e-4)

    monkeypatch.setattr(driver, "simulate", simulate)

    def run(text, configuration, *options):
        netlist.write_text(text)
        monkeypatch.setattr(driver, "running_configuration", lambda: configuration)
        monkeypatch.setattr(sys, "argv", ["driver.py", *options])
        runs.clear()
        return driver.main(), list(runs)

    return run, drawn, plain


def test_schematic_fails_where_a_layout_is_configured(bench, capsys):
    run, drawn, plain = bench
    status, runs = run(SCHEMATIC.read_text() + DETECTOR, drawn)
    assert status == 1 and not runs
    assert "gives the driver a layout, but the netlist holds its schematic" in capsys.readouterr().err

    # the project's own configuration counts too, whatever configuration runs
    driver.LANE_CONFIGURATION = drawn
    status, runs = run(SCHEMATIC.read_text() + DETECTOR, plain)
    assert status == 1 and not runs


def test_schematic_where_no_layout_is_configured(bench, capsys):
    run, drawn, plain = bench
    status, runs = run(SCHEMATIC.read_text() + DETECTOR, plain)
    assert status == 0 and [form for *_, form in runs] == [driverdeck.SCHEMATIC] * 2
    assert "driver_extracted = 0" in capsys.readouterr().out


def test_schematic_on_request(bench, capsys):
    run, drawn, plain = bench
    status, runs = run(SCHEMATIC.read_text() + DETECTOR, drawn, "--allow-schematic")
    out = capsys.readouterr().out
    assert status == 0 and "SCHEMATIC figures" in out and "driver_extracted = 0" in out


def test_extracted_where_a_layout_is_configured(bench, capsys):
    run, drawn, plain = bench
    status, runs = run(FLAT.read_text() + DETECTOR, drawn)
    out = capsys.readouterr().out
    assert status == 0 and {form for *_, form in runs} == {driverdeck.EXTRACTED}
    assert "driver_extracted = 1" in out and "detector_on_pads = 1" in out


def test_alone(bench, capsys):
    run, drawn, plain = bench
    status, runs = run(FLAT.read_text(), drawn)
    assert status == 1 and "run --alone" in capsys.readouterr().err

    status, runs = run(FLAT.read_text(), drawn, "--alone")
    out = capsys.readouterr().out
    assert status == 0 and runs == [(driver.codes.stored_codes()["10G"], 100e-12, False, driverdeck.EXTRACTED)]
    for name in ("swing_10g_mvppd", "rise_10g_ui", "fall_10g_ui", "leg_switch_pct"):
        assert f"\n{name} = " in "\n" + out
    assert "_5g_" not in out and "detector_on_pads = 0" in out

    status, runs = run(FLAT.read_text(), drawn, "--alone", "--rate", "5G")
    assert status == 1 and not runs


def test_sweep_reads_the_same_names(bench, tmp_path):
    run, drawn, plain = bench
    status, runs = run(FLAT.read_text() + DETECTOR, drawn, "--sweep")
    assert status == 0 and len(runs) == 2 ** driverdeck.LEGS
    assert {form for *_, form in runs} == {driverdeck.EXTRACTED}
    assert len((tmp_path / "sweep.txt").read_text().splitlines()) == 1 + 2 ** driverdeck.LEGS

    status, runs = run(SCHEMATIC.read_text() + DETECTOR, drawn, "--sweep")
    assert status == 1 and not runs
