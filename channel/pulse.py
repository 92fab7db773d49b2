"""A channel's transient response against the same response built from its AC transfer by FFT."""
from typing import NamedTuple

import numpy as np


def _vector(name, values):
    array = np.asarray(values, dtype=float) if values is not None else None
    if array is None or array.ndim != 1 or len(array) < 2:
        raise ValueError(f"{name} must be a 1-D array of at least 2 values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _transfer(freq, transfer):
    freq = _vector("freq", freq)
    transfer = np.asarray(transfer, dtype=complex) if transfer is not None else None
    if transfer is None or transfer.shape != freq.shape:
        raise ValueError("transfer must have one value for each frequency")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds NaN or inf")
    if freq[0] != 0:
        raise ValueError(f"the sweep must start at dc, not {freq[0]:g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not increase")
    return freq, transfer


def resample(time, values, step):
    """VALUES at TIME (increasing) on a uniform grid of STEP from TIME[0]."""
    time = _vector("time", time)
    values = _vector("values", values)
    if len(time) != len(values):
        raise ValueError(f"time and values differ in length ({len(time)} and {len(values)})")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not step > 0:
        raise ValueError("step must be positive")
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step + 1e-9)) + 1)
    return grid, np.interp(grid, time, values)


def predict(freq, transfer, step, stimulus):
    """Response to STIMULUS, sampled every STEP seconds, through TRANSFER given at FREQ.

    The stimulus must end where it started. It is padded with that level out to one period of
    the AC grid's finest spacing, so the response must have died out within that period. The
    transfer is taken as zero above the last frequency, so it must have fallen off there."""
    freq, transfer = _transfer(freq, transfer)
    stimulus = _vector("stimulus", stimulus)
    if not step > 0:
        raise ValueError("step must be positive")
    base = stimulus[0]
    swing = np.ptp(stimulus)
    if swing == 0:
        raise ValueError("the stimulus is flat")
    if abs(stimulus[-1] - base) > 1e-3 * swing:
        raise ValueError("the stimulus must end at its starting level")

    # FFT grid: one period of the finest AC spacing, at least the record
    count = max(int(round(1 / (np.diff(freq).min() * step))), len(stimulus))
    count += count % 2
    padded = np.zeros(count)
    padded[:len(stimulus)] = stimulus - base
    spectrum = np.fft.rfft(padded)
    bins = np.fft.rfftfreq(count, step)

    # magnitude and unwrapped phase interpolate well where the delay is long
    inside = bins <= freq[-1]
    magnitude = np.interp(bins[inside], freq, np.abs(transfer))
    phase = np.unwrap(np.angle(transfer))
    heard = np.abs(transfer[1:]) > 1e-3 * np.abs(transfer).max()
    if np.any(np.abs(np.diff(phase))[heard] > np.pi / 2):
        raise ValueError("the AC step is too coarse for the delay: the phase turns too far between points")
    phase = np.interp(bins[inside], freq, phase)
    shaped = np.zeros_like(spectrum)
    shaped[inside] = spectrum[inside] * magnitude * np.exp(1j * phase)

    # What the transfer would pass above the sweep if it stayed at its last value
    missed = abs(transfer[-1]) ** 2 * np.sum(np.abs(spectrum[~inside]) ** 2)
    if missed > 1e-6 * np.sum(np.abs(shaped) ** 2):
        raise ValueError(f"the sweep ends at {freq[-1]:g} Hz, below the stimulus's content")

    # a response still ringing at the end of the period wraps onto its start
    response = np.fft.irfft(shaped, count)
    if abs(response[-1]) > 1e-3 * np.abs(response).max():
        raise ValueError("the response outlasts one period of the AC step")
    return response[:len(stimulus)] + base * transfer[0].real


class Comparison(NamedTuple):
    error_pct: float
    time: np.ndarray
    simulated: np.ndarray
    predicted: np.ndarray


def compare(freq, transfer, time, stimulus, response, step=1e-12):
    """RESPONSE of a transient run against the FFT prediction from TRANSFER.

    TIME, STIMULUS and RESPONSE are the run's points on any increasing time grid. Both waveforms
    are resampled every STEP seconds, and the error is the worst difference in percent of the
    predicted peak."""
    time = _vector("time", time)
    stimulus = _vector("stimulus", stimulus)
    response = _vector("response", response)
    if not len(time) == len(stimulus) == len(response):
        raise ValueError("time, stimulus and response differ in length")
    grid, stimulus = resample(time, stimulus, step)
    _, response = resample(time, response, step)
    predicted = predict(freq, transfer, step, stimulus)
    peak = np.abs(predicted).max()
    if peak == 0:
        raise ValueError("the predicted response is zero")
    error = 100 * np.abs(response - predicted).max() / peak
    return Comparison(float(error), grid, response, predicted)
