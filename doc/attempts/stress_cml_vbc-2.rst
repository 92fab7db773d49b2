stress_cml_vbc, attempt 2
=========================

What was tried
--------------

Every npn13G2 that the stress bench found over 0.3 V sits in a gate whose own load drop sets its
collector's low level: a hold pair sees its own swing, a selector's data pair sees the feeding latch's
high level against the selector's own low level, and the first-stage master's input pair sees the lane.
At passives_slow_devices_fast a lane edge lifts the lane's high side about 60 mV above vcc (2.687 V at
vcc 2.625 V in the baseline run), so the masters need the largest cut. We kept every tail current and
shortened the rppd loads, which lowers each swing and also the load's RC.

=========================================== ============ ============ =================== =========
Gate                                        Tail         Load before  Load after          Ratio
=========================================== ============ ============ =================== =========
cml_mux4 first stage, masters               0.15 mA      6.21u, 1.67k 4.80u, about 1.30k  0.78
cml_mux4 first stage, slaves and delay      0.15 mA      6.21u, 1.67k 5.44u, about 1.47k  0.88
cml_mux4 first stage, selector              0.2 mA       4.59u, 1.25k 4.01u, about 1.10k  0.88
cml_mux4 second stage, five latches         0.25 mA      3.63u, 1.0k  3.17u, about 880    0.88
cml_mux4 second stage, selector             0.5 mA       1.85u, 540   1.50u, about 445    0.83
cml_mux2 five latches                       0.4 mA       2.18u, 625   1.89u, about 545    0.88
cml_mux2 selector (w=4u)                    1.6 mA       2.36u, 169   1.93u, about 139    0.83
=========================================== ============ ============ =================== =========

The loads are the rppd pairs xload_p and xload_n of each gate (w=1u except where given). For the
masters, cml_mux4_half gets a parameter lmaster of its own, used by xa_master and xb_master. At tt
every gate then swings about 220 mV and the first stage's masters 195 mV.

The run
-------

Commit e22f561 with circuits/cml_mux4.sp and circuits/cml_mux2.sp changed. The sized copies were run from
``build/exp/a2`` through a copy of ``build/stress/stress.toml`` (``bash tools/stress.sh config``) whose
schematic path points there:

* ``signoff sim build/exp/a2/stress.toml stress --corner passives_slow_devices_fast -j 1 --out
  build/exp/a2_psdf``, 6.7 CPU minutes
* ``signoff sim build/exp/a2/stress.toml stress --corner ss_hot_high -j 1 --out build/exp/a2_sshh``,
  4.0 CPU minutes

Both transients ran at the 10 ps step. The block testbenches ran from a copy of signoff/lane.toml with
the crossings of doc/crossed_corners.rst and both decks as benches: ``signoff sim build/exp/a2/blocks.toml
cml_mux4 cml_mux2 --corner tt,ss,ff,passives_fast_devices_slow,passives_slow_devices_fast,ss_hot_high
-j 1 --out build/exp/a2_blocks``, 7.0 CPU minutes for the 12 runs. The unchanged circuits ran the
same way for comparison (5.4 CPU minutes, plus 1.0 for ss through ``make block``). The driver bench fed
through cml_mux2 and clock_buffer (``python3 benches/driver.py --front --rate 10G`` as a bench of a private
configuration, ``build/exp/drvfront_a2.toml``) ran at passives_fast_devices_slow, where cml_mux2 swings
least, in 1.6 CPU minutes (1.3 for the unchanged circuits). Every cml_mux4 and cml_mux2 figure is from
the schematic, and the driver is its extraction.

Figures
-------

Largest npn13G2 Vbc in each block (stress bench, rating 0.3 V), baseline from doc/stress.rst:

=========================== ====== ========== ====== ====== ==================================================
Point                       Window Block      Before After  Device after
=========================== ====== ========== ====== ====== ==================================================
ss_hot_high                 wake   cml_mux4   0.318  0.266  xmux4e.xsecond.xselect.xa_n
ss_hot_high                 data   cml_mux4   0.329  0.276  xmux4o.xsecond.xselect.xb_p
ss_hot_high                 wake   cml_mux2   0.311  0.263  xmux2.xo_delay.xa_n
ss_hot_high                 data   cml_mux2   0.321  0.274  xmux2.xe_slave.xb_n
passives_slow_devices_fast  wake   cml_mux4   0.330  0.278  xmux4e.xsecond.xselect.xa_n
passives_slow_devices_fast  data   cml_mux4   0.343  0.281  xmux4o.xfirst_even.xb_master.xa_p
passives_slow_devices_fast  wake   cml_mux2   0.325  0.273  xmux2.xselect.xa_n
passives_slow_devices_fast  data   cml_mux2   0.330  0.279  xmux2.xe_slave.xb_p
=========================== ====== ========== ====== ====== ==================================================

At passives_slow_devices_fast the devices named in signoff/pending read 0.281 V (second-stage selector),
0.281 V (first-stage master input pair) and 0.277 V (cml_mux2 selector). At ss_hot_high they read 0.276,
0.263 and 0.267 V. In the other blocks no largest value rose by more than 4 mV. The driver's largest Vcb
fell by 41 to 53 mV and its largest Vce by 14 to 21 mV, because its input pairs now see the smaller
swing, and the duty detector's Vbc in wake fell from 0.437 to 0.432 V and from 0.390 to 0.380 V. In data
the pads swing 481/-479 mV at passives_slow_devices_fast, as before, and 457/-456 mV at ss_hot_high
against 458/-457 mV.

Block testbenches, before and after (32 bits checked a run, swing single-ended, times in ps):

=========================== ======== ====== ============= ============= =========== =========== ==========
Point                       Block    Errors Swing, mV     Rise/fall     Delay       First stage Icc, mA
=========================== ======== ====== ============= ============= =========== =========== ==========
tt                          cml_mux4 0, 0   268.5, 224.4  35.4/34.0,    29.1, 26.9  41.6, 39.6  4.69, 4.69
                                                          31.4/30.0
ss                          cml_mux4 0, 0   285.1, 237.2  44.3/41.9,    35.5, 32.7  52.5, 49.8  4.63, 4.64
                                                          39.5/37.1
ff                          cml_mux4 0, 0   252.3, 211.6  29.4/28.4,    24.1, 22.2  33.3, 31.9  4.81, 4.81
                                                          26.4/25.4
passives_fast_devices_slow  cml_mux4 0, 0   241.2, 200.3  37.9/35.9,    33.0, 30.8  49.1, 47.0  4.64, 4.64
                                                          34.5/32.6
passives_slow_devices_fast  cml_mux4 0, 0   297.8, 248.8  35.4/34.1,    26.6, 24.2  36.3, 34.4  4.80, 4.80
                                                          31.0/29.8
ss_hot_high                 cml_mux4 0, 0   294.7, 245.3  44.3/41.7,    34.9, 32.1  51.3, 48.7  4.80, 4.80
                                                          39.5/37.1
tt                          cml_mux2 0, 0   256.9, 215.1  31.7/30.6,    22.1, 20.7              4.37, 4.37
                                                          30.0/28.7
ss                          cml_mux2 0, 0   259.4, 215.0  37.7/36.0,    26.8, 25.2              4.35, 4.35
                                                          35.5/33.6
ff                          cml_mux2 0, 0   246.9, 207.4  27.2/26.4,    18.2, 17.1              4.47, 4.47
                                                          25.9/25.0
passives_fast_devices_slow  cml_mux2 0, 0   218.6, 179.0  34.7/33.0,    25.4, 24.1              4.35, 4.35
                                                          33.0/31.2
passives_slow_devices_fast  cml_mux2 0, 0   290.6, 243.8  29.8/29.1,    19.7, 18.3              4.46, 4.46
                                                          28.4/27.4
ss_hot_high                 cml_mux2 0, 0   266.5, 221.0  38.5/36.7,    26.7, 25.0              4.51, 4.51
                                                          36.0/33.7
=========================== ======== ====== ============= ============= =========== =========== ==========

Every swing falls by 16 to 18%, and every edge and delay gets 1 to 5 ps shorter. The smallest swing
is cml_mux2's 179 mV at passives_fast_devices_slow, under the 195 mV that doc/crossed_corners.rst fed
the driver with. Behind the changed cml_mux2 at that point the driver gives 766.2 mVppd, 0.359/0.357 UI
and 98.74% steering, against 768.0 mVppd, 0.345/0.343 UI and 99.03% behind the unchanged one.

The three other normal-state points were run afterwards on the working tree, which holds the same
devices (``signoff sim build/stress/stress.toml stress`` with ``--corner ff_hot_high``, ``--corner ss
--at temp=-20`` and ``--corner ff``, each with ``-j 1``, 4.2, 5.4 and 6.3 CPU minutes). The largest
Vbc of each block, before and after:

=============== ================= =================
Point           cml_mux4, V       cml_mux2, V
=============== ================= =================
ss, -20 C       0.296, 0.249      0.283, 0.245
ff, -20 C       0.289, 0.243      0.275, 0.238
ff_hot_high     0.294, 0.247      0.284, 0.243
=============== ================= =================

At these points no other block's largest value rose by more than 1 mV, except the driver's largest
Vce in wake at ss, -20 C (``xdriver.xleg0_xqa``, 1.871 to 1.885 V), a leg pair whose base is driven
from under 100 ohm.

The wake bench on the working tree (``signoff sim signoff/lane.toml wake --corner ss -j 1``, 8.7 CPU
minutes) gives a settling time of 21.54 ns at ss, 105 C and 21.52 ns at ss, -20 C, and 3.558 and 3.494
mW in idle, against 21.5 ns and 3.56 and 3.49 mW in the README.

The duty bench on the working tree (``signoff sim signoff/lane.toml duty --corner ss -j 1``, 5.7 CPU
minutes) passes at ss, -20 C with code 43 from the model and -0.545 ps (halves -0.491 and -0.599 ps, raw
24.362 ps), against code 45 and -0.69 ps in the README. At ss, 105 C the model gives code 36 (37 in the
README), and the bench fails, because the pseudo-transient operating point of the corrected run stops on
too small a time step at xclockbuf.xqfp at every step of the bench's ladder, down to 0.1 ns. The same
deck with the committed cml_mux2 in place of the new one converges at 0.1 ns (1.1 CPU minutes), and
attempt 3's cml_mux2 fails there too. Run by hand with ngspice at a 0.05 ns step
(``build/exp/duty36_a2/full.sp``, 1.5 CPU minutes), the deck with the new cml_mux2 converges and reads
-0.052 ps at code 36 (halves -0.058 and -0.050 ps, taken with the bench's own halves function).

Outcome
-------

Mends the item at all five normal-state points, with about 19 mV left at the worst device, and the
block testbenches pass with shorter delays and 16 to 18% less swing at the same current. Not taken:
with it the duty bench's corrected run at ss, 105 C (code 36 from the model) finds no operating
point at any step of its pseudo-transient ladder, down to 0.1 ns, and converges only at a 0.05 ns
step run by hand. The lane bench was not run with the change.
