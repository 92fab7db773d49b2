import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import driverdeck, modelflow  # noqa: E402

MODEL = ROOT / "model/lane_model.sv"
PROBE = ROOT / "tests/cases/model_probe_tb.sv"
PARAMS = ROOT / "tests/cases/model_params_tt.txt"

UI = 100e-12
STEP = 5e-12
PER_UI = 20

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def base_values(**changes):
    values = dict(driver_swing_10g_vppd=0.8, driver_swing_5g_vppd=0.8, driver_edge_10g_s=30e-12,
                  driver_edge_5g_s=60e-12, code_10g=0b01011, code_5g=0b10001, skew_raw_s=0.0,
                  skew_per_code_s=-0.5e-12, detector_offset_v=0.0, detector_sign=1, detector_tau1_s=12e-9,
                  detector_tau2_s=1.5e-9, tail_settle_s=1e-12, bias_up_s=0.0, serial_delay_s=0.0,
                  channel_step_s=STEP, noise_rms_v=1e-3, jitter_rms_s=1e-12, driver_shape_step_s=STEP,
                  edge_into_lone_s=0.0, edge_out_of_lone_s=0.0)
    values.update(changes)
    return values


def ramp_shape(width, span=200e-12):
    """A linear launch ramp of WIDTH centred in a table of SPAN, every STEP."""
    offsets = np.arange(int(round(span / STEP)) + 1) * STEP - span / 2
    return np.clip(offsets / width + 0.5, 0.0, 1.0)


def ramp_shapes():
    """Ramps of the 20-80% edges in base_values."""
    return {"10g": ramp_shape(30e-12 / 0.6), "5g": ramp_shape(60e-12 / 0.6)}


def ideal_taps(gain=0.45):
    """A channel that only scales: one UI of GAIN, then nothing."""
    return [gain] * PER_UI + [0.0] * (3 * PER_UI)


def postcursor_taps(main=0.5, post=-0.1):
    """One UI of MAIN and one of POST: at bit centres an FIR of taps [main, post]."""
    return [main] * PER_UI + [post] * PER_UI + [0.0] * (2 * PER_UI)


def write(folder, values, taps, name="params.txt", shapes=None):
    path = folder / name
    modelflow.write_params(values, taps, shapes or ramp_shapes(), path, "tests/test_model.py")
    return path


def probe(folder, params, *plusargs):
    image = folder / "probe.vvp"
    if not image.exists():
        built = subprocess.run(["iverilog", "-g2012", "-s", "model_probe_tb", "-o", str(image), str(MODEL), str(PROBE)],
                               capture_output=True, text=True)
        assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", *plusargs],
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


# Parameter file

def edited(folder, change):
    """The ideal-channel file with one line changed by CHANGE(lines)."""
    path = write(folder, base_values(), ideal_taps())
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_file_runs(tmp_path):
    done = probe(tmp_path, write(tmp_path, base_values(), ideal_taps()), "+probe=filter")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "filter" in done.stdout


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.remove("skew_raw_s 0.000000e+00"), "has no skew_raw_s"),
    (lambda lines: lines.append("skew_rough_s 1e-12"), "unknown name skew_rough_s"),
    (lambda lines: lines.append("detector_tau1_s 3e-9 4e-9"), "is not 'name value'"),
    (lambda lines: lines.append("bias_up_s 1.0e-6.5"), "is not 'name value'"),
    (lambda lines: lines.append("noise_rms_v"), "is not 'name value'"),
    (lambda lines: lines.append("jitter_rms_s 2e-12"), "given twice"),
    (lambda lines: lines.remove("channel_tap_7 4.500000e-01"), "has no channel_tap_7"),
    (lambda lines: lines.append("channel_tap_x 0.1"), "bad tap name"),
    (lambda lines: lines.remove("driver_shape_step_s 5.000000e-12"), "has no driver_shape_step_s"),
    (lambda lines: lines.remove("driver_shape_10g_20 5.000000e-01"), "has no driver_shape_10g_20"),
    (lambda lines: lines.append("driver_shape_5g_x 0.5"), "bad shape point name"),
    (lambda lines: lines.append("driver_shape_20g_3 0.5"), "unknown name driver_shape_20g_3"),
    (lambda lines: lines.append("driver_shape_5g_3 0.5"), "given twice"),
    (lambda lines: lines.append("driver_shape_10g_40 0.5 0.6"), "is not 'name value'"),
    (lambda lines: lines.append("driver_shape_10g_41 0.5"), "must start at 0 and end at 1"),
    (lambda lines: lines.remove("driver_shape_5g_0 0.000000e+00"), "has no driver_shape_5g_0"),
    (lambda lines: lines.__setitem__(lines.index("driver_shape_10g_20 5.000000e-01"), "driver_shape_10g_20 3.0"),
     "outside -0.5 to 1.5"),
])
def test_bad_file_stops_the_run(tmp_path, change, message):
    done = probe(tmp_path, edited(tmp_path, change), "+probe=filter")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_missing_file_stops_the_run(tmp_path):
    done = probe(tmp_path, tmp_path / "nothing.txt", "+probe=filter")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


@pytest.mark.parametrize("taps, message", [
    ([0.45] * 20 + [-0.6] * 20 + [0.0] * 40, "must be positive and the largest"),
    ([0.45] * 20 + [0.0] * 39 + [0.2], "record is too short"),
    ([0.9] * 20 + [0.0] * 60, "dc gain"),
    ([0.1] * 20 + [0.0] * 60, "dc gain"),
])
def test_implausible_taps_stop_the_run(tmp_path, taps, message):
    done = probe(tmp_path, write(tmp_path, base_values(), taps), "+probe=filter")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_committed_parameters_read(tmp_path):
    first = PARAMS.read_text().splitlines()[0]
    assert first.startswith("# generated by: make model-params")
    done = probe(tmp_path, PARAMS, "+probe=filter")
    assert done.returncode == 0, done.stdout + done.stderr


# Channel and slicer

def test_fir_on_known_pulse(tmp_path):
    main, post, swing = 0.5, -0.1, 0.8
    done = probe(tmp_path, write(tmp_path, base_values(), postcursor_taps(main, post)), "+probe=far")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("far ")]
    bits = np.array([int(row[0]) for row in rows])
    values = np.array([float(row[1]) for row in rows])
    assert len(bits) == 64
    levels = np.where(bits == 1, swing, -swing)
    # the word repeats, so the bit before bit 0 is bit 63
    expected = main * levels + post * np.roll(levels, 1)
    assert np.allclose(values, expected, atol=1e-6)


def test_slicer_returns_the_word(tmp_path):
    word = "0f0f335500ffa5c3"
    done = probe(tmp_path, write(tmp_path, base_values(), postcursor_taps()), "+probe=rx", f"+word={word}")
    assert done.returncode == 0, done.stdout + done.stderr
    received = re.findall(r"^rx ([0-9a-f]+)$", done.stdout, re.M)
    assert received and all(value == word for value in received)


def test_eye_of_known_signal(tmp_path):
    # ideal channel of gain 0.45: height 2 * 0.45 * 0.8 V, and a 10 ps skew narrows the eye by half
    # of it, so the width is 1 - 5/100 UI
    values = base_values(skew_raw_s=10e-12)
    done = probe(tmp_path, write(tmp_path, values, ideal_taps(0.45)), "+probe=eye", "+words=12")
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["eye_height_mv"] == pytest.approx(720, abs=0.5)
    assert found["eye_width_ui"] == pytest.approx(0.95, abs=0.005)
    assert found["eye_bits"] == 127


def test_lone_bits_narrow_the_eye(tmp_path):
    # Against the clock pattern's edges, an edge between longer runs moves by 1 ps, one only into a
    # lone bit by 3 ps and one only out of a lone bit by -2 ps, so the edges spread over 5 ps. The
    # flat top of the ideal channel keeps its height.
    values = base_values(edge_into_lone_s=2e-12, edge_out_of_lone_s=-3e-12)
    done = probe(tmp_path, write(tmp_path, values, ideal_taps(0.45)), "+probe=eye", "+words=12")
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    assert found["eye_height_mv"] == pytest.approx(720, abs=0.5)
    assert found["eye_width_ui"] == pytest.approx(0.95, abs=0.005)


def test_slicer_returns_the_word_with_lone_bit_shifts(tmp_path):
    word = "0f0f335500ffa5c3"
    values = base_values(edge_into_lone_s=3e-12, edge_out_of_lone_s=-3e-12)
    done = probe(tmp_path, write(tmp_path, values, postcursor_taps()), "+probe=rx", f"+word={word}")
    assert done.returncode == 0, done.stdout + done.stderr
    received = re.findall(r"^rx ([0-9a-f]+)$", done.stdout, re.M)
    assert received and all(value == word for value in received)


def test_file_without_lone_bit_shifts_runs_with_none(tmp_path):
    plain = write(tmp_path, base_values(), ideal_taps(0.45), "plain.txt")
    older = tmp_path / "older.txt"
    older.write_text("\n".join(line for line in plain.read_text().splitlines() if "_lone_s" not in line) + "\n")
    results = []
    for path in (plain, older):
        done = probe(tmp_path, path, "+probe=eye", "+words=12")
        assert done.returncode == 0, done.stdout + done.stderr
        results.append(figures(done.stdout))
    assert results[0]["eye_height_mv"] == results[1]["eye_height_mv"]
    assert results[0]["eye_width_ui"] == results[1]["eye_width_ui"]


def test_large_lone_bit_shift_stops_the_run(tmp_path):
    done = probe(tmp_path, write(tmp_path, base_values(edge_into_lone_s=20e-12), ideal_taps()), "+probe=filter")
    assert done.returncode != 0
    assert "lone-bit edge shifts" in done.stdout + done.stderr


def test_eye_narrows_the_right_way_with_skew(tmp_path):
    widths = []
    for skew in (-20e-12, 20e-12):
        done = probe(tmp_path, write(tmp_path, base_values(skew_raw_s=skew), ideal_taps()), "+probe=eye",
                     "+words=12")
        assert done.returncode == 0, done.stdout + done.stderr
        widths.append(figures(done.stdout)["eye_width_ui"])
    assert widths == pytest.approx([0.9, 0.9], abs=0.005)


# Detector filter

@pytest.mark.parametrize("tau1, tau2", [(12e-9, 1.5e-9), (1.5e-9, 12e-9), (5e-9, 5e-9)])
def test_filter_step_response(tmp_path, tau1, tau2):
    values = base_values(detector_tau1_s=tau1, detector_tau2_s=tau2)
    done = probe(tmp_path, write(tmp_path, values, ideal_taps()), "+probe=filter")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("filter ")]
    assert len(rows) == 6
    for span, value in ((float(a), float(b)) for a, b in rows):
        if tau1 == tau2:
            expected = 1 - (1 + span / tau1) * math.exp(-span / tau1)
        else:
            expected = 1 - (tau1 * math.exp(-span / tau1) - tau2 * math.exp(-span / tau2)) / (tau1 - tau2)
        assert value == pytest.approx(expected, abs=1e-7)


# Training with lane_ctrl

def test_training_cancels_a_known_skew(tmp_path):
    # 20 ps of skew and -0.5 ps a step are cancelled by code 40
    values = base_values(skew_raw_s=20e-12, skew_per_code_s=-0.5e-12)
    found = modelflow.run_model(write(tmp_path, values, postcursor_taps()), tmp_path / "run")
    assert found["trained"] == 1
    assert found["training_us"] < 20
    assert abs(found["duty_code"] - 40) <= 1
    assert abs(found["model_skew_ps"]) <= 0.5
    assert found["bit_errors_10g"] == 0
    assert found["wake_word_clocks"] < 64


def test_crossed_detector_never_trains(tmp_path):
    values = base_values(skew_raw_s=20e-12, skew_per_code_s=-0.5e-12, detector_sign=-1)
    found = modelflow.run_model(write(tmp_path, values, postcursor_taps()), tmp_path / "run")
    assert found["trained"] == 0
    assert found["training_us"] >= 40


# Block-run measurements

def square(high, low, periods=6, step=0.25e-12):
    """A +-1 wave, high for HIGH and low for LOW, with 1 ps linear edges, starting low."""
    t = np.arange(0, periods * (high + low), step)
    phase = np.mod(t, high + low)
    v = np.where(phase < low, -1.0, 1.0)
    return t, np.convolve(v, np.ones(4) / 4, mode="same")


@pytest.mark.parametrize("high, low", [(110e-12, 90e-12), (90e-12, 110e-12)])
def test_high_minus_low(high, low):
    t, v = square(high, low)
    difference, period = modelflow.high_minus_low(t, v, 50e-12, t[-1] - 10e-12)
    assert difference == pytest.approx(high - low, abs=0.1e-12)
    assert period == pytest.approx(high + low, abs=0.1e-12)


def test_high_minus_low_needs_whole_periods():
    t, v = square(110e-12, 90e-12, periods=1)
    with pytest.raises(modelflow.FlowError):
        modelflow.high_minus_low(t, v, 0, t[-1])


@pytest.mark.parametrize("tau1, tau2", [(13e-9, 1.4e-9), (1.4e-9, 13e-9)])
def test_two_poles(tau1, tau2):
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    found = modelflow.two_poles(freq, 0.85 / ((1 + s * tau1) * (1 + s * tau2)))
    assert found[0] == pytest.approx(max(tau1, tau2), rel=0.01)
    assert found[1] == pytest.approx(min(tau1, tau2), rel=0.03)


def test_two_poles_refuses_a_resonance():
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    with pytest.raises(modelflow.FlowError):
        modelflow.two_poles(freq, 1 / (1 + s * 1e-9 + (s * 5e-9) ** 2))


def test_settling_constant():
    t = np.arange(0, 60e-9, 10e-12)
    start, tau = 0.1e-9, 8e-9
    v = np.where(t > start, 0.43 * (1 - np.exp(-(t - start) / tau)), 0)
    assert modelflow.settling_constant(t, v, start, 0.43) == pytest.approx(tau, rel=0.002)
    assert modelflow.settling_constant(t, -v, start, -0.43) == pytest.approx(tau, rel=0.002)
    with pytest.raises(modelflow.FlowError):
        modelflow.settling_constant(t[t < 5e-9], v[t < 5e-9], start, 0.43)


def test_write_params_needs_every_name(tmp_path):
    values = base_values()
    del values["bias_up_s"]
    with pytest.raises(modelflow.FlowError):
        modelflow.write_params(values, ideal_taps(), ramp_shapes(), tmp_path / "params.txt", "test")
    with pytest.raises(modelflow.FlowError):
        modelflow.write_params(base_values(extra_s=1.0), ideal_taps(), ramp_shapes(), tmp_path / "params.txt", "test")
    with pytest.raises(modelflow.FlowError):
        modelflow.write_params(base_values(), ideal_taps(), {"10g": ramp_shape(50e-12)}, tmp_path / "params.txt", "test")


# Launch step

def tailed_shape():
    """0 until 20 ps before the middle, 0.6 at 20 ps after it, then a slow tail: 0.85 at 70 ps,
    0.95 at 120 ps and 1 at 150 ps, in a 300 ps table."""
    offsets = np.arange(61) * STEP - 150e-12
    return np.interp(offsets, [-150e-12, -20e-12, 20e-12, 70e-12, 120e-12, 150e-12], [0, 0, 0.6, 0.85, 0.95, 1])


def test_launch_step_gives_known_far_end(tmp_path):
    # on a channel that only scales, the far end in the middle of a bit (50 ps after its edge)
    # is 0.75 of the bit's own step, and every older step has settled
    gain, swing = 0.45, 0.8
    shapes = {"10g": tailed_shape(), "5g": ramp_shape(100e-12)}
    done = probe(tmp_path, write(tmp_path, base_values(), ideal_taps(gain), shapes=shapes), "+probe=far")
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("far ")]
    bits = np.array([int(row[0]) for row in rows])
    values = np.array([float(row[1]) for row in rows])
    assert len(bits) == 64
    levels = np.where(bits == 1, swing, -swing)
    steps = levels - np.roll(levels, 1)
    expected = gain * (levels - 0.25 * steps)
    assert np.allclose(values, expected, atol=1e-6)


def test_launch_shape_takes_out_the_pad_pole():
    # the pad is the source through a 5 ps pole, worked out on a grid 20 times finer
    step = modelflow.SHAPE_STEP
    count = 161
    times = np.arange(count) * step
    corners = ([0, 120e-12, 160e-12, 230e-12, 320e-12], [0, 0, 0.7, 0.95, 1])
    source = np.interp(times, *corners)
    fine = np.arange(20 * count) * step / 20
    decay = math.exp(-step / 20 / 5e-12)
    filtered = np.zeros(len(fine))
    for index, value in enumerate(np.interp(fine, *corners)[1:], start=1):
        filtered[index] = value + (filtered[index - 1] - value) * decay
    pad = filtered[::20]
    response = 1 - np.exp(-np.arange(count + 1) * step / 5e-12)
    found = modelflow.launch_shape(pad, response)
    assert np.max(np.abs(found - source)) < 0.02
    # the pad lags its source by about the pole, 5 ps
    assert np.interp(0.5, pad, times) - np.interp(0.5, found, times) == pytest.approx(5e-12, abs=1e-12)


def test_launch_shape_refuses_a_short_response():
    with pytest.raises(modelflow.FlowError):
        modelflow.launch_shape(np.linspace(0, 1, 20), np.ones(10))
    with pytest.raises(modelflow.FlowError):
        modelflow.launch_shape(np.array([0, np.nan, 1.0]), np.ones(4))


def edges(step=0.5e-12, swing=0.8):
    """The driver run's 0000 1111 pattern with pad edges of 1 - exp(-t/20 ps) from each bit edge,
    delayed by 30 ps: rises reach half swing log(2) 20 ps after that."""
    t = np.arange(0, driverdeck.LEAD + len(modelflow.DRIVER_BITS) * UI, step)
    pad = np.full(len(t), -swing / 2)
    for n in range(1, len(modelflow.DRIVER_BITS)):
        change = modelflow.DRIVER_BITS[n] - modelflow.DRIVER_BITS[n - 1]
        start = driverdeck.LEAD + n * UI + 30e-12
        pad += change * swing * np.where(t > start, 1 - np.exp(-(t - start) / 20e-12), 0)
    return t, pad


def test_pad_steps_of_known_edges():
    t, pad = edges()
    found = modelflow.pad_steps(t, pad, UI, modelflow.DRIVER_BITS)
    offsets = (np.arange(modelflow.SHAPE_POINTS) - (modelflow.SHAPE_POINTS - 1) / 2) * modelflow.SHAPE_STEP
    expected = np.where(offsets > -20e-12 * math.log(2), 1 - 0.5 * np.exp(-offsets / 20e-12), 0)
    expected = (expected - expected[0]) / (expected[-1] - expected[0])
    assert np.max(np.abs(found - expected)) < 0.01
    assert found[0] == 0 and found[-1] == pytest.approx(1)


def test_pad_steps_refuse_a_flat_pad():
    t, pad = edges(swing=0.01)
    with pytest.raises(modelflow.FlowError):
        modelflow.pad_steps(t, pad, UI, modelflow.DRIVER_BITS)


def skew_run(even, delay=70e-12, swing=0.8, step=0.5e-12, stop=None):
    """One code's skew run: pads carrying 1010 with even UIs of EVEN, and the 45/55 clock input
    whose falling crossings lead each even UI by DELAY."""
    t = np.arange(0, stop or modelflow.SKEW_STOP, step)
    period = 2 * UI
    start = 50.125e-12
    pad = np.where(np.mod(t - start, period) < even, swing / 2, -swing / 2)
    clock = np.where(np.mod(t - start + delay + 0.45 * period, period) < 0.45 * period, 0.3, -0.3)
    return t, np.convolve(pad, np.ones(9) / 9, mode="same"), np.convolve(clock, np.ones(9) / 9, mode="same")


@pytest.mark.parametrize("first, second", [(110e-12, 94e-12), (94e-12, 110e-12)])
def test_skew_figures(first, second):
    raw, per_code, delay = modelflow.skew_figures([skew_run(first), skew_run(second)], (0, 40))
    assert raw == pytest.approx(2 * first - 2 * UI, abs=0.2e-12)
    assert per_code == pytest.approx((2 * second - 2 * first) / 40, abs=0.01e-12)
    assert delay == pytest.approx(70e-12, abs=1e-12)


def test_skew_figures_refuse_dead_pads():
    with pytest.raises(modelflow.FlowError, match="not running"):
        modelflow.skew_figures([skew_run(110e-12), skew_run(94e-12, swing=1e-4)], (0, 40))


def test_skew_figures_refuse_a_short_run():
    short = skew_run(94e-12, stop=modelflow.SKEW_STOP - 0.3e-9)
    with pytest.raises(modelflow.FlowError, match="stops before"):
        modelflow.skew_figures([skew_run(110e-12), short], (0, 40))


@pytest.mark.parametrize("duty_codes, count", [((40, 0), 2), ((0, 0), 2), ((0, 40), 1), ((0, 20, 40), 3)])
def test_skew_figures_refuse_bad_codes(duty_codes, count):
    with pytest.raises(modelflow.FlowError):
        modelflow.skew_figures([skew_run(110e-12)] * count, duty_codes)


def lone_run(shifts, step=0.25e-12):
    """Pads carrying the clock pattern (even UI high) to SKEW_STOP, then the clock pattern's last 1
    and 0 0 1 0 0, with the three data edges moved by SHIFTS."""
    t = np.arange(0, modelflow.LONE_STOP, step)
    start = (modelflow.SKEW_STOP + 40.125e-12) % (2 * UI)
    last = start + 2 * UI * math.ceil((modelflow.SKEW_STOP - start) / (2 * UI))
    pad = np.where(np.mod(t - start, 2 * UI) < UI, 0.4, -0.4)
    edges = [last + UI + shifts[0], last + 3 * UI + shifts[1], last + 4 * UI + shifts[2]]
    pad = np.where(t >= last + UI, -0.4, pad)
    pad = np.where((t >= edges[0]) & (t < edges[1]), -0.4, pad)
    pad = np.where((t >= edges[1]) & (t < edges[2]), 0.4, pad)
    pad = np.where(t >= edges[2], -0.4, pad)
    return t, np.convolve(pad, np.ones(9) / 9, mode="same")


def test_lone_shifts_of_known_edges():
    into, out_of = modelflow.lone_shifts(*lone_run((-2.5e-12, 3e-12, -2.0e-12)))
    assert into == pytest.approx(2.25e-12, abs=0.05e-12)
    assert out_of == pytest.approx(-3e-12, abs=0.05e-12)


def test_lone_shifts_refuse_other_data():
    t, pad = lone_run((0.0, 0.0, 0.0))
    with pytest.raises(modelflow.FlowError, match="crosses"):
        modelflow.lone_shifts(t, np.where(t > modelflow.SKEW_STOP + 0.45e-9, 0.4, pad))


def test_lone_sources_follow_the_clock():
    lines = modelflow.lone_sources()
    # c5g rises through its crossing at 140.8 ps and falls 90 ps later, so E falls 15 ps after the
    # falling crossing at 1230.8 ps and O rises 15 ps after the rising one at 1340.8 ps
    assert "vep ep_src vref pwl(0p 0.000 1225p 0.000 1267p -0.300)" in lines
    assert "vop op_src vref pwl(0p -0.300 1335p -0.300 1377p 0.000 1535p 0.000 1577p -0.300)" in lines
    assert sum(line.startswith(("ren ", "rep ", "ron ", "rop ")) for line in lines) == 4


def test_skew_deck_with_lone_bits_runs_on():
    lines = modelflow.skew_deck("header.spice", "cells.spice", 1.2, "01011", "skew.data", 40, True).splitlines()
    assert f"tran 1p {round(modelflow.LONE_STOP * 1e12)}p 0 1p" in lines
    assert any(line.startswith("vep ep_src vref pwl(") for line in lines)


def test_skew_deck_holds_its_code_with_the_clock_centred():
    lines = modelflow.skew_deck("header.spice", "cells.spice", 1.2, "01011", "skew.data", 40).splitlines()
    # 40 is 0101000, bit 0 first
    for bit, level in enumerate("0001010"):
        assert f"vduty{bit} duty{bit} 0 {1.2 if level == '1' else 0:g}" in lines
    assert any(line.startswith("bc5gp c5gp_src vcc v=") and "v(c5g_centre)/2" in line for line in lines)
    assert any(line.startswith("bc5g_centre c5g_centre 0 i=") and "v(ckp)-v(ckn)" in line for line in lines)
    assert any(line.startswith("xbias iref bias_ok ") for line in lines)
    assert not any(line.startswith("iib_") for line in lines)
    assert f"tran 1p {round(modelflow.SKEW_STOP * 1e12)}p 0 1p" in lines
    with pytest.raises(modelflow.FlowError):
        modelflow.skew_deck("header.spice", "cells.spice", 1.2, "01011", "skew.data", 64)
