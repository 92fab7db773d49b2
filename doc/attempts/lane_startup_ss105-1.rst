lane_startup_ss105, attempt 1
=============================

What was tried
--------------

Time zero of the lane deck was put on the rising crossing of c5g 59 ps before the first rising wclk
edge, with the final mux's 5 GHz clock at its crossing at the operating point. The aim was an
operating point from which cml_mux2 and the driver toggle at once, so that the first compared bits
carry no start-up.

Run
---

``signoff sim signoff/lane.toml lane --corner ss`` (ss, 105 C) on a working tree before commit
4c42f29 (which made the lane start full), in which ``benches/lanedeck.py`` held the moved clock
origin. The other corners were run the same way. The figures are from the lane bench, with the
extracted driver and every other block as its schematic. The run's CPU minutes were not recorded.

Figures
-------

At ss, 105 C with duty code 40 the eye over the compared bits was 217.9 mV against 217.3 mV over the
two PRBS7 periods after them (0.3%), so the compared bits were free of the start-up. The first
transient point failed at ff, so the deck could not serve every corner.

Outcome
-------

Not taken, because ff could not run. The clock origin 259 ps before the first rising wclk edge
converged at tt, ss at -20 C and ff at the first step, but there the serialiser's E and O latches
still came up alike, so the driver sat on one side as in the deck that was kept (attempt 2).
