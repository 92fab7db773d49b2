import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import codes  # noqa: E402

SOURCE = ROOT / "rtl" / "lane_ctrl.sv"


def edited(tmp_path, changes):
    """A copy of lane_ctrl.sv with each named localparam statement replaced by the given text."""
    text = SOURCE.read_text()
    for name, statement in changes.items():
        text, count = re.subn(rf"localparam[^;]*\b{name}\b[^;]*;", lambda _: statement, text)
        assert count == 1
    copy = tmp_path / "lane_ctrl.sv"
    copy.write_text(text)
    return copy


def localparam(name, literal):
    return f"localparam logic [4:0] {name} = {literal};"


def test_real_file_gives_five_bit_codes():
    found = codes.stored_codes()
    assert set(found) == {"10G", "5G"}
    for code in found.values():
        assert len(code) == 5 and set(code) <= {"0", "1"}


def test_codes_come_back_in_order(tmp_path):
    # Two codes that differ, and each is not its own reverse.
    copy = edited(tmp_path, {"EDGE_10G_RESET": localparam("EDGE_10G_RESET", "5'b00001"),
                             "EDGE_5G_RESET": localparam("EDGE_5G_RESET", "5'b11000")})
    assert codes.stored_codes(copy) == {"10G": "00001", "5G": "11000"}


def test_missing_value_raises(tmp_path):
    copy = edited(tmp_path, {"EDGE_5G_RESET": ""})
    with pytest.raises(codes.CodeError, match="EDGE_5G_RESET"):
        codes.stored_codes(copy)


def test_commented_out_value_raises(tmp_path):
    copy = edited(tmp_path, {"EDGE_10G_RESET": "// " + localparam("EDGE_10G_RESET", "5'b11011")})
    with pytest.raises(codes.CodeError, match="EDGE_10G_RESET"):
        codes.stored_codes(copy)


@pytest.mark.parametrize("literal", ["5'b1101", "5'b110111", "5'b11021", "5'd27", "6'b11011", "EDGE"])
def test_garbled_value_raises(tmp_path, literal):
    copy = edited(tmp_path, {"EDGE_10G_RESET": localparam("EDGE_10G_RESET", literal)})
    with pytest.raises(codes.CodeError, match="EDGE_10G_RESET"):
        codes.stored_codes(copy)


def test_missing_file_raises(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.stored_codes(tmp_path / "nothing.sv")


def test_command_line_prints_the_code():
    done = subprocess.run([sys.executable, str(ROOT / "tools/codes.py"), "5G"],
                          capture_output=True, text=True, check=True)
    assert done.stdout.strip() == codes.stored_codes()["5G"]
    bad = subprocess.run([sys.executable, str(ROOT / "tools/codes.py"), "7G"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
