"""PRBS7 source, bit sampling and error count against the sent stream."""
import numpy as np

from tools.waves import checked

# received bits needed for a unique alignment
MIN_RECEIVED = 16


class PrbsError(ValueError):
    pass


def prbs7(count):
    """The first COUNT bits of x^7 + x^6 + 1 from an all-ones register, as sent on the line."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise PrbsError(f"bit count must be a whole number >= 0, got {count!r}")
    state = 0x7F
    bits = np.empty(int(count), dtype=np.int64)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def sample(t, v, ui, t0, phase_ui, count):
    """COUNT bits of the differential waveform v, each taken at t0 + (n + phase_ui)*ui.

    A sample above zero is a one."""
    t, v = checked(t, v)
    if not np.isfinite(ui) or ui <= 0:
        raise PrbsError(f"UI must be positive, got {ui}")
    if not (np.isfinite(t0) and np.isfinite(phase_ui)):
        raise PrbsError(f"t0 and phase must be numbers, got {t0} and {phase_ui}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise PrbsError(f"bit count must be a whole number >= 1, got {count!r}")
    times = t0 + (np.arange(count) + phase_ui) * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise PrbsError(f"samples from {times[0]:.6g} to {times[-1]:.6g} s fall outside the "
                        f"waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return (np.interp(times, t, v) > 0).astype(np.int64)


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or not np.all(np.isin(array, (0, 1))):
        raise PrbsError(f"{name} bits must be a 1-D list of 0 and 1")
    return array.astype(np.int64)


def compare(received, sent):
    """(errors, offset): the fewest errors of RECEIVED against the stream that repeats SENT,
    and the offset into SENT of the first received bit at that alignment.

    SENT holds one period of the stream (prbs7(127) for PRBS7). Every offset of the period is
    tried, and a tie goes to the lowest offset."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if len(received) < MIN_RECEIVED:
        raise PrbsError(f"need at least {MIN_RECEIVED} received bits, got {len(received)}")
    if len(sent) == 0:
        raise PrbsError("no sent bits")

    errors = [np.count_nonzero(np.resize(np.roll(sent, -offset), len(received)) != received)
              for offset in range(len(sent))]
    offset = int(np.argmin(errors))
    return int(errors[offset]), offset
