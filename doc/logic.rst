Lane logic
==========

The logic runs on the word clock wclk (156.25 MHz) except ``ser2``, which runs on hclk (312.5 MHz).
``lane_ctrl`` makes the 64-bit word and every static control of the analog blocks, and ``ser2`` halves
the word into 32 bits a half word for the eight CMOS 4:1 muxes. A word goes out bit 0 first.

``lane_ctrl`` holds a register block, a sequencer that takes the lane from reset to ready, the duty
loop, an idle machine, the pattern generators and a checker for the far-end words. Its sequential
logic is ``always_ff`` with an asynchronous active-low reset, and it is read without errors by Icarus
(``-g2012``), Verilator (``--lint-only -Wall``) and Yosys (``read_slang``, then ``synth``).

Registers
---------

The register port takes one access a word clock. A write is taken on the rising edge of wclk with
``reg_write`` high. A read is registered: ``reg_rdata`` shows the register that ``reg_addr`` named at
the previous rising edge of wclk, so the bus outside the block gets a whole word clock each way.

======= ========= ================================================================ =======
Address Register  Fields                                                           Reset
======= ========= ================================================================ =======
0       control   [0] start, [1] idle, [2] rate (0 = 10 Gb/s, 1 = 5 Gb/s),         0
                  [5:3] pattern
1       edge_10g  [4:0] en code for 10 Gb/s                                        01011
2       edge_5g   [4:0] en code for 5 Gb/s                                         10001
3       duty      [6:0] duty code, two's complement, [7] override                  0
4       status    [0] ready, [1] busy, [2] timeout, [4:3] timeout_step,            0
                  [6:5] step, [7] idle, [8] locked (read only)
5       errors    [15:0] checker errors, saturating, cleared by any write          0
======= ========= ================================================================ =======

The pattern field selects PRBS7 (0), PRBS31 (1), the clock pattern (2), zeros (3) or the port's own
data from ``tx_data`` (4). The reset values of edge_10g and edge_5g are the stored codes, held in the
localparams ``EDGE_10G_RESET`` and ``EDGE_5G_RESET``, which ``tools/codes.py`` reads for every bench
that needs a code. A write to edge_10g or edge_5g reaches ``en`` on the next word clock even in ready,
so codes should be written before start.

The duty register reads back the code on the ``duty`` output, which is the trained code after the
duty loop. A write sets the override bit and, outside the duty loop, the code. With override set the
sequencer skips the duty loop and keeps the written code.

The step fields number the steps 1 (bias up), 2 (code load) and 3 (duty loop), and 0 means none.
``step`` is the step running now, ``timeout_step`` the one that timed out. ``busy`` is high while any
step runs, and ``locked`` while the checker is locked.

Sequencer
---------

Start is a level. When it is set the sequencer runs bias up, code load and the duty loop, and
reaches ready with the selected pattern on the word. Clearing start sends the lane back to off from
any state, with tails, clocks and legs off.

========== =================================================== ======================= ==========
State      What the lane does                                  Leaves when             Time-out
========== =================================================== ======================= ==========
off        en = 00000, tails and clocks off, zeros             start is set
bias up    as off, waits for bias_ok (two-flop synchroniser)   bias_ok is high         2 us
code load  the rate's en code, tails and clocks on, zeros      16 word clocks in a     1 us
                                                               row with bias_ok high
duty loop  clock pattern at one bit per 10 Gb/s UI             the fifth reversal      14 us
ready      the selected pattern                                rate change, idle, stop
idle       tails and clocks off, every register and code kept  idle is cleared
parked     tails and clocks off, en and duty held              start is cleared
========== =================================================== ======================= ==========

The time-outs are counted in word clocks and rounded up (313, 157 and 2188 word clocks), so a cold
start either reaches ready or is flagged within 17.0 us. A step that runs out of time sets
``timeout`` and ``timeout_step`` and parks the lane. The flag stays until start is cleared and set
again. A rate change in ready goes back to code load, which loads the new rate's code, and then
reruns the duty loop. With the override bit set, code load goes straight to ready.

The order matters. When the duty loop starts, ``en`` already holds the rate's code, so the legs steer
and the pad carries the pattern that the detector averages. With ``en = 00000`` every leg splits its
tail and the loop would walk to a rail.

Duty loop
---------

The loop sends the clock pattern ``64'h5555_5555_5555_5555`` (even bits 1, odd bits 0) at one bit per
10 Gb/s UI at either rate. The doubled pattern of 5 Gb/s would reach the pad as 1100, whose mean does
not depend on the even/odd skew at all. The detector filters the pad and decides on every rising edge
of wclk, and ``up = 1`` means that the filtered pad is above its trip point, so the even UI is the
longer one.

The code starts at 0. After 32 word clocks of pattern, which let the filter leave the level of the
zeros sent during code load, the loop takes ``up`` and steps the code up by one on 1 and down by one
on 0, and it does so again every 8 word clocks (51.2 ns). The code saturates at -64 and +63. A
reversal is a decision whose direction differs from the one before, and the code at a reversal is
the code before that step. The first reversal is dropped, and on the fifth the loop ends on the
rounded mean of the codes at reversals two to five (ties round up). A loop that dithers between 32
and 33 ends on 33, for example.

The loop closes only if a higher duty code shortens the even UI at the pad. If the built chain turns
out the other way, the phase of ``CLOCK_PATTERN`` in ``lane_ctrl.sv`` is what changes.

.. figure:: training_trace.png

   Duty code against time for a cold start at 10 Gb/s on the real-number model with a 45/55 clock,
   from the logic bench.

Idle
----

Idle takes effect only in ready. A write of idle during training is kept in the control register, and
the lane goes to idle after the word clock in which it reaches ready. In idle ``tail_en``, ``clk_en``
and ``ready`` fall together, and en, duty and every register keep their values. The bias references
and the detector stay on because they have no enable.

When idle is cleared, tails, clocks and the pattern come back in the same word clock. A rate written
during idle is held until the release, and then the lane goes through code load and the duty loop
with tails and clocks on before it is ready again.

Patterns and checker
--------------------

PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, both from an all-ones register, with 64 new bits
a word at 10 Gb/s and 32 new bits, each sent twice, at 5 Gb/s. Each generator keeps its next word in
a register, computed a word clock ahead from the next state and rate, so only the pattern select lies
between wclk and ``ser2``, which takes the word half a word clock later. The clock pattern is the same word at
both rates. With the data pattern the word is ``tx_data`` from the previous word clock, and at 5 Gb/s
bits 31 to 0 are sent, each twice.

The checker looks at ``rx_word`` in ready while the pattern is PRBS7 or PRBS31. The far-end word is
taken into a register on wclk before it is checked, and the word that it must match is prepared a
word clock ahead, so that a word clock holds only the population count of 64 bits and the lock
compare. The errors register adds each word's count one word clock later, and a write that clears it
also drops the count on its way. It takes the state of
the generator from the last bits of one far-end word, locks when the next word matches what that state
predicts, and then runs free, so that every bit error counts once in the errors register. A seed of
all zeros is refused, because the generators never reach it and a lane coming out of idle would
otherwise lock on zeros. A word with more than 8 errors drops the lock. ``word_ok`` is high while the
checker is locked and the last word checked had no error.

Bench start state
-----------------

With ``preset`` high the lane is ready from reset without a clock edge: tails and clocks on, the
rate's stored code on ``en``, ``preset_duty`` on ``duty`` and the first PRBS7 word on ``word``. The
sequencer never trains while preset is high, and a rate written then takes effect at once. The
transistor lane uses it through ``rtl/logic_front.sv``, which d_cosim runs in Icarus with ``ser2``
and preset tied high. Its plusargs are ``+rate=1`` for 5 Gb/s and ``+duty=N`` for a signed duty code.

Reset is released on the first falling edge of hclk after the first rising edge of wclk. ``ser2``
takes its first word on the next rising edge of hclk, so bits 31 to 0 of the first PRBS7 word leave
on the second rising edge of wclk (6.4 ns). At 5 Gb/s the front writes the rate on that edge and holds
``ser2`` one word clock longer, so that the first word sent already has doubled bits.

Until ``ser2`` sends its first word the front sends the clock pattern (even bits 1) in its place, so
the lane is full of a balanced pattern rather than zeros when the first word arrives. d_cosim holds
every output at zero through the operating point, so the front chooses each output's polarity for
the kit cell that it drives in ``benches/logic_front.sp``. The even data bits leave active low for
an inverter and the odd ones active high for a buffer, which puts the clock pattern on the lanes at
the operating point. Each duty bit leaves active low for an inverter where ``+duty`` has a 1 and
active high for a buffer where it has a 0 (the lane script picks the cell), so the clock buffer holds
the bench's code from the operating point on.
``tools/build_logic.sh`` builds the image into ``build/logic/``, or into the folder given as its
argument.

Place and route
---------------

``lane_logic`` (``rtl/lane_logic.sv``) is the placed block: ``lane_ctrl`` and ``ser2`` with every port
that the lane uses. ``flow/run.sh`` takes it through the kit's stock ORFS flow on ihp-sg13g2 to the
routed GDS, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one run and a 5%
on-chip derate on cells and nets, early and late. Its own final timing (``flow/final_timing.tcl``)
then reads the routed database and its parasitics with one corner loaded at a time, and measures the
derate that the timer applied by timing the worst paths again without it. ``benches/flow.py`` runs
both as the bench ``flow`` of the lane configuration, which CI runs.

The constraints are in ``flow/lane_logic.sdc``:

================================ ====================== ============================================
Port                             Delay                  Source
================================ ====================== ============================================
wclk, hclk                       6.4 and 3.2 ns,        one divider outside the block
                                 rising together
up                               0.40 ns min, 2.0 max   duty detector testbench, wclk to up at ff
                                 after wclk             and ss (0.41 and 0.99 ns), 1 ns of margin
                                                        on the maximum
bias_ok                          false path             synchronised by two flops inside
preset, preset_duty              false path             straps, held from before reset
reg_addr, reg_write, reg_wdata,  50% max, 10% min of    the register bus and the port's words
tx_data, rx_word                 the word clock
reg_rdata, ready, word_ok, en,   50% max, 0 min         the register bus and the analog controls
duty, tail_en, clk_en
d[31:0]                          -0.036 ns max,         cmos_mux4's setup and hold on hclk at ss
                                 -0.110 ns min on hclk  and ff (``doc/blocks.rst``)
rst_n, serial_rst_n              1.6 ns after wclk      released on a falling edge of hclk by the
                                                        front
================================ ====================== ============================================

Clock uncertainty is 0.10 ns for setup and 0.05 ns for hold, our own margin for the divider. The core
is held at 25% utilisation, because a sparse core roughly halves the detailed router's time, and the
global router keeps most of Metal2 and half of Metal3 for pin access (``flow/fastroute.tcl``).

The figures below are from ``make flow`` on commit ae338e4, outside CI.

================================ ============= =============
Figure                           slow          fast
================================ ============= =============
Worst setup slack                +0.352 ns     +1.202 ns
Worst hold slack                 +0.113 ns     +0.072 ns
================================ ============= =============

The routed block has 4,861 cells without fill (606 flops, 902 timing repair buffers and 237 clock
buffers and inverters), 79,844 um2 of them in a core at 30% utilisation, and 0 violations after
detailed routing. The derate measured on the worst paths is 5.00% on cells and nets, early and late.
The worst setup path at the slow corner runs from the sequencer's state to ``ser2``'s held word, the
half word clock of the handoff, and the worst hold path at the fast corner runs between the two flops
of the bias_ok synchroniser. The paths from ``up`` keep 0.56 ns of setup slack at the slow corner and 0.39 ns
of hold slack at the fast corner. The whole flow took 15.0 CPU minutes on one core on a shared machine.

.. figure:: logic_layout.png

   The routed lane_logic, drawn from the flow's GDS by ``layout/picture.py`` (``make flow``).

Benches
-------

``benches/logic.py`` runs the reset test and the self-checking bench in Icarus. The reset test
(``benches/reset_tb.sv``) runs the placed block, ``lane_logic`` with ``ser2``, on both clocks. It takes
reset from unknown, reads every register during reset and over the 16 word clocks after it, with
preset low and high, and counts the output bits that are ever X or Z.

The logic bench (``benches/logic_tb.sv``) closes its loops around the real-number model of
``model/lane_model.sv`` with the typical-corner parameter file. The file's skew is that of a 45/55
clock, and a second run turns its sign for a 55/45 clock. Every failed check is printed by name.

============================== =====================================================================
Case                           Checks
============================== =====================================================================
start state                    ready, codes and the first PRBS7 word before the first clock edge
registers                      reset values, read back, status read only, lane off without start
cold start, 10 and 5 Gb/s      step order, 16 word clocks of code load, ready within 20 us, en code,
                               first decision after 32 word clocks and then every 8, final code
                               against the bench's own mean of reversals two to five, trained code
                               within one step of the code where the model's detector flips, code
                               sign against the clock's, clean PRBS7 at the far end
rate change in ready           code load and duty loop rerun, code within one step of the 10 Gb/s one
payload                        ``tx_data`` sent as given, at 5 Gb/s bits 31 to 0 twice
PRBS31                         stream follows x^31 + x^28 + 1, one flipped bit counts one, error count
                               saturates, a write clears it
reset in a run                 outputs and registers back to reset at once, lane trains again
idle in the duty loop          loop finishes with tails on, idle taken in ready, codes held
wake                           tails, clocks and PRBS7 in the same word clock, first good word
rate written in idle           held until release, then code load with tails on and the duty loop
override                       ready without the duty loop, written code applied
time-outs                      bias_ok held low, bias_ok lost in code load, detector stuck high: each
                               flagged with its step after exactly its time-out, codes held
============================== =====================================================================

The monitor also checks, on every run, that ``en`` holds the rate's code and the word is the clock
pattern in the first word clock of each duty loop, and that ``tail_en`` and ``clk_en`` never differ.
``tools/plot_training.py`` redraws ``training_trace.png`` from the bench's trace.

Results
-------

The figures below are from ``benches/logic.py`` on the real-number model with the typical-corner
parameters of ``tests/cases/model_params_tt.txt`` (measured on the schematic, with the extracted
driver), where the 45/55 clock leaves 22.3 ps of even/odd skew at code 0 and one duty step moves it by
-0.54 ps. The two runs take about 17 CPU seconds together.

=============================================== ===========
Figure                                          Value
=============================================== ===========
failures                                        0
timeout_flagged                                 1
reset_unknowns                                  0
cold start to ready at 10 Gb/s, 45/55 clock     2.669 us
duty code at 10 and 5 Gb/s, 45/55 clock         42, 42
duty code at 10 and 5 Gb/s, 55/45 clock         -41, -41
wake_word_clocks (release to first good word)   8
=============================================== ===========
