lane_fill_duty, attempt 1
=========================

What was tried
--------------

Time zero of the lane deck was put on the rising crossing of c5g 59 ps before the first rising wclk
edge, with the final mux's 5 GHz clock at its crossing at the operating point. The driver then
toggles from time zero, so that the clock-pattern fill would read as the running lane does rather
than carry the heat of a driver held on one side.

Run
---

``signoff sim signoff/lane.toml lane --corner ss`` (ss, 105 C, duty code 40) on a working tree
before commit 4c42f29 (which made the lane start full), in which ``benches/lanedeck.py`` held the
moved clock origin, with the extracted driver and every other block as its schematic. The run's CPU
minutes were not recorded.

Figures
-------

The fill read +0.55 ps (halves +1.40 and -0.24 ps), PRBS7 -3.41 ps over the compared bits and -3.17
ps over the two later periods. The fill's halves still differ by 1.6 ps, and the fill is 3.7 ps from
the settled PRBS7 figure.

Outcome
-------

Not taken: the first transient point failed at ff, so this deck could not serve every corner.
