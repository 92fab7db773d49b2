lane_startup_ss105, attempt 3
=============================

What was tried
--------------

hclk, c625, c1g25 and c2g5 were held at their crossings through the operating point, so that every
latch of the serialiser would pass its input there and E and O would start apart. This would remove
the flush of the latches' operating-point states, which is what reaches the compared bits at ss, 105
C in attempt 2. A second form held only c1g25 and c2g5 at their crossings.

Run
---

``signoff sim signoff/lane.toml lane --corner ss`` on a working tree before commit 4c42f29 (which
made the lane start full), with the clocks moved in ``benches/lanedeck.py``, and the same at tt, ss
at -20 C and ff. The run's CPU minutes were not recorded.

Figures
-------

With the four clocks at their crossings the pseudo-transient failed at every step at all four
points, so no figure was made. With c1g25 and c2g5 alone it converged at tt and failed at every step
at ss, 105 C.

Outcome
-------

Not taken: no operating point at the corner of the row.
