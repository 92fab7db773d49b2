#!/usr/bin/env python3
"""Edge, swing and leg steering bench of the driver."""
import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.driverdeck import (EXTRACTED, LEGS, PATTERN, RATES, SCHEMATIC, BenchError, carries,  # noqa: E402
                                carries_detector, check_nan, deck, measure, probes)
from tools import codes, spice, waves  # noqa: E402

# Configurations

LANE_CONFIGURATION = ROOT / "signoff/lane.toml"


def configuration_in(words):
    """The configuration that a signoff command line names, or None."""
    for index, word in enumerate(words[:-1]):
        if Path(word).name == "signoff" and words[index + 1] in ("sim", "run"):
            return next((word for word in words[index + 2:] if word.endswith(".toml")), None)
    return None


def running_configuration():
    """The configuration of the signoff process that started this bench, or None outside signoff.

    signoff tells a command neither its configuration nor whether it chose the schematic, so we
    read the command line of the signoff process among our parents."""
    pid = os.getppid()
    while pid > 1:
        process = Path("/proc", str(pid))
        try:
            words = [word.decode() for word in (process / "cmdline").read_bytes().split(b"\0") if word]
            found = configuration_in(words)
            if found:
                return Path(os.readlink(process / "cwd")) / found
            pid = int(re.search(r"(?m)^PPid:\s*(\d+)", (process / "status").read_text())[1])
        except (OSError, UnicodeDecodeError, TypeError):
            return None
    return None


def configured_layout(path, cell="driver"):
    """Whether the configuration at PATH, with what it includes, simulates CELL from a layout.
    This follows signoff, where kind models needs one of four keys on the cell and any other
    kind takes the layout from [library] too."""
    kind, library, entries, todo, seen = None, {}, [], [Path(path)], set()
    while todo:
        current = todo.pop()
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            settings = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read the configuration {current}: {error}") from None
        included = settings.get("include", [])
        todo += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        kind = settings.get("kind", kind)
        library |= settings.get("library", {})
        entries += [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if cell not in library.get("cells", []) and not entries:
        return False
    chosen = {key: value for key, value in library.items() if key != "cells"}
    for entry in entries:
        chosen |= entry
    keys = ("layout", "extracted", "parasitics", "netlist") if kind == "models" else ("layout",)
    return any(chosen.get(key) not in (None, "", [], [""]) for key in keys)


def layout_source():
    """The configuration that gives the driver a layout, the running one first, or None."""
    for path in (running_configuration(), LANE_CONFIGURATION):
        if path and configured_layout(path):
            return path
    return None


def checked_form(found, source, allow_schematic):
    """Refuses the schematic where a configuration gives the driver a layout, unless the run
    asked for it."""
    if found.form == SCHEMATIC and source:
        if not allow_schematic:
            raise BenchError(f"{source} gives the driver a layout, but the netlist holds its schematic; "
                             "leave out signoff's --schematic, or give the bench --allow-schematic")
        print(f"driver bench: SCHEMATIC figures, although {source} gives the driver a layout")
    return found


def with_detector(netlist, alone=False):
    """Whether the duty detector goes on the pads. The lane's bench must have it, and the driver's
    own bench (alone) runs without it."""
    if alone:
        return False
    if not carries_detector(netlist):
        raise BenchError(f"{netlist} has no duty_detector, so add it to the bench's cells or run --alone")
    return True


def simulate(header, netlist, code, ui, bits, folder, name, uis, detector=None, front=False, found=None):
    if detector is None:
        detector = carries_detector(netlist)
    text, names = deck(header, netlist, code, ui, bits, f"{name}.data", detector, front, found)
    log = spice.run(text, folder, name)
    check_nan(log, folder, name)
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


def sweep(header, netlist, folder, detector, found):
    """Every code at the 5 Gb/s pattern. Edges in ps hold for both rates, and the steering is read
    one 10 Gb/s UI and one 5 Gb/s UI after the first leg has crossed."""
    ui = RATES["5G"]
    rows = []
    for value in range(2 ** LEGS):
        code = format(value, f"0{LEGS}b")
        try:
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"sweep_{code}",
                              list(RATES.values()), detector, found=found)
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
    parser.add_argument("--alone", action="store_true",
                        help="the driver without the duty detector, stored 10 Gb/s code only")
    parser.add_argument("--allow-schematic", action="store_true",
                        help="accept the schematic driver where a configuration gives it a layout; "
                             "the run says that its figures are schematic")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        sys.exit(f"driver bench: {missing} is not set; run it through signoff sim or signoff run")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = checked_form(probes(netlist), layout_source(), args.allow_schematic)
        detector = with_detector(netlist, args.alone)
        if args.sweep:
            sweep(header, netlist, folder, detector, found)
            return 0
        if args.alone and (args.en or args.front or args.rate not in (None, "10G")):
            raise BenchError("--alone runs the stored 10 Gb/s code from the bench source only")
        if args.en and not args.rate:
            raise BenchError("--en needs --rate")
        if args.front and not (carries(netlist, "clock_buffer") and carries(netlist, "cml_mux2")):
            raise BenchError(f"{netlist} lacks clock_buffer or cml_mux2, which the front end needs")
        rates = ["10G"] if args.alone else [args.rate] if args.rate else list(RATES)
        chosen = {rate: args.en for rate in rates} if args.en else codes.stored_codes()
        least = 1.0
        for rate in rates:
            code = checked(chosen[rate])
            ui = RATES[rate]
            result = simulate(header, netlist, code, ui, PATTERN, folder, f"driver_{rate.lower()}", [ui],
                              detector, args.front, found)
            report(rate, result)
            least = min(least, *result["share"][ui])
        print(f"leg_switch_pct = {least * 100:.2f}")
        print(f"detector_on_pads = {int(detector)}")
        print(f"driver_extracted = {int(found.form == EXTRACTED)}")
    except (spice.SimulationError, waves.WaveError, codes.CodeError, BenchError) as error:
        print(f"driver bench: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
