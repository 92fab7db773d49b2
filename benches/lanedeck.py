"""The transistor lane deck: bench clocks, supplies, every block, the pads and the channel."""
import math
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F5G = 5e9
UI = 100e-12
# serial rate of each lane mode, b/s
RATES = {"10G": 10e9, "5G": 5e9}

# Starting guesses of the reference nodes for the operating point, from a tt run
NODESET = {"iref": 0.69, "xbias.pgate": 0.745, **{f"ib_ls{k}": 0.57 for k in range(8)},
           "ib_mux4e": 0.84, "ib_mux4o": 0.84, "ib_mux2": 0.84, "ib_ckbuf": 0.49, "ib_drv": 0.67,
           "ib_det": 0.79}


@dataclass
class Clock:
    name: str
    divide: int          # of the 5 GHz reference
    kind: str            # cmos or cml
    edge_2080: float     # s
    delay: float         # rising edge after the reference's, s
    high: float = 0.5    # share of the period spent high


# Phases centred at tt and kept at every corner. c5g is high for 45% of its period, the duty
# bench's clock, so the lane runs with the duty code that the logic found on the model.
CLOCKS = [
    Clock("wclk", 32, "cmos", 60e-12, 0.0),
    Clock("hclk", 16, "cmos", 60e-12, 0.0),
    Clock("c625", 8, "cmos", 60e-12, 1.07e-9),
    Clock("c1g25", 4, "cml", 30e-12, 373e-12),
    Clock("c2g5", 2, "cml", 30e-12, 218e-12),
    Clock("c5g", 1, "cml", 25e-12, 120e-12, high=0.45),
]


def shape_terms(gain, high):
    """Offset, centre and half-swing of tanh(gain (sin - offset)) for a clock high for the share
    HIGH of its period once the swing is taken to -1 and 1."""
    crossing = math.sin(math.pi * (0.5 - high))
    offset = crossing
    for _ in range(50):
        top, bottom = math.tanh(gain * (1 - offset)), math.tanh(gain * (-1 - offset))
        centre, half = (top + bottom) / 2, (top - bottom) / 2
        offset = crossing - math.atanh(centre) / gain
    return offset, centre, half


def rise_time(gain, frequency, high=0.5):
    """20-80% rise of the normalised tanh(gain (sin - offset)) at this frequency."""
    offset, centre, half = shape_terms(gain, high)
    points = []
    for level in (-0.6, 0.6):
        sine = offset + math.atanh(centre + level * half) / gain
        points.append(math.asin(max(-1.0, min(1.0, sine))))
    return (points[1] - points[0]) / (2 * math.pi * frequency)


def edge_gain(edge_2080, frequency, high=0.5):
    """Gain g for which the normalised tanh(g (sin(2 pi f t) - offset)) takes edge_2080 from 20% to
    80%."""
    if edge_2080 >= 0.99 * math.asin(0.6) / (math.pi * frequency):
        raise ValueError(f"a {edge_2080:.3g} s edge is as slow as a sine at {frequency:.4g} Hz")
    low, top = 0.01, 100.0
    for _ in range(60):
        gain = (low + top) / 2
        if rise_time(gain, frequency, high) > edge_2080:
            low = gain
        else:
            top = gain
    return gain


def clock_shape(clock):
    """From -1 to 1, rising through 0 where a linear edge of the same 20-80% time would be
    half-way, and with no corners, so that the clocks set no breakpoints. A clock that is high for
    less than half its period keeps its rising crossing and falls early."""
    if not 0.2 <= clock.high <= 0.8:
        raise ValueError(f"clock {clock.name}: a high share of {clock.high} is outside 0.2 to 0.8")
    frequency = F5G / clock.divide
    omega = 2 * math.pi * frequency
    gain = edge_gain(clock.edge_2080, frequency, clock.high)
    offset, centre, half = shape_terms(gain, clock.high)
    shift = math.asin(math.sin(math.pi * (0.5 - clock.high))) / omega
    crossing = clock.delay + clock.edge_2080 / 0.6 / 2 - shift
    return (f"(tanh({gain:.6f}*(sin({omega:.8e}*(time-{crossing:.6e}))-({offset:.8f})))-({centre:.8f}))"
            f"/{half:.8f}")


def rising_crossing(clock):
    """The first rising zero crossing of CLOCK's shape after time zero."""
    return clock.delay + clock.edge_2080 / 0.6 / 2


def clock_lines(clock):
    """The sources of one bench clock through 50 ohm. A CML clock sits on vcc, so it follows each
    corner's rail."""
    shape = clock_shape(clock)
    if clock.kind == "cmos":
        return [f"b{clock.name} {clock.name}_src 0 v={{vdd}}/2*(1+{shape})",
                f"r{clock.name} {clock.name}_src {clock.name} 50"]
    return [f"b{clock.name}p {clock.name}p_src vcc v=-0.15+0.15*{shape}",
            f"b{clock.name}n {clock.name}n_src vcc v=-0.15-0.15*{shape}",
            f"r{clock.name}p {clock.name}p_src {clock.name}p 50",
            f"r{clock.name}n {clock.name}n_src {clock.name}n 50"]


# The lane's c5g. The duty bench and the model's skew runs drive the clock buffer with it too: their
# earlier clock of linear 42 ps ramps read 1.1 to 1.5 ps more positive at the pad at ss, -20 C.
C5G = next(clock for clock in CLOCKS if clock.name == "c5g")

BIAS_OUTPUTS = [f"ib_ls{k}" for k in range(8)] + ["ib_mux4e", "ib_mux4o", "ib_mux2", "ib_ckbuf", "ib_drv", "ib_det"]


def bias_lines(vdd="vdd", vcc="vcc"):
    """The bias block fed as in the lane, with iref through a real source impedance. Its outputs are
    the lane's reference nets (BIAS_OUTPUTS); an output that nothing loads sits at vdd."""
    return [f"iiref {vdd} iref_src 100u",
            "riref iref_src iref 1k",
            f"rirefpar {vdd} iref_src 1meg",
            "xbias iref bias_ok " + " ".join(BIAS_OUTPUTS) + f" {vdd} {vcc} 0 bias"]


# From the wclk edge on which ser2 sends bit 0 of a half word to the start of that bit at the far
# end, from a lane run at tt: the pipeline of 42 c5g periods, the d_cosim delay, the driver and the
# channel
FAR_LATENCY = 9.45e-9


# time over which the clock's offset at the operating point fades
RELEASE = 10e-12


def centred(lines, clock, outp, outn, gain=100.0):
    """LINES of the bench clock sources with CLOCK moved at the operating point, and there only, to
    the level that puts the differential OUTP - OUTN of the block that it drives at its crossing.

    Held at its own crossing, the clock would leave the clock buffer's ramp offset by the duty
    DAC's current, and its output pair and those after it would start fully on one side. The
    npn13G2 self-heating then holds that imbalance for tens of ns (20 ps of even/odd error at
    code 40 at ss, 105 C, against a drift of 0.4 ps over 18 ns from a centred start). A
    proportional loop of the given gain sets the offset through the operating point and lets go
    at time zero, and the offset then fades in RELEASE, since a step there stopped the first
    time point at ff. The clock's sources are the pair b{clock}p, b{clock}n (behavioural,
    to which the offset is added) or v{clock}p, v{clock}n (to which a behavioural source is put
    in series)."""
    fade = f"exp(-time/{RELEASE * 1e12:g}p)"
    offset = {"p": f"v({clock}_centre)/2*{fade}", "n": f"-v({clock}_centre)/2*{fade}"}
    found = 0
    moved = []
    for line in lines:
        words = line.split()
        for side in ("p", "n"):
            if words[:1] == [f"b{clock}{side}"] and " v=" in line:
                line += offset[side] if offset[side].startswith("-") else f"+{offset[side]}"
                found += 1
            elif words[:1] == [f"v{clock}{side}"] and len(words) >= 4:
                node = words[1]
                moved.append(f"b{clock}{side}_centre {node} {node}_centre v={offset[side]}")
                line = " ".join([words[0], f"{node}_centre", *words[2:]])
                found += 1
        moved.append(line)
    if found != 2:
        raise ValueError(f"no source pair for clock {clock} to centre")
    resistance = 1e6
    return moved + [f"* {clock} centred on {outp}, {outn} at the operating point",
                    f"b{clock}_centre {clock}_centre 0 i=(time <= 0) ? {gain / resistance:g}*(v({outp})-v({outn})) : 0",
                    f"r{clock}_centre {clock}_centre 0 {resistance:g}",
                    f"c{clock}_centre {clock}_centre 0 1p"]


@dataclass
class Lane:
    bits: int
    vdd: float
    vcc: float
    duty: int = 0
    rate: str = "10G"
    clocks: list = field(default_factory=lambda: list(CLOCKS))
    # Time left out after bit 0 of the first word reaches the far end, 10 bits at 10 Gb/s. Before it
    # the lane carries the clock pattern, whose memory in the channel lowered the eye by 2.3% over
    # bits 0 to 5 at ss, 105 C, while from bit 8 on it matched the eye of the two later PRBS7 periods.
    skip: float = 1e-9

    def __post_init__(self):
        if self.rate not in RATES:
            raise ValueError(f"rate {self.rate!r} is not one of {', '.join(RATES)}")

    @property
    def ui(self):
        """One bit of the lane's rate; at 5 Gb/s each bit is two UI of the 5 GHz half-rate clock."""
        return 1 / RATES[self.rate]

    @property
    def skip_bits(self):
        return int(round(self.skip / self.ui))

    @property
    def first_bit_estimate(self):
        """Start of bit 0 of the first word at the far end. Reset ends a quarter of a word clock after
        the first wclk edge, ser2 takes the first word half a word clock later and sends it from the
        next wclk edge."""
        named = {clock.name: clock for clock in self.clocks}
        wclk = named["wclk"]
        period = wclk.divide / F5G
        first = rising_crossing(wclk) + math.ceil(-rising_crossing(wclk) / period) * period
        # at 5 Gb/s the front writes the rate in the first word clock and releases ser2 one later
        if self.rate == "5G":
            first += period
        return first + period + FAR_LATENCY

    @property
    def first_compared(self):
        return self.first_bit_estimate + self.skip_bits * self.ui

    @property
    def stop(self):
        # two bits for the last sampling phase and half a bit against rounding
        return self.first_compared + (self.bits + 2.5) * self.ui

    @property
    def bits_simulated(self):
        return int(round(self.stop / self.ui))

    @property
    def supplies(self):
        rails = []
        for block in ["bias", "mux4cmos", "shifter", "mux4cml", "mux2", "clockbuf", "driver", "detector"]:
            rails.append((block, "vdd", self.vdd))
            if block != "mux4cmos":
                rails.append((block, "vcc", self.vcc))
        return rails

    def clock_sources(self):
        lines = ["* bench clocks, each through 50 ohm"]
        for clock in self.clocks:
            lines += clock_lines(clock)
        return lines

    def supply_sources(self):
        lines = ["* rails, one ammeter a block", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
                 "vvdd_logic vdd_logic 0 {vdd}"]
        for block, rail, _ in self.supplies:
            lines.append(f"v_{block}_{rail} {rail} {rail}_{block} 0")
        return lines

    def blocks(self):
        data = " ".join(f"d{i}" for i in range(32))
        en = " ".join(f"en{i}" for i in range(5))
        duty = " ".join(f"duty{i}" for i in range(7))
        lines = ["* logic through d_cosim, bridges and kit buffers",
                 f"xlogic wclk hclk bias_ok up {data} {en} {duty} tail_en clk_en vdd_logic 0 logic_front",
                 "* bias, iref through a real source impedance",
                 *bias_lines("vdd_bias", "vcc_bias"),
                 "* duty detector on the pads, its decision to the logic",
                 "xdetector padp padn wclk ib_det up vcc_detector vdd_detector 0 duty_detector"]
        lines.append("xclockgate hclk c625 clk_en gh ghb gc gcb vdd_mux4cmos 0 cmos_clock_gate")
        for k in range(8):
            inputs = " ".join(f"d{k + 8 * j}" for j in range(4))
            lines.append(f"xmux4cmos{k} {inputs} gh ghb gc gcb lane{k} vdd_mux4cmos 0 cmos_mux4")
            lines.append(f"xshift{k} lane{k} ib_ls{k} tail_en lane{k}p lane{k}n "
                         f"vdd_shifter vcc_shifter 0 level_shifter")
        for name, lanes in (("e", (0, 2, 4, 6)), ("o", (1, 3, 5, 7))):
            inputs = " ".join(f"lane{k}p lane{k}n" for k in lanes)
            lines.append(f"xmux4{name} {inputs} c1g25p c1g25n c2g5p c2g5n ib_mux4{name} tail_en "
                         f"{name}p {name}n vcc_mux4cml vdd_mux4cml 0 cml_mux4")
        lines += [
            "xclockbuf c5gp c5gn " + duty + " ib_ckbuf tail_en ckp ckn vcc_clockbuf vdd_clockbuf 0 clock_buffer",
            "xmux2 ep en op on ckp ckn ib_mux2 tail_en dp dn vcc_mux2 vdd_mux2 0 cml_mux2",
            "xdriver dp dn " + en + " ib_drv tail_en padp padn vcc_driver vdd_driver 0 driver",
            "* pads, package, stripline and the bench receiver",
            "xchannel padp padn farp farn channel",
            "xreceiver farp farn receiver",
        ]
        return lines

    def deck(self, header, netlist):
        root = str(ROOT)
        if not -64 <= self.duty <= 63:
            raise ValueError(f"duty code {self.duty} is outside -64 to 63")
        front = (ROOT / "benches/logic_front.sp").read_text().replace("$ROOT", root)
        plusargs = f'"+duty={self.duty}"' + (' "+rate=1"' if self.rate == "5G" else "")
        front = front.replace("$PLUSARGS", plusargs)
        for bit in range(7):
            cell = "sg13g2_inv_1" if (self.duty % 128) >> bit & 1 else "sg13g2_buf_1"
            front = front.replace(f"$DUTY_CELL{bit}", cell)
        lines = [
            "* lissom-slew transistor lane",
            f".include {header}",
            f".include {netlist}",
            f".include {STDCELLS}",
            f".include {root}/channel/channel.sp",
            front,
        ]
        lines += self.supply_sources()
        lines += centred(self.clock_sources(), "c5g", "ckp", "ckn")
        lines += self.blocks()
        # The detector's reference sits at 0.76 to 0.89 V over the corners. From 0.79 to 0.86 V the
        # lane's pseudo-transient sent an npn13G2 self-heating to NaN at ss, -20 C, and from 0.89 V
        # it converged at tt, ss at both temperatures and ff.
        nodesets = dict(NODESET, ib_det=0.89)
        lines.append(".nodeset " + " ".join(f"v({node})={volts}" for node, volts in nodesets.items()))
        start = self.first_bit_estimate
        measures = [f"meas tran i_{block}_{rail} avg i(v_{block}_{rail}) from={start:.4e} to={self.stop:.4e}"
                    for block, rail, _ in self.supplies]
        lines += [
            ".options method=gear reltol=1e-3",
            ".control",
            "set num_threads=1",
            # ngspice cuts trtol to 1 for the whole circuit once it holds an XSPICE device (the
            # logic's bridges), and at 1 the first transient step failed at ss, 105 C. At 7 the
            # pseudo-transient failed at every corner: it takes a step from which a Newton iterate
            # reverses an npn13G2 base by volts and runs its thermal node out of range. 3 costs
            # about 9% more transient than 7.
            "set xtrtol=3",
            # Newton, gmin and source stepping all fail on the whole lane, so the operating point comes
            # from the pseudo-transient alone. It must outlast the clock buffer's cascode gate, which
            # reaches its clamp after about 300 ns (wake bench). The bias settles in 80 ns.
            "optran 0 0 0 0.5n 400n 0",
            # Gear damps the channel's upper band at each step. A 10 ps limit took 22% off the far-end
            # eye height, and 5 ps keeps the loss under 2%.
            f"tran 1p {self.stop:.4e} 0 5p",
            *measures,
            "wrdata far.txt v(farp)-v(farn) v(padp)-v(padn)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
