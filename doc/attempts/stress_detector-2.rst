stress_detector, attempt 2
==========================

What was tried
--------------

Attempt 1's filter and StrongARM changes, with a faster latch. Attempt 1 met every rating but missed
the detector bench's decision time at ss, 105 C (vdd 1.14 V). Here the latch's set and reset NMOS
(xset_pull, xreset_pull) are 2 um instead of 1 um and the cross-coupled PMOS (xkeep_qp, xkeep_qbp)
1 um instead of 0.5 um. The NMOS of the inverters stay at 0.5 um, and q and qb keep their 10 fF
(2.6 by 2.6 um cap_cmim). The whole change against the product detector is:

* xc1p, xc1n, xc2p and xc2n (grounded, 25.8 and 14.1 um square) replaced by xc1 from f1p to f1n
  (18.2 by 18.2 um) and xc2 from f2p to f2n (10 by 10 um)
* xpre_oa and xpre_ob 8 um wide, and 2.6 by 2.6 um cap_cmim on xa, xb, outa and outb in the
  StrongARM
* the kit NOR2 latch replaced by the cross-coupled inverters above

On the replay deck of attempt 1, two other ways to speed up the decision were tried and left. An
sg13g2_buf_4 or sg13g2_buf_2 in place of xbuf_clk (sg13g2_buf_1) sharpens the clock, and the
StrongARM's outputs went back to 1.365 V (buf_4) and 1.325 V (buf_2) at ff. Halving the capacitors
on q and qb (1.8 by 1.8 um) let the latch's PMOS see 1.328 V at ff.

Run
---

Commit e22f561, with a private copy of the detector at ``build/exp/a2/duty_detector.sp`` named by a
``[[cell]]`` schematic entry in ``build/exp/a2/stress.toml`` and ``build/exp/a2/lane.toml``. The
extracted driver and every other block's schematic are as in the product.

=============================================================================================== =========
Command                                                                                         CPU, min
=============================================================================================== =========
``signoff sim build/exp/a2/lane.toml detector --corner ss``                                      3.8
``signoff sim build/exp/a2/stress.toml stress --corner passives_slow_devices_fast``              6.8
``signoff sim build/exp/a2/stress.toml stress --corner ff``                                      6.6
``signoff sim build/exp/a2/stress.toml stress --corner ss_hot_high``                             4.5
``signoff sim build/exp/a2/lane.toml detector --corner tt``                                      2.7
=============================================================================================== =========

The same detector was then copied into ``circuits/duty_detector.sp`` and the remaining points ran
on ``build/stress/stress.toml`` as ``tools/stress.sh config`` writes it:

=============================================================================================== =========
Command                                                                                         CPU, min
=============================================================================================== =========
``signoff sim build/stress/stress.toml stress --corner ss --at temp=-20``                        4.8
``signoff sim build/stress/stress.toml stress --corner ff_hot_high``                             4.2
``signoff sim build/stress/stress.toml stress_iref --corner tt``                                 2.1
``signoff sim build/stress/stress.toml stress_vcc_first --corner tt``                            1.7
=============================================================================================== =========

``signoff sim signoff/lane.toml model --corner tt`` (2.1 CPU minutes) ran on the product copy too,
and the unchanged detector went through the model at tt and the detector bench at ss from
``build/exp/base/lane.toml`` for comparison (2.2 and 3.9 CPU minutes).

The block's own deck, ``benches/duty_detector.sp``, which no configuration runs, was also run by
hand at tt and at ss, 105 C, with a header of the corner's sections, for the old and the new
detector (under 1 CPU minute in all).

Figures
-------

The detector's largest values on the stress bench (rating 1.32 V for sg13_lv, 0.3 V of Vbc), from
the schematic:

================================= ======== ======= ========== ======== ===========
Point                             Window   lv, V   lv before  Vbc, V   Vbc before
================================= ======== ======= ========== ======== ===========
passives_slow_devices_fast, -20 C idle     1.301   1.386      0.251    0.251
passives_slow_devices_fast, -20 C wake     1.301   1.467      0.296    0.437
passives_slow_devices_fast, -20 C data     1.301   1.467      0.299    0.348
ff, -20 C                         idle     1.302   1.383      0.215    0.215
ff, -20 C                         wake     1.303   1.464      0.249    0.367
ff, -20 C                         data     1.304   1.466      0.252    0.264
ss_hot_high, 105 C                idle     1.299   1.373      0.242    0.242
ss_hot_high, 105 C                wake     1.301   1.441      0.282    0.390
ss_hot_high, 105 C                data     1.302   1.447      0.282    0.350
ss, -20 C                         idle     1.204   1.259      0.218    0.218
ss, -20 C                         wake     1.217   1.357      0.256    0.377
ss, -20 C                         data     1.208   1.365      0.258    0.327
ff_hot_high, 105 C                idle     1.302   1.363      0.219    0.219
ff_hot_high, 105 C                wake     1.310   1.410      0.250    0.342
ff_hot_high, 105 C                data     1.313   1.410      0.252    0.265
tt, 27 C, iref missing            idle     1.240   1.312      0.053    0.053
tt, 27 C, iref missing            released 1.239   1.311      0.054    0.054
tt, 27 C, vcc first               vdd_up   1.240   1.311      0.094    0.097
================================= ======== ======= ========== ======== ===========

The largest lv values are now q against vdd as q undershoots ground (1.304 V at ff), and two that
were there before: the output buffer's NMOS with up above vdd (1.301 V, 1.304 V before) and the kit
buffer on wclk (1.302 V at ss_hot_high, as before). The 0.299 V of Vbc is the second stage (xmid1
to xmid4), which read 0.297 V before.

At ff_hot_high the 1.313 V is the StrongARM's gate san against ground. It reached 1.315 V there
before as well, and the x nodes' 1.35 V hid it in the old table.

The detector bench met its row at both corners it ran: 1.0543 ps at most over 20 samples at tt
(1.2857 ps for the unchanged detector) and 1.543 ps at ss (1.6102 ps unchanged), every sample with a
decision sign of +1. The StrongARM's share of the offset grew at ss, to 0.241 mV sigma from 0.144 mV,
and stayed at 0.060 mV at tt (0.072 mV before). The model at tt trains as before: 2.736 us, duty
code 42, 8 word clocks to wake, detector sign +1, and filter poles of 10.40 and 2.04 ns (10.38 and
2.04 ns before).

On the block deck the filter is unchanged for the difference (poles 11.01 and 1.38 ns against
10.99 and 1.37 ns at tt, 12.51 and 1.79 against 12.49 and 1.79 ns at ss, 105 C, ripple 34.9 against
35.0 uV, 0.53 fF on each pad), and so are the preamp's gains and the held and idle Vbc figures. The
decision is slower. From wclk to up it takes 668 ps at tt (514 ps before) and 994 ps at ss, 105 C
(750 ps before), with 2 mV at the pads. At ss, 105 C, up had reached only 0.67 V of 1.14 V at the
1.35 ns at which the detector bench reads it for that input, so the bench's margin at ss is thin.
The average vdd current with wclk running rises from 26 to 38 uA at tt. The operating point now
finds the latch midway, and then it draws 31 uA from vdd (under 1 nA before) until the first
decision.

Outcome
-------

Meets every rating at every point that ``make stress`` runs, and the detector bench passes at tt and
ss. Not taken in this release: up now comes 668 ps after wclk at tt and 994 ps at ss, 105 C (514 and
750 ps before), against the 0.75 ns at most that the logic's constraints (``flow/lane_logic.sdc``)
take from the detector, and at 1.35 ns, where the detector bench reads it, up had reached only 0.67 V
of 1.14 V with 2 mV at the pads. Taking it needs the constraints, the flow and the bench's read time
renewed together. The latch also draws 31 uA from the operating point until its first decision.
