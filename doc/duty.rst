Duty correction
===============

A 45/55 clock at 5 GHz gives the pad about 20 ps of even/odd UI mismatch at 10 Gb/s, on top of the
chain's own few ps. The clock buffer's 7-bit DAC moves the crossing of its output, and the duty loop in
``lane_ctrl`` steps the code on the detector's decision while the logic sends the clock pattern (even bits
1, odd bits 0). A higher code shortens the even UI at the pad, so the loop adds one to the code when
``up`` is 1. The logic's loop and its time-outs are in ``doc/logic.rst``, and the detector in
``doc/blocks.rst``.

Duty DAC
--------

The code is a sign bit (duty6) and six binary bits. Each bit steers its weight of unit current sinks
between the ramp stage's two nodes, and one unit always sits on the down side, so code c puts 2c units
of difference between mid_n and mid_p. That current offsets the ramp, and the crossing moves by about
the ratio of DAC current to ramp tail current times the ramp time.

The ramp time follows rppd and cap_cmim, and the slow npn13G2 at 105 C lengthens it further at ss. When
the units were copied from ib, which is 100 uA at every corner, the step at the pad on the extracted
driver was 0.32 ps a code at ff and 0.71 ps at ss, 105 C (codes 0 to 32). At ff the 63 codes then
covered only 21.8 ps against a raw skew of 21.9 ps, and the model's duty loop parked at code 63.

The units now copy a reference of their own, vcc over a 530 um rppd into a diode of two units. Its
current falls as rppd rises and follows vcc, which is low at ss and high at ff, so it takes most of the
corner spread out of the step. A unit moves by 0.5% for 10 mV of vcc. The loop trains with whatever
step it finds, so this only scales the range. The reference stays on in idle and draws 6 to 9 uA of vcc,
which puts the clock buffer's idle vcc current at 0.54% of its running current at ss, 105 C and 0.62%
at tt in the wake bench. The output swing does not change. In the block testbench at ff it is 597 mVppd
as before, and the larger DAC current raises the vcc current from 4.75 to 4.91 mA.

The unit current comes from a DC sweep of the DAC's differential current over all 128 codes in the
clock buffer alone:

=============== =================== ===================
Point           Unit current, uA    Copied from ib, uA
=============== =================== ===================
ff, -20 C       4.08                2.99
tt, 27 C        3.34                2.89
ss, 105 C       2.73                2.76
ss, -20 C       2.69                2.75
=============== =================== ===================

The same sweep shows the DAC monotonic at all four points. The largest step is at the sign carry
(code -1 to 0), 4% over the mean at ff, 7% at tt, 11% at ss, 105 C and 21% at ss, -20 C.

Steps over corners
------------------

The model's loop uses the step of the model's skew run. The table is from the earlier skew run, which
held codes 0 and 32 for 1.2 ns each in one run. The step from 32 to 63 and the range are from the same
deck with codes 0, 32 and 63 (and 48 at ss). Every figure is on the extracted driver.

=============== ========= ============ ============ ========= ======= ==========
Point           Raw skew  Step 0-32    Step 32-63   Range     Code    Training
                (ps)      (ps a code)  (ps a code)  (ps)      found   (us)
=============== ========= ============ ============ ========= ======= ==========
ff, -20 C       21.86     0.441        0.500        29.6      50      3.14
tt, 27 C        23.70     0.526        0.546        33.8      46      2.94
ss, 105 C       28.07     0.682        0.738        44.7      42      2.74
ss, -20 C       25.57     0.539        0.576        35.1      48      3.05
=============== ========= ============ ============ ========= ======= ==========

The step at ss, 105 C is now 1.55 times the one at ff, against 2.24 with units copied from ib, whose
runs gave 0.318 ps a code, code 63 and no training within 40 us at ff, and 0.713 ps a code and code 40
at ss, 105 C.

Reading a code
--------------

The npn13G2 self-heating (about 11 K/mW, settling over several ns) remembers how each pair was biased
at the operating point. If the clock is held at its own crossing there, the DAC's offset at a code far
from 0 puts the clock buffer's output pair fully on one side, and the pairs take tens of ns to even
out. A code stepped in while the clock runs starts off balance in the same way. So the duty bench and
the model's skew run read every code from a run of its own, with the code held from the operating
point on and the clock centred there. A proportional loop sets the clock's input offset through the
operating point so that the clock buffer's output (ckp - ckn) sits at its crossing, and lets go at
the first time step.

Duty bench deck held at one code for 18 ns, schematic except the extracted driver, ``signoff sim`` at
ss, 105 C. Even UI minus odd UI at the pad over 2 ns windows:

=========== ===================== ================ ==========
Window      Code 40, clock held   Code 40, clock   Code 0
(ns)        at its crossing (ps)  centred (ps)     (ps)
=========== ===================== ================ ==========
1.6-3.6     -20.13                -2.41            +28.43
3.6-5.6     -17.41                -2.48            +29.11
5.6-7.6     -15.19                -2.58            +29.59
7.6-9.6     -13.26                -2.65            +30.01
9.6-11.6    -11.62                -2.70            +30.37
11.6-13.6   -10.25                -2.75            +30.68
13.6-15.6   -9.07                 -2.79            +30.93
15.6-17.6   -8.09                 -2.82            +31.15
17.6-19.6   -7.27                 -2.85            +31.33
=========== ===================== ================ ==========

Centred, code 40 settles within 0.1 ps over its first 4 ns. Code 0 reads the same either way (within
0.03 ps) and keeps drifting by about 0.5 ps a window, because the 45/55 clock heats the two sides of
each pair unequally once it runs. Only a long run settles it. The raw figure has only to show that the
45/55 clock reaches the pad (at least 10 ps), so we read it in the short run as it is.

The model's skew run reads codes 0 and 40, each from a run of 1.275 ns over its last 0.7 ns, which
holds two whole periods of the pattern from any phase. (It ended at 1.2 ns with the earlier bench clock;
the lane's c5g crosses later in its period, and the end moved with it, see Convergence.) The corrected codes land at 36 to 50 over the
corners, and a code near the answer reads near-settled where code 0 does not. The clock-to-pad delay
comes from the code 0 run. The window must lie after the start-up edges and before their reflection
from the far end is back at the pad. In 4 ns runs of the skew deck at ss, 105 C (schematic except the
extracted driver), 0.7 ns windows ending from 1.0 to 1.6 ns read code 0 at 26.8 to 27.4 ps and code 40
at -2.59 to -2.52 ps. Windows ending from 1.7 to 2.3 ns are moved by up to 0.6 ps by the reflection,
and later ones read code 40 within 0.17 ps of the early windows while code 0 creeps up to 28.9 ps at
4 ns. The shortest sound run is about 1.1 ns. The step read at 1.2 ns (-0.740 ps a code) is within 4%
of the one read at 2.4 ns (-0.765), and the ratio of raw skew to step, which sets the code, is 36.6
from either window. At ss, -20 C the same runs show the same pattern, with ratios of 44.3 and 43.9.

The model flow that the duty bench runs at each point (``signoff sim signoff/lane.toml duty --corner
ss``, extracted driver) gave these raw skews, steps and codes with the earlier skew run and with the
present one:

=============== =================== =================== ============== ==============
Point           Codes 0 and 32      Codes 0 and 40      Code found,    Code found,
                stepped in one run  each on its own     earlier        present
                (ps, ps a code)     (ps, ps a code)
=============== =================== =================== ============== ==============
ss, 105 C       27.05, -0.677       27.10, -0.740       40             37
ss, -20 C       23.99, -0.520       24.12, -0.545       46             45
=============== =================== =================== ============== ==============

Convergence
-----------

A duty figure is a difference of two crossings a few ps apart, so the solver's own error can matter
as much as the circuit. We held the duty deck at ss, -20 C and code 47 for 25.6 ns and read the even/odd
mismatch over 2 ns windows from 1.6 ns, at two forms of the deck and three solvers (``make
convergence``, which runs ``benches/convergence.py`` through a copy of the lane's configuration, on
b10e1cb, every block from its schematic except the extracted driver):

* the bench form: the duty bench's deck as it was, with ideal 100 uA references and a c5g of linear
  42 ps ramps;
* the lane form: the same deck with the lane's bias block and the lane's c5g (tanh of a sine, 25 ps
  from 20 to 80%);
* the bench's solver (trapezoidal, default reltol, steps of at most 2 ps), the lane's (gear, reltol
  1e-3, trtol 3, steps of at most 5 ps) and the reference (trapezoidal, reltol 1e-4, steps of at most
  0.5 ps).

Even UI minus odd UI at the pad, in ps:

=========== ========= =========== ========= ========= =========== ========= ==========
Window      Bench     Bench form, Bench     Lane      Lane form,  Bias      Lane c5g
(ns)        form,     reference   form,     form,     reference   block     alone,
            bench's               lane's    lane's                alone,    bench's
            solver                solver    solver                bench's   solver
                                                                  solver
=========== ========= =========== ========= ========= =========== ========= ==========
1.6-3.6     -0.72     -0.75       -1.30     -2.90     -2.66       -1.23     -2.17
3.6-5.6     -0.86     -0.89       -1.36     -2.92     -2.77       -1.39     -2.27
5.6-7.6     -0.99     -1.02       -1.51     -3.06     -2.83       -1.53     -2.33
7.6-9.6     -1.09     -1.11       -1.64     -3.08     -2.86       -1.63     -2.35
9.6-11.6    -1.16     -1.18       -1.64     -3.10     -2.88       -1.70     -2.37
11.6-13.6   -1.21     -1.24       -1.77     -3.09     -2.90       -1.76     -2.39
13.6-15.6   -1.26     -1.29       -1.75     -3.11     -2.92       -1.81     -2.40
15.6-17.6   -1.30     -1.33       -1.79     -3.13     -2.94       -1.86     -2.42
17.6-19.6   -1.34     -1.36       -1.90     -3.12     -2.95       -1.90     -2.44
19.6-21.6   -1.36     -1.40       -1.85     -3.19     -2.97       -1.93     -2.45
21.6-23.6   -1.39     -1.42       -1.91     -3.19     -2.99       -1.96     -2.47
23.6-25.6   -1.42     -1.45       -1.97     -3.21     -3.00       -1.98     -2.48
=========== ========= =========== ========= ========= =========== ========= ==========

The bench's solver stays within 0.03 ps of the reference in every window, and the lane's within 0.24 ps
of it on the lane form (0.16 to 0.24 ps, steady from the first window to the last). Both are inside
the 0.3 ps that a timing bench may be off. The lane's solver is 0.55 ps off on the bench form, whose
PWL clock sets a breakpoint at every ramp corner (the likely reason, not traced), but no bench runs
that combination.
The reference runs cost 17 to 18 CPU minutes each against 3 to 6 for the others.

The solver does not explain the gap between the bench and the lane. The deck itself does: the lane's
c5g moves the figure by 1.45 ps in the first window and 1.06 ps in the last, and the bias block's
currents (99.75, 96.7 and 99.1 uA to the clock buffer, cml_mux2 and the driver against 100) by
0.51 to 0.56 ps, both the same way. Together they take the bench form from -0.75 to -2.66 ps in the
first window, at the reference. The two clocks cross at the same times but differ in slope and shape
around the crossing, which we take to reach the ramp stage's crossing through the input followers;
this was not traced further. Neither clock is the silicon's, and the row that matters is read on the
lane, so the duty bench and the model's skew runs now take the lane's c5g and bias block (``lanedeck.C5G``,
``lanedeck.bias_lines``). The drift over the 24 ns is 0.34 ps on the lane form against 0.70 ps on the
bench form. It is the npn13G2 self-heating of the clock buffer's and cml_mux2's pairs settling from
the centred operating point, with the clock buffer's cascode gate (5.4 pF) rising by 12 mV over the run.

The model's skew runs read a deck of their own over 0.575 to 1.275 ns. At ss, -20 C their solver
(trapezoidal, steps of at most 1 ps) against the reference gives (``CONVERGENCE_FORM=skew``, same
configuration):

SKEW1.6-3.6     -0.72     -0.75       -1.30     -2.90     -2.66       -1.23     -2.17
3.6-5.6     -0.86     -0.89       -1.36     -2.92     -2.77       -1.39     -2.27
5.6-7.6     -0.99     -1.02       -1.51     -3.06     -2.83       -1.53     -2.33
7.6-9.6     -1.09     -1.11       -1.64     -3.08     -2.86       -1.63     -2.35
9.6-11.6    -1.16     -1.18       -1.64     -3.10     -2.88       -1.70     -2.37
11.6-13.6   -1.21     -1.24       -1.77     -3.09     -2.90       -1.76     -2.39
13.6-15.6   -1.26     -1.29       -1.75     -3.11     -2.92       -1.81     -2.40
15.6-17.6   -1.30     -1.33       -1.79     -3.13     -2.94       -1.86     -2.42
17.6-19.6   -1.34     -1.36       -1.90     -3.12     -2.95       -1.90     -2.44
19.6-21.6   -1.36     -1.40       -1.85     -3.19     -2.97       -1.93     -2.45
21.6-23.6   -1.39     -1.42       -1.91     -3.19     -2.99       -1.96     -2.47
23.6-25.6   -1.42     -1.45       -1.97     -3.21     -3.00       -1.98     -2.48

Every timing bench therefore keeps its settings: the duty bench and the skew runs the trapezoidal
rule at steps of at most 2 and 1 ps, the lane gear at steps of at most 5 ps. The lane's window runs
to 29.6 ns, past the 25.6 ns of the table, where the lane's solver held its difference to the
reference steady at 0.16 to 0.24 ps.

Duty bench
----------

The duty bench (``benches/duty.py``) runs clock_buffer, cml_mux2 and the driver at the stored 10 Gb/s
code, with the detector on the pads and the channel and receiver as the load. The bias block feeds
the references as in the lane, the 45/55 clock is the lane's c5g (tanh of a sine, 25 ps from 20 to
80%) through 50 ohm, and cml_mux2's inputs are held from CML bench sources (E at 1, O at 0), so the
pad carries 1010. Away from -20 C each run starts from a nodeset of every node, taken from a short
run of the same deck and code at -20 C (Operating point, below). Code 0 gives the raw figure and the
code that the logic found on the model at that corner gives the corrected one, each from its own centred run as above. The mismatch is the even
UI minus the odd UI from the pad's crossings over 4 ns from 1.6 ns, since the far end's reflection
reaches the pad at about 1.4 ns. The bench prints it signed (``raw_skew_ps``, ``skew_ps``) and as a
magnitude (``raw_mismatch_ps``, ``mismatch_ps``), and prints each 2 ns half and their difference
(``raw_halves_ps``, ``halves_ps``). A corrected read whose halves differ by more than 0.3 ps is
reported on stderr as not settled, but the bench does not fail for it.

With the extracted driver and the other blocks from their schematics (``signoff sim
signoff/lane.toml duty --corner ss``):

=============== ====== =============== ============== =============== ============== ======
Point           Code   Raw, signed     Raw halves     Corrected,      Corrected      CPU s
                       (ps)            (ps)           signed (ps)     halves (ps)
=============== ====== =============== ============== =============== ============== ======
ss, 105 C       37     +28.80          28.46, 29.14   +0.04           0.04, 0.03     514
ss, -20 C       45     +25.52          25.22, 25.81   -0.70           -0.63, -0.76   315
=============== ====== =============== ============== =============== ============== ======

The corrected reads move by 0.01 and 0.13 ps between their halves, and the raw reads by about 0.6 ps.
The same command on the bench that stepped the found code in gave code 40 and -1.67 ps at ss, 105 C
and code 46 and -1.01 ps at ss, -20 C, for 315 and 208 CPU s. Each code now costs an operating point
of its own, and at ss, 105 C that operating point needs the finest pseudo-transient step.

The model flow that the bench runs for its code already holds code 0 in a run of its own through the
same clock buffer, final mux, driver and channel (the skew run, without the detector, read over its
last 0.7 ns of 1.2 ns). The bench now prints that read as its raw figure (``raw_from_skew_run = 1``)
and runs only the corrected code, which saves an operating point a point. In the clean-clone CI run
of b4cf6e4 the raw figure was 27.10 ps at ss, 105 C and 24.12 ps at ss, -20 C, the corrected one
+0.04 ps (code 37) and -0.69 ps (code 45). With the clock buffer's reference capacitor and smaller
common-mode resistor and the driver's reference detector, the clean-clone CI run of a0a8bd7 gives
28.14 and 25.07 ps raw and +0.30 ps (code 38) and -0.79 ps (code 47) corrected, for 190 and 154 CPU s.
Given ``--code``, the bench runs code 0 itself as before.

Operating point
~~~~~~~~~~~~~~~

At -20 C each code's run takes its operating point from the bench's few nodesets (the references and
the clock input), with the pseudo-transient and the retry ladder of ``tools/spice.py``. At any other
temperature the bench first takes a short run of the same deck and code (one 2 ps step) at -20 C, and
hands its operating point to the run as a nodeset of every node (1731 at ss). The run's own
pseudo-transient then starts from there.

The pseudo-transient starts at 0 V on every node without a nodeset. From the few nodesets at ss,
105 C the clock buffer's input follower (``xclockbuf.xqfp``) went through the npn13G2 self-heating NaN
at the first steps once cml_mux2 had the shorter loads that keep its Vbc under 0.3 V, and whether a code
converged was close to chance. Code 37 converged at the first step of 0.5 ns, 40 at 0.25 ns and 30 and
36 at 0.1 ns, while 0, 10, 20, 50, -10, -20 and -40 failed at every step of the ladder, each in about
8 CPU s. At -20 C the same short run converged at its first step at each of the six codes tried (-64,
-40, 0, 20, 50 and 63). From a cold point, codes 0, 36 and 37 converged at ss, 105 C at their first
step.

Two other starts were tried and are not used. Newton from the operating point of code 37 at 105 C failed
for code 36 with the same NaN (``optran 1 0 0``, which tries Newton before the pseudo-transient). A
pseudo-transient from a nodeset at the run's own temperature went through the NaN in the detector's
follower (``xdetector.xfn``) at the first step twice at -20 C (ss, code 44 from its own point, and ff,
code 46 from code 0's) and converged at the retry with trtol 3. The nodesets hold the named nodes
only, so the npn13G2's internal nodes still start at 0 V. The detector's follower fails the same way at
tt, 105 C from either start: code 37 converged at the third attempt (0.25 ns, trtol 3) both from its
cold point and from the few nodesets, and read -0.042 and -0.037 ps.

The start does not move the read. From the operating point of code 37 at 105 C in place of the cold
one, codes 0 and 36 read 30.284 and 0.924 ps, the same to 1 fs. The runs from the bench's few nodesets
read about 0.05 ps less: 0.869 ps at code 36 (converged at 0.1 ns) and +0.023 ps at code 37 (the duty
bench at ss on 54b686b). We take it that a pseudo-transient started far from the solution leaves the
clock buffer's cascode gate and reference a little short of settled after 400 ns. These figures are
from the bench's own functions run by hand on the ss headers and cells that ``signoff sim`` wrote, with
the circuits of commit 54b686b (schematic, extracted driver), and took about 50 CPU minutes in all.

With the start point (``signoff sim signoff/lane.toml duty --corner ss -j 1``, and ``--corner tt`` and
``--corner ff --at temp=-20`` likewise, commit ce219cd, schematic except the extracted driver):

=============== ====== =========== =========== ================ =========================== ======
Point           Code   Raw, signed Corrected,  Corrected halves Operating point of the      CPU s
                       (ps)        signed (ps) (ps)             corrected run
=============== ====== =========== =========== ================ =========================== ======
ss, 105 C       37     +28.36      +0.076      +0.075, +0.073   first step, cold start      393
ss, -20 C       44     +25.17      -0.223      -0.173, -0.274   first step                  266
tt, 105 C       37     +24.63      -0.042      -0.029, -0.057   third attempt, cold start   352
tt, -20 C       44     +22.73      -0.305      -0.246, -0.365   first step                  282
ff, -20 C       46     +21.40      -1.068      -0.991, -1.144   first step                  245
=============== ====== =========== =========== ================ =========================== ======

Every raw figure comes from the model flow's skew run at code 0. The cold start cost about 30 CPU s at ss,
105 C. At ff, 105 C the bench failed before its own runs (``--corner ff`` on c620447, whose model flow
is the same), in the model flow's detector trip run, the detector alone, whose operating point stopped
at ``xdut.xin1.xa``.

Against the lane
----------------

The lane holds the code that the logic found on the model behind the same 45/55 clock
(``doc/lane.rst``), and the locked rows duty_corrected_lane and duty_corrected_lane_cold read its
pad's fitted PRBS7 figure over the compared bits. Before the duty bench and the model's skew runs took
the lane's c5g and bias block, the lane read -1.43 ps at ss, 105 C (code 38) and -3.56 ps at ss,
-20 C (code 47) in the clean-clone CI run of a0a8bd7, against +0.30 and -0.79 ps on this bench. With
them, and with the CML serialiser's shorter loads and the detector's mend, the model finds codes 36
and 42, and runs of 381 compared bits (552 simulated, ``doc/runs/lane_381_ss.txt`` and
``lane_381_ss_cold.txt``, a24a433, extracted driver) read:

=============== ====== ================= ================= ==================
Point           Code   Lane, compared    Lane, two later   Duty bench,
                       bits (ps)         periods (ps)      corrected (ps)
=============== ====== ================= ================= ==================
ss, 105 C       36     -0.51             -0.40             +0.00
ss, -20 C       42     -0.94             -1.34             -0.53
=============== ====== ================= ================= ==================

The duty bench ran on the same circuits (``signoff sim signoff/lane.toml duty --corner ss``, 6.5 and
5.8 CPU minutes). In the clean-clone CI run of 9b80580, with each code's own start point, the duty bench
reads +0.002 and -0.486 ps and the lane -0.51 and -0.94 ps over the compared bits, at the same codes. Bench and lane now agree within 0.51 ps over the compared bits and 0.81 ps over the
later periods, and the lane moves by at most 0.4 ps from one to the other. What is left is the slow
settling of the self-heating and of the clock buffer's cascode gate that the convergence table shows
on the lane form (0.34 ps over 24 ns), and the real front's data edges, which the bench's static
inputs do not have.

The planted fault ``tests/faults/duty_dac_bits_crossed.patch`` crosses bits 4 and 5 at the steering
switches. At code 40 the model then sees 24 units of DAC current instead of 40, so its loop runs high.
With the fault applied, the same command found code 62 at ss, 105 C and timed out at code 63 at ss,
-20 C, and the duty bench read -22.19 and -12.53 ps there and reported both reads as not settled.

Code sweeps
-----------

Duty bench on the extracted driver with ``DUTY_SWEEP=16,32,48,63``, through ``signoff sim
signoff/lane.toml duty`` at ``--corner ss`` and ``--corner ff`` (each at -20 C and 105 C, because the
duty rows carry both points). Each code is read from its own centred run over 1.6 to 5.6 ns. Even UI
minus odd UI at the pad, signed:

====== ============ ============ ============ ============
Code   ss, 105 C    ss, -20 C    ff, -20 C    ff, 105 C
       (ps)         (ps)         (ps)         (ps)
====== ============ ============ ============ ============
0      +28.80       +25.52       +21.64       +22.76
16     +16.51       +16.35       +14.47       +13.50
32     +4.05        +7.07        +6.90        +3.85
48     -9.26        -2.62        -1.69        -7.01
63     -23.17       -12.52       -11.57       -19.25
====== ============ ============ ============ ============

At ss, 105 C the steps are -0.77 ps (0 to 16), -0.78 (16 to 32), -0.83 (32 to 48) and -0.93 (48 to 63)
on average, so the step where the loop lands (code 37) is about -0.78 ps and the largest is under 1 ps.
At ff, -20 C they are -0.45, -0.47, -0.54 and -0.66 ps, and the 63 codes cover 33.2 ps against a raw
mismatch of 21.6 ps. At ff, 105 C the codes cover 42.0 ps and the largest step is -0.82 ps.

Reads far from the balance point keep moving with the self-heating, and their halves differ by up to
0.68 ps (code 0) and -0.59 ps (code 63) at ss, 105 C, against 0.09 ps or less at code 32 at every
point.
