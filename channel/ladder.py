"""Element values of the channel ladder, its exact differential S21, and the fit that writes channel.sp."""
import argparse
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# Line
DELAY = 736e-12          # 115 mm at 6.4 ps/mm: 100 mm of stripline and about 15 mm of package routing
Z_ODD = 50.0
Z_EVEN = 60.0
R_DC = 1.0               # per conductor, whole length
PAD = 200e-15            # pad and ESD at each of the four ports
SECTIONS = 80
PORT = 50.0              # single-ended, so 100 ohm differential

# Loss networks
SKIN_CORNERS = (56e6, 1e9, 10e9)
DIELECTRIC_CORNERS = (320e6, 3.2e9, 32e9)
FIT_BAND = (100e6, 20e9)
REFERENCE = 5e9          # where the loss networks' reactance is taken back out of L and C

TARGETS = ((2.5e9, 4.0), (5e9, 7.0))
START = (10.6, 0.0043)  # skin ohm and dielectric S at 1 GHz, near the fitted values


def cell_shape(freq, corners):
    x = (np.asarray(freq, float)[:, None] / np.asarray(corners)[None, :]) ** 2
    return x / (1 + x)


def unit_cells():
    """Cell amplitudes for R = sqrt(f / 1 GHz) ohm and G = f / 1 GHz siemens, weighted by the total loss."""
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)
    skin = np.sqrt(freq / 1e9)
    dielectric = freq / 1e9

    # weight by the expected attenuation, so each network is fitted where it matters
    weight = 1 / ((R_DC + START[0] * skin) / (2 * Z_ODD) + START[1] * dielectric * Z_ODD / 2)
    rows = weight[:, None]
    resistances, *_ = np.linalg.lstsq(cell_shape(freq, SKIN_CORNERS) * rows, skin * weight, rcond=None)
    conductances, *_ = np.linalg.lstsq(cell_shape(freq, DIELECTRIC_CORNERS) * rows, dielectric * weight,
                                       rcond=None)
    if (resistances <= 0).any() or (conductances <= 0).any():
        raise ValueError("a loss cell came out negative; move the corners")
    return resistances, conductances


class Ladder:
    """Whole-line values for skin scale SKIN (ohm at 1 GHz) and dielectric scale DIELECTRIC (S at 1 GHz)."""

    def __init__(self, skin, dielectric, sections=SECTIONS):
        unit_r, unit_g = unit_cells()
        self.sections = sections
        self.skin_r = skin * unit_r
        self.skin_l = self.skin_r / (2 * np.pi * np.array(SKIN_CORNERS))
        self.diel_g = dielectric * unit_g
        self.diel_c = self.diel_g / (2 * np.pi * np.array(DIELECTRIC_CORNERS))

        # Homogeneous stripline, so both modes travel at one speed
        self_l = DELAY * (Z_ODD + Z_EVEN) / 2
        self.mutual_l = DELAY * (Z_EVEN - Z_ODD) / 2
        ground_c = DELAY / Z_EVEN
        self.mutual_c = DELAY * (1 / Z_ODD - 1 / Z_EVEN) / 2

        # Take the loss networks' own L and C out at the reference frequency
        omega = 2 * np.pi * REFERENCE
        self.self_l = self_l - self.skin_impedance(REFERENCE).imag / omega
        self.ground_c = ground_c - self.diel_admittance(REFERENCE).imag / omega

    def skin_impedance(self, freq):
        omega = 2j * np.pi * np.asarray(freq, float)[..., None]
        return (self.skin_r * omega * self.skin_l / (self.skin_r + omega * self.skin_l)).sum(-1)

    def diel_admittance(self, freq):
        omega = 2j * np.pi * np.asarray(freq, float)[..., None]
        return (omega * self.diel_c / (1 + omega * self.diel_c / self.diel_g)).sum(-1)

    def odd_mode(self, freq):
        """Whole-line series impedance and shunt admittance of one conductor in the odd mode."""
        omega = 2j * np.pi * np.asarray(freq, float)
        series = R_DC + self.skin_impedance(freq) + omega * (self.self_l - self.mutual_l)
        shunt = omega * (self.ground_c + 2 * self.mutual_c) + self.diel_admittance(freq)
        return series, shunt

    def structure(self):
        """Ladder steps in order as (kind, share of a section, carries a loss network).

        The loss networks sit on odd sections only, at twice the size, which halves their CPU cost."""
        n = self.sections
        if n % 2:
            raise ValueError("the section count must be even")
        steps = [("shunt", 0.5, False)]
        for i in range(1, n + 1):
            steps.append(("series", 1, i % 2 == 1))
            steps.append(("shunt", 0.5 if i == n else 1, i % 2 == 1))
        return steps

    def sdd21(self, freq, distributed=False):
        """SDD21 between 100 ohm ports, from the odd-mode half circuit (pads included)."""
        freq = np.asarray(freq, float)
        omega = 2j * np.pi * freq
        n = self.sections
        one = np.ones_like(omega)
        zero = np.zeros_like(omega)

        def product(m, k):
            return [[m[0][0] * k[0][0] + m[0][1] * k[1][0], m[0][0] * k[0][1] + m[0][1] * k[1][1]],
                    [m[1][0] * k[0][0] + m[1][1] * k[1][0], m[1][0] * k[0][1] + m[1][1] * k[1][1]]]

        if distributed:
            series, shunt = self.odd_mode(freq)
            gamma = np.sqrt(series * shunt)
            zc = np.sqrt(series / shunt)
            line = [[np.cosh(gamma), zc * np.sinh(gamma)], [np.sinh(gamma) / zc, np.cosh(gamma)]]
        else:
            loss_z = (R_DC + self.skin_impedance(freq)) * 2 / n
            loss_y = self.diel_admittance(freq) * 2 / n
            line_z = omega * (self.self_l - self.mutual_l) / n
            line_y = omega * (self.ground_c + 2 * self.mutual_c) / n
            line = [[one, zero], [zero, one]]
            for kind, share, lossy in self.structure():
                if kind == "series":
                    line = product(line, [[one, share * line_z + (loss_z if lossy else 0)], [zero, one]])
                else:
                    line = product(line, [[one, zero], [share * line_y + (loss_y if lossy else 0), one]])
        pad = [[one, zero], [omega * PAD, one]]
        (a, b), (c, d) = product(product(pad, line), pad)
        return 2 / (a + b / PORT + c * PORT + d)


def loss_db(ladder, freq):
    return -20 * np.log10(np.abs(ladder.sdd21(freq)))


def fit(sections=SECTIONS):
    """Newton on the two loss scales until the ladder meets both target losses."""
    scales = np.array(START)
    freqs = np.array([f for f, _ in TARGETS])
    wanted = np.array([db for _, db in TARGETS])
    for _ in range(20):
        miss = loss_db(Ladder(*scales, sections), freqs) - wanted
        if np.abs(miss).max() < 1e-6:
            return Ladder(*scales, sections)
        jacobian = np.empty((2, 2))
        for k in range(2):
            step = scales.copy()
            step[k] *= 1.001
            jacobian[:, k] = (loss_db(Ladder(*step, sections), freqs) - wanted - miss) / (step[k] - scales[k])
        scales = scales - np.linalg.solve(jacobian, miss)
    raise RuntimeError("loss fit did not converge")


def value(x):
    return f"{x:.5g}"


def netlist(ladder):
    n = ladder.sections
    k = ladder.mutual_l / ladder.self_l
    inductor = value(ladder.self_l / n)
    lines = [
        "* Switch package and 10 cm of coupled differential stripline, written by channel/ladder.py",
        f"* {n} sections of {DELAY / n * 1e12:.1f} ps, Zdiff {2 * Z_ODD:.0f} ohm, Zcomm {Z_EVEN / 2:.0f} ohm",
        "",
        "* coupled series inductance",
        ".subckt channel_series ap an bp bn",
        f"l_p ap bp {inductor}",
        f"l_n an bn {inductor}",
        f"k_pn l_p l_n {k:.5f}",
        ".ends channel_series",
        "",
        "* the same with dc resistance and R-L cells for the skin effect, sized for two sections",
        ".subckt channel_lossy_series ap an bp bn",
    ]
    cells = len(ladder.skin_r)
    for side in "pn":
        lines.append(f"rdc_{side} a{side} {side}1 {value(2 * R_DC / n)}")
        for i, (r, l) in enumerate(zip(ladder.skin_r, ladder.skin_l), 1):
            lines.append(f"rskin{i}_{side} {side}{i} {side}{i + 1} {value(2 * r / n)}")
            lines.append(f"lskin{i}_{side} {side}{i} {side}{i + 1} {value(2 * l / n)}")
        lines.append(f"l_{side} {side}{cells + 1} b{side} {inductor}")
    lines += [f"k_pn l_p l_n {k:.5f}", ".ends channel_lossy_series", ""]

    lines += [
        "* capacitance to ground and between the lines",
        ".subckt channel_shunt p n share=1",
        f"cg_p p 0 {{share*{value(ladder.ground_c / n)}}}",
        f"cg_n n 0 {{share*{value(ladder.ground_c / n)}}}",
        f"cm p n {{share*{value(ladder.mutual_c / n)}}}",
        ".ends channel_shunt",
        "",
        "* the same with R-C branches for the dielectric loss, sized for two sections",
        ".subckt channel_lossy_shunt p n",
        f"cg_p p 0 {value(ladder.ground_c / n)}",
        f"cg_n n 0 {value(ladder.ground_c / n)}",
        f"cm p n {value(ladder.mutual_c / n)}",
    ]
    for side in "pn":
        for i, (g, c) in enumerate(zip(ladder.diel_g, ladder.diel_c), 1):
            lines.append(f"rdiel{i}_{side} {side} {side}d{i} {value(n / (2 * g))}")
            lines.append(f"cdiel{i}_{side} {side}d{i} 0 {value(2 * c / n)}")
    lines += [".ends channel_lossy_shunt", ""]

    lines += [".subckt channel np nn fp fn", "* pad and ESD"]
    lines += [f"cpad_{port} {port} 0 {value(PAD)}" for port in ("np", "nn", "fp", "fn")]
    lines += ["", "* ladder"]
    node = 0
    names = {0: "np nn", n: "fp fn"}
    for kind, share, lossy in ladder.structure():
        name = "channel_lossy_" + kind if lossy else "channel_" + kind
        if kind == "series":
            here = names.get(node, f"p{node} n{node}")
            node += 1
            there = names.get(node, f"p{node} n{node}")
            lines.append(f"xseries{node} {here} {there} {name}")
        else:
            extra = f" share={share:g}" if share != 1 else ""
            lines.append(f"xshunt{node} {names.get(node, f'p{node} n{node}')} {name}{extra}")
    lines += [".ends channel", ""]

    lines += [
        "* far-end termination, 50 ohm a side to a common node held by 10 pF",
        ".subckt receiver fp fn",
        "rterm_p fp cm 50",
        "rterm_n fn cm 50",
        "ccm cm 0 10p",
        ".ends receiver",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sections", type=int, default=SECTIONS)
    parser.add_argument("--out", default=str(HERE / "channel.sp"))
    args = parser.parse_args()

    ladder = fit(args.sections)
    for freq, _ in TARGETS:
        print(f"loss at {freq / 1e9:g} GHz = {loss_db(ladder, freq):.3f} dB")
    Path(args.out).write_text(netlist(ladder))


if __name__ == "__main__":
    main()
