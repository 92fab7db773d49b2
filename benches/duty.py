#!/usr/bin/env python3
"""Even/odd UI mismatch at the pad before and after duty correction."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.driverdeck import (DUTY_BITS, PERIOD, BenchError, carries_detector, check_nan,  # noqa: E402
                                checked_code, clock_source, detector_lines, edge_pins, ps)
from benches.lanedeck import NODESET  # noqa: E402
from tools import codes, evenodd, spice, waves  # noqa: E402

DUTY_EDGE = 50e-12

# The pad sees the reflection of the first edges from the far end at about 1.4 ns, so the code 0
# window opens at 1.6 ns. A later code is stepped in while the clock runs, and its window opens
# 2 ns after the step, by when the pad is within about 0.1 ps of where it settles.
SETTLE = 1.6e-9
WINDOW = 2e-9
STEP_SETTLE = 2e-9


def static_data():
    """E held at 1 and O at 0 from CML bench sources, so cml_mux2 sends 1010."""
    lines = []
    for node, volts in (("ep", 0), ("en", -0.3), ("op", -0.3), ("on", 0)):
        lines += [f"v{node} {node}_source vcc {volts}", f"r{node} {node}_source data_{node} 50"]
    return lines


def schedule(duty_codes):
    """(code, window start, window stop) for each code of a run. The first code holds from the
    operating point and every later one is stepped in at the end of the window before it."""
    windows = []
    start, stop = SETTLE, SETTLE + WINDOW
    for code in duty_codes:
        windows.append((checked_code(code), start, stop))
        start, stop = stop + STEP_SETTLE, stop + STEP_SETTLE + WINDOW
    return windows


def duty_steps(duty_codes, vdd):
    """The duty bits through the codes of a run, each bit a PWL source with DUTY_EDGE edges.

    Starting the run at a code other than 0 would put the DAC's offset on the clock buffer at the
    operating point, where the clock sits at its crossing, and leave one side of its pairs hot. The
    self-heating then moved the mismatch at code 32 by 14 ps for the length of a short run, so every
    code but the first is stepped in while the clock runs."""
    windows = schedule(duty_codes)
    values = [code % 128 for code, _, _ in windows]
    changes = [stop for _, _, stop in windows[:-1]]
    lines = []
    for k in range(DUTY_BITS):
        levels = [vdd if value >> k & 1 else 0.0 for value in values]
        points = [(0.0, levels[0])]
        for change, before, after in zip(changes, levels, levels[1:]):
            if after != before:
                points += [(change, before), (change + DUTY_EDGE, after)]
        pwl = " ".join(f"{ps(time)} {volts:g}" for time, volts in points)
        lines.append(f"vduty{k} duty{k} 0 pwl({pwl})")
    return lines


def deck(header, netlist, duty_codes, edge_code, detector, vdd):
    stop = schedule(duty_codes)[-1][2]
    references = ["ib_ckbuf", "ib_mux2", "ib_drv"]
    lines = [f"* duty bench, duty codes {' '.join(map(str, duty_codes))}, edge code {edge_code}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT}/channel/channel.sp"',
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail_en tail_en 0 {vdd}",
             *[f"i{name} vdd {name} 100u" for name in references],
             *clock_source(periods=int(round(stop / PERIOD))),
             *static_data(),
             *duty_steps(duty_codes, vdd),
             *edge_pins(edge_code),
             "xclockbuf c5gp c5gn " + " ".join(f"duty{k}" for k in range(DUTY_BITS))
             + " ib_ckbuf tail_en ckp ckn vcc vdd 0 clock_buffer",
             "xmux2 data_ep data_en data_op data_on ckp ckn ib_mux2 tail_en dp dn vcc vdd 0 cml_mux2",
             "xdriver dp dn en0 en1 en2 en3 en4 ib_drv tail_en padp padn vcc vdd 0 driver",
             "xchannel padp padn farp farn channel",
             "xreceiver farp farn receiver"]
    if detector:
        lines += detector_lines(netlist)
    lines += [".nodeset " + " ".join(f"v({name})={NODESET[name]}" for name in references)
              + " v(c5gp)={vcc-0.15} v(c5gn)={vcc-0.15}",
              ".control",
              "set num_threads=1",
              # Newton sends the npn13G2 self-heating to NaN on this deck at ss, and gmin and source
              # stepping don't recover, so the operating point comes from a pseudo-transient alone.
              # It starts from the nodesets, without which it fails the same way at 105 C, and its
              # 400 ns cover the clock buffer's cascode gate (5.4 pF from about 50 kohm).
              "optran 0 0 0 0.5n 400n 0",
              f"tran 2p {ps(stop)} 0 2p",
              "wrdata pad.txt v(padp)-v(padn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def mismatches(header, netlist, folder, duty_codes, edge_code, detector, vdd):
    """Even UI minus odd UI at the pad, signed, in s, at each code of one run."""
    rundir = folder / ("codes_" + "_".join(str(code) for code in duty_codes))
    log = spice.run(deck(header, netlist, duty_codes, edge_code, detector, vdd), rundir, "duty")
    check_nan(log, rundir, "duty")
    t, values = waves.load(rundir / "pad.txt", "pad")
    return [evenodd.even_odd(t, values["pad"], start, stop).mismatch
            for _, start, stop in schedule(duty_codes)]


def found_code(header, netlist, folder, args):
    if args.code is not None:
        return args.code, "option", True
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
    return int(figures["duty_code"]), "model", bool(figures["trained"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    given = os.environ.get("DUTY_CODE")
    parser.add_argument("--code", type=int, default=int(given) if given else None,
                        help="corrected duty code in place of the model's (also DUTY_CODE)")
    parser.add_argument("--sweep", default=os.environ.get("DUTY_SWEEP"),
                        help="comma-separated duty codes stepped in after code 0, mismatch at each "
                             "(also DUTY_SWEEP)")
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"duty bench: {missing} is not set; run it through signoff sim or signoff run")

    before = spice.cpu_seconds()
    try:
        if not carries_detector(netlist):
            raise BenchError(f"{netlist} has no duty_detector, so add it to the bench's cells")
        detector = True
        edge_code = codes.stored_codes()["10G"]
        if args.sweep:
            sweep = [0] + [int(value) for value in args.sweep.split(",")]
            for code, skew in zip(sweep, mismatches(header, netlist, folder, sweep, edge_code, detector, vdd)):
                name = f"m{-code}" if code < 0 else f"{code}"
                print(f"skew_code_{name}_ps = {skew * 1e12:.3f}", flush=True)
        else:
            code, source, trained = found_code(header, netlist, folder, args)
            raw, corrected = mismatches(header, netlist, folder, [0, code], edge_code, detector, vdd)
            print(f"duty bench: duty code {code} from the {source}", file=sys.stderr)
            print(f"raw_skew_ps = {raw * 1e12:.3f}")
            print(f"raw_mismatch_ps = {abs(raw) * 1e12:.3f}")
            print(f"duty_code = {code}")
            print(f"duty_code_from_model = {int(source == 'model')}")
            print(f"duty_loop_trained = {int(trained)}")
            print(f"skew_ps = {corrected * 1e12:.3f}")
            print(f"mismatch_ps = {abs(corrected) * 1e12:.3f}")
        print(f"detector_on_pads = {int(detector)}")
    except (spice.SimulationError, waves.WaveError, codes.CodeError, BenchError) as error:
        print(f"duty bench: {error}", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {spice.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
