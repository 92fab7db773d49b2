Design review of the plan
=========================

The lane's plan was read before any design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it by hand, without simulation,
and each fault below was shown with its failing case. The plan was fixed before the blocks were
designed. A second reading of the plan later gave cases S1 to S4, and a reading of the steps that
follow the first lane, with the built project in hand, gave cases T1 to T5. Cases C1 to C5 are the
failures that each block's bench met once at the crossings of the specification's ranges
(doc/crossed_corners.rst). Cases D1 to D5 and N1 to N5 come from a reading of the landed lane and of
its remaining steps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pre-driver biased off keeps its loads on the RC line. At ss, 105 C, with one pre-driver on,
       the far legs see 27, 11 and 5 mV and steer down to 54%, so the 5 Gb/s swing falls under 400 mVppd.
     - blocks the lane
     - An off pre-driver opens its loads through an sg13_hv PMOS in series with each. Every off leg is
       within two segments of an on pre-driver, and every leg input sees at least 150 mV at 105 C.
     - driver bench, row leg_switch with each leg's input swing and share printed; the planted fault
       that leaves the loads on
   * - R2
     - At 5 Gb/s the doubled clock pattern reaches the pad as 1100, whose average is zero for any duty
       code, so the duty loop walks to a rail and times out.
     - blocks the lane at 5 Gb/s
     - The duty step always sends 1010 at one bit per 10 Gb/s UI. A rate change reruns code load and the
       duty loop.
     - logic bench: cold start at 5 Gb/s lands within one step of the 10 Gb/s code, then a rate change
       to 10 Gb/s
   * - R3
     - The edge code was loaded after the duty loop, so the loop ran with every leg split and no
       differential at the pad.
     - blocks the lane
     - Bias up, code load, duty loop, ready, in that order.
     - logic bench monitor: en and the clock pattern are checked in the first word clock of every duty
       loop
   * - R4
     - A transistor lane that trains first costs 28 to 70 CPU minutes a point.
     - breaks the CI budget
     - A bench start state presets ready and the codes found on the model. PRBS7 goes out from the
       first word.
     - lane bench, which prints the bits simulated, the first compared bit and its CPU seconds
   * - R5
     - With 28 uA a reference, a 2 pF reference node takes 66 ns to charge, and data came back
       8 word clocks after the tails, so no swing was defined at 30 ns.
     - breaks a row (wake_settle)
     - References stay charged in idle, tail_en switches each tail in its emitter or source leg, and
       tails, clocks and data return in one word clock.
     - every gated block has its tail_en switch; wake bench at ss, 105 and -20 C, printing settle_ns
       with each block's supply current and each reference settling
   * - R6
     - An edge aimed at 0.28 UI falls under 0.2 UI at ff once the kit's RC and transit time move by 20%.
     - breaks rows (rise and fall at ff)
     - Aim at 0.30 UI at tt and freeze the codes only after ss and ff are measured.
     - driver bench, rows rise and fall at both rates, every corner
   * - R7
     - At the slow corner's 648 mVppd a 4 mV detector offset is worth 2.5 ps, a bang-bang loop can stop
       a whole step off, and a single 10 ns pole leaves millivolts of ripple sampled at one phase.
     - degrades margin
     - Detector held to 3.2 mV, a 7-bit DAC of about 0.55 ps a step, the loop ends on the rounded mean
       of four reversals, and the filter has two sections.
     - duty bench at ss, both temperatures (row duty_corrected); detector bench over 20 samples; the
       clock phase sweep of the detector (make detector-phase) at tt, within 0.0075 ps
   * - R8
     - The kit draws one area factor for each npn13G2 instance whatever its Nx, so a single input pair
       has about 3.7 mV of offset sigma and the worst of 20 samples is near 4 ps.
     - breaks a row (detector_offset)
     - Preamp input pair of at least 16 separate instances a side with a gain of at least 16.
     - detector bench, row detector_offset, 20 samples at tt, with the preamp's share printed
   * - R9
     - An sg13_lv tail under a pair that is switched off floats to about 2 V, and an unbiased preamp
       follower puts 2 V on StrongARM gates.
     - degrades margin over life
     - NMOS tails are sg13_hv or kept down by a trickle, and the preamp stays biased in idle.
     - block benches print their largest sg13_lv voltage; the stress bench is not built yet
   * - R10
     - An npn tail under a two-level stack at ss, -20 C and 2.375 V would run with 0.53 V of Vbc.
     - degrades margin
     - NMOS tails under followers and two-level stacks, npn tails only in single-level stages.
     - block benches at ss, -20 C; the stress bench is not built yet
   * - R11
     - A 2:1 stage without retiming switches lanes at the instant all eight 1.25 Gb/s lanes change.
     - breaks a row (prbs_corners)
     - Every 2:1 stage of both trees retimes its own inputs with a flip-flop, and a flip-flop and a
       latch.
     - lane bench bit compare; the retiming sweep (make retime): a window of 787.5 ps and at least
       222 ps of margin each side at tt, ss, ss at -20 C and ff
   * - R12
     - The power table left out the ten leg followers, 7 mA of vcc.
     - degrades margin (energy_stretch)
     - Followers budgeted. The stretch row needs cml_mux4 at 4 mA and the followers at 0.5 mA.
     - lane bench, which prints each block's supply current
   * - S1
     - The lane has no input for the port's own data. Every row uses PRBS7 or the clock pattern, so a
       lane that can carry no traffic would pass them all.
     - blocks use of the lane
     - A tx_data input on wclk and a data setting of the pattern. At 5 Gb/s bits 31 to 0 are sent, each
       twice.
     - logic bench case with a payload sequence that is not PRBS
   * - S2
     - The clock pattern reaches the pad after the detector filter has settled on the zeros of code
       load, so the first decision can take the wrong sign and the loop ends a quarter of the clock
       error off (3.6 ps from a 15 ps error).
     - breaks a row (duty_corrected)
     - Send the clock pattern for 32 word clocks before the first decision and drop the first reversal
       before the four that are averaged.
     - logic bench, cold training with 45/55 and 55/45 clocks
   * - S3
     - A rate change written while the lane is idle retrains on a dead pad, walks the duty code to its
       end and parks the lane with it. Idle set during the duty loop does the same.
     - blocks the lane after idle
     - Idle takes effect only in ready, and a rate change made in idle waits for release and then
       retrains with tails and clocks on.
     - logic bench cases: idle set during the duty loop, and a rate change written in idle
   * - S4
     - All rows sit in a configuration of kind models, which neither runs DRC and LVS nor insists on
       the extracted driver, so a driver layout with a spacing error would pass.
     - breaks sign-off of the drawn block
     - A configuration of kind analog for the drawn driver, with the driver's rows, and driver and lane
       benches that read its extracted netlist and fail without it.
     - not built yet (the driver is not drawn yet)
   * - T1
     - A row of the slow corner at both temperatures simulates 105 C twice beside the corner's own
       point, so the lane, driver and wake benches run at five points, and with the 1 us
       pseudo-transient operating point and block runs repeated in every script CI comes to well over
       150 CPU minutes against 120 minutes on 2 cores.
     - breaks CI
     - Each such row is split into the corner's own 105 C point and a twin named _cold at -20 C, so
       each bench runs at four points. Lane points are held to 25 CPU minutes with block runs of at
       most 2, duty mismatch is read from the pad's crossings in a short run, and the design notes
       keep a table of bench, points and CPU minutes.
     - .ci/run prints its total CPU minutes, and each lane point prints its CPU seconds
   * - T2
     - Once the driver is drawn every bench simulates its extracted netlist, which a patch to the
       driver's schematic does not touch, so the planted load-switch fault is no longer caught.
     - breaks CI
     - The load-switch slip moves into the layout script as the layout fault, and a new circuit fault
       goes into a block that stays schematic.
     - faults check: the load-switch gates drawn to gnd (LVS of the driver) and the duty DAC's bits
       4 and 5 crossed in the clock buffer (duty bench)
   * - T3
     - The extracted driver is flat (xleg0/fp becomes xleg0_fp), and probes in a command's own deck
       are not renamed, so every driver row would fail with no such vector.
     - blocks the driver rows
     - The driver bench finds its probes under the flat names, with a test on a small flat netlist.
       Each side of a leg pair is drawn as one device.
     - driver bench on the extracted driver at every corner; tests of the probe names on a small
       flat netlist
   * - T4
     - A crossed preamp output inverts every decision but leaves the trip point, so no row sees it,
       and a training time read at the end of a run that timed out passes at 17 us.
     - breaks CI and hides a sign slip
     - The detector's block run drives its input either side of the trip point and hands the
       decision's sign to the model. training_us is the run length (at least 40 us) when ready is
       never reached.
     - model bench at every corner with the planted crossed-preamp fault; logic bench case where
       calibration can't succeed (time-out flag, its step and the held codes)
   * - T5
     - d_cosim holds its outputs at 0 through the operating point and the lane's front inverts them,
       so a wake bench built on the lane deck would start running with tails on, and read a settling
       time near 0.
     - a row passes falsely (wake_settle)
     - The wake bench drives tail_en and clk_en low at its operating point and fails if any gated
       block draws more than 1% of its running current at time 0.
     - wake bench at every corner, which prints each gated block's idle and running current
   * - C1
     - In idle with vcc at 2.625 V and 105 C the driver's sg13_lv tail drains sit two Vbe under vcc,
       1.51 V from drain to bulk.
     - degrades margin over life
     - An sg13_hv guard under each tail, gated from the cascode node, holds them at vdd but costs the
       ss swing (876 to 750 mVppd) and the ff edge (0.211 UI). It waits for the stress bench and the
       drawn driver.
     - not built yet (stress bench); listed in signoff/pending
   * - C2
     - The detector's first preamp stage reaches 0.318 V of Vbc with rppd at wcs, -20 C and high rails.
     - degrades margin
     - First-stage loads of 43.3 um and second-stage loads of 14.3 um bring it to 0.289 V.
     - the crossed-corner run of the detector's block testbench (not in CI)
   * - C3
     - cml_mux4's second-stage selector reaches 0.323 V of Vbc at ss, 105 C with high rails (0.312 V at
       the locked ss), and cml_mux2's hold pair 0.313 V.
     - degrades margin
     - A 24 um reference in each block brings them to 0.291 V with no bit error. It waits for the
       stress bench, since it also lowers the serialiser's swing.
     - not built yet (stress bench); listed in signoff/pending
   * - C4
     - The level shifter's gate drive overshoots to 1.343 V for about 20 ps at ss, 105 C with high rails.
     - degrades margin over life
     - 40 fF on each gate node holds it at 1.320 V but adds up to 35 ps of delay. It waits for the
       stress bench's rule.
     - not built yet (stress bench); listed in signoff/pending
   * - C5
     - The detector's block testbench finds no rising edge of up at three hot crossings, so its delay
       figure is void there.
     - testbench only
     - Clear the latch before the first wclk edge.
     - duty_detector block testbench (D5)

Review of the drawn driver and the lane at its corners
------------------------------------------------------

Once the driver was drawn and the lane trained on the model, the landed lane was read as at a design
review: its circuits, the driver's layout, and the benches with their pad and far-end waveforms from a
clean-clone CI run of commit 7eb4834, read again by scripts outside the project. The lane and duty
figures below come from that run, or from a longer lane run of the same commit where a case says so,
with the extracted driver and every other block as a schematic. Cases D1 to D5 come from that reading.
A reviewer who had no part in the plan then read the two remaining steps (the logic's flow with its CI
budget, and the stress bench, 5 Gb/s lane, datasheet and release) against the built project and found
N1 to N5. Each fix belongs to the step that it concerns, and no limit moved.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The lane sends about 160 static zeros before PRBS7, so each driver pair starts thermally
       unbalanced. Read from the pad's crossings with the trained code and the 45/55 clock, the
       even/odd mismatch falls across the compared bits from 12.8 to 0.1 ps at ss, 105 C and from 9.5
       to 2.8 ps at ss, -20 C. A longer lane run reads +4.0 and +4.3 ps at the two ss points over two
       whole PRBS7 periods, where the duty bench, which steps its code in 2 ns before reading, prints
       -1.65 and -0.98 ps for the same codes.
     - a row passes falsely (duty_corrected)
     - A fill that keeps the driver and the final mux toggling from the operating point (the clock
       pattern). The cause of the 5.6 ps gap is found and mended, in the circuit or in the model's
       skew parameters, and the duty bench reads from runs that start at their code.
     - lane bench evenodd_mismatch_ps and evenodd_prbs_ps at every point; a recorded two-period lane
       run at both ss points; duty bench at both ss points
   * - D2
     - The model's far-end eye height differs from the transistors' by 0.9% at tt, 4.6% at ff, 6.7% at
       ss, -20 C and 15.1% at ss, 105 C (256 against 223 mV) over the CI window. Over 300 bits of a
       longer lane run it is 21.9% at ss, 105 C, and 16.6 to 19.1% over the settled bits alone, so the
       start-up transient is not the whole cause.
     - a row passes only on its window (model_agreement)
     - Compare the model's and the transistors' far-end waveforms bit by bit, and put what the model
       lacks at the slow corner into it from a block run.
     - lane bench model_error_pct at every point
   * - D3
     - The driver rows come from a 50 ohm bench source at CML levels. Through the real front, the
       lane's pad shows 20-80% edges of 0.284/0.292 UI at tt and 0.366/0.369 UI at ss, 105 C, within
       0.012 UI of the driver bench at every point, but on only two transitions each.
     - degrades confidence in the edge rows
     - The lane prints the pad's edges and swing over the transitions between runs of at least two
       equal bits (16 a PRBS7 period).
     - lane bench pad_rise_ui, pad_fall_ui and pad_swing_mvppd at every point, beside the driver bench
   * - D4
     - driver.py takes the clock source and DAC pins from duty.py, duty.py takes the detector lines
       from driver.py, and modelflow.py takes ten names from driver.py. A change to one bench's deck
       reaches the others unseen.
     - maintainability
     - One module beneath the three holds the driver's deck pieces, as lanedeck.py does for the lane.
     - tests/test_bench_imports.py; driver bench figures unchanged
   * - D5
     - At three hot crossings the detector's block testbench leaves its latch set after the operating
       point, so up never rises and the delay figure is void. The decisions are right.
     - a block figure is lost
     - The bench holds the latch cleared with .ic through each transient's operating point and
       releases it at t=0, 300 ps before the first wclk edge.
     - duty_detector block testbench at tt, ss, ff and the three hot crossings: every decision right,
       wclk to up 371 to 778 ps
   * - N1
     - reg_rdata is a read multiplexer of reg_addr with no flop, so half a word clock of input and of
       output delay leaves it no time. rx_word passes a 64-bit population count, the lock compare and a
       16-bit saturating add, about 5.5 ns at the slow Liberty against 3.2 ns.
     - breaks rows (setup_slow, setup_fast)
     - Register reg_rdata and the checker's input at the block's edge, and state each port's budget as
       a share of the period. The logic bench and the model take the added latency.
     - The flow bench (``benches/flow.py``) on the routed block at both corners with the SDC of
       ``flow/lane_logic.sdc``. Its first runs showed that the checker's path was about 10.7 ns at the
       slow corner, since the expected word came from a 64-step run behind a rate select. The checker
       now prepares its expected word a word clock ahead, counts in a tree and adds a word clock later,
       and each generator keeps its next word in a register. The logic bench passes with the added read
       latency (wake_word_clocks 8).
   * - N2
     - The planned stress states sit at ss, -20 C in operation and at ff in idle, where the crossings
       stayed within ratings. The overstress showed with ss or ff devices at 105 C and high rails, and
       with fast devices and slow passives: 1.343 V in level_shifter, 0.323 V of Vbc in cml_mux4 and
       1.506 to 1.543 V on the driver's idle drains.
     - passes falsely on device ratings
     - Run the stress states at those crossings too, from a private configuration, as make stress,
       and record the results.
     - ``make stress`` (``benches/stress.py``) at ss and -20 C, ff, tt with iref missing and with vcc
       first, ss_hot_high, ff_hot_high and passives_slow_devices_fast, recorded in ``doc/stress.rst``.
       The driver's idle drains and the level shifter stay within ratings there, and the devices that
       do not are listed in ``signoff/pending``.
   * - N3
     - Holding each code of the model's skew run for the 12 ns that self-heating needs, instead of
       1.2 ns, makes it about ten times longer in 14 block-run sets a CI run. The lane's compared window
       starts on an odd bit of an odd-length period, so a parity count can flip the sign.
     - breaks CI; a row passes falsely
     - Each code of the skew run and of the duty bench starts from its own operating point with the
       pattern at its crossing. Parity is counted from bit 0 of the first word, with a test at code 0
       where the sign is known.
     - duty bench and the model's skew run from runs that start at their code; the lane's evenodd test
       at code 0
   * - N4
     - An unmet row stands at a release only through out_of_reach on its own locked row, naming three
       attempt records, so attempts kept in the design notes alone can't serve.
     - blocks the release
     - Each attempt of a row still pending is kept as a record of its own, and out_of_reach is added
       to the locked row before the release run.
     - ``doc/attempts/`` holds one record for each attempt at every open item. Every locked row is
       met, so none waits for out_of_reach. ``signoff run --release`` on both configurations is
       recorded in ``doc/release.rst``.
   * - N5
     - cmos_mux4 samples ser2's d on hclk after its clock gate (about 145 ps at tt), and its bench
       prints margins at a fixed launch rather than setup and hold. The detector's up arrives 0.37 to
       0.75 ns after wclk at the locked corners, not 1 ns, so a 1 ns minimum input delay hides a hold
       race at ff.
     - breaks rows or passes falsely (setup, hold)
     - A setup and hold search on cmos_mux4's first stage at ss and ff gives the output delays, and up
       takes 0.37 ns minimum and 0.75 ns maximum.
     - cmos_mux4 block testbench at tt, ss and ff (setup -43.9 to -36.7 ps, hold 70.3 to 109.3 ps,
       ``doc/blocks.rst``), whose worst values are the output delays on d in ``flow/lane_logic.sdc``;
       the flow bench's hold slack at both corners.

Review of the built specification and of the steps beyond it
------------------------------------------------------------

With every locked row met, the landed lane (716a015) was read again as at a design review: a
clean-clone CI run, the lane's pad and far-end waveforms read by scripts outside the project, and the
lane at both ss points run for 381 compared bits. That reading gave E1 to E4. A reviewer who had no
part in the plan then read its section on de-emphasis and more drawn blocks against the built
project and found B1 to B5, whose steps come after E1 to E4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At the code that the logic found on the model the lane's pad read -3.56 ps of fitted PRBS7
       even/odd mismatch over the compared bits at ss, -20 C (code 47) and -4.02 ps over the two
       PRBS7 periods after them, while the duty bench passed duty_corrected at -0.79 ps for the same
       code. Every CI point read -1.4 to -3.6 ps in the lane, always the same sign.
     - a binding row passes falsely
     - The duty bench and the model's skew runs drove the clock buffer with a clock of linear ramps
       and ideal references, where the lane has its tanh-of-sine c5g and the bias block. Both now take
       the lane's. With the reworked CML serialiser and detector the model's codes move from 44, 38, 47
       and 48 to 40, 36, 42 and 44 (tt, ss, ss at -20 C, ff), the lane reads -0.51 and -0.94 ps at the
       two ss points in CI, and bench and lane agree within 0.5 ps (``doc/duty.rst``).
     - locked rows duty_corrected_lane and duty_corrected_lane_cold on the lane bench at both ss
       points in CI; recorded 381-bit lane runs at both ss points (``doc/runs/``)
   * - E2
     - The duty deck read -1.20 ps after 25.6 ns with the bench's solver and -2.69 ps with the lane's
       references, c5g and solver, so half the row's limit rested partly on solver settings that no
       reference had checked.
     - a row's figure has an unknown error
     - The duty deck at ss, -20 C over 25.6 ns at both deck forms, at each bench's solver and at a
       reference (trapezoidal, reltol 1e-4, steps of at most 0.5 ps). The bench's solver is within
       0.03 ps of the reference, the lane's within 0.24 ps and the skew runs' within 0.03 ps, so each
       keeps its settings. The gap between bench and lane was the deck (E1), not the solver.
     - ``make convergence``; the table in ``doc/duty.rst``
   * - E3
     - make stress found the duty detector over its ratings at six of seven points (first-stage Vbc
       0.444 V, StrongARM outputs 1.393 V, latch NOR2 1.468 V) and the CML serialiser's Vbc at up to
       0.341 V. The detector's mend waited on a constraint of 0.75 ns that only restated the old bench
       figure, and the CML mend on the duty bench's operating point at ss, 105 C.
     - reliability of the product
     - The detector's mend with up constrained from 0.40 to 2.0 ns after wclk, the flow rerun and the
       detector bench reading 2 ns after the edge. The CML serialiser's shorter loads, with the duty
       bench starting each run away from -20 C from a nodeset of every node, taken from a short run
       of the same code at -20 C.
     - make stress at its seven points (``doc/stress.rst``, ``doc/runs/stress.csv``); flow rows;
       detector offset row; duty rows at both ss points
   * - E4
     - ``make driver RATE=5G EN=10101`` and ``make lane RATE=5G`` printed good figures and exited 1,
       because every row naming their bench judged the run, and ``make lane`` also ran a -20 C twin at
       tt. The planted faults' patches applied at offsets of 6 to 68 lines. The stress record and the
       datasheet named a folder of the machine that ran make stress.
     - usability, and a fault check at risk
     - Make targets run their bench under another name from a copy of the configuration, so only the
       asked point runs and the bench's own exit code stands. The patches are renewed with no offset.
       Runs are named by make target and commit.
     - ``tests/test_point_config.py``; ``make driver RATE=5G EN=10101`` and ``make lane RATE=5G`` at
       tt, each exit 0; the faults check in CI
   * - B1
     - A sign-sign adapter stops at code 5 or 6 (10 or 11 on the long channel) where the sweep's best
       eye is at code 8 (14), with no reversal to send done.
     - misses two planned rows
     - Accumulate the signed product e[n] d[n-1] over whole PRBS7 periods, with a dead band in mV,
       and send done after four reversals or three sums inside the dead band.
     - not built yet
   * - B2
     - Five more trained-tap lane points would take CI to 185 to 198 CPU minutes and past 26 minutes
       of wall time.
     - breaks CI
     - Five lane points in all, the 1.2 times row on the model, and the long channel at ss, -20 C as
       a recorded make target.
     - not built yet
   * - B3
     - Equal 0.5 mA post-cursor units reach only 7.7 to 8.2 dB at ss.
     - misses a planned row
     - Thermometer units that fall in size, about 7.9 mA in all, mirrored from the legs' reference at
       the legs' drain voltage.
     - not built yet
   * - B4
     - The post-cursor step reaches the pad 15 to 20 ps early, because its path lacks the main
       path's pre-driver, follower and line segments.
     - costs margin; a model row at risk
     - driver_post takes the leg's own input chain, and the model takes the post delay measured at
       each corner.
     - not built yet
   * - B5
     - tap_timeout rises falsely when idle or a rate change falls inside the 20 us after the first
       request.
     - a false failure flag
     - One timer a rate that counts only in ready, started by that rate's first request.
     - not built yet
