duty_pattern, attempt 2
=======================

Tried
-----

cml_mux2's capture phase. In the lane, E and O from cml_mux4 cross 101.9 ps after each rising
crossing of cml_mux2's clock, right where the clock falls and the masters open (probe of attempt 1).
In the duty bench's deck with PRBS7 on E and O from CML bench sources at code 45 (scratch bench
``build/exp/dutydata.py``, ss, -20 C, ideal references), moving the data 60 ps later made the pad's
fitted even/odd figure 0.42 ps more negative (-0.93 to -1.35 ps over 1.6 to 26.7 ns). If the lane's
data sits near that edge, its masters toggle late and the retimed E could reach the selector late,
which shortens the even bits. We moved c5g 40 ps later against every other bench clock (delay 120 to
160 ps in ``benches/lanedeck.py``'s CLOCKS, applied by the scratch wrapper), so that E and O arrive
about 40 ps before the clock's falling edge. No circuit was changed.

Run
---

Lane bench at ss, -20 C, code 45, extracted driver, every other block from its schematic::

    EXP_C5G_DELAY_PS=160 LANE_BITS=381 LANE_DUTY=45 signoff sim build/exp/lane_long.toml lane \
        --corner ss --at temp=-20 -j 1 --out build/exp/att2_ss20_c5g160

``build/exp/lane_long.toml`` and ``build/exp/lane_probe.py`` as in attempt 1; the wrapper replaces the
c5g entry of CLOCKS before the deck is built. Working tree at e22f561 with ``rtl/logic_front.sv``,
``benches/lane.py`` and ``benches/lanedeck.py`` changed for lane_fill_duty attempt 3 (inactive here).
The run took 1524.5 CPU s (25.4 CPU minutes, 552 bits).

Figures
-------

================================ ==================== ===============================
Figure                           c5g at 160 ps        c5g at 120 ps (recorded run)
================================ ==================== ===============================
later_evenodd_prbs_fit_ps        -2.79                -2.82
evenodd_prbs_fit_ps (compared)   -2.39                -2.42
evenodd_mismatch_ps (fill)       +1.86                +1.94
fill halves                      +2.75, +0.98         +2.84, +1.04
pad_rise_late_ps                 -0.48                -0.17 (plain means)
lone bit, in / out               +1.10 / -1.46        +1.10 / -1.45
bit errors                       0 of 381             0 of 381
eye, compared / two later        251.7 / 253.7 mV     251.6 / 253.4 mV
================================ ==================== ===============================

Outcome
-------

Not taken. The capture phase moves the lane's PRBS7 figure by 0.03 ps, so it is not where the
2.1 ps comes from. The probe of attempt 1 had already shown cml_mux2's output moving by only about
0.3 ps between the fill and PRBS7. The product files are unchanged by this attempt.
