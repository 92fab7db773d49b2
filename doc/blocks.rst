Blocks and interfaces
=====================

Every block is one hand-written SPICE subcircuit in ``circuits/``, named as its file. Subcircuits used only
inside a block stay in its file and carry the block's name as a prefix (``cml_mux4_latch``). A leaf shared by
two blocks gets a file of its own and is listed as a cell of its own.

Rails and levels
----------------

======== ============================================================================================
Signal   Level
======== ============================================================================================
vcc      2.5 V CML rail (2.375 V at ss, 2.625 V at ff), deck parameter ``{vcc}``
vdd      1.2 V CMOS rail (1.14 V at ss, 1.26 V at ff), deck parameter ``{vdd}``
CMOS     0 to vdd, full swing
CML      differential, 300 mV a side: high at vcc, low at vcc - 0.3 V (collector level, loads to vcc).
         Every CML port between blocks, data and clocks alike, is at this level. A block that needs a
         lower common mode puts its own emitter followers behind its inputs.
ib       100 uA at tt, sourced by ``bias`` from vdd into the block's own diode-connected reference to gnd.
         The node sits at most 0.95 V at -20 C. The block sets its tails as ratios of it.
tail_en  CMOS, 1 turns the block's tails on. It drives a switch in each tail's leg (source or emitter,
         or between mirror and cascode in clock_buffer), so the reference and mirror nodes stay
         charged in idle.
======== ============================================================================================

Ports
-----

================ ===========================================================================================
Block            Ports, in order
================ ===========================================================================================
bias             iref bias_ok ib_ls0 .. ib_ls7 ib_mux4e ib_mux4o ib_mux2 ib_ckbuf ib_drv ib_det vdd vcc gnd
cmos_mux4        d0 d1 d2 d3 hclk c625 clk_en q vdd gnd
level_shifter    d ib tail_en qp qn vdd vcc gnd
cml_mux4         d0p d0n d1p d1n d2p d2n d3p d3n c1g25p c1g25n c2g5p c2g5n ib tail_en qp qn vcc vdd gnd
cml_mux2         ep en op on ckp ckn ib tail_en qp qn vcc vdd gnd
clock_buffer     cp cn duty0 .. duty6 ib tail_en ckp ckn vcc vdd gnd
driver           dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd gnd
================ ===========================================================================================

``iref`` is 100 uA from the bench through a real source impedance. The plan put ``tail_en`` on the bias block.
Because every reference stays on in idle, it goes instead to the tail switches of each gated block.

Bit order and retiming
----------------------

A word goes out bit 0 first. Every 2:1 stage is half-rate and retimes its own inputs: input A passes a
flip-flop and input B a flip-flop and a latch, all on the stage's own clock, and both are captured on the
rising edge of that clock. A is always the earlier bit. The selector passes A while B's latch moves and B
while A's flip-flop moves, so the output never switches while an input moves.

================ ============= ================================= ==================
Stage            Clock         Inputs (A, B)                     Output rate
================ ============= ================================= ==================
cmos_mux4 first  hclk          (d0, d2) and (d1, d3)             625 Mb/s
cmos_mux4 second c625          (first d0/d2, first d1/d3)        1.25 Gb/s
cml_mux4 first   c1g25         (d0, d2) and (d1, d3)             2.5 Gb/s
cml_mux4 second  c2g5          (first d0/d2, first d1/d3)        5 Gb/s
cml_mux2         5 GHz         (e, o)                            10 Gb/s
================ ============= ================================= ==================

So cmos_mux4 sends d0, d1, d2, d3 in that order within one hclk period. Input j of cmos_mux4 number k carries
half-word bit k + 8j, and lane k carries the bits with n mod 8 = k. cml_mux4 E takes lanes 0, 2, 4 and 6 on
d0 to d3, and cml_mux4 O takes lanes 1, 3, 5 and 7.

Clocks
------

The bench makes each clock from one 5 GHz reference, with the phase a divider chain would give, through
50 ohm with real edges. CMOS clocks (wclk, hclk, c625) have 60 ps edges, the CML clocks c1g25 and c2g5 30 ps
and c5g 25 ps, at the CML levels above. Each phase is centred once at tt and kept at every corner.
