import numpy as np
import pytest

from tests.bitwave import UI, bit_wave
from tools.padedge import PadEdgeError, pad_edges
from tools.prbs import prbs7

WINDOW = (300e-12, 300e-12 + 254 * UI)


def test_known_edges():
    # linear ramps: 20-80% is 60% of the whole ramp
    t, v = bit_wave(prbs7(254), rise=40e-12, fall=50e-12, swing=0.8)
    found = pad_edges(t, v, UI, *WINDOW)
    assert found.swing == pytest.approx(0.8, abs=1e-6)
    assert found.rises == pytest.approx(24e-12, abs=0.01e-12)
    assert found.falls == pytest.approx(30e-12, abs=0.01e-12)
    # 16 transitions a PRBS7 period lie between runs of two bits or more
    assert len(found.rises) + len(found.falls) == pytest.approx(32, abs=1)


def test_swapped_polarity_swaps_edges():
    t, v = bit_wave(prbs7(254), rise=40e-12, fall=50e-12)
    found = pad_edges(t, -v, UI, *WINDOW)
    assert found.rises == pytest.approx(30e-12, abs=0.01e-12)
    assert found.falls == pytest.approx(24e-12, abs=0.01e-12)


def test_bad_input():
    t, v = bit_wave(prbs7(254))
    with pytest.raises(PadEdgeError, match="flat|crossings"):
        pad_edges(t, np.full_like(v, 0.2), UI, *WINDOW)
    with pytest.raises(PadEdgeError, match="4 UI"):
        # a clock pattern has no long runs for its levels
        clock_t, clock_v = bit_wave([1, 0] * 60)
        pad_edges(clock_t, clock_v, UI, 300e-12, 300e-12 + 110 * UI)
    with pytest.raises(PadEdgeError, match="no samples"):
        pad_edges(t, v, UI, 1e-6, 2e-6)
    with pytest.raises(PadEdgeError, match="UI"):
        pad_edges(t, v, 0.0, *WINDOW)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(PadEdgeError, match="NaN"):
        pad_edges(t, broken, UI, *WINDOW)
