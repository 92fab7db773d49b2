import numpy as np
import pytest

from tools.edge import EdgeError, edge_times, levels, swing

LOW, HIGH, BUMP = -0.4, 0.4, 0.15
RUN = 1e-9


def trapezoid(rise, fall, cycles=3):
    """Corners of a +-0.4 V square wave with linear ramps and a 0.15 V overshoot after each."""
    corners = [(0.0, LOW)]
    start = RUN
    for _ in range(cycles):
        corners += [(start, LOW), (start + rise, HIGH), (start + rise + 10e-12, HIGH + BUMP),
                    (start + rise + 40e-12, HIGH)]
        start += RUN
        corners += [(start, HIGH), (start + fall, LOW), (start + fall + 10e-12, LOW - BUMP),
                    (start + fall + 40e-12, LOW)]
        start += RUN
    corners.append((start + RUN, LOW))
    times, values = np.array(corners).T

    # uneven steps that keep every corner, so linear interpolation is exact
    steps = np.random.default_rng(7).uniform(0, times[-1], 3000)
    t = np.unique(np.concatenate((times, steps)))
    return t, np.interp(t, times, values)


@pytest.mark.parametrize("rise, fall", [(50e-12, 80e-12), (80e-12, 50e-12)])
def test_trapezoid(rise, fall):
    t, v = trapezoid(rise, fall)
    low, high = levels(t, v)
    assert (low, high) == (pytest.approx(LOW, abs=1e-9), pytest.approx(HIGH, abs=1e-9))
    assert swing(t, v) == pytest.approx(0.8, abs=1e-9)

    rises, falls = edge_times(t, v)
    assert len(rises) == 3 and len(falls) == 3
    assert rises == pytest.approx([0.6 * rise] * 3, rel=1e-6)
    assert falls == pytest.approx([0.6 * fall] * 3, rel=1e-6)


def test_inverted_and_offset():
    t, v = trapezoid(50e-12, 80e-12)
    rises, falls = edge_times(t, 1.2 - v)
    assert rises == pytest.approx([48e-12] * 3, rel=1e-6)
    assert falls == pytest.approx([30e-12] * 3, rel=1e-6)
    assert levels(t, 1.2 - v) == (pytest.approx(0.8), pytest.approx(1.6))


def test_bad_waveforms():
    t, v = trapezoid(50e-12, 80e-12)
    with pytest.raises(EdgeError, match="flat"):
        edge_times(t, np.full_like(v, 0.3))
    with pytest.raises(EdgeError, match="flat"):
        edge_times(t, 1e-5 * np.sin(t * 1e10))

    # one step only
    step = t < 2 * RUN
    with pytest.raises(EdgeError, match="full rise and a full fall"):
        edge_times(t[step], v[step])

    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(EdgeError, match="NaN"):
        edge_times(t, broken)
    with pytest.raises(EdgeError, match="does not increase"):
        levels(t[::-1], v)
    with pytest.raises(EdgeError, match="one length"):
        swing(t[:-1], v)


def test_rc_edge():
    # 20-80% of a single-pole edge is tau * ln(4)
    tau, run = 20e-12, 400e-12
    t = np.arange(0, 8 * run, 0.5e-12)
    level = (np.floor(t / run) % 2) * 0.6
    v = np.zeros_like(t)
    for index in range(1, len(t)):
        v[index] = level[index] + (v[index - 1] - level[index]) * np.exp(-0.5e-12 / tau)
    rises, falls = edge_times(t, v)
    assert len(rises) == 4 and len(falls) == 3
    assert np.concatenate((rises, falls)) == pytest.approx(tau * np.log(4), rel=2e-3)
