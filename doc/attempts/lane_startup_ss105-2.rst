lane_startup_ss105, attempt 2
=============================

What was tried
--------------

Each bench clock keeps its own phase, and the lanes hold the clock pattern through the operating
point and until the first word, with the clock buffer held at the bench's duty code and its 5 GHz
clock centred there (``doc/lane.rst``, Start state). This is the lane deck that CI runs. The
compared window starts at bit 10 of the first word, after the channel's memory of the fill.

Run
---

``LANE_BITS=381 signoff sim signoff/lane.toml lane --corner ss`` (ss, 105 C, duty code 37 from the
model) in the session of commits 4c42f29 to 23fa9f0 (``doc/lane.rst``, Runs), 558 bits simulated,
about 27 CPU minutes. The figures are from the lane bench with the extracted driver and every other
block as its schematic.

Figures
-------

========================= ===================== =====================
Window                    Eye height            Eye width
========================= ===================== =====================
compared bits (127)       217.8 mV              0.719 UI
two later PRBS7 periods   225.5 mV              0.724 UI
========================= ===================== =====================

The compared bits are 3.4% under the later ones, against the 3% asked for. From the same run, 127
bits from bit 20 give 229.9 mV and from bit 127 225.6 mV. The serialiser's latches that hold at the
operating point came up alike in E and O (both 0), so the driver sat on one side, with -0.935 V at
the pads, until the pipeline flushed at 5.6 ns. The fitted even/odd mismatch of the compared bits
(-0.66 ps) is within 0.03 ps of the later one. At ss, -20 C the eyes are 251.6 and 253.4 mV (0.7%).

Outcome
-------

Kept, as the deck that converges at every corner. The start-up reaches bits 10 to 20 at ss, 105 C.
