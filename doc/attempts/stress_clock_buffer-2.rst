stress_clock_buffer, attempt 2
==============================

Change
------

Attempt 1 showed that one release transient sets both the ramp pair's and the output pair's Vbc
peaks. At release the mirror drains (``mfp``, ``mfn``, ``m1``, ``m2``) jump from 0 V as the tail
switches close, and their gate capacitance kicks the reference ``ib`` up by 40 to 55 mV for about
3 ns (0.529 to 0.584 V at ss_hot_high in the ``make stress`` run). Every tail then runs about 30%
high, which deepens ``mid_n`` and ``mid_p`` in the ramp stage and the output swing in the second
stage.

This attempt keeps attempt 1's ``xrcm`` (w=4u l=1.96u, 145 ohm in place of 260 ohm) and adds one
capacitor on the reference:

.. code-block:: spice

   xcib ib gnd cap_cmim w=60u l=60u

That is 5.4 pF against about 1 pF of mirror gates. In the screening deck (bias and clock buffer
alone, ``build/exp/mini.py``) it holds the kick to 14 to 15 mV, which decays over about 10 ns. The
output pair's base sees 487 ohm to vcc at wcs, 105 C (483 ohm at wcs, -20 C, about 406 ohm at bcs),
against 560 to 612 ohm before.

Runs
----

Private copy in ``build/exp/a2/circuits`` (every other cell copied unchanged from ``circuits``).
``build/exp/a2/stress.toml`` is the output of ``bash tools/stress.sh config``, and
``build/exp/a2/lane.toml`` is ``signoff/lane.toml``, each with its schematic path pointed at that
folder. Commit e22f561, no product file changed. Every block is its schematic except the driver,
which is its extraction (``make extraction``). Each run was ``signoff sim CONFIG ARGUMENTS -j 1
--out build/exp/NAME``, with ``build/exp/a2/stress.toml`` as CONFIG for the stress benches and
``build/exp/a2/lane.toml`` for duty and wake.

================ ========================== ============================================== ===========
Bench            Point                      Arguments                                      CPU minutes
================ ========================== ============================================== ===========
stress           passives_slow_devices_fast ``stress --corner passives_slow_devices_fast`` 6.2
stress           ss_hot_high                ``stress --corner ss_hot_high``                4.1
stress           ff_hot_high                ``stress --corner ff_hot_high``                4.9
stress           ss, -20 C                  ``stress --corner ss --at temp=-20``           5.9
stress           ff, -20 C                  ``stress --corner ff``                         5.3
stress_iref      tt                         ``stress_iref --corner tt``                    2.1
stress_vcc_first tt                         ``stress_vcc_first --corner tt``               1.8
duty             ss, 105 C and -20 C        ``duty --corner ss``                           6.6
wake             ss, 105 C and -20 C        ``wake --corner ss``                           8.7
model            ff, -20 C                  ``model --corner ff``                          1.9
================ ========================== ============================================== ===========

The model run came last, on ``signoff/lane.toml`` after the change had gone into
``circuits/clock_buffer.sp`` (the same netlist). The ten runs took 47.5 CPU minutes in all.

Figures
-------

Largest values of the clock buffer's pairs, with the ``make stress`` figures of ``doc/stress.rst``
in parentheses. The ramp pair is ``xq1a`` and ``xq1b``, the output pair ``xq2a`` and ``xq2b``.

============================ ================= ================= ================= ================
Point                        Ramp pair Vbc,    Output pair Vbc,  Output pair Vbc,  Output pair Vce,
                             wake (V)          wake (V)          data (V)          data (V)
============================ ================= ================= ================= ================
passives_slow_devices_fast   0.083 (0.370)     0.261 (0.121)     0.155 (-0.032)    1.459 (1.669)
ss_hot_high                  0.046 (0.373)     0.195 (0.058)     0.092 (-0.103)    1.363 (1.553)
ff_hot_high                  0.058 (0.380)     0.181 (0.028)     0.100 (-0.081)    1.304 (1.493)
ss, -20 C                    -0.089 (0.178)    0.240 (0.100)     0.156 (-0.012)    1.421 (1.601)
ff, -20 C                    -0.021 (0.296)    0.221 (0.103)     0.120 (-0.043)    1.406 (1.590)
============================ ================= ================= ================= ================

No clock buffer device is over 0.3 V of Vbc at any of the five points, in any window. The output
pair still exceeds 1.4 V of Vce in data at three points (1.406 to 1.459 V) and in wake at four
(1.460 to 1.575 V, against 1.721 to 1.927 V before), now with its base at most 487 ohm from vcc,
so the rating is met. The ramp pair's Vce rises by about 0.2 V, to 1.396 to 1.664 V in data and
1.49 to 1.76 V in wake. Its bases are driven by the input followers (0.25 mA each, about 100 ohm),
so the rating allows it, but in data it now reaches 1.640 V at ff and 1.664 V at ss, -20 C, above
the 1.6 V where the model warns (its wake peaks there were 1.64 to 1.73 V before). The clock
buffer's sg13_lv devices move by at most 0.1 mV, and every other block's largest Vbc, Vce and
sg13_lv voltage by at most 7 mV.

With iref missing (tt), the ramp pair reaches 1.420 V of Vce after release (1.569 V before) and the
output pair 0.003 V of Vbc. With vcc up before vdd, every pair stays under 0.001 V of Vbc and
0.78 V of Vce, and the clock buffer's largest sg13_lv voltage is 0.923 V (``xsfp``, drain to bulk,
with vdd at 0), against 0.908 V before.

The duty bench (model flow for the code, then the corrected code, extracted driver):

=========== ====== ============ ================== ================ ==========================
Point       Code   Raw (ps)     Corrected (ps)     Halves (ps)      Before: code, raw, corr.
=========== ====== ============ ================== ================ ==========================
ss, 105 C   37     27.009       +0.031             0.030, 0.029     37, 27.10, +0.04
ss, -20 C   45     24.016       -0.571             -0.513, -0.630   45, 24.12, -0.69
=========== ====== ============ ================== ================ ==========================

Both rows are met (corrected at most 3 ps, raw at least 10 ps). The wake bench gives settle_ns =
21.536 ns at ss, 105 C and 21.525 ns at ss, -20 C (21.5 ns before, limit 30). The clock buffer's
current settles at 10.24 and 11.64 ns, and ``ib_ckbuf`` is within 5 mV at 14.8 and 13.6 ns, still
ahead of the pattern's arrival. Idle power is 3.558 and 3.494 mW, and the clock buffer's idle vcc
current 23.3 uA (0.54% of running), as before.

At ff the model flow finds duty code 46 (47 in the README's CI run), with a raw skew of 20.6 ps
and -0.449 ps a code, and meets its rows with 3.19 us of cold training and 8 word clocks from idle.

Outcome
-------

Mends the item at every point run: ss, -20 C, ff, ss_hot_high, ff_hot_high and
passives_slow_devices_fast, with nothing new over a rating in the two tt states. Taken, after
``signoff sim`` runs of the lane bench at tt, ss, ss at -20 C and ff and of the duty and wake
benches at ss with this change and the driver's tail gate (``stress_driver_iref-3``) together: 0 bit
errors at every point, eyes of 279.8, 216.8, 248.3 and 312.3 mV, the duty bench's corrected figure
+0.30 and -0.79 ps, and the wake settling at 21.5 ns. ``make stress`` on both then gave the tables
of ``doc/stress.rst``. The cost is one 60 x 60 um MIM capacitor and a forward Vbc of up to 0.16 V on
the output pair while the clock runs.
