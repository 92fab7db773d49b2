#!/usr/bin/env python3
"""Idle currents, idle power and wake settling of the lane's gated part."""
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lanedeck  # noqa: E402
from benches.driverdeck import NAN_LINE  # noqa: E402
from tools import codes, spice, waves  # noqa: E402

UI = lanedeck.UI
WORD = 32 / lanedeck.F5G

# Timing of the logic front's outputs: d_cosim's delay (the kit flop's clock-to-Q) and the ramp of
# its output bridges, as in benches/logic_front.sp
CLOCK_TO_Q = 190e-12
BRIDGE_RAMP = 33e-12
# cmos_mux4's output stage, from its selector to the lane node
MUX4_OUT = 100e-12
# data must reach a CMOS retiming stage this long before its capturing edge
SETUP = 150e-12

# lane_ctrl registers the write of idle = 0 on one word-clock edge, and its state, tail_en, clk_en
# and the word move on the next one.
WORDS_TO_TAIL_EN = 1

# the block references that the gated blocks kick at wake, bias outputs outside the blocks
REFERENCES = ["ib_ls0", "ib_mux4e", "ib_mux2", "ib_ckbuf", "ib_drv"]

GATED = ["shifter", "mux4cml", "mux2", "clockbuf", "driver"]
BLOCK_NAMES = {"shifter": "level shifters", "mux4cml": "cml_mux4 x2", "mux2": "cml_mux2",
               "clockbuf": "clock_buffer", "driver": "driver", "bias": "bias", "detector": "duty_detector"}

# idle check
IDLE_SHARE = 0.01
# A rail that carries under 1 uA while running holds only leakage and gate current, so its idle
# current is held to this floor instead of to 1% of a leakage figure.
LEAKAGE_FLOOR = 1e-6

# settling
TOLERANCE = 0.10
FINAL_BITS = 64
MIN_SWING = 0.1
# a reference counts as settled within this of its final level
REFERENCE_BAND = 5e-3
# release run at ss
STOP = 40e-9
MAX_STEP = 10e-12
# pseudo-transient steps, the second one taken when the first passes through the NaN
OPTRAN_STEPS = (0.25e-9, 0.1e-9)

# Duty codes that the logic found on the model at each point (README), so the clock buffer runs
# with the code it holds in idle. The code moves the even/odd timing, not the swing, so another
# temperature takes the nearest point's code. WAKE_DUTY overrides.
TRAINED_DUTY = {("tt", 27): 46, ("ss", 105): 42, ("ss", -20): 48, ("ff", -20): 50}

# The detector's reference nodeset of the lane deck
NODESETS = dict(lanedeck.NODESET, ib_det=0.89)

# Level-shifter inputs that carry 1 in the clock pattern. Lane k carries word bits k, k + 8, k + 16
# and k + 24 of each half word, and the pattern's word has its even bits at 1.
PATTERN_LANES = [k for k in range(8) if (0x5555_5555 >> k) & 1]


class BenchError(RuntimeError):
    pass


# Bench timeline

def crossings(clock):
    """(first rising crossing, first falling crossing, period) of a lane-deck clock."""
    period = clock.divide / lanedeck.F5G
    rising = lanedeck.rising_crossing(clock)
    return rising, rising + clock.high * period, period


def next_crossing(clock, after, rising=True):
    """The first rising (or falling) crossing of CLOCK later than AFTER."""
    first_rise, first_fall, period = crossings(clock)
    first = first_rise if rising else first_fall
    return first + (math.floor((after - first) / period) + 1) * period


def clock(name):
    for candidate in lanedeck.CLOCKS:
        if candidate.name == name:
            return candidate
    raise BenchError(f"the lane deck has no clock {name}")


def lane_arrival(send_edge):
    """When bit 0 of the half word that ser2 sends on the wclk edge SEND_EDGE reaches the level
    shifters. cmos_mux4 takes it on a rising hclk edge and sends it from the falling one, then does
    the same on c625."""
    t = send_edge + CLOCK_TO_Q
    for name in ("hclk", "c625"):
        capture = next_crossing(clock(name), t + SETUP)
        t = next_crossing(clock(name), capture, rising=False)
    return t + MUX4_OUT


@dataclass
class Timeline:
    """Release events, in s of the transient. The word-clock edge that registers the release lies
    WORDS_TO_TAIL_EN word clocks before the first one simulated, since the lane sits in idle in
    between."""
    release_edge: float
    tails: float
    lanes: float

    @property
    def registered(self):
        return self.release_edge - WORDS_TO_TAIL_EN * WORD


def timeline():
    release_edge = crossings(clock("wclk"))[0]
    return Timeline(release_edge=release_edge, tails=release_edge + CLOCK_TO_Q,
                    lanes=lane_arrival(release_edge + WORD))


# Deck

def ps(seconds):
    return f"{round(seconds * 1e12):d}p"


def bridge_source(name, node, high_before, change=None):
    """A logic output as the front's bridge drives it, from vdd to 0 or back at CHANGE."""
    start, end = ("{vdd}", "0") if high_before else ("0", "{vdd}")
    if change is None:
        return f"v{name} {node} 0 {start}"
    return f"v{name} {node} 0 pwl(0 {start} {ps(change)} {start} {ps(change + BRIDGE_RAMP)} {end})"


def duty_code(process, temp):
    """The trained code of the point, or of the nearest temperature of its process."""
    override = os.environ.get("WAKE_DUTY")
    if override:
        code = int(override)
    else:
        known = [(abs(known_temp - temp), code) for (known_process, known_temp), code in TRAINED_DUTY.items()
                 if known_process == process]
        if not known:
            raise BenchError(f"no trained duty code for process {process}, so set WAKE_DUTY")
        code = min(known)[1]
    if not -64 <= code <= 63:
        raise BenchError(f"duty code {code} is outside -64 to 63")
    return code


class Gated(lanedeck.Lane):
    """The lane deck's blocks from the level shifters on, with bias and detector. cmos_mux4, its
    clock gate and the logic are left out, and bench sources through kit cells stand in."""

    @property
    def supplies(self):
        return [rail for rail in super().supplies if rail[0] != "mux4cmos"]

    def blocks(self):
        dropped = ("xlogic", "xclockgate", "xmux4cmos", "* logic")
        return [line for line in super().blocks() if not line.startswith(dropped)]


def logic_sources(times, wake, code):
    """tail_en, clk_en, the lanes, en and duty, each from a bench source through the kit cell
    that the logic front has on it."""
    en = codes.stored_codes()["10G"]
    change = times.tails if wake else None
    lines = ["* logic outputs, active low through kit inverters as in the logic front",
             bridge_source("tail_en_drv", "tail_en_n_drv", True, change),
             bridge_source("clk_en_drv", "clk_en_n_drv", True, change),
             "xinv_tail_en tail_en tail_en_n_drv vdd_logic 0 sg13g2_inv_16",
             "xinv_clk_en clk_en clk_en_n_drv vdd_logic 0 sg13g2_inv_4",
             "cw_tail_en tail_en 0 30f",
             "cw_clk_en clk_en 0 20f"]
    for k in range(8):
        rises = wake and k in PATTERN_LANES
        lines += [bridge_source(f"lane{k}_drv", f"lane{k}_n_drv", True, times.lanes if rises else None),
                  f"xinv_lane{k} lane{k} lane{k}_n_drv vdd_logic 0 sg13g2_inv_1",
                  f"cw_lane{k} lane{k} 0 3f"]
    lines.append("* stored 10 Gb/s edge code and the duty code, static")
    lines += [f"ven{k} en{k} 0 {{{'vdd' if en[4 - k] == '1' else 0}}}" for k in range(5)]
    bits = code % 128
    lines += [f"vduty{k} duty{k} 0 {{{'vdd' if bits >> k & 1 else 0}}}" for k in range(7)]
    return lines


def currents(setup):
    return [(f"{block}_{rail}", f"i(v_{block}_{rail})") for block, rail, _ in setup.supplies]


def deck(setup, header, netlist, stop=None, optran_step=OPTRAN_STEPS[0], max_step=None):
    """The gated part in idle. With STOP it is released at the timeline's edge and runs the
    clock pattern to STOP; without, it takes the idle operating point and then one with the tails
    on."""
    wake = stop is not None
    times = timeline()
    root = str(ROOT)
    lines = ["* lissom-slew wake bench: the lane's gated part from idle",
             f".include {header}",
             f".include {netlist}",
             f".include {lanedeck.STDCELLS}",
             f".include {root}/channel/channel.sp"]
    lines += setup.supply_sources()
    lines += setup.clock_sources()
    lines += logic_sources(times, wake, setup.duty)
    lines += setup.blocks()
    lines.append(".nodeset " + " ".join(f"v({node})={volts}" for node, volts in NODESETS.items()))
    # The operating points alone take trtol 3, because at ngspice's 7 the pseudo-transient with the
    # tails on ran an npn13G2's thermal node out of range at tt and ff. The release run keeps 7, and
    # tools/spice.py lowers it if its pseudo-transient fails.
    lines += [".options method=gear reltol=1e-3" + ("" if wake else " trtol=3"),
              ".control",
              "set num_threads=1",
              # Newton fails here as on the lane, and the lane's 0.5 ns pseudo-transient steps send
              # the idle driver legs' self-heating to NaN at the first step. 400 ns cover the clock
              # buffer's cascode gate, which reaches its clamp after about 300 ns.
              f"optran 0 0 0 {optran_step * 1e9:g}n 400n 0"]
    names = currents(setup)
    if wake:
        vectors = [vector for _, vector in names] + ["v(padp)-v(padn)", "v(dp)-v(dn)", "v(tail_en)"]
        vectors += [f"v({node})" for node in REFERENCES]
        lines += [f"tran 1p {stop * 1e12:.0f}p 0 {(max_step or MAX_STEP) * 1e12:.0f}p",
                  "wrdata wake.txt " + " ".join(vectors)]
    else:
        lines.append("op")
        lines += [f"let idle_{name} = {vector}" for name, vector in names]
        lines.append("print " + " ".join(f"idle_{name}" for name, _ in names))
        lines += ["alter vtail_en_drv dc=0", "alter vclk_en_drv dc=0",
                  f"optran 0 0 0 {optran_step * 1e9:g}n 400n 0", "op"]
        lines += [f"let running_{name} = {vector}" for name, vector in names]
        lines.append("print " + " ".join(f"running_{name}" for name, _ in names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gated(vdd, vcc, duty):
    """The gated part with the bench clocks that it uses: wclk for the detector and the CML
    clocks. hclk and c625 went to cmos_mux4 alone."""
    clocks = [c for c in lanedeck.CLOCKS if c.name in ("wclk", "c1g25", "c2g5", "c5g")]
    return Gated(bits=0, vdd=vdd, vcc=vcc, duty=duty, clocks=clocks)


# Measurement

def bit_phase(t, v, start, stop, ui=UI):
    """Phase within the UI of the zero crossings of v between START and STOP, as a circular mean."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    change = np.flatnonzero(np.sign(values[1:]) * np.sign(values[:-1]) < 0)
    if len(change) < 4:
        raise BenchError(f"{len(change)} crossings from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                         "too few to find the bit phase")
    before, after = values[change], values[change + 1]
    crossing = times[change] - before * (times[change + 1] - times[change]) / (after - before)
    angle = 2 * np.pi * crossing / ui
    return float(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) / (2 * np.pi) * ui)


def bit_samples(t, v, start, ui=UI, phase=None, window=None):
    """Sample times and values of v at the middle of every UI from START to the end. The phase
    comes from the crossings of the last WINDOW of the run unless given."""
    t, v = waves.checked(t, v, BenchError)
    if phase is None:
        phase = bit_phase(t, v, t[-1] - (window or FINAL_BITS * ui), t[-1], ui)
    first = phase + ui / 2
    first += math.ceil((start - first) / ui) * ui
    times = np.arange(first, t[-1], ui)
    if len(times) < 2:
        raise BenchError("the run holds fewer than two bits after the start")
    return times, np.interp(times, t, v)


@dataclass
class Settling:
    time: float          # sample time of the first bit of the settled run, s
    final: float         # mean swing of the last FINAL_BITS bits
    drift: float         # final minus the mean of the FINAL_BITS bits before, relative to final
    first_bit: float     # sample time of the first bit that swings half the final value


def settling(times, swings, final_bits=FINAL_BITS, tolerance=TOLERANCE, min_final=0.0):
    """When a bit-by-bit swing stays within TOLERANCE of its final value, taken as the mean of
    the last FINAL_BITS bits. The run must settle before those bits and hold twice as many."""
    times = np.asarray(times, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if times.shape != swings.shape or times.ndim != 1:
        raise BenchError(f"times and swings differ in shape: {times.shape} and {swings.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(swings))):
        raise BenchError("the swings hold NaN or inf")
    if len(swings) < 2 * final_bits:
        raise BenchError(f"{len(swings)} bits, fewer than twice the {final_bits} final ones")
    final = float(np.mean(swings[-final_bits:]))
    if not final > min_final:
        raise BenchError(f"the final swing is {final:.4g}, not above {min_final:.4g}")
    earlier = float(np.mean(swings[-2 * final_bits:-final_bits]))
    outside = np.flatnonzero(np.abs(swings - final) > tolerance * final)
    first = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if first > len(swings) - final_bits:
        raise BenchError(f"the swing leaves the {tolerance:.0%} band at "
                         f"{times[outside[-1]] * 1e9:.2f} ns, inside the final {final_bits} bits")
    half = np.flatnonzero(swings >= final / 2)
    return Settling(time=float(times[first]), final=final, drift=(final - earlier) / final,
                    first_bit=float(times[half[0]]))


def swing_settling(t, v, start, final_bits=FINAL_BITS, min_final=MIN_SWING):
    """Settling of the differential swing of the clock pattern, |v(n) - v(n - 1)| bit by bit."""
    times, values = bit_samples(t, v, start, window=final_bits * UI)
    return settling(times[1:], np.abs(np.diff(values)), final_bits, min_final=min_final)


def per_bit_means(t, i, start, ui=UI):
    """Mean of i over each UI from START, with the UI's middle time."""
    t, i = waves.checked(t, i, BenchError)
    edges = np.arange(start, t[-1], ui)
    if len(edges) < 2:
        raise BenchError("the run holds fewer than two UI after the start")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    area = np.interp(edges, t, cumulative)
    return edges[:-1] + ui / 2, np.diff(area) / ui


def idle_check(idle, running, share=IDLE_SHARE, floor=LEAKAGE_FLOOR):
    """(rail, idle, limit) of every rail whose idle current is over its limit: SHARE of its
    running current, or FLOOR for a rail that carries only leakage while running."""
    missing = sorted(set(idle) ^ set(running))
    if missing or not idle:
        raise BenchError(f"idle and running currents differ in their rails: {missing or 'none given'}")
    failures = []
    for rail in idle:
        now, run = idle[rail], running[rail]
        if not (math.isfinite(now) and math.isfinite(run)):
            raise BenchError(f"{rail}: a current is not a number (idle {now}, running {run})")
        limit = max(share * abs(run), floor)
        if abs(now) > limit:
            failures.append((rail, now, limit))
    return failures


def idle_power(idle, setup):
    """Power from both rails, in W, of every block at the idle operating point."""
    total = 0.0
    for block, rail, volts in setup.supplies:
        total += idle[f"{block}_{rail}"] * volts
    return total


# Bench

def run_deck(setup, header, netlist, rundir, stop, max_step=None):
    """Runs the deck. tools/spice.run already retries a failed pseudo-transient at finer steps;
    a run that passes through the self-heating NaN is run once more at the finest step."""
    for attempt, step in enumerate(OPTRAN_STEPS):
        last = attempt == len(OPTRAN_STEPS) - 1
        text = deck(setup, header, netlist, stop, optran_step=step, max_step=max_step or MAX_STEP)
        log = spice.run(text, rundir, "wake")
        if NAN_LINE.lower() not in log.lower():
            return log
        if last:
            raise BenchError(f"{rundir}/wake.log: the operating point passed through '{NAN_LINE}'")
        print(f"wake: the operating point passed through the NaN at {step * 1e9:g} ns steps", file=sys.stderr)
    raise BenchError("no pseudo-transient step left")


def logged(log, prefix, setup):
    found = spice.figures(log)
    values = {}
    for name, _ in currents(setup):
        if f"{prefix}_{name}" not in found:
            raise BenchError(f"{prefix}_{name} is missing from the log")
        values[name] = found[f"{prefix}_{name}"]
    return values


def wake_figures(rundir, setup, times):
    """Idle currents at time 0, running currents and settling from the release run."""
    names = [name for name, _ in currents(setup)] + ["pad", "driver_in", "tail_en", *REFERENCES]
    t, wave = waves.load(rundir / "wake.txt", names)
    final_start = t[-1] - FINAL_BITS * UI
    idle = {name: float(wave[name][0]) for name, _ in currents(setup)}
    running = {name: float(np.mean(wave[name][t >= final_start])) for name, _ in currents(setup)}

    pads = swing_settling(t, wave["pad"], times.tails)
    driver_in = swing_settling(t, wave["driver_in"], times.tails)
    figures = {"settle_ns": (pads.time - times.registered) * 1e9,
               "tail_en_to_settle_ns": (pads.time - times.tails) * 1e9,
               "pattern_at_pads_ns": (pads.first_bit - times.registered) * 1e9,
               "final_swing_mvppd": pads.final * 1e3,
               "final_drift_pct": pads.drift * 100,
               "final_bits": FINAL_BITS,
               "driver_in_settle_ns": (driver_in.time - times.registered) * 1e9,
               "driver_in_swing_mvppd": driver_in.final * 1e3,
               "run_ns": t[-1] * 1e9}
    for block in GATED:
        middles, means = per_bit_means(t, wave[f"{block}_vcc"], times.tails)
        block_settling = settling(middles, means)
        figures[f"{block}_current_settle_ns"] = (block_settling.time - times.registered) * 1e9
    for node in REFERENCES:
        level = wave[node]
        final = float(np.mean(level[t >= final_start]))
        after = t >= times.tails
        figures[f"{node}_droop_mv"] = (final - float(np.min(level[after]))) * 1e3
        away = np.flatnonzero(after & (np.abs(level - final) > REFERENCE_BAND))
        settled = t[min(away[-1] + 1, len(t) - 1)] if len(away) else times.tails
        figures[f"{node}_settle_ns"] = (settled - times.registered) * 1e9
    return idle, running, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, default=STOP * 1e9,
                        help="length of the release run at ss")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help="largest time step of the release run")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        process = os.environ["SIGNOFF_PROCESS"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"wake: {missing} is not set; run it through signoff sim or signoff run")

    before = spice.cpu_seconds()
    try:
        setup = gated(vdd, vcc, duty_code(process, temp))
        times = timeline()
        if process == "ss":
            run_deck(setup, header, netlist, rundir, args.stop_ns * 1e-9, args.max_step_ps * 1e-12)
            idle, running, figures = wake_figures(rundir, setup, times)
        else:
            log = run_deck(setup, header, netlist, rundir, None)
            idle, running = logged(log, "idle", setup), logged(log, "running", setup)
            figures = {}
        judged = [f"{block}_{rail}" for block in GATED for rail in ("vcc", "vdd")]
        failures = idle_check({rail: idle[rail] for rail in judged}, {rail: running[rail] for rail in judged})
    except (spice.SimulationError, waves.WaveError, codes.CodeError, BenchError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for block, rail, _ in setup.supplies:
        name = f"{block}_{rail}"
        print(f"idle_{name}_ua = {idle[name] * 1e6:.4g}")
        if block in GATED:
            print(f"running_{name}_ma = {running[name] * 1e3:.4g}")
            if abs(running[name]) * IDLE_SHARE >= LEAKAGE_FLOOR:
                print(f"idle_{name}_pct = {idle[name] / running[name] * 100:.3f}")
    print(f"idle_power_mw = {idle_power(idle, setup) * 1e3:.4f}")
    print(f"duty_code = {setup.duty}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"idle_check_failures = {len(failures)}")
    print(f"cpu_seconds = {spice.cpu_seconds() - before:.1f}")
    for rail, now, limit in failures:
        block, supply = rail.rsplit("_", 1)
        print(f"wake: FAIL {BLOCK_NAMES[block]} {supply} draws {now * 1e6:.2f} uA in idle, over its "
              f"limit of {limit * 1e6:.2f} uA (1% of running)", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
