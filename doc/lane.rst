Transistor lane
===============

The lane bench (``benches/lane.py``, deck in ``benches/lanedeck.py``) runs every block of the data
path as transistors, with the extracted driver, from the logic's words to the far-end receiver. It
does not train. ``lane_ctrl`` starts in its bench start state with the rate's stored edge code and
the duty code that the logic found on the model at the same corner, and the 5 GHz clock is the 45/55
clock of the duty bench, so the trained duty code is exercised end to end.

Start state
-----------

A running lane never sends a long run of one level, and the npn13G2 self-heating (about 11 K/mW with
a few ns) remembers one for longer than a lane run lasts. The lane is therefore full of a balanced
pattern when its first word arrives:

- Through the operating point the lanes hold the clock pattern (even bits 1) and the clock buffer
  holds the bench's duty code, and the 5 GHz clock is held at the level that puts the clock buffer's
  output at its crossing. The logic front picks the polarity of each output for this, since d_cosim
  holds every output at zero there (``doc/logic.rst``, Bench start state).
- Until ``ser2`` sends its first word the front sends the clock pattern.
- The latches of the serialiser that hold at the operating point settle either way. Their states pass
  through the pipeline first, so the pads carry runs of 12 to 24 UI until about 5.6 ns and the clock
  pattern from then until the first word.

Bit 0 of the first word leaves ``ser2`` at 6.45 ns and reaches the far end at 15.9 ns. The bench
compares 127 bits from bit 10 on, and a point simulates 298 bits. In the first runs of this start
(attempt 1 below), the eye over 127 bits from bit 8 on matched that of the two PRBS7 periods after
them at both ss points, while from bits 0 to 5 on it was 2.3% lower at ss, 105 C, which is the
channel's memory of the clock pattern.

Figures
-------

========================== =============================================================================
Figure                     Meaning
========================== =============================================================================
bit_errors, bits_checked   far-end bits in error against PRBS7, over the bits compared
eye_height_mv,             far-end eye over the 127 compared bits (``tools/eye.py``)
eye_width_ui
evenodd_mismatch_ps        even UI minus odd UI at the pad over the clock pattern that fills the lane, from
                           2 ns after it starts (the far end's reflection of its start) to the first word;
                           its two halves are printed as evenodd_fill_first_half_ps and
                           evenodd_fill_second_half_ps
evenodd_prbs_ps            even UI minus odd UI at the pad over the compared bits, from the timing error of
                           every crossing against the bit grid of the clock pattern
evenodd_prbs_fit_ps        the same with each crossing's error fitted by least squares on its boundary's
                           parity, its direction and whether the bits after and before it are lone
pad_rise_late_ps,          from that fit: how much later rising crossings fall on the grid than falling
pad_into_lone_ps,          ones, and edges into and out of a lone bit (a bit unlike both its neighbours)
pad_out_of_lone_ps         than edges between longer runs
pad_edge_residual_ps       the fit's rms residual
pad_rise_ui, pad_fall_ui   20-80% edges at the pad over the transitions between runs of two bits or more
                           (16 a PRBS7 period), against the levels of the runs of four bits or more
pad_swing_mvppd            those levels' difference
energy_pj_per_bit          both rails of every block from the first word to the end, over 10 Gb/s
model_error_pct            the model's far-end eye height against the transistors', relative to the
                           transistors'
========================== =============================================================================

Even and odd are counted from bit 0 of the first word, which is an even bit: the clock pattern's
rising crossings start even bits, and the bench fails if bit 0 of the first word, found from the
PRBS7 alignment at the far end, would start an odd one. A window that started its count on the first
compared bit would flip the sign, since PRBS7's period is odd. A clock pattern reads rise-versus-fall
differences of the pad as even/odd mismatch, which PRBS7 does not, so the two figures can differ by
twice pad_rise_late_ps. One PRBS7 period also carries its own data-dependent jitter: the lane's lone
bits are short (at ss, 105 C their edges in come 2.2 ps late and out 3.0 ps early), and over one odd
period their edges fall unevenly on even and odd boundaries. Only two consecutive periods cancel
that, and the plain figure of 127-bit windows along a settled run moved between -2.4 and +1.0 ps at
ss, 105 C, against -1.5 to -0.2 ps for the fitted one. Over two periods the two agree.

The tests in ``tests/test_lane.py`` build lane waveforms with a known even/odd split in both signs,
known edges and a fill that starts after a flush, and check a first word on an odd bit, a fill that
ends where no word was due, a short run and a garbled file.

Runs
----

The table compares the clean-clone CI runs of the last release, whose first bits followed about 160
zeros, and of the commit that put the lane into its running state. Every figure is from the lane
bench with the extracted driver and every other block from its schematic. Lists of four are tt, ss
at 105 C, ss at -20 C and ff, and the model's eye after holds the lone-bit shifts of
``doc/model.rst``.

=================== ========================== ==========================
Figure              Before                     After
=================== ========================== ==========================
bits simulated      338                        298
first compared bit  20.8 ns                    16.9 ns
eye, tt             288 mV, 0.79 UI            284 mV, 0.79 UI
eye, ss, 105 C      223 mV, 0.72 UI            218 mV, 0.72 UI
eye, ss, -20 C      257 mV, 0.76 UI            252 mV, 0.77 UI
eye, ff             322 mV, 0.80 UI            314 mV, 0.80 UI
duty code           44, 40, 46, 48             42, 37, 45, 47
model against lane  0.9, 15.1, 6.7, 4.6%       0.97, 7.50, 6.42, 2.29%
CPU minutes a point 18.7 to 25.3               13.5 to 18.8
=================== ========================== ==========================

Before, read from the pad's crossings of the same runs, the even/odd mismatch fell across the compared
bits from +12.8 to +0.1 ps at ss, 105 C and from +9.5 to +2.8 ps at ss, -20 C. After, the lane prints
it at every point (README, Results).

**Sign at code 0.** At tt with duty code 0 (``LANE_DUTY=0``, ``signoff sim`` of a private copy of the
lane configuration) the fill reads +28.67 ps (halves +29.17 and +28.20) and PRBS7 +23.73 ps (fitted
+23.63 ps), all positive as the 45/55 clock must give, since its short high half is the odd UI.

**Two PRBS7 periods after the compared bits.** ``LANE_BITS=381`` with the codes that the model found
(37 at ss, 105 C and 45 at ss, -20 C), 558 bits simulated, about 27 CPU minutes each:

=================== ============================== ==============================
Figure              ss, 105 C                      ss, -20 C
=================== ============================== ==============================
bit errors          0 of 381                       0 of 381
eye, compared bits  217.8 mV, 0.719 UI             251.6 mV, 0.765 UI
eye, two later      225.5 mV, 0.724 UI             253.4 mV, 0.761 UI
even/odd, fill      -5.91 ps (-6.73, -5.14)        +1.94 ps (+2.84, +1.04)
even/odd, compared  -2.07 ps, fitted -0.66 ps      -2.59 ps, fitted -2.42 ps
even/odd, two later -0.63 ps, fitted -0.63 ps      -2.82 ps, fitted -2.82 ps
lone bit, in / out  +2.19 / -2.97 ps               +1.10 / -1.45 ps
=================== ============================== ==============================

The fitted figures were read from the same runs' waveforms by the present lane bench's measurement.

The same runs on a24a433, after the duty bench and the model's skew runs took the lane's c5g and bias
block and the CML serialiser and the detector were reworked for their ratings (``LANE_BITS=381``,
552 bits simulated, ``doc/runs/lane_381_ss.txt`` and ``lane_381_ss_cold.txt``, 36 and 44 CPU minutes
beside other runs):

=================== ============================== ==============================
Figure              ss, 105 C (code 36)            ss, -20 C (code 42)
=================== ============================== ==============================
bit errors          0 of 381                       0 of 381
eye, compared bits  204.9 mV, 0.701 UI             252.4 mV, 0.767 UI
eye, two later      212.2 mV, 0.707 UI             252.7 mV, 0.764 UI
even/odd, fill      -6.29 ps (-7.30, -5.33)        +4.97 ps (+5.97, +3.98)
even/odd, compared  -1.99 ps, fitted -0.51 ps      -0.94 ps, fitted -0.94 ps
even/odd, two later -0.40 ps, fitted -0.40 ps      -1.34 ps, fitted -1.34 ps
lone bit, in / out  +2.79 / -3.42 ps               +1.23 / -1.64 ps
=================== ============================== ==============================

The settled PRBS7 figure is now within 1.4 ps of zero at both ends and within 0.81 ps of the duty
bench (``doc/duty.rst``, Against the lane). The eye at ss, 105 C is 13 mV lower than before. The CML
serialiser's shorter loads give the driver's input 16 to 18% less swing, which is the likely cause,
but no run separated it from the other changes.

At ss, -20 C the compared bits are free of the start-up: their eye is within 0.7% of the later one,
and their fitted even/odd figure within 0.4 ps. At ss, 105 C the fitted figure is within 0.03 ps,
but the eye is 3.4% lower. From the same run, 127 bits from bit 20 give 229.9 mV and from bit 127
225.6 mV, so the eye of one period moves by a few % along a settled run too, but bits 10 to 20
still carry the start-up. The fill's reading is set by that start-up more than by the duty code. The
latches of the serialiser that hold at the operating point came up alike in E and O (both 0 at
ss, 105 C), so the driver sat on one side there, with -0.935 V at the pads, until the pipeline
flushed at 5.6 ns. The fill then has about 7.5 ns to read from, during which the reading drifts by
about 1.6 ps. The PRBS7 figure over two settled periods differs from the duty bench's clock-pattern
figure by 0.67 ps at ss, 105 C and 2.13 ps at ss, -20 C, and at tt with code 0 the fill and the
fitted PRBS7 figure differ by 5.0 ps (+28.67 against +23.63 ps). The clock pattern is all lone bits
and PRBS7 is not, and the lane's lone bits are 4.9 ps short at ss, 105 C (``doc/model.rst``, Lone
bits), so a loop trained on the clock pattern does not see every timing effect of data.

Attempts at a fill that reads as the running lane does, each an operating point and a lane run at
ss, 105 C through ``signoff sim``:

1. Time zero on the rising crossing of c5g 59 ps before the first rising wclk edge, with the final
   mux's clock at its crossing at the operating point. At code 40 the fill read +0.55 ps (halves
   +1.40 and -0.24), PRBS7 -3.41 ps over the compared bits and -3.17 ps over the two later periods,
   and the eye 217.9 against 217.3 mV, so the compared bits were free of the start-up. The first
   transient point failed at ff, so this is not the lane's deck. With time zero on the crossing
   259 ps before the first rising wclk edge the operating point converged at tt, ss, -20 C and ff
   at the first step, but E and O still came up alike there (both 0), so the driver sat on one side
   as before. Its ss, 105 C operating point was stopped before it finished.
2. The clocks' own phases, the lane's deck: the figures above.
3. hclk, c625, c1g25 and c2g5 at their crossings at the operating point, so that every latch would
   pass its input there: the pseudo-transient failed at every step at all four points. With c1g25
   and c2g5 alone at their crossings it converged at tt and failed at every step at ss, 105 C.

These attempts are kept as records of their own in ``doc/attempts/`` (``lane_startup_ss105-1`` to
``-3`` and ``lane_fill_duty-1`` and ``-2``).

5 Gb/s
------

``make lane RATE=5G`` runs the lane in its 5 Gb/s mode from the same start state. The logic front
writes the rate in the first word clock under preset and releases ``ser2`` one word clock later, so
the first word already carries doubled bits. ``lane_ctrl`` then gives the stored 5 Gb/s edge code
(10001) and sends each PRBS7 bit twice, and every clock runs as at 10 Gb/s. The fill is the same
10 Gb/s clock pattern, and the duty code is the one that the logic found on the model, which a rate
change keeps. The bench compares 127 bits of 200 ps from 1 ns (five bits) after bit 0 of the first
word reaches the far end, and prints the eye in 5 Gb/s UI, the energy over 5 Gb/s, and the pad's
edges in 5 Gb/s UI over the transitions between runs of two bits or more. It prints the fill's
even/odd figure, but no PRBS7 even/odd figure, because a 5 Gb/s bit spans both halves of the 5 GHz
clock. The model's eye is at 10 Gb/s, so no agreement is printed.

The runs below are recorded in ``doc/runs/lane_5g_*.txt`` (commit a0a8bd7). Each simulated 246 bits
of 5 Gb/s with the extracted driver and every other block from its schematic. The two ss points ran
side by side, as ``signoff sim --corner ss`` then ran them. ``make lane`` now runs one point, so the
cold end is ``make lane CORNER=ss TEMP=-20 RATE=5G``. A first ss run on a loaded machine hit the
lane bench's 40 minute time-out, so ``make lane`` runs a copy of the configuration whose lane bench
has 120 minutes. Runs of the same points on e22f561, before the clock buffer's reference capacitor and
the driver's reference detector, gave 0 errors and eyes within 0.5 mV of these.

====================== ================= ================= =================
Figure                 tt                ss, 105 C         ss, -20 C
====================== ================= ================= =================
bit errors             0 of 127          0 of 127          0 of 127
eye height             491.3 mV          453.4 mV          461.5 mV
eye width              0.912 UI          0.881 UI          0.898 UI
energy                 24.6 pJ/bit       21.9 pJ/bit       21.5 pJ/bit
pad rise / fall        0.287 / 0.290 UI  0.360 / 0.360 UI  0.326 / 0.329 UI
driver bench, 5G code  0.290 / 0.289 UI  0.370 / 0.369 UI  0.331 / 0.330 UI
pad swing              820 mVppd         809 mVppd         787 mVppd
even/odd, fill         +2.78 ps          -6.08 ps          +1.85 ps
duty code              44                38                47
CPU minutes            17.2              17.8              19.9
====================== ================= ================= =================

The lane draws the same power at both rates (123 mW at tt), since every tail and clock runs as at
10 Gb/s, so its energy per bit doubles. No row of the specification limits energy at 5 Gb/s.
