lane_fill_duty, attempt 2
=========================

What was tried
--------------

The lane deck that CI runs: each bench clock keeps its own phase, the lanes hold the clock pattern
through the operating point and until the first word, and the fill is read from 2 ns after it
reaches the pads (the far end's reflection of its start) to the first word.

Run
---

``LANE_BITS=381 signoff sim signoff/lane.toml lane --corner ss`` (ss, 105 C, code 37) and the same
with ``--at temp=-20`` (code 45) in the session of commits 4c42f29 to 23fa9f0 (``doc/lane.rst``,
Runs), 558 bits simulated, about 27 CPU minutes each, with the extracted driver and every other
block as its schematic.

Figures
-------

=========================== =========================== ===========================
Figure                      ss, 105 C                   ss, -20 C
=========================== =========================== ===========================
fill, whole (halves)        -5.91 ps (-6.73, -5.14)     +1.94 ps (+2.84, +1.04)
duty bench, same code       +0.04 ps                    -0.69 ps
PRBS7, two later periods    -0.63 ps                    -2.82 ps
=========================== =========================== ===========================

The serialiser's latches flush the states that they took at the operating point until about 5.6 ns,
and the driver sits on one side until then, so the fill that follows still drifts with the driver's
start-up heating.

Outcome
-------

Kept as the CI deck, since it converges at every corner. The fill's reading stays printed and gates
nothing.
