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
compares 127 bits from bit 10 on. From bit 8 on, the eye over the compared bits matched that of the
two PRBS7 periods after them at both ss points, while over bits 0 to 5 it was 2.3% lower at
ss, 105 C, which is the channel's memory of the clock pattern. A point simulates 294 bits.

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
pad_rise_late_ps           how much later rising crossings fall on that grid than falling ones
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
twice pad_rise_late_ps. One PRBS7 period also carries its own data-dependent jitter, which only two
consecutive periods cancel, and over 7 ns windows of a settled lane the reading moved by about 1.5 ps.

The tests in ``tests/test_lane.py`` build lane waveforms with a known even/odd split in both signs,
known edges and a fill that starts after a flush, and check a first word on an odd bit, a fill that
ends where no word was due, a short run and a garbled file.
