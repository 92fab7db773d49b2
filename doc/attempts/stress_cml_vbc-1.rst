stress_cml_vbc, attempt 1
=========================

What was tried
--------------

Each block's diode-connected reference (``xref``, sg13_hv_nmos, l=0.5u, ng=4) was widened from
20u to 24u in both cml_mux4 and cml_mux2. The block reference sets every tail as a ratio of ib, so a
wider reference lowers every tail current and with it every load drop. A hold pair's Vbc is its own
swing plus its overshoot, and a selector's data pair sees the feeding latch's high level against its
own low level, so a smaller drop lowers both.

The run
-------

The try was run in an earlier session on private copies of the two blocks (``build/stress/mend``),
with the stress bench of ``doc/stress.rst`` (``benches/stress.py``, state normal) at ss_hot_high and
at passives_slow_devices_fast. The product circuits were not changed. The baseline it is compared with
is ``make stress`` on commit 4ca9eb5, whose circuits and decks are those of the private copies except
for ``xref``. The commit of the mended run itself is not recorded. The driver was its extraction and
every other block its schematic, so the cml_mux4 and cml_mux2 figures are from the schematic.

At passives_slow_devices_fast the transient stopped on too small a time step at 10 ps and was run
again at 5 ps. The runs took 5.7 CPU minutes at ss_hot_high and 12.6 CPU minutes at
passives_slow_devices_fast (both tries together).

Figures
-------

Largest npn13G2 Vbc against the rating of 0.3 V:

=========================== ========== ============================================ ========= =========
Point                       Block      Device                                       Baseline  24u ref
=========================== ========== ============================================ ========= =========
ss_hot_high                 cml_mux4   worst device of the block                    0.329     0.294
ss_hot_high                 cml_mux2   worst device of the block                    0.321     0.283
passives_slow_devices_fast  cml_mux4   second-stage selector                        0.330     0.303
passives_slow_devices_fast  cml_mux4   first-stage master input pair, lane held     0.343     0.317
passives_slow_devices_fast  cml_mux2   worst device of the block                    0.330     0.298
=========================== ========== ============================================ ========= =========

doc/stress.rst records no block testbench run of this change.

Outcome
-------

Not taken. The wider reference clears ss_hot_high in both blocks and cml_mux2 at
passives_slow_devices_fast, but cml_mux4 stays over the rating there, at 0.303 V in the second-stage
selector and 0.317 V at the first-stage master's input pair while a lane holds one level.
