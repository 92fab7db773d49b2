Retiming sweep
==============

The first stage of cml_mux4 takes all four of its 1.25 Gb/s lanes on the rising edge of c1g25, and
the eight lanes of the port change together. The retiming sweep checks that this capture has room on
both sides: it moves the lanes' common delay against c1g25 over a whole lane UI (800 ps) and finds
the delays at which the 5 Gb/s output still carries the bits that were sent.

The bench
---------

``benches/retime.py`` builds one deck for each delay. Each deck contains:

* four lanes, each a CMOS source with 60 ps edges through 50 ohm into an inverter of the size of
  cmos_mux4's output stage (1 um NMOS, 2 um PMOS), which drives one level_shifter
* one cml_mux4 fed by the four level shifters, loaded by one cml_mux2 input and 20 fF a side
* c1g25, c2g5 and c5g made as in the lane deck (``benches/lanedeck.py``), at its phases, through 50 ohm
* 100 uA into each block's reference, as the bias block sends it

Lane k carries PRBS7 bits 4m + k, so the output should be PRBS7 at 5 Gb/s. The four lanes change
together, and the deck is named by the time of that change at the source after the c1g25 crossing.
The delay that the results are given in is the one measured at the level shifter input: the
mid-rail crossing of ``d`` after the rising crossing of c1g25 at its source, folded into one c1g25
period. Each deck runs 17.4 ns. From 7.2 ns on, 48 output bits are sampled half a UI after the mean
output crossing and compared with the bits sent (``tools/retime.py``), at the alignment with the
fewest errors.

A delay passes when all 48 bits are right at the same latency as at its neighbours inside the window.
As the delay grows past the capture edge, the first stage takes the lanes one c1g25 edge later, and
the output moves by four bits. Between the two latencies there is a narrow band of delays where bits
come out wrong. Both the errors and the jump in latency end the window, so the window is the widest
range of delays around the lane's own delay in which the lanes are taken on one and the same edge.

The sweep lays eight points 100 ps apart over one lane UI around the lane's own delay, adds a point
beyond any edge that it has not yet crossed, and then halves the step at both edges down to 6.25 ps.
The edges are given at the outermost passing points, so the window is short of the true one by less
than 6.25 ps at each end. At most two ngspice runs go at once.

The lane's own delay
--------------------

In the lane, ``d`` is cmos_mux4's output. It changes on both edges of c625, whose crossings fall at
1.12 ns + 800 ps n at the source, and c1g25 rises through its crossing at 398 ps + 800 ps n. The bench
runs the cmos_mux4 block bench (``benches/cmos_mux4.sp``) at the same point and takes the mean of its
four c625-to-q delays, so the lane's own delay is (1120 ps + cmos_mux4 delay - 398 ps), folded into
800 ps.

``margin_early_ps`` is the distance from the lane's own delay down to the early edge, which is the
hold side of the capture. ``margin_late_ps`` is the distance up to the late edge, the setup side.
The two add up to ``window_ps``.

Results
-------

From ``signoff sim`` runs of the bench at the four points of ``make retime``, on the schematic of
every block. Each point ran 18 or 19 sweep decks and the cmos_mux4 bench. CPU time is that of the
ngspice runs of the point.

============== =========== ============ =========== ========= ============ ============== ======
Point          Window (ps) Early margin Late margin Own delay cmos_mux4    Wrong bits at  CPU s
                           (ps)         (ps)        (ps)      c625 to q    (ps)
                                                              (ps)
============== =========== ============ =========== ========= ============ ============== ======
tt, 27 C       787.5       383.7        403.8       212       290          622            989
ss, 105 C      787.5       565.2        222.3       324       402          553            952
ss, -20 C      787.5       548.6        238.9       314       392          559            1216
ff, -20 C      787.5       268.8        518.7       138       216          663            1325
============== =========== ============ =========== ========= ============ ============== ======

Every delay of the sweep passed at one latency or the other, except in a band a few picoseconds wide
where the lanes change as c1g25 takes them. One deck fell in that band at each point, and two at
ss and -20 C (one on each side of the window), with 8 to 12 of the 48 bits wrong at the delay in the
table. The band is narrower than the two finest steps on either side of it, so every window reads
800 ps less 12.5 ps. That is far more than the 240 ps (30% of the 800 ps input UI) that the
architecture asks of every retiming boundary (section Clocks).

The margins move with the corner because the lane's own delay follows cmos_mux4 while the band
follows level_shifter and cml_mux4. At ss and 105 C cmos_mux4 is 112 ps slower than at tt and the
band 69 ps earlier, so the setup side shrinks to 222 ps (239 ps at -20 C). At ff the hold side is
the smaller, 269 ps. The smallest margin at any point is 222 ps.

Caveats
-------

The sweep moves all four lanes together. Skew between lanes, which comes from the routing of the
clock gate's outputs to the eight cmos_mux4, is not in it. The cmos_mux4 bench drives one cmos_mux4
from the clock gate, where the lane's gate drives eight, so the lane's own delay given here can be a
little early. A later own delay takes from the late margin, which is the smaller one at ss and 105 C.
The delay that the extra load of seven cmos_mux4 adds was not simulated here.

The runs used the tree at commit 4666a96 with these files changed in the work tree (``git diff
--stat``): ``circuits/cmos_mux4.sp`` (55 lines), ``benches/cmos_mux4.sp`` (57 lines) and
``benches/lanedeck.py`` (74 lines, 97 for the ff and cold points), with
``circuits/cmos_clock_gate.sp`` not yet committed. ``circuits/level_shifter.sp``,
``circuits/cml_mux4.sp`` and ``circuits/cml_mux2.sp`` were as committed, and every point simulated
the same circuit files. Between the ss and the ff runs the lane deck set c5g high for 45% of its
period. The sweep uses c5g only for the cml_mux2 load, and the phases of c1g25 and c2g5 did not move.

Running it
----------

``make retime`` runs the bench through ``signoff sim`` at tt, ss, ss at -20 C and ff, one point after
another, each into its own folder under ``build/retime``. The cold point is asked for with
``--at temp=-20``, because no row of the specification names the bench. Each run folder holds
``sweep.txt``, one line a deck with its delay, bit errors and alignment. A point takes about 16 to
22 CPU minutes and 9 to 14 minutes of wall time.
