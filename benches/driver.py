#!/usr/bin/env python3
"""Edge, swing and leg steering bench of the driver."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import edge, spice, waves  # noqa: E402

RATES = {"10G": 100e-12, "5G": 200e-12}
LEGS = 5

# Same corner table as tools/devsim.sh
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.2, vcc=2.5, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, vcc=2.375, temp=105),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, vcc=2.625, temp=-20),
}

LEAD = 200e-12
SOURCE_EDGE = 25e-12
PATTERN = ([0] * 4 + [1] * 4) * 4
SKIP_BITS = 8


class BenchError(RuntimeError):
    pass


def own_header(corner, temp, folder):
    """The models and parameters of a corner, written the way signoff writes its header."""
    setting = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* {corner} at {temp} C"]
    for library, section in (("cornerMOSlv", "mos"), ("cornerMOShv", "mos"), ("cornerRES", "res"),
                             ("cornerCAP", "cap"), ("cornerHBT", "hbt"), ("cornerDIO", "dio")):
        lines.append(f".lib {models}/{library}.lib {setting[section]}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={setting['vdd']}", f".param vcc={setting['vcc']}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(folder):
    path = folder / "cells.spice"
    path.write_text((ROOT / "circuits/driver.sp").read_text())
    return path


def stimulus(ui, bits):
    """dp/dn from a bench source through 50 ohm at CML levels (vcc high, vcc - 0.3 low), kept apart so
    that cml_mux2 and clock_buffer can take its place.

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


def load():
    """The channel when it exists, else 200 fF at each pad and 50 ohm per side to a mid node."""
    channel = ROOT / "channel/channel.sp"
    if channel.is_file():
        return [f'.include "{channel}"', "xchannel padp padn farp farn channel", "xreceiver farp farn receiver"]
    return ["cpad_p padp 0 200f", "cpad_n padn 0 200f", "rline_p padp mid 50", "rline_n padn mid 50"]


def probes():
    names = ["padp", "padn", "ivcc", "ivdd"]
    vectors = ["v(padp)", "v(padn)", "i(vvcc)", "i(vvdd)"]
    for k in range(LEGS):
        names += [f"fp{k}", f"fn{k}", f"ia{k}", f"ib{k}"]
        vectors += [f"v(xdut.xleg{k}.fp)", f"v(xdut.xleg{k}.fn)",
                    f"@q.xdut.xleg{k}.xqa.qnpn13g2[ic]", f"@q.xdut.xleg{k}.xqb.qnpn13g2[ic]"]
    return names, vectors


def deck(header, netlist, code, ui, bits, data_file):
    stop = LEAD + len(bits) * ui
    names, vectors = probes()
    enables = [f"ven{k} en{k} 0 {{{'vdd' if code[LEGS - 1 - k] == '1' else 0}}}" for k in range(LEGS)]
    lines = [f"* driver bench, code {code}, UI {ui * 1e12:.0f} ps",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail tail_en 0 {vdd}",
             "iib vdd ib 100u",
             *enables,
             *stimulus(ui, bits),
             "xdut dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd 0 driver",
             *load(),
             ".control",
             "set num_threads=1",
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


def steering(t, wave, ui, bits, uis):
    """Least share of each leg's tail on the new side, and least input differential, at each UI of uis
    after the first leg has crossed over, across every data transition after the start-up."""
    share = {u: [1.0] * LEGS for u in uis}
    inputs = {u: [1.0] * LEGS for u in uis}
    for n in range(SKIP_BITS, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        sign = 1 if bits[n] else -1
        start = LEAD + n * ui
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


def measure(t, wave, ui, bits, uis):
    settled = t >= LEAD + SKIP_BITS * ui
    times, pad = t[settled], (wave["padp"] - wave["padn"])[settled]
    rises, falls = edge.edge_times(times, pad)
    share, inputs = steering(t, wave, ui, bits, uis)
    return dict(swing=edge.swing(times, pad),
                rise=float(np.mean(rises)) if len(rises) else float("nan"),
                fall=float(np.mean(falls)) if len(falls) else float("nan"),
                share=share, inputs=inputs,
                ivcc=-float(np.mean(wave["ivcc"][settled])), ivdd=-float(np.mean(wave["ivdd"][settled])))


def simulate(header, netlist, code, ui, bits, folder, name, uis):
    text, names = deck(header, netlist, code, ui, bits, f"{name}.data")
    spice.run(text, folder, name)
    t, wave = waves.load(folder / f"{name}.data", names)
    return measure(t, wave, ui, bits, uis)


def stored_codes(args, rates):
    given = {"10G": args.code10, "5G": args.code5}
    if all(given[rate] for rate in rates):
        return given
    try:
        from tools import codes
    except ImportError:
        raise BenchError("tools/codes.py is missing, so give --code10 and --code5") from None
    found = codes.stored_codes()
    return {rate: given[rate] or found[rate] for rate in rates}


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


def sweep(header, netlist, folder):
    """Every code at the 5 Gb/s pattern. Edges in ps hold for both rates, and the steering is read
    one 10 Gb/s UI and one 5 Gb/s UI after the first leg has crossed."""
    ui = RATES["5G"]
    rows = []
    for value in range(2 ** LEGS):
        code = format(value, f"0{LEGS}b")
        try:
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"sweep_{code}", list(RATES.values()))
        except (spice.SimulationError, waves.WaveError) as error:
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
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--rate", choices=RATES)
    parser.add_argument("--en", help="code for --rate, en4 first, in place of the stored one")
    parser.add_argument("--code10", help="10 Gb/s code while tools/codes.py is missing")
    parser.add_argument("--code5", help="5 Gb/s code while tools/codes.py is missing")
    parser.add_argument("--sweep", action="store_true", help="all 32 codes, table in DIR/sweep.txt")
    parser.add_argument("--dir", default=str(ROOT / "build/driver"))
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    else:
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        temp = args.temp if args.temp is not None else CORNERS[args.corner]["temp"]
        header, netlist = own_header(args.corner, temp, folder), own_netlist(folder)

    try:
        if args.sweep:
            sweep(header, netlist, folder)
            return 0
        if args.en and not args.rate:
            raise BenchError("--en needs --rate")
        rates = [args.rate] if args.rate else list(RATES)
        codes = {rate: args.en for rate in rates} if args.en else stored_codes(args, rates)
        least = 1.0
        for rate in rates:
            code = checked(codes[rate])
            ui = RATES[rate]
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"driver_{rate.lower()}", [ui])
            report(rate, result)
            least = min(least, *result["share"][ui])
        print(f"leg_switch_pct = {least * 100:.2f}")
    except (spice.SimulationError, waves.WaveError, BenchError) as error:
        print(f"driver bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
