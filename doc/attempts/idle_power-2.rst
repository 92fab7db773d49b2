idle_power, attempt 2
=====================

What was tried
--------------

The same kind of change as attempt 1, taken further to see how much the reference could give. The
reference branch was cut to twice an output (200 uA): xin_mirror 20u/4u (ng=8), twice the diode
xin, and xref 640u/2u (ng=64). The outputs, the comparator and the wire loads were left alone, and
the current density of the mirror pair is again unchanged, so pgate and the outputs stay where they
were.

Run
---

Commit e22f561 with only ``circuits/bias.sp`` changed (a private copy), the driver extracted and every other block from its schematic:

* ``signoff sim signoff/lane.toml wake --corner ff``: 3.72 CPU minutes (the ff point and its
  identical -20 C twin).
* ``signoff sim signoff/lane.toml wake --corner ss`` (105 C and -20 C): 9.96 CPU minutes.
* ``benches/bias.sp`` at tt, ss (105 C) and ff as in attempt 1: 0.2 CPU minutes.

Figures
-------

Wake bench, with the unchanged commit's figure after each slash:

=========== =================== ================= ================= ==================
Point       Bias vdd, idle (uA) Idle power (mW)   settle_ns         Final swing (mVppd)
=========== =================== ================= ================= ==================
ff, -20 C   1780 / 2397         3.5510 / 4.3278   not run at ff     not run at ff
ss, 105 C   1696 / 2291         2.8797 / 3.5579   21.5359 / 21.5359 803.1 / 802.6
ss, -20 C   1694 / 2291         2.8132 / 3.4937   21.525 / 21.525   802.6 / 802.9
=========== =================== ================= ================= ==================

The running currents of the gated blocks are unchanged at ff, every idle check passes, and the
references at ss droop as before (ib_mux4e 222.2 mV, ib_drv 41.4 mV).

The bias testbench (unchanged commit in parentheses) keeps every output to the fifth digit, and the
bias_ok threshold stays at 83.7 to 88.6% of the output. Start-up is where it pays:

=========================== ================= ================= =================
Figure                      tt, 27 C          ss, 105 C         ff, -20 C
=========================== ================= ================= =================
vdd current (mA)            1.617 (2.215)     1.585 (2.173)     1.656 (2.266)
90% settle from power-up    124.7 (36.9) ns   136.1 (39.0) ns   114.7 (34.2) ns
0.1% settle                 255.7 (76.4) ns   283.0 (79.7) ns   236.5 (71.8) ns
bias_ok rises               127.5 (44.1) ns   131.3 (43.8) ns   123.6 (43.6) ns
=========================== ================= ================= =================

Outcome
-------

Also meets the row, with 0.45 mW of margin at ff against 0.19 mW for attempt 1, and the same wake.
Not taken. The mirror gate now settles in up to 283 ns, most of the 400 ns
pseudo-transient that the lane, duty and wake decks allow, and the design notes record that a
380 ns settling once cost the lane a 1 us pseudo-transient. The lane bench was not run to check it.
At a quarter of the old reference, pgate is also four times as sensitive to any current pushed into
it. Attempt 1 meets the row without either cost.
