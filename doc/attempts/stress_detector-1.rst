stress_detector, attempt 1
==========================

What was tried
--------------

Three changes to the duty detector, one for each of its cases in ``doc/stress.rst``:

* Filter. The four grounded capacitors (xc1p, xc1n, 25.8 by 25.8 um, and xc2p, xc2n, 14.1 by 14.1
  um) were replaced by one capacitor across each section, xc1 (f1p to f1n, 18.2 by 18.2 um, 0.5 pF)
  and xc2 (f2p to f2n, 10 by 10 um, 150 fF). The differential poles stay where they were, but the
  common mode now follows the pads, so after release the first stage's bases drop with the pads
  instead of staying near vcc while the stage steers.
* StrongARM. The output precharge PMOS (xpre_oa, xpre_ob) went from 1 um to 8 um, and a cap_cmim
  of 2.6 by 2.6 um (about 10 fF) was added on each x node (xcxa, xcxb) and output (xcoa, xcob).
  The high output is lifted by the other output rising under the cross-coupled gates at the start
  of precharge, and the clock's rising edge lifts the x nodes.
* Latch. The two kit NOR2 (xlatch_q, xlatch_qb) were replaced by cross-coupled inverters (PMOS 0.5
  um, NMOS 0.5 um, all 0.13 um long) that reset and set pull down through 1 um NMOS (xreset_pull on
  q, xset_pull on qb), with about 10 fF (2.6 by 2.6 um) on q and qb. Swapping the NOR2 inputs was
  tried first on the replay deck below and still left the series node at 1.47 V, because it is
  kicked by whichever gate turns the upper PMOS off.

The sizes came from a replay deck (``build/exp/quick/run.py``): the detector alone, with its pads
and wclk played back from the last ``make stress`` run at passives_slow_devices_fast and ff, and
rated with ``tools/stress.py``. It gives the main run's figures within 10 mV.

Run
---

Commit e22f561, with a private copy of the detector at ``build/exp/a1/duty_detector.sp`` named by a
``[[cell]]`` schematic entry in ``build/exp/a1/stress.toml`` (``tools/stress.sh config`` output) and
``build/exp/a1/lane.toml``. No product file was changed. Every block except the extracted driver is
its schematic.

=============================================================================================== =========
Command                                                                                         CPU, min
=============================================================================================== =========
``signoff sim build/exp/a1/stress.toml stress --corner passives_slow_devices_fast``              6.3
``signoff sim build/exp/a1/stress.toml stress --corner ff``                                      6.9
``signoff sim build/exp/a1/stress.toml stress --corner ss_hot_high``                             5.0
``signoff sim build/exp/a1/lane.toml detector --corner tt``                                      2.2
``signoff sim build/exp/a1/lane.toml detector --corner ss``                                      3.8
``signoff sim signoff/lane.toml detector --corner tt`` (unchanged detector, for comparison)       2.0
=============================================================================================== =========

The replay decks behind the sizes of attempts 1 and 2 took about 10 CPU minutes together, at
passives_slow_devices_fast and ff, 20 to 35 CPU seconds each.

Figures
-------

The detector's largest values on the stress bench (rating 1.32 V for sg13_lv, 0.3 V of Vbc):

================================= ====== ========== =========== ========== ===========
Point                             Window lv, V      lv before   Vbc, V     Vbc before
================================= ====== ========== =========== ========== ===========
passives_slow_devices_fast, -20 C idle   1.300      1.386       0.251      0.251
passives_slow_devices_fast, -20 C wake   1.296      1.467       0.296      0.437
passives_slow_devices_fast, -20 C data   1.297      1.467       0.299      0.348
ff, -20 C                         idle   1.299      1.383       0.215      0.215
ff, -20 C                         wake   1.298      1.464       0.249      0.367
ff, -20 C                         data   1.298      1.466       0.252      0.264
ss_hot_high, 105 C                idle   1.299      1.373       0.242      0.242
ss_hot_high, 105 C                wake   1.301      1.441       0.282      0.390
ss_hot_high, 105 C                data   1.302      1.447       0.282      0.350
================================= ====== ========== =========== ========== ===========

The first stage now reaches 0.251 V at most. The 0.299 V at passives_slow_devices_fast is the
second stage (xmid1 to xmid4, base o1n, collector o2p), which read 0.297 V before.

The detector bench at tt met its row, 1.0543 ps at most over 20 samples (the unchanged detector gave
1.2857 ps on the same command). At ss (105 C, vdd 1.14 V) 10 of the 20 samples found no trip point.
A single decision at 10 mV on sample 1's deck showed why. The 8 um precharge gates delay the
clock out of xbuf_clk (sg13g2_buf_1) by about 120 ps, and the 0.5 um PMOS then lifts q slowly, so
up crossed half of vdd at 1.41 ns, after the bench reads it at 1.35 ns.

Outcome
-------

Not taken. Every rating is met at the three points, but the detector no longer decides in time at
ss. Attempt 2 keeps these changes and speeds up the latch.
