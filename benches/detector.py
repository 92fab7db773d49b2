#!/usr/bin/env python3
"""Trip point of the duty detector in ps of even/odd mismatch, one mismatch sample a run."""
import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import spice  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEGS = 5

# One ps of even minus odd UI moves the pad's average by Vppd/400 at 10 Gb/s.
PS_PER_VPPD = 400.0

# The pads' swing and common mode come from the driver's operating point with the data held each
# way. The search then runs on a DC differential at that common mode: a bisection on the operating
# point for the preamp's zero, then one on the StrongARM's decision within WINDOW of it.
# search window, bisection steps, and the step either side for the sign
WINDOW = 1e-3
WIDE_WINDOW = 30e-3
ZERO_STEPS = 12
STEPS = 7
SIGN_STEP = 3e-3

# Each decision is a short transient from the operating point. A 10 ps step limit costs a third
# of a 2 ps one and moves the trip point by less than the last bisection step.
TRAN_STEP = 10e-12

# clock pattern for the sweep of the StrongARM's clock phase
UI = 100e-12
PATTERN_EDGE = 30e-12
PATTERN_START = 100e-12
PATTERN_STEP = 5e-12
PHASES = 8
SETTLE = 3e-9

# wclk rises at 300 ps (100 ps ramp, 60 ps from 20 to 80%), and up is read 2 ns after its middle.
# The slowest decision of the block testbench (2 mV at the pads, ss at 105 C) reaches half of vdd
# 0.99 ns after the edge and 90% of it at 1.03 ns. The extra ns lets the bisection's decisions close
# to the trip point resolve as well. The logic's constraints take the same 2 ns as up's latest
# arrival.
CLOCK_EDGE = 300e-12
DECISION_AT = 2.35e-9

TRIP_NAMES = ("trip_v", "preamp_zero_v", "filter_share_v", "decision_above", "decision_below")
PAD_NAMES = ("diff_one", "diff_zero", "cm_one", "cm_zero")


class BenchError(RuntimeError):
    pass


def offset_ps(trip_volts, vppd):
    """The trip point as even/odd mismatch in ps, absolute, for a pad swing of vppd volts."""
    for name, value in (("trip point", trip_volts), ("swing", vppd)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} is not a number: {value!r}")
    if vppd <= 0:
        raise BenchError(f"swing must be positive, not {vppd} V")
    return abs(trip_volts) * PS_PER_VPPD / vppd


def decision_sign(above, below):
    """+1 when up is 1 above the trip point and 0 below it, -1 for the reverse."""
    if (above, below) == (1, 0):
        return 1
    if (above, below) == (0, 1):
        return -1
    raise BenchError(f"decisions {above} above and {below} below the trip point give no sign")


def required(log, names):
    """The named figures of an ngspice log. A name that is missing or not a number fails."""
    found = spice.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def stdcells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / STDCELLS
    if not path.is_file():
        raise BenchError(f"no standard cells at {path}")
    return path


def supplies():
    return ["vvcc vcc 0 {vcc}",
            "vvdd vdd 0 {vdd}",
            "vvddb vddb 0 {vdd}",
            "iib vddb ib 100u",
            # Newton starts the reference near its value, as in the other block benches.
            ".nodeset v(ib)=0.85"]


def pads_deck(header, netlist, code):
    enables = [f"ven{k} en{k} 0 {{{'vdd' if code[LEGS - 1 - k] == '1' else 0}}}" for k in range(LEGS)]
    lines = ["* duty detector bench, driver pads with the data held each way",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "channel/channel.sp"}"',
             ".param data=1",
             *supplies(),
             "vtail tail_en 0 {vdd}",
             *enables,
             "vdp dps 0 {vcc - 0.3*(1 - data)}",
             "vdn dns 0 {vcc - 0.3*data}",
             "rdp dps dp 50",
             "rdn dns dn 50",
             "xdrv dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd 0 driver",
             "xchannel padp padn farp farn channel",
             "xreceiver farp farn receiver",
             ".control",
             "set num_threads=1"]
    for tag, data in (("one", 1), ("zero", 0)):
        lines += [f"alterparam data={data}",
                  "reset",
                  "op",
                  "let diff = v(padp) - v(padn)",
                  "let cm = (v(padp) + v(padn))/2",
                  f'echo "diff_{tag} = $&diff"',
                  f'echo "cm_{tag} = $&cm"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_levels(header, netlist, folder, code=None):
    """Swing (Vppd) and common mode of the pads from the driver's operating point at the stored
    10 Gb/s code, data held at 1 and at 0. The netlist must hold the driver."""
    if code is None:
        from tools import codes
        try:
            code = codes.stored_codes()["10G"]
        except codes.CodeError as error:
            raise BenchError(str(error)) from error
    if len(code) != LEGS or set(code) - {"0", "1"}:
        raise BenchError(f"a code is {LEGS} bits of 0 and 1 (en4 first), not '{code}'")
    log = spice.run(pads_deck(Path(header).resolve(), Path(netlist).resolve(), code), folder, "pads")
    return levels(required(log, PAD_NAMES))


def levels(found):
    swing = found["diff_one"] - found["diff_zero"]
    if swing <= 0:
        raise BenchError(f"data 1 does not raise padp above padn (Vppd {swing:.4f} V)")
    return {"vppd": swing, "common_mode": (found["cm_one"] + found["cm_zero"]) / 2}


def decide(tag, step=None, decision_at=DECISION_AT, stop=None, strict=False):
    """Control lines that run one decision at the differential in variable {tag} and leave it in
    variable {tag}_up as 0 or 1. Numbers are kept in variables, since a vector belongs to the plot
    of the analysis that was current when it was made. A strict decision must have settled, while
    one taken within microvolts of the trip point may still be resolving."""
    return [f"let half = ${tag}/2",
            "alter vdp dc = $&half",
            "alter vdn dc = $&half",
            f"tran {(step or TRAN_STEP) * 1e12:.0f}p {(stop or decision_at + 50e-12) * 1e12:.0f}p",
            f"meas tran upv find v(up) at={decision_at * 1e12:.0f}p",
            "let level = upv/vecmax(v(vdd))",
            f"set {tag}_up = 0",
            "if level > 0.5",
            f"  set {tag}_up = 1",
            "end"] + (["if level > 0.2",
                       "  if level < 0.8",
                       '    echo "unsettled = $&level"',
                       "  end",
                       "end"] if strict else [])


def pattern_pwl(amplitude, start, stop):
    """The clock pattern on one side: +amplitude and -amplitude for a 10 Gb/s UI each, 30 ps from
    20 to 80%. It leaves 0 V at start with half a UI high, so its running integral has no mean and
    the filter, which starts at the operating point's average, sees no step."""
    ramp = PATTERN_EDGE / 0.6
    points = [(0.0, 0.0), (start - ramp / 4, 0.0), (start + ramp / 4, amplitude)]
    level, crossing = amplitude, start + UI / 2
    while crossing + ramp / 2 < stop:
        points += [(crossing - ramp / 2, level), (crossing + ramp / 2, -level)]
        level, crossing = -level, crossing + UI
    return " ".join(f"{time * 1e12:.0f}p {volts:.5f}" for time, volts in points)


def trip_deck(header, netlist, common_mode, window=None, pattern=None, clock_edge=CLOCK_EDGE):
    """The search deck. Without a window the search starts from the preamp's zero. With pattern
    (the differential swing in volts) the pads carry the clock pattern on top of the DC input."""
    decision_at = clock_edge + DECISION_AT - CLOCK_EDGE
    stop = decision_at + 50e-12
    step = PATTERN_STEP if pattern else TRAN_STEP
    lines = ["* duty detector bench, trip point by bisection on the decision",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{stdcells()}"',
             *supplies(),
             # pads from the driver's common mode through the 25 ohm that the pads present
             f"vcm cm 0 {common_mode:.6f}",
             "vdp pps cm dc 0",
             "vdn cm pns dc 0"]
    if pattern:
        wave = pattern_pwl(pattern / 4, PATTERN_START, stop)
        lines += [f"vpattern_p ppat pps pwl({wave})",
                  f"vpattern_n pns npat pwl({wave})",
                  "rpp ppat padp 25",
                  "rpn npat padn 25"]
    else:
        lines += ["rpp pps padp 25",
                  "rpn pns padn 25"]
    lines += ["vclk clks 0 pulse(0 {vdd} "
              f"{clock_edge * 1e12:.0f}p 100p 100p 3100p 6400p)",
              "rclk clks wclk 50",
              "xdut padp padn wclk ib up vcc vdd 0 duty_detector",
              # The latch starts cleared rather than wherever Newton leaves it.
              ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}",
              ".option noinit",
              ".control",
              "set num_threads=1"]

    def decision(tag, strict=False):
        return decide(tag, step, decision_at, stop, strict)

    if window is None:
        lines += ["",
                  "* preamp zero, by bisection on the operating point",
                  f"set lo = {-WIDE_WINDOW}",
                  f"set hi = {WIDE_WINDOW}",
                  f"repeat {ZERO_STEPS}",
                  "  let edge = ($lo + $hi)/2",
                  '  set mid = "$&edge"',
                  "  let half = $mid/2",
                  "  alter vdp dc = $&half",
                  "  alter vdn dc = $&half",
                  "  op",
                  "  if v(xdut.sap) > v(xdut.san)",
                  '    set hi = "$mid"',
                  "  else",
                  '    set lo = "$mid"',
                  "  end",
                  "end",
                  "let edge = ($lo + $hi)/2",
                  'set zero = "$&edge"',
                  "let half = $zero/2",
                  "alter vdp dc = $&half",
                  "alter vdn dc = $&half",
                  "op",
                  "let share = v(padp) - v(padn) - v(xdut.f2p) + v(xdut.f2n)",
                  'echo "preamp_zero_v = $zero"',
                  'echo "filter_share_v = $&share"',
                  f"let edge = $zero - {WINDOW}",
                  'set lo = "$&edge"',
                  f"let edge = $zero + {WINDOW}",
                  'set hi = "$&edge"']
    else:
        lines += [f"set lo = {window[0]}",
                  f"set hi = {window[1]}"]
    lines += ["",
              "* decisions at the window's ends, wider if they agree",
              *decision("lo"),
              *decision("hi"),
              "if $lo_up eq $hi_up",
              f"  set lo = {-WIDE_WINDOW}",
              f"  set hi = {WIDE_WINDOW}",
              *["  " + line for line in decision("lo")],
              *["  " + line for line in decision("hi")],
              "end",
              "set hi_side = $hi_up",
              "",
              "* bisection",
              "if $lo_up eq $hi_up",
              '  echo "no trip point within the window"',
              "else",
              f"  repeat {STEPS}",
              "    let edge = ($lo + $hi)/2",
              '    set mid = "$&edge"',
              *["    " + line for line in decision("mid")],
              "    if $mid_up eq $hi_side",
              '      set hi = "$mid"',
              "    else",
              '      set lo = "$mid"',
              "    end",
              "  end",
              "  let trip = ($lo + $hi)/2",
              '  set trip = "$&trip"',
              '  echo "trip_v = $trip"',
              "",
              "* decision's sign",
              f"  let edge = $trip + {SIGN_STEP}",
              '  set above = "$&edge"',
              f"  let edge = $trip - {SIGN_STEP}",
              '  set below = "$&edge"',
              *["  " + line for line in decision("above", strict=True)],
              *["  " + line for line in decision("below", strict=True)],
              '  echo "decision_above = $above_up"',
              '  echo "decision_below = $below_up"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder, common_mode):
    """Trip point, preamp zero, filter share and the decisions either side, in volts at the pads."""
    log = spice.run(trip_deck(Path(header).resolve(), Path(netlist).resolve(), common_mode), folder, "trip")
    if "unsettled" in spice.figures(log):
        raise BenchError(f"up had not settled {DECISION_AT * 1e9:.2f} ns into a decision")
    found = required(log, TRIP_NAMES)
    found["sign"] = decision_sign(int(found["decision_above"]), int(found["decision_below"]))
    return found


def trip_point(header, netlist, folder, common_mode=None):
    """Returns (trip point in volts at the pads, decision's sign) at the header's corner.

    The sign is +1 when up = 1 for an input above the trip point and -1 when the decision is
    crossed. Without common_mode the pads' common mode comes from the driver, which the netlist
    must then hold. A failed simulation or an unclear decision raises an error."""
    folder = Path(folder).resolve()
    if common_mode is None:
        common_mode = pad_levels(header, netlist, folder)["common_mode"]
    found = measure(header, netlist, folder, common_mode)
    return found["trip_v"], found["sign"]


def phase_sweep(header, netlist, folder, common_mode, vppd, center):
    """Trip points with the clock pattern on the pads, the StrongARM clocked at PHASES phases
    across one 200 ps period of the pattern, each searched within WINDOW of center."""
    from concurrent.futures import ThreadPoolExecutor

    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    def one(k):
        edge = SETTLE + k * 2 * UI / PHASES
        deck = trip_deck(header, netlist, common_mode, window=(center - WINDOW, center + WINDOW),
                         pattern=vppd, clock_edge=edge)
        found = required(spice.run(deck, folder, f"phase{k}"), ("trip_v", "decision_above", "decision_below"))
        decision_sign(int(found["decision_above"]), int(found["decision_below"]))
        return found["trip_v"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, range(PHASES)))


def report(pads, found):
    zero = found["preamp_zero_v"]
    print(f"offset_ps = {offset_ps(found['trip_v'], pads['vppd']):.4f}")
    print(f"trip_mv = {found['trip_v'] * 1e3:.4f}")
    print(f"decision_above = {int(found['decision_above'])}")
    print(f"decision_below = {int(found['decision_below'])}")
    print(f"detector_sign = {found['sign']}")
    print(f"preamp_offset_mv = {(zero - found['filter_share_v']) * 1e3:.4f}")
    print(f"filter_offset_mv = {found['filter_share_v'] * 1e3:.4f}")
    print(f"strongarm_offset_mv = {(found['trip_v'] - zero) * 1e3:.4f}")
    print(f"vppd_mv = {pads['vppd'] * 1e3:.1f}")
    print(f"pad_cm_v = {pads['common_mode']:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phase-sweep", action="store_true",
                        default=bool(os.environ.get("DETECTOR_PHASE_SWEEP")),
                        help="also sweep the StrongARM's clock across the clock pattern, two ngspice runs "
                             "at once (also DETECTOR_PHASE_SWEEP=1)")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        print(f"detector bench: {missing} is not set; run it through signoff sim or signoff run",
              file=sys.stderr)
        return 2

    try:
        pads = pad_levels(header, netlist, folder)
        found = measure(header, netlist, folder, pads["common_mode"])
        report(pads, found)
        if args.phase_sweep:
            trips = phase_sweep(header, netlist, folder, pads["common_mode"], pads["vppd"], found["trip_v"])
            for k, trip in enumerate(trips):
                print(f"phase{k}_trip_mv = {trip * 1e3:.4f}")
            print(f"phase_spread_ps = {offset_ps(max(trips) - min(trips), pads['vppd']):.4f}")
            shift = max(abs(trip - found["trip_v"]) for trip in trips)
            print(f"phase_shift_ps = {offset_ps(shift, pads['vppd']):.4f}")
            # last bisection step, below which phases can't be told apart
            print(f"phase_step_ps = {offset_ps(2 * WINDOW / 2 ** STEPS, pads['vppd']):.4f}")
    except (spice.SimulationError, BenchError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
