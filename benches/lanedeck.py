"""The transistor lane deck: bench clocks, supplies, every block, the pads and the channel."""
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F5G = 5e9
WORD_PERIOD = 6.4e-9

# Starting guesses of the reference nodes for the operating point, from a tt run
NODESET = {"iref": 0.68, "xbias.pgate": 0.745, **{f"ib_ls{k}": 0.57 for k in range(8)},
           "ib_mux4e": 0.84, "ib_mux4o": 0.84, "ib_mux2": 0.84, "ib_ckbuf": 0.49, "ib_drv": 0.67,
           "ib_det": 0.79}


@dataclass
class Clock:
    name: str
    divide: int          # of the 5 GHz reference
    kind: str            # cmos or cml
    edge_2080: float     # s
    delay: float         # rising edge after the reference's, s


# Phases centred at tt and kept at every corner.
CLOCKS = [
    Clock("wclk", 32, "cmos", 60e-12, 0.0),
    Clock("hclk", 16, "cmos", 60e-12, 0.0),
    Clock("c625", 8, "cmos", 60e-12, 1.07e-9),
    Clock("c1g25", 4, "cml", 30e-12, 373e-12),
    Clock("c2g5", 2, "cml", 30e-12, 218e-12),
    Clock("c5g", 1, "cml", 25e-12, 120e-12),
]


def pulse(low, high, delay, edge_2080, period):
    ramp = edge_2080 / 0.6
    width = period / 2 - ramp
    return f"pulse({low} {high} {delay:.4e} {ramp:.4e} {ramp:.4e} {width:.4e} {period:.4e})"


@dataclass
class Lane:
    words: int
    vdd: float
    vcc: float
    clocks: list = field(default_factory=lambda: list(CLOCKS))
    first_bit_estimate: float = 23e-9

    @property
    def stop(self):
        return self.first_bit_estimate + self.words * WORD_PERIOD

    @property
    def bits_simulated(self):
        return int(round(self.stop / 100e-12))

    @property
    def supplies(self):
        rails = []
        for block in ["bias", "mux4cmos", "shifter", "mux4cml", "mux2", "clockbuf", "driver"]:
            rails.append((block, "vdd", self.vdd))
            if block != "mux4cmos":
                rails.append((block, "vcc", self.vcc))
        return rails

    def clock_sources(self):
        lines = ["* bench clocks, each through 50 ohm"]
        for clock in self.clocks:
            period = clock.divide / F5G
            if clock.kind == "cmos":
                lines.append(f"v{clock.name} {clock.name}_src 0 "
                             + pulse(0, "{vdd}", clock.delay, clock.edge_2080, period))
                lines.append(f"r{clock.name} {clock.name}_src {clock.name} 50")
            else:
                # CML clocks sit on vcc, so they follow each corner's rail
                lines.append(f"v{clock.name}p {clock.name}p_src vcc "
                             + pulse(-0.3, 0, clock.delay, clock.edge_2080, period))
                lines.append(f"v{clock.name}n {clock.name}n_src vcc "
                             + pulse(0, -0.3, clock.delay, clock.edge_2080, period))
                lines.append(f"r{clock.name}p {clock.name}p_src {clock.name}p 50")
                lines.append(f"r{clock.name}n {clock.name}n_src {clock.name}n 50")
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
                 f"xlogic wclk hclk {data} {en} {duty} tail_en clk_en vdd_logic 0 logic_front",
                 "* bias, iref through a real source impedance",
                 "iiref vdd_bias iref_src 100u",
                 "riref iref_src iref 1k",
                 "rirefpar vdd_bias iref_src 1meg",
                 "xbias iref bias_ok " + " ".join(f"ib_ls{k}" for k in range(8))
                 + " ib_mux4e ib_mux4o ib_mux2 ib_ckbuf ib_drv ib_det vdd_bias vcc_bias 0 bias",
                 "* reference diode of the duty detector, which is not built yet",
                 "xdetref ib_det ib_det 0 0 npn13G2 Nx=1"]
        for k in range(8):
            inputs = " ".join(f"d{k + 8 * j}" for j in range(4))
            lines.append(f"xmux4cmos{k} {inputs} hclk c625 clk_en lane{k} vdd_mux4cmos 0 cmos_mux4")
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
        front = (ROOT / "benches/logic_front.sp").read_text().replace("$ROOT", root)
        lines = [
            "* lissom-slew transistor lane",
            f".include {header}",
            f".include {netlist}",
            f".include {STDCELLS}",
            f".include {root}/channel/channel.sp",
            front,
        ]
        lines += self.supply_sources()
        lines += self.clock_sources()
        lines += self.blocks()
        lines.append(".nodeset " + " ".join(f"v({node})={volts}" for node, volts in NODESET.items()))
        start = self.first_bit_estimate
        measures = [f"meas tran i_{block}_{rail} avg i(v_{block}_{rail}) from={start:.4e} to={self.stop:.4e}"
                    for block, rail, _ in self.supplies]
        lines += [
            ".options method=gear reltol=1e-3",
            ".control",
            "set num_threads=1",
            # Newton, gmin and source stepping all fail on the whole lane, so the operating point comes
            # from the pseudo-transient alone, long enough for the bias mirror (about 250 ns).
            "optran 0 0 0 0.2n 1u 0",
            f"tran 1p {self.stop:.4e} 0 4p",
            *measures,
            "wrdata far.txt v(farp)-v(farn) v(padp)-v(padn)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
