import math

import pytest

from benches import detector

CASE = detector.ROOT / "tests" / "cases" / "detector_trip.log"


def test_offset_at_the_budget_points():
    # 2 mV at 800 mVppd and 1.6 mV at 648 mVppd are each 1 ps.
    assert detector.offset_ps(2e-3, 0.8) == pytest.approx(1.0)
    assert detector.offset_ps(1.6e-3, 0.648) == pytest.approx(0.98765, rel=1e-4)


def test_offset_is_absolute_and_scales_with_swing():
    assert detector.offset_ps(-2e-3, 0.8) == pytest.approx(1.0)
    assert detector.offset_ps(2e-3, 0.4) == pytest.approx(2.0)
    assert detector.offset_ps(4e-3, 0.8) == pytest.approx(2.0)


@pytest.mark.parametrize("trip, swing", [(1e-3, 0.0), (1e-3, -0.8), (1e-3, math.nan),
                                         (math.nan, 0.8), (None, 0.8), ("1e-3", 0.8)])
def test_offset_refuses_bad_input(trip, swing):
    with pytest.raises(detector.BenchError):
        detector.offset_ps(trip, swing)


def test_sign_of_the_decision():
    assert detector.decision_sign(1, 0) == 1
    assert detector.decision_sign(0, 1) == -1


@pytest.mark.parametrize("above, below", [(1, 1), (0, 0), (2, 0)])
def test_sign_needs_opposite_decisions(above, below):
    with pytest.raises(detector.BenchError):
        detector.decision_sign(above, below)


def test_log_figures_are_read():
    found = detector.required(CASE.read_text(), detector.TRIP_NAMES)
    assert found["trip_v"] == pytest.approx(-0.000390137)
    assert found["preamp_zero_v"] == pytest.approx(-0.00071045)
    assert found["filter_share_v"] == pytest.approx(2.49664e-5)
    assert (found["decision_above"], found["decision_below"]) == (1, 0)


def test_missing_figure_fails():
    text = CASE.read_text().replace("trip_v = -0.000390137\n", "no trip point within the window\n")
    with pytest.raises(detector.BenchError, match="trip_v"):
        detector.required(text, detector.TRIP_NAMES)


def test_garbled_figure_fails():
    text = CASE.read_text().replace("trip_v = -0.000390137", "trip_v = nan(0x7)")
    with pytest.raises(detector.BenchError, match="trip_v"):
        detector.required(text, detector.TRIP_NAMES)


def test_empty_log_fails():
    with pytest.raises(detector.BenchError):
        detector.required("", detector.TRIP_NAMES)


def test_pad_levels_from_both_data_states():
    found = detector.levels({"diff_one": 0.41, "diff_zero": -0.42, "cm_one": 2.08, "cm_zero": 2.10})
    assert found["vppd"] == pytest.approx(0.83)
    assert found["common_mode"] == pytest.approx(2.09)


def test_pads_the_wrong_way_fail():
    with pytest.raises(detector.BenchError, match="padp"):
        detector.levels({"diff_one": -0.415, "diff_zero": 0.415, "cm_one": 2.09, "cm_zero": 2.09})


def test_pads_deck_takes_en4_first():
    deck = detector.pads_deck("header.spice", "cells.spice", "01011")
    assert "ven0 en0 0 {vdd}" in deck
    assert "ven1 en1 0 {vdd}" in deck
    assert "ven2 en2 0 {0}" in deck
    assert "ven3 en3 0 {vdd}" in deck
    assert "ven4 en4 0 {0}" in deck


@pytest.mark.parametrize("code", ["0101", "010112", "abcde"])
def test_bad_code_fails_before_simulating(tmp_path, code):
    with pytest.raises(detector.BenchError):
        detector.pad_levels(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, code)
    assert not (tmp_path / "pads.sp").exists()


def test_up_is_read_two_ns_after_the_clock_edge():
    lines = detector.decide("lo")
    assert "tran 10p 2400p" in lines
    assert "meas tran upv find v(up) at=2350p" in lines


def test_a_later_clock_edge_moves_the_read(monkeypatch):
    monkeypatch.setattr(detector, "stdcells", lambda: "cells.spice")
    deck = detector.trip_deck("header.spice", "cells.spice", 2.0, window=(-1e-3, 1e-3), pattern=0.8,
                              clock_edge=3.05e-9)
    assert "meas tran upv find v(up) at=5100p" in deck
    assert "at=2350p" not in deck
