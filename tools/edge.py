"""Settled levels, swing and 20-80% edge times of a two-level waveform."""
from dataclasses import dataclass

import numpy as np

from tools.waves import WaveError, checked

# below this the waveform counts as flat
MIN_SWING = 1e-3

# part of each run that is averaged for its level
WINDOW = (0.5, 0.85)


class EdgeError(WaveError):
    pass


@dataclass
class Run:
    start: float
    end: float
    first: int
    last: int
    high: bool
    full: bool

    @property
    def length(self):
        return self.end - self.start


def _interpolate(t, v, index, level):
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def _runs(t, v, low, high):
    """Splits the waveform into runs at its crossings of the middle level.

    A crossing counts only once the waveform has gone on past 30% or 70% of the swing, so
    ringing around the middle is not taken for an edge. A run's sample range is widened to
    the pair of samples around each of its crossings."""
    span = high - low
    lower, middle, upper = low + 0.3 * span, low + 0.5 * span, low + 0.7 * span
    count = len(v)
    position = np.arange(count)

    # hysteresis state, carried forward
    state = np.full(count, -1)
    state[v >= upper] = 1
    state[v <= lower] = 0
    known = np.flatnonzero(state >= 0)
    if len(known) == 0:
        return []
    state = state[np.maximum.accumulate(np.where(state >= 0, position, known[0]))]
    changes = np.flatnonzero(np.diff(state)) + 1

    # last sample on each side of the middle
    below = np.maximum.accumulate(np.where(v < middle, position, -1))
    above = np.maximum.accumulate(np.where(v >= middle, position, -1))

    runs = []
    start, first = t[0], 0
    for change in changes:
        rising = state[change] == 1
        index = (below if rising else above)[change - 1]
        crossing = _interpolate(t, v, index, middle)
        runs.append(Run(start, crossing, first, index + 1, not rising, bool(runs)))
        start, first = crossing, index
    runs.append(Run(start, t[-1], first, count - 1, bool(state[-1] == 1), False))
    return runs


def _long(runs):
    """The runs at least half as long as the longest full run."""
    full = [run.length for run in runs if run.full] or [run.length for run in runs]
    return [run for run in runs if run.length >= 0.5 * max(full)]


def _mean(t, v, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (end - start))


def _settled(t, v, runs):
    levels = []
    candidates = _long(runs)
    for high in (False, True):
        chosen = [run for run in candidates if run.high == high]
        chosen = [run for run in chosen if run.full] or chosen
        if not chosen:
            raise EdgeError(f"no long {'high' if high else 'low'} run to take a level from")
        levels.append(np.median([_mean(t, v, run.start + WINDOW[0] * run.length,
                                       run.start + WINDOW[1] * run.length) for run in chosen]))
    return levels[0], levels[1]


def _analyse(t, v, min_swing):
    t, v = checked(t, v, EdgeError)
    low, high = v.min(), v.max()
    if high - low < min_swing:
        raise EdgeError(f"waveform is flat ({high - low:.3g} V peak to peak)")

    # first pass from the extremes, second from the settled levels
    for _ in range(2):
        runs = _runs(t, v, low, high)
        if len(runs) < 2:
            raise EdgeError("waveform never crosses between two levels")
        low, high = _settled(t, v, runs)
        if high - low < min_swing:
            raise EdgeError(f"settled levels {low:.4g} and {high:.4g} V are not apart")
    return t, v, low, high, runs


def crossing(t, v, level, first, last, rising, latest):
    """Time of the first or latest crossing of LEVEL between samples FIRST and LAST."""
    index = np.arange(first, last)
    before, after = v[index], v[index + 1]
    if rising:
        hits = index[(before < level) & (after >= level)]
    else:
        hits = index[(before > level) & (after <= level)]
    if len(hits) == 0:
        return None
    return _interpolate(t, v, hits[-1] if latest else hits[0], level)


def levels(t, v, min_swing=MIN_SWING):
    """(low, high), the settled levels, averaged over the flat middle of the long runs.

    Overshoot and the edges are left out. The waveform needs runs of at least 4 UI."""
    _, _, low, high, _ = _analyse(t, v, min_swing)
    return low, high


def swing(t, v, min_swing=MIN_SWING):
    low, high = levels(t, v, min_swing)
    return high - low


def edge_times(t, v, min_swing=MIN_SWING):
    """(rises, falls), arrays of 20-80% times in seconds.

    A transition is measured only between two long runs, and only when it goes from below
    20% to above 80% of the settled swing. We take the last crossing of the start threshold
    and the first crossing of the end one, so ringing after the edge does not count."""
    t, v, low, high, runs = _analyse(t, v, min_swing)
    span = high - low
    near, far = low + 0.2 * span, low + 0.8 * span
    long_runs = {id(run) for run in _long(runs)}

    rises, falls = [], []
    for before, after in zip(runs, runs[1:]):
        if id(before) not in long_runs or id(after) not in long_runs:
            continue
        rising = after.high
        start_level, end_level = (near, far) if rising else (far, near)
        start = crossing(t, v, start_level, before.first, before.last, rising, latest=True)
        end = crossing(t, v, end_level, after.first, after.last, rising, latest=False)
        if start is None or end is None:
            continue
        (rises if rising else falls).append(end - start)

    if not rises or not falls:
        raise EdgeError(f"need a full rise and a full fall, found {len(rises)} and {len(falls)}")
    return np.array(rises), np.array(falls)
