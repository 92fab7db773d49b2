duty_pattern, attempt 3
=======================

What was tried
--------------

The duty bench's references in the lane. The duty bench, and the model's skew runs that set the
lane's code, feed the clock buffer, cml_mux2 and the driver an ideal 100 uA each, while the lane takes
them from the bias block, which gives them 99.75, 96.7 and 99.1 uA at ss, -20 C. In the duty bench's
deck at code 45 the bias block's currents moved the short read from -0.69 to -1.18 ps (attempt 1's
scratch runs). If the references were the cause, a lane fed as the bench is fed would read as the
bench does. The three bias outputs of the lane were replaced by ideal 100 uA sources from each
block's vdd rail, and the bias outputs went to 7 kohm loads. No circuit was changed.

Run
---

Lane bench at ss, -20 C, code 45, extracted driver, every other block from its schematic, on a
working tree of commit e22f561 whose deck wrapper made the change::

    EXP_IDEAL_REFS=1 LANE_BITS=381 LANE_DUTY=45 signoff sim build/exp/lane_long.toml lane \
        --corner ss --at temp=-20 -j 1 --out build/exp/att3_ss20_idealrefs_b

``build/exp/lane_long.toml`` and the wrapper are those of attempt 1. 552 bits simulated, 1484.6 CPU
s (24.7 CPU minutes). A first run of the same point was stopped after 12.5 CPU minutes on a loaded
machine and gave no figures.

Figures
-------

================================ ======================= ===============================
Figure                           Ideal references        Bias block (recorded 381-bit run)
================================ ======================= ===============================
later_evenodd_prbs_fit_ps        -2.44                   -2.82
evenodd_prbs_fit_ps (compared)   -2.05                   -2.42
evenodd_mismatch_ps (fill)       +2.29                   +1.94
fill halves                      +3.21, +1.38            +2.84, +1.04
bit errors                       0 of 381                0 of 381
eye, compared bits               255.6 mV, 0.768 UI      251.6 mV, 0.765 UI
eye, two later periods           257.2 mV                253.4 mV
================================ ======================= ===============================

The ideal references move the settled PRBS7 figure by +0.38 ps, against the -0.69 ps of the duty
bench at the same code, so they account for about a fifth of the difference.

Outcome
-------

Not taken. The references are not the main cause. What remains is the duty bench's and the skew
runs' short reads, which have not settled (the bench's deck drifts from -0.63 to -1.20 ps over
25.6 ns at this point), and their integration, which differs from the lane's.
