Duty correction
===============

A 45/55 clock at 5 GHz gives the pad about 20 ps of even/odd UI mismatch at 10 Gb/s, on top of the
chain's own few ps. The clock buffer's 7-bit DAC moves the crossing of its output, and the duty loop in
``lane_ctrl`` steps the code on the detector's decision while the logic sends the clock pattern (even bits
1, odd bits 0). A higher code shortens the even UI at the pad, so the loop adds one to the code when
``up`` is 1. The logic's loop and its time-outs are in ``doc/logic.rst``, and the detector in
``doc/blocks.rst``.

Duty bench
----------

The duty bench (``benches/duty.py``) runs clock_buffer, cml_mux2 and the driver at the stored 10 Gb/s
code, with the detector on the pads and the channel and receiver as the load. The 45/55 clock comes
through 50 ohm with 25 ps edges, and cml_mux2's inputs are held from CML bench sources (E at 1, O at 0),
so the pad carries 1010. Code 0 holds from the operating point and the code that the logic found on the
model at that corner is stepped in while the clock runs. Each mismatch is the even UI minus the odd UI
from the pad's crossings, averaged over 2 ns (from 1.6 ns for code 0, and from 2 ns after the step for
the found code). It prints ``raw_mismatch_ps`` and ``mismatch_ps``.

Note that the run is short. With the 45/55 clock the raw mismatch at ss, 105 C keeps growing from
27.2 ps at 1.6 ns to 29.8 ps at 12 ns as the npn13G2 self-heating settles, so the short run reads 2 to
3 ps below what a loop sees after microseconds. The model's skew run is just as short, so the code
that the model finds is consistent with this bench, but the corrected figure is not yet shown for a
lane that has run for microseconds.

Code sweeps
-----------

Duty bench on the schematic, detector on the pads, channel and receiver as the load, 10 Gb/s code
01011, 45/55 clock (high 90 ps of 200 ps). Code 0 holds from the operating point and each later
code is stepped in while the clock runs. Even UI minus odd UI at the pad, signed, each over 2 ns
starting 2 ns after its step (code 0 over 1.6 to 3.6 ns).

ss, 105 C, run sweep2_ss105 (one run of 23.6 ns, 234 CPU s):

====== ==============
Code   Even - odd (ps)
====== ==============
0      +27.78
16     +15.58
32     +2.55
48     -11.72
63     -26.92
-32    +56.19
====== ==============

A higher code shortens the even UI, as the loop needs. The steps are -0.76 ps (0 to 16), -0.81 (16
to 32), -0.89 (32 to 48), -1.01 (48 to 63) and -0.89 (-32 to 0) on average, and the zero lies near
code 35. The model's block run at this corner gave skew_raw_s 26.96 ps and skew_per_code_s
-0.766 ps, which agree with the 0 to 32 average of -0.79, and the loop on the model ended at code 36.
The duty bench reads -1.22 ps there (run final_ss105).

ss, -20 C, run sweep2_ssm20 (one run of 19.6 ns, 215 CPU s):

====== ==============
Code   Even - odd (ps)
====== ==============
0      +25.07
16     +15.20
32     +4.66
48     -6.73
63     -18.56
====== ==============

The steps are -0.62, -0.66, -0.71 and -0.79 ps, and the zero lies near code 38.5. The model's block
run at this corner (before its skew deck began to fail here) gave skew_raw_s 24.55 ps and
skew_per_code_s -0.642 ps, which agree, and the loop on the model ended at code 39. The duty bench
reads -0.53 ps at code 39 (run final_ssm20_c39, code given by hand).
