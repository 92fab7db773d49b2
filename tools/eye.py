"""Eye height and width of a differential waveform against the bits sent."""
from typing import NamedTuple

import numpy as np

from tools.waves import WaveError, checked

# phase steps per UI
STEPS = 1000


class EyeError(WaveError):
    pass


class Eye(NamedTuple):
    height: float
    width_ui: float
    phase_ui: float


def _opening(t, v, times, ones):
    """min(v at ones) - max(v at zeros), over the sample times inside the waveform."""
    inside = (times >= t[0]) & (times <= t[-1])
    values = np.interp(times, t, v)
    high = values[inside & ones]
    low = values[inside & ~ones]
    if len(high) == 0 or len(low) == 0:
        return -np.inf
    return high.min() - low.max()


def eye(t, v, ui, t0, bits):
    """Eye(height, width_ui, phase_ui) of v, where bit n occupies [t0 + n*ui, t0 + (n+1)*ui).

    The phase is scanned in steps of 1/STEPS UI, and the width edges are interpolated between
    steps. The scan runs from -1 to 2 UI, so an eye that straddles the edge of the UI is
    measured whole. Beyond the UI only the bits whose samples fall inside the waveform are
    used, and only phases that see every bit can be the best phase. The phase is returned
    modulo 1 UI."""
    t, v = checked(t, v, EyeError)
    if not np.isfinite(ui) or ui <= 0:
        raise EyeError(f"UI must be positive, got {ui}")
    if not np.isfinite(t0):
        raise EyeError(f"t0 must be a number, got {t0}")
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all(np.isin(bits, (0, 1))):
        raise EyeError("bits must be a non-empty list of 0 and 1")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise EyeError("bits must hold both ones and zeros")
    if t0 < t[0] or t0 + len(bits) * ui > t[-1]:
        raise EyeError(f"{len(bits)} bits from {t0:.6g} s run past the waveform "
                       f"({t[0]:.6g} to {t[-1]:.6g} s)")

    # scan
    phases = np.arange(-STEPS, 2 * STEPS) / STEPS
    slots = np.arange(len(bits))
    openings = np.empty(len(phases))
    whole = np.empty(len(phases), dtype=bool)
    for index, phase in enumerate(phases):
        times = t0 + (slots + phase) * ui
        openings[index] = _opening(t, v, times, ones)
        whole[index] = times[0] >= t[0] and times[-1] <= t[-1]

    # best phase
    best = int(np.argmax(np.where(whole, openings, -np.inf)))
    height = float(openings[best])
    if height <= 0:
        return Eye(height, 0.0, float(phases[best] % 1.0))

    # open span around it
    left = best
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    right = best
    while right < len(phases) - 1 and openings[right + 1] > 0:
        right += 1
    start, end = phases[left], phases[right]
    if left > 0:
        start -= openings[left] / (openings[left] - openings[left - 1]) / STEPS
    if right < len(phases) - 1:
        end += openings[right] / (openings[right] - openings[right + 1]) / STEPS
    return Eye(height, float(end - start), float(phases[best] % 1.0))
