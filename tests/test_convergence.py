import numpy as np
import pytest

from benches import convergence, duty, modelflow
from tools import evenodd


def square(stop, even, odd, step=1e-12, ramp=20e-12):
    """A 1010 pattern from time zero with linear edges, even bits EVEN(t) long and odd bits ODD(t),
    as a difference."""
    times, levels, time, rising = [], [], 0.0, True
    while time < stop:
        level = 0.3 if rising else -0.3
        times += [time - ramp / 2, time + ramp / 2]
        levels += [-level, level]
        time += even(time) if rising else odd(time)
        rising = not rising
    t = np.arange(0, stop, step)
    return t, np.interp(t, times, levels)


def test_windows_known_mismatch():
    # even 0.6 ps long and odd 0.6 ps short before 10 ns, then the other way round
    t, pad = square(convergence.STOP, lambda time: 100.6e-12 if time < 10e-9 else 99.4e-12,
                    lambda time: 99.4e-12 if time < 10e-9 else 100.6e-12)
    found = np.array(convergence.windows(t, pad)) * 1e12
    assert len(found) == convergence.WINDOWS
    starts = duty.SETTLE + convergence.WINDOW * np.arange(convergence.WINDOWS)
    early = starts + convergence.WINDOW < 10e-9
    late = starts > 10e-9
    assert found[early] == pytest.approx(1.2, abs=0.05)
    assert found[late] == pytest.approx(-1.2, abs=0.05)


def test_windows_short_wave_fails():
    t, pad = square(5e-9, lambda time: 100e-12, lambda time: 100e-12)
    with pytest.raises(evenodd.EvenOddError):
        convergence.windows(t, pad)


def test_decks(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text(".subckt duty_detector a b\n.ends\n.subckt sg13g2_buf_1 a y\n.ends\n")
    bench = convergence.make_deck(header, netlist, 47, "01011", "bench", "bench")
    lane = convergence.make_deck(header, netlist, 47, "01011", "lane", "lane")
    reference = convergence.make_deck(header, netlist, 47, "01011", "lane", "reference")

    # the bench's ideal references and PWL clock, against the lane's bias block and c5g
    assert "iib_ckbuf vdd ib_ckbuf 100u" in bench and "xbias " not in bench and "pwl(" in bench
    assert "iib_ckbuf vdd ib_ckbuf 100u" not in lane and "xbias iref" in lane and "bc5gp " in lane
    assert "iib_det vdd ib_det 100u" not in lane

    # solvers
    assert "tran 2p 25600p 0 2p" in bench and ".options" not in bench
    assert "tran 1p 25600p 0 5p" in lane and "method=gear" in lane and "trtol=3" in lane
    assert "tran 0.5p 25600p 0 0.5p" in reference and "method=trap reltol=1e-4" in reference

    with pytest.raises(convergence.ConvergenceError):
        convergence.make_deck(header, netlist, 47, "01011", "nokind", "bench")


def test_skew_deck_at_the_reference():
    text = convergence.with_solver(modelflow.skew_deck("header.spice", "cells.spice", 1.2, "01011", "skew.data", 40),
                                   "reference")
    stop = round(modelflow.SKEW_STOP * 1e12)
    assert f"tran 0.5p {stop}p 0 0.5p" in text.splitlines() and f"tran 1p {stop}p 0 1p" not in text
    assert ".options method=trap reltol=1e-4\n.control" in text
    with pytest.raises(convergence.ConvergenceError):
        convergence.with_solver("* no transient\n.control\n.endc\n", "reference")
