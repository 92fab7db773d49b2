"""Bit check of the retiming sweep: lane delay against c1g25, and the 5 Gb/s bits against those sent."""
import numpy as np

from tools import waves


class RetimeError(ValueError):
    pass


def crossings(t, v, level=0.0, direction=0):
    """Times at which v crosses LEVEL, linearly interpolated. DIRECTION 1 keeps rising
    crossings, -1 falling ones and 0 both."""
    t, v = waves.checked(t, v, RetimeError)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase(times, reference, period):
    """Circular mean of TIMES after REFERENCE, folded into [0, PERIOD)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise RetimeError("no crossings to take a phase from")
    angle = 2 * np.pi * (times - reference) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * period)


def lane_delay(t, lane, clock, period, level):
    """Delay of the lane's LEVEL crossings after the rising crossings of the differential CLOCK,
    folded into one clock period."""
    edges = crossings(t, lane, level)
    rising = crossings(t, clock, 0.0, 1)
    if rising.size == 0:
        raise RetimeError("the clock never rises")
    return phase(edges, rising[0], period)


def received(t, q, clock, ui, start, count):
    """COUNT bits of the differential output q from START on, each sampled half a UI after the
    mean output crossing. The crossings are folded on the rising crossings of CLOCK (half rate),
    which set the bit grid whatever the data."""
    rising = crossings(t, clock, 0.0, 1)
    rising = rising[rising >= start]
    if rising.size == 0:
        raise RetimeError(f"the clock does not rise after {start:.4g} s")
    reference = rising[0]
    found = crossings(t, q)
    found = found[(found >= reference) & (found <= reference + count * ui)]
    if found.size < 4:
        raise RetimeError(f"the output crosses {found.size} times in {count} bits")
    sample = reference + phase(found, reference, ui) + ui / 2
    times = sample + np.arange(count) * ui
    if times[-1] > t[-1]:
        raise RetimeError(f"the last sample at {times[-1]:.4g} s is past the run ({t[-1]:.4g} s)")
    return (np.interp(times, t, q) > 0).astype(np.int64)


def align(bits, sent):
    """(errors, offset) with the fewest errors of BITS against SENT[offset:offset + len(BITS)],
    the lowest offset on a tie. SENT is a stream that does not repeat."""
    bits = np.asarray(bits)
    sent = np.asarray(sent)
    for name, array in (("received", bits), ("sent", sent)):
        if array.ndim != 1 or array.size == 0 or not np.all(np.isin(array, (0, 1))):
            raise RetimeError(f"{name} bits must be a non-empty 1-D list of 0 and 1")
    if sent.size < bits.size:
        raise RetimeError(f"{bits.size} bits received but only {sent.size} sent")
    errors = [int(np.count_nonzero(sent[offset:offset + bits.size] != bits))
              for offset in range(sent.size - bits.size + 1)]
    offset = int(np.argmin(errors))
    return errors[offset], offset


def check(path, sent, ui, start, count, vdd):
    """Reads one sweep run's waveforms and returns a dict of its figures (seconds, bits).

    The file holds, in this order, one lane's CMOS input, that lane's CML output, c1g25, c2g5
    and the 5 Gb/s output, the last four differential."""
    t, data = waves.load(path, ["d", "lane", "c1g25", "c2g5", "q"])
    period = 4 * ui
    bits = received(t, data["q"], data["c2g5"], ui, start, count)
    errors, offset = align(bits, sent)
    return {
        "delay": lane_delay(t, data["d"], data["c1g25"], period, vdd / 2),
        "shifter_delay": (phase(crossings(t, data["lane"]), 0.0, period)
                          - phase(crossings(t, data["d"], vdd / 2), 0.0, period)) % period,
        "errors": errors,
        "offset": offset,
    }


def window(points, own_delay):
    """The run of passing delays around OWN_DELAY in POINTS, a list of (delay, passed, offset).

    A point passes with no bit errors at the same offset as its passing neighbours, so a jump of
    latency ends a run. Returns (early, late) of the widest run that holds OWN_DELAY, or of the
    widest run when none holds it, at the outermost passing points."""
    ordered = sorted(points)
    if not ordered:
        raise RetimeError("no sweep points")
    runs = []
    current = []
    for delay, passed, offset in ordered:
        if passed and current and current[-1][2] == offset:
            current.append((delay, passed, offset))
            continue
        if current:
            runs.append(current)
        current = [(delay, passed, offset)] if passed else []
    if current:
        runs.append(current)
    if not runs:
        raise RetimeError("no sweep point passed")
    spans = [(run[0][0], run[-1][0]) for run in runs]
    holding = [span for span in spans if span[0] <= own_delay <= span[1]]
    return max(holding or spans, key=lambda span: span[1] - span[0])
