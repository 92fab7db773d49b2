duty_pattern, attempt 1
=======================

Tried
-----

A trained offset. The loop trains on the clock pattern and the model flow gives code 45 at ss,
-20 C, where the lane's pad reads -2.82 ps over two settled PRBS7 periods. We held the code 4 below
it (41), which is what an offset of -4 codes added to the trained code in ``lane_ctrl`` would send.
The size comes from the duty bench's step near code 45 (about -0.6 ps a code), to bring the PRBS7
figure to about zero. No circuit was changed.

Run
---

Lane bench at ss, -20 C, extracted driver, every other block from its schematic::

    LANE_BITS=381 LANE_DUTY=41 signoff sim build/exp/lane_long.toml lane --corner ss --at temp=-20 -j 1 \
        --out build/exp/att1_ss20_code41

``build/exp/lane_long.toml`` is ``signoff/lane.toml`` with the lane bench's time limit raised from 40 to
150 minutes and its command set to ``build/exp/lane_probe.py``, which runs ``benches/lane.py`` unchanged
and also writes cml_mux2's inputs, clock and output to ``mux2.txt``.
The scratch runs of the duty bench's deck below (``build/exp/dutydata.py`` through
``build/exp/dutydata.toml``, ss, -20 C, code 45, schematic except the extracted driver) took 37 to
415 CPU s each. The working tree was e22f561 with
``rtl/logic_front.sv``, ``benches/lane.py`` and ``benches/lanedeck.py`` changed for the fill words of
lane_fill_duty attempt 3, which at 0 fill words (this run) give the same deck and the same figures.
The run took 1574 CPU s (26.2 CPU minutes, 552 bits). A first run of the same point stopped at the
40-minute limit of ``signoff/lane.toml`` on the loaded machine, after about 16 CPU minutes, and gave
no figures.

Figures
-------

================================ ================== ===============================
Figure                           Code 41 (this run) Code 45 (recorded 381-bit run)
================================ ================== ===============================
later_evenodd_prbs_fit_ps        -0.24              -2.82
evenodd_prbs_fit_ps (compared)   +0.14              -2.42
evenodd_mismatch_ps (fill)       +4.63              +1.94
fill halves                      +5.47, +3.80       +2.84, +1.04
pad_rise_late_ps                 -0.52              -0.17
lone bit, in / out               +1.08 / -1.46      +1.10 / -1.45
bit errors                       0 of 381           0 of 381
eye, compared bits               257.4 mV, 0.774 UI 251.6 mV, 0.765 UI
eye, two later periods           260.3 mV, 0.776 UI 253.4 mV, 0.761 UI
pad swing                        780.7 mVppd        780.7 mVppd
================================ ================== ===============================

Four codes move the PRBS7 figure by 2.58 ps, 0.645 ps a code. The probe shows where the difference
does not come from. The clock at cml_mux2 (ckp - ckn) is high for 100.61 ps over the fill and 100.73 ps
over PRBS7, so data barely loads the clock. E and O cross 101.9 ps after each rising clock crossing,
right at the falling one, where the masters open. The mux2 output itself reads -1.68 ps over the fill
and -1.91 to -2.02 ps over PRBS7 (fitted, 127-bit windows), so cml_mux2 adds only about 0.3 ps of
pattern dependence. The driver moves both patterns alike, by about +1.7 ps here.

Where the 2.1 ps comes from
---------------------------

The 2.1 ps is not a pattern effect. With four more words of fill (lane_fill_duty attempt 3, run at ss, -20 C) the lane's
own clock pattern at code 45 settles near -2.8 ps, the PRBS7 figure, and cml_mux2's output moves by
0.14 ps between the two patterns. What differs is the duty bench's read. In its deck at code 45 (clock pattern unless said otherwise)
the bias block's currents (99.75 uA to the clock buffer, 96.7 uA to cml_mux2, 99.1 uA to the
driver) move the 1.6 to 5.6 ns read from -0.69 to -1.18 ps, the lane's integration then to -1.54 ps,
and the lane's c5g to about -1.48 ps. PRBS7 on E and O from bench sources (ideal references) reads
-1.15 ps over the two periods from 26.7 ns, and data 60 ps later reads 0.42 ps more negative over
the first 25 ns. Held at code 45 for 25.6 ns, the duty bench's own deck reads -0.63, -0.76, -0.86,
-0.94, -0.99, -1.03, -1.07, -1.10, -1.13, -1.16, -1.18 and -1.20 ps over 2 ns windows from 1.6 ns,
and the same deck with the lane's references, integration (gear, trtol 3, steps up to 5 ps) and c5g
reads -1.33, -1.63, -1.82, -2.04, -2.17, -2.27, -2.40, -2.45, -2.54, -2.58, -2.63 and -2.69 ps, close
to the lane's -2.8 ps. So the 1.6 to 5.6 ns read that the bench relies on (and the model's 1.2 ns skew
runs) has not settled at ss, -20 C, which accounts for about 0.6 ps in the bench's own deck, and the
lane's references, integration and c5g account for the other 1.5 ps once settled. We did not
find which pairs drift. ``doc/duty.rst`` describes the same kind of drift for code 0, from the 45/55
clock heating the two sides of each pair unequally. A loop that trains
for microseconds sees the settled figure, which at ss, -20 C puts the code near 41, where the lane
reads -0.24 ps (this attempt).

Outcome
-------

Not taken. At ss, -20 C the offset brings the two later periods to -0.24 ps, but the offset needed
depends on the point. At ss, 105 C the lane reads -0.63 ps at code 37 and the duty bench's step there
is about -0.78 ps a code, so the same -4 codes would give about +2.5 ps. A fixed offset of -2 would
leave about -1.5 ps cold and +0.9 ps hot. The offset also sits in ``lane_ctrl``, and the lane bench
runs the model's code, so neither the loop nor the bench would learn it from a measurement.
