import re
import subprocess
import tomllib

import pytest

from tools import point_config

ROOT = point_config.ROOT
CONFIG = """include = "signoff/lane.limits.toml"

[[cell]]
name = "driver"
layout = "build/layout/driver.gds"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"
minutes = 40

[[bench]]
name = "driver"
command = "python3 benches/driver.py"
minutes = 20

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
"""


def benches(text):
    return {entry["name"]: entry for entry in tomllib.loads(text)["bench"]}


def test_bench_is_renamed_and_timed_alone():
    copy = point_config.point_config(CONFIG, "lane", 120)
    found = benches(copy)
    assert sorted(found) == ["driver", "lane_point", "logic"]
    assert found["lane_point"]["minutes"] == 120
    assert found["driver"]["minutes"] == 20
    assert copy.replace('"lane_point"', '"lane"').replace("120", "40") == CONFIG


def test_cell_of_the_same_name_keeps_its_name():
    copy = point_config.point_config(CONFIG, "driver")
    assert tomllib.loads(copy)["cell"][0]["name"] == "driver"
    assert sorted(benches(copy)) == ["driver_point", "lane", "logic"]
    assert benches(copy)["driver_point"]["minutes"] == 20


@pytest.mark.parametrize("bench, minutes, words", [("channel", None, "0 benches named 'channel'"),
                                                   ("logic", 30, "no minutes line"),
                                                   ("lane_point", None, "0 benches")])
def test_what_cannot_be_renamed_fails(bench, minutes, words):
    with pytest.raises(point_config.PointError, match=words):
        point_config.point_config(CONFIG, bench, minutes)


def test_no_row_of_the_lane_names_a_renamed_bench():
    limits = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    sources = {row["figure"].split(".")[0] for row in limits["spec"]}
    text = (ROOT / "signoff/lane.toml").read_text()
    for bench in ("lane", "driver", "wake"):
        assert bench in sources
        copy = point_config.point_config(text, bench)
        assert point_config.renamed(bench) in benches(copy)
        assert point_config.renamed(bench) not in sources


def test_missing_configuration_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "lane.toml"
    assert point_config.main(["lane", "--config", str(tmp_path / "none.toml"), "--out", str(out)]) == 1
    assert "point_config:" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("target, settings, command", [
    ("lane", ["RATE=5G"], "LANE_RATE=5G signoff sim build/lane/lane.toml lane_point --corner tt -j 1 "
                          "--out build/lane/5G-tt"),
    ("lane", ["CORNER=ss", "TEMP=-20"], "LANE_RATE=10G signoff sim build/lane/lane.toml lane_point --corner ss "
                                        "--at temp=-20 -j 1 --out build/lane/10G-ss_temp_-20"),
    ("driver", ["RATE=5G", "EN=10101"], "DRIVER_RATE=5G DRIVER_EN=10101 signoff sim build/driver/driver.toml "
                                        "driver_point --corner tt -j 1 --out build/driver/5G-10101-tt"),
    ("wake", ["CORNER=ss"], "signoff sim build/wake/wake.toml wake_point --corner ss -j 1 --out build/wake/ss"),
])
def test_make_target_runs_its_point_alone(target, settings, command):
    done = subprocess.run(["make", "-n", "-B", target, *settings], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = " ".join(done.stdout.replace("\\\n", " ").split())
    assert re.findall(r"\bsignoff sim\b", text) == ["signoff sim"]
    assert command in text
