#!/usr/bin/env python3
"""doc/datasheet.rst and its eye and bathtub plots, from a signoff run's tables and logs, the recorded
runs in doc/runs and the lane's own sources."""
import argparse
import csv
import json
import os
import re
import shutil
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lanedeck  # noqa: E402
from tools import bathtub, plot_eye, spice, stress_record, waves  # noqa: E402

CONFIGS = ("lane", "driver")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Every figure that a recorded 5 Gb/s lane run must give, and its header keys
RUN_FIGURES = ["bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "pad_rise_ui",
               "pad_fall_ui", "pad_swing_mvppd", "cpu_seconds"]
RUN_HEADER = ["command", "commit", "tree", "point", "source", "cpu_minutes"]
RUN_SOURCES = ("model", "schematic", "extracted")

# lane bench supply figures: block key, what it holds
BLOCKS = [("driver", "driver (five legs, pre-drivers, followers)"), ("mux4cml", "cml_mux4 (two)"),
          ("clockbuf", "clock_buffer"), ("mux2", "cml_mux2"), ("shifter", "level_shifter (eight)"),
          ("mux4cmos", "cmos_mux4 (eight) and cmos_clock_gate"), ("bias", "bias"),
          ("detector", "duty_detector")]

# the lane ports that the transistor lane ties inside its logic front or joins to a block
INTERNAL_LOGIC_PORTS = {"d", "en", "duty", "tail_en", "clk_en", "bias_ok", "up"}

# benches of the lane configuration that simulate transistors
TRANSISTOR_BENCHES = ("lane", "driver", "duty", "detector", "wake")

EYE_POINTS = ("tt", "ss")
EYE_TOLERANCE = 1e-3
MODEL_EYE_TOLERANCE = 5e-3


class DatasheetError(RuntimeError):
    pass


# Reading

def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path} is missing or unreadable ({error.__class__.__name__}); "
                             "run the bench that makes it or name the right run folder") from None


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits {path}: {error}") from None
    return limits


def read_table(path):
    """Rows of signoff's table.md as dicts by TABLE_COLUMNS."""
    rows = []
    for number, line in enumerate(read_text(path, "the sign-off table").splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells == TABLE_COLUMNS or all(set(cell) <= set("-: ") for cell in cells):
            continue
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, expected {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path, specs):
    """values.csv as {row: [(where, text, unit, netlist)]}, rows in the order of the file."""
    text = read_text(path, "the sign-off values")
    lines = text.splitlines()
    if not lines or lines[0].split(",") != VALUES_COLUMNS:
        raise DatasheetError(f"{path}:1: the header must be {','.join(VALUES_COLUMNS)}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)} "
                                 f"({','.join(VALUES_COLUMNS)})")
        row, where, value, unit, netlist = fields
        if row not in specs:
            raise DatasheetError(f"{path}:{number}: row {row!r} is not in the limits")
        try:
            float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} of row {row} is not a number") from None
        where_key(where, f"{path}:{number}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_figures(path, what, needed=()):
    figures = spice.figures(read_text(path, what))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"{path} gives no {', '.join(missing)}")
    return figures


def read_run(path):
    """A recorded run of doc/runs: '# key: value' header lines and 'name = value' figures."""
    header, figures = {}, {}
    for number, line in enumerate(read_text(path, "the recorded run").splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon and key.strip() in RUN_HEADER:
                header[key.strip()] = value.strip()
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not 'name = number': {line.strip()!r}") from None
    missing = [f"header '# {key}:'" for key in RUN_HEADER if not header.get(key)]
    missing += [f"figure {name}" for name in RUN_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    if not any(word in header["source"] for word in RUN_SOURCES):
        raise DatasheetError(f"{path}: source {header['source']!r} names none of {', '.join(RUN_SOURCES)}")
    return header, figures


def read_stress(path):
    """(the run and its CPU time as the header gives them, rows as dicts) of doc/runs/stress.csv."""
    lines = read_text(path, "the stress record").splitlines()
    header = stress_record.HEADER.fullmatch(lines[0]) if lines else None
    if not header:
        raise DatasheetError(f"{path}:1 is not the header that tools/stress_record.py writes, which names the "
                             "run as 'make stress on commit HASH'")
    rows = list(csv.DictReader(lines[1:]))
    needed = ["state", "point", "window", "quantity", "rating_v", "largest_v", "device", "netlist"]
    if not rows or any(name not in rows[0] for name in needed):
        raise DatasheetError(f"{path}: no rows, or a column of {', '.join(needed)} is missing")
    for number, row in enumerate(rows, 3):
        try:
            float(row["largest_v"]), float(row["rating_v"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: largest_v or rating_v is not a number") from None
    return header[1], rows


def read_pending(path):
    entries = []
    for line in read_text(path, "the pending list").splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            entries.append((key, reason.strip()))
    return entries


# Rows and where they stand

@dataclass
class Points:
    """The corners of the limits and the slow corner's cold end."""
    corners: list
    cold: float

    @property
    def keys(self):
        return ["tt", "ss", "ss_cold", "ff"]

    def label(self, key):
        named = {corner["name"]: corner for corner in self.corners}
        if key == "ss_cold":
            return f"ss, {self.cold:g} C"
        return f"{key}, {named[key]['temp']:g} C"

    def folder(self, key):
        return f"ss_temp_{self.cold:g}" if key == "ss_cold" else key


def points_of(limits):
    names = [corner["name"] for corner in limits["corner"]]
    if names != ["tt", "ss", "ff"]:
        raise DatasheetError(f"the limits name the corners {names}, not tt, ss and ff")
    slow = next(corner for corner in limits["corner"] if corner["name"] == "ss")
    colds = {temp for spec in limits["spec"] for temp in spec.get("at", {}).get("temp", []) if temp != slow["temp"]}
    if len(colds) != 1:
        raise DatasheetError(f"the slow corner's rows name {len(colds)} other temperatures, not one")
    return Points(limits["corner"], colds.pop())


def where_key(where, place=""):
    """Column and sample of a values.csv 'where': (point key, sample or None)."""
    match = re.fullmatch(r"(tt|ss|ff)(?: temp=(-?[0-9.]+))?(?: sample ([0-9]+))?", where)
    if not match:
        raise DatasheetError(f"{place}: unknown point {where!r}")
    corner, temp, sample = match.groups()
    key = corner
    if temp is not None and corner == "ss" and float(temp) < 27:
        key = "ss_cold"
    return key, int(sample) if sample else None


def source_of(spec):
    """Model, schematic or extracted for a row, from its own 'about' text, since signoff's table
    calls every row of a models configuration 'met on the schematic'."""
    about = spec["about"]
    bench = spec["figure"].split(".")[0]
    if "extracted driver" in about:
        return "extracted"
    if "of the model against the transistors" in about:
        return "model against schematic"
    if "model" in about:
        return "model"
    if "Icarus" in about:
        return "RTL in Icarus"
    if bench == "logic":
        return "model"
    if bench == "flow":
        return "routed layout"
    if bench == "channel":
        return "channel model"
    if "transistors" in about or bench in TRANSISTOR_BENCHES:
        return "schematic"
    raise DatasheetError(f"row {spec['name']}: its about text names no source ({about!r})")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) + unit


def shown(text):
    """A value as values.csv printed it, without a trailing .0."""
    return text[:-2] if text.endswith(".0") else text


@dataclass
class Row:
    spec: dict
    source: str
    cells: dict = field(default_factory=dict)
    status: str = "not run"


def rows_of(config, limits, table, values):
    """Every row of the limits with its values by point and its status. Table lines follow the rows
    of values.csv in order, and each must carry its row's about text."""
    specs = {spec["name"]: spec for spec in limits["spec"]}
    names = list(values)
    if len(names) != len(table):
        raise DatasheetError(f"{config}: table.md has {len(table)} rows and values.csv {len(names)}")
    rows = {name: Row(spec, source_of(spec) if config == "lane" else "extracted") for name, spec in specs.items()}
    for name, line in zip(names, table):
        if line["Row"] != specs[name]["about"]:
            raise DatasheetError(f"{config}: table.md row {line['Row']!r} does not match row {name} of values.csv")
        status = "met" if line["Status"].startswith("met") else "missed" if line["Status"].startswith("missed") \
            else line["Status"]
        rows[name].status = status + (" (stretch)" if specs[name].get("stretch") else "")
        samples = []
        for where, value, _, _ in values[name]:
            key, sample = where_key(where)
            if sample is None:
                rows[name].cells[key] = shown(value)
            else:
                samples.append((float(value), value, sample, key))
        if samples:
            worst = max(samples)
            rows[name].cells[worst[3]] = f"{shown(worst[1])} (worst of {len(samples)} samples)"
    return list(rows.values())


# Sources of the document

@dataclass
class Inputs:
    build: Path
    run: str
    limits: dict
    points: Points
    rows: dict
    reports: dict
    lane_logs: dict
    model_logs: dict
    wake_cold: dict
    stress_head: str
    stress: list
    recorded: list
    pending: list
    lane_toml: dict
    drawn: list = field(default_factory=list)


def gather(build, run, runs_dir, limits_dir=ROOT / "signoff"):
    build = Path(build)
    limits = {config: read_limits(Path(limits_dir) / f"{config}.limits.toml") for config in CONFIGS}
    points = points_of(limits["lane"])
    rows, reports = {}, {}
    for config in CONFIGS:
        folder = build / config
        specs = {spec["name"]: spec for spec in limits[config]["spec"]}
        table = read_table(folder / "spec/table.md")
        values = read_values(folder / "spec/values.csv", specs)
        rows[config] = rows_of(config, limits[config], table, values)
        try:
            reports[config] = json.loads(read_text(folder / "report.json", "the sign-off report"))
        except ValueError as error:
            raise DatasheetError(f"{folder / 'report.json'} is not JSON: {error}") from None

    needed = ["eye_height_mv", "eye_width_ui", "first_compared_bit_ns", "first_compared_bit_index", "bits_checked",
              "power_mw", "energy_pj_per_bit", "point_cpu_seconds"]
    needed += [f"i_{block}_{rail}_ma" for block, _ in BLOCKS for rail in ("vdd", "vcc") if block != "mux4cmos"]
    needed.append("i_mux4cmos_vdd_ma")
    lane_logs = {key: read_figures(build / "lane/spec/lane" / points.folder(key) / "command.log",
                                   "the lane bench's log", needed) for key in points.keys}
    model_logs = {key: read_figures(build / "lane/spec/model" / key / "command.log", "the model bench's log",
                                    ["eye_height_mv", "training_5g_us", "trained_5g", "bit_errors_5g",
                                     "duty_code_5g", "assumed_noise_rms_mv", "assumed_jitter_rms_ps",
                                     "ber_estimate_log10"])
                  for key in ("tt", "ss", "ff")}
    wake_cold = read_figures(build / "lane/spec/wake" / points.folder("ss_cold") / "command.log",
                             "the wake bench's log", ["idle_power_mw"])

    runs_dir = Path(runs_dir)
    stress_head, stress = read_stress(runs_dir / "stress.csv")
    recorded = [(path.name, *read_run(path)) for path in sorted(runs_dir.glob("lane_5g_*.txt"))]
    pending = read_pending(Path(limits_dir) / "pending")
    lane_toml = read_limits(Path(limits_dir) / "lane.toml")
    drawn = [cell["name"] for cell in lane_toml.get("cell", []) if cell.get("extracted")]
    return Inputs(build, run, limits, points, rows, reports, lane_logs, model_logs, wake_cold, stress_head, stress,
                  recorded, pending, lane_toml, drawn)


# Plots

@dataclass
class Plots:
    eyes: dict
    tub: object
    centre_log10: float
    width_ui: float
    noise_v: float
    jitter_s: float
    model_seconds: float


def make_plots(inputs, folder, work, model_dump=None):
    """Eyes at tt and ss from the lane's far.txt and the bathtub from the model at ss, into FOLDER.
    Each eye must give the lane bench's own figure again, and the model rerun its own eye height."""
    folder = Path(folder)
    eyes = {}
    for key in EYE_POINTS:
        log = inputs.lane_logs[key]
        far = inputs.build / "lane/spec/lane" / inputs.points.folder(key) / "far.txt"
        read_text(far, "the lane's far-end waveform")
        try:
            t, columns = waves.load(far, ["far", "pad"])
            bits = plot_eye.expected_bits(int(log["first_compared_bit_index"]), int(log["bits_checked"]))
            opening = plot_eye.plot(t, columns["far"], lanedeck.UI, log["first_compared_bit_ns"] * 1e-9, bits,
                                    folder / f"eye_{key}.png",
                                    f"Far-end eye at 10 Gb/s, {inputs.points.label(key)}, lane bench")
        except waves.WaveError as error:
            raise DatasheetError(f"{far}: {error}") from None
        printed = log["eye_height_mv"]
        if abs(opening.height * 1e3 - printed) > EYE_TOLERANCE * printed:
            raise DatasheetError(f"{far} gives an eye of {opening.height * 1e3:.3f} mV, but its run printed "
                                 f"{printed:g} mV")
        eyes[key] = opening

    params = inputs.build / "lane/spec/model/ss/model_params.txt"
    try:
        values = bathtub.read_params(params)
        seconds = 0.0
        if model_dump is None:
            model_dump, _, seconds = bathtub.run_model(params, Path(work) / "model_ss")
        dump = bathtub.read_dump(model_dump)
        printed = inputs.model_logs["ss"]["eye_height_mv"]
        height = bathtub.eye_height(dump) * 1e3
        if abs(height - printed) > MODEL_EYE_TOLERANCE * printed:
            raise DatasheetError(f"the model's far-end dump {model_dump} gives an eye of {height:.3f} mV, but the "
                                 f"model run at ss printed {printed:g} mV")
        tub = bathtub.scan(dump, values["noise_rms_v"], values["jitter_rms_s"])
        bathtub.plot(tub, values["noise_rms_v"], values["jitter_rms_s"], folder / "bathtub_ss.png",
                     f"Bathtub estimate, model at {inputs.points.label('ss')}")
        centre = float(tub.log10_ber[len(tub.log10_ber) // 2])
        width = bathtub.width_at(tub, -12.0)
    except bathtub.BathtubError as error:
        raise DatasheetError(str(error)) from None
    return Plots(eyes, tub, centre, width, values["noise_rms_v"], values["jitter_rms_s"], seconds)


# Writing

def table(header, rows):
    """A simple reStructuredText table; the last column may run past its rule."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in rows + [header]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += [" ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(out + [rule]) + "\n"


WIDTH = 110


def wrap(text, indent=""):
    """A paragraph filled to WIDTH, with INDENT before its second and later lines."""
    return textwrap.fill(text.rstrip("\n"), WIDTH, subsequent_indent=indent, break_long_words=False,
                         break_on_hyphens=False) + "\n"


def prose(part):
    return part.endswith("\n") and part.count("\n") == 1 and not part.startswith("..")


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def figure(name, caption):
    return f".. figure:: {name}\n\n" + wrap("   " + caption, "   ")


def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0.00" if text in ("-0.00", "-0.0") else text


def pins_section(inputs):
    corners = inputs.limits["lane"]["corner"]
    vdd = [corner["vdd"] for corner in corners]
    vcc = [corner["params"]["vcc"] for corner in corners]
    nominal = next(corner for corner in corners if corner["name"] == "tt")
    lane = lanedeck.Lane(bits=127, vdd=nominal["vdd"], vcc=nominal["params"]["vcc"])
    blocks = "\n".join(lane.blocks())
    iref = re.search(r"^iiref \S+ \S+ (\S+)$", blocks, re.M)
    riref = re.search(r"^riref \S+ \S+ (\S+)$", blocks, re.M)
    if not iref or not riref:
        raise DatasheetError("benches/lanedeck.py no longer feeds iref through iiref and riref")
    pad_ports = subckt_ports("driver")

    limits = "signoff/lane.limits.toml"
    current = iref.group(1).replace("u", " uA")
    resistance = riref.group(1).replace("k", " kohm")
    rows = [
        ["vcc", "vcc", "supply", limits, f"{nominal['params']['vcc']:g} V, {min(vcc):g} to {max(vcc):g} V"],
        ["vdd", "vdd", "supply", limits, f"{nominal['vdd']:g} V, {min(vdd):g} to {max(vdd):g} V"],
        ["gnd", "both", "supply", "", "0 V"],
        ["iref", "vdd", "in", "lane bench", f"{current} sourced through {resistance}, other values not characterised"],
    ]
    for clock in reversed(lanedeck.CLOCKS):
        frequency = lanedeck.F5G / clock.divide
        rate = f"{frequency / 1e9:g} GHz" if frequency >= 1e9 else f"{frequency / 1e6:g} MHz"
        shape = f"{rate}, {clock.edge_2080 * 1e12:g} ps 20-80% edges, high {clock.high:.0%} of the period"
        if clock.kind == "cml":
            rows.append([f"{clock.name}p, {clock.name}n", "vcc", "in", "lane bench",
                         f"CML, vcc to vcc - 0.3 V a side, {shape}"])
        else:
            rows.append([clock.name, "vdd", "in", "lane bench", f"CMOS, {shape}"])
    for name, direction, width in logic_ports():
        if name in INTERNAL_LOGIC_PORTS or name in ("wclk", "hclk"):
            continue
        pin = f"{name}[{width - 1}:0]" if width > 1 else name
        rows.append([pin, "vdd, wclk", direction, "flow/lane_logic.sdc", LOGIC_RANGES[name]])
    if "padp" not in pad_ports or "padn" not in pad_ports:
        raise DatasheetError("circuits/driver.sp has no padp and padn ports")
    rows.append(["padp, padn", "vcc", "out", "driver and lane benches", "CML, swing and edges under Specification, "
                 "into the channel model only, other loads not characterised"])
    return table(["Pin", "Domain", "Direction", "Source", "Level and range"], rows)

LOGIC_RANGES = {
    "rst_n": "active low, released 1.6 ns after wclk rises",
    "serial_rst_n": "active low, reset of ser2, released with rst_n",
    "reg_addr": "valid 10% to 50% of the word clock after wclk",
    "reg_write": "valid 10% to 50% of the word clock after wclk",
    "reg_wdata": "valid 10% to 50% of the word clock after wclk, bits 15:8 unused",
    "reg_rdata": "valid within 50% of the word clock after wclk",
    "preset": "strap, held from before reset (bench start state)",
    "preset_duty": "strap, duty code with preset",
    "tx_data": "port word, valid 10% to 50% of the word clock after wclk",
    "rx_word": "far-end word for the checker, valid 10% to 50% of the word clock after wclk",
    "ready": "valid within 50% of the word clock after wclk",
    "word_ok": "valid within 50% of the word clock after wclk",
}


def logic_ports(path=ROOT / "rtl/lane_logic.sv"):
    """(name, in or out, width) of lane_logic's ports."""
    text = read_text(path, "the placed logic")
    ports = []
    for direction, msb, name in re.findall(r"^\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.M):
        ports.append((name, "in" if direction == "input" else "out", int(msb) + 1 if msb else 1))
    if not ports:
        raise DatasheetError(f"{path} declares no ports")
    missing = [name for name, _, _ in ports if name not in LOGIC_RANGES and name not in INTERNAL_LOGIC_PORTS
               and name not in ("wclk", "hclk")]
    if missing:
        raise DatasheetError(f"{path} has ports that the datasheet does not describe: {', '.join(missing)}")
    return ports


def subckt_ports(cell):
    text = read_text(ROOT / f"circuits/{cell}.sp", "the block netlist")
    lines = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", lines, re.M | re.I)
    if not match:
        raise DatasheetError(f"circuits/{cell}.sp has no subcircuit {cell}")
    return match.group(1).split()


def registers_section():
    """The register table of doc/logic.rst, checked against lane_ctrl's addresses and reset codes."""
    text = read_text(ROOT / "doc/logic.rst", "the logic document")
    match = re.search(r"^Registers\n-+\n.*?\n(=+ .*?\n=+ [=\s]+\n.*?\n=+ [=\s]+\n)", text, re.S | re.M)
    if not match:
        raise DatasheetError("doc/logic.rst has no register table under Registers")
    block = match.group(1)
    rtl = read_text(ROOT / "rtl/lane_ctrl.sv", "the controller")
    for name, address in re.findall(r"localparam logic \[2:0\] ADDR_(\w+) = 3'd(\d);", rtl):
        if not re.search(rf"^{address}\s+{name.lower()}\s", block, re.M):
            raise DatasheetError(f"doc/logic.rst's register table does not put {name.lower()} at address {address}")
    for rate, code in re.findall(r"EDGE_(10G|5G)_RESET = 5'b([01]{5});", rtl):
        if not re.search(rf"^\d\s+edge_{rate.lower()}\s.*\s{code}\s*$", block, re.M):
            raise DatasheetError(f"doc/logic.rst's register table does not give edge_{rate.lower()} the reset {code}")
    return block.rstrip() + "\n"


def conditions_section(inputs):
    rows = []
    for corner in inputs.limits["lane"]["corner"]:
        rows.append([corner["name"], corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"),
                     f"{corner['vdd']:g}", f"{corner['params']['vcc']:g}", f"{corner['temp']:g}"])
        if corner["name"] == "ss":
            rows.append(["ss, cold end", corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"),
                         f"{corner['vdd']:g}", f"{corner['params']['vcc']:g}", f"{inputs.points.cold:g}"])
    return table(["Corner", "MOS", "HBT", "rppd, MIM", "vdd, V", "vcc, V", "Temp, C"], rows)


def rows_table(inputs, config):
    header = ["Row", "Limit"] + [inputs.points.label(key) for key in inputs.points.keys] + ["Source", "Status",
                                                                                            "What it measures"]
    lines = []
    for row in inputs.rows[config]:
        spec = row.spec
        lines.append([spec["name"], limit_text(spec)] + [row.cells.get(key, "") for key in inputs.points.keys]
                     + [row.source, row.status, spec["about"]])
    return table(header, lines)


def power_section(inputs):
    keys = inputs.points.keys
    rows = []
    for block, label in BLOCKS:
        for rail in ("vcc", "vdd"):
            name = f"i_{block}_{rail}_ma"
            if name in inputs.lane_logs["tt"]:
                rows.append([f"{label}, {rail} (mA)"] + [number(inputs.lane_logs[key][name], 2) for key in keys])
    rows.append(["power, both rails (mW)"] + [number(inputs.lane_logs[key]["power_mw"], 1) for key in keys])
    rows.append(["energy at 10 Gb/s (pJ/bit)"] + [number(inputs.lane_logs[key]["energy_pj_per_bit"], 2)
                                                   for key in keys])
    return table(["Block and rail"] + [inputs.points.label(key) for key in keys], rows)


def idle_section(inputs):
    idle = next(row for row in inputs.rows["lane"] if row.spec["name"] == "idle_power")
    cells = dict(idle.cells)
    cells["ss_cold"] = f"{inputs.wake_cold['idle_power_mw']:g}"
    keys = inputs.points.keys
    return table(["Figure"] + [inputs.points.label(key) for key in keys],
                 [["idle power, both rails (mW)"] + [cells.get(key, "") for key in keys]])


def stress_section(inputs):
    def over(row):
        text = f"{float(row['largest_v']):.3f}"
        if row["quantity"] != "vce" and float(row["largest_v"]) > float(row["rating_v"]):
            return f"**{text}**"
        return text

    grouped = {}
    for row in inputs.stress:
        grouped.setdefault((row["state"], row["point"], row["window"]), {})[row["quantity"]] = row
    lines = []
    for (state, point, window), found in grouped.items():
        if set(found) != {"lv", "vbc", "vce", "vcb"}:
            raise DatasheetError(f"stress.csv: {state}, {point}, {window} lacks a quantity")
        lines.append([state, point, window, over(found["lv"]), found["lv"]["device"], over(found["vbc"]),
                      found["vbc"]["device"], over(found["vce"]), over(found["vcb"])])
    ratings = {row["quantity"]: row["rating_v"] for row in inputs.stress}
    netlists = sorted({row["netlist"] for row in inputs.stress})
    return ratings, netlists, table(["State", "Point", "Window", "sg13_lv, V", "Device", "Vbc, V", "Device",
                                     "Vce, V", "Vcb, V"], lines)


def five_g_section(inputs):
    out = []
    if not inputs.recorded:
        out.append("The transistor lane at 5 Gb/s is not run: no recorded run ``doc/runs/lane_5g_*.txt`` "
                   "exists. The driver bench's 5 Gb/s rows (swing_5g, rise_5g and fall_5g above) and the "
                   "model's training at 5 Gb/s below are the 5 Gb/s figures that were run.\n")
    else:
        names = [name for name, _, _ in inputs.recorded]
        rows = [[key] + [header[key] for _, header, _ in inputs.recorded] for key in RUN_HEADER]
        rows += [[name] + [f"{figures[name]:g}" for _, _, figures in inputs.recorded] for name in RUN_FIGURES]
        out.append("Each column is a recorded lane run at 5 Gb/s, as its file in ``doc/runs`` gives it. The eye "
                   "width is in 5 Gb/s UI.\n")
        out.append(table(["Figure"] + names, rows))
    model_rows = []
    for name, label in (("trained_5g", "trained (1 = yes)"), ("training_5g_us", "training at 5 Gb/s (us)"),
                        ("duty_code_5g", "duty code at 5 Gb/s"), ("bit_errors_5g", "PRBS7 bit errors at 5 Gb/s")):
        model_rows.append([label] + [f"{inputs.model_logs[key][name]:g}" for key in ("tt", "ss", "ff")])
    out.append("The model bench retrains the lane at 5 Gb/s after its 10 Gb/s run and idle, at each corner of "
               f"the run ({inputs.run}), with the model's own block parameters:\n")
    out.append(table(["Figure (model)"] + [inputs.points.label(key) for key in ("tt", "ss", "ff")], model_rows))
    return "\n".join(wrap(part) if prose(part) else part for part in out)


def not_simulated_section(inputs):
    sampled = [spec for spec in inputs.limits["lane"]["spec"] if spec.get("samples")]
    mismatch = ", ".join(f"{spec['name']} ({spec['samples']} samples at tt)" for spec in sampled)
    drawn = " and ".join(inputs.drawn) if inputs.drawn else "no block"
    items = [
        f"Mismatch runs only in the rows with samples: {mismatch}. Every other figure is at the nominal "
        "device of its corner.",
        "Noise. ngspice's devices are silent in transient, so no transistor run carries noise or random jitter, "
        f"and a lane run compares {inputs.lane_logs['tt']['bits_checked']:g} bits, which proves no low error "
        "rate. The bathtub above is an estimate from the model under assumed noise and jitter.",
        f"Layout. Only the {drawn} is drawn and simulated from its extraction, and the logic (lane_ctrl and "
        "ser2) is placed and routed with its own parasitics in the flow. Every other block is its schematic, "
        "with only the wire load estimates in its netlist.",
        "Package. The channel model (switch package and 10 cm of stripline, with the pad and ESD capacitance) "
        "is the only package model, and it is on the signal path alone. The rails are ideal sources in every "
        "run, with no supply network, package or ground bounce.",
        "The synthesised logic runs in d_cosim in the transistor lane and is not simulated in transistors, so "
        "its power is not in the energy.",
        "The transistor lane does not train. It starts in the bench start state with the codes that the logic "
        "found on the model at the same corner.",
        "The clocks are ideal bench sources from one 5 GHz reference, with no divider and no clock jitter.",
        "The stress bench leaves out cmos_mux4, its clock gate and the logic, which are CMOS on vdd alone.",
    ]
    out = ["".join(wrap(f"* {item}", "  ") for item in items),
           wrap("The open items of ``signoff/pending`` at the time of this document:")]
    for key, reason in inputs.pending:
        out.append(f"``{key}``\n" + wrap("  " + reason, "  "))
    return "\n".join(out)


def render(inputs, plots, sources):
    points = inputs.points
    tt, ss = inputs.lane_logs["tt"], inputs.lane_logs["ss"]
    cpu = [inputs.lane_logs[key]["point_cpu_seconds"] / 60 for key in points.keys]
    verdicts = ", ".join(f"{config} {inputs.reports[config].get('verdict', 'not given')}" for config in CONFIGS)
    ratings, netlists, stress_table = stress_section(inputs)
    model_ss = inputs.model_logs["ss"]
    parts = [
        wrap(f".. generated by tools/datasheet.py from {sources}.", "   ")
        + ".. Do not edit it by hand: make datasheet remakes it and its eye and bathtub plots.\n",
        heading("lissom-slew datasheet", "="),
        "lissom-slew is a 10 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 for a port of a network "
        "switch chip. It drives a retimer over the switch package and 10 cm of coupled stripline, and it also "
        "runs at 5 Gb/s. The fast path is npn13G2 CML on vcc, and the serialiser up to 1.25 Gb/s, the bias and "
        "the control are sg13_lv CMOS on vdd. A 64-bit word on the word clock is serialised through ser2, eight "
        "CMOS 4:1 muxes, eight level shifters, two CML 4:1 muxes and a CML 2:1 mux on the 5 GHz clock into a "
        "five-leg driver, whose enables set the 20-80% edge at the pad for each rate. The lane trains its "
        "clock duty on a detector at the pads, and idle drops the tails and clocks and keeps every code.\n",
        f"Every figure below comes from the sign-off run ({inputs.run}), with verdicts "
        f"{verdicts}, unless it names another run. The transistor lane took {min(cpu):.1f} to {max(cpu):.1f} "
        "CPU minutes a point in that run, its model's block runs included.\n",
        heading("Pins", "-"),
        "The lane's pins are the ports of the blocks and of ``lane_logic`` as ``benches/lanedeck.py`` joins "
        "them. The ports that the lane joins inside (the serialised lanes, en, duty, tail_en, clk_en, bias_ok "
        "and up) are not pins. Supply ranges are the corners' 5%, and every other range is the condition of "
        "the bench that drove the pin, since no run swept it.\n",
        pins_section(inputs),
        "The logic's timing is that of its constraints, which the routed block meets at the slow and fast "
        "corners (rows setup_slow to hold_fast). In the transistor lane the logic front ties rst_n, "
        "serial_rst_n, the register bus, preset, tx_data and rx_word, so these pins are exercised only by the "
        "logic bench and the flow.\n",
        heading("Registers", "-"),
        "The register port takes one access a word clock, written on the rising edge of wclk with reg_write "
        "high and read one word clock after the address (``doc/logic.rst``).\n",
        registers_section(),
        "The lane trains from a cold start on the real-number model as below, from the logic bench at tt.\n",
        figure("training_trace.png", "Duty code against time for a cold start at 10 Gb/s on the model with a "
               "45/55 clock (``make training-plot``)."),
        heading("Operating conditions", "-"),
        "The lane is specified over the three corners below, and the slow corner's rows that name it run at "
        "its cold end as well.\n",
        conditions_section(inputs),
        "The channel is the package and stripline model between 100 ohm ports, with its loss below.\n",
        figure("channel.png", "Differential insertion loss of the channel model (``make channel-plot``)."),
        heading("Specification", "-"),
        "Each row at each point as ``values.csv`` of the run gives it. The source is the row's own: "
        "\"schematic\" rows run every block from its schematic except the driver, which every bench of the "
        f"lane configuration simulates from its extraction ({', '.join(inputs.drawn)} in ``signoff/lane.toml``), "
        "and \"extracted\" rows measure the extracted driver. A row marked stretch is a goal tighter than the "
        "required limit, and missing it does not fail the sign-off. A blank cell is a point at which the row does "
        "not run. The logic, flow and channel rows have no process corner, and signoff files them under tt.\n",
        rows_table(inputs, "lane"),
        "The drawn driver's own configuration (``signoff/driver.toml``) adds its DRC, LVS and one row on the "
        "driver alone:\n",
        rows_table(inputs, "driver"),
        heading("Far-end eye", "~"),
        f"The eyes are folded from the lane bench's far-end waveform over the {int(tt['bits_checked'])} compared "
        f"bits, and give {plots.eyes['tt'].height * 1e3:.1f} mV and {plots.eyes['tt'].width_ui:.3f} UI at "
        f"{points.label('tt')}, {plots.eyes['ss'].height * 1e3:.1f} mV and {plots.eyes['ss'].width_ui:.3f} UI at "
        f"{points.label('ss')}, as the bench printed.\n",
        figure("eye_tt.png", f"Far-end eye at {points.label('tt')}, lane bench, extracted driver and schematic "
               "blocks (``make datasheet``)."),
        figure("eye_ss.png", f"Far-end eye at {points.label('ss')}, lane bench (``make datasheet``)."),
        "No transistor run carries noise, so the bathtub is an estimate from the real-number model. "
        f"``tools/bathtub.py`` reruns the model at {points.label('ss')} from the parameter file of the model "
        f"bench in the same run, keeps its far-end waveform ({model_ss['eye_height_mv']:g} mV of eye, as the "
        f"model printed), and adds Gaussian noise of {plots.noise_v * 1e3:g} mV rms and Gaussian random jitter "
        f"of {plots.jitter_s * 1e12:g} ps rms, the model's own assumptions, neither of which comes from a "
        "simulation. The estimated error rate at the model's best phase is "
        f"1e{plots.centre_log10:.0f}, and the estimate stays under 1e-12 over {plots.width_ui:.2f} UI. The "
        f"model's own print, which takes the jitter through the slope at the best phase, is "
        f"1e{model_ss['ber_estimate_log10']:.0f}. Both say only that these assumptions leave a wide margin.\n",
        figure("bathtub_ss.png", "Bit error rate against sampling phase, an estimate from the model's eye at "
               f"{points.label('ss')} with the assumed noise and jitter (``make datasheet``)."),
        heading("Power", "-"),
        "Supply current of each block in the lane bench, averaged from the first word to the end of the run, "
        "from each point's log (``lane/spec/lane/POINT/command.log`` of the run above). The energy counts both "
        "rails of these blocks and leaves out the synthesised logic. The specification judges the energy at tt "
        "alone.\n",
        power_section(inputs),
        "In idle the bias, its references and the duty detector stay on. Idle power is the wake bench's "
        "(row idle_power, and the wake bench's log at the cold end, where no row reads it):\n",
        idle_section(inputs),
        heading("Device stress", "-"),
        f"From ``doc/runs/stress.csv``, {inputs.stress_head}. Netlists: "
        f"{'; '.join(netlists)}. Each sg13_lv device is rated at {ratings['lv']} V between any two terminals, "
        f"and each npn13G2 at {ratings['vbc']} V of Vbc and {ratings['vcb']} V of Vcb, with Vce above "
        f"{ratings['vce']} V only where the base is driven from 500 ohm or less (``doc/stress.rst``). Values "
        "over a hard rating are in bold. The states and windows are those of ``doc/stress.rst``.\n",
        stress_table,
        heading("5 Gb/s", "-"),
        five_g_section(inputs),
        heading("Layout", "-"),
        figure("driver_layout.png", "The drawn driver (``make layout``)."),
        figure("logic_layout.png", "The routed lane_logic (``make flow``)."),
        heading("What was not simulated", "-"),
        not_simulated_section(inputs),
    ]
    return "\n".join(wrap(part) if prose(part) else part for part in parts)


def sources_text(run, recorded):
    runs = ", ".join(f"doc/runs/{name}" for name, _, _ in recorded) or "no doc/runs/lane_5g_*.txt"
    return f"the sign-off run ({run}), doc/runs/stress.csv and {runs}"


def write(args):
    """Gathers every input and makes every plot before anything under doc/ is touched, so a missing
    input leaves the last document and plots as they were."""
    inputs = gather(args.build, args.run, args.runs, args.limits)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        plots = make_plots(inputs, scratch, work, args.model_dump)
        text = render(inputs, plots, sources_text(args.run, inputs.recorded))
        staged = out.with_name(out.name + ".new")
        staged.write_text(text)
        for name in ["eye_tt.png", "eye_ss.png", "bathtub_ss.png"]:
            shutil.move(Path(scratch) / name, out.parent / name)
        os.replace(staged, out)
    return inputs, plots


def main(argv=None):
    parser = argparse.ArgumentParser(description="The lane's datasheet from a signoff run and doc/runs")
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_BUILD") or "build/signoff",
                        help="signoff run folder holding lane/ and driver/ (SIGNOFF_BUILD)")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_RUN"), help="what the run was (SIGNOFF_RUN)")
    parser.add_argument("--runs", default=str(ROOT / "doc/runs"), help="folder of the recorded runs")
    parser.add_argument("--limits", default=str(ROOT / "signoff"), help="folder of the limits and pending list")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--work", default=str(ROOT / "build/datasheet"), help="folder of the model rerun")
    parser.add_argument("--model-dump", help="an existing far-end dump of the model at ss in place of the rerun")
    args = parser.parse_args(argv)
    if not args.run or re.search(r"(^|\s)[/~]", args.run):
        print("datasheet: name the run by its command and commit with --run or SIGNOFF_RUN (for example "
              "\"clean-clone CI run of COMMIT\"), never by a folder", file=sys.stderr)
        return 2
    try:
        _, plots = write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}; {args.out} is left as it was", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}, eye_tt.png, eye_ss.png and bathtub_ss.png "
          f"(model rerun {plots.model_seconds:.1f} CPU s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
