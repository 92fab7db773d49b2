"""Swing and 20-80% edges of random data at the pad, from its isolated transitions."""
from dataclasses import dataclass

import numpy as np

from tools import edge
from tools.evenodd import crossings
from tools.waves import WaveError, checked

# a run of at least this many UI counts as long, for the levels
LEVEL_RUN = 4
# part of a long run averaged for its level
LEVEL_WINDOW = (0.5, 0.85)


class PadEdgeError(WaveError):
    pass


@dataclass
class PadEdges:
    low: float
    high: float
    rises: np.ndarray    # s, 20-80% of each rise between runs of two bits or more
    falls: np.ndarray

    @property
    def swing(self):
        return self.high - self.low


def _level(t, v, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise PadEdgeError(f"too few samples from {begin:.4g} to {end:.4g} s to take a level")
    return float(np.mean(v[inside]))


def _crossing(t, v, level, begin, end, rising, latest):
    """The latest or the first crossing of LEVEL one way between BEGIN and END."""
    inside = np.flatnonzero((t >= begin) & (t <= end))
    if len(inside) < 2:
        return None
    return edge.crossing(t, v, level, inside[0], inside[-1], rising, latest)


def pad_edges(t, v, ui, start, stop, min_each=4):
    """PadEdges of the data between START and STOP.

    The levels are the medians over the flat middle of every run of LEVEL_RUN UI or more. An edge
    is measured where the runs on both sides of its zero crossing last two UI or more, from the
    last crossing of its start threshold in the UI before to the first crossing of its end
    threshold in the UI after."""
    t, v = checked(t, v, PadEdgeError)
    if not (np.isfinite(ui) and ui > 0):
        raise PadEdgeError(f"the UI must be positive, got {ui}")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise PadEdgeError(f"no samples between {start:.4g} and {stop:.4g} s")
    times, rising = crossings(t[inside], v[inside])
    if len(times) < 3:
        raise PadEdgeError(f"only {len(times)} crossings between {start:.4g} and {stop:.4g} s")
    runs = np.diff(times)

    # levels from the long runs, each a run that starts at crossing k
    highs, lows = [], []
    for k, length in enumerate(runs):
        if length >= (LEVEL_RUN - 0.5) * ui:
            level = _level(t, v, times[k] + LEVEL_WINDOW[0] * length, times[k] + LEVEL_WINDOW[1] * length)
            (highs if rising[k] else lows).append(level)
    if not highs or not lows:
        raise PadEdgeError(f"need a high and a low run of {LEVEL_RUN} UI, found {len(highs)} and {len(lows)}")
    high, low = float(np.median(highs)), float(np.median(lows))
    if not high > low:
        raise PadEdgeError(f"the high level {high:.4g} V is not above the low level {low:.4g} V")

    # isolated transitions
    near, far = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rises, falls = [], []
    for k in range(1, len(times) - 1):
        if runs[k - 1] < 1.5 * ui or runs[k] < 1.5 * ui:
            continue
        up = bool(rising[k])
        first, last = (near, far) if up else (far, near)
        begin = _crossing(t, v, first, times[k] - ui, times[k], up, latest=True)
        end = _crossing(t, v, last, times[k], times[k] + ui, up, latest=False)
        if begin is None or end is None:
            raise PadEdgeError(f"the edge at {times[k] * 1e9:.4f} ns does not pass 20% and 80% within a UI "
                               "either side of its crossing")
        (rises if up else falls).append(end - begin)
    if len(rises) < min_each or len(falls) < min_each:
        raise PadEdgeError(f"need {min_each} rises and {min_each} falls between runs of two bits, "
                           f"found {len(rises)} and {len(falls)}")
    return PadEdges(low=low, high=high, rises=np.array(rises), falls=np.array(falls))
