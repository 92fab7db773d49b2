"""Block runs that give the real-number model its parameters, and the model run itself."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import channel, detector, driverdeck, lanedeck  # noqa: E402
from benches.lanedeck import NODESET, centred  # noqa: E402
from tools import codes, spice, waves  # noqa: E402

UI = 100e-12
F5G = 5e9
# the lane's c5g, high for 45% of its period, which makes the odd UI short
CLOCK_HIGH = lanedeck.C5G.high


class FlowError(RuntimeError):
    pass


def clean(log, folder, name):
    """Refuses a run whose operating point passed through the npn13G2 self-heating NaN, as the
    driver and duty benches do. The tail and filter runs log it once in an operating point that
    a pseudo-transient does not reach correctly, so they are judged by their results instead."""
    driverdeck.check_nan(log, folder, name, FlowError)


def level(name, high):
    """A static CML input through 50 ohm, at vcc when high and 0.3 V below it when low."""
    return [f"v{name} {name}_src vref {0 if high else -0.3}", f"r{name} {name}_src {name} 50"]


def stream(name, first, changes, ramp=42e-12):
    """A CML input through 50 ohm that starts at FIRST (1 or 0) and takes each (time, bit) of
    CHANGES with a linear ramp of RAMP centred on the time."""
    points, value = [(0.0, first)], first
    for time, bit in changes:
        if bit != value:
            points += [(time - ramp / 2, value), (time + ramp / 2, bit)]
            value = bit
    pwl = " ".join(f"{t * 1e12:.0f}p {-0.3 * (1 - v) + 0.0:.3f}" for t, v in points)
    return [f"v{name} {name}_src vref pwl({pwl})", f"r{name} {name}_src {name} 50"]


# Even/odd skew at the pad

# Each code is read from a run of its own, held from the operating point on, with the clock centred
# on the clock buffer's output there. Stepped in during a run, or held with the clock at its own
# crossing, a code reads several ps off for as long as the npn13G2 self-heating takes to settle.
#
# A run is read over its last SKEW_WINDOW, which holds two whole periods of the pattern from any
# phase. The window must open after the start-up edges have passed (about 0.3 ns) and close before
# their reflection from the far end is back at the pad (about 1.6 ns), which moves the read by up
# to 0.6 ps until about 2.3 ns. SKEW_STOP also sits 30 to 60 ps after a falling crossing of the
# lane's c5g (1231 ps), so that the lone-bit run below finds the pattern's last rise at the pad as
# the first crossing after it, for clock-to-pad delays from 60 to 130 ps.
SKEW_CODES = (0, 40)
SKEW_STOP = 1.275e-9
SKEW_WINDOW = 0.7e-9
# the clock pattern at the pads, 1010 at 10 Gb/s, swings well over this
MIN_PATTERN_SWING = 0.2

# Lone bits. The pad's edges move with the bits around them once cml_mux2 drives the driver: in
# the lane at ss, 105 C an edge into a lone bit came 2.1 ps later and one out of a lone bit 2.8 ps
# earlier than an edge between longer runs, so a lone bit was 4.9 ps short. The clock pattern is all
# lone bits and hides this. The run at the second code therefore goes on past SKEW_STOP with E and
# O carrying data, which cml_mux2 retimes onto the pad two slots later: after the clock pattern's
# last 1 the pad carries 0 0 1 0 0. Each data change comes 15 ps after the clock input's crossing
# that starts the other input's half, well inside the latch's setup. The data starts from the clock
# input's falling crossing nearest LONE_LEAD_STOP before SKEW_STOP.
LONE_STOP = SKEW_STOP + 0.6e-9
LONE_LEAD_STOP = 45e-12
LONE_CHANGES = {"e": [(0, 0), (2, 0)], "o": [(1, 1), (3, 0)]}
LONE_LEAD = 15e-12


def duty_levels(vdd, duty):
    """The duty bits held at DUTY."""
    if not -64 <= duty <= 63:
        raise FlowError(f"duty code {duty} is outside -64 to 63")
    return [f"vduty{bit} duty{bit} 0 {vdd if (duty % 128) >> bit & 1 else 0:g}" for bit in range(7)]


def lone_sources():
    """E and O: the clock pattern (E at 1, O at 0) up to SKEW_STOP, then the data of LONE_CHANGES.
    Slot k of the data changes E (k even) or O (k odd) LONE_LEAD after the clock input's falling
    (E) or rising crossing, counted from the falling crossing nearest LONE_LEAD_STOP before
    SKEW_STOP."""
    period = 1 / F5G
    fall = lanedeck.rising_crossing(lanedeck.C5G) + CLOCK_HIGH * period
    first = fall + round((SKEW_STOP - LONE_LEAD_STOP - fall) / period) * period
    lines = []
    for side, initial in (("e", 1), ("o", 0)):
        changes = [(first + (slot // 2) * period + ((1 - CLOCK_HIGH) * period if slot % 2 else 0) + LONE_LEAD, bit)
                   for slot, bit in LONE_CHANGES[side]]
        inverse = [(time, 1 - bit) for time, bit in changes]
        lines += stream(f"{side}p", initial, changes) + stream(f"{side}n", 1 - initial, inverse)
    return lines


def skew_deck(header, netlist, vdd, code, data_file, duty, lone=False):
    """clock_buffer, cml_mux2 and the driver at duty code DUTY, with E held at 1 and O at 0, so the
    pad carries the clock pattern and its high time is the even UI. With LONE the run goes on to
    LONE_STOP with the data of lone_sources()."""
    inputs = lone_sources() if lone else [*level("ep", True), *level("en", False), *level("op", False),
                                          *level("on", True)]
    lines = [f"* even/odd skew at duty code {duty}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "vref vref 0 {vcc}",
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail tail_en 0 {vdd}",
             *lanedeck.bias_lines(),
             *centred(lanedeck.clock_lines(lanedeck.C5G), "c5g", "ckp", "ckn"),
             *inputs, *duty_levels(vdd, duty), *driverdeck.edge_pins(code),
             "xclock c5gp c5gn duty0 duty1 duty2 duty3 duty4 duty5 duty6 ib_ckbuf tail_en ckp ckn vcc vdd 0 clock_buffer",
             "xmux ep en op on ckp ckn ib_mux2 tail_en dp dn vcc vdd 0 cml_mux2",
             "xdut dp dn en0 en1 en2 en3 en4 ib_drv tail_en padp padn vcc vdd 0 driver",
             # The channel and its receiver, as in the lane. A lumped 200 fF and 50 ohm a side left
             # the operating point failing at ss, -20 C.
             f'.include "{ROOT}/channel/channel.sp"',
             "xchannel padp padn farp farn channel",
             "xreceiver farp farn receiver",
             ".nodeset " + " ".join(f"v({node})={NODESET[node]}" for node in ("iref", "xbias.pgate", "ib_ckbuf", "ib_mux2", "ib_drv"))
             + " v(c5gp)={vcc-0.15} v(c5gn)={vcc-0.15}",
             ".control",
             "set num_threads=1",
             # Newton sends the npn13G2 self-heating to NaN at ss, and gmin and source stepping
             # never recover, so the operating point comes from a pseudo-transient from the
             # nodesets. It must cover clock_buffer's cascode gate (5.4 pF from about 50 kohm):
             # 50 ns left that gate near 0 V and the clock dead.
             "optran 0 0 0 0.5n 400n 0",
             f"tran 1p {(LONE_STOP if lone else SKEW_STOP) * 1e12:.0f}p 0 1p",
             f"wrdata {data_file} v(padp)-v(padn) v(c5gp)-v(c5gn)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, rising):
    """Interpolated zero crossings of v one way."""
    sign = v > 0
    changes = np.flatnonzero((sign[1:] != sign[:-1]) & (sign[1:] == rising))
    return t[changes] - v[changes] * (t[changes + 1] - t[changes]) / (v[changes + 1] - v[changes])


def clock_to_pad(t, clock, pad, start, stop):
    """Mean delay from each falling crossing of the clock input, which starts an even UI, to the
    next rising crossing of the pad."""
    falls = crossings(t, clock, False)
    rises = crossings(t, pad, True)
    delays = []
    for fall in falls[(falls >= start) & (falls <= stop)]:
        later = rises[rises > fall]
        if len(later):
            delays.append(later[0] - fall)
    if len(delays) < 2:
        raise FlowError("too few clock edges to time the pad against")
    delays = np.array(delays)
    if np.ptp(delays) > 5e-12 or not 0 < delays.mean() < 1 / F5G:
        raise FlowError(f"clock to pad delays of {delays * 1e12} ps do not agree")
    return float(delays.mean())


def high_minus_low(t, v, start, stop):
    """Mean of (high time - low time) and of the period over the whole periods of v between START
    and STOP, from its zero crossings. Too few crossings, or two the same way, raise FlowError."""
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    sign = v > 0
    changes = np.flatnonzero(sign[1:] != sign[:-1])
    times = t[changes] - v[changes] * (t[changes + 1] - t[changes]) / (v[changes + 1] - v[changes])
    rising = sign[changes + 1]
    if len(times) < 5:
        raise FlowError(f"only {len(times)} crossings of the clock pattern from {start:.3g} to {stop:.3g} s")
    if np.any(rising[1:] == rising[:-1]):
        raise FlowError("the clock pattern has two crossings the same way in a row")
    times = times[int(np.flatnonzero(rising)[0]):]
    periods = (len(times) - 1) // 2
    if periods < 2:
        raise FlowError("fewer than two whole periods of the clock pattern")
    highs = times[1:2 * periods:2] - times[0:2 * periods - 1:2]
    lows = times[2:2 * periods + 1:2] - times[1:2 * periods:2]
    return float(np.mean(highs - lows)), float(np.mean(highs + lows))


def pattern_skew(t, pad, duty):
    """Even UI minus odd UI at the pad over the last SKEW_WINDOW of one code's run."""
    if len(t) < 2 or t[-1] < SKEW_STOP - 1e-12:
        raise FlowError(f"the skew run at duty code {duty} stops before {SKEW_STOP * 1e9:g} ns")
    start = SKEW_STOP - SKEW_WINDOW
    inside = (t >= start) & (t <= SKEW_STOP)
    if np.ptp(pad[inside]) < MIN_PATTERN_SWING:
        raise FlowError(f"the pads carry {np.ptp(pad[inside]) * 1e3:.1f} mVppd of clock pattern at "
                        f"duty code {duty}, so the chain is not running")
    difference, period = high_minus_low(t, pad, start, SKEW_STOP)
    if abs(period - 2 * UI) > 2e-12:
        raise FlowError(f"the clock pattern at duty code {duty} has a period of {period * 1e12:.2f} ps")
    return difference


def lone_shifts(t, pad):
    """(edge_into_lone_s, edge_out_of_lone_s) from a run with the data of lone_sources() after the
    clock pattern: how much later an edge into and out of a lone bit comes than one between longer
    runs, each against the even or odd boundary of the clock pattern's last SKEW_WINDOW.

    The clock pattern's edges go into and out of a lone bit at once. After it the pad must cross
    exactly four times: the pattern's last rise, a fall out of that lone 1 (an odd boundary), a
    rise into the lone 1 of the data (odd) and a fall out of it (even). Each of the falls is
    shifted by -into and the rise by -out_of against the pattern."""
    window = (t >= SKEW_STOP - SKEW_WINDOW) & (t <= SKEW_STOP)
    times = crossings(t[window], pad[window], True), crossings(t[window], pad[window], False)
    if min(len(times[0]), len(times[1])) < 2:
        raise FlowError("too few crossings of the clock pattern to set the bit boundaries")
    even = float(np.mean(times[0] - 2 * UI * np.round((times[0] - times[0][0]) / (2 * UI))))
    odd = float(np.mean(times[1] - 2 * UI * np.round((times[1] - times[1][0]) / (2 * UI))))
    after = t > SKEW_STOP
    rises, falls = crossings(t[after], pad[after], True), crossings(t[after], pad[after], False)
    found = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    if [rising for _, rising in found] != [True, False, True, False]:
        raise FlowError(f"the pad crosses {len(found)} times after the clock pattern, not rise, fall, rise, fall")
    steps = np.diff([time for time, _ in found]) / UI
    if np.any(np.abs(steps - [1, 2, 1]) > 0.25):
        raise FlowError(f"the pad's data after the clock pattern is not 1 0 0 1 0 (edges {steps} UI apart)")

    def shift(time, grid):
        return time - grid - 2 * UI * round((time - grid) / (2 * UI))

    falls = shift(found[1][0], odd), shift(found[3][0], even)
    rise = shift(found[2][0], odd)
    if max(abs(falls[0]), abs(falls[1]), abs(rise)) > UI / 8:
        raise FlowError("an edge after the clock pattern is more than an eighth of a UI off its boundary")
    return -(falls[0] + falls[1]) / 2, -rise


def skew_figures(runs, duty_codes=SKEW_CODES):
    """(skew_raw_s, skew_per_code_s, clock to pad delay) from the skew runs, one (t, pad, clock
    input) for each of the two codes, the first of them 0."""
    if len(duty_codes) != 2 or duty_codes[0] != 0 or duty_codes[1] == 0:
        raise FlowError(f"the skew codes must be 0 and one other, not {duty_codes}")
    if len(runs) != len(duty_codes):
        raise FlowError(f"{len(runs)} skew runs for the {len(duty_codes)} codes")
    found = [pattern_skew(t, pad, duty) for (t, pad, _), duty in zip(runs, duty_codes)]
    t, pad, clock = runs[0]
    delay = clock_to_pad(t, clock, pad, SKEW_STOP - SKEW_WINDOW, SKEW_STOP - 1 / F5G)
    return found[0], (found[1] - found[0]) / duty_codes[1], delay


def skew(header, netlist, vdd, code, folder, duty_codes=SKEW_CODES, rewrite=None):
    """(skew_raw_s, skew_per_code_s, clock to pad delay, lone-bit shifts): even UI minus odd UI at
    duty code 0 with the 45/55 clock, its change for one step of code, the delay from the clock's
    falling crossing to the start of the even UI at the pad, from one run at each code, and
    lone_shifts() of the last code's run. REWRITE, where given, takes each deck's text and returns
    the text to run (the convergence bench changes the solver with it)."""
    runs = []
    for duty in duty_codes:
        name = f"skew_{duty}" if duty >= 0 else f"skew_m{-duty}"
        lone = duty == duty_codes[-1]
        text = skew_deck(header, netlist, vdd, code, f"{name}.data", duty, lone)
        log = spice.run(rewrite(text) if rewrite else text, folder, name)
        clean(log, folder, name)
        t, wave = waves.load(Path(folder) / f"{name}.data", ["pad", "clock"])
        runs.append((t, wave["pad"], wave["clock"]))
    t, pad, _ = runs[-1]
    return (*skew_figures(runs, duty_codes), lone_shifts(t, pad))


# Channel pulse response

CHANNEL_STEP = 5e-12
CHANNEL_RECORD = 4e-9
PULSE_START = channel.START
PULSE_RAMP = 2e-12


def pulse_steps(pulse, per_ui):
    """Step response from a pulse response of one UI, PER_UI samples to the UI."""
    pulse = np.asarray(pulse, dtype=float)
    return np.array([pulse[index::-per_ui].sum() for index in range(len(pulse))])


def channel_taps(folder, step=CHANNEL_STEP):
    """(far-end pulse response every STEP, pad step response every SHAPE_STEP), both from the
    middle of the pulse's leading ramp. The pad step is scaled to 1 at 2 SHAPE_HALF, where the
    driver's pad steps are scaled too."""
    # one UI of 1 V behind the driver's 50 ohm a side, with 2 ps ramps, so that the model can put
    # the driver's own edge on it
    deck = channel.pulse_deck(edge=PULSE_RAMP, stop=PULSE_START + CHANNEL_RECORD, data_file="pulse.data",
                              title="* channel pulse response for the model")
    spice.run(deck, folder, "pulse")
    t, wave = waves.load(folder / "pulse.data", ["source", "far", "pad"])
    origin = PULSE_START + PULSE_RAMP / 2
    count = int(CHANNEL_RECORD / step)
    grid = origin + step * np.arange(count)
    if grid[-1] > t[-1]:
        raise FlowError("the channel run is shorter than its tap record")
    per_ui = int(round(UI / SHAPE_STEP))
    fine = origin + SHAPE_STEP * np.arange(int(CHANNEL_RECORD / SHAPE_STEP))
    pad = pulse_steps(np.interp(fine, t, wave["pad"]), per_ui)
    scale = pad[int(round(2 * SHAPE_HALF / SHAPE_STEP))]
    if not 0.3 < scale < 0.7:
        raise FlowError(f"the pads take {scale:.3g} of the source step, where 50 ohm into the channel gives about 0.5")
    return np.interp(grid, t, wave["far"]), pad / scale


# Driver swing and edge

# Both codes run at the 10 Gb/s UI: the edge in ps does not depend on the rate, and four-bit runs
# of 400 ps settle even the 5 Gb/s code's 60 ps edge. After the driver bench's first 8 bits this
# leaves one full rise and one full fall.
DRIVER_BITS = driverdeck.PATTERN[:20]


# Driver launch shape

# Each code's pad step is kept from SHAPE_HALF before its middle crossing to SHAPE_HALF after, which
# holds the slow tail of the legs that switch late along the pre-drivers' RC line.
SHAPE_STEP = 2e-12
SHAPE_HALF = 160e-12
SHAPE_POINTS = int(round(2 * SHAPE_HALF / SHAPE_STEP)) + 1
# curvature penalty of the deconvolution, against a pad pole of about 5 ps
SHAPE_SMOOTHING = 1e-3


def pad_steps(t, pad, ui, bits, lead=driverdeck.LEAD):
    """Mean pad step, 0 to 1, of the edges after the driver bench's start-up bits, every SHAPE_STEP
    from SHAPE_HALF before each edge's middle crossing to SHAPE_HALF after. Each edge is scaled
    by its own two ends."""
    offsets = (np.arange(SHAPE_POINTS) - (SHAPE_POINTS - 1) / 2) * SHAPE_STEP
    steps = []
    for n in range(driverdeck.SKIP_BITS, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        middle = driverdeck.crossing(t, pad, lead + n * ui, lead + (n + 2) * ui)
        if middle is None:
            raise FlowError(f"the pad does not cross within two UI of the edge at bit {n}")
        if middle - SHAPE_HALF < t[0] or middle + SHAPE_HALF > t[-1]:
            raise FlowError(f"the driver run does not hold the edge at bit {n} whole")
        values = np.interp(middle + offsets, t, pad)
        change = values[-1] - values[0]
        if abs(change) < 0.05:
            raise FlowError(f"the edge at bit {n} moves the pads by {change * 1e3:.1f} mV only")
        steps.append((values - values[0]) / change)
    if len(steps) < 2:
        raise FlowError("the driver run holds fewer than two whole edges")
    return np.mean(steps, axis=0)


def launch_shape(pad_shape, pad_response, smoothing=SHAPE_SMOOTHING):
    """The launch step (0 to 1, behind 50 ohm) whose response at the pad is PAD_SHAPE, given the
    pad's response PAD_RESPONSE to a unit launch step, both every SHAPE_STEP.

    The channel taps already hold the pad's pole, so the launch must not hold it again. The shape
    is found by least squares with a light penalty on its curvature, and its ends are held at 0
    and 1. Each rise between two points is taken to act from their middle, so the response is
    averaged over neighbouring points."""
    pad_shape = np.asarray(pad_shape, dtype=float)
    pad_response = np.asarray(pad_response, dtype=float)
    count = len(pad_shape)
    if len(pad_response) <= count or not np.all(np.isfinite(pad_shape)) or not np.all(np.isfinite(pad_response)):
        raise FlowError("the pad step or the pad response is short or not finite")
    middle = (pad_response[:-1] + pad_response[1:]) / 2
    convolution = np.zeros((count, count))
    for row in range(count):
        convolution[row, :row + 1] = middle[row::-1]
    difference = np.eye(count) - np.eye(count, k=-1)
    curvature = (np.eye(count) - 2 * np.eye(count, k=1) + np.eye(count, k=2))[:-2]
    ends = np.zeros((2, count))
    ends[0, 0] = ends[1, -1] = 1e3
    system = np.vstack([convolution @ difference, math.sqrt(smoothing) * curvature, ends])
    target = np.concatenate([pad_shape, np.zeros(count - 2), [0.0, 1e3]])
    shape = np.linalg.lstsq(system, target, rcond=None)[0]
    if np.max(np.abs(convolution @ difference @ shape - pad_shape)) > 0.02:
        raise FlowError("no launch step reproduces the pad step within 2%")
    shape[0], shape[-1] = 0.0, 1.0
    return shape


def driver_figures(header, netlist, rate, code, folder):
    """(swing in Vppd, mean 20-80% edge in s, pad step) of the driver at CODE, into the channel."""
    ui = driverdeck.RATES["10G"]
    name = f"driver_{rate.lower()}"
    text, names = driverdeck.deck(header, netlist, code, ui, DRIVER_BITS, f"{name}.data", False)
    # 2 ps steps move the 20-80% times by under 0.1 ps and halve the run
    text, count = re.subn(r"^tran 1p (\S+) 0 1p$", r"tran 1p \1 0 2p", text, flags=re.M)
    if count != 1:
        raise FlowError("the driver bench's deck has no transient line of the expected form")
    clean(spice.run(text, folder, name), folder, name)
    t, wave = waves.load(Path(folder) / f"{name}.data", names)
    result = driverdeck.measure(t, wave, ui, DRIVER_BITS, [ui])
    if not all(math.isfinite(result[name]) for name in ("swing", "rise", "fall")):
        raise FlowError(f"the driver run at {rate} gave no swing or no edge")
    pad = pad_steps(t, wave["padp"] - wave["padn"], ui, DRIVER_BITS)
    return result["swing"], (result["rise"] + result["fall"]) / 2, pad


# Tails at wake

TAIL_RELEASE = 100e-12
TAIL_STOP = 16e-9
TAIL_EDGE = 60e-12


def tail_deck(header, netlist, code, data_file):
    """The driver from an idle operating point (tail_en low) with its input held at 1, released
    by a 60 ps edge through 50 ohm."""
    ramp = TAIL_EDGE / 0.6
    return "\n".join([
        "* driver tail release",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vref vref 0 {vcc}",
        f"vtail tail_src 0 pwl(0 0 {TAIL_RELEASE * 1e12:.0f}p 0 {(TAIL_RELEASE + ramp) * 1e12:.0f}p {{vdd}})",
        "rtail tail_src tail_en 50",
        "iib vdd ib 100u",
        f".nodeset v(ib)={NODESET['ib_drv']}",
        *driverdeck.edge_pins(code),
        *level("dp", True), *level("dn", False),
        "xdut dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd 0 driver",
        *driverdeck.load(),
        ".control",
        "set num_threads=1",
        f"tran 20p {TAIL_STOP * 1e12:.0f}p 0 20p",
        f"wrdata {data_file} v(padp)-v(padn)",
        ".endc",
        ".end"]) + "\n"


def settling_constant(t, v, start, final):
    """Time from START until v first reaches 1 - 1/e of FINAL, the time constant of a single pole
    that starts there."""
    if abs(final) < 1e-3:
        raise FlowError("the settled level is zero")
    inside = t >= start
    t, v = t[inside], v[inside] / final
    target = 1 - math.exp(-1)
    above = np.flatnonzero(v >= target)
    if len(above) == 0:
        raise FlowError(f"the pads reached only {v.max():.0%} of their level in {t[-1] - start:.3g} s")
    i = above[0]
    if i == 0:
        raise FlowError("the pads were already up at the release")
    return float(t[i - 1] + (target - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]) - start)


def tail_settle(header, netlist, code, swing, folder):
    """Time constant of the pad level after tail_en rises, against the settled level swing/2."""
    spice.run(tail_deck(header, netlist, code, "tail.data"), folder, "tail")
    t, wave = waves.load(folder / "tail.data", ["pad"])
    return settling_constant(t, wave["pad"], TAIL_RELEASE, swing / 2)


# Bias start-up

BIAS_RAMP = 100e-9
BIAS_STOP = 3e-6
BLOCK_OUTPUTS = ["ls0", "ls1", "ls2", "ls3", "ls4", "ls5", "ls6", "ls7", "mux4e", "mux4o", "mux2", "ckbuf", "drv", "det"]


def bias_deck(header, netlist, data_file):
    """The bias block from power-up: vdd ramps in 100 ns, iref is a 100 uA source, and every
    output feeds a reference like the one it meets in its block."""
    lines = ["* bias start-up",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"vvdd vdd 0 pwl(0 0 {BIAS_RAMP * 1e9:.0f}n {{vdd}})",
             "vvcc vcc 0 {vcc}",
             "iiref 0 iref 100u",
             "riref iref 0 1meg",
             "xdut iref bias_ok " + " ".join(f"ib_{name}" for name in BLOCK_OUTPUTS) + " vdd vcc 0 bias"]
    for name in BLOCK_OUTPUTS:
        if name.startswith("ls"):
            # level_shifter: NMOS diode and its always-on switch
            lines += [f"xdiode_{name} ib_{name} ib_{name} source_{name} 0 sg13_lv_nmos w=5u l=0.5u ng=2",
                      f"xswitch_{name} source_{name} vdd 0 0 sg13_lv_nmos w=2u l=0.13u"]
        else:
            lines.append(f"xdiode_{name} ib_{name} ib_{name} 0 0 npn13G2 Nx=1")
    lines += [".control",
              "set num_threads=1",
              f"tran 1n {BIAS_STOP * 1e6:.0f}u",
              f"wrdata {data_file} v(bias_ok) v(vdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def bias_up(header, netlist, folder):
    """Time from the start of the vdd ramp to bias_ok crossing half the rail."""
    spice.run(bias_deck(header, netlist, "bias.data"), folder, "bias")
    t, wave = waves.load(folder / "bias.data", ["ok", "vdd"])
    half = wave["vdd"][-1] / 2
    if wave["ok"][-1] < half:
        raise FlowError("bias_ok never rose")
    above = np.flatnonzero(wave["ok"] >= half)
    risen = above[np.flatnonzero(np.diff(np.concatenate(([-1], above))) > 1)[-1]]
    if risen == 0:
        raise FlowError("bias_ok was high from the start")
    ok, before = wave["ok"][risen], wave["ok"][risen - 1]
    return float(t[risen - 1] + (half - before) / (ok - before) * (t[risen] - t[risen - 1]))


# Detector

FILTER_FIT_STOP = 20e6


def filter_deck(header, netlist, common_mode, data_file):
    """AC from the pads to the filter's output, with the detector biased and wclk held low."""
    return "\n".join([
        "* duty detector filter",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iib vdd ib 100u",
        f".nodeset v(ib)={NODESET['ib_det']}",
        f"vcm cm 0 {common_mode:.4f}",
        "vp padp cm dc 0 ac 0.5",
        "vn padn cm dc 0 ac 0.5 180",
        "vclock wclk_src 0 0",
        "rclock wclk_src wclk 50",
        "xdet padp padn wclk ib up vcc vdd 0 duty_detector",
        ".control",
        "set num_threads=1",
        "ac dec 20 100k 1g",
        f"wrdata {data_file} v(xdet.f2p)-v(xdet.f2n)",
        ".endc",
        ".end"]) + "\n"


def two_poles(freq, transfer, stop=FILTER_FIT_STOP):
    """(tau1, tau2), larger first, of a transfer g/((1 + s tau1)(1 + s tau2)) given at FREQ.

    1/H is g' (1 + s (tau1 + tau2) + s^2 tau1 tau2): its imaginary part over w and its real part
    against w^2 are fitted by least squares below STOP."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    inside = (freq > 0) & (freq <= stop)
    if np.count_nonzero(inside) < 4:
        raise FlowError("too few points below the fit's stop frequency")
    omega = 2 * np.pi * freq[inside]
    inverse = 1 / transfer[inside]
    slope = float(np.sum(inverse.imag * omega) / np.sum(omega ** 2))
    curve = np.polyfit(omega ** 2, inverse.real, 1)
    scale = float(curve[1])
    total, product = slope / scale, -float(curve[0]) / scale
    if not (scale > 0 and total > 0 and product > 0 and total ** 2 >= 4 * product):
        raise FlowError(f"the filter is not two real poles (sum {total:.3g} s, product {product:.3g} s^2)")
    root = math.sqrt(total ** 2 - 4 * product)
    return (total + root) / 2, (total - root) / 2


def filter_constants(header, netlist, common_mode, folder):
    spice.run(filter_deck(header, netlist, common_mode, "filter.data"), folder, "filter")
    freq, transfer = channel.read_ac(folder / "filter.data")
    return two_poles(freq, transfer)


# Parameter file

SCALARS = ["driver_swing_10g_vppd", "driver_swing_5g_vppd", "driver_edge_10g_s", "driver_edge_5g_s",
           "code_10g", "code_5g", "skew_raw_s", "skew_per_code_s", "detector_offset_v", "detector_sign",
           "detector_tau1_s", "detector_tau2_s", "tail_settle_s", "bias_up_s", "serial_delay_s",
           "channel_step_s", "noise_rms_v", "jitter_rms_s", "driver_shape_step_s", "edge_into_lone_s",
           "edge_out_of_lone_s"]
SHAPE_RATES = ("10g", "5g")


def write_params(values, taps, shapes, path, command):
    """Writes the model's parameter file: the generating command on the first line, then one
    'name value' a line. Every scalar name must be in VALUES, and nothing else, and SHAPES holds
    the launch step of each rate."""
    missing = [name for name in SCALARS if name not in values]
    unknown = [name for name in values if name not in SCALARS]
    if missing or unknown:
        raise FlowError(f"parameters missing {missing}, unknown {unknown}")
    if sorted(shapes) != sorted(SHAPE_RATES):
        raise FlowError(f"launch shapes are needed for {SHAPE_RATES}, not {sorted(shapes)}")
    lines = [f"# generated by: {command}"]
    for name in SCALARS:
        value = values[name]
        lines.append(f"{name} {int(value)}" if name.startswith("code_") or name == "detector_sign"
                     else f"{name} {value:.6e}")
    lines += [f"channel_tap_{index} {tap:.6e}" for index, tap in enumerate(taps)]
    for rate in SHAPE_RATES:
        lines += [f"driver_shape_{rate}_{index} {value:.6e}" for index, value in enumerate(shapes[rate])]
    Path(path).write_text("\n".join(lines) + "\n")


# Serialiser pipeline

# Bit 0 of a half word leaves ser2 on a rising edge of wclk and meets five half-rate retiming
# stages: hclk and c625 in cmos_mux4, c1g25 and c2g5 in cml_mux4, and c5g in cml_mux2, each
# taking it on its rising edge and sending it in its low half. With the lane deck's clock phases,
# which are centred at tt and kept at every corner, that puts bit 0 in the cml_mux2 selector from
# the falling crossing of c5g 42 periods after the c5g edge that follows the wclk edge.
PIPELINE_C5G_PERIODS = 42


def pipeline_delay():
    """From the wclk crossing that sends a half word to the c5g falling crossing that sends its bit 0."""
    clocks = {clock.name: clock for clock in lanedeck.CLOCKS}
    crossing = lanedeck.rising_crossing
    period = clocks["c5g"].divide / F5G
    return crossing(clocks["c5g"]) + period / 2 + PIPELINE_C5G_PERIODS * period - crossing(clocks["wclk"])


# Block runs

NOISE_RMS = 1e-3
JITTER_RMS = 1e-12


def header_value(header, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.M)
    if not match:
        raise FlowError(f"the header {header} sets no {name}")
    return float(match.group(1))


def block_parameters(header, netlist, folder):
    """Every parameter of the model from short runs of the blocks at the header's corner.

    Returns (values, taps, shapes, seconds): the scalars by name, the channel taps, the launch step
    of each rate, and the CPU seconds of each group of runs. The noise and jitter are assumptions, not results."""
    folder = Path(folder)
    vdd = header_value(header, "vdd")
    stored = codes.stored_codes()
    values = {"code_10g": int(stored["10G"], 2), "code_5g": int(stored["5G"], 2),
              "channel_step_s": CHANNEL_STEP, "noise_rms_v": NOISE_RMS, "jitter_rms_s": JITTER_RMS}
    seconds = {}
    mark = spice.cpu_seconds()

    def lap(name):
        nonlocal mark
        now = spice.cpu_seconds()
        seconds[name] = now - mark
        mark = now

    # driver
    pads = {}
    for rate in ("10G", "5G"):
        swing, edge, pads[rate.lower()] = driver_figures(header, netlist, rate, stored[rate], folder / "driver")
        values[f"driver_swing_{rate.lower()}_vppd"] = swing
        values[f"driver_edge_{rate.lower()}_s"] = edge
    lap("driver")

    # clock buffer and final mux
    raw, per_code, clock_delay, lone = skew(header, netlist, vdd, stored["10G"], folder / "skew")
    values["skew_raw_s"] = raw
    values["skew_per_code_s"] = per_code
    values["serial_delay_s"] = pipeline_delay() + clock_delay
    values["edge_into_lone_s"], values["edge_out_of_lone_s"] = lone
    lap("skew")

    # tails and bias
    values["tail_settle_s"] = tail_settle(header, netlist, stored["10G"], values["driver_swing_10g_vppd"],
                                          folder / "tail")
    lap("tail")
    values["bias_up_s"] = bias_up(header, netlist, folder / "bias")
    lap("bias")

    # detector
    levels = detector.pad_levels(header, netlist, folder / "detector", stored["10G"])
    trip, sign = detector.trip_point(header, netlist, folder / "detector", levels["common_mode"])
    values["detector_offset_v"] = trip
    values["detector_sign"] = sign
    values["detector_tau1_s"], values["detector_tau2_s"] = filter_constants(
        header, netlist, levels["common_mode"], folder / "filter")
    lap("detector")

    # channel, and each rate's launch step with the pad's pole taken out
    taps, pad_response = channel_taps(folder / "channel")
    values["driver_shape_step_s"] = SHAPE_STEP
    shapes = {rate: launch_shape(pad, pad_response) for rate, pad in pads.items()}
    lap("channel")
    return values, taps, shapes, seconds


# Model run

MODEL_SOURCES = ["model/lane_model.sv", "model/model_tb.sv", "rtl/lane_ctrl.sv"]
RUN_US = 40.0


def run_model(params, folder, run_us=RUN_US, plusargs=()):
    """Runs lane_ctrl on the model with the parameter file PARAMS and returns its figures. PLUSARGS
    go to vvp as well (for example +far_dump=PATH).

    A run that never reaches ready still returns figures (training_us is then the run length), but
    a model that stops on an error raises FlowError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image),
                            *[str(ROOT / source) for source in MODEL_SOURCES]],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise FlowError(f"iverilog failed:\n{built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}", f"+run_us={run_us:g}",
                           *plusargs], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise FlowError(f"the model run failed (exit {done.returncode}):\n{tail}")
    found = spice.figures(log)
    for name in ("training_us", "trained", "wake_word_clocks"):
        if name not in found:
            raise FlowError(f"the model run printed no {name}")
    return found


def flow(header, netlist, folder):
    """Block runs at the header's corner, then lane_ctrl on the model from reset.

    HEADER and NETLIST are the corner's models and the cells (bias, clock_buffer, cml_mux2,
    driver, duty_detector); FOLDER takes every run. Returns a dict of figures by name: the
    model's (training_us, wake_word_clocks, duty_code, code_10g, code_5g, eye_height_mv,
    eye_width_ui, ber_estimate_log10, ...), every parameter under its own name, and the CPU
    seconds of the block runs (block_cpu_seconds, and cpu_NAME_seconds for each group) and of the
    model (model_cpu_seconds). The parameter file is FOLDER/model_params.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values, taps, shapes, seconds = block_parameters(header, netlist, folder)
    params = folder / "model_params.txt"
    write_params(values, taps, shapes, params, f"benches/modelflow.py flow at {Path(header).resolve()}")
    before = spice.cpu_seconds()
    figures = run_model(params, folder / "model")
    figures["model_cpu_seconds"] = spice.cpu_seconds() - before
    figures.update(values)
    figures["block_cpu_seconds"] = sum(seconds.values())
    figures.update({f"cpu_{name}_seconds": value for name, value in seconds.items()})
    return figures
