Design notes
============

Each failure met while the lane was designed, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

Simulation budget
-----------------

CI may run on a machine with 2 cores and has 120 minutes, so ``.ci/run`` is held under 150 CPU
minutes in all and 30 minutes of wall time on 8 cores, and prints its total at the end. The table
gives each bench of ``signoff run`` with the points that its rows name (a row with ``at = {temp =
...}`` runs at a point of its own) and the reruns of the planted faults, which repeat their row at
every corner. The CPU minutes are from the clean-clone CI run of 9b80580 on a machine of 8 cores with
nothing else running, which printed 195.1 CPU minutes in all and took 40.5 minutes of wall time. That
is over the budget of 150 and the 30 minutes, and it stays open in ``signoff/pending`` (ci_budget).
Each bench's figure is the CPU time that its runs print (``point_cpu_seconds`` of the lane, the block
runs and the model of the model bench, ``cpu_seconds`` of the others), so signoff's own time is in
the total alone. The faults, detector, drawn driver, unit test, logic, flow and channel rows print no
CPU time of their own, and together with signoff they take the remaining 50.8 CPU minutes.

=================== ============================================ ================== ===========
Bench               Points                                       CPU min a point    CPU min
=================== ============================================ ================== ===========
lane                tt, ss, ss at -20 C, ff                      20.2 to 25.6       88.7
wake                tt, ff (operating points); ss at 105, -20 C  2.3 to 7.8         18.4
model               tt, ss, ff                                   3.6 to 7.0         15.1
duty                ss at 105 and -20 C                          5.4 to 6.5         11.8
driver              tt, ss, ss at -20 C, ff                      2.3 to 3.1         10.3
faults, detector,   model at tt, ss, ff and duty at both ss      (not printed)      50.8 with
flow, drawn driver, points for the faults; 20 samples; one each                     signoff
unit tests, logic,
channel, datasheet
=================== ============================================ ================== ===========

The same machine runs everything about 1.5 times slower than the one of the a0a8bd7 run (118.6 CPU
minutes): the datasheet's model rerun, whose code did not change, took 30.6 CPU s against 20.4, the
driver bench on the same driver, with the reworked detector on its pads, 2.3 to 3.1 CPU minutes
against 1.5 to 1.7. On top of that the model flow costs more. Its skew runs now take the bias block and a
400 ns pseudo-transient through it (118 to 152 CPU s at tt and ss), and at ff the skew run needs five
attempts of the retry ladder before it converges at 0.05 ns (313 CPU s), in each of the three
benches that run the model flow there. The flow runs 14 times in a CI run (lane, duty, model and the
faults' reruns). The lane's transient costs 3.2 to 3.8 CPU s a bit against about 2.4 before, which
we have not traced between the machine and the reworked detector and CML serialiser. ``make lane
RATE=5G`` at tt, run alone after CI in the same clone, took 28.2 CPU minutes against 17.2 for the
recorded run of a0a8bd7.

A lane point is the model's block runs and training (93 to 192 CPU s in the run of a0a8bd7, 214 to
274 CPU s at tt and ss in the run of 9b80580), the pseudo-transient operating point and a transient of
29.85 ns (298 bits, 127 of them compared) at about 25 CPU s a ns (33 to 38 in the run of 9b80580). The point
at ss, 105 C retries its pseudo-transient at finer steps when the 0.5 ns step fails (see "Lane
operating point at ss, -20 C"), and so do the model's skew runs there. The model's block runs are repeated by the lane, duty and model benches at
the same point, 14 times in a CI run at 2 to 4 CPU minutes each. Each skew code now runs from its
own operating point, which costs about 30 CPU s a corner more than the single stepped run, and the
duty bench takes its raw figure from the code-0 skew run in place of a run of its own. Against the
run before, the lane's shorter start (298 bits in place of 338) and that saving took the total from
157.5 to 120.2 CPU minutes.

A wake point at ss is two operating points and a release run of 40 ns at 10 ps steps (about 6 CPU s
a ns), and at tt and ff it is the two operating points alone. The model's block runs take 93 to
192 CPU s a corner against 2 minutes, most of it in the two skew runs and the driver's two codes
(about 30 s). The first lane cost 40 to
49 CPU minutes a point (57 to 68 in a clean-clone run), with a 1 us pseudo-transient, breakpoints at
every bench clock corner and a simulator tolerance cut by the logic's bridges. The notes under Lane
cost below say how each went.

Channel
-------

Slow ladder
  The first ladder, 64 sections with skin and dielectric networks on every section, took 15 CPU s
  for a 30 ns transient. The networks now sit on every other section at twice the size, and the fit
  accounts for it, so 80 sections take 11.5 s with the losses unchanged.

Pulse shape
  With 64 sections the lumped ladder differed from a true line by 7% of the pulse peak, because it
  is dispersive near its cut-off. We went to 80 sections (4.9%).

AC sweep check too strict
  The check that the AC sweep reaches high enough rejected a pulse whose 50 ps ramps carry 7e-5 of
  their energy above 50 GHz. It now weighs that energy by what the channel still passes there.

Logic front
-----------

Lane started with tails and clocks off
  d_cosim holds every output at zero at time 0 and ignores the co-simulator there, so the operating
  point saw tail_en and clk_en low. Every output now leaves the RTL active low and passes a kit
  inverter (sg13g2_inv_1), so the operating point has tails and clocks on.

Constant selects in always_comb
  Icarus refused the PRBS loop inside ``always_comb`` ("sorry: constant selects"). The loop moved into
  a function.

Asynchronous reset read as a load
  Yosys with read_slang took an asynchronous-reset register without an else branch for an
  asynchronous load. An explicit hold branch fixed it.

Output cells too slow to simulate
  Driving the 46 outputs through sg13g2_buf_1 cost 1.7 CPU s a nanosecond. sg13g2_inv_1, which has
  the same output stage and half the devices, costs 0.8.

Level shifter and bias
----------------------

npn13G2 pair had no headroom
  An npn13G2 pair with its bases at CMOS level leaves about 0.17 V for the tail at ss, -20 C, and puts
  about 2.2 V across the pair. The switching pair is an sg13_hv_nmos pair instead, which takes vcc on
  its drains.

Gate-drain kick
  The pair's Cgd kicked each output about 100 mV the wrong way before it switched. Half-width
  sg13_hv dummies on the opposite outputs cancel it.

Skewed complementary drive
  With one inversion of skew between the two gate drives the kicks did not cancel and left 60 to 100 mV
  spikes and 12 to 22 ps of pulse-width distortion. A transmission gate on one side against an
  inverter on the other, with the input inverter trimmed, leaves 1.5 ps at most.

Slow CMOS path
  The first sizing gave 225 ps of delay at tt and 144 ps of spread over corners. Three tapered stages
  give 111 ps of spread against 150 ps allowed.

Wide single finger
  In the PSP model one 300 um PMOS finger carried about a nineteenth of the current of ten 30 um
  fingers at the same bias. Mirror fingers are kept near 10 um.

bias_ok too early
  A fixed-threshold comparator raised bias_ok at about 55% of the final current. It now compares a
  PMOS copy of the output with a copy of iref and rises at 85 to 90%.

Mirror high at ff
  Outputs ran 4 to 6% high at ff because the NMOS mirror's Vds differs from its diode's. A length of
  8 um brought them within 3.2%.

Benches
-------

PWL corners off the picosecond grid
  PWL times at half picoseconds gave "Timestep too small" at the breakpoint. Bench PWL times sit on
  whole picoseconds.

Measure lines read as figures
  ngspice prints a measure as ``name = value from= ... to= ...``. The lane's own parser of the log
  reads the number and drops the rest, and a failed measure still fails the run because ngspice
  reports it as an error.

Make targets judged every row
  ``make lane RATE=5G`` printed the 5 Gb/s figures and then exited 1, because ``signoff sim`` judged
  every row that names the lane bench, the 10 Gb/s energy and model agreement among them, and ran
  each row's -20 C twin at tt too. ``make driver RATE=5G EN=10101`` failed the same way on the stored
  codes' rows. The targets now run their bench under another name from a copy of the configuration
  (``tools/point_config.py``), so no row names it, ``signoff sim`` runs the asked point alone and the
  target exits with the bench's own code. CI's configuration is unchanged.

Fault patches drifted
  Edits above their hunks left the planted faults' patches applying at offsets of 6 to 68 lines,
  which the next nearby edit would have broken. Every patch is renewed against today's files and
  applies with no offset or fuzz.

Stress record named a folder
  The stress record and the datasheet copied the folder of the machine that ran make stress into
  their text. ``tools/stress_record.py`` takes the commit instead and names the run by its make
  target, and the datasheet accepts only that header.

Driver
------

Follower tails starved
  A cascode gate at vdd left the follower tails at 0.45 mA. The gate now sits at 0.6 vcc from a
  divider, and the sg13_hv cascode is 40 um wide.

Tails 9% high
  The reference and the tails used different unit fingers. Both now use 2.5 um fingers at 0.5 um.

First RC line too slow
  300 ohm segments with 100 fF gave a 132 ps edge for 00100, because the whole line charged through
  the loads of the one pre-driver that was on. The line is 550 ohm and 18 fF a segment (10.5 fF of
  cap_cmim once drawn, see Driver layout).

Rise and fall 10% apart
  An operating point with the data high left one side of every pair hot, and the HBTs' thermal time
  constant of about 5 ns outlasts the driver bench. The bench stimulus now starts at the crossing.

Open line nodes floated with vdd down
  With vdd down the load switches' level shifters are undefined, and pre-driver Vbc reached 0.95 V.
  A 50 kohm bleeder from each line node to vcc keeps the nodes defined. It costs the farthest off
  node of a code about 3% of its swing.

Driver layout
-------------

Line nodes three times the wiring estimate
  The first drawing put 14 to 16 fF of wiring on each RC line node against the 5 fF estimate, 12 fF
  on each follower output against 3 fF and 56 to 59 fF on each pad against 20 fF. The 10 Gb/s rise
  of the driver alone went from 0.3365 UI on the schematic to 0.4288 UI extracted at ss. Runs with
  the line's wiring taken out (0.2761 UI at tt) and the pads' taken out (0.3331 UI against 0.3449)
  showed that the line carried most of it. The legs' followers were turned over so that the line
  lands beside their bases (11 to 13 fF a node), and each node's cap_cmim went from 18 fF
  (3.5 um square) to 10.5 fF (2.65 um square), so a node holds about the 23 fF that was simulated.
  2.62 um is the smallest square whose top plate meets TopMetal1's least width (TM1.a).

Wire loads modelled as capacitors to gnd overstated the edge
  Emulating the extracted wiring as extra capacitors to gnd in the schematic gave 0.386 UI at tt
  against 0.345 UI from the extraction itself, since much of the drawn capacitance couples the two
  sides or reaches vcc. The caps were sized on redrawn, extracted copies instead.

Pre-driver load resistor under the least length
  rppd is at least 0.5 um long (Rppd.e), and the PCell quietly draws 0.5 um when asked for 0.4 um.
  The loads are 2.3 um by 0.5 um, which gives the same 87 ohm as 2 um by 0.4 um by the PCell's sheet
  and head resistance.

Long resistors as series segments
  The bleeders, trickles and the cascode divider are drawn as segments of 6 to 16 um, which LVS
  merges into the schematic's single device. The extra heads add 1.4 to 3.8% of resistance to the
  extracted netlist.

Rule and wiring slips found by DRC and LVS
  A tap 0.08 um too close to an sg13_hv gate oxide (TGO.b), taps within 0.31 um of an HBT ring's
  or a resistor's pSD (pSD.b, EXTB.c), a gate via over a diffusion stripe (M1.b), two thick-oxide
  regions of the level shifter 0.73 um apart (TGO.e, 0.86 um), single-finger gate contacts wider
  than a 0.13 um poly bar (Cnt.g), ntap wells short of the PMOS wells (NW.b1, NBL.d), a notch in the
  generated buried layer (NBL.b) and small Metal2 areas on resistor heads (M2.d). LVS found mirrored
  coordinates with a sign slip (inp to inn and fp to fn shorted), a gnd strap over the last segment
  of a trickle, a via off its tap's metal, follower tracks short of their array and a riser across
  another net. Each was mended in layout/driver.py.

Extracted fingers cost five times the schematic
  Magic writes each MOS finger as a device of its own, 836 transistors where the schematic has 103,
  and the driver bench cost 433 to 466 CPU s a point against 80 to 93 on the schematic.
  tools/reduce_extraction.py joins fingers with the same nets, model and sizes into one device with
  ng and the summed diffusion areas, which is how the schematic states the same device. On the same
  drawing at tt the driver alone gave 0.3097 UI and 856.8 mVppd joined against 0.3083 UI and
  864.0 mVppd finger by finger, in 32.8 against 146.7 CPU s. signoff takes the reduced netlist
  through the extracted key, and its LVS and capacitance checks run on it.

Extracted driver slowed the lane by 1.8 times
  With the joined fingers the lane still cost 1648 CPU s for its transient at ss, 105 C against about
  850 on the schematic, at the same number of time points, so each point cost more: 150 extra rppd
  (the r3_cmc model) from the segments of the long resistors and 2,900 capacitors, 1,847 of them
  couplings under 0.1 fF. The reduction now also grounds the small couplings at both ends, which
  took the driver alone from 47.8 to 34.5 CPU s with the rise moved by 0.0002 UI. Joining the
  resistor segments as well (197 rppd to 42) slowed the rise at tt from 0.2947 to 0.3024 UI with
  each inner net's capacitance moved to the supply end, and to 0.3055 UI with it split between the
  ends by position, because a coupling that reaches the line node through tens of kohm at 10 GHz
  became a direct one. The segments therefore stay as drawn. The lane has not been run on the
  reduced netlist yet.

Lane operating point failed with the extracted driver
  At ss, -20 C the lane's pseudo-transient failed at 0.5, 0.25 and 0.1 ns steps. At 0.1 ns the first
  transient operating point converges, and the second, which the mixed-mode solver runs once the
  logic's outputs settle, goes to NaN in the npn13G2 self-heating. Nodesets on the driver's line,
  follower and emitter nodes, a supply ramp of 20 ns and a shunt of 10 Gohm on every node did not
  help. The lane configuration kept the driver's schematic until the cause was found (see "Lane
  operating point at ss, -20 C" below).

Duty loop parked at ff with the extracted driver
  The extracted driver's slower edges raise the raw even/odd skew at ff to 21.9 ps, at 0.318 ps a
  code, which needs 69 codes where the DAC has 63. The model's duty loop ran out of codes and parked,
  so training and wake_words failed at ff. This is the duty_dac_range item of the pending list
  come true. The DAC units now take their current from vcc over an rppd (see "Duty DAC range short
  at ff"), and the loop lands at code 50 of 63 at ff.

Pseudo-transient stopped at 0.5 ns steps
  With the extracted driver the pseudo-transient operating point stopped on "timestep too small",
  or went to NaN in the npn13G2 self-heating, at its 0.5 ns steps: the driver alone at ss, the
  driver behind the front end at ss and ff, the model's driver runs at ss and the lane at tt and at
  ss, -20 C. The lane converged at 0.25 ns at tt and only at 0.1 ns at ss, -20 C. tools/spice.py
  now runs a deck whose pseudo-transient fails again at 0.25 ns and then 0.1 ns, and keeps the
  failed attempt's log beside the run, so only the points that need it pay for the finer steps.

Lane operating point at ss, -20 C
  With the extracted driver the lane's pseudo-transient failed at ss, -20 C at every optran step
  (0.5, 0.25 and 0.1 ns), with supply ramps, without nodesets, with a larger gmin, KLU or
  trapezoidal integration, and with the driver's parasitics or junction areas removed. The driver
  is not the cause: the same deck with the logic's outputs tied off fails with the schematic driver
  too, and the extracted netlist matches the schematic device for device. Under a debugger with
  floating-point traps the first invalid operation is a square root of a negative base charge in
  an npn13G2 (a different one from deck to deck). Within one Newton attempt its base goes from
  -0.3 to -20 V while its thermal node climbs 100 K an iteration, and the NaN stays in the solution
  for every retry. It happens in the first 10 ns of the pseudo-transient, where the truncation-error
  control sets the step, so the optran step can't help. With xtrtol at 3 in place of 7 the
  operating point converges at ss (105 and -20 C), tt and ff, for about 17 CPU s more (105 against
  88 s), and the transient costs about 9% more. With the driver's hv tail switches trtol 7 failed
  at all four points in CI, so the lane deck now sets 3. At ss, 105 C it still failed at 0.5 and
  0.25 ns optran steps, and 2, 4 and 5, a 20 ns supply ramp, a 1 ns step and a reltol of 1e-4 each
  failed there as well. It converges at 0.1 ns, which tools/spice.py tries after the coarser steps
  fail (about 45 CPU s a failed attempt), and costs about 400 CPU s more than at 0.5 ns. tools/spice.py
  also runs any deck whose pseudo-transient fails again at a trtol of 3 before the finer steps.

Wake
----

Wake operating point at 0.5 ns steps
  Once the driver's wire loads had left the schematic, the wake bench's idle operating point went to
  NaN in the legs' self-heating at the lane's 0.5 ns pseudo-transient steps. It runs at 0.25 ns
  with Newton tried first, and at 0.1 ns if that fails or logs the NaN line. A supply ramp or a
  start without Newton gave a wrong bias state (1.15 mA in place of 2.29 mA) and is not used, and a
  pseudo-transient under 400 ns leaves the clock buffer's cascode gate still charging.

Driver idle current over 1% of its running current
  The wake bench's idle check found the extracted driver drawing 320 uA of vcc in idle at tt, 1.11%
  of its running 28.8 mA, and 1.12% at ss, 105 C. The five leg trickles (25 kohm from each tail
  drain to gnd, about 50 uA each), the pre-driver trickles and the cascode divider stayed on in idle,
  because the trickles held the sg13_lv tail drains under 1.32 V. Each leg and pre-driver tail now
  has an sg13_hv switch on top, driven by tail_en raised to vcc (driver_enable), so the idle emitter
  no longer reaches an sg13_lv drain and the leg trickles are gone. The driver then draws 48 to 67 uA
  in idle (0.19% of running at ss, 105 C), and the highest sg13_lv drain in idle at vcc 2.625 V and
  105 C is 1.10 V (1.51 V before), on the followers' switches under their hv cascodes.

Wake settling at ss, 105 C
  With the driver drawn, settle_ns came to 33.1 ns against 30. The pattern reaches the pads 21.5 ns
  after the release, the driver's input is settled from its first bit, but the driver's reference
  droops 279 mV when its tails switch on and its current is within 10% only at 33.3 ns. In idle the
  tail switches sat under their mirrors, so every mirror's source floated up, and at release the
  channel charge of about 400 um2 of gate came out of the 100 uA reference line. Three attempts:

  1. The lv switch moved above its mirror everywhere, the replica switch above the diode. The
     reference kicked up instead of drooping but decayed slowly (ib_drv settled at 48 ns), and the
     replica switch, nearly off at 0.41 V of Vgs, raised every tail by about 4%. settle_ns 24.5 ns
     (schematic) with the idle current unchanged.
  2. The hv switches above the leg and pre-driver mirrors (see the note above), the follower's lv
     switch above its mirror under the hv cascode, and a 165 fF capacitor from ib to the inverted
     enable, which takes back the charge that the mirror channels give the reference at release
     (250 fF over-corrected once the replica was gone). settle_ns 21.5 ns at both ss points, but
     the 60 um hv switch of a pre-driver adds about 150 fF to its emitter, the pre-driver pairs
     pushed charge into the line at every data edge, and the ff edge fell to 0.212 UI at 10 Gb/s and
     0.202 UI at 5 Gb/s (extracted).
  3. Kept: the pre-driver hv switch cut to 20 um, the line caps raised to 3 um squares (13.5 fF),
     and a 0.5/4 um hv keeper from each emitter to its tail (1 to 5 uA in idle) because floating
     emitters broke the idle operating point at tt. settle_ns 21.5 ns at ss, 105 C and -20 C on the
     extracted driver, which is when the pattern reaches the pads, so the driver is no longer the
     slow block. The extracted driver's edges are 0.228 UI at ff and 0.371 UI at ss, 105 C.

Leg emitter near the sg13_lv limit in idle
  At ss, 105 C, the idle leg emitter sat at 1.29 V. A 25 kohm trickle brought it to 1.25 V. With the
  hv tail switches the emitter no longer reaches an sg13_lv device, and the trickle is gone.

Leg mirror drains with iref missing
  The stress bench releases the lane once with no reference. The leg mirrors then carry nothing, and
  tail_hv, rising by vcc, couples charge through each hv switch into the emitter node, which the pair
  and its followers can only source. The drains reached 1.452 V (extracted, tt) and fell on leakage.
  A guard gated from the cascode node kicked that node up through its own channel and put the
  follower switches at 1.59 V, and a diode clamp on the drains met the rating by 3 mV on the
  schematic (``doc/attempts/stress_driver_iref-1.rst`` to ``-3.rst``). The enable now holds tail_hv
  low until its own copy of ib shows the reference, so the switches stay open and the drains stay
  at 0. An always-on copy drew 2.8 to 3.7 uA from vdd in idle through the detector's pull-up, over
  the wake bench's 1 uA for the driver, so the copy now runs only with tail_en. The legs then start
  233 ps later after tail_en at ff (39 ps of it from the switch under xdown), and the wake bench
  still settles at 21.5 ns at ss.

CML serialiser
--------------

NaN operating point with m on MOS instances
  ``m=`` on sg13 MOS instances in series gave a NaN operating point. The CML blocks size by w and ng.

Self-heating NaN from a reference at 0 V
  With ib fed by a current source from 0 V, Newton overshoots the mirrors and the npn13G2 self-heating
  network goes to NaN. Block benches give ``.nodeset`` on ib. The lane deck starts from zero with its
  rails ramped instead.

Glitch on a held output
  Every clock edge dipped the tail node, and the hv tail's drain capacitance turned the dip into a gap
  in the output current, up to 173 of 330 mV on an output holding its level. Tails of 0.5 um length and
  about 120 mV of degeneration in each clock pair cut it to about 60 mV.

Transient Vbc in the latch hold pairs
  At 270 mV of internal swing the hold pairs saw 0.32 V of Vbc. Internal swings were 250 mV, and
  are now about 180 to 250 mV a side over the corners (``doc/blocks.rst``, CML serialiser gates).

Clock buffer
------------

Thermal memory in the bench
  A clock that started from a static level left 5 ps of duty error at code 0, because the npn13G2
  self-heating (about 11 K/mW, 5 ns) remembers the level. Bench clocks start at mid-level.

Source-leg tail switches collapsed the reference at wake
  Releasing switches in the source legs had to recharge every mirror channel from ib, which fell from
  0.43 to 0.26 V and held the swing out of its 10% band for over 20 ns. The switches sit between
  each mirror and its cascode, with small mirror units, and ib recovers in about 1 ns.

Slow cascode divider
  A resistive divider on the cascode gate took 7 ns to recover from the wake kick. A replica bias with
  5.4 pF replaced it.

Mirror current spread
  The sg13_lv mirrors move about 10% for 0.2 V of drain difference, and a divider-set cascode gave
  -11% of swing at ss, -20 C. The replica holds every mirror drain near 0.43 V.

Error at the major carry
  Steering switches too narrow for their weight left a third of a step between codes -1 and 0. Switch
  widths now scale with bit weight.

Wake kick on the DAC
  At release the DAC nodes kicked dutyb6 to 1.6 V through the steering switches and drove a Vbc of
  0.5 V. 20 kohm in series with the switch gates and stronger inverters on bits 5 and 6 stop it.

Output-pair Vbc at extreme codes
  With a 190 ohm common load resistor the output pair reached 0.27 V of Vbc, and it went to 260
  ohm. It is 145 ohm now, with the reference capacitor below holding the pair under 0.3 V.

Reference kicked at release
  The stress bench found the first stage at 0.37 to 0.38 V of Vbc for about 2 ns after release, and
  the second stage holding 1.49 to 1.67 V of Vce with its base 560 to 612 ohm from vcc. At release
  the tail mirrors' drains jump from 0 V and their gate capacitance kicked ib up by 40 to 55 mV for
  about 3 ns, so every tail ran about 30% high. A 5.4 pF cap_cmim on ib holds the kick to about
  15 mV, and the common-mode resistor at 145 ohm puts the second stage's base under 500 ohm from
  vcc. The resistor alone left the second stage at 0.303 V in wake
  (``doc/attempts/stress_clock_buffer-1.rst`` and ``-2.rst``).

Lane
----

Operating point of the whole lane
  Newton, gmin stepping and source stepping all fail on the whole lane, and ``.ic`` does not hold
  nodes that only OSDI devices load, so the lane takes its operating point from ngspice's
  pseudo-transient alone. It first ran 1 us in 0.2 ns steps (about 9 CPU minutes) for the bias
  mirror gate. It then ran 500 ns in 0.5 ns steps (about 90 CPU s), the time that the clock
  buffer's cascode gate needs, and now runs 400 ns: at tt the operating point after 400 ns gave the
  same supply currents and vcas (1.4851 V) as after 500 ns, to seven digits.

Lane operating point at ss, -20 C with the detector
  Once the duty detector sat on the pads, the lane's pseudo-transient sent a driver leg's npn13G2
  self-heating to NaN at ss, -20 C, while the same deck without the detector converged. The
  detector's reference sits at 0.76 to 0.89 V over the corners, and a nodeset of 0.79 to 0.86 V on it
  failed there. From 0.89 V the pseudo-transient converges at tt, ss at both temperatures and ff.

Series m= in the level shifter
  The level shifter's tail and tail switch used ``m=3`` in series, which the CML blocks had already
  met as a source of NaN operating points. They are sized by width and fingers.

tail_en too weak
  One sg13g2_inv_1 drove tail_en to every gated block and took nanoseconds to rise. tail_en and clk_en
  leave the logic through sg13g2_inv_16.

Lane simulation cost
  The first lane cost about 0.1 CPU s a time point, most of it in the PSP model evaluations of the
  CMOS serialiser and the kit cells, or 40 to 68 CPU minutes a point. The entries under Lane cost
  below took it to 13 to 16 CPU minutes.

Lane started from static zeros
  The bench start state sent PRBS7 from the first word, and until that word arrived the lanes sent
  about 160 zeros, because d_cosim holds every output at zero through the operating point and
  ``ser2`` sends zeros from reset. Every pair of the driver and the final mux sat on one side for
  16 ns, and the npn13G2 self-heating carried that into the compared bits: read from the pad's
  crossings, the even/odd mismatch fell across them from 12.8 to 0.1 ps at ss, 105 C. The logic
  front now sends the clock pattern (even bits 1) until ``ser2`` sends its first word. The even data
  bits leave it through inverters and the odd ones through buffers, so the lanes hold that pattern
  through the operating point, and each duty bit leaves through an inverter or a buffer as the
  bench's code needs, so the clock buffer holds that code there too.

Pipeline latches at the operating point
  The latches of cmos_mux4 and of the CML serialiser that hold at the operating point settle either
  way, so the lanes carry the clock pattern there but the pads do not. At ss, 105 C they carried runs
  of 12, 16 and 24 UI until 5.6 ns, when the first clock edges had passed every stage, and then the
  clock pattern until the first word reached them at 15.1 ns. The lane bench finds where the pattern
  starts and reads its even/odd mismatch from 2 ns later, once the far end's reflection of its start
  has passed.

Time zero in the high half of a word clock
  With time zero moved to a rising crossing of c5g 109 ps before the middle of the first word clock,
  the first word would leave 3.1 ns earlier and the final mux's clock would sit at its crossing at
  the operating point. The lane's pseudo-transient then failed at 0.5, 0.25 and 0.1 ns steps at ss,
  105 C, also with time zero 15 or 20 ps either side, with the former data and duty cells, or without
  the clock centring. With time zero on the rising crossing of c5g 59 ps before the first rising edge
  of wclk it converged at ss, 105 C (0.25 ns), ss, -20 C and tt, but stopped at the first transient
  point at ff ("timestep too small" in the detector's input npn13G2), with or without the centring.
  With the clocks' own phases (the first rising wclk edge at 50 ps) it converges at all four points,
  so they stay, and the first word leaves at 6.45 ns as before. Each case was an operating point of
  the whole lane deck through ``signoff sim`` at that point.

Serialiser clocks at their crossing at the operating point
  The serialiser's latches that hold at the operating point came up alike in both halves of the
  final mux (E and O both 0 at ss, 105 C, both 1 at ss, -20 C), so the driver sat on one side there
  and the pads carried -0.935 V at ss, 105 C until the pipeline flushed at 5.6 ns. Starting hclk,
  c625, c1g25 and c2g5 at their crossings, so that every latch would pass its input there, made the
  lane's pseudo-transient fail at every step at tt, ss at both temperatures and ff.

Lane cost
---------

Bias mirror gate too slow for a short operating point
  The 15 outputs of 320u/2u put about 70 pF on the mirror gate, and the 100 uA reference pulled it
  down from vdd in 250 ns and settled it to 0.1% in about 380 ns, which the lane paid for with 1 us
  of pseudo-transient. Shorter outputs (1u or 0.5u at the same W/L) settled in 45 to 125 ns but let
  an output move 4.2 to 6.7% between 0.6 and 0.95 V at tt, and narrower outputs at 2u left
  saturation at 0.19 V, with 5 to 10% at ss. The reference now runs at 800 uA through a diode eight
  outputs wide, so the gate slews and settles eight times faster (0.1% in 72 to 80 ns) with every
  output as before.

bias_ok threshold moved with the input mirror
  Shortening the input mirror to 4u put the NMOS copy of iref at a different length from the diode,
  and bias_ok fell to 81 to 86% of the output current. The compare device is a finger of the diode
  at 4u, widened by 4%, and trips at 84 to 89%.

Shared clock gate slow on the true phase
  The first shared gate scaled only the drivers, so the NAND drove the true phase's driver through
  the pass gate and hclk reached gh in 224 ps instead of 150. That left 25 ps between gh and the
  data launch at the first stage, and q 90 ps late against c1g25. A 10 um NAND and 4/8 um split
  stage bring it back to 145 ps at tt.

Falling edges of the shared gate 16 ps apart
  With the split inverter sized as the pass gate, gckb rose 16 ps after gck fell. The split NMOS is
  5.5 um against the pass gate's 4 um, which leaves 3 ps at tt.

Cascode gate started from its replica
  To shorten the pseudo-transient, the clock buffer's vcas was taken from an operating point of its
  replica branch alone (1.4851 V at tt, 1.5395 V at ss, 105 C) and given to the lane, duty and skew
  decks as a nodeset, with 150 ns of pseudo-transient for the lane and 100 ns for the others. A
  nodeset does start a pseudo-transient where it says on a node with built-in elements, but vcas is
  loaded by kit devices alone: the skew run's clock was dead after 100 ns at ss, -20 C, and the lane's
  pseudo-transient failed at every step at tt. The decks keep 400 ns.

Clock buffer cascode gate unsettled after 150 ns
  With the bias settled, a 150 ns pseudo-transient still left the clock buffer's vcas at 1.06 V
  against 1.48 V, because its 5.4 pF charges through the 48 kohm replica resistor in about 400 ns.
  The clock buffer drew 4.07 mA instead of 4.68, and the far-end eye was 191 mV at tt. ``.ic`` on
  vcas is not used by the pseudo-transient. A 500 ns pseudo-transient matched a 1 us run within
  0.02% of every supply current, and 400 ns matches 500 ns.

Pseudo-transient steps of 1 ns at ss
  Steps of 1 ns settled the lane at tt but stopped at ss, 105 C, on "timestep too small" in the
  detector's reference npn13G2 at the first point, and 2 ns steps already failed at tt. The lane uses
  0.5 ns steps (about 90 CPU s for 500 ns), which started cleanly at tt, at ss at both temperatures
  and at ff until the driver was drawn (see "Lane operating point at ss, -20 C").

Trtol cut to 1 by the logic's bridges
  ngspice reduces trtol to 1 for the whole circuit once it holds an XSPICE device, so the lane ran
  at a seventh of the usual truncation tolerance. ``set xtrtol=7`` restores it. With the clocks'
  breakpoints gone it halves the time points.

Time points at clock breakpoints
  Each pulse clock corner was a breakpoint, after which ngspice restarts at first order with a
  tenth of the step, and about 40 corners a nanosecond left half of the time points under 2 ps.
  The bench clocks are now tanh of a sine with the same 20-80% edges and crossings, which set no
  breakpoints, so the step grows to its limit between edges.

Far-end eye lost to the integration
  With a 10 ps step limit the far-end eye at tt fell from 272 to 212 mV while its width held,
  because gear's second order damps the channel's upper band a little at every step. The channel
  alone, driven by a smooth PRBS7, lost 18% of its eye height at 10 ps, 10% at 8 ps, 4% at 6 ps and
  1.7% at 5 ps against the former 4 ps with trtol 1. The lane runs at a 5 ps limit. A 20 ps limit
  stopped on "timestep too small" in a driver leg.

Trapezoidal integration and KLU fail the pseudo-transient
  Trapezoidal integration keeps the channel's eye at 10 ps steps, and KLU would shorten the matrix
  work, but both stop at the first point of the pseudo-transient with "timestep too small" in an
  npn13G2 (a driver leg or the detector reference), also with a 20 ns supply ramp. The pseudo-
  transient shares the transient's method, so the lane stays on gear and the default solver.

Compared window started inside the pipeline's zeros
  The first 1 of PRBS7 (bit 6) follows the long run of zeros that fills the pipeline, and a window
  that starts on it takes 17 mV off the eye at tt. Bits 7 to 17 give the same eye to 0.1 mV. The
  window now starts at bit 9. Bit 0 is placed for the new logic front, whose first word reaches the
  far end one word clock earlier (15.9 ns instead of 22.3), so a lane point simulates 29.75 ns in
  place of 42.2.

5 Gb/s point over the lane bench's time-out
  The first 5 Gb/s run at ss stopped at the lane bench's 40 minute time-out while its pseudo-transient
  retried at 0.1 ns on a loaded machine. A 5 Gb/s point simulates 49.2 ns against 29.85 ns, so
  ``make lane`` now runs a copy of the configuration whose lane bench has 120 minutes. The point took
  24.9 CPU minutes once the machine was quieter.

Smaller bias reference without a lane operating point
  Halving the bias block's reference branch (400 uA in place of 800 uA, same mirror ratio) brought
  idle power to 3.81 mW at ff and kept the wake and duty figures, but the lane's pseudo-transient at
  ss, 105 C then failed at 0.5, 0.25 and 0.1 ns ("trouble with xdetector.xin1.xa"), so it was not
  taken (``doc/attempts/idle_power-1.rst``).

Shorter CML loads without a duty operating point
  Loads of about 220 mV a side in cml_mux4 and cml_mux2 brought every Vbc under 0.3 V at the stress
  points, but the duty bench's corrected run at ss, 105 C then found no operating point down to
  0.1 ns steps and converged only at 0.05 ns, which would cost every lane point that needs it
  (``doc/attempts/stress_cml_vbc-2.rst``). From the bench's few nodesets the other nodes start at
  0 V, and the pseudo-transient sent the clock buffer's input follower through the self-heating NaN
  at most codes at 105 C, while at -20 C it converged at its first step at every code. The bench now
  runs a short run of the same code at -20 C and hands its operating point to the run as a nodeset of
  every node, away from -20 C, and each run then converges at its first step (``doc/duty.rst``,
  Operating point). The shorter loads are taken with it.

Lane controller
---------------

Enum ternary refused by Icarus
  Icarus rejected ``next_state = duty_override ? READY : DUTY_LOOP`` ("This assignment requires an
  explicit cast"), because a conditional of two enum values is not of the enum type there. Each
  state's exits are written as separate if branches instead.

Part selects in always_comb
  Icarus warned that a process reading ``prbs7_run[63:0]`` inside ``always_comb`` would be sensitive
  to every bit of the vector. The selects moved into continuous assignments, and the pattern mux
  reads whole words.

Queue in an automatic task
  The bench crashed vvp at start-up (segmentation fault in ``vpi_get`` of a queue) when a task
  declared a queue of stream bits. The stream is kept in a fixed array of 1,024 bits.

Case on strings in Icarus
  A ``case`` on a string variable never matched in Icarus 13 (``%cmp/u operand width mismatch``),
  so a parameter reader built on it saw every name as the same one. Names are compared with ``==``.

Reset at time zero missed
  A bench variable given 0 in its declaration makes no falling edge, so no flop was reset before the
  first clock edge and the start state, which must hold from reset, read unknown. The reset test
  starts reset from X, and the logic bench lowers reset 10 ps after time zero.

First word a word clock late
  With the word register loaded on the first edge after reset, ``ser2`` took its first PRBS7 word
  at 9.6 ns and sent it from 12.8 ns. The word is now decoded from the generator state, so the start
  state shows the first word during reset, and ``ser2``'s toggle_seen resets high so that its first
  hclk edge after release takes it. The first bits leave at 6.4 ns.

Rate of the start state
  The rate register resets to 10 Gb/s, and reset gives the front no clock edge to write it, so at
  5 Gb/s ``ser2`` took the first words with single bits before the rate arrived. Under preset the rate
  register now drives ``en`` and the word format directly, the front writes it on the first word
  clock, and ``ser2`` starts one word clock later at 5 Gb/s.

Shadowed signal name
  Verilator ``-Wall`` flagged a module signal ``doubled`` hidden by function arguments of the same
  name. The module signal is ``slow_rate``.

Long logic bench
  The first bench ran 7,300 word clocks on the model, about 35 ms each in Icarus, for 4.6 CPU
  minutes. The detector sweep went from seven codes of 48 word clocks to five of 32, the reset case
  feeds the idle case's cold start, and the crossed clock runs only the training cases, in parallel
  with the rest. With the model's later, faster channel sum both runs take about 40 CPU seconds at
  the typical corner's parameters.

Wake case blind to a zero seed
  A slip that let the checker take an all-zero seed passed the first bench, although such a checker
  locks on the zeros that an idle lane leaves at the far end and drops lock when data arrives. The wake
  case now clears the errors register in idle and requires no errors and a steady lock from release on.

Logic flow
----------

Checker path of 10.7 ns
  The first routed block (the SDC of ``flow/lane_logic.sdc``, with the read data and the far-end word
  registered) missed setup by 4.66 ns at the slow corner. The path ran from the checker's state
  through the 64-step PRBS run to the population count, the compare and the saturating add. Each
  ``prbs_run`` took its polynomial and its rate as signals, so synthesis kept a chain of 64 selected
  steps, and ``count_ones`` was a running total of 64 adders. Each run is now unrolled for one
  polynomial and one rate and the results selected (``prbs_select``), the count is a tree of pairs,
  the expected word is prepared a word clock ahead, only the exact match is decided in the compare's
  word clock, and the count is registered before it is added or drops the lock. The slow corner's
  worst setup slack went to +0.27 ns, and the block's synthesised area fell by 15%.

Word path from the rate
  The same run missed 1.86 ns from ``lane_rate`` to ``ser2``'s held word, which must arrive half a
  word clock after wclk: the word was a PRBS run behind the rate select. Each generator now keeps its
  next word in a register, computed from the next state and the next rate, so only the pattern select
  lies before ``ser2``. The transistor lane's front sends the same bits as before, compared bit by bit
  in Icarus over 2 us at both rates and three clock phases.

Reset released on its own clock edge
  The logic front releases ``serial_rst_n`` on a falling edge of hclk, and ``ser2``'s toggle_sample is
  clocked on that edge, so its removal check had no time at all and hold repair delayed the whole
  reset tree, which then missed recovery at the next rising edge by 4.8 ns. The edge that releases
  reset already samples the toggle's reset value, so toggle_sample lost its reset. The middle-edge
  decision now leaves a register, because the falling-edge sample could not reach the enables of 96
  flops in half an hclk period (-0.21 ns).

Routing time
  Detailed routing took most of the flow's CPU time (18.5 of 22.8 minutes in the run that first
  closed), because its first pass left about 1,500 violations that later passes cleared. With a flat
  layer adjustment of 0.3 the global router left Metal4 and Metal5 nearly empty. Reserving 0.9 of
  Metal2 and 0.5 of Metal3 for pin access and none of Metal4 and Metal5 cut the first pass from about
  8.7 to 2.5 minutes on the same placement, and a core at 25% utilisation with a placement density of
  0.40 took the whole flow to 7.6 CPU minutes, with the same slack.

Duty detector
-------------

Filter resistors divided the preamp's gain
  With 100 kohm sections the first stage's input resistance (about 250 kohm a side at 31 uA and a
  beta near 600) divided the signal, and the pads-to-StrongARM gain was 14.4 at tt instead of 24.
  The sections are now 5 and 8 kohm and the first stage runs at 50 uA, so the filter costs about
  4%.

Gain at the hot slow corner
  Two stages gave 13.8 at ss, 105 C, where the npn13G2 beta falls to about 250 and VT rises. Each
  stage's load drop is held near 0.25 V to keep its Vbc under 0.3 V, so a third stage of one unit a
  side was added. The gain is now 52 at ss, 105 C and 95 at tt.

Two-Vbe shift for a PMOS StrongARM
  A follower and a diode put the StrongARM's gates at 0.47 V at ss, -20 C and 0.9 V at ss, 105 C
  with vdd at 1.14 V, too high for a PMOS input pair when hot. One follower and a divider now
  feed an NMOS StrongARM at 0.86 to 1.01 V. The divider also holds the gates under 1.08 V when ib
  or vdd is missing and the preamp's outputs rise to vcc.

Latch state moved the trip point
  With the StrongARM's outputs straight on the NAND latch's gates, the latch's state set a load
  difference, and the nominal trip point landed anywhere within about 0.2 mV from run to run. An
  inverter on each output gives both the same load. The latch also gets a nodeset, so every
  decision starts from the same cleared state.

Miller capacitance of the input pair
  The 32 input devices with a stage gain near 8 put about 0.33 pF a side on the second filter
  node, and with 50 kohm sections the slow pole sat at 38 ns, under two time constants per
  decision. The sections are now 5 kohm into 1 pF, then 8 kohm into 300 fF. The slow pole is 10 to
  14 ns over corners and the 5 GHz ripple at the preamp's input 24 to 54 uV.

Near-trip decisions flagged as unsettled
  One of 20 samples failed because a bisection step microvolts from the trip point had not
  resolved 1 ns after the clock. Only the two decisions 3 mV either side must have settled now.

Precharge kick on the StrongARM gates
  When wclk fell, the precharge lifted the x nodes, the tail followed through the input pair, and
  the pair's channel lifted its own gates from 1.23 to 1.82 V at ff with the data held, well over
  the 1.32 V of sg13_lv. The divider is now 0.6 and each gate carries 200 fF, which keeps the peak
  at 1.22 V. An operating point alone would not have shown it, so the block testbench checks a
  whole wclk period.

Rating mend slowed the decision
  The stress bench found the first stage over 0.3 V of Vbc after release, the StrongARM's outputs
  above vdd while precharging and the kit NOR2 latch's series node pumped to 1.47 V. Capacitors
  across the filter's pairs, a wider precharge and a cross-coupled latch met every rating, but the
  weaker latch brought up 994 ps after wclk at ss, 105 C, against the 0.75 ns that the logic's
  constraints took, and a sharper StrongARM clock put its outputs back over the rating at ff
  (``doc/attempts/stress_detector-1.rst`` to ``-3.rst``). The logic samples up a whole word clock
  later, so the 0.75 ns only restated the old bench figure. The mend is now taken with up
  constrained from 0.40 ns (406 ps at ff) to 2.0 ns (994 ps at ss, 105 C with 1 ns of margin) after
  wclk, the detector bench reading up 2 ns after the wclk edge and the model's decision delay at 1 ns.

Operating point with iref missing
  With the capacitors across the pair, the block testbench's operating point with iref missing at
  ss, 105 C failed in Newton, gmin and source stepping and the pseudo-transient (singular matrix at
  f1p, which only the capacitor and the open reference reach). ``option rshunt=1e12`` before that
  operating point gives it, and the figure (1.00122 V) is the one that the old circuit gave.

Block testbench window too short
  The block testbench stopped at 1.4 ns, and the slower decision crossed half of vdd at 1.344 ns at
  ss. It runs to 3.4 ns and times a decision of 1 from a cleared latch and of 0 from a set one.

Real-number model
-----------------

Bench clock came out 55/45
  The first 45/55 clock for the skew run repeated a PWL segment that began at the crossing with a
  jump in it, so every rising edge started halfway up and the clock was high for 55% of its period.
  The repeated segment now runs from one rising crossing to the next with whole ramps, and the pad's
  crossings give 90 ps high at the input as intended.

Duty code stepped with alterparam lost the operating point
  After alterparam and reset the second operating point of the skew deck sent the npn13G2
  self-heating to NaN. The duty bits now step from code 0 to code 32 inside one transient, each code
  held 1.1 ns and measured over its last 0.6 ns, because the skew takes about 0.5 ns to settle after
  a step.

Skew deck operating point failed at ss
  At ss and 105 C Newton, gmin and source stepping all failed on clock_buffer, cml_mux2 and the
  driver together, with or without nodesets. A 50 ns pseudo-transient converged but left
  clock_buffer's cascode gate (5.4 pF from about 50 kohm) near 0 V, so the clock was dead and the
  crossings of flat pads gave a skew of 124 ps that passed the period check. The deck now starts
  from the lane deck's reference nodesets with a 400 ns pseudo-transient, and a run whose clock
  pattern swings less than 200 mVppd at the pads fails.

Skew run at ff after the shorter CML loads
  With cml_mux2's shorter loads, the bias block and the lane's c5g in the deck, the skew run at code 0
  found no operating point at ff, -20 C at any step of the retry ladder down to 0.1 ns (the
  self-heating NaN in the clock buffer's ramp pair or a driver leg), and the model bench and the lane
  at ff stopped there in a clean-clone CI run. A start from the same deck at 27 C or 105 C failed as
  well, and so did code 40 and gear integration for the operating point alone. The deck converged at a
  0.05 ns step, which the retry ladder of ``tools/spice.py`` now takes after 0.1 ns.

Skew window one crossing short at ff
  Each code was measured over 0.6 ns, which holds two whole periods of the clock pattern only for
  some phases of it, and at ff the second code gave four crossings after the first rising one. The
  window is 0.7 ns now and each code holds 1.2 ns, so the window still starts 0.5 ns after the step.

Icarus miscompiled a case on a string
  The parameter reader's case statement on the name failed in vvp with "%cmp/u operand width
  mismatch", so every name looked unknown. Names are now compared one by one in a loop.

Model too slow for the logic bench
  The first model summed every launch edge through an interpolated integral for each far-end
  sample and took 104 CPU s for 6.6 us of lane time. The response to one launch ramp is now
  tabulated once for each edge width, the slicer is a bit-spaced FIR rebuilt only when the skew or
  the edge changes, a word whose whole reach repeats the word before reuses its bits, and the
  launch keeps bits rather than edges. A normal run takes about 11 CPU s and a 40 us run that never
  trains about 25.

Slicer sampled a flat pulse at its edge
  The sampling point was the first tap at the pulse's maximum, which for a flat-topped test pulse
  is the start of the bit. It is now the middle of the span over which the pulse is within 10% of
  its peak.

Filter fit biased the fast pole
  Normalising the detector filter's AC response to its lowest frequency left a complex factor in
  the fit and put the fast pole 7% low. The real part of 1/H is now fitted against w^2 with its own
  intercept, which is exact for two real poles.

Self-heating NaN in operating points
  During the day the driver's deck logged "temperature limiting function received NaN" once in its
  operating point at tt, from the pre-drivers (removing the legs kept it, removing the pre-drivers
  cleared it, and nodesets on their emitters and outputs did not), and it now runs clean. The
  model's driver and skew runs refuse the message, as the driver and duty benches do. The tail
  run (driver in idle) and the filter run (detector) still log it, and a 100 ns pseudo-transient
  that avoids it gives a wrong operating point there (filter poles of 3.4 and 0.66 ns instead of
  10.7 and 2.0 ns), so those two are judged by their results.

Driver pads recover slowly from idle
  Released from an idle operating point with its input held, the driver reaches 63% of its pad
  level 10.3 ns after tail_en rises at tt, and 95% only after about 25 ns. The first 10% comes in
  0.5 ns and the rest follows a slow exponential, which points at the reference node that the
  tail gates kick at release. The model takes it as a single 10.3 ns pole, and the wake bench
  should look at it against the 30 ns settling row.

Detector filter's slow pole at 38 ns
  The AC fit of the first detector gave poles of 38 and 1.7 ns and a dc gain of 0.85, where two
  4.5 ns sections were intended. The input pair's Miller capacitance loaded the second section.
  With the detector's smaller sections the fit now gives 13 and 1.5 ns at tt.

Duty DAC range short at ff
  At ff the duty DAC moves the pad's even/odd mismatch by 0.37 ps a step (0.52 at tt, 0.77 at ss),
  so the 64 steps each way cover about 24 ps against the 25 ps that the clock buffer's budget asks
  for. The model's loop still cancels the 45/55 bench clock's 21 ps there, at code 58 of 63.
  The step follows the ramp stage's time, so rppd and cap_cmim set it. The DAC units now mirror a
  diode fed from vcc through 530 um of rppd instead of ib, so a unit falls as rppd rises (2.7 uA at
  ss, 3.3 at tt, 4.1 at ff). On the extracted driver the model's skew run then gives 0.44 ps a code
  at ff, 0.53 at tt and 0.68 at ss, 105 C (codes 0 to 32), and the 63 codes cover 29.6 ps at ff.

Model eye above the transistor lane's
  With the trained duty code the model's far-end eye is 321 mV, 0.84 UI at tt, 309 mV, 0.82 UI at
  ss (105 C) and 328 mV, 0.85 UI at ff, against the transistor lane's 272, 223 and 301 mV. The
  model leaves out pattern-dependent timing in the serialiser, the CML muxes and the driver, and
  at ss that gap is 39%, beyond the 20% of the model agreement row.

Model eye too high at the slow corner
  The model first launched linear ramps of the driver's 20-80% edge over 0.6, which settle within
  0.6 UI, while the driver's pad step has a slow tail because the legs along the pre-drivers' RC
  line switch at different times (0.85 of the step 30 ps after the crossing at ss, 0.95 after 50).
  Its far-end eye was 26% over the transistors' at ss, 105 C (309 against 245 mV). Each rate's edge
  is now the driver's measured pad step from the block run, with the pad's own pole taken out
  against the channel run's pad response so that only the channel taps hold it, and the model is
  within 12% at ss and 5% at tt and ff.

Lone bits short in the lane
  Once the lane started full, the model was still 18.0% over the transistors at ss, 105 C (257.0
  against 217.8 mV in CI), and over the later bits of a longer run as well, so the start-up was not
  the cause. Read bit by bit against the lane, the model's edges agreed except around lone bits: an
  edge into a bit that differs from both its neighbours came 2.1 ps late and one out of it 2.8 ps
  early, so a lone bit left cml_mux2 and the driver 4.9 ps short, at both parities and for rises and
  falls alike. The clock pattern is all lone bits, so no skew run at a fixed pattern sees it. The
  skew run at its second code now carries 0 0 1 0 0 after its clock pattern, and the model shifts
  each edge by what that run measures (``doc/model.rst``, Lone bits). At ss, 105 C with code 40
  this took the model from 254.7 to 228.0 mV against the lane's 217.8 mV. In the clean-clone CI run
  the model is within 0.97% (tt), 7.50% (ss, 105 C), 6.42% (ss, -20 C) and 2.29% (ff) of the lane.

Duty and driver benches
-----------------------

NaN operating point on the duty bench
  clock_buffer, cml_mux2 and the driver into the channel gave "temperature limiting function
  received NaN" in Newton's first step at ss, 105 C, and gmin stepping, source stepping and the
  default transient operating point all failed after it, with or without nodesets on every ib
  and on the clock and data inputs. The bench takes its operating point from a pseudo-transient
  alone (``optran 0 0 0 0.5n 400n 0``), started from the reference nodesets, which costs about
  18 CPU s a run.

Short pseudo-transient left the clock buffer off
  A 10 ns pseudo-transient ended with ckp and ckn at vcc, because the clock buffer's 5.4 pF
  cascode gate charges from about 50 kohm. 400 ns at 0.5 ns steps gives the same mismatch as
  1 us at 0.2 ns within 0.01 ps.

Far-end reflection in the duty window
  The first edges come back from the far end of the channel at about 1.4 ns and moved one period
  of the 1010 pattern by 1.4 ps. The mismatch is averaged from 1.6 ns to 3.6 ns (ten periods).

Self-heating drift of the mismatch
  With the 45/55 clock the even/odd mismatch at the pad keeps growing after the operating point,
  from 27.2 ps at 1.6 ns to 28.1 ps at 3.6 ns and 29.8 ps at 12 ns (ss, 105 C, code 0, no
  detector), because the npn13G2 self-heating settles over about 10 ns. The short run therefore
  reads 2 to 3 ps below what the loop sees after microseconds. It is kept short for CI time.

Bench clock and references unlike the lane's
  At the code that the logic found on the model the lane's pad read -3.56 ps at ss, -20 C (code 47)
  and -1.43 ps at ss, 105 C, while the duty bench read -0.79 and +0.30 ps. The integration was not the
  cause: against a reference run the duty bench's solver is within 0.03 ps and the lane's within
  0.24 ps (``doc/duty.rst``, Convergence). The decks were. The duty bench and the model's skew runs
  drove the clock buffer with a PWL clock of linear 42 ps ramps and fed their references from ideal
  100 uA sources, where the lane has a tanh-of-sine c5g and the bias block. The clock alone moved the
  figure by 1.1 to 1.5 ps and the bias block's currents (96.7 to 99.75 uA) by 0.5 ps, both the same
  way as the lane. Both now take the lane's c5g and bias block, the model's codes moved from 38 and 47
  to 37 and 43, and the lane read -0.62 and -0.98 ps there, on the circuits before the CML loads and
  the detector mend (``signoff sim signoff/lane.toml lane --corner ss``).

Skew read against the lane's clock phase
  The lane's c5g crosses about 90 ps later in its period than the bench clock did, so the lone-bit run
  found the pattern's last fall after SKEW_STOP and counted five crossings. SKEW_STOP moves to
  1.275 ns, 30 to 60 ps after a falling crossing of c5g, and the data start from the falling crossing
  45 ps before it.

Driver bench NaN not cured by nodesets
  The driver bench logged the self-heating NaN in its operating point at every corner. A nodeset on
  ib alone did not remove it at tt or ss, and at ss, 105 C not even a nodeset of every node at the
  converged solution did. Its operating point now comes from a 100 ns pseudo-transient started from
  nodesets on ib, dp and dn (about 7 CPU s), and the bench fails if a log carries the line. With the
  detector on the pads a point costs 127 to 145 CPU s (both rates), against about 63 before.

Duty code at the operating point
  The first duty bench ran each code from its own operating point. With the clock at its crossing
  there, the DAC's offset holds one side of the clock buffer's pairs on, and the self-heating then
  moved the mismatch at code 32 by 14 ps for the length of a short run (-12.6 ps from its own
  operating point, +1.8 ps when stepped in from code 0 at ss, 105 C). That made the slope look like
  -1.26 ps a step instead of about -0.8. Every code but 0 is now stepped in while the clock runs and
  measured 2 ns after its step, the raw and corrected mismatch come from one run, and a point costs
  one operating point instead of two.

Duty code stepped in read short of its settled value
  A code stepped in while the clock runs reads a few ns after its step, before the npn13G2
  self-heating settles, and the lane, which holds its code for microseconds, read 4 to 6 ps away
  from the duty bench. Held for 18 ns from an operating point with the clock at its own crossing,
  code 40 read -20.1 ps in its first 2 ns and -7.3 ps at its end (ss, 105 C), because the DAC's
  offset holds the buffer's output pair on one side there. With the clock centred at the operating
  point instead, its input offset set by a proportional loop so that the buffer's output sits at its
  crossing, the same code read -2.41 ps at first and -2.85 ps at 18 ns. The duty bench, the model's
  skew run and the lane now hold their code from a centred operating point (``lanedeck.centred``).
  Code 0 still drifts, from 28.4 ps to 31.3 ps over 18 ns, because the 45/55 clock heats its pairs
  unequally, which only a long run settles.

DAC step at the top of the range
  Stepped in while the clock runs, the duty code moves the even/odd mismatch at the pad by -0.76 ps a step
  between codes 0 and 16 at ss, 105 C, rising to -1.01 ps a step between 48 and 63. The clock
  buffer's budget is at most 1 ps a step at every corner, so the top of the range is at the limit.
  The loop lands near code 35 there, where the step is about -0.9 ps. With the DAC units fed from
  vcc over rppd the steps at ss, 105 C are 0.71, 0.76, 0.82 and 0.93 ps between codes 0, 16, 32, 48
  and 63 (duty bench sweep on the extracted driver), all under 1 ps.

Corrected mismatch within 0.6 ps of its limit
  With the vcc-fed DAC units the duty bench gives -2.40 ps at ss, 105 C (code 42) and -1.59 ps at
  ss, -20 C (code 48), both over-corrected. The model's skew run holds each code for 1.2 ns, and the
  settled step near the landing code is 5 to 25% larger than the one it reads, so the model's code
  comes out high. Taking the skew run's slope from code 0 to 48 instead of 0 to 32 was tried: it
  read 0.677 ps a code against 0.682, and the code stayed at 42, so the span is not the cause. With
  each code read from its own centred run at codes 0 and 40 the model lands at code 37 at ss, 105 C
  and 45 at ss, -20 C, and the duty bench reads +0.04 and -0.70 ps there.

Pseudo-transient from zero failed at 105 C once the detector changed
  With the detector's new StrongARM divider the duty bench's pseudo-transient failed at its first
  time point at ss, 105 C (self-heating NaN in q.xdetector.xfn and q.xclockbuf.xqfp). Starting it
  from nodesets on the references (the lane's values) fixes it, so both benches keep the nodesets
  and take the operating point from the pseudo-transient.

Model flow's skew run at ss, -20 C
  The model flow's skew deck first loaded the pads with 200 fF and 50 ohm a side to a common node,
  and its pseudo-transient failed at the first time point at ss, -20 C ("trouble with
  q.xdut.xleg4.xqb"), so the duty and lane benches failed that point. The same deck converges with
  the channel and receiver as the load, as the duty bench has, so the skew run now uses them.

Front end of the driver bench at mid-level
  Fed through cml_mux2 and clock_buffer with the data at mid-level at time 0, the driver bench's
  pseudo-transient failed at its first time point at ss, 105 C. The run now starts with E at 1 and
  O at 0 and four periods of 1010, as the duty bench does, so the pad sits at its crossing in the
  operating point, and the pattern follows. A point costs 196 to 274 CPU s against 127 to 145 behind
  the bench source.


Retiming sweep
--------------

Operating point of the sweep deck ended in NaN
  Four level shifters, cml_mux4 and its cml_mux2 load failed Newton, gmin and source stepping with
  "temperature limiting function received NaN", although each block bench converges alone and the
  references had nodesets. The deck now takes its operating point from a 30 ns pseudo-transient
  (optran), which converges in a few CPU seconds.

Lane delay folded on the wrong period
  The first bit check folded the lane's crossings on twice the c1g25 period, so a delay of 250 ps
  read as 1.05 ns. The unit test with a known delay caught it before any sweep result was kept, and
  the period is now four output UI.

Coarse sweep started away from the lane's own delay
  The first sweep laid its coarse points around a zero source offset and then walked one point at a
  time to find the far edge, which cost a round of simulation for each 50 ps. The coarse points are
  now laid over one lane UI around the lane's own delay, once the cmos_mux4 bench has given it.

Slow corner ran at 105 C alone
  ``signoff sim ... retime --corner ss`` ran the slow corner at its own 105 C point only, because no
  row names the bench and so no row adds the -20 C twin. The cold point runs as a separate
  ``signoff sim ... --corner ss --at temp=-20``, and ``make retime`` lists the four points one by one,
  each with its own output folder so that a later run does not empty an earlier one.

Crossed corners
---------------

Driver tails over 1.32 V in idle at high vcc
  In idle each leg's and pre-driver's sg13_lv tail drain sits two Vbe at microamps below vcc, and at
  2.625 V and 105 C that is 1.49 to 1.51 V from drain to bulk (1.54 V with ff devices). The trickles
  were sized at the low rail and would need about 0.7 mA a leg at the high one. An sg13_hv guard between
  each tail and its emitter node, gated from the cascode node (160u/0.45u in each leg, 80u/0.45u in each
  pre-driver), holds every sg13_lv device at vdd and keeps the driver rows, at 750 mVppd and 0.211 UI
  at the ends.

Detector first stage Vbc at wcs rppd
  With the pads held at the tt swing the first preamp stage reached 0.318 V of Vbc at
  passives_slow_devices_fast and 0.313 V at ss_hot_high, because its load drop follows rppd. Loads of
  43.3u for xrl1 and 14.3u for xrl2 bring the worst to 0.289 V with a gain of at least 28.5.

Detector delay measure found no edge
  At ff_hot_low, passives_fast_devices_slow and ss_hot_high up stood high after the operating point
  despite the latch nodesets, so the wclk-to-up measure found no rising edge and signoff voided the run.
  The decisions were right. At these points the operating point falls back to gmin stepping, which
  drops nodesets, so the latch came up set. The bench now holds the latch cleared with ``.ic``
  through each operating point, and the delay reads 503, 777 and 611 ps there and 749.5 ps at ss.

CML hold pairs and selector above 0.3 V of Vbc
  The second-stage selector of cml_mux4 reached 0.312 V at ss and 0.323 V at ss_hot_high, and the hold
  pairs of both CML blocks 0.31 V, since each Vbc is the stage's swing plus overshoot and the swings
  follow rppd and vcc. A reference of 24u in place of 20u in cml_mux4 and cml_mux2 lowers every tail by
  about 12% and the worst Vbc to 0.291 V, with no bit error at five points.

Level shifter overshoot at vdd 1.26 V
  dn reached 1.343 V for about 20 ps at ss_hot_high, where the tail switch opens on a data edge, on top
  of the 55 mV switching overshoot of every gate-drive inverter. 40 fF of cap_cmim on dp and dn holds it
  at 1.320 V but adds up to 35 ps of delay and 21 ps of spread, so it waits for the stress bench's rule.

Planted faults
--------------

Sign bit fault crashed the model
  The first circuit fault for the duty bench swapped the steering of the duty DAC's sign bit, which
  puts code 0 at the bottom of the DAC's range. The model's parameter check then refused the skew
  run (the raw skew and 64 codes of step added up to more than a UI) and the duty bench exited with
  an error at both ss points, which is no catch. The fault now crosses bits 4 and 5 at the steering
  switches. The model sees half the DAC's gain in its run at codes 0 and 32, its duty loop runs out
  of codes and parks, and the duty bench measures the code that the parked lane holds: 26.5 ps at
  ss, 105 C and 18.6 ps at ss, -20 C against 3 ps (``signoff sim`` on a patched copy).

Parked duty loop gave no code
  A model run whose duty loop timed out printed no ``duty_code``, so the duty bench could only fail
  with an error. A parked lane keeps its codes, so the model bench prints the held code in that case
  too and the duty bench measures it, printing ``duty_loop_trained = 0``.
