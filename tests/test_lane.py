from types import SimpleNamespace

import numpy as np
import pytest

from benches import lane
from tests.bitwave import UI, bit_wave
from tools.prbs import prbs7

START = 300e-12
DELAY = 700e-12


def write_run(folder, fill_bits=100, **errors):
    """far.txt of a lane run: FILL_BITS of clock pattern (even bits 1), then PRBS7 from its first
    bit, at the pad and DELAY later at the far end. Returns the bench set-up that goes with it."""
    # long enough for 127 compared bits after 15 skipped ones and the far end's delay
    bits = np.concatenate([[1 - n % 2 for n in range(fill_bits)], prbs7(152)])
    t, pad = bit_wave(bits, start=START, step=2e-12, **errors)
    far = np.interp(t - DELAY, t, pad)
    columns = np.column_stack([t, far, t, pad])
    (folder / "far.txt").write_text("".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in columns))
    first = START + fill_bits * UI + DELAY
    return SimpleNamespace(first_bit_estimate=first, first_compared=first + 15 * UI, ui=UI, rate="10G")


def test_known_lane(tmp_path):
    setup = write_run(tmp_path, even_error=-1e-12, odd_error=2e-12, rise=40e-12, fall=50e-12)
    found = lane.measure(tmp_path, setup)
    assert found["bit_errors"] == 0
    assert 127 <= found["bits_checked"] <= 130
    assert found["first_compared_bit_index"] == 15
    assert found["channel_delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.002)
    assert found["evenodd_mismatch_ps"] == pytest.approx(6.0, abs=0.01)
    assert found["evenodd_prbs_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["pad_rise_ui"] == pytest.approx(0.24, abs=0.001)
    assert found["pad_fall_ui"] == pytest.approx(0.30, abs=0.001)
    assert found["pad_swing_mvppd"] == pytest.approx(800, abs=1)
    assert found["eye_height_mv"] == pytest.approx(800, abs=1)


def test_lone_bits_in_the_lane(tmp_path):
    setup = write_run(tmp_path, even_error=-1e-12, odd_error=2e-12, into_lone=2e-12, out_of_lone=-3e-12)
    found = lane.measure(tmp_path, setup)
    assert found["evenodd_prbs_fit_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["pad_into_lone_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["pad_out_of_lone_ps"] == pytest.approx(-3.0, abs=0.05)


def test_known_lane_other_sign(tmp_path):
    setup = write_run(tmp_path, even_error=2e-12, odd_error=-1e-12)
    found = lane.measure(tmp_path, setup)
    assert found["evenodd_mismatch_ps"] == pytest.approx(-6.0, abs=0.01)
    assert found["evenodd_prbs_ps"] == pytest.approx(-6.0, abs=0.05)


def test_first_word_on_an_odd_bit(tmp_path):
    setup = write_run(tmp_path, fill_bits=101)
    with pytest.raises(lane.LaneError, match="odd UI"):
        lane.measure(tmp_path, setup)


def test_fill_ends_elsewhere(tmp_path):
    setup = write_run(tmp_path)
    setup.first_bit_estimate += 10 * UI
    with pytest.raises(lane.LaneError, match="first word was due"):
        lane.measure(tmp_path, setup)


def test_short_or_broken_run(tmp_path):
    setup = write_run(tmp_path)
    setup.first_compared += 100 * UI
    with pytest.raises(lane.LaneError, match="too short"):
        lane.measure(tmp_path, setup)
    (tmp_path / "far.txt").write_text("0 1 0 1\n1e-9 nan 1e-9 1\n")
    with pytest.raises(ValueError):
        lane.measure(tmp_path, setup)


def test_channel_delay():
    t, pad = bit_wave(prbs7(127), start=START)
    far = 0.4 * np.interp(t - 431e-12, t, pad)
    assert lane.channel_delay(t, pad, far, 1e-9, 8e-9) == pytest.approx(431e-12, abs=1.5e-12)
    with pytest.raises(lane.LaneError, match="does not follow"):
        lane.channel_delay(t, pad, np.zeros_like(pad), 1e-9, 8e-9)


def test_fill_after_a_flush(tmp_path):
    # the pipeline's start-up states reach the pads first, then the clock pattern
    setup = write_run(tmp_path, fill_bits=100)
    t, far, _, pad = np.loadtxt(tmp_path / "far.txt", unpack=True)
    stuck = t < START + 30 * UI + 50e-12
    pad = np.where(stuck, 0.4, pad)
    far = np.interp(t - DELAY, t, pad)
    (tmp_path / "far.txt").write_text("".join(f"{a:.12e} {b:.12e} {a:.12e} {c:.12e}\n" for a, b, c in zip(t, far, pad)))
    found = lane.measure(tmp_path, setup)
    assert found["fill_begin_ns"] == pytest.approx((START + 31 * UI + lane.FILL_SETTLE) * 1e9, abs=0.01)
    assert found["bit_errors"] == 0


def test_5g_lane_reads_doubled_bits_in_its_own_ui(tmp_path):
    doubled = np.repeat(prbs7(152), 2)
    bits = np.concatenate([[1 - n % 2 for n in range(100)], doubled])
    t, pad = bit_wave(bits, start=START, step=2e-12, even_error=-1e-12, odd_error=2e-12, rise=40e-12, fall=50e-12)
    far = np.interp(t - DELAY, t, pad)
    columns = np.column_stack([t, far, t, pad])
    (tmp_path / "far.txt").write_text("".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in columns))
    first = START + 100 * UI + DELAY
    setup = SimpleNamespace(first_bit_estimate=first, first_compared=first + 15 * 2 * UI, ui=2 * UI, rate="5G")
    found = lane.measure(tmp_path, setup)
    assert found["bit_errors"] == 0
    assert found["first_compared_bit_index"] == 15
    assert 127 <= found["bits_checked"] <= 135
    assert found["pad_rise_ui"] == pytest.approx(0.12, abs=0.001)
    assert found["pad_fall_ui"] == pytest.approx(0.15, abs=0.001)
    assert found["eye_width_ui"] > 0.9
    assert found["evenodd_mismatch_ps"] == pytest.approx(6.0, abs=0.01)
    assert "evenodd_prbs_ps" not in found
