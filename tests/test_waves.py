from pathlib import Path

import numpy as np
import pytest

from tools.waves import WaveError, load

CASES = Path(__file__).parent / "cases"


def test_ngspice_file():
    t, values = load(CASES / "wrdata_rc.txt", ["a", "b"])
    assert len(t) == 72 and set(values) == {"a", "b"}
    assert np.all(np.diff(t) > 0)

    # pulse at 100 ps with 20 ps rise into 50 ohm and 200 fF
    assert t[23] == pytest.approx(120e-12)
    assert values["a"][23] == 1.0 and values["a"][21] == pytest.approx(0.35)
    assert values["b"][23] == pytest.approx(0.564343576)


def test_single_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0 -0.5\n 1e-12 0.25\n\n 3e-12 0.75\n")
    t, values = load(path, "out")
    assert list(t) == [0, 1e-12, 3e-12]
    assert list(values["out"]) == [-0.5, 0.25, 0.75]


@pytest.mark.parametrize("text, message", [
    (" 0 1 0 2\n 1 1 1 2 0\n", "columns"),
    (" 0 1 0 2\n 1 1 1 x2\n", "not a number"),
    (" 0 1 0 2\n 1 nan 1 2\n", "NaN"),
    (" 0 1 0 2\n 0 1 0 2\n", "does not increase"),
    (" 0 1 0 2\n 2 1 2 2\n 1 1 1 2\n", "does not increase"),
    (" 0 1 0 2\n 1 1 2 2\n", "differs"),
    (" 0 1 0 2\n", "at least 2"),
    ("", "at least 2"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        load(path, ["a", "b"])


def test_wrong_layout_and_names(tmp_path):
    with pytest.raises(WaveError, match="columns"):
        load(CASES / "wrdata_singlescale.txt", ["a", "b"])
    with pytest.raises(WaveError, match="cannot read"):
        load(tmp_path / "missing.txt", ["a"])
    with pytest.raises(WaveError, match="distinct"):
        load(CASES / "wrdata_rc.txt", ["a", "a"])
