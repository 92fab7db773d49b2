stress_driver_iref, attempt 3
=============================

What was tried
--------------

A tail gate from the driver's own reference. bias_ok is not a port of the driver, so the tail
enable (``driver_enable``) now detects ib itself and holds tail_hv low while the reference is
missing. The hv switches of the legs and pre-drivers then stay open, and the mirror drains stay at
the idle level. New devices in ``driver_enable``, which gains the ports ``ib`` and ``vdd``:

========== ================================ ===================================================
Device     Size                             Role
========== ================================ ===================================================
xcopy      sg13_lv_nmos 2.5u/0.5u           copy of ib (as xref, 100 uA), drain sense
xcopyen    sg13_lv_nmos 1u/0.13u            under xcopy, gate tail_en
xpull      sg13_lv_pmos 0.5u/4u, gate gnd   pull-up of sense, 2.8 to 5.9 uA over corners
xokp, xokn sg13_lv 1u/0.13u and 0.5u/0.13u  inverter, sense to ib_ok
xheld      sg13_lv_nmos 20u/0.13u ng=4      under xdown, gate ib_ok, drain held
========== ================================ ===================================================

xdown's source moved from gnd to held. In idle the copy is off, sense sits at vdd and ib_ok at 0,
so the detector draws nothing. At release tail_en turns on the copy and xdown together, and
xdown's pull-down waits for ib_ok.

``layout/driver.py`` draws the detector as an sg13_lv row over the enable's lines, with its own
vdd and gnd rails and an ib line tied to the spines, a Metal4 strap that takes held down to a new
rail under the enable's pull-down, and xcopyen's gate dropped to the enable's tail_en line.

The circuit went through four versions, each measured:

1. First detector, schematic only: xcopy 0.5u/0.5u straight to gnd, xpull 0.15u/10u, xheld
   10u/0.13u ng=2.
2. Drawn: xcopy 1u/0.5u to gnd and xpull 0.5u/4u, because the layout script's MOS cell puts vias on
   every drain stripe and can't draw a 0.15 um finger. xheld's drop delayed the legs' release at ff
   by 75 ps (leg drain crossing 0.3 V).
3. xheld 20u ng=4, which leaves 39 ps. The wake bench at ss then failed its idle check: the driver
   drew 2.79 uA (105 C) and 3.67 uA (-20 C) from vdd in idle, against 1.00 uA (1% of its running
   vdd current), all of it the always-on pull-up against the copy.
4. Final: the copy switched by tail_en (xcopyen) and widened to 2.5u, so that it pulls sense down
   quickly at release.

Runs
----

From commit e22f561 with ``circuits/driver.sp`` and ``layout/driver.py`` changed, with ``make
extraction`` after each layout change and every ``signoff sim`` run with ``-j 1`` and ``--out
build/exp/RUN``. The figures of the unchanged driver come from the same commands in a worktree of
e22f561 (``build/exp/base``, with its own extraction), except the iref, vcc-first and driver.toml
figures, which are those of the last ``make stress`` and ``signoff run`` of that commit.

The first ff run of the mend stopped on too small a time step at 10 ps (at 34.8 ns, in a leg pair)
and ran again at 5 ps. 5 ps figures are compared only with 5 ps figures, so the later ff runs use
``build/exp/stress5.toml``, which is ``build/stress/stress.toml`` with ``--max-step-ps 5`` on the
stress bench.

============================================================================ ============= ======= =========
Command                                                                      Point         Version CPU min
============================================================================ ============= ======= =========
``signoff sim build/stress/stress.toml stress_iref --corner tt --schematic`` tt, iref      1       1.91
``signoff sim build/stress/stress.toml stress_iref --corner tt``             tt, iref      2       1.78
``signoff run signoff/driver.toml``                                          tt, ss, ff    2       2.36
``DRIVER_RATE=10G signoff sim signoff/lane.toml driver --corner tt``         tt            2       0.85
``DRIVER_RATE=5G signoff sim signoff/lane.toml driver --corner tt``          tt            2       1.62
``signoff sim build/stress/stress.toml stress --corner ff``                  ff, -20 C     2       14.02
``signoff run signoff/driver.toml``                                          tt, ss, ff    3       2.15
``signoff sim build/stress/stress.toml stress_iref --corner tt``             tt, iref      3       2.12
``signoff sim build/exp/stress5.toml stress --corner ff``                    ff, -20 C     3       7.77
``DRIVER_RATE=10G signoff sim signoff/lane.toml driver --corner tt``         tt            3       1.12
``DRIVER_RATE=5G signoff sim signoff/lane.toml driver --corner tt``          tt            3       1.71
``signoff sim build/stress/stress.toml stress_vcc_first --corner tt``        tt, vcc first 3       1.60
``signoff sim signoff/lane.toml wake --corner ss``                           ss, both      3       not kept
``signoff sim build/stress/stress.toml stress_iref --corner tt``             tt, iref      4       1.89
``signoff sim signoff/lane.toml wake --corner ss``                           ss, both      4       8.91
``signoff run signoff/driver.toml`` (48 s of wall time)                      tt, ss, ff    4       2.01
``signoff sim build/exp/stress5.toml stress --corner ff``                    ff, -20 C     4       8.97
``DRIVER_RATE=10G signoff sim signoff/lane.toml driver --corner tt``         tt            4       1.31
``DRIVER_RATE=5G signoff sim signoff/lane.toml driver --corner tt``          tt            4       1.63
``signoff sim build/exp/stress5.toml stress --corner ff``                    ff, -20 C     as is   8.68
``DRIVER_RATE=10G signoff sim signoff/lane.toml driver --corner tt``         tt            as is   1.11
``DRIVER_RATE=5G signoff sim signoff/lane.toml driver --corner tt``          tt            as is   1.88
============================================================================ ============= ======= =========

``DRIVER_RATE=10G`` is what ``make driver`` sets, and a run with one rate exits 1 because the other
rate's rows are not measured, for the unchanged driver as well. The time file of the version 3
wake run was not written, so its CPU time is not known.

Figures
-------

Every figure below is from the extracted driver unless it says otherwise, and from version 4 unless
a column names another.

iref missing, tt, window released (rating 1.32 V on sg13_lv):

====================================== ========================== ==========================
Figure                                  As is (make stress)        Tail gate
====================================== ========================== ==========================
Largest sg13_lv voltage in the driver   1.452 V (xleg*_s, 5 over)  1.2073 V (sense, 6.85 ns)
Largest sg13_lv voltage in the deck     1.452 V                    1.311 V (duty detector)
Leg mirror drains at 8.83, 12, 22 ns    1.452, 1.303, 1.128 V      0.002 V
====================================== ========================== ==========================

Versions 1 to 3 gave 1.2007, 1.2006 and 1.2005 V in the driver (the first on the schematic), with
the leg drains at 0.002 V.

Wake bench at ss, version 3 and version 4:

========================================= ========================= =========================
Figure                                    Version 3                 Version 4
========================================= ========================= =========================
driver vdd in idle, 105 / -20 C           2.79 / 3.67 uA, FAIL      0.0010 / 0.0002 uA
settle_ns, 105 / -20 C                    not measured              21.5363 / 21.5255 ns
idle_power_mw, 105 / -20 C                not measured              3.5579 / 3.4936 mW
========================================= ========================= =========================

The README gives 21.5 ns at both ss points and 3.56 and 3.49 mW for the unchanged driver.

The drawn driver's configuration and the driver bench at tt:

==================================== ===================== =====================
Figure                               As is                 Tail gate
==================================== ===================== =====================
driver.toml verdict                  SIGNOFF PASS          SIGNOFF PASS
driver.toml rise 10G, tt / ss / ff   0.2834 / 0.3713 /     0.2835 / 0.3712 /
                                     0.2284 UI             0.2285 UI
driver.toml swing 10G, tt / ss / ff  835.4 / 845.7 / 825.7 835.4 / 845.6 / 825.7
                                     mVppd                 mVppd
Driver bench 10G rise / fall         0.2832 / 0.2844 UI    0.2833 / 0.2852 UI
Driver bench 10G swing               831.2 mVppd           831.1 mVppd
Driver bench 5G rise / fall          0.2903 / 0.2885 UI    0.2902 / 0.2893 UI
Driver bench 5G swing                815.4 mVppd           815.4 mVppd
Least leg steering, 10G / 5G         99.66 / 99.86%        99.66 / 99.86%
vdd current, 10G                     0.238 mA              0.242 mA
==================================== ===================== =====================

Normal stress at ff, -20 C, every run at 5 ps steps (largest value in each window):

=============================== ========================= ========================= =========================
Figure                          As is                     Version 3                 Version 4
=============================== ========================= ========================= =========================
sg13_lv, idle / wake / data     1.384 / 1.4681 / 1.4682 V 1.3838 / 1.4682 / 1.4682  1.3838 / 1.4682 / 1.4682
driver sg13_lv, idle/wake/data  1.260 / 1.263 / 1.262 V   1.260 / 1.262 / 1.262     1.260 / 1.267 / 1.262
Vbc, idle / wake / data         0.2152 / 0.3666 / 0.2914  0.2153 / 0.3682 / 0.2914  0.2153 / 0.3765 / 0.2914
duty detector Vbc, data         0.264                     0.265                     0.269
Vce, idle / wake / data         1.3306 / 1.8725 / 1.8566  1.3341 / 1.8730 / 1.8578  1.3342 / 1.8717 / 1.8578
sg13_lv over 1.32 V, idle       7                         9                         9
Leg drain at 0.3 V              7778.8 ps                 7818.2 ps                 8012.1 ps
=============================== ========================= ========================= =========================

In version 4 the driver's 1.267 V is the detector's sense node, which tail_en lifts through
xcopyen at release (6.86 ns). The wake Vbc is the duty detector's first stage (``xin1`` to
``xin16``), already over 0.3 V as is. The two more devices over 1.32 V in idle are the duty
detector's ``xlatch_q.xp1`` and ``xlatch_qb.xp1`` (1.3240 V against 1.2921 V), at 0.42 ns, where the
StrongARM takes its first decision on equal pads in idle and resolves a little differently.

A DC run of the version 4 detector alone (kit lv models, 100 uA into a copy of xref, tail_en high,
outside signoff) gives ib_ok at vdd with the reference and under 31 uV without it at tt, ss and ff at
105 and -20 C, and ib_ok rises at 2.2 to 4.5 uA of reference. In iref_missing the detector's own
devices stay at vdd, and in the version 3 vcc-first run the driver's largest sg13_lv voltage was
0.928, 1.199 and 1.201 V in the three windows (0.927, 1.199 and 1.201 V as is).


Outcome
-------

Version 4 is taken. It went in after ``signoff sim`` runs of the lane bench at tt, ss, ss at -20 C
and ff and of the duty and wake benches at ss with this change and the clock buffer's reference
capacitor (``stress_clock_buffer-2``) together: 0 bit errors at every point, eyes of 279.8, 216.8,
248.3 and 312.3 mV, the duty bench's corrected figure +0.30 and -0.79 ps, and the wake settling at
21.5 ns. ``make stress`` on both then gave the tables of ``doc/stress.rst``. With iref missing it
holds the driver at 1.2073 V, 113 mV under the rating. Its configuration passes (DRC, LVS, its rise
within 0.0001 UI), the driver bench at tt moves by at most 0.0008 UI, and the wake bench at ss still
settles at 21.5 ns with the driver's idle vdd current at 1 nA. The normal stress point at ff does
not come out unchanged. The legs start 233 ps later after tail_en, the driver's largest sg13_lv
voltage in wake rises from 1.263 to 1.267 V (still under 1.32 V), the duty detector's first stage
rises from 0.3666 to 0.3765 V of Vbc in wake, and two more duty detector devices cross 1.32 V in
idle. The largest sg13_lv value of every window is unchanged. Version 3 moved the same figures less
(39 ps, 0.3682 V) but failed the wake bench's idle check. A faster sense node (a smaller pull-up
node, or the copy left on and the pull-up made weaker) might take back most of the 233 ps. That was
not tried.
