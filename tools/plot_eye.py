#!/usr/bin/env python3
"""Far-end eye of a lane run, folded from its waveform over the bits that the bench compared."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import eye, prbs, waves  # noqa: E402

UI = 100e-12
# points drawn across the two UI of the plot
TRACE_POINTS = 201


def expected_bits(offset, count):
    """The PRBS7 bits from index OFFSET of the period, as the lane bench aligns them."""
    sent = prbs.prbs7(127)
    return np.array([sent[(offset + n) % 127] for n in range(count)])


def traces(t, v, ui, t0, count, phase):
    """One trace of two UI for each compared bit, centred on its sampling phase: (x in UI from -1 to
    1, traces in the units of v)."""
    x = np.linspace(-1.0, 1.0, TRACE_POINTS)
    centres = t0 + (np.arange(count) + phase) * ui
    times = centres[:, None] + x[None, :] * ui
    inside = (times[:, 0] >= t[0]) & (times[:, -1] <= t[-1])
    return x, np.interp(times[inside], t, v)


def save_small(figure, png, colors=128):
    """Saves the figure as a PNG of an adaptive palette, which keeps a plot of many traces small."""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=colors).save(png, optimize=True)


def plot(t, v, ui, t0, bits, png, title):
    """Draws the eye of v over BITS from t0 and returns tools.eye's Eye of the same bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    opening = eye.eye(t, v, ui, t0, bits)
    x, lines = traces(t, v, ui, t0, len(bits), opening.phase_ui)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for line in lines:
        axes.plot(x, line * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    if opening.height > 0:
        sampled = np.interp(t0 + (np.arange(len(bits)) + opening.phase_ui) * ui, t, v)
        low = sampled[np.asarray(bits) == 0].max()
        axes.plot([0, 0], [low * 1e3, (low + opening.height) * 1e3], color="tab:red", linewidth=1.5)
        axes.plot([-opening.width_ui / 2, opening.width_ui / 2], [(low + opening.height / 2) * 1e3] * 2,
                  color="tab:red", linewidth=1.0, linestyle="--")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the sampling phase (UI)")
    axes.set_ylabel("far end, differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.03, f"eye {opening.height * 1e3:.1f} mV, {opening.width_ui:.3f} UI over {len(bits)} bits",
              transform=axes.transAxes, fontsize=8, bbox={"facecolor": "white", "edgecolor": "none"})
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_small(figure, png)
    plt.close(figure)
    return opening


def main(argv=None):
    parser = argparse.ArgumentParser(description="Far-end eye of a lane run from its far.txt")
    parser.add_argument("far", help="far.txt of a lane run (far end and pad)")
    parser.add_argument("png")
    parser.add_argument("--start-ns", type=float, required=True, help="first compared bit at the far end")
    parser.add_argument("--offset", type=int, required=True, help="its index in the PRBS7 period")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--title", default="Far-end eye")
    args = parser.parse_args(argv)
    try:
        t, columns = waves.load(args.far, ["far", "pad"])
        opening = plot(t, columns["far"], UI, args.start_ns * 1e-9, expected_bits(args.offset, args.bits),
                       args.png, args.title)
    except waves.WaveError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {opening.height * 1e3:.6g}")
    print(f"eye_width_ui = {opening.width_ui:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
