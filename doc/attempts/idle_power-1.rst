idle_power, attempt 1
=====================

What was tried
--------------

The bias block stays on in idle. Of its 2.3 to 2.4 mA of vdd, about 1.4 mA go to the fourteen
outputs, which the blocks need, and about 800 uA to the reference branch, which only sets the mirror
gate (pgate). The reference was sized at eight outputs for the gate's settling from power-up, not
for any output. We halved it and kept the mirror ratio: the input mirror xin_mirror went from 80u/4u
(ng=32) to 40u/4u (ng=16), four times the diode xin, and the PMOS diode xref from 2560u/2u (ng=256)
to 1280u/2u (ng=128), four times an output. The current density of both devices is unchanged, so
pgate sits at the same voltage and every output carries what it did. The fourteen outputs, the
bias_ok comparator and the wire loads are as before.

Run
---

Commit e22f561 with ``circuits/bias.sp`` changed as above and nothing else (a private
copy). The driver is the extracted layout (``make extraction``),
every other block is its schematic. One comment line of the file was reworded after the runs.

* ``signoff sim signoff/lane.toml wake --corner ff``: 3.26 CPU minutes. signoff runs the ff point
  twice (ff and its -20 C twin, which is the same point), with identical figures.
* ``signoff sim signoff/lane.toml wake --corner ss`` (105 C and -20 C): 8.68 CPU minutes.
* The bias testbench ``benches/bias.sp`` at tt, ss (105 C) and ff through a copy of the
  configuration that ``tools/blocksim.sh`` writes: 0.2 CPU minutes for the three.
* ``signoff sim signoff/lane.toml wake --corner tt``, after the other attempts, with this change put
  back: 3.27 CPU minutes.
* ``signoff sim signoff/lane.toml model --corner ss``, for the model's bias start-up, training and
  wake: 3.04 CPU minutes.

The same wake and bias runs on the unchanged commit gave the reference figures (wake 2.55 CPU
minutes at ff and 7.98 at ss).

Figures
-------

Wake bench, with the unchanged commit's figure after each slash (limits: idle power at most 4 mW,
settle_ns at most 30 ns and not to grow):

=========== =================== ================= ================= ==================
Point       Bias vdd, idle (uA) Idle power (mW)   settle_ns         Final swing (mVppd)
=========== =================== ================= ================= ==================
ff, -20 C   1986 / 2397         3.8100 / 4.3278   not run at ff     not run at ff
ss, 105 C   1894 / 2291         3.1058 / 3.5579   21.536 / 21.5359  802.3 / 802.6
ss, -20 C   1893 / 2291         3.0400 / 3.4937   21.525 / 21.525   802.7 / 802.9
=========== =================== ================= ================= ==================

At tt the bench gives 3.4207 mW (3.90 mW in the README's CI run), and 3.3989 mW at tt, -20 C. The
running vcc currents of every gated block are unchanged to four digits at ff, and at ss, where they
come from the end of the release run, they are within 0.02%. The idle check passes at every point.
At ss the references droop and settle as before (ib_mux4e 222.1 mV, settled at 20.8 ns, against
222.3 mV and 21.0 ns). The settled bit is the same one at both ss points, and the 0.1 ps at 105 C
comes from the bit-phase estimate.

Bias testbench, with the unchanged commit's figure in parentheses:

=========================== ================= ================= =================
Figure                      tt, 27 C          ss, 105 C         ff, -20 C
=========================== ================= ================= =================
Outputs (uA)                99.49 to 100.75   97.92 to 98.41    101.66 to 103.49
vdd current (mA)            1.816 (2.215)     1.781 (2.173)     1.859 (2.266)
bias_ok fraction            86.0% (86.0%)     83.8% (83.8%)     88.5% (88.6%)
90% settle from power-up    68.1 (36.9) ns    74.2 (39.0) ns    62.7 (34.2) ns
0.1% settle                 139.6 (76.4) ns   154.8 (79.7) ns   129.2 (71.8) ns
bias_ok rises               73.9 (44.1) ns    75.3 (43.8) ns    72.1 (43.6) ns
=========================== ================= ================= =================

Every output is the same as on the unchanged commit to the fifth digit. The node change of ib_det,
the outputs with iref missing and the vcc-first levels are unchanged too. The testbench was not run
at ss, -20 C.

The model bench at ss (105 C) took bias_up_s = 100.1 ns from the slower start-up and trained in
2.5056 us (2.49 us in the README, limit 20 us), with duty code 37 as before and the first error-free
word 8 word clocks after idle release (limit 64).

Outcome
-------

Meets the row in the wake bench: idle power is 3.81 mW at ff, the worst corner, and the wake at ss
is not slower. The bias now takes about twice as long to settle from power-up.

Not taken, because the transistor lane then has no operating point at ss, 105 C. With this
``circuits/bias.sp`` on commit e22f561 (nothing else changed), ``signoff sim
signoff/lane.toml lane --corner ss`` failed its pseudo-transient at the 0.5, 0.25 and 0.1 ns steps
alike ("Timestep too small; initial timepoint: trouble with xdetector.xin1.xa"), so the lane printed
no figure there. At ss, -20 C the same run passed, with 0 errors and a 252.2 mV eye against 251.65 mV
in CI (14.6 CPU minutes with the model). The duty bench at both ss points
(``signoff sim signoff/lane.toml duty --corner ss``) gave the CI figures to the digit (0.038 and
0.694 ps corrected, 27.099 and 24.119 ps raw). The lane's operating point would have to be found
again before the smaller reference can be taken.
