#!/usr/bin/env python3
"""Draws the channel's insertion loss and its pulse response both ways (make channel-plot)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import channel as bench  # noqa: E402
from channel import ladder  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--rundir", default=str(ROOT / "build/channel"))
    args = parser.parse_args()

    result = bench.measure(args.rundir)
    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)

    # insertion loss
    shown = result.freq <= 20e9
    loss_axes.plot(result.freq[shown] / 1e9, -20 * np.log10(np.abs(result.sdd21[shown])), color="C0")
    for (name, value), point in zip(result.loss_db.items(), bench.LOSS_POINTS.values()):
        loss_axes.plot(point / 1e9, value, "o", color="C3")
        loss_axes.annotate(f"{value:.2f} dB", (point / 1e9, value), textcoords="offset points",
                           xytext=(6, -12), fontsize=8)
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("SDD21 loss (dB)")
    loss_axes.set_title("Insertion loss, 100 ohm ports", fontsize=10)
    loss_axes.set_xlim(0, 20)
    loss_axes.set_ylim(0, 40)
    loss_axes.grid(alpha=0.3)

    # pulse both ways
    compared = result.comparison
    window = (compared.time > 0.5e-9) & (compared.time < 2.2e-9)
    t_ns = compared.time[window] * 1e9
    pulse_axes.plot(t_ns, compared.simulated[window] * 1e3, color="C0", label="transient, 1 ps")
    pulse_axes.plot(t_ns, compared.predicted[window] * 1e3, "--", color="C1", label="FFT of AC S21")
    pulse_axes.set_xlabel("time (ns)")
    pulse_axes.set_ylabel("far-end differential (mV)")
    pulse_axes.set_title(f"10 Gb/s one-UI pulse of 1 V: error {compared.error_pct:.2f}% of peak", fontsize=10)
    pulse_axes.legend(fontsize=8)
    pulse_axes.grid(alpha=0.3)

    figure.text(0.01, 0.01, "made by channel/plot.py (make channel-plot) from ngspice AC and 1 ps transient "
                f"runs of channel/channel.sp, {ladder.SECTIONS} sections", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
