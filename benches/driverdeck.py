"""The driver deck and its pad measurement, shared by the driver, duty and model benches."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.lanedeck import NODESET, STDCELLS
from tools import edge

ROOT = Path(__file__).resolve().parent.parent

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

# c5g bench clock and duty DAC
PERIOD = 200e-12
HIGH_TIME = 90e-12
RAMP = 42e-12
DUTY_BITS = 7


class BenchError(RuntimeError):
    pass


def check_nan(log, folder, name, error=BenchError):
    """Refuses a run whose operating point passed through the npn13G2 self-heating NaN."""
    if NAN_LINE.lower() in log.lower():
        raise error(f"{folder}/{name}.log: the operating point passed through '{NAN_LINE}'")


# Sources and pins

def ps(seconds):
    return f"{round(seconds * 1e12):d}p"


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


def clock_source(periods, high_time=HIGH_TIME):
    """c5g through 50 ohm, 600 mVppd on vcc, both sides starting together at the crossing.

    The first point is the middle of a rising edge, so the operating point shares every pair's
    current evenly. A static start would leave one HBT of each pair hotter than its partner, and
    the self-heating (about 5 ns) would carry that into the measured duty."""
    half = RAMP / 2
    points = [(0.0, 0.5)]
    for k in range(periods):
        rise, fall = k * PERIOD, k * PERIOD + high_time
        points += [(rise + half, 1.0), (fall - half, 1.0), (fall + half, 0.0),
                   (rise + PERIOD - half, 0.0)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        pwl = " ".join(f"{ps(time)} {-0.15 + sign * 0.3 * (level - 0.5):.3f}" for time, level in points)
        lines += [f"vc5g{side} c5g{side}_source vcc pwl({pwl})",
                  f"rc5g{side} c5g{side}_source c5g{side} 50"]
    return lines


def checked_code(code):
    if not -64 <= code <= 63:
        raise BenchError(f"duty code {code} is outside -64 to 63")
    return code


def duty_pins(code):
    bits = checked_code(code) % 128
    return [f"vduty{k} duty{k} 0 {{{'vdd' if bits >> k & 1 else 0}}}" for k in range(DUTY_BITS)]


def edge_pins(code):
    return [f"ven{k} en{k} 0 {{{'vdd' if code[LEGS - 1 - k] == '1' else 0}}}" for k in range(LEGS)]


def front_end(ui, bits):
    """dp/dn from cml_mux2 and clock_buffer, as in the lane, with a 50/50 c5g and the even and odd
    bits from CML bench sources through 50 ohm.

    The sources change on the falling c5g edge, and the pad follows about 120 ps later at ss, 105 C.
    Bit n goes to E for even n and to O for odd n at 10 Gb/s, and to both at 5 Gb/s. The clock starts
    at its crossing and the data with E at 1 and O at 0, so the operating point has the pad at its
    crossing too, and the pattern follows after FRONT_PREAMBLE periods of 1010."""
    period = 2 * RATES["10G"]
    even, odd = (bits[0::2], bits[1::2]) if ui == RATES["10G"] else (bits, bits)
    periods = FRONT_PREAMBLE + len(even) + FRONT_SPARE
    lines = clock_source(high_time=period / 2, periods=periods)
    for name, stream, level in (("e", even, 1), ("o", odd, 0)):
        points = [(0.0, level)]
        for k, bit in enumerate(stream):
            change = FRONT_START + k * period
            if bit != level:
                points += [(change - RAMP / 2, level), (change + RAMP / 2, bit)]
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
              *duty_pins(0),
              "xclockbuf c5gp c5gn " + " ".join(f"duty{k}" for k in range(DUTY_BITS))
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


# Netlist forms

SCHEMATIC = "schematic"
EXTRACTED = "extracted"
# each side of a leg: input net, output device and its collector
SIDES = (("fp", "xqa", "padn"), ("fn", "xqb", "padp"))


@dataclass
class Probes:
    """The names of the waves, the expression that wrdata writes for each, and the vectors that
    those expressions read."""
    form: str
    names: list
    written: list
    saved: list


def subcircuits(text):
    """{name: (nets, instances)} of each subcircuit in a SPICE text, in lower case. nets holds the
    ports and every node of an instance or a two-terminal element, and instances maps an X
    instance to (nodes, model). The first definition of a name wins, as in ngspice."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split()
                 if "=" not in word and word != "params:"]
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = None if words[1] in found else (set(words[2:]), {})
            if current:
                found[words[1]] = current
        elif words[0].startswith(".ends"):
            current = None
        elif current and words[0][0] == "x" and len(words) > 2:
            current[0].update(words[1:-1])
            current[1][words[0]] = (words[1:-1], words[-1])
        elif current and words[0][0] in "rcl" and len(words) > 2:
            current[0].update(words[1:3])
    return found


def piece(node):
    """The net that a piece of an RC-extracted net belongs to (net__3 is a piece of net)."""
    return node.split("__")[0]


def schematic_probes(parts):
    """The hierarchical names of the schematic, after checking that each one is there."""
    _, top = parts["driver"]
    written = []
    for k in range(LEGS):
        instance = f"xleg{k}"
        _, model = top.get(instance, ([], ""))
        if model not in parts:
            raise BenchError(f"the schematic driver has no leg {instance}")
        nets, inner = parts[model]
        for net, device, _ in SIDES:
            if net not in nets or not inner.get(device, ([], ""))[1].startswith("npn13g2"):
                raise BenchError(f"the leg {model} has no net {net} or no npn13G2 {device}")
        written += [f"v(xdut.{instance}.fp)", f"v(xdut.{instance}.fn)",
                    f"@q.xdut.{instance}.xqa.qnpn13g2[ic]", f"@q.xdut.{instance}.xqb.qnpn13g2[ic]"]
    return written, list(written)


def flat_probes(parts):
    """The names in a flat, extracted driver. A leg's input is the net xleg{k}_fp, and its output
    device is every npn13G2 from that net to the pad. One drawn as a single device keeps its name
    (xleg{k}_xqa); one drawn in parts gets numbers, and the currents of the parts are added up."""
    nets, top = parts["driver"]
    written, saved = [], []
    for k in range(LEGS):
        voltages, currents = [], []
        for net, _, collector in SIDES:
            flat_net = f"xleg{k}_{net}"
            if flat_net not in nets:
                raise BenchError(f"the extracted driver has no net {flat_net}")
            chosen = [instance for instance, (nodes, model) in top.items() if model.startswith("npn13g2")
                      and [piece(node) for node in nodes[:2]] == [collector, flat_net]]
            if not chosen:
                raise BenchError(f"the extracted driver has no npn13G2 from {flat_net} to {collector}")
            vectors = [f"@q.xdut.{instance}.qnpn13g2[ic]" for instance in chosen]
            voltages.append(f"v(xdut.{flat_net})")
            currents.append("+".join(vectors))
            saved += vectors
        written += voltages + currents
        saved += voltages
    return written, saved


def probes(netlist):
    """Probes of the pads, the supplies and each leg's inputs and output pair, under the names of
    the driver that NETLIST holds. The schematic is hierarchical (xleg0.fp), an extracted driver
    flat (xleg0_fp)."""
    parts = subcircuits(Path(netlist).read_text())
    if "driver" not in parts:
        raise BenchError(f"{netlist} defines no driver")
    _, top = parts["driver"]
    if top.get("xleg0", ([], ""))[1] in parts:
        form, (written, saved) = SCHEMATIC, schematic_probes(parts)
    elif any(net.startswith("xleg0_") for net in parts["driver"][0]):
        form, (written, saved) = EXTRACTED, flat_probes(parts)
    else:
        raise BenchError(f"the driver in {netlist} is neither the schematic (a leg xleg0) "
                         "nor an extracted driver (nets xleg0_*)")
    names = ["padp", "padn", "ivcc", "ivdd"]
    for k in range(LEGS):
        names += [f"fp{k}", f"fn{k}", f"ia{k}", f"ib{k}"]
    pads = ["v(padp)", "v(padn)", "i(vvcc)", "i(vvdd)"]
    return Probes(form, names, pads + written, pads + saved)


# Duty detector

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


# Bench deck

def deck(header, netlist, code, ui, bits, data_file, detector, front=False, found=None):
    found = found or probes(netlist)
    if front:
        source, stop = front_end(ui, bits)
    else:
        source, stop = stimulus(ui, bits), LEAD + len(bits) * ui
    lines = [f"* driver bench, code {code}, UI {ui * 1e12:.0f} ps",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "vvcc vcc 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vtail tail_en 0 {vdd}",
             "iib vdd ib 100u",
             f".nodeset v(ib)={NODESET['ib_drv']} v(dp)={{vcc-0.15}} v(dn)={{vcc-0.15}}",
             *edge_pins(code),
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
             "save " + " ".join(found.saved),
             f"tran 1p {stop * 1e12:.0f}p 0 1p",
             f"wrdata {data_file} " + " ".join(found.written),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", found.names


# Pad measurement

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
