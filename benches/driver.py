#!/usr/bin/env python3
"""Edge, swing and leg steering bench of the driver."""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lanedeck import NODESET, STDCELLS  # noqa: E402
from tools import codes, edge, spice, waves  # noqa: E402

RATES = {"10G": 100e-12, "5G": 200e-12}
LEGS = 5
NAN_LINE = "temperature limiting function received NaN"
WCLK_PERIOD = 6.4e-9

LEAD = 200e-12
SOURCE_EDGE = 25e-12
PATTERN = ([0] * 4 + [1] * 4) * 4
SKIP_BITS = 8

# front end: periods of 1010 before the pattern, its first change on a falling c5g edge, and
# periods run after its last bit
FRONT_PREAMBLE = 4
FRONT_START = FRONT_PREAMBLE * 200e-12 + 100e-12
FRONT_SPARE = 4


class BenchError(RuntimeError):
    pass


def stimulus(ui, bits):
    """dp/dn from a bench source through 50 ohm at CML levels (vcc high, vcc - 0.3 low).

    Each edge is a linear ramp of SOURCE_EDGE / 0.6, which makes its 20-80% time SOURCE_EDGE. Both
    sides start at the crossing level. The HBT thermal time constant (about 5 ns) is longer than the
    run, and an operating point with one side on would leave that side hot, so rise and fall would
    differ by about 10%."""
    ramp = SOURCE_EDGE / 0.6
    first = LEAD / 4
    points = {"p": [(0.0, -0.15), (first, -0.15), (first + ramp, -0.3 * (1 - bits[0]))],
              "n": [(0.0, -0.15), (first, -0.15), (first + ramp, -0.3 * bits[0])]}
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            start = LEAD + n * ui - ramp / 2
            for side, level in (("p", bits), ("n", [1 - b for b in bits])):
                points[side] += [(start, -0.3 * (1 - level[n - 1])), (start + ramp, -0.3 * (1 - level[n]))]
    lines = []
    for side in "pn":
        pwl = " ".join(f"{time * 1e12:.3f}p {volts:.3f}" for time, volts in points[side])
        lines += [f"vsrc_{side} src_{side} 0 {{vcc}}",
                  f"vdata_{side} data_{side} src_{side} pwl({pwl})",
                  f"rsrc_{side} data_{side} d{side} 50"]
    return lines


def front_end(ui, bits):
    """dp/dn from cml_mux2 and clock_buffer, as in the lane, with a 50/50 c5g and the even and odd
    bits from CML bench sources through 50 ohm.

    The sources change on the falling c5g edge, and the pad follows about 120 ps later at ss, 105 C.
    Bit n goes to E for even n and to O for odd n at 10 Gb/s, and to both at 5 Gb/s. The clock starts
    at its crossing and the data with E at 1 and O at 0, so the operating point has the pad at its
    crossing too, and the pattern follows after FRONT_PREAMBLE periods of 1010."""
    from benches import duty
    period = 2 * RATES["10G"]
    even, odd = (bits[0::2], bits[1::2]) if ui == RATES["10G"] else (bits, bits)
    periods = FRONT_PREAMBLE + len(even) + FRONT_SPARE
    ramp = duty.RAMP
    lines = duty.clock_source(high_time=period / 2, periods=periods)
    for name, stream, level in (("e", even, 1), ("o", odd, 0)):
        points = [(0.0, level)]
        for k, bit in enumerate(stream):
            change = FRONT_START + k * period
            if bit != level:
                points += [(change - ramp / 2, level), (change + ramp / 2, bit)]
                level = bit
        for side, sign in (("p", 1), ("n", -1)):
            pwl = " ".join(f"{time * 1e12:.0f}p {-0.15 + sign * 0.3 * (value - 0.5):.3f}"
                           for time, value in points)
            lines += [f"v{name}{side} {name}{side}_source vcc pwl({pwl})",
                      f"r{name}{side} {name}{side}_source data_{name}{side} 50"]
    lines += ["iib_ckbuf vdd ib_ckbuf 100u",
              "iib_mux2 vdd ib_mux2 100u",
              f".nodeset v(ib_ckbuf)={NODESET['ib_ckbuf']} v(ib_mux2)={NODESET['ib_mux2']} "
              "v(c5gp)={vcc-0.15} v(c5gn)={vcc-0.15}",
              *duty.duty_pins(0),
              "xclockbuf c5gp c5gn " + " ".join(f"duty{k}" for k in range(duty.DUTY_BITS))
              + " ib_ckbuf tail_en ckp ckn vcc vdd 0 clock_buffer",
              "xmux2 data_ep data_en data_op data_on ckp ckn ib_mux2 tail_en dp dn vcc vdd 0 cml_mux2"]
    return lines, periods * period


def load():
    """The pads, package, stripline and the bench receiver."""
    channel = ROOT / "channel/channel.sp"
    if not channel.is_file():
        raise BenchError(f"{channel} is missing")
    return [f'.include "{channel}"', "xchannel padp padn farp farn channel",
            "xreceiver farp farn receiver"]


def probes():
    names = ["padp", "padn", "ivcc", "ivdd"]
    vectors = ["v(padp)", "v(padn)", "i(vvcc)", "i(vvdd)"]
    for k in range(LEGS):
        names += [f"fp{k}", f"fn{k}", f"ia{k}", f"ib{k}"]
        vectors += [f"v(xdut.xleg{k}.fp)", f"v(xdut.xleg{k}.fn)",
                    f"@q.xdut.xleg{k}.xqa.qnpn13g2[ic]", f"@q.xdut.xleg{k}.xqb.qnpn13g2[ic]"]
    return names, vectors


def detector_lines(netlist):
    """The duty detector on the pads, as in the lane, with its own reference and wclk. The kit's
    standard cells come with the netlist when signoff writes it."""
    lines = []
    if not re.search(r"^\s*\.subckt\s+sg13g2_", Path(netlist).read_text(), re.M | re.I):
        lines.append(f".include {STDCELLS}")
    return lines + ["iib_det vdd ib_det 100u",
                    f"vwclk wclk_source 0 pulse(0 {{vdd}} 1n 100p 100p "
                    f"{(WCLK_PERIOD / 2 - 100e-12) * 1e12:.0f}p {WCLK_PERIOD * 1e12:.0f}p)",
                    "rwclk wclk_source wclk 50",
                    "xdetector padp padn wclk ib_det up vcc vdd 0 duty_detector",
                    f".nodeset v(ib_det)={NODESET['ib_det']}"]


def carries(netlist, cell):
    return bool(re.search(rf"^\s*\.subckt\s+{cell}\b", Path(netlist).read_text(), re.M | re.I))


def carries_detector(netlist):
    return carries(netlist, "duty_detector")


def with_detector(netlist):
    """True when the netlist carries the duty detector, which the bench must have on the pads."""
    if not carries_detector(netlist):
        raise BenchError(f"{netlist} has no duty_detector, so add it to the bench's cells")
    return True


def deck(header, netlist, code, ui, bits, data_file, detector, front=False):
    if front:
        source, stop = front_end(ui, bits)
    else:
        source, stop = stimulus(ui, bits), LEAD + len(bits) * ui
    names, vectors = probes()
    enables = [f"ven{k} en{k} 0 {{{'vdd' if code[LEGS - 1 - k] == '1' else 0}}}" for k in range(LEGS)]
    lines = [f"* driver bench, code {code}, UI {ui * 1e12:.0f} ps",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail tail_en 0 {vdd}",
             "iib vdd ib 100u",
             f".nodeset v(ib)={NODESET['ib_drv']} v(dp)={{vcc-0.15}} v(dn)={{vcc-0.15}}",
             *enables,
             *source,
             "xdut dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd 0 driver",
             *load(),
             *(detector_lines(netlist) if detector else []),
             ".control",
             "set num_threads=1",
             # Newton's first step sends the npn13G2 self-heating to NaN on this deck, even from
             # nodesets at the solution, so the operating point comes from a pseudo-transient alone,
             # started from the nodesets.
             "optran 0 0 0 0.5n 100n 0",
             "save " + " ".join(vectors),
             f"tran 1p {stop * 1e12:.0f}p 0 1p",
             f"wrdata {data_file} " + " ".join(vectors),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", names


def crossing(t, v, start, stop):
    """The first time in [start, stop] at which v changes sign, or None."""
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    for i in inside[:-1]:
        if v[i] == 0 or v[i] * v[i + 1] < 0:
            return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return None


def latency(t, pad, ui, bits, lead):
    """Median time from each data transition at the source to the next pad crossing. The pattern's
    transitions are 4 UI apart, which bounds what can be found."""
    delays = []
    for n in range(SKIP_BITS, len(bits)):
        if bits[n] != bits[n - 1]:
            found = crossing(t, pad, lead + n * ui, lead + (n + 4) * ui)
            if found is not None:
                delays.append(found - lead - n * ui)
    if len(delays) < 2:
        raise BenchError("the pad follows too few of the data transitions")
    return float(np.median(delays))


def steering(t, wave, ui, bits, uis, lead=LEAD, delay=0.0):
    """Least share of each leg's tail on the new side, and least input differential, at each UI of uis
    after the first leg has crossed over, across every data transition after the start-up."""
    share = {u: [1.0] * LEGS for u in uis}
    inputs = {u: [1.0] * LEGS for u in uis}
    for n in range(SKIP_BITS, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        sign = 1 if bits[n] else -1
        start = lead + n * ui + delay
        found = [crossing(t, wave[f"ia{k}"] - wave[f"ib{k}"], start, start + 3 * ui) for k in range(LEGS)]
        found = [time for time in found if time is not None]
        reference = min(found) if found else start
        for u in uis:
            for k in range(LEGS):
                current_a = np.interp(reference + u, t, wave[f"ia{k}"])
                current_b = np.interp(reference + u, t, wave[f"ib{k}"])
                new = current_a if sign > 0 else current_b
                share[u][k] = min(share[u][k], new / (current_a + current_b))
                differential = np.interp(reference + u, t, wave[f"fp{k}"] - wave[f"fn{k}"])
                inputs[u][k] = min(inputs[u][k], sign * differential)
    return share, inputs


def measure(t, wave, ui, bits, uis, front=False):
    lead, delay = LEAD, 0.0
    if front:
        # the window opens one UI before the pad crossing, as it does behind the bench source
        lead = FRONT_START
        delay = latency(t, wave["padp"] - wave["padn"], ui, bits, lead) - ui
    settled = t >= lead + delay + SKIP_BITS * ui
    times, pad = t[settled], (wave["padp"] - wave["padn"])[settled]
    rises, falls = edge.edge_times(times, pad)
    share, inputs = steering(t, wave, ui, bits, uis, lead, delay)
    return dict(swing=edge.swing(times, pad),
                rise=float(np.mean(rises)) if len(rises) else float("nan"),
                fall=float(np.mean(falls)) if len(falls) else float("nan"),
                share=share, inputs=inputs,
                ivcc=-float(np.mean(wave["ivcc"][settled])), ivdd=-float(np.mean(wave["ivdd"][settled])))


def simulate(header, netlist, code, ui, bits, folder, name, uis, detector=None, front=False):
    if detector is None:
        detector = carries_detector(netlist)
    text, names = deck(header, netlist, code, ui, bits, f"{name}.data", detector, front)
    log = spice.run(text, folder, name)
    if NAN_LINE.lower() in log.lower():
        raise BenchError(f"{folder}/{name}.log: the operating point passed through '{NAN_LINE}'")
    t, wave = waves.load(folder / f"{name}.data", names)
    return measure(t, wave, ui, bits, uis, front)


def checked(code):
    if len(code) != LEGS or set(code) - {"0", "1"}:
        raise BenchError(f"a code is {LEGS} bits of 0 and 1 (en4 first), not '{code}'")
    return code


def report(rate, result):
    tag = rate.lower()
    ui = RATES[rate]
    print(f"swing_{tag}_mvppd = {result['swing'] * 1e3:.1f}")
    print(f"rise_{tag}_ui = {result['rise'] / ui:.4f}")
    print(f"fall_{tag}_ui = {result['fall'] / ui:.4f}")
    print(f"rise_{tag}_ps = {result['rise'] * 1e12:.2f}")
    print(f"fall_{tag}_ps = {result['fall'] * 1e12:.2f}")
    for k in range(LEGS):
        print(f"leg{k}_in_{tag}_mv = {result['inputs'][ui][k] * 1e3:.1f}")
        print(f"leg{k}_share_{tag}_pct = {result['share'][ui][k] * 100:.2f}")
    print(f"ivcc_{tag}_ma = {result['ivcc'] * 1e3:.2f}")
    print(f"ivdd_{tag}_ma = {result['ivdd'] * 1e3:.3f}")


def sweep(header, netlist, folder, detector):
    """Every code at the 5 Gb/s pattern. Edges in ps hold for both rates, and the steering is read
    one 10 Gb/s UI and one 5 Gb/s UI after the first leg has crossed."""
    ui = RATES["5G"]
    rows = []
    for value in range(2 ** LEGS):
        code = format(value, f"0{LEGS}b")
        try:
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"sweep_{code}",
                              list(RATES.values()), detector)
        except (spice.SimulationError, waves.WaveError, BenchError) as error:
            print(f"sweep: code {code}: {error}", file=sys.stderr)
            rows.append(f"{code}  no result, {type(error).__name__}")
            continue
        columns = [result["rise"] * 1e12, result["fall"] * 1e12, result["swing"] * 1e3]
        for u in RATES.values():
            columns += [min(result["share"][u]) * 100, min(result["inputs"][u]) * 1e3]
        rows.append(f"{code}  " + "  ".join(f"{value:7.1f}" for value in columns))
        print(rows[-1], flush=True)
    title = "code   rise_ps  fall_ps    mvppd  pct_10g   mv_10g   pct_5g    mv_5g"
    (folder / "sweep.txt").write_text(title + "\n" + "\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", choices=RATES, default=os.environ.get("DRIVER_RATE") or None,
                        help="one rate only (also DRIVER_RATE)")
    parser.add_argument("--en", default=os.environ.get("DRIVER_EN") or None,
                        help="code for --rate, en4 first, in place of the stored one (also DRIVER_EN)")
    parser.add_argument("--front", action="store_true", default=bool(os.environ.get("DRIVER_FRONT")),
                        help="feed the driver through cml_mux2 and clock_buffer (also DRIVER_FRONT=1)")
    parser.add_argument("--sweep", action="store_true", default=bool(os.environ.get("DRIVER_SWEEP")),
                        help="all 32 codes, table in the run folder's sweep.txt (also DRIVER_SWEEP=1)")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        sys.exit(f"driver bench: {missing} is not set; run it through signoff sim or signoff run")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        detector = with_detector(netlist)
        if args.sweep:
            sweep(header, netlist, folder, detector)
            return 0
        if args.en and not args.rate:
            raise BenchError("--en needs --rate")
        if args.front and not (carries(netlist, "clock_buffer") and carries(netlist, "cml_mux2")):
            raise BenchError(f"{netlist} lacks clock_buffer or cml_mux2, which the front end needs")
        rates = [args.rate] if args.rate else list(RATES)
        chosen = {rate: args.en for rate in rates} if args.en else codes.stored_codes()
        least = 1.0
        for rate in rates:
            code = checked(chosen[rate])
            ui = RATES[rate]
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"driver_{rate.lower()}", [ui],
                              detector, args.front)
            report(rate, result)
            least = min(least, *result["share"][ui])
        print(f"leg_switch_pct = {least * 100:.2f}")
        print(f"detector_on_pads = {int(detector)}")
    except (spice.SimulationError, waves.WaveError, codes.CodeError, BenchError) as error:
        print(f"driver bench: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
