import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import codes_table  # noqa: E402

SWEEP = ["code   rise_ps  fall_ps    mvppd  pct_10g   mv_10g   pct_5g    mv_5g",
         "01011     28.1     27.9    818.0     99.6    221.0    100.0    279.0",
         "00001    222.8    221.0    815.3      1.4   -166.1     36.8    -26.9"]


@pytest.mark.parametrize("code, usable", [("00001", False), ("00100", True), ("01000", False),
                                          ("00010", False), ("10001", True), ("00000", False),
                                          ("01011", True)])
def test_rule_counts_segments_from_the_nearest_on_leg(code, usable):
    assert codes_table.usable(code) is usable


@pytest.mark.parametrize("code", ["0101", "01021", "", "010110"])
def test_rule_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        codes_table.usable(code)


def test_table_rows_keep_rise_before_fall_and_the_rule():
    rows = codes_table.table(SWEEP).splitlines()
    assert rows[5].split()[:5] == ["01011", "yes", "28.1", "27.9", "818"]
    assert rows[6].split()[:4] == ["00001", "no", "222.8", "221.0"]
    assert rows[0] == rows[4] == rows[-1]


def test_garbled_and_missing_sweeps_fail(tmp_path):
    with pytest.raises(ValueError):
        codes_table.table([SWEEP[0], "01011 28.1 x 818 99.6 221 100 279"])
    done = subprocess.run([sys.executable, str(ROOT / "tools/codes_table.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no sweep file" in done.stderr
