idle_power, attempt 3
=====================

What was tried
--------------

Attempts 1 and 2 pay for their saving with a slower start-up. Here the reference was cut to a single
output (xin_mirror 10u/4u with ng=4, the same as xin, and xref 320u/2u with ng=32), and a start-up
boost brings the old eight-output branch back only until bias_ok rises:

* xboost_p, 2240u/2u (ng=224), a diode on pgate whose source reaches vdd through xboost_p_switch,
  80u/0.13u (ng=8), gated by bias_ok.
* xboost_n, 70u/4u (ng=28), an NMOS copy of iref whose drain reaches pgate through xboost_n_switch,
  20u/0.13u (ng=2), gated by boost_on, the inverse of bias_ok from a minimum inverter
  (xboost_on_n 0.5u/0.13u, xboost_on_p 1u/0.13u, 10 fF of wire).

The PMOS half leaves first and the sink one inverter later, because a sink that leaves first pulls
the outputs back under the bias_ok threshold. Two earlier forms were simulated in the bias testbench
only and dropped. With both switches on the drains and both driven from bias_ok and sense_b, the
operating point at ff held bias_ok at 0.66 V, with the boost half on and the outputs at 90 to 92 uA.
With the sink switch on boost_on, the operating point at tt and ss still stuck near the threshold
(outputs 85.6 to 86.7 uA at tt and 82.1 to 82.6 uA at ss). The form above is the one that was
measured.

Run
---

Commit e22f561 with only ``circuits/bias.sp`` changed (a private copy), the driver extracted and every other block from its schematic:

* ``signoff sim signoff/lane.toml wake --corner ff``: 3.71 CPU minutes (ff and its identical
  -20 C twin).
* ``signoff sim signoff/lane.toml wake --corner ss`` (105 C and -20 C): 9.35 CPU minutes.
* ``benches/bias.sp`` at tt, ss (105 C) and ff: 1.3 CPU minutes for the three forms, and two
  ngspice runs of a copy of the tt deck with its waveforms written, whose CPU time was not recorded.

Figures
-------

Wake bench, with the unchanged commit's figure after each slash:

=========== =================== ================= ================= ==================
Point       Bias vdd, idle (uA) Idle power (mW)   settle_ns         Final swing (mVppd)
=========== =================== ================= ================= ==================
ff, -20 C   1677 / 2397         3.4214 / 4.3278   not run at ff     not run at ff
ss, 105 C   1596 / 2291         2.7647 / 3.5579   21.5359 / 21.5359 802.5 / 802.6
ss, -20 C   1594 / 2291         2.6989 / 3.4937   21.525 / 21.525   802.5 / 802.9
=========== =================== ================= ================= ==================

Every idle check passes. The running currents at ff are unchanged, and at ss, where they come from
the end of the 40 ns release run, they are 0.1% under the unchanged commit's (cml_mux4 9.025 against
9.035 mA), against 0.02% in attempt 1. pgate now recovers from the release through one output's
worth of reference.

Bias testbench (unchanged commit in parentheses):

=========================== ================= ================= =================
Figure                      tt, 27 C          ss, 105 C         ff, -20 C
=========================== ================= ================= =================
Outputs (uA)                99.48 to 100.74   97.86 to 98.35    101.64 to 103.47
vdd current (mA)            1.517 (2.215)     1.486 (2.173)     1.554 (2.266)
bias_ok fraction            not measured      83.9% (83.8%)     88.6% (88.6%)
90% settle from power-up    36.0 (36.9) ns    41.4 (39.0) ns    34.7 (34.2) ns
0.1% settle                 386.4 (76.4) ns   337.1 (79.7) ns   287.4 (71.8) ns
bias_ok rises (last)        213.8 (44.1) ns   47.1 (43.8) ns    42.4 (43.6) ns
=========================== ================= ================= =================

The boost keeps the first 90% as fast as before, but the last 10% settles through the single
reference and is slower than in attempt 2. At tt the testbench's bias_ok sweep, which pulls pgate up
from a current source, stopped converging at 15 uA, where bias_ok falls and the boost comes back.
The source stayed at 15 uA for the start-up run that follows, which then settled 14% low and let
bias_ok fall at 201 ns and rise again at 214 ns. Run alone, the same start-up raises bias_ok once, at
43.6 ns, and settles at 99.4 uA.

Outcome
-------

Not taken. Idle power is the lowest of the three attempts and the wake is unchanged, but the bias
testbench no longer gives its bias_ok threshold at tt, and bias_ok falls and rises again once pgate
takes 15% of the reference from outside. The boost and comparator form a loop that has to be
proved stable at every corner, and the logic counts a lost bias_ok during code load as a time-out.
The 0.1% settling is also slower than that of either plain ratio.
