import numpy as np
import pytest

from tools.prbs import PrbsError, compare, prbs7, sample

# from s = 1111111, b = s[6] ^ s[5], s = {s[5:0], b}
START = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]


def test_sequence():
    bits = prbs7(254)
    assert list(bits[:21]) == START
    assert np.array_equal(bits[:127], bits[127:]) and bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:20], bits[shift:shift + 20]) for shift in range(1, 127))

    # word 0 carries the first bit in bit 0
    word = sum(int(bit) << index for index, bit in enumerate(bits[:64]))
    assert word & 0x1FFFFF == 0x143040


@pytest.mark.parametrize("offset, flips", [(37, [5, 150]), (0, [0, 1, 199]), (126, [])])
def test_compare(offset, flips):
    sent = prbs7(127)
    received = prbs7(offset + 200)[offset:]
    received[flips] ^= 1
    assert compare(received, sent) == (len(flips), offset)


def test_sample():
    ui = 100e-12
    bits = prbs7(40)
    levels = np.where(bits == 1, 0.3, -0.3)

    # 0.2 UI ramps, uneven steps
    slots = np.arange(len(bits))
    times = np.concatenate(([0.0], (slots + 0.2) * ui, (slots + 1) * ui))
    values = np.concatenate(([-0.3], levels, levels))
    order = np.argsort(times)
    times, values = times[order], values[order]
    t = np.unique(np.concatenate((times, np.random.default_rng(5).uniform(0, times[-1], 500))))
    v = np.interp(t, times, values)
    assert np.array_equal(sample(t, v, ui, 0.0, 0.6, 40), bits)
    assert np.array_equal(sample(t, -v, ui, 0.0, 0.6, 40), 1 - bits)
    with pytest.raises(PrbsError, match="outside"):
        sample(t, v, ui, 0.0, 0.6, 41)
    with pytest.raises(PrbsError, match="positive"):
        sample(t, v, 0.0, 0.0, 0.6, 40)


def test_bad_bits():
    sent = prbs7(127)
    with pytest.raises(PrbsError, match="at least 16"):
        compare(prbs7(15), sent)
    for garbled in ([0, 1, 2] * 10, [0.5] * 20, [np.nan] * 20, list("01" * 10), [[0, 1]] * 10):
        with pytest.raises(PrbsError, match="0 and 1"):
            compare(garbled, sent)
    with pytest.raises(PrbsError, match="0 and 1"):
        compare(prbs7(20), [0, 3])
    with pytest.raises(PrbsError, match="no sent"):
        compare(prbs7(20), [])
    with pytest.raises(PrbsError, match="whole number"):
        prbs7(-1)
