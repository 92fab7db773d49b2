Design notes
============

Each failure met while the lane was designed, with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

Simulation budget
-----------------

CI may run on a machine with 2 cores and has 120 minutes, so ``.ci/run`` is held under 150 CPU
minutes in all and prints its total at the end. The table gives each bench of ``signoff run`` with
the points that its rows name (a row with ``at = {temp = ...}`` runs at a point of its own) and the
reruns of the planted faults, which repeat their row at every corner.

=========== ======================================== ================== ==================================
Bench       Points                                   CPU min a point    Measured in
=========== ======================================== ================== ==================================
lane        tt, ss, ss at -20 C, ff                  40 to 49           the first lane's landing run
                                                     (57 to 68)         (a clean-clone run of it)
driver      tt, ss, ss at -20 C, ff, and three        not yet measured
            reruns for the load-switch fault
channel     one, no corners                          0.3                the channel bench
=========== ======================================== ================== ==================================

That lane alone comes to 160 to 270 CPU minutes, so the first lane cannot land in this budget. The
target for each lane point is 25 CPU minutes with its block runs and model, and 2 CPU minutes for
the block runs of the model at a corner.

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

Driver
------

Follower tails starved
  A cascode gate at vdd left the follower tails at 0.45 mA. The gate now sits at 0.6 vcc from a
  divider, and the sg13_hv cascode is 40 um wide.

Tails 9% high
  The reference and the tails used different unit fingers. Both now use 2.5 um fingers at 0.5 um.

First RC line too slow
  300 ohm segments with 100 fF gave a 132 ps edge for 00100, because the whole line charged through
  the loads of the one pre-driver that was on. The line is 550 ohm and 18 fF a segment.

Rise and fall 10% apart
  An operating point with the data high left one side of every pair hot, and the HBTs' thermal time
  constant of about 5 ns outlasts the driver bench. The bench stimulus now starts at the crossing.

Open line nodes floated with vdd down
  With vdd down the load switches' level shifters are undefined, and pre-driver Vbc reached 0.95 V.
  A 50 kohm bleeder from each line node to vcc keeps the nodes defined. It costs the farthest off
  node of a code about 3% of its swing.

Leg emitter near the sg13_lv limit in idle
  At ss, 105 C, the idle leg emitter sat at 1.29 V. A 25 kohm trickle brings it to 1.25 V.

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
  At 270 mV of internal swing the hold pairs saw 0.32 V of Vbc. Internal swings are 250 mV.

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
  With a 190 ohm common load resistor the output pair reached 0.27 V of Vbc. It is 260 ohm now.

Lane
----

Operating point of the whole lane
  Newton, gmin stepping and source stepping all fail on the whole lane, and a start from zero with
  ramped rails leaves the bias mirror gate (about 70 pF) charging for 250 ns. ``.ic`` does not hold
  nodes that only OSDI devices load. The lane takes its operating point from ngspice's
  pseudo-transient alone (``optran 0 0 0 1n 1u 0``), which converges in about 150 CPU s.

Series m= in the level shifter
  The level shifter's tail and tail switch used ``m=3`` in series, which the CML blocks had already
  met as a source of NaN operating points. They are sized by width and fingers.

tail_en too weak
  One sg13g2_inv_1 drove tail_en to every gated block and took nanoseconds to rise. tail_en and clk_en
  leave the logic through sg13g2_inv_16.

Lane simulation cost
  The lane costs about 0.1 CPU s a time point, most of it in the PSP model evaluations of the CMOS
  serialiser and the kit cells, so a point is far over the one CPU second a bit of the plan (5.8 CPU s
  a bit at tt). The run keeps three words (179 bits compared) and a 4 ps step limit, and the lane
  bench is given 90 minutes.
