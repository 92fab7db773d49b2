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

The model's skew run holds codes 0 and 32 for 1.2 ns each, and its step is the one that the model's
loop uses. The step from 32 to 63 and the range are from the same deck with codes 0, 32 and 63 (and 48
at ss). Every figure is on the extracted driver.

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

Duty bench
----------

The duty bench (``benches/duty.py``) runs clock_buffer, cml_mux2 and the driver at the stored 10 Gb/s
code, with the detector on the pads and the channel and receiver as the load. The 45/55 clock comes
through 50 ohm with 25 ps edges, and cml_mux2's inputs are held from CML bench sources (E at 1, O at 0),
so the pad carries 1010. Code 0 holds from the operating point and the code that the logic found on the
model at that corner is stepped in while the clock runs. Each mismatch is the even UI minus the odd UI
from the pad's crossings, averaged over 2 ns (from 1.6 ns for code 0, and from 2 ns after the step for
the found code). It prints ``raw_mismatch_ps`` and ``mismatch_ps``.

With the extracted driver (``signoff sim`` of a private copy of the lane configuration with the
driver's layout key):

=============== ======= =============== ================== ========
Point           Code    Raw mismatch    Corrected, signed  CPU s
                        (ps)            (ps)
=============== ======= =============== ================== ========
ss, 105 C       42      29.34           -2.40              257
ss, -20 C       48      26.61           -1.59              220
=============== ======= =============== ================== ========

Both points over-correct. The duty bench reads each code 2 ns after its step, and there its step is 5 to
25% larger than the one the model takes from its 1.2 ns holds, so the model's code is a little high.

Note that the run is short. With the 45/55 clock the raw mismatch at ss, 105 C keeps growing from
27.2 ps at 1.6 ns to 29.8 ps at 12 ns as the npn13G2 self-heating settles (schematic driver), so the
short run reads 2 to 3 ps below what a loop sees after microseconds. The model's skew run is just as
short, so the code that the model finds is consistent with this bench, but the corrected figure is not
yet shown for a lane that has run for microseconds.

The planted fault ``tests/faults/duty_dac_bits_crossed.patch`` crosses bits 4 and 5 at the steering
switches. The model then sees half the DAC's gain between codes 0 and 32, its loop parks at code 63,
and the duty bench reads 19.6 ps at ss, 105 C.

Code sweeps
-----------

Duty bench on the extracted driver with ``DUTY_SWEEP=16,32,48,63``. Code 0 holds from the operating
point and each later code is stepped in while the clock runs. Even UI minus odd UI at the pad, signed,
each over 2 ns starting 2 ns after its step (code 0 over 1.6 to 3.6 ns).

====== ================ ================
Code   ss, 105 C (ps)   ff, -20 C (ps)
====== ================ ================
0      +29.34           +22.72
16     +17.98           +15.79
32     +5.79            +8.04
48     -7.34            -1.04
63     -21.24           -11.54
====== ================ ================

At ss, 105 C the steps are -0.71 ps (0 to 16), -0.76 (16 to 32), -0.82 (32 to 48) and -0.93 (48 to
63) on average, so the step where the loop lands (code 42) is about -0.82 ps and the largest is under
1 ps. At ff, -20 C the steps are -0.43, -0.48, -0.57 and -0.70 ps, and the 63 codes cover 34.3 ps.
Because the duty rows carry their own 105 C point, the ff run also swept ff at 105 C, where the codes
cover 42.3 ps and the largest step is -0.84 ps.
