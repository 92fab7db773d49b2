#!/usr/bin/env python3
"""Transistor lane: PRBS7 words from the logic through every block, the pads and the channel."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lanedeck, modelflow  # noqa: E402
from tools import evenodd, eye, padedge, prbs, spice, waves  # noqa: E402

UI = lanedeck.UI
BITS = 127
# The pads see the far end's reflection of the fill's first edges about 1.4 ns after they begin.
FILL_SETTLE = 2e-9
# clock pattern needed at the pads for the even/odd reading of the fill, and the shortest
# alternation taken for the fill (PRBS7 alternates for 7 UI at most)
MIN_FILL = 3e-9
FILL_RUNS = 20
# longest delay through the channel that the pad and far-end waveforms are searched for
CHANNEL_DELAY_MAX = 2e-9


class LaneError(RuntimeError):
    pass


def channel_delay(t, pad, far, start, stop, step=1e-12):
    """Delay of FAR behind PAD over START to STOP, from the peak of their cross-correlation."""
    grid = np.arange(start, stop, step)
    if len(grid) < 100:
        raise LaneError("too short a window to time the channel")
    near = np.interp(grid, t, pad)
    near = near - near.mean()
    lags = np.arange(0, int(CHANNEL_DELAY_MAX / step))
    later = np.arange(start, stop + CHANNEL_DELAY_MAX, step)
    away = np.interp(later, t, far)
    scores = [np.dot(near, away[lag:lag + len(grid)] - away[lag:lag + len(grid)].mean()) for lag in lags]
    best = int(np.argmax(scores))
    if best == 0 or best == len(lags) - 1:
        raise LaneError("the far end does not follow the pad within the channel's delay range")
    return float(best * step)


def fill_span(t, v, start, expected):
    """(begin, end) of the clock pattern that fills the lane, from the crossings after START. The
    pattern is the first unbroken alternation of FILL_RUNS UI or more: BEGIN is its first crossing
    and END the crossing after it, which starts the first word's bits and is checked against
    EXPECTED. Before the pattern arrives, the pipeline flushes the states that its latches took at
    the operating point."""
    times, _ = evenodd.crossings(t[t >= start], v[t >= start])
    runs = np.diff(times)
    alternating = runs < 1.5 * UI
    begin_index = end_index = None
    count = 0
    for index, short in enumerate(alternating):
        if short:
            count += 1
            continue
        if count >= FILL_RUNS:
            begin_index, end_index = index - count, index
            break
        count = 0
    if end_index is None:
        raise LaneError(f"the pads never carry {FILL_RUNS} UI of clock pattern followed by data")
    if abs(times[end_index] - expected) > 3 * UI:
        raise LaneError(f"the clock pattern ends at {times[end_index] * 1e9:.3f} ns, not within 3 UI of "
                        f"{expected * 1e9:.3f} ns where the first word was due, so the clock phases or "
                        "the logic's start are off")
    glitch = begin_index + np.flatnonzero(runs[begin_index:end_index] < 0.5 * UI)
    if len(glitch):
        raise LaneError(f"the clock pattern has a glitch of {runs[glitch[0]] * 1e12:.1f} ps at "
                        f"{times[glitch[0]] * 1e9:.3f} ns")
    return float(times[begin_index]), float(times[end_index])


def last_rise(t, v, start, stop):
    """The last rising crossing between START and STOP, which starts an even bit of the fill."""
    inside = (t >= start) & (t <= stop)
    times, rising = evenodd.crossings(t[inside], v[inside])
    if not rising.any():
        raise LaneError(f"no rising crossing from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(times[rising][-1])


def measure(rundir, setup, compared=BITS):
    """The far end's bit errors and eye over the compared bits, and the pad's even/odd UI, edges
    and swing over the same bits. With more than COMPARED bits run, the eye and the even/odd UI of
    the two PRBS7 periods after the first COMPARED bits are given as well (later_...)."""
    t, columns = waves.load(rundir / "far.txt", ["far", "pad"])
    far, pad = columns["far"], columns["pad"]
    bit = setup.ui

    # bit phase and alignment
    start = setup.first_compared
    stop = t[-1] - 2 * bit
    count = int((stop - start) / bit)
    if count < compared:
        raise LaneError(f"lane run too short: {count} bits after the pipeline filled, {compared} needed")
    sent = prbs.prbs7(127)
    best = None
    for phase in np.arange(0.0, 1.0, 0.02):
        bits = prbs.sample(t, far, bit, start, phase, count)
        errors, offset = prbs.compare(bits, sent)
        if best is None or errors < best[0]:
            best = (errors, offset, phase, bits)
    errors, offset, phase, bits = best
    expected = np.array([sent[(offset + n) % 127] for n in range(count)])

    # eye over the compared bits, with the bits that were sent
    opening = eye.eye(t, far, bit, start, expected[:compared])
    figures = {
        "bit_errors": errors,
        "bits_checked": count,
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width_ui,
        "sample_phase_ui": phase,
        "first_compared_bit_ns": start * 1e9,
        "first_compared_bit_index": offset,
    }

    # the pad, over the same bits
    delay = channel_delay(t, pad, far, start - CHANNEL_DELAY_MAX, start + compared * bit - CHANNEL_DELAY_MAX)
    pad_start = start - delay
    edges = padedge.pad_edges(t, pad, bit, pad_start, pad_start + compared * bit)
    figures.update({
        "channel_delay_ns": delay * 1e9,
        "pad_rise_ui": float(np.mean(edges.rises)) / bit,
        "pad_fall_ui": float(np.mean(edges.falls)) / bit,
        "pad_edges_measured": len(edges.rises) + len(edges.falls),
        "pad_swing_mvppd": edges.swing * 1e3,
    })

    # The fill is the 10 Gb/s clock pattern at both rates. At 5 Gb/s each bit spans an even and an
    # odd UI of the half-rate clock, so the data carries no even/odd figure.
    begin, end = fill_span(t, pad, 0.0, setup.first_bit_estimate - delay - UI)
    begin += FILL_SETTLE
    if end - begin < MIN_FILL:
        raise LaneError(f"the clock pattern holds the pads for {(end - begin) * 1e9:.2f} ns after the pipeline "
                        f"flushed, under the {MIN_FILL * 1e9:.1f} ns needed to read it")
    even_start = last_rise(t, pad, begin, end)
    fill = evenodd.even_odd(t, pad, begin, end - UI / 2)
    middle = (begin + end) / 2
    halves = [evenodd.even_odd(t, pad, begin, middle), evenodd.even_odd(t, pad, middle, end - UI / 2)]
    figures.update({
        "fill_begin_ns": begin * 1e9,
        "fill_end_ns": end * 1e9,
        "evenodd_mismatch_ps": fill.mismatch * 1e12,
        "evenodd_fill_first_half_ps": halves[0].mismatch * 1e12,
        "evenodd_fill_second_half_ps": halves[1].mismatch * 1e12,
    })
    if setup.rate != "10G":
        return figures
    data = evenodd.boundaries(t, pad, UI, even_start, pad_start, pad_start + compared * UI)
    fit = evenodd.fitted(t, pad, UI, even_start, pad_start, pad_start + compared * UI)
    figures.update({
        "evenodd_prbs_ps": data.mismatch * 1e12,
        "evenodd_prbs_fit_ps": fit.mismatch * 1e12,
        "pad_rise_late_ps": fit.rise_late * 1e12,
        "pad_into_lone_ps": fit.into_lone * 1e12,
        "pad_out_of_lone_ps": fit.out_of_lone * 1e12,
        "pad_edge_residual_ps": fit.residual * 1e12,
    })

    # bit 0 of the first word must start an even UI of the fill, or the parity is not counted from it
    bit_zero = start - offset * UI
    bit_zero -= round((bit_zero - setup.first_bit_estimate) / (127 * UI)) * 127 * UI
    far_even = last_rise(t, far, begin + delay, end + delay)
    slot = round((bit_zero + (phase - 0.5) * UI - far_even) / UI)
    if slot % 2:
        raise LaneError(f"bit 0 of the first word, at {bit_zero * 1e9:.3f} ns, starts an odd UI of the "
                        "clock pattern's grid, so even and odd can't be counted from it")

    # two PRBS7 periods after the compared bits, where the run holds them
    if count >= compared + 254:
        later = start + compared * UI
        opening = eye.eye(t, far, UI, later, expected[compared:compared + 254])
        data = evenodd.boundaries(t, pad, UI, even_start, later - delay, later - delay + 254 * UI)
        fit = evenodd.fitted(t, pad, UI, even_start, later - delay, later - delay + 254 * UI)
        figures.update({"later_eye_height_mv": opening.height * 1e3, "later_eye_width_ui": opening.width_ui,
                        "later_evenodd_prbs_ps": data.mismatch * 1e12,
                        "later_evenodd_prbs_fit_ps": fit.mismatch * 1e12})
    return figures


def energy(rundir, setup):
    log = (rundir / "lane.log").read_text()
    found = spice.figures(log)
    figures = {}
    total = 0.0
    for block, rail, volts in setup.supplies:
        key = f"i_{block}_{rail}"
        if key not in found:
            raise LaneError(f"supply measure {key} missing from the lane log")
        amps = found[key]
        figures[f"{key}_ma"] = amps * 1e3
        total += amps * volts
    figures["power_mw"] = total * 1e3
    figures["energy_pj_per_bit"] = total / lanedeck.RATES[setup.rate] * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser()
    bits, duty = os.environ.get("LANE_BITS"), os.environ.get("LANE_DUTY")
    rate = os.environ.get("LANE_RATE") or "10G"
    parser.add_argument("--bits", type=int, default=int(bits) if bits else BITS,
                        help="bits to compare (also LANE_BITS)")
    parser.add_argument("--duty", type=int, default=int(duty) if duty else None,
                        help="duty code in place of the one that the logic finds on the model; the model "
                             "is not run and no agreement is given (also LANE_DUTY)")
    parser.add_argument("--rate", choices=sorted(lanedeck.RATES), default=rate,
                        help="10G, or 5G with each PRBS7 bit sent twice and bits compared at 5 Gb/s; the "
                             "duty code is the one that the logic finds on the model at 10 Gb/s, which "
                             "idle and a rate change keep (also LANE_RATE)")
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run it through signoff sim or signoff run")
    if args.bits < BITS:
        sys.exit(f"lane: --bits {args.bits} is under a PRBS7 period ({BITS})")

    # codes that the logic finds on the model at this corner, and the model's eye
    before = spice.cpu_seconds()
    if args.duty is None:
        try:
            model = modelflow.flow(header, netlist, rundir / "model")
        except Exception as error:
            sys.exit(f"lane: the model flow failed: {error}")
        duty = int(model["duty_code"])
    else:
        model = {}
        duty = args.duty
    model_seconds = spice.cpu_seconds() - before

    setup = lanedeck.Lane(bits=args.bits, vdd=vdd, vcc=vcc, duty=duty, rate=args.rate)
    deck = setup.deck(header, netlist)
    before = spice.cpu_seconds()
    spice.run(deck, rundir, name="lane")
    seconds = spice.cpu_seconds() - before

    figures = {"bit_rate_gbps": lanedeck.RATES[setup.rate] / 1e9, "bits_simulated": setup.bits_simulated,
               "cpu_seconds": seconds, "cpu_seconds_per_bit": seconds / setup.bits_simulated,
               "model_cpu_seconds": model_seconds, "point_cpu_seconds": model_seconds + seconds,
               "duty_code": duty}
    try:
        figures.update(measure(rundir, setup))
        figures.update(energy(rundir, setup))
    except (LaneError, waves.WaveError, prbs.PrbsError) as error:
        sys.exit(f"lane: {error}")
    # A model whose duty loop never finished sends no PRBS and prints no eye. The transistor
    # figures still stand, and the model agreement row then gets no value.
    # The model's eye is at 10 Gb/s, so it is compared at that rate only.
    if args.rate == "10G" and "eye_height_mv" in model:
        figures["model_eye_height_mv"] = model["eye_height_mv"]
        figures["model_eye_width_ui"] = model["eye_width_ui"]
        figures["model_error_pct"] = model_error_pct(model["eye_height_mv"], figures["eye_height_mv"])
    elif args.rate == "10G" and args.duty is None:
        print(f"lane: the model printed no eye at duty code {duty} (its training did not finish), "
              "so model_error_pct is not printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_error_pct(model_mv, transistor_mv):
    """The model's eye height against the transistors', relative to the transistors', in %."""
    if not transistor_mv > 0:
        raise ValueError(f"the transistor eye is closed ({transistor_mv} mV), so no agreement can be given")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


if __name__ == "__main__":
    main()
