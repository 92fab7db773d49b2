#!/usr/bin/env python3
"""Even/odd UI mismatch at the pad before and after duty correction."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.driverdeck import (DUTY_BITS, PERIOD, BenchError, carries_detector, check_nan,  # noqa: E402
                                checked_code, clock_source, detector_lines, duty_pins, edge_pins, ps)
from benches.lanedeck import C5G, NODESET, bias_lines, centred, clock_lines  # noqa: E402
from tools import codes, evenodd, spice, waves  # noqa: E402

# Each code runs from an operating point of its own, held there with the clock centred on the
# clock buffer's output. Held with the clock at its own crossing, the DAC's offset leaves one side
# of the pairs hot, and a code stepped in while the clock runs starts the self-heating off balance
# too. Either reads several ps off for tens of ns.
#
# The pad sees the far end's reflection at about 1.4 ns, so the read opens at 1.6 ns. It covers
# two halves of HALF each, and halves that differ by more than SETTLED mean that the run was still
# moving.
SETTLE = 1.6e-9
HALF = 2e-9
SETTLED = 0.3e-12

# At START_TEMPERATURE a run takes its operating point from the bench's few nodesets, as it always
# did. At any other temperature it starts from a short run of the same deck and code at
# START_TEMPERATURE, handed to it as a nodeset of every node. From the few nodesets alone (the other
# nodes start at 0 V) the pseudo-transient at ss, 105 C sent the clock buffer's input follower
# (xclockbuf.xqfp) through the self-heating NaN at most codes, among them 0, 10, 20, 50, -10, -20
# and -40 at every step of the retry ladder, while at -20 C it converged at its first step at every
# code tried. Newton from a nodeset at 105 C failed the same way, one code away.
START_TEMPERATURE = -20
OPERATING_POINT = "operating_point.raw"
NODESETS_PER_LINE = 8


@dataclass
class Read:
    """Even UI minus odd UI at the pad, signed, in s, over the whole read and each half."""
    whole: float
    first: float
    second: float

    @property
    def drift(self):
        return self.second - self.first


def static_data():
    """E held at 1 and O at 0 from CML bench sources, so cml_mux2 sends 1010."""
    lines = []
    for node, volts in (("ep", 0), ("en", -0.3), ("op", -0.3), ("on", 0)):
        lines += [f"v{node} {node}_source vcc {volts}", f"r{node} {node}_source data_{node} 50"]
    return lines


def operating_point(path):
    """Volts by node at time 0 of an ngspice ASCII raw file of a transient, which is the run's
    operating point. Branch currents and device-internal nodes (names with #) are left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the operating point {path}: {error}") from None
    head, found, values = text.partition("\nValues:\n")
    head, listed, variables = head.partition("\nVariables:\n")
    if not found or not listed:
        raise BenchError(f"{path} is not an ASCII raw file with variables and values")

    fields = dict(line.split(":", 1) for line in head.splitlines() if ":" in line)
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} gives no number of variables or points") from None
    names = []
    for index, line in enumerate(variables.splitlines()):
        words = line.split()
        if len(words) != 3 or words[0] != str(index):
            raise BenchError(f"{path}: variable line {line.strip()!r} is not number {index}, name and type")
        names.append((words[1], words[2]))
    if len(names) != count or names[:1] != [("time", "time")]:
        raise BenchError(f"{path} lists {len(names)} variables for {count}, or is no transient")

    # each point is its number and then one value a variable
    numbers = values.split()
    if points < 1 or len(numbers) != points * (count + 1) or numbers[0] != "0":
        raise BenchError(f"{path} holds {len(numbers)} numbers for {points} points of {count} variables")
    try:
        first = [float(number) for number in numbers[1:count + 1]]
    except ValueError:
        raise BenchError(f"{path}: a value of the first point is not a number") from None
    if not all(math.isfinite(value) for value in first):
        raise BenchError(f"{path}: the operating point holds NaN or inf")
    if first[0] != 0:
        raise BenchError(f"{path} starts at {first[0]:g} s, not at the operating point")

    found = {}
    for (name, kind), value in zip(names, first):
        if kind == "voltage" and "#" not in name:
            found[name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name] = value
    if not found:
        raise BenchError(f"{path} holds no node voltage")
    return found


def nodeset_lines(volts):
    """.nodeset lines that hold every node of VOLTS (volts by node)."""
    names = sorted(volts)
    return [".nodeset " + " ".join(f"v({name})={volts[name]:.9g}" for name in names[first:first + NODESETS_PER_LINE])
            for first in range(0, len(names), NODESETS_PER_LINE)]


# c5g and the references: the lane's by default, or the bench's earlier PWL clock of linear ramps and
# ideal 100 uA sources
CLOCKS = ("lane", "ramps")
REFERENCES = ("bias", "ideal")


def deck(header, netlist, duty_code, edge_code, detector, stop=SETTLE + 2 * HALF, clock="lane", references="bias",
         start=None, temperature=None):
    """The bench's deck up to STOP, or, where STOP is None, one step of it written whole to
    OPERATING_POINT. START, where given, is an operating point (volts by node) that every node starts
    from, and TEMPERATURE one in place of the header's."""
    if clock not in CLOCKS or references not in REFERENCES:
        raise BenchError(f"no deck with clock {clock!r} and references {references!r}")
    nets = ["ib_ckbuf", "ib_mux2", "ib_drv"]
    if references == "bias":
        supplies = bias_lines()
        if not start:
            supplies.append(f".nodeset v(iref)={NODESET['iref']} v(xbias.pgate)={NODESET['xbias.pgate']}")
    else:
        supplies = [f"i{name} vdd {name} 100u" for name in nets]
    periods = int(round(stop / PERIOD)) if stop else 1
    sources = clock_lines(C5G) if clock == "lane" else clock_source(periods=periods)
    lines = [f"* duty bench, duty code {duty_code}, edge code {edge_code}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT}/channel/channel.sp"',
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail_en tail_en 0 {vdd}",
             *supplies,
             *centred(sources, "c5g", "ckp", "ckn"),
             *static_data(),
             *duty_pins(duty_code),
             *edge_pins(edge_code),
             "xclockbuf c5gp c5gn " + " ".join(f"duty{k}" for k in range(DUTY_BITS))
             + " ib_ckbuf tail_en ckp ckn vcc vdd 0 clock_buffer",
             "xmux2 data_ep data_en data_op data_on ckp ckn ib_mux2 tail_en dp dn vcc vdd 0 cml_mux2",
             "xdriver dp dn en0 en1 en2 en3 en4 ib_drv tail_en padp padn vcc vdd 0 driver",
             "xchannel padp padn farp farn channel",
             "xreceiver farp farn receiver"]
    if detector:
        lines += [line for line in detector_lines(netlist) if references == "ideal" or not line.startswith("iib_det ")]
    if start:
        lines += nodeset_lines(start)
    else:
        lines.append(".nodeset " + " ".join(f"v({name})={NODESET[name]}" for name in nets)
                     + " v(c5gp)={vcc-0.15} v(c5gn)={vcc-0.15}")
    if stop:
        analysis = [f"tran 2p {ps(stop)} 0 2p", "wrdata pad.txt v(padp)-v(padn)"]
    else:
        analysis = ["tran 2p 2p 0 2p", "set filetype=ascii", f"write {OPERATING_POINT}"]
    lines += [".control",
              "set num_threads=1",
              *([f"option temp={temperature:g}"] if temperature is not None else []),
              # Newton sends the npn13G2 self-heating to NaN on this deck at ss, and gmin and source
              # stepping don't recover, so the operating point comes from a pseudo-transient alone
              # (the first 0 skips Newton). It starts from the nodesets, and its 400 ns cover the
              # clock buffer's cascode gate (5.4 pF from about 50 kohm).
              "optran 0 0 0 0.5n 400n 0",
              *analysis,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def halves(t, pad):
    """The Read of a pad wave from SETTLE on."""
    middle = SETTLE + HALF
    return Read(whole=evenodd.even_odd(t, pad, SETTLE, middle + HALF).mismatch,
                first=evenodd.even_odd(t, pad, SETTLE, middle).mismatch,
                second=evenodd.even_odd(t, pad, middle, middle + HALF).mismatch)


def code_name(code):
    return f"m{-code}" if code < 0 else f"{code}"


def header_temperature(header):
    """The temperature in C that the header's .temp line sets."""
    try:
        text = Path(header).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the header {header}: {error}") from None
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"the header {header} holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the header {header} sets .temp {found[0]}") from None


def start_point(header, netlist, folder, duty_code, edge_code, detector):
    """The operating point at DUTY_CODE and START_TEMPERATURE, from a run in FOLDER."""
    (folder / OPERATING_POINT).unlink(missing_ok=True)
    text = deck(header, netlist, duty_code, edge_code, detector, stop=None, temperature=START_TEMPERATURE)
    log = spice.run(text, folder, "start")
    check_nan(log, folder, "start")
    return operating_point(folder / OPERATING_POINT)


def mismatch(header, netlist, folder, duty_code, edge_code, detector):
    """The Read at DUTY_CODE from its own run, started from start_point() away from START_TEMPERATURE."""
    rundir = folder / f"code_{code_name(duty_code)}"
    start = None
    if header_temperature(header) != START_TEMPERATURE:
        start = start_point(header, netlist, rundir / "start", duty_code, edge_code, detector)
    log = spice.run(deck(header, netlist, duty_code, edge_code, detector, start=start), rundir, "duty")
    check_nan(log, rundir, "duty")
    t, values = waves.load(rundir / "pad.txt", "pad")
    if t[-1] < SETTLE + 2 * HALF - PERIOD:
        raise BenchError(f"{rundir}/pad.txt stops at {t[-1] * 1e9:.3f} ns")
    return halves(t, values["pad"])


def report(prefix, read):
    print(f"{prefix}first_half_ps = {read.first * 1e12:.3f}")
    print(f"{prefix}second_half_ps = {read.second * 1e12:.3f}")
    print(f"{prefix}halves_ps = {read.drift * 1e12:.3f}", flush=True)


def found_code(header, netlist, folder, args):
    """(code, source, trained, raw): the corrected code, and the mismatch at code 0 of the model
    flow's own skew run, or None where no model ran."""
    if args.code is not None:
        return args.code, "option", True, None
    try:
        from benches import modelflow
    except ImportError:
        raise BenchError("benches/modelflow.py is missing, so give the duty code with --code "
                         "or DUTY_CODE") from None
    try:
        figures = modelflow.flow(header, netlist, folder / "model")
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"model flow: {error}") from error
    if "duty_code" not in figures or "trained" not in figures:
        raise BenchError("the model flow gave no duty_code or no trained flag")
    if not figures["trained"]:
        print("duty bench: the duty loop timed out on the model, so the held code is measured",
              file=sys.stderr)
    if "skew_raw_s" not in figures:
        raise BenchError("the model flow gave no skew_raw_s")
    return int(figures["duty_code"]), "model", bool(figures["trained"]), float(figures["skew_raw_s"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    given = os.environ.get("DUTY_CODE")
    parser.add_argument("--code", type=int, default=int(given) if given else None,
                        help="corrected duty code in place of the model's (also DUTY_CODE)")
    parser.add_argument("--sweep", default=os.environ.get("DUTY_SWEEP"),
                        help="comma-separated duty codes, each read from its own run after code 0 "
                             "(also DUTY_SWEEP)")
    args = parser.parse_args()
    try:
        sweep = [0] + [checked_code(int(value)) for value in args.sweep.split(",")] if args.sweep else None
    except (ValueError, BenchError) as error:
        parser.error(f"--sweep {args.sweep}: {error}")

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        sys.exit(f"duty bench: {missing} is not set; run it through signoff sim or signoff run")

    before = spice.cpu_seconds()
    try:
        if not carries_detector(netlist):
            raise BenchError(f"{netlist} has no duty_detector, so add it to the bench's cells")
        detector = True
        edge_code = codes.stored_codes()["10G"]
        if sweep:
            for code in sweep:
                read = mismatch(header, netlist, folder, code, edge_code, detector)
                print(f"skew_code_{code_name(code)}_ps = {read.whole * 1e12:.3f}")
                report(f"skew_code_{code_name(code)}_", read)
        else:
            code, source, trained, model_raw = found_code(header, netlist, folder, args)
            print(f"duty bench: duty code {code} from the {source}", file=sys.stderr)
            # The model flow's skew run already held code 0 from a centred operating point through
            # the same clock buffer, final mux, driver and channel, so its read is the raw figure,
            # and code 0 needs no run of its own here.
            raw = mismatch(header, netlist, folder, 0, edge_code, detector) if model_raw is None else None
            corrected = mismatch(header, netlist, folder, code, edge_code, detector)
            if abs(corrected.drift) > SETTLED:
                print(f"duty bench: the corrected read at code {code} moved by {corrected.drift * 1e12:.2f} ps "
                      f"from its first half to its second, more than {SETTLED * 1e12:g} ps, so it has not "
                      "settled", file=sys.stderr)
            if raw is None:
                print(f"raw_skew_ps = {model_raw * 1e12:.3f}")
                print(f"raw_mismatch_ps = {abs(model_raw) * 1e12:.3f}")
                print("raw_from_skew_run = 1")
            else:
                print(f"raw_skew_ps = {raw.whole * 1e12:.3f}")
                print(f"raw_mismatch_ps = {abs(raw.whole) * 1e12:.3f}")
                report("raw_", raw)
                print("raw_from_skew_run = 0")
            print(f"duty_code = {code}")
            print(f"duty_code_from_model = {int(source == 'model')}")
            print(f"duty_loop_trained = {int(trained)}")
            print(f"skew_ps = {corrected.whole * 1e12:.3f}")
            print(f"mismatch_ps = {abs(corrected.whole) * 1e12:.3f}")
            report("", corrected)
        print(f"detector_on_pads = {int(detector)}")
    except (spice.SimulationError, waves.WaveError, codes.CodeError, BenchError) as error:
        print(f"duty bench: {error}", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {spice.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
