#!/usr/bin/env python3
"""Bathtub estimate from the real-number model's far end: bit error rate against sampling phase with
assumed Gaussian noise and random jitter added to the model's noiseless eye."""
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import modelflow  # noqa: E402
from tools import plot_eye, spice  # noqa: E402

UI = 100e-12
# The jitter integral runs over +-8 sigma or +-1 UI, whichever is wider, in steps of sigma/20. Far
# out in the tail the error rate at the eye centre is set by the rare shift that reaches the eye's
# edge, so a span of a few sigma alone would understate it by hundreds of decades.
JITTER_SIGMAS = 8.0
JITTER_STEPS_PER_SIGMA = 20
# floor of the plot, log10
FLOOR = -40.0


class BathtubError(RuntimeError):
    pass


class Dump(NamedTuple):
    time: np.ndarray
    far: np.ndarray
    bit_times: np.ndarray
    bits: np.ndarray
    best_phase: float


class Tub(NamedTuple):
    phases_ui: np.ndarray
    log10_ber: np.ndarray


# Gaussian tail

def log_erfc(z):
    """Natural log of erfc(z), with a relative error under 1.2e-7 for every z (Numerical Recipes'
    Chebyshev fit), and no underflow far out in the tail."""
    z = np.asarray(z, dtype=float)
    a = np.abs(z)
    t = 1.0 / (1.0 + 0.5 * a)
    poly = (-a * a - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277)))))))))
    upper = np.log(t) + poly
    # erfc(-a) = 2 - erfc(a)
    lower = np.log(2.0 - np.exp(upper))
    return np.where(z >= 0, upper, lower)


def log_q(x):
    """Natural log of the Gaussian tail Q(x) = erfc(x / sqrt 2) / 2."""
    return log_erfc(np.asarray(x, dtype=float) / math.sqrt(2.0)) - math.log(2.0)


def log_mean_exp(values, axis=None):
    values = np.asarray(values, dtype=float)
    top = np.max(values, axis=axis, keepdims=True)
    total = np.log(np.mean(np.exp(values - top), axis=axis, keepdims=True)) + top
    return np.squeeze(total, axis=axis) if axis is not None else float(total.squeeze())


def bathtub(t, v, bit_times, bits, phases, noise_rms, jitter_rms):
    """log10 of the bit error rate at each sampling phase (s after each bit's start), averaged over
    the bits. A bit sampled at time s is in error when the noise takes v(s) across 0, and the
    sampling time carries Gaussian jitter, which is integrated over the waveform itself."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bit_times = np.asarray(bit_times, dtype=float)
    sign = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    if not noise_rms > 0:
        raise BathtubError(f"the noise must be above 0, got {noise_rms}")
    if jitter_rms < 0:
        raise BathtubError(f"the jitter must not be negative, got {jitter_rms}")

    if jitter_rms > 0:
        span = max(JITTER_SIGMAS, UI / jitter_rms)
        offsets = np.linspace(-span, span, 2 * int(math.ceil(span * JITTER_STEPS_PER_SIGMA)) + 1)
        log_weights = -offsets ** 2 / 2
        log_weights -= np.log(np.sum(np.exp(log_weights)))
        shifts = offsets * jitter_rms
    else:
        log_weights = np.zeros(1)
        shifts = np.zeros(1)

    rates = np.empty(len(phases))
    for index, phase in enumerate(phases):
        times = bit_times[:, None] + phase + shifts[None, :]
        if times.min() < t[0] or times.max() > t[-1]:
            raise BathtubError(f"phase {phase * 1e12:.1f} ps samples outside the waveform")
        margins = sign[:, None] * np.interp(times, t, v)
        terms = log_q(margins / noise_rms) + log_weights[None, :]
        top = terms.max(axis=1, keepdims=True)
        per_bit = np.log(np.sum(np.exp(terms - top), axis=1)) + top[:, 0]
        rates[index] = log_mean_exp(per_bit)
    return rates / math.log(10.0)


def width_at(tub, log10_level):
    """Width in UI of the span about the lowest point where the estimate stays under the level, with
    its edges interpolated, or 0 where the lowest point is above it."""
    phases, rates = tub.phases_ui, tub.log10_ber
    best = int(np.argmin(rates))
    if rates[best] >= log10_level:
        return 0.0
    left = best
    while left > 0 and rates[left - 1] < log10_level:
        left -= 1
    right = best
    while right < len(rates) - 1 and rates[right + 1] < log10_level:
        right += 1
    if left == 0 or right == len(rates) - 1:
        raise BathtubError("the estimate stays under the level to the end of the phase scan")

    def edge(inside, outside):
        share = (log10_level - rates[inside]) / (rates[outside] - rates[inside])
        return phases[inside] + share * (phases[outside] - phases[inside])

    return float(edge(right, right + 1) - edge(left, left - 1))


# Model run

def read_dump(path):
    """The far-end dump of model_tb's +far_dump: a header with the best phase, one '# bit' line a
    bit of the eye window, then time, far end and launch/2 a line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BathtubError(f"cannot read the model's far-end dump {path}: {error}") from None
    if not lines or "best phase" not in lines[0]:
        raise BathtubError(f"{path}: the first line does not give the best phase")
    try:
        best = float(lines[0].split("best phase")[1].split()[0])
    except (IndexError, ValueError):
        raise BathtubError(f"{path}: cannot read the best phase from {lines[0]!r}") from None
    bit_times, bits, rows = [], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if line.startswith("# bit"):
                bit_times.append(float(fields[3]))
                bits.append(int(fields[4]))
            elif line.strip():
                rows.append([float(fields[0]), float(fields[1])])
        except (IndexError, ValueError):
            raise BathtubError(f"{path}:{number}: cannot read {line!r}") from None
    if len(bit_times) < 2 or len(rows) < 2:
        raise BathtubError(f"{path}: {len(bit_times)} bits and {len(rows)} samples, too few for an eye")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BathtubError(f"{path}: time does not increase")
    bits = np.array(bits)
    if not np.all(np.isin(bits, (0, 1))) or bits.min() == bits.max():
        raise BathtubError(f"{path}: the bits must hold both ones and zeros")
    return Dump(data[:, 0], data[:, 1], np.array(bit_times), bits, best)


def read_params(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BathtubError(f"cannot read the model's parameters {path}: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                pass
    for name in ("noise_rms_v", "jitter_rms_s"):
        if name not in values:
            raise BathtubError(f"{path} gives no {name}")
    return values


def run_model(params, folder):
    """Reruns model_tb on PARAMS with its far-end dump; returns (dump path, printed figures, CPU
    seconds)."""
    folder = Path(folder).resolve()
    dump = folder / "far_dump.txt"
    dump.unlink(missing_ok=True)
    before = spice.cpu_seconds()
    try:
        figures = modelflow.run_model(params, folder, plusargs=[f"+far_dump={dump}"])
    except modelflow.FlowError as error:
        raise BathtubError(str(error)) from None
    seconds = spice.cpu_seconds() - before
    if not dump.exists():
        raise BathtubError(f"the model run wrote no far-end dump {dump}")
    return dump, figures, seconds


def eye_height(dump):
    """min(ones) - max(zeros) of the dump at its best phase, to check it against the model's print."""
    values = np.interp(dump.bit_times + dump.best_phase, dump.time, dump.far)
    return float(values[dump.bits == 1].min() - values[dump.bits == 0].max())


def scan(dump, noise_rms, jitter_rms, step=1e-12):
    """The bathtub over a whole UI centred on the model's best phase."""
    phases = dump.best_phase + np.arange(-UI / 2, UI / 2 + step / 2, step)
    return Tub((phases - dump.best_phase) / UI + 0.5,
               bathtub(dump.time, dump.far, dump.bit_times, dump.bits, phases, noise_rms, jitter_rms))


# Plot

def plot(tub, noise_rms, jitter_rms, png, title, level=-12.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(tub.phases_ui, np.maximum(tub.log10_ber, FLOOR), color="tab:blue", linewidth=1.2)
    axes.axhline(level, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 1)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("sampling phase (UI, centre of the model's eye at 0.5)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_title(title, fontsize=9)
    axes.text(0.5, 0.06, f"estimate: {noise_rms * 1e3:g} mV rms noise and {jitter_rms * 1e12:g} ps rms "
              "jitter assumed", transform=axes.transAxes, ha="center", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none"})
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    plot_eye.save_small(figure, png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub estimate from the real-number model's far end")
    parser.add_argument("params", help="the model's parameter file of a model bench run (model_params.txt)")
    parser.add_argument("png")
    parser.add_argument("--work", default="build/datasheet/model", help="folder of the model rerun")
    parser.add_argument("--dump", help="an existing far-end dump in place of the rerun")
    args = parser.parse_args(argv)
    try:
        values = read_params(args.params)
        dump_path = args.dump or run_model(args.params, args.work)[0]
        dump = read_dump(dump_path)
        tub = scan(dump, values["noise_rms_v"], values["jitter_rms_s"])
        plot(tub, values["noise_rms_v"], values["jitter_rms_s"], args.png, "Bathtub estimate, model")
    except BathtubError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {eye_height(dump) * 1e3:.6g}")
    print(f"centre_log10_ber = {tub.log10_ber[len(tub.log10_ber) // 2]:.6g}")
    print(f"width_1e-12_ui = {width_at(tub, -12.0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
