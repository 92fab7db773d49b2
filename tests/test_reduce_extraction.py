from pathlib import Path

import pytest

from tools.reduce_extraction import NetlistError, merge, parse_mos, value

CASE = Path(__file__).resolve().parent / "cases" / "fingers_small.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_join_with_areas_on_the_device_orientation():
    text, fingers, written = merge(CASE.read_text())
    assert (fingers, written) == (7, 3)
    found = devices(text)
    assert set(found) == {"X0", "X4", "X6", "Xq1"}
    joined = parameters(found["X0"])
    assert found["X0"].split()[1:6] == ["a", "g", "b", "gnd", "sg13_lv_nmos"]
    assert joined["ng"] == "4" and value(joined["w"]) == pytest.approx(8e-6)
    # X1 is flipped, so its drain area (0.7p) belongs to the device's source
    assert value(joined["ad"]) == pytest.approx((0.3 * 3 + 0.2) * 1e-12)
    assert value(joined["as"]) == pytest.approx((0.5 * 3 + 0.7) * 1e-12)
    assert value(joined["pd"]) == pytest.approx((2 * 3 + 1) * 1e-6)
    assert value(joined["ps"]) == pytest.approx((3 * 3 + 4) * 1e-6)


def test_other_length_and_other_lines_stay():
    text, _, _ = merge(CASE.read_text())
    found = devices(text)
    assert parameters(found["X6"])["ng"] == "1" and value(parameters(found["X6"])["l"]) == pytest.approx(0.5e-6)
    assert parameters(found["X4"])["ng"] == "2"
    assert "C0 a gnd 1.5f" in text and "Xq1 vdd a b gnd npn13g2 nx=2" in text


def test_garbled_and_multi_finger_lines_fail():
    with pytest.raises(NetlistError):
        parse_mos("X0 a g b gnd sg13_lv_nmos w=2u")
    with pytest.raises(NetlistError):
        parse_mos("X0 a g b gnd sg13_lv_nmos w=2u l=0.13u ng=2")
    with pytest.raises(NetlistError):
        parse_mos("X0 a g b gnd sg13_lv_nmos w=2x l=0.13u junk")
    with pytest.raises(NetlistError):
        value("2x")


def test_missing_subckt_and_continuations_fail():
    with pytest.raises(NetlistError):
        merge("X0 a g b gnd sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(NetlistError):
        merge(".subckt a b\nX0 a g b gnd sg13_lv_nmos w=2u\n+ l=0.13u\n.ends\n")


def test_small_couplings_are_grounded_at_both_ends():
    from tools.reduce_extraction import lump_couplings
    lines = [".subckt x a b c gnd", "C0 a b 0.05f", "C1 a c 0.03f", "C2 a b 2f", "C3 c gnd 0.01f", ".ends x"]
    out, grounded = lump_couplings(lines)
    assert grounded == 2
    assert "C2 a b 2f" in out and "C3 c gnd 0.01f" in out
    lumps = {line.split()[1]: value(line.split()[3]) for line in out if line.startswith("Clump")}
    assert lumps["a"] == pytest.approx(0.08e-15)
    assert lumps["b"] == pytest.approx(0.05e-15)
    assert lumps["c"] == pytest.approx(0.03e-15)
    assert out[-1] == ".ends x"


def test_capacitor_without_value_fails():
    from tools.reduce_extraction import lump_couplings
    with pytest.raises(NetlistError):
        lump_couplings([".subckt x a gnd", "C0 a gnd", ".ends x"])
