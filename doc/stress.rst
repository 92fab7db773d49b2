Device stress
=============

The lane puts sg13_lv CMOS on vdd (1.2 V) and npn13G2 CML on vcc (2.5 V) side by side, so a node that
follows vcc can reach an sg13_lv device, and a CML pair can saturate when its swing grows. The
architecture rates both kinds in every state: in operation, in idle, with iref missing and with vcc up
before vdd.

============ =================================================================================
Device       Rating
============ =================================================================================
sg13_lv      at most 1.32 V between any two of its terminals (d, g, s, b)
npn13G2      Vbc at most 0.3 V, Vcb under 3.0 V, and Vce above 1.4 V only where the base is
             driven from 500 ohm or less
============ =================================================================================

The stress bench simulates the lane's gated part through idle, wake and data and reports, for every
rated device, the largest of these voltages with the terminals and the time that set it.

The bench
---------

``benches/stress.py`` builds its deck from the wake bench (``benches/wake.py`` and
``benches/lanedeck.py``), so it holds the same circuit: bias, the eight level shifters, both
cml_mux4, cml_mux2, clock_buffer with the trained duty code, the driver with the stored 10 Gb/s code,
the duty detector on the pads, and the pads and channel with the receiver load. The driver is its
extraction, as in the lane configuration, and every other block is its schematic. tail_en, clk_en
and the eight lanes come from bench sources through the kit inverters that the logic front has on
them.

cmos_mux4, its clock gate and the logic are left out, as in the wake bench. They are CMOS on vdd
alone, with no node that vcc can reach, so they are not part of this check. The kit inverters that
stand in for the logic front are rated with everything else.

One run covers idle and operation. The deck takes its operating point in idle, holds idle for one
more word clock with every clock running, and then releases the lane as lane_ctrl does. Each lane
carries the wake bench's clock pattern for eight lane bits, which leaves every level shifter at one
level, and then PRBS7 (lane k carries bits k, k + 8, and so on), so every block sees data edges both
ways. The run is split by time:

========== ================= ================================================================
Window     Time, ns          The lane
========== ================= ================================================================
idle       0 to 6.64         operating point in idle, then one word clock in idle
wake       6.64 to 19.62     tail_en and clk_en up at 6.64 ns, lanes still at 0
data       19.62 to 48       clock pattern from 19.62 ns, PRBS7 at the lanes from 26.02 ns
========== ================= ================================================================

Two more states run at tt:

* ``--state iref_missing`` sets the reference source to 0 and removes its 1 Mohm, so the iref pin is
  open. The operating point is idle, and the lane is released at 6.64 ns as above (windows idle and
  released, to 22 ns). The release stands for the preset path of lane_ctrl, which enables the tails
  without waiting for bias_ok, and for iref failing while the lane runs.
* ``--state vcc_first`` holds vdd and vdd_logic at 0 through the operating point with vcc up, and
  ramps them from 2 to 12 ns (windows vdd_off, vdd_ramp and vdd_up, to 20 ns). Every bench source
  that stood at vdd follows vdd_logic, the lane stays in idle, the CML clocks on vcc keep running,
  and the iref source stays at 100 uA, as in the bias bench.

Measurement
-----------

``tools/stress.py`` flattens the deck and the cell netlist (not the kit header) into a list of
sg13_lv_nmos, sg13_lv_pmos and npn13G2 instances, named as ngspice names them (``xdriver.x28``,
``xmux4e.xsecond.xselect.xa_n``). The bench saves every node that one of them touches, about 610,
into a binary raw file and reads it chunk by chunk. For an sg13_lv device it takes the largest of
the six terminal pairs in either order. For an npn13G2 it takes Vbc, Vce and Vcb, each signed. Every
time point that the simulator took is used, with no interpolation, at 10 ps at most apart.

The bench prints ``WINDOW_lv_max_v``, ``WINDOW_vbc_max_v``, ``WINDOW_vce_max_v`` and
``WINDOW_vcb_max_v`` with a count of devices over each rating, and a log line that names the device,
the terminals, the nodes and the time. Every device over a rating is listed in the log. Vce above 1.4
V is listed but not counted as a failure, because the base drive must be judged by hand. In its
folder, ``stress.json`` holds the largest values overall and for each cell, and
``stress_devices.txt`` holds every device's largest value in each window. The bench exits non-zero
when a simulation fails, when the deck holds no device of either kind, or when a node is missing from
the raw file. A transient that stops on too small a time step is run once more at 5 ps.

``make stress`` runs ``tools/stress.sh``, which writes ``build/stress/stress.toml`` (the lane
configuration with three crossings and the benches stress, stress_iref and stress_vcc_first) and
runs the seven points below, three at a time, each into ``build/stress/POINT``. It then writes
``build/stress/table.rst`` and ``build/stress/cells.rst``.
``python3 tools/stress_record.py build/stress --commit HASH`` turns the run into ``doc/runs/stress.csv``
for the datasheet. Its header names the run by ``make stress`` and the commit alone, so that no folder
of the machine that ran it reaches the documents.

=========================== ======== ==== ============= ============= ====== ===== ========
Point                       MOS      HBT  rppd, MIM     vdd, V        vcc, V Temp  State
=========================== ======== ==== ============= ============= ====== ===== ========
ss, -20 C                   ss       wcs  wcs           1.14          2.375  -20   normal
ff                          ff       bcs  bcs           1.26          2.625  -20   normal
tt                          tt       typ  typ           1.20          2.5    27    iref_missing, vcc_first
ss_hot_high                 ss       wcs  wcs           1.26          2.625  105   normal
ff_hot_high                 ff       bcs  bcs           1.26          2.625  105   normal
passives_slow_devices_fast  ff       bcs  wcs           1.26          2.625  -20   normal
=========================== ======== ==== ============= ============= ====== ===== ========

ff_hot_high is not one of the crossings of ``doc/crossed_corners.rst``. It is the point of that
document's last driver row (ff devices, 105 C, high rails).

Results
-------

From ``make stress`` on the circuits of commit 4425bf4: the duty detector's rating mend, the CML
serialiser's shorter loads and clk_en through sg13g2_inv_4 (the run was made on the working tree that
commit then took, so every file that the bench reads is the commit's). Every block is its schematic
except the driver, which is its extraction (``build/layout/driver_extracted.spice``). The seven runs
took 63.8 CPU minutes in all (signoff and ngspice), three at a time beside two lane runs and other
benches, so the load on the machine moves the cost by up to a factor of two (34.6 CPU minutes for
the earlier circuits on a quieter machine). "ss, -20 C" is the slow corner at its cold end (``--at
temp=-20``). No value is over a hard rating. ``doc/runs/stress.csv`` holds the same run for the
datasheet.

The largest sg13_lv voltage of each window:

============ ================================= ======== ========== ====================== ========= ========
State        Point                             Window   sg13_lv, V Device                 Terminals Time, ns
============ ================================= ======== ========== ====================== ========= ========
normal       ss, -20 C                         idle     1.210      xdetector.xout.xn1     d-s       1.39
normal       ss, -20 C                         wake     1.208      xdetector.xbuf_clk.xn0 d-s       12.86
normal       ss, -20 C                         data     1.213      xshift1.xsplit_n       d-s       37.36
normal       ff, -20 C                         idle     1.311      xdetector.xout.xn1     d-s       0.57
normal       ff, -20 C                         wake     1.305      xdetector.xkeep_qp     s-d       9.88
normal       ff, -20 C                         data     1.319      xshift7.xdrive_dn_n    d-s       42.15
iref_missing tt, 27 C                          idle     1.240      xdetector.xkeep_qp     s-g       3.56
iref_missing tt, 27 C                          released 1.251      xshift6.xdrive_dn_n    d-s       19.79
vcc_first    tt, 27 C                          vdd_off  1.028      xdetector.xsa.xinb     g-b       1.99
vcc_first    tt, 27 C                          vdd_ramp 1.199      xinv_tail_en.xn0       g-s       11.99
vcc_first    tt, 27 C                          vdd_up   1.240      xdetector.xout.xn1     d-s       13.68
normal       ss_hot_high, 105 C                idle     1.299      xdetector.xbuf_clk.xn0 d-s       6.44
normal       ss_hot_high, 105 C                wake     1.307      xinv_clk_en.xp0        s-d       6.65
normal       ss_hot_high, 105 C                data     1.313      xshift4.xdrive_dn_n    d-s       47.01
normal       ff_hot_high, 105 C                idle     1.302      xdetector.xkeep_qp     s-d       3.49
normal       ff_hot_high, 105 C                wake     1.310      xdetector.xsa.xinb     g-b       16.53
normal       ff_hot_high, 105 C                data     1.313      xdetector.xsa.xinb     g-b       35.73
normal       passives_slow_devices_fast, -20 C idle     1.308      xdetector.xout.xn1     d-s       0.52
normal       passives_slow_devices_fast, -20 C wake     1.301      xinv_clk_en.xp0        s-d       6.65
normal       passives_slow_devices_fast, -20 C data     1.317      xshift5.xdrive_dn_n    d-s       46.15
============ ================================= ======== ========== ====================== ========= ========

The largest npn13G2 voltages of each window (Vce above 1.4 V is discussed below):

============ ================================= ======== ====== ==================== ====== ================= ====== =================
State        Point                             Window   Vbc, V Device               Vce, V Device            Vcb, V Device
============ ================================= ======== ====== ==================== ====== ================= ====== =================
normal       ss, -20 C                         idle     0.218  xdetector.xin1.xb    1.343  xdriver.xpre0_xqa 0.716  xclockbuf.xq1b
normal       ss, -20 C                         wake     0.256  xdetector.xlast.xb   1.873  xdriver.xleg0_xqa 1.146  xdriver.xleg0_xqa
normal       ss, -20 C                         data     0.258  xdetector.xmid1.xb   1.876  xdriver.xpre3_xqa 1.124  xdriver.xpre0_xqb
normal       ff, -20 C                         idle     0.215  xdetector.xin1.xb    1.333  xdriver.xpre0_xqa 0.742  xclockbuf.xq1b
normal       ff, -20 C                         wake     0.249  xdetector.xlast.xb   1.870  xdriver.xleg0_xqa 1.109  xdriver.xleg0_xqa
normal       ff, -20 C                         data     0.252  xdetector.xmid1.xb   1.845  xdriver.xpre3_xqa 1.103  xdriver.xpre0_xqb
iref_missing tt, 27 C                          idle     0.053  xdetector.xin1.xb    1.223  xdriver.xpre0_xqa 0.723  xclockbuf.xq1b
iref_missing tt, 27 C                          released 0.054  xdetector.xin1.xb    1.420  xclockbuf.xq1b    0.808  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_off  0.053  xdetector.xin1.xb    1.199  xdriver.xleg0_xqa 0.743  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_ramp 0.087  xmux2.xselect.xsel_b 1.217  xdriver.xleg4_xqb 0.695  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_up   0.123  xmux2.xselect.xsel_b 1.239  xdriver.xleg4_xqb 0.659  xclockbuf.xq1b
normal       ss_hot_high, 105 C                idle     0.242  xdetector.xin1.xb    1.039  xdriver.xpre0_xqa 0.671  xclockbuf.xq1b
normal       ss_hot_high, 105 C                wake     0.282  xdetector.xlast.xb   1.723  xdriver.xleg4_xqa 1.060  xdriver.xleg0_xqa
normal       ss_hot_high, 105 C                data     0.282  xdetector.xlast.xb   1.693  xdriver.xpre3_xqa 1.047  xdriver.xpre0_xqb
normal       ff_hot_high, 105 C                idle     0.219  xdetector.xin1.xb    1.041  xdriver.xpre0_xqa 0.740  xclockbuf.xq1b
normal       ff_hot_high, 105 C                wake     0.250  xdetector.xlast.xb   1.670  xdriver.xleg0_xqa 0.996  xdriver.xpre0_xqa
normal       ff_hot_high, 105 C                data     0.252  xdetector.xmid1.xb   1.634  xdriver.xpre3_xqa 1.000  xdriver.xpre0_xqa
normal       passives_slow_devices_fast, -20 C idle     0.251  xdetector.xin1.xb    1.344  xdriver.xpre0_xqa 0.696  xclockbuf.xq1b
normal       passives_slow_devices_fast, -20 C wake     0.296  xdetector.xlast.xb   1.860  xdriver.xleg0_xqa 1.142  xdriver.xpre0_xqa
normal       passives_slow_devices_fast, -20 C data     0.299  xdetector.xmid1.xb   1.855  xdriver.xpre3_xqa 1.145  xdriver.xpre0_xqb
============ ================================= ======== ====== ==================== ====== ================= ====== =================

The largest value in each block (``build/stress/cells.rst``):

============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======
State        Point                             Window   level_shifter lv cml_mux4 vbc cml_mux2 vbc clock_buffer vbc driver lv duty_detector lv duty_detector vbc bias lv
============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======
normal       ss, -20 C                         idle     1.140            0.024        0.025        0.000            1.140     1.210            0.218             1.140
normal       ss, -20 C                         wake     1.146            0.246        0.238        0.239            1.162     1.208            0.256             1.140
normal       ss, -20 C                         data     1.213            0.250        0.246        0.156            1.141     1.208            0.258             1.140
normal       ff, -20 C                         idle     1.260            0.015        0.018        0.000            1.260     1.311            0.215             1.260
normal       ff, -20 C                         wake     1.267            0.239        0.233        0.228            1.267     1.305            0.249             1.260
normal       ff, -20 C                         data     1.319            0.242        0.236        0.123            1.262     1.305            0.252             1.260
iref_missing tt, 27 C                          idle     1.200            0.011        0.014        0.000            1.200     1.240            0.053             1.200
iref_missing tt, 27 C                          released 1.251            0.036        0.023        0.003            1.207     1.240            0.054             1.200
vcc_first    tt, 27 C                          vdd_off  0.176            0.029        0.030        0.000            0.927     1.028            0.053             0.692
vcc_first    tt, 27 C                          vdd_ramp 1.199            0.075        0.087        0.000            1.199     1.199            0.073             1.199
vcc_first    tt, 27 C                          vdd_up   1.200            0.104        0.123        0.000            1.201     1.240            0.094             1.200
normal       ss_hot_high, 105 C                idle     1.260            0.019        0.020        0.000            1.260     1.299            0.242             1.260
normal       ss_hot_high, 105 C                wake     1.268            0.267        0.263        0.195            1.267     1.301            0.282             1.260
normal       ss_hot_high, 105 C                data     1.313            0.276        0.274        0.092            1.261     1.302            0.282             1.260
normal       ff_hot_high, 105 C                idle     1.260            0.001        0.000        0.001            1.260     1.302            0.219             1.260
normal       ff_hot_high, 105 C                wake     1.269            0.240        0.234        0.180            1.266     1.310            0.250             1.260
normal       ff_hot_high, 105 C                data     1.304            0.247        0.243        0.100            1.262     1.313            0.252             1.260
normal       passives_slow_devices_fast, -20 C idle     1.260            0.015        0.018        0.089            1.260     1.308            0.251             1.260
normal       passives_slow_devices_fast, -20 C wake     1.267            0.278        0.272        0.263            1.267     1.300            0.296             1.260
normal       passives_slow_devices_fast, -20 C data     1.317            0.281        0.278        0.155            1.262     1.301            0.299             1.260
============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======

Devices that were over their rating
-----------------------------------

Every device is now within its rating. The known cases of ``doc/crossed_corners.rst`` come first, then what this bench found beyond them, each with its mend.

cml_mux4 and cml_mux2 Vbc
  With the earlier loads, cml_mux4's second-stage selector reached 0.329 V at ss_hot_high and 0.331 V
  at passives_slow_devices_fast, cml_mux2's output selector 0.320 and 0.328 V, and with PRBS7 the
  input pair of cml_mux4's first-stage master latch 0.341 V, because each lane edge lifts the level
  shifter's high side about 60 mV above vcc. The loads are now shorter at the same tails (about
  220 mV a side at tt, ``doc/attempts/stress_cml_vbc-2.rst``), and both blocks stay at 0.281 V at
  most at every point. The duty bench's operating point at ss, 105 C, which the shorter loads first
  broke, now starts from a nodeset of every node (``doc/duty.rst``).

Level shifter overshoot
  The level shifters stay under the rating on this bench: 1.319 V at ff, 1.317 V at
  passives_slow_devices_fast and 1.313 V at ss_hot_high (dn above vdd after a data edge), against
  1.343 V in the block bench. Here the lanes come through a kit inverter (sg13g2_inv_1, as in the wake
  bench), whose edges are slower than the block bench's source. At 5 ps steps an earlier run at
  passives_slow_devices_fast read 2 mV more, so the margin is 1 to 3 mV, and ff has not been run at
  5 ps steps. The 40 fF mend on dp and dn (``doc/crossed_corners.rst``) is not needed by
  this bench, but a faster cmos_mux4 output could bring the overshoot back.

Driver tails in idle
  The driver now has an sg13_hv switch above each leg and pre-driver mirror (commit b0adaf4), so in
  idle and in operation every sg13_lv device of the driver stays at vdd (1.262 V at most) at every
  point. The 1.506 and 1.543 V of ``doc/crossed_corners.rst`` were from the earlier driver.
  The driver's schematic, run on this bench at ss_hot_high with ``--schematic``, gives the same
  1.262 V, so the extraction is not what hides the old figures.

Driver tails with iref missing
  The driver releases its tails only while its reference is there. Before, with iref missing and
  the lane released, the five leg mirrors' drains (``xleg0_s`` to ``xleg4_s``) reached 1.452 V 2.2
  ns after tail_en and stayed over 1.32 V for 3.1 ns. The mirrors carried nothing, tail_hv turned the
  sg13_hv switch fully on, and the charge that the switch's gate coupled into the emitter node had
  no way down, since the leg pair and its followers can only source current. At release the tail
  enable now compares a copy of ib with a small pull-up (``ib_ok``, high from 2 to 5 uA of
  reference) and keeps tail_hv low without it, so the hv switches stay open and the drains stay at
  0. The driver's largest sg13_lv voltage there is 1.207 V, on the
  detector's sense node just after release. The guard on the cascode node and a clamp on the
  drains were tried first (``doc/attempts/stress_driver_iref-1.rst`` and ``-2.rst``).

Duty detector
  The detector was not among the known cases, and it had three. The first stage's Vbc reached 0.331
  to 0.444 V after release, while the grounded filter capacitors held its bases near vcc as the
  driver pulled one pad down. The StrongARM's outputs and x nodes rose to 1.363 to 1.393 V at vdd =
  1.26 V while precharging. The kit NOR2 latch's node between its series PMOS was pumped to 1.41 to
  1.47 V. The filter's capacitors now sit across the pairs, so the first stage's bases follow the
  pads, the precharge is wider with capacitance on the x nodes and outputs, and the latch is a pair
  of cross-coupled inverters (``doc/attempts/stress_detector-2.rst``). The detector now stays at
  1.311 V and 0.299 V of Vbc at most, the latter in its second stage at passives_slow_devices_fast.
  The decision comes later (994 ps after wclk at ss, 105 C), and the logic's constraints, the flow
  and the detector bench's read time were renewed with it (``doc/logic.rst``).

Clock buffer after release
  At release the tail mirrors' drains jump from 0 V and kick the clock buffer's ib up through their
  gate capacitance, by 40 to 55 mV for about 3 ns, so every tail ran about 30% high and the first
  stage's collector fell under its base (0.373 V of Vbc at ss_hot_high, 0.380 V at ff_hot_high and
  0.370 V at passives_slow_devices_fast). A 5.4 pF cap_cmim on ib now holds the kick to about 15 mV,
  and the common-mode resistor (xrcm) is 145 ohm instead of 260, so the first stage stays at 0.262 V
  at most. The first try, the resistor alone, left the second stage at 0.303 V in wake
  (``doc/attempts/stress_clock_buffer-1.rst`` and ``-2.rst``).

Inverter on clk_en
  At ss_hot_high the kit inverter on clk_en (``xinv_clk_en``) saw 1.329 V for 9 ps at release, as
  clk_en went about 70 mV under ground. clk_en reaches only the clock gate, and sg13g2_inv_16 was far
  larger than its 20 fF of wire and two latch inputs need. The logic front and this bench now drive
  it through sg13g2_inv_4, and it stays at 1.307 V.

vcc up before vdd
  With vdd at 0 every sg13_lv device stays under 1.03 V, and during the ramp and after it under 1.32 V.
  Every npn13G2 stays under 0.13 V of Vbc.

Vce above 1.4 V
---------------

No device exceeds 1.4 V of Vce in idle. In wake and data, four groups do:

====================================== ================ ==================================================
Devices                                Largest Vce, V   Base drive
====================================== ================ ==================================================
driver leg pairs (xleg*_xqa, xqb)      1.877            the leg's emitter followers at 0.6 mA, under 100
                                                        ohm
driver pre-driver pairs (xpre*_xqa,    1.890            the input followers at 0.6 mA, under 100 ohm.
xqb)                                                    A pre-driver with en = 0 has its collectors on
                                                        the 50 kohm bleeds, near vcc
clock buffer first stage (xq1a, xq1b)  1.773 in wake,   its input followers, about 100 ohm
                                       1.663 in data
clock buffer second stage (xq2a,       1.576 in wake,   the first stage's load: 300 ohm of rppd to the
xq2b)                                  1.459 in data    common node and 487 ohm at most (wcs, 105 C) to
                                                        vcc
====================================== ================ ==================================================

Every group meets the rule. Breakdown under a held Vce is set by the resistance that carries the
base's reverse current away, which for the clock buffer's second stage is the single-ended path to
vcc. It was 560 to 612 ohm before the common-mode resistor went from 260 to 145 ohm. With iref
missing, the clock buffer's first stage reaches 1.420 V for a short time after release, with its
input followers and its tail both off. Vcb stays under 1.2 V everywhere.

Limits of the bench
-------------------

* The idle window is one word clock long. The operating point itself is settled (a 400 ns
  pseudo-transient), and the word clock after it gives the detector and the CML clocks one full
  period of wclk.
* The iref-missing run ends 15 ns after release, and the vcc-first run ramps vdd in 10 ns.
* A peak is found only as far as the time steps resolve it. The largest step is 10 ps. The run at
  passives_slow_devices_fast repeated at 5 ps (10.8 CPU minutes) moved every largest value by 4 mV at
  most, the level shifter from 1.317 to 1.319 V and the latch from 1.467 to 1.471 V.
* Vbe in reverse is not rated here.
