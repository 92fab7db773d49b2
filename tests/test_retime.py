import numpy as np
import pytest

from tools import retime, waves
from tools.prbs import prbs7

UI = 200e-12
STEP = 1e-12
VDD = 1.2
START = 2.4e-9
COUNT = 40


def clock(t, period, rise):
    """Differential clock of 0.3 V amplitude whose rising crossings fall at RISE + n PERIOD."""
    return 0.3 * np.tanh(6 * np.sin(2 * np.pi * (t - rise) / period))


def nrz(t, bits, first, ui, high=0.3, low=-0.3, edge=30e-12):
    """Bits from time FIRST on, one UI each, with linear edges centred on the bit boundaries."""
    level = np.full_like(t, high if bits[0] else low)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = first + index * ui
            target = high if bits[index] else low
            ramp = np.clip((t - centre) / edge + 0.5, 0, 1)
            level = level + (target - level) * ramp * (t >= centre - edge / 2)
    return level


def lane_run(delay=300e-12, output_delay=70e-12, sent_offset=8, flipped=()):
    """Waveforms of one sweep run. The output carries SENT from bit SENT_OFFSET on, changing
    OUTPUT_DELAY after each c2g5 crossing, with the bits in FLIPPED inverted."""
    t = np.arange(0, 12e-9, STEP)
    c1g25 = clock(t, 800e-12, 400e-12)
    c2g5 = clock(t, 400e-12, 200e-12)
    lane_bits = prbs7(20)
    d = (nrz(t, lane_bits, 400e-12 + delay - 800e-12, 800e-12, VDD, 0.0, 60e-12))
    lane = nrz(t, lane_bits, 400e-12 + delay + 90e-12 - 800e-12, 800e-12)
    sent = prbs7(80)
    out = sent[sent_offset:sent_offset + 59].copy()
    for index in flipped:
        out[index] ^= 1
    q = nrz(t, out, 200e-12 + output_delay, UI)
    return t, {"d": d, "lane": lane, "c1g25": c1g25, "c2g5": c2g5, "q": q}, sent


def write(path, t, data):
    columns = []
    for name in ["d", "lane", "c1g25", "c2g5", "q"]:
        columns += [t, data[name]]
    np.savetxt(path, np.column_stack(columns))


def test_crossings_by_direction():
    t = np.arange(0, 2e-9, STEP)
    v = np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
    assert retime.crossings(t, v, 0.0, 1) == pytest.approx([0.25e-9, 1.25e-9], abs=1e-14)
    assert retime.crossings(t, v, 0.0, -1) == pytest.approx([0.75e-9, 1.75e-9], abs=1e-14)
    assert len(retime.crossings(t, v)) == 4


def test_lane_delay_after_clock():
    t, data, _ = lane_run(delay=300e-12)
    found = retime.lane_delay(t, data["d"], data["c1g25"], 800e-12, VDD / 2)
    assert found == pytest.approx(300e-12, abs=1e-12)


def test_lane_delay_folds_into_one_period():
    t, data, _ = lane_run(delay=700e-12)
    found = retime.lane_delay(t, data["d"], data["c1g25"], 800e-12, VDD / 2)
    assert found == pytest.approx(700e-12, abs=1e-12)


def test_known_pattern_and_error():
    t, data, sent = lane_run(flipped=(12,))
    bits = retime.received(t, data["q"], data["c2g5"], UI, START, COUNT)
    errors, offset = retime.align(bits, sent)
    # the first sample follows the c2g5 rise at 2.6 ns, which is bit 12 of the output
    assert (errors, offset) == (1, 8 + 12)


def test_shifted_pattern_aligns_without_errors():
    t, data, sent = lane_run(sent_offset=12)
    bits = retime.received(t, data["q"], data["c2g5"], UI, START, COUNT)
    assert retime.align(bits, sent) == (0, 12 + 12)


def test_sampling_follows_late_output():
    t, data, sent = lane_run(output_delay=170e-12)
    bits = retime.received(t, data["q"], data["c2g5"], UI, START, COUNT)
    assert retime.align(bits, sent)[0] == 0


def test_align_rejects_bad_bits():
    with pytest.raises(retime.RetimeError):
        retime.align([0, 2, 1], [0, 1, 1, 0])
    with pytest.raises(retime.RetimeError):
        retime.align([0, 1, 1, 0, 1], [0, 1, 1])
    with pytest.raises(retime.RetimeError):
        retime.align([], [0, 1])


def test_check_reads_a_run(tmp_path):
    t, data, sent = lane_run(delay=250e-12, flipped=(15, 30))
    path = tmp_path / "waves.txt"
    write(path, t, data)
    result = retime.check(path, sent, UI, START, COUNT, VDD)
    assert result["errors"] == 2
    assert result["delay"] == pytest.approx(250e-12, abs=1e-12)
    assert result["shifter_delay"] == pytest.approx(90e-12, abs=2e-12)


def test_check_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(waves.WaveError):
        retime.check(tmp_path / "none.txt", prbs7(80), UI, START, COUNT, VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0 0 0 0 0\n1e-12 0 1e-12 x 1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(waves.WaveError):
        retime.check(garbled, prbs7(80), UI, START, COUNT, VDD)


def test_check_fails_when_the_run_is_short(tmp_path):
    t, data, sent = lane_run()
    keep = t < 8e-9
    path = tmp_path / "waves.txt"
    write(path, t[keep], {name: values[keep] for name, values in data.items()})
    with pytest.raises(retime.RetimeError):
        retime.check(path, sent, UI, START, COUNT, VDD)


def test_window_around_own_delay():
    points = [(delay * 1e-12, True, 4) for delay in range(0, 400, 50)]
    points += [(400e-12, False, 4), (450e-12, True, 0), (500e-12, True, 0)]
    assert retime.window(points, 120e-12) == pytest.approx((0, 350e-12))
    assert retime.window(points[::-1], 120e-12) == pytest.approx((0, 350e-12))


def test_window_ends_at_a_latency_jump():
    points = [(0.0, True, 8), (50e-12, True, 8), (100e-12, True, 4), (150e-12, True, 4),
              (200e-12, True, 4)]
    assert retime.window(points, 160e-12) == pytest.approx((100e-12, 200e-12))
    assert retime.window(points, 20e-12) == pytest.approx((0, 50e-12))


def test_window_outside_own_delay_takes_the_widest_run():
    points = [(0.0, True, 0), (50e-12, False, 0), (100e-12, True, 0), (150e-12, True, 0),
              (200e-12, True, 0), (250e-12, False, 0)]
    assert retime.window(points, 50e-12) == pytest.approx((100e-12, 200e-12))
    assert retime.window(points[::-1], 50e-12) == pytest.approx((100e-12, 200e-12))


def test_window_with_no_pass_fails():
    with pytest.raises(retime.RetimeError):
        retime.window([(0.0, False, 0), (50e-12, False, 0)], 0.0)
    with pytest.raises(retime.RetimeError):
        retime.window([], 0.0)
