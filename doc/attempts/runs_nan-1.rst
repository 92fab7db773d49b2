runs_nan, attempt 1
====================

This attempt was run in an earlier session, and its record is written from the pending row
``runs_nan`` alone. No deck, log or figure of it is kept.

What was tried
--------------

The model bench's tail run (benches/modelflow.py, ``tail_deck``) and filter run (``filter_deck``)
log the npn13G2 "temperature limiting function received NaN" once in their operating point. A
100 ns pseudo-transient operating point was put in front of the two runs in place of the plain
Newton operating point, as the driver and duty benches do. No circuit was changed.

Run
---

The command, the corners, the commit and the CPU time of the run were not recorded.

Result
------

The pseudo-transient avoided the NaN line in both runs, but it gave a wrong operating point: the
filter run's poles came out at 3.4 and 0.66 ns instead of 10.7 and 2.0 ns (design notes, "Self-heating NaN in
operating points"), so the figures of the two runs could not be kept.

Outcome
-------

Not taken. The tail and filter runs stayed on their Newton operating point and are judged by
their results. The bias and detector runs and the detector bench's pad and trip runs were not
tried.
