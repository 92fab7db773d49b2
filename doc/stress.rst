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

From ``make stress`` on commit 66a5acf with the clock buffer's reference capacitor and common-mode
resistor and the driver's reference detector of the following commit in the working tree (the
circuits that this bench reads are those of that commit). Every block is its schematic except the
driver, which is its extraction (``build/layout/driver_extracted.spice``). The seven runs took 34.6
CPU minutes in all (signoff and ngspice), three at a time beside the lane bench. Runs of the earlier
circuits gave the same figures in 16.0 to 38.6 CPU minutes, so the load on the machine moves the cost
by more than a factor of two. "ss, -20 C" is the slow corner at its cold end (``--at temp=-20``).
Values over a hard rating are in bold. ``doc/runs/stress.csv`` holds the same run for the datasheet.

The largest sg13_lv voltage of each window:

============ ================================= ======== ========== ======================= ========= ========
State        Point                             Window   sg13_lv, V Device                  Terminals Time, ns
============ ================================= ======== ========== ======================= ========= ========
normal       ss, -20 C                         idle     **1.329**  xdetector.xlatch_q.xp1  b-g       1.02
normal       ss, -20 C                         wake     **1.360**  xdetector.xlatch_q.xp1  s-d       16.42
normal       ss, -20 C                         data     **1.365**  xdetector.xlatch_q.xp1  s-d       35.63
normal       ff, -20 C                         idle     **1.384**  xdetector.xsa.xcross_na d-b       3.51
normal       ff, -20 C                         wake     **1.468**  xdetector.xlatch_q.xp1  s-d       19.55
normal       ff, -20 C                         data     **1.468**  xdetector.xlatch_q.xp1  s-d       45.15
iref_missing tt, 27 C                          idle     1.312      xdetector.xsa.xcross_na g-b       3.60
iref_missing tt, 27 C                          released 1.311      xdetector.xsa.xcross_na d-b       10.00
vcc_first    tt, 27 C                          vdd_off  1.028      xdetector.xsa.xinb      g-b       1.99
vcc_first    tt, 27 C                          vdd_ramp 1.199      xinv_tail_en.xn0        g-s       11.99
vcc_first    tt, 27 C                          vdd_up   1.311      xdetector.xsa.xcross_na d-b       16.41
normal       ss_hot_high, 105 C                idle     **1.373**  xdetector.xsa.xcross_na g-b       3.65
normal       ss_hot_high, 105 C                wake     **1.440**  xdetector.xlatch_q.xp1  s-d       13.36
normal       ss_hot_high, 105 C                data     **1.447**  xdetector.xlatch_q.xp1  s-d       26.12
normal       ff_hot_high, 105 C                idle     **1.363**  xdetector.xinv_set.xn0  g-d       3.55
normal       ff_hot_high, 105 C                wake     **1.410**  xdetector.xlatch_q.xp1  s-d       19.57
normal       ff_hot_high, 105 C                data     **1.410**  xdetector.xlatch_q.xp1  s-d       25.98
normal       passives_slow_devices_fast, -20 C idle     **1.393**  xdetector.xlatch_q.xp1  b-g       0.38
normal       passives_slow_devices_fast, -20 C wake     **1.468**  xdetector.xlatch_q.xp1  s-d       19.54
normal       passives_slow_devices_fast, -20 C data     **1.468**  xdetector.xlatch_q.xp1  s-d       38.74
============ ================================= ======== ========== ======================= ========= ========

The largest npn13G2 voltages of each window (Vce above 1.4 V is discussed below):

============ ================================= ======== ========= ================================= ====== ================= ====== =================
State        Point                             Window   Vbc, V    Device                            Vce, V Device            Vcb, V Device
============ ================================= ======== ========= ================================= ====== ================= ====== =================
normal       ss, -20 C                         idle     0.218     xdetector.xin1.xb                 1.343  xdriver.xpre0_xqb 0.717  xclockbuf.xq1b
normal       ss, -20 C                         wake     **0.377** xdetector.xin1.xb                 1.859  xdriver.xleg0_xqa 1.162  xdriver.xpre0_xqa
normal       ss, -20 C                         data     **0.331** xdetector.xin1.xb                 1.890  xdriver.xpre3_xqa 1.169  xdriver.xpre0_xqb
normal       ff, -20 C                         idle     0.215     xdetector.xin1.xb                 1.334  xdriver.xpre0_xqa 0.742  xclockbuf.xq1b
normal       ff, -20 C                         wake     **0.376** xdetector.xin1.xb                 1.872  xdriver.xleg0_xqa 1.143  xdriver.xpre0_xqa
normal       ff, -20 C                         data     0.291     xmux4e.xfirst_even.xa_master.xa_p 1.857  xdriver.xpre3_xqa 1.146  xdriver.xpre0_xqb
iref_missing tt, 27 C                          idle     0.053     xdetector.xin1.xb                 1.223  xdriver.xpre0_xqa 0.724  xclockbuf.xq1b
iref_missing tt, 27 C                          released 0.054     xdetector.xin1.xa                 1.420  xclockbuf.xq1b    0.808  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_off  0.053     xdetector.xin1.xb                 1.200  xdriver.xleg0_xqa 0.743  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_ramp 0.087     xmux2.xselect.xsel_b              1.218  xdriver.xleg4_xqb 0.695  xclockbuf.xq1b
vcc_first    tt, 27 C                          vdd_up   0.123     xmux2.xselect.xsel_b              1.240  xdriver.xleg4_xqb 0.659  xclockbuf.xq1b
normal       ss_hot_high, 105 C                idle     0.242     xdetector.xin1.xb                 1.039  xdriver.xpre0_xqa 0.671  xclockbuf.xq1b
normal       ss_hot_high, 105 C                wake     **0.396** xdetector.xin1.xb                 1.742  xdriver.xleg4_xqa 1.092  xdriver.xleg0_xqa
normal       ss_hot_high, 105 C                data     **0.356** xdetector.xin1.xb                 1.714  xdriver.xpre3_xqa 1.101  xdriver.xpre0_xqb
normal       ff_hot_high, 105 C                idle     0.219     xdetector.xin1.xb                 1.041  xdriver.xpre0_xqa 0.740  xclockbuf.xq1b
normal       ff_hot_high, 105 C                wake     **0.352** xdetector.xin1.xb                 1.671  xdriver.xleg0_xqa 1.042  xdriver.xpre0_xqa
normal       ff_hot_high, 105 C                data     0.294     xmux4e.xsecond.xselect.xa_n       1.654  xdriver.xpre3_xqa 1.046  xdriver.xpre0_xqa
normal       passives_slow_devices_fast, -20 C idle     0.251     xdetector.xin1.xb                 1.348  xdriver.xpre0_xqa 0.697  xclockbuf.xq1b
normal       passives_slow_devices_fast, -20 C wake     **0.444** xdetector.xin1.xb                 1.877  xdriver.xleg4_xqa 1.192  xdriver.xpre0_xqa
normal       passives_slow_devices_fast, -20 C data     **0.354** xdetector.xin1.xb                 1.871  xdriver.xpre3_xqa 1.196  xdriver.xpre0_xqb
============ ================================= ======== ========= ================================= ====== ================= ====== =================

The largest value in each block (``build/stress/cells.rst``):

============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======
State        Point                             Window   level_shifter lv cml_mux4 vbc cml_mux2 vbc clock_buffer vbc driver lv duty_detector lv duty_detector vbc bias lv
============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======
normal       ss, -20 C                         idle     1.140            0.024        0.025        0.000            1.140     **1.329**        0.218             1.140
normal       ss, -20 C                         wake     1.146            0.292        0.280        0.240            1.162     **1.360**        **0.377**         1.140
normal       ss, -20 C                         data     1.213            0.297        0.284        0.156            1.141     **1.365**        **0.331**         1.140
normal       ff, -20 C                         idle     1.260            0.015        0.018        0.000            1.260     **1.384**        0.215             1.260
normal       ff, -20 C                         wake     1.267            0.283        0.276        0.228            1.267     **1.468**        **0.376**         1.260
normal       ff, -20 C                         data     1.319            0.291        0.279        0.123            1.262     **1.468**        0.269             1.260
iref_missing tt, 27 C                          idle     1.200            0.011        0.014        0.000            1.200     1.312            0.053             1.200
iref_missing tt, 27 C                          released 1.251            0.036        0.023        0.003            1.207     1.311            0.054             1.200
vcc_first    tt, 27 C                          vdd_off  0.176            0.029        0.030        0.000            0.927     1.028            0.053             0.692
vcc_first    tt, 27 C                          vdd_ramp 1.199            0.075        0.087        0.000            1.199     1.199            0.075             1.199
vcc_first    tt, 27 C                          vdd_up   1.200            0.104        0.123        0.000            1.201     1.311            0.097             1.200
normal       ss_hot_high, 105 C                idle     1.260            0.019        0.020        0.000            1.260     **1.373**        0.242             1.260
normal       ss_hot_high, 105 C                wake     1.268            **0.319**    **0.311**    0.195            1.267     **1.440**        **0.396**         1.260
normal       ss_hot_high, 105 C                data     1.313            **0.329**    **0.320**    0.092            1.261     **1.447**        **0.356**         1.260
normal       ff_hot_high, 105 C                idle     1.260            0.001        0.000        0.001            1.260     **1.363**        0.219             1.260
normal       ff_hot_high, 105 C                wake     1.269            0.287        0.277        0.181            1.266     **1.410**        **0.352**         1.260
normal       ff_hot_high, 105 C                data     1.304            0.294        0.284        0.100            1.262     **1.410**        0.270             1.260
normal       passives_slow_devices_fast, -20 C idle     1.260            0.015        0.018        0.087            1.260     **1.393**        0.251             1.260
normal       passives_slow_devices_fast, -20 C wake     1.267            **0.331**    **0.324**    0.262            1.267     **1.468**        **0.444**         1.260
normal       passives_slow_devices_fast, -20 C data     1.317            **0.341**    **0.328**    0.154            1.262     **1.468**        **0.354**         1.260
============ ================================= ======== ================ ============ ============ ================ ========= ================ ================= =======

Devices over their rating
-------------------------

The known cases of ``doc/crossed_corners.rst`` first, then what this bench found beyond them.

cml_mux4 and cml_mux2 Vbc
  At ss_hot_high cml_mux4's second-stage selector (``xsecond.xselect``) reaches 0.329 V in data and
  0.319 V in wake, and cml_mux2's output selector (``xselect``) 0.320 V. At
  passives_slow_devices_fast they reach 0.331 and 0.328 V. With PRBS7 a lane can hold one level for
  several lane bits, and then the input pair of cml_mux4's first-stage master latch reaches 0.341 V,
  because each lane edge lifts the level shifter's high side about 60 mV above vcc. At every other
  point both blocks stay at or under 0.297 V. Three mends were tried on private copies
  (``doc/attempts/stress_cml_vbc-1.rst`` to ``-3.rst``). The 24u reference leaves cml_mux4 at 0.317
  V at passives_slow_devices_fast. Shorter loads, for about 220 mV a side, bring every Vbc to 0.281
  V at most and the block testbenches pass, but the duty bench's corrected run at ss, 105 C then
  finds no operating point at any step of its pseudo-transient, so neither is taken.

Level shifter overshoot
  The level shifters stay under the rating on this bench: 1.317 V at passives_slow_devices_fast,
  1.316 V at ff and 1.313 V at ss_hot_high (dn above vdd after a data edge), against 1.343 V in the
  block bench. Here the lanes come through a kit inverter (sg13g2_inv_1, as in the wake bench), whose
  edges are slower than the block bench's source. At 5 ps steps the same point gives 1.319 V, so the
  margin is 1 to 3 mV. The 40 fF mend on dp and dn (``doc/crossed_corners.rst``) is not needed by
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
  The detector was not among the known cases, and it has three:

  * The first stage's Vbc (``xin1`` to ``xin16``, base f2n, collector o1p) reaches 0.331 to 0.444 V
    after release and stays above 0.3 V for 5 to 13 ns. In idle both pads sit at vcc. After release
    the driver pulls one pad down by its full swing, and the stage steers at once while the filter
    (11 ns pole) still holds its bases near vcc. The detector's block bench starts with its pads at
    their running levels, so it did not see this.
  * The StrongARM's outputs (set_n, reset_n) and its x nodes rise above vdd while precharging, to
    1.363 to 1.393 V at vdd = 1.26 V for up to 230 ps in every wclk period, in idle as well.
  * In the SR latch, the internal node between the two series PMOS of the kit NOR2 (``xlatch_q``)
    is pumped above vdd while both are off, so ``xlatch_q.xp1`` sees 1.41 to 1.47 V from source to
    drain at vdd = 1.26 V, and 1.365 V at ss, -20 C, for up to 3.2 ns at a time.

  Three mends were tried (``doc/attempts/stress_detector-1.rst`` to ``-3.rst``). Capacitors across
  the filter's pairs instead of to ground, so that the first stage's bases follow the pads, a wider
  precharge and a latch of cross-coupled inverters meet every rating at all seven points. The
  decision then comes 994 ps after wclk at ss, 105 C against the 0.75 ns that the logic's
  constraints take from the detector, so it is left until those constraints, the flow and the
  detector bench's read time are renewed with it.

Clock buffer after release
  At release the tail mirrors' drains jump from 0 V and kick the clock buffer's ib up through their
  gate capacitance, by 40 to 55 mV for about 3 ns, so every tail ran about 30% high and the first
  stage's collector fell under its base (0.373 V of Vbc at ss_hot_high, 0.380 V at ff_hot_high and
  0.370 V at passives_slow_devices_fast). A 5.4 pF cap_cmim on ib now holds the kick to about 15 mV,
  and the common-mode resistor (xrcm) is 145 ohm instead of 260, so the first stage stays at 0.262 V
  at most. The first try, the resistor alone, left the second stage at 0.303 V in wake
  (``doc/attempts/stress_clock_buffer-1.rst`` and ``-2.rst``).

Bench inverter on clk_en
  At ss_hot_high the kit inverter on clk_en (``xinv_clk_en``, sg13g2_inv_16) sees 1.329 V for 9 ps
  at release, as clk_en undershoots ground. In this deck clk_en drives only its 20 fF wire load,
  because the clock gate is left out, so the edge is faster than in the lane.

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
