Crossed corners
===============

The locked corners move everything together. ss has slow MOS devices, slow HBTs, wcs resistors and
capacitors, low rails and 105 C, and ff has the opposite of each at -20 C. The specification allows
any pair of rails within 5% of 1.2 V and 2.5 V and any junction temperature from -20 to 105 C, and the
kit lets passives and transistors move apart. Before the corners were closed, we ran the shortest bench
of every block once at the crossings below, outside CI. The locked corners are unchanged.

Crossings
---------

============================ ==== ==== ============ ====== ======= ======= ==============================================
Crossing                     MOS  HBT  rppd, MIM    vdd    vcc     Temp    Why
============================ ==== ==== ============ ====== ======= ======= ==============================================
ss_cold                      ss   wcs  wcs          1.14   2.375   -20 C   largest Vbe, least headroom under followers
ff_hot_low                   ff   bcs  bcs          1.14   2.375   105 C   fast devices with the least bias voltage
passives_slow_devices_fast   ff   bcs  wcs          1.26   2.625   -20 C   largest CML swings (Vbc), slow RC with fast devices
passives_fast_devices_slow   ss   wcs  bcs          1.14   2.375   105 C   smallest CML swings, fast RC with slow devices
ss_hot_high                  ss   wcs  wcs          1.26   2.625   105 C   highest idle voltages on sg13_lv under vcc nodes
============================ ==== ==== ============ ====== ======= ======= ==============================================

ss_cold is the locked slow corner at its -20 C end, which the lane and the driver already run. The block
benches had not been run there. bias and cmos_mux4 contain no resistors, so for them
passives_slow_devices_fast is the same run as ff and passives_fast_devices_slow the same as ss.

How the runs were made
----------------------

Each run is ``signoff sim`` of one block deck (or the driver's command bench) at one crossing, on the
schematic, from a private copy of the lane configuration that adds the five crossings and the block decks
as deck benches. The driver bench is the one of commit cf95aed. Because the slow corner's ``_cold`` rows
carry their own -20 C point, signoff ran the driver at every crossing twice, at the crossing's own
temperature and at -20 C, and both are given.

level_shifter, cml_mux4, cml_mux2, clock_buffer and driver were run from commit cf95aed. bias and cmos_mux4
were being reworked at the same time and were run last (05:51 to 06:00 UTC) from the working tree, whose
``git diff --stat`` then read ``circuits/bias.sp | 13`` and ``circuits/cmos_mux4.sp | 55`` (23 insertions,
45 deletions), with the new ``circuits/cmos_clock_gate.sp`` and the edited block decks of both. The duty
detector was run at 06:14 UTC from its first version (``circuits/duty_detector.sp`` of 05:34 UTC, its
bench of 05:29 UTC). Every figure below is from the schematic, and every tt figure is a run of the same
version.

Three checks go beyond what the benches print, because the crossings aim at them: an operating point of
the driver in idle (tail_en low, both inputs at vcc, stored 10 Gb/s code) with the largest voltage across
any two terminals of every sg13_lv device, the largest npn13G2 Vbc over the cml_mux4 and cml_mux2 bench
runs (after the first 1.5 ns), and the driver bench fed with the smallest cml_mux2 swing found.

Results
-------

A row names its bench and crossing. Delays and edges are in ps unless a column says otherwise.

level_shifter (``benches/level_shifter.sp``). The delay is the mean of rise and fall, from d at mid-rail to
the output crossing. The delay spread over all eight points is 137.6 to 249.5 ps, 111.9 ps against 150,
and the crossings fall inside the locked corners' range. Pulse-width distortion stays within 2.2 ps.

============================ ======= ========== ============== =============
Crossing                     Delay   Swing, mV  lv_peak, V     lv_max, V
============================ ======= ========== ============== =============
tt                           180.9   299.5      1.285          1.20
ss_cold                      236.6   303.4      1.236          1.14
ff_hot_low                   169.8   278.2      1.204          1.14
passives_slow_devices_fast   142.0   343.0      **1.340**      1.26
passives_fast_devices_slow   243.4   247.1      1.216          1.14
ss_hot_high                  209.0   325.2      **1.343**      1.26
============================ ======= ========== ============== =============

cml_mux4 (``benches/cml_mux4.sp``), 32 bits checked a run. The swing is single-ended, and Vbc is our own
probe, the largest of any npn13G2 in the block (0.312 V at the locked ss).

============================ ====== ========== =========== ======= ============= =========
Crossing                     Errors Swing, mV  Rise/fall   Delay   First stage   Vbc, V
============================ ====== ========== =========== ======= ============= =========
tt                           0      268.5      35.4/34.0   29.1    41.6          0.292
ss_cold                      0      275.2      38.3/37.2   31.4    45.6          0.297
ff_hot_low                   0      249.6      34.1/32.1   28.2    40.0          0.275
passives_slow_devices_fast   0      297.8      35.4/34.1   26.6    36.3          **0.319**
passives_fast_devices_slow   0      241.2      37.9/35.9   33.0    49.1          0.267
ss_hot_high                  0      294.7      44.3/41.7   34.9    51.3          **0.323**
============================ ====== ========== =========== ======= ============= =========

cml_mux2 (``benches/cml_mux2.sp``), 32 bits checked a run. Vbc is our own probe of cml_mux2 alone, always
the O latch's hold pair (0.301 V at the locked ss).

============================ ====== ========== =========== ======= =========
Crossing                     Errors Swing, mV  Rise/fall   Delay   Vbc, V
============================ ====== ========== =========== ======= =========
tt                           0      256.9      31.7/30.6   22.1    0.284
ss_cold                      0      261.3      33.2/32.2   23.8    0.290
ff_hot_low                   0      238.8      30.4/28.9   21.2    0.266
passives_slow_devices_fast   0      290.6      29.8/29.1   19.7    **0.313**
passives_fast_devices_slow   0      218.6      34.7/33.0   25.4    0.256
ss_hot_high                  0      266.5      38.5/36.7   26.7    **0.311**
============================ ====== ========== =========== ======= =========

clock_buffer (``benches/clock_buffer.sp``). The DAC needs at most 1 ps a step and at least 25 ps each way,
which every crossing meets. Probed at tt, ss, passives_slow_devices_fast and ss_hot_high, the largest
npn13G2 Vbc at codes -64, 0 and 63 is 0.17 V (ss_hot_high).

============================ ======= ======== ============= =========== =========== ==============
Crossing                     Step    Largest  Range up/down Swing,      Delay at    45/55 at the
                                     step                   mVppd       code 0      output
============================ ======= ======== ============= =========== =========== ==============
tt                           0.579   0.733    38.9/39.7     631         31.9        -21.3
ss_cold                      0.738   0.832    45.8/46.8     628         36.5        -22.3
ff_hot_low                   0.487   0.620    32.7/33.4     590         29.0        -20.8
passives_slow_devices_fast   0.650   0.825    44.6/45.4     707         31.4        -21.9
passives_fast_devices_slow   0.558   0.634    35.2/35.9     540         32.8        -21.0
ss_hot_high                  0.726   0.892    48.1/49.1     648         38.1        -22.6
============================ ======= ======== ============= =========== =========== ==============

driver (bench ``driver``, stored codes 01011 and 10001). Swing in mVppd, edges in UI of each rate, steering
is the least share of any leg's tail within a bit. The locked corners give 0.235 to 0.371 UI and at least
852 mVppd (README). A crossing whose own temperature is -20 C has one row.

==================================== ============ ============= ============= ==========
Crossing                             Swing 10/5G  Rise/fall 10G Rise/fall 5G  Steering
==================================== ============ ============= ============= ==========
ss_cold                              852 / 837    0.333/0.334   0.341/0.338   99.83%
ff_hot_low                           826 / 812    0.270/0.271   0.264/0.263   99.64%
ff_hot_low at -20 C                  805 / 790    0.239/0.239   0.246/0.244   99.94%
passives_slow_devices_fast           923 / 906    0.290/0.290   0.304/0.301   99.90%
passives_fast_devices_slow           801 / 788    0.316/0.316   0.294/0.292   99.63%
passives_fast_devices_slow at -20 C  780 / 766    0.278/0.279   0.273/0.271   99.92%
ss_hot_high                          909 / 894    0.361/0.362   0.356/0.354   99.21%
ss_hot_high at -20 C                 894 / 878    0.327/0.328   0.334/0.332   99.85%
==================================== ============ ============= ============= ==========

In idle the driver's sg13_lv tails are not kept under 1.32 V at high vcc when hot (own operating point,
largest voltage across two terminals of any sg13_lv device):

========================================== ============ ===============================================
Point                                      In idle, V   Where
========================================== ============ ===============================================
ff, ss_cold, passives_slow_devices_fast    vdd          the en level shifters' inverters
tt                                         1.208        pre-driver tail drain (driver_pre xtail) to bulk
passives_fast_devices_slow                 1.255        pre-driver tail drain
ss (locked, 105 C)                         1.267        pre-driver tail drain
ff_hot_low                                 1.301        pre-driver tail drain
ss_hot_high                                **1.506**    pre-driver tail drain, leg tail drain 1.490 V
ff devices, 105 C, high rails              **1.543**    pre-driver tail drain
========================================== ============ ===============================================

In operation every sg13_lv device of the driver stays at or below vdd at these points. The last row is
not one of the five crossings but the same check with ff devices, which the specification also allows.

bias (``benches/bias.sp``). Output currents over the fourteen outputs, each at its own load, against 100 uA.
The node change is that of ib_det from 0.6 to 0.95 V.

============================ =============== ============ ========= =============== ==============
Crossing                     Outputs, uA     Node change  bias_ok   90% settle, ns  lv, vcc first
============================ =============== ============ ========= =============== ==============
tt                           99.5 to 100.8   2.7%         86.0%     36.9            0.69 V
ss_cold                      96.6 to 98.5    3.9%         84.8%     38.9            0.70 V
ff_hot_low                   100.2 to 101.1  3.5%         85.3%     33.4            0.71 V
passives_slow_devices_fast   101.7 to 103.5  2.6%         88.6%     34.2            0.62 V
passives_fast_devices_slow   97.9 to 98.4    3.5%         83.8%     39.0            0.80 V
ss_hot_high                  99.5 to 99.9    1.9%         84.2%     38.2            0.80 V
============================ =============== ============ ========= =============== ==============

Every output stays within 3.5% of 100 uA, inside the 5% of mirror error that the swing budget allows.
With iref missing every output stays under 0.15 uA and bias_ok low.

cmos_mux4 (``benches/cmos_mux4.sp``), 96 bits checked a run. c625 to q is the mean of its four edge
pairs. The first stage's hold figure is the time from its capture edge to the next data launch, and the
second stage's figures are the data edges around its capture edge.

============================ ====== =========== =========== ================
Crossing                     Errors c625 to q   First hold  Second setup/hold
============================ ====== =========== =========== ================
tt                           0      290.0       102.3       938/667
ss_cold                      0      391.8       70.7        887/725
ff_hot_low                   0      265.6       104.5       957/647
passives_slow_devices_fast   0      216.3       123.0       978/625
passives_fast_devices_slow   0      401.9       66.4        884/727
ss_hot_high                  0      331.3       91.7        916/690
============================ ====== =========== =========== ================

duty_detector (``benches/duty_detector.sp``). Every decision was right (up at vdd for +1 mV, near 0 for
-1 mV), and the StrongARM gates stay under 1.15 V with iref missing and with vcc up first.

============================ ====== ============= ================ ===============
Crossing                     Gain   Vbc held, V   StrongARM gate   wclk to up, ps
============================ ====== ============= ================ ===============
tt                           95.7   0.265         1.04 V           512
ss_cold                      156.9  0.273         0.93 V           674
ff_hot_low                   38.7   0.242         1.02 V           not measured
passives_slow_devices_fast   210.4  **0.318**     1.09 V           366
passives_fast_devices_slow   33.0   0.234         1.01 V           not measured
ss_hot_high                  61.6   **0.313**     1.16 V           not measured
============================ ====== ============= ================ ===============

The three missing delays were measured later, on the present circuit with a bench that clears its latch
(Detector latch not cleared, below).

Retiming
--------

Each clock phase is centred once at tt, so what a crossing does to a retiming boundary is to move the data
against its fixed sampling clock. The table gives that move in ps against tt, from the block delays above.
At the first two boundaries the crossings stay inside the moves of the locked corners, where the lane runs
with no error, and the last moves by at most 3 ps, 1.5% of its UI. The passing window itself is measured
by the retiming sweep, which is not built yet.

============================ ======================== ======================= ======================
Crossing                     cmos_mux4 and level      cml_mux4 first to       cml_mux4 to cml_mux2
                             shifter to cml_mux4      second stage (400 ps)   (200 ps)
                             (800 ps)
============================ ======================== ======================= ======================
ss (locked)                  +180                     +10.9
ff (locked)                  -117                     -8.2
ss_cold                      +158                     +4.0                    -2.3
ff_hot_low                   -36                      -1.6                    +1.9
passives_slow_devices_fast   -113                     -5.3                    -2.1
passives_fast_devices_slow   +174                     +7.5                    +3.0
ss_hot_high                  +69                      +9.8                    -0.5
============================ ======================== ======================= ======================

Within cmos_mux4 the second stage keeps at least 625 ps of its 1.6 ns UI on either side of the capture
edge. The first stage's next launch comes 66 ps after its capture edge at passives_fast_devices_slow, the
same as at the locked ss, and no bit was lost.

What failed
-----------

Each mend below was tried on a private copy of the circuit with the same benches. The detector's load
mend is now in circuits/duty_detector.sp, and its testbench clears the latch. The others are listed in
signoff/pending with their cases, because each moves a row's margin (the driver's swing and ff edge, the
serialiser's swing) and waits for the stress bench, which judges every device over its limit in one place.

Driver tails in idle at high vcc
  In idle each leg's and pre-driver's tail drain sits two Vbe at microamps below vcc, about 1.5 V at 2.625
  V and 105 C, across the sg13_lv tail from drain to bulk. The 25 and 100 kohm trickles were sized at the
  low rail and would need about 0.7 mA a leg to pull the node under 1.32 V. We propose an sg13_hv guard
  between each tail and its emitter node, with its gate on the existing cascode node (0.6 vcc):
  160u/0.45u, ng=32 in driver_leg and 80u/0.45u, ng=16 in driver_pre, which then needs the cascode port.
  In idle every sg13_lv device then stays at vdd at every crossing and locked corner. The lower drain
  voltage on the lv tails costs current, so at ss the 10 Gb/s swing falls from 876 to 750 mVppd, the ff
  edge from 0.235 to 0.211 UI and the least steering from 99.17 to 98.42%. Every row still holds, and at
  ss_hot_high, ff_hot_low and passives_slow_devices_fast the mended driver gives at least 745 mVppd, 0.25
  to 0.35 UI and 98.74% steering. Four times those guard widths keep the swing but push the 5 Gb/s edge at
  ff to 0.19 UI, so they need a new code.

Detector first stage Vbc
  With the data held, the first preamp stage's collector drops about 0.46 V at tt while its base sits 0.2
  V above the pad common mode, so its Vbc is 0.261 V at tt and reaches 0.318 V with wcs rppd at -20 C and
  0.313 V at ss_hot_high. The bench holds the pads at the tt swing, and at those crossings the driver
  swings 908 to 923 mVppd, about 23 mV more a side. Loads of 43.3u (xrl1p, xrl1n, from 48.6u) and 14.3u
  (xrl2p, xrl2n, from 14.9u) bring the worst Vbc to 0.289 V (passives_slow_devices_fast) and 0.282 V
  (ss_hot_high), with the gain at least 28.5. This mend is taken.

Detector latch not cleared
  At ff_hot_low, passives_fast_devices_slow and ss_hot_high up already stood high after the operating
  point, although the bench set nodesets for a cleared latch, so the rising edge that the delay measure
  looks for never came and signoff voided the run. The decisions themselves were right. At these points,
  and at the locked ss as well, the operating point falls back to gmin stepping, which drops nodesets,
  and the latch settles either way. The bench now holds the latch cleared with .ic (q at 0, qb at vdd)
  through each transient's operating point, and lets go at t=0, 300 ps before the first wclk edge. It
  prints up at that edge as up_start, which is under 10 uV at every point below. The delay is still taken
  from the wclk edge of a decision of 1 to up rising, and the held-data supply current is now averaged
  over the second wclk period, after the latch has set. Every decision is unchanged, and so is every
  delay that the old bench did measure.

  The figures are from the circuit of commit 7eb4834 and the mended bench. The crossings were run from a
  private copy of the lane configuration with the crossings added, as above.

  ============================ =============== ====================================================
  Point                        wclk to up, ps  Run
  ============================ =============== ====================================================
  tt                           514.1           block testbench, schematic, signoff sim at tt
  ss                           749.5           block testbench, schematic, signoff sim at ss
  ff                           371.1           block testbench, schematic, signoff sim at ff
  ss_cold                      674.4           block testbench, schematic, signoff sim at ss_cold
  ff_hot_low                   502.7           block testbench, schematic, signoff sim at ff_hot_low
  passives_slow_devices_fast   366.3           block testbench, schematic, signoff sim at
                                               passives_slow_devices_fast
  passives_fast_devices_slow   777.5           block testbench, schematic, signoff sim at
                                               passives_fast_devices_slow
  ss_hot_high                  611.4           block testbench, schematic, signoff sim at ss_hot_high
  ============================ =============== ====================================================

  The slowest point is passives_fast_devices_slow, 28 ps beyond the locked ss.

CML Vbc above 0.3 V
  Our own probe of the cml_mux4 and cml_mux2 runs finds the second-stage selector of cml_mux4 at 0.312 V
  at the locked ss, 0.319 V at passives_slow_devices_fast and 0.323 V at ss_hot_high (0.292 V at tt), and
  the O latch's hold pair in cml_mux2 at 0.301, 0.313 and 0.311 V. A pair's Vbc is its own swing plus its
  overshoot, and the swings follow rppd at wcs and the hv tails' higher drain voltage at 2.625 V. Widening
  each block's reference (xref in cml_mux4 and in cml_mux2, 20u to 24u, ng=4) lowers every tail by about
  12% and brings the worst Vbc to 0.291 V, with no bit error at tt, ss, passives_slow_devices_fast,
  passives_fast_devices_slow and ss_hot_high. It also saves about 0.5 mA a block.

Level shifter switching overshoot
  At vdd = 1.26 V each inverter of the gate drive overshoots its rail by about 55 mV while it switches,
  and dn reaches 1.340 V (passives_slow_devices_fast) and 1.343 V (ss_hot_high) for about 20 ps when the
  tail switch opens on a data edge. The locked ff shows the same (1.339 V), and signoff/pending lists it.
  The operating points stay at vdd. 40 fF of cap_cmim from dp and from dn to gnd (5.16u by 5.16u) holds
  the peak at 1.320 V but adds 14 to 35 ps of delay and raises the spread to 133 ps, so we leave the
  choice to the stress bench's rule, which the architecture states for operating points.

CML swing under the documented range
  cml_mux2 swings 218.6 mV a side at passives_fast_devices_slow (246.9 mV at the locked ff), and cml_mux4
  and the level shifter about 241 and 247 mV, under the 250 mV that the README gives. The driver bench fed
  with 219 mV and with 195 mV a side at passives_fast_devices_slow still gives 798 and 797 mVppd, 0.32 to
  0.33 UI and 99.4 to 99.5% steering, so no row depends on it. The README's range would read 219 to 298
  mV. With the reference mend above, cml_mux2 swings 191 mV there, still with no error.
