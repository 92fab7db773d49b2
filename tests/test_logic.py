import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"


def run_bench(rundir, *options):
    return subprocess.run([sys.executable, str(BENCH), "--rundir", str(rundir), *options],
                          capture_output=True, text=True, cwd=ROOT)


def printed(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (-?[0-9.]+)$", text, flags=re.M)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("logic"))


def test_bench_passes_and_prints_its_figures(bench):
    assert bench.returncode == 0, bench.stderr
    figures = printed(bench.stdout)
    assert figures["failures"] == 0, bench.stdout
    assert figures["timeout_flagged"] == 1
    assert figures["reset_unknowns"] == 0
    assert 0 < figures["wake_word_clocks"] <= 64


def test_crossed_clock_trains_the_other_way(bench):
    figures = printed(bench.stdout)
    assert figures["code_10g_45_55"] * figures["code_10g_55_45"] < 0


def test_missing_parameter_file_fails(tmp_path):
    result = run_bench(tmp_path, "--params", str(tmp_path / "none.txt"))
    assert result.returncode != 0
    assert "none.txt is missing" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("text, named", [
    ("skew_per_code_s -5e-13\n", "skew_raw_s"),
    ("skew_raw_s 2e-11\nskew_raw_s 2e-11\nskew_per_code_s -5e-13\n", "skew_raw_s"),
    ("skew_raw_s twenty\nskew_per_code_s -5e-13\n", "skew_raw_s"),
    ("skew_raw_s 2e-11\nskew_per_code_s 0\n", "non-zero"),
])
def test_garbled_parameter_file_fails(tmp_path, text, named):
    garbled = tmp_path / "params.txt"
    garbled.write_text(text)
    result = run_bench(tmp_path, "--params", str(garbled))
    assert result.returncode != 0
    assert named in result.stderr
    assert "failures =" not in result.stdout
