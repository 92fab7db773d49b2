"""Differential test waveforms of a bit stream with set edge times and boundary errors."""
import numpy as np

UI = 100e-12


def bit_wave(bits, even_error=0.0, odd_error=0.0, rise_shift=0.0, rise=40e-12, fall=40e-12,
             swing=0.8, start=300e-12, step=0.5e-12, into_lone=0.0, out_of_lone=0.0):
    """(t, v) of BITS, bit n from start + n UI, +-swing/2 with linear ramps of RISE and FALL (0 to
    100%) centred on each boundary. A boundary that starts an even bit moves by EVEN_ERROR, an odd
    one by ODD_ERROR, and a rising one by RISE_SHIFT more. An edge into a lone bit (one unlike both
    its neighbours) moves by INTO_LONE more, and one out of a lone bit by OUT_OF_LONE."""
    half = swing / 2
    level = half if bits[0] else -half
    corners = [(0.0, level)]
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = start + n * UI + (even_error if n % 2 == 0 else odd_error)
        ramp = rise if bits[n] else fall
        if bits[n]:
            centre += rise_shift
        if n + 1 < len(bits) and bits[n + 1] != bits[n]:
            centre += into_lone
        if n >= 2 and bits[n - 2] != bits[n - 1]:
            centre += out_of_lone
        corners += [(centre - ramp / 2, level), (centre + ramp / 2, -level)]
        level = -level
    end = start + (len(bits) + 1) * UI
    corners.append((end, level))
    times, values = np.array(corners).T
    t = np.arange(0.0, end, step)
    return t, np.interp(t, times, values)
