lane_fill_duty, attempt 3
=========================

Tried
-----

A longer fill. The fill's reading drifts because the driver starts on one side: the serialiser's
latches hold alike at the operating point, the pads sit at -0.935 V until the pipeline flushes at
5.6 ns, and the npn13G2 self-heating of the driver then takes tens of ns to even out. We kept the
lane on the clock pattern for four more words (25.6 ns) before the first word and read the fill over
its last 8 ns only, so that the start-up has about 27 ns to fade before the read opens.

Four words were chosen because the PRBS7 generator in ``lane_ctrl`` runs through the fill, so the
first word sent is word 4 (PRBS7 index 256 mod 127 = 2), and because the fill's drift in the CI run
(1.6 ps over 7.5 ns) pointed to a time constant of about 10 ns. No circuit was changed. The bench
changes, all inactive at 0 fill words:

- ``rtl/logic_front.sv``: plusarg ``+fill_words=N``, and the front holds the fill for 2 + 2N hclk
  edges after ser2's reset instead of 2 (counter widened to 8 bits).
- ``benches/lanedeck.py``: ``Lane.fill_words``, passed as the plusarg, adds N word clocks to the
  first bit's estimate, and ``first_prbs_index`` gives the PRBS7 index of the first bit sent.
- ``benches/lane.py``: ``LANE_FILL_WORDS`` (or ``--fill-words``), the fill read over its last 8 ns
  when it is longer than that (``FILL_READ``), and bit 0 of the first word found from that index.

Run
---

Lane bench at ss, 105 C, code 37, extracted driver, every other block from its schematic::

    LANE_DUTY=37 LANE_FILL_WORDS=4 signoff sim build/exp/lane_long.toml lane --corner ss --at temp=105 -j 1 \
        --out build/exp/fill3_ss105_code37

``build/exp/lane_long.toml`` is ``signoff/lane.toml`` with the lane bench's time limit raised from 40 to
150 minutes (this run used ``benches/lane.py`` directly). Working tree at e22f561 with the three files above
changed. The operating point failed at the 0.5 and 0.25 ns pseudo-transient steps and converged at
0.1 ns, as this point's deck is known to need. The run took 1558.7 CPU s (26.0 CPU minutes, retries
included) for 554 bits, against 13.5 to 18.8 CPU minutes for a point of 298 bits with the model's
block runs in CI. The same change was also run at ss, -20 C with code 45 (``LANE_DUTY=45
LANE_FILL_WORDS=4 ... --at temp=-20 --out build/exp/fill3_ss20_code45``, through the probing wrapper
of duty_pattern attempt 1), 1582.4 CPU s (26.4 CPU minutes).

Figures
-------

==================================== ======================= =========================
Figure                               Fill of 4 more words    CI run (doc/lane.rst)
==================================== ======================= =========================
fill read                            32.63 to 40.63 ns       7.52 to 15.03 ns
evenodd_mismatch_ps (fill)           -1.52                   -5.91
fill halves                          -1.61, -1.42            -6.73, -5.14
duty bench, same code                +0.04                   +0.04
evenodd_prbs_ps / fitted (compared)  -1.44 / -0.52           -2.07 / -0.66
pad_rise_late_ps                     +0.27                   +1.17 (plain means)
lone bit, in / out                   +2.12 / -2.95           +2.19 / -2.97
bit errors                           0 of 127                0 of 127
eye, compared bits                   224.2 mV, 0.724 UI      217.8 mV, 0.719 UI
first compared bit                   42.5 ns                 16.9 ns
pad swing                            808.9 mVppd             803 mVppd
==================================== ======================= =========================

The clock-pattern reading along the fill in 4 ns windows, from the same run, was -7.32, -5.47,
-4.07, -3.14, -2.50, -2.07, -1.73 and -1.53 ps from 6.5 to 38.5 ns. Each step is about 0.7 of the one
before, a time constant of about 11 ns, so the settled value is near -1.1 ps. That is about 1.1 ps
from the duty bench and about 0.5 ps from the lane's own PRBS7 figure, which is twice the pad's
rise-versus-fall term that a clock pattern reads as even/odd. The compared bits' eye rises to within
0.6% of the two later periods of the recorded 381-bit run (225.5 mV).

At ss, -20 C the fill reads -2.50 ps (halves -2.41 and -2.58) against +1.94 ps in CI and -0.69 ps in
the duty bench. Along the fill it runs +3.03, +1.29, -0.10, -1.04, -1.62, -2.06, -2.33 and -2.50 ps,
settling near -2.8 ps, which is the lane's PRBS7 figure over two settled periods at the same code.
The compared bits read -2.60 ps fitted (-3.03 plain), the eye is 253.0 mV and 0.763 UI, and no bit
is in error. So at both points a settled fill reads as the lane's data does, up to the pad's
rise-versus-fall term, and it differs from the duty bench by about 1.1 ps (105 C) and 2.1 ps
(-20 C).

Outcome
-------

Not taken. The start-up no longer dominates the fill (the halves move by 0.19 ps at 105 C and
0.17 ps at -20 C, against 1.59 and 1.80 ps), but the fill still reads 1.6 ps (105 C) and 1.8 ps
(-20 C) from the duty bench at the same code. That remainder lies between the lane and the duty bench
rather than in the fill (see duty_pattern attempt 3). The four extra words also cost
about 11 CPU minutes a point, about 45 CPU minutes over the four points of CI, which the 150-minute
budget can't carry. The product files were put back; the change is kept as
``build/exp/fill_words.patch``.
