"""Even and odd UI of a 1010 pattern from the zero crossings of its differential."""
from dataclasses import dataclass

import numpy as np

from tools.waves import WaveError, checked, load

MIN_PERIODS = 3

# a run shorter than this part of the median run is taken for a glitch
MIN_RUN = 0.5


class EvenOddError(WaveError):
    pass


@dataclass
class EvenOdd:
    even: np.ndarray     # s, each positive run over the whole periods measured
    odd: np.ndarray      # s, each negative run

    @property
    def periods(self):
        return len(self.even)

    @property
    def mismatch(self):
        """Mean even UI minus mean odd UI, signed."""
        return float(np.mean(self.even) - np.mean(self.odd))


def crossings(t, v):
    """(times, rising) of every sign change of v, interpolated between samples."""
    t, v = checked(t, v, EvenOddError)
    sign = v > 0
    index = np.flatnonzero(sign[1:] != sign[:-1])
    before, after = v[index], v[index + 1]
    times = t[index] - before * (t[index + 1] - t[index]) / (after - before)
    return times, after > 0


def even_odd(t, v, start=None, stop=None):
    """The positive (even) and negative (odd) runs of v over the whole periods between start and stop.

    A period runs from a rising crossing to the next, so every even run is paired with its odd run."""
    t, v = checked(t, v, EvenOddError)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise EvenOddError(f"no samples between {start:.4g} and {stop:.4g} s")
    times, rising = crossings(t[inside], v[inside])

    # whole periods only
    rises = np.flatnonzero(rising)
    if len(rises) < MIN_PERIODS + 1:
        raise EvenOddError(f"need {MIN_PERIODS + 1} rising crossings for {MIN_PERIODS} periods, "
                           f"found {len(rises)} ({len(times)} crossings in all)")
    times = times[rises[0]:rises[-1] + 1]
    runs = np.diff(times)
    median = np.median(runs)
    short = np.flatnonzero(runs < MIN_RUN * median)
    if len(short):
        where = times[short[0]]
        raise EvenOddError(f"a run of {runs[short[0]] * 1e12:.2f} ps at {where * 1e9:.4f} ns is under "
                           f"half the median {median * 1e12:.2f} ps, so the waveform has a glitch")
    return EvenOdd(even=runs[0::2], odd=runs[1::2])


def from_file(path, start=None, stop=None):
    """even_odd of the one vector in a wrdata file."""
    t, values = load(path, "difference")
    return even_odd(t, values["difference"], start, stop)


@dataclass
class Boundaries:
    even: np.ndarray     # s, timing error of each crossing that starts an even bit
    odd: np.ndarray      # s, of each crossing that starts an odd bit
    rising: np.ndarray   # s, of each rising crossing, whichever bit it starts
    falling: np.ndarray  # s, of each falling crossing

    @property
    def mismatch(self):
        """Mean even UI minus mean odd UI, signed. An even bit runs from an even boundary to the
        next odd one, so it is one UI plus the odd boundaries' error less the even ones'."""
        return float(2 * (np.mean(self.odd) - np.mean(self.even)))

    @property
    def rise_late(self):
        """How much later rising crossings fall on the bit grid than falling ones."""
        return float(np.mean(self.rising) - np.mean(self.falling))


def grid_errors(t, v, ui, even_start, start, stop, margin=0.0):
    """(times, rising, slots, errors) of every zero crossing of v from START - MARGIN to STOP +
    MARGIN: its slot n on the bit grid EVEN_START + n UI and its error against it."""
    t, v = checked(t, v, EvenOddError)
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(even_start)):
        raise EvenOddError(f"the UI ({ui}) and the even bit's start ({even_start}) must be finite, UI positive")
    if np.count_nonzero((t >= start) & (t <= stop)) < 2:
        raise EvenOddError(f"no samples between {start:.4g} and {stop:.4g} s")
    around = (t >= start - margin) & (t <= stop + margin)
    times, rising = crossings(t[around], v[around])
    slots = np.round((times - even_start) / ui).astype(np.int64)
    errors = times - (even_start + slots * ui)
    if len(errors) and np.max(np.abs(errors)) > ui / 4:
        worst = int(np.argmax(np.abs(errors)))
        raise EvenOddError(f"the crossing at {times[worst] * 1e9:.4f} ns is {errors[worst] * 1e12:.1f} ps off "
                           "the bit grid, so the grid's start or its UI is wrong")
    return times, rising, slots, errors


def boundaries(t, v, ui, even_start, start, stop, min_each=8):
    """Timing errors of every zero crossing of v between START and STOP against the bit grid
    EVEN_START + n UI, split by the parity of n.

    EVEN_START is any crossing that starts an even bit, such as a rising crossing of a clock
    pattern whose even bits are 1, so arbitrary data can be read for its even and odd UI. A
    crossing more than a quarter UI off the grid means that EVEN_START or the UI is wrong."""
    _, rising, slots, errors = grid_errors(t, v, ui, even_start, start, stop)
    even = errors[slots % 2 == 0]
    odd = errors[slots % 2 == 1]
    if len(even) < min_each or len(odd) < min_each:
        raise EvenOddError(f"need {min_each} crossings at even and at odd bit starts, found "
                           f"{len(even)} and {len(odd)}")
    return Boundaries(even=even, odd=odd, rising=errors[rising], falling=errors[~rising])


@dataclass
class Fitted:
    mismatch: float      # s, even UI minus odd UI
    rise_late: float     # s, rising crossings against falling ones
    into_lone: float     # s, an edge into a bit unlike both its neighbours
    out_of_lone: float   # s, an edge out of such a bit
    residual: float      # s rms


def fitted(t, v, ui, even_start, start, stop):
    """Even/odd mismatch of random data with the edges' dependence on the bits around them taken
    out: every crossing's error against the bit grid is fitted by least squares on its boundary's
    parity, its direction, and whether the bit after it and the bit before it are lone (one UI).

    Over one PRBS7 period the lone bits' edges fall unevenly on even and odd boundaries, since the
    period is odd, so the plain means of boundaries() move by a few ps from window to window while
    the fit holds within about 1 ps. Over two whole periods the two agree."""
    times, rising, slots, errors = grid_errors(t, v, ui, even_start, start, stop, margin=4 * ui)
    before = np.diff(times, prepend=np.nan)
    after = np.diff(times, append=np.nan)
    keep = (times >= start) & (times <= stop) & np.isfinite(before) & np.isfinite(after)
    rising, slots, errors, before, after = rising[keep], slots[keep], errors[keep], before[keep], after[keep]
    columns = np.column_stack([np.ones(len(errors)), np.where(slots % 2 == 1, 0.5, -0.5),
                               np.where(rising, 0.5, -0.5), (after < 1.5 * ui).astype(float),
                               (before < 1.5 * ui).astype(float)])
    if len(errors) < 4 * columns.shape[1] or np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise EvenOddError(f"{len(errors)} crossings can't separate parity, direction and lone bits "
                           "(a clock pattern, or too short a window)")
    solution = np.linalg.lstsq(columns, errors, rcond=None)[0]
    residual = errors - columns @ solution
    return Fitted(mismatch=float(2 * solution[1]), rise_late=float(solution[2]),
                  into_lone=float(solution[3]), out_of_lone=float(solution[4]),
                  residual=float(np.sqrt(np.mean(residual ** 2))))
