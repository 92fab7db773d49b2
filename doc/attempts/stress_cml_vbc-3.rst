stress_cml_vbc, attempt 3
=========================

What was tried
--------------

Attempt 1's wider reference lowers every tail and saves current, but leaves cml_mux4 over the rating
at passives_slow_devices_fast. Here we kept it and shortened only the loads of the gates that it left
closest to 0.3 V, so that the blocks keep the current saving of attempt 1.

=========================================== ============ ============ =================== =========
Device                                      Before       After        Resistance after    Ratio
=========================================== ============ ============ =================== =========
xref in cml_mux4 and in cml_mux2            w=20u        w=24u        (sg13_hv, ng=4)
cml_mux4 first stage, masters' loads        6.21u        5.25u        about 1.42k         0.85
cml_mux4 second stage, selector's loads     1.85u        1.68u        about 490           0.92
cml_mux2 five latches' loads                2.18u        2.06u        about 590           0.95
cml_mux2 selector's loads (w=4u)            2.36u        2.20u        about 157           0.94
=========================================== ============ ============ =================== =========

As in attempt 2, cml_mux4_half gets a parameter lmaster for xa_master and xb_master. Every other load
and every tail's size is unchanged, so the other gates lose swing through the smaller tails alone.

The run
-------

Commit e22f561 with circuits/cml_mux4.sp and circuits/cml_mux2.sp changed, run as private copies from
``build/exp/a3`` through copies of the stress configuration and of the block configuration of attempt 2
whose schematic path points there:

* ``signoff sim build/exp/a3/stress.toml stress --corner passives_slow_devices_fast -j 1 --out
  build/exp/a3_psdf``, 7.4 CPU minutes
* ``signoff sim build/exp/a3/stress.toml stress --corner ss_hot_high -j 1 --out build/exp/a3_sshh``,
  4.8 CPU minutes
* ``signoff sim build/exp/a3/blocks.toml cml_mux4 cml_mux2 --corner
  tt,ss,ff,passives_fast_devices_slow,passives_slow_devices_fast,ss_hot_high -j 1 --out
  build/exp/a3_blocks``, 6.4 CPU minutes
* the driver bench behind cml_mux2 and clock_buffer (``--front --rate 10G``, ``build/exp/drvfront_a3.toml``)
  at passives_fast_devices_slow, 1.7 CPU minutes

Both stress transients ran at the 10 ps step, unlike attempt 1's run at passives_slow_devices_fast.
Every cml_mux4 and cml_mux2 figure is from the schematic, and the driver is its extraction.

Figures
-------

Largest npn13G2 Vbc in each block (stress bench, rating 0.3 V), baseline from doc/stress.rst:

=========================== ====== ========== ====== ====== ==================================================
Point                       Window Block      Before After  Device after
=========================== ====== ========== ====== ====== ==================================================
ss_hot_high                 wake   cml_mux4   0.318  0.267  xmux4o.xsecond.xb_slave.xa_n
ss_hot_high                 data   cml_mux4   0.329  0.278  xmux4o.xsecond.xa_slave.xb_n
ss_hot_high                 wake   cml_mux2   0.311  0.258  xmux2.xselect.xa_n
ss_hot_high                 data   cml_mux2   0.321  0.265  xmux2.xselect.xa_n
passives_slow_devices_fast  wake   cml_mux4   0.330  0.281  xmux4o.xsecond.xb_master.xa_n
passives_slow_devices_fast  data   cml_mux4   0.343  0.290  xmux4e.xsecond.xa_slave.xb_p
passives_slow_devices_fast  wake   cml_mux2   0.325  0.278  xmux2.xselect.xa_n
passives_slow_devices_fast  data   cml_mux2   0.330  0.282  xmux2.xselect.xa_n
=========================== ====== ========== ====== ====== ==================================================

At passives_slow_devices_fast the second-stage selector reads 0.283 V, the first-stage master input
pair 0.278 V and the cml_mux2 selector 0.282 V (0.271, 0.255 and 0.265 V at ss_hot_high). The worst
device is now the second stage's hold pair, whose load this attempt leaves as it was. In the other
blocks no largest value rose by more than 2 mV, and the pads swing 482/-479 and 457/-456 mV in data.

Block testbenches (32 bits checked a run, swing single-ended, times in ps), with the unchanged
circuits' figures in attempt 2:

=========================== ======== ====== ========== ============= ======= =========== =======
Point                       Block    Errors Swing, mV  Rise/fall     Delay   First stage Icc, mA
=========================== ======== ====== ========== ============= ======= =========== =======
tt                          cml_mux4 0      221.3      32.8/31.8     29.2    43.9        4.19
ss                          cml_mux4 0      233.0      41.6/39.6     36.0    56.1        4.10
ff                          cml_mux4 0      210.5      27.2/26.6     24.0    34.9        4.35
passives_fast_devices_slow  cml_mux4 0      196.2      36.4/34.6     33.8    52.6        4.10
passives_slow_devices_fast  cml_mux4 0      248.2      32.4/31.5     26.2    37.9        4.34
ss_hot_high                 cml_mux4 0      240.4      41.5/39.5     35.3    54.9        4.23
tt                          cml_mux2 0      216.8      31.0/29.9     22.6                3.90
ss                          cml_mux2 0      214.9      36.8/34.9     27.6                3.84
ff                          cml_mux2 0      210.9      26.5/25.8     18.6                4.04
passives_fast_devices_slow  cml_mux2 0      178.2      34.2/32.5     26.4                3.85
passives_slow_devices_fast  cml_mux2 0      248.6      29.1/28.4     19.9                4.03
ss_hot_high                 cml_mux2 0      220.5      37.2/35.3     27.5                3.98
=========================== ======== ====== ========== ============= ======= =========== =======

Each block takes about 0.5 mA less than before (cml_mux4 4.19 against 4.69 mA at tt, cml_mux2 3.90
against 4.37 mA). The swings fall as much as in attempt 2, and the edges get up to 3 ps shorter, but the
delays grow by up to 1 ps at both outputs and by up to 3.6 ps at cml_mux4's first stage. Behind cml_mux2
at passives_fast_devices_slow the driver gives 766.0 mVppd, 0.362/0.359 UI and 98.73% steering.

This cml_mux2 also stops the duty bench's operating point at ss, 105 C. In the corrected run that
attempt 2's duty bench wrote (code 36), swapped in for the cml_mux2 there, the pseudo-transient at 0.1
ns fails at xclockbuf.xqfp, where the committed cml_mux2 converges (0.1 CPU minutes). The duty bench
itself was not run with this attempt.

Outcome
-------

Mends the item at both points and passes the block testbenches, with about 10 mV left at the worst
device and about 1.5 mA of vcc saved for the two cml_mux4 and cml_mux2 together. It is not taken, because attempt 2 keeps 19 mV of margin with shorter delays. This attempt is the choice if
the current matters more than the margin.
