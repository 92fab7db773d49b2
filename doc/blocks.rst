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
cmos_clock_gate  hclk c625 clk_en gh ghb gc gcb vdd gnd
cmos_mux4        d0 d1 d2 d3 gh ghb gc gcb q vdd gnd
level_shifter    d ib tail_en qp qn vdd vcc gnd
cml_mux4         d0p d0n d1p d1n d2p d2n d3p d3n c1g25p c1g25n c2g5p c2g5n ib tail_en qp qn vcc vdd gnd
cml_mux2         ep en op on ckp ckn ib tail_en qp qn vcc vdd gnd
clock_buffer     cp cn duty0 .. duty6 ib tail_en ckp ckn vcc vdd gnd
driver           dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd gnd
duty_detector    padp padn wclk ib up vcc vdd gnd
================ ===========================================================================================

``iref`` is 100 uA from the bench through a real source impedance. The plan put ``tail_en`` on the bias block.
Because every reference stays on in idle, it goes instead to the tail switches of each gated block.
The driver also holds its tails off while its own ib is under 2 to 5 uA, so with iref missing its hv
tail switches stay open whatever ``tail_en`` does.

One ``cmos_clock_gate`` serves all eight ``cmos_mux4``. It gates hclk and c625 with ``clk_en`` and sends each
as a true and a complement phase (``gh`` and ``ghb``, ``gc`` and ``gcb``), which stop low while ``clk_en`` is low.

Duty detector
-------------

The duty detector tells the duty loop on which side of zero the pads' average differential voltage lies
while the logic sends the clock pattern. One ps of even/odd mismatch moves that average by Vppd/400 (about
2 mV at tt), so the detector has to resolve well under a millivolt and hold its own offset within 2 ps.
``up`` is 1 when the filtered v(padp) - v(padn) is above the trip point.

Each pad feeds two RC sections, 5 kohm into 0.5 pF across the pair and then 8 kohm into 150 fF across
it, so the pad sees about 0.5 fF. For the difference these are 1 pF and 300 fF a side. The capacitors sit
across the pair rather than to ground, so the filter's common mode follows the pads. With grounded
capacitors the first stage's bases stayed near vcc for a while after release, when the pads drop, and
its Vbc reached 0.444 V. The first stage's input adds about 0.33 pF a side to the second node, mostly
Miller capacitance, and the slow pole is 9 to 14 ns over corners, against a decision every 51 ns. The
5 GHz ripple that reaches the preamp is 23 to 53 uV.

The preamp has three npn13G2 stages. The first is built from 16 separate instances a side, because the
kit draws one area factor for each instance whatever its Nx, and averaging them brings the pair's offset
sigma from 3.7 mV to about 0.9 mV. The second and third stages have 4 and 1 units a side. We hold each
stage's load drop so that no npn13G2 reaches 0.3 V of Vbc with the data held one way, with rppd at wcs and
the rails high too. An emitter follower and a 0.6 divider a side bring the output to the StrongARM's gates
at 0.86 to 1.01 V. The divider and a trickle resistor in every tail keep those gates under 1.1 V when ib
or vdd is missing. 200 fF on each gate holds the StrongARM's precharge kick to 0.13 V.

The sg13_lv StrongARM decides on the rising edge of wclk. Its outputs are precharged by 8 um PMOS, and
each x node and output carries about 10 fF (cap_cmim, 2.6 by 2.6 um). With 1 um of precharge the high
output was lifted to 1.393 V at vdd 1.26 V when precharge began, because the low output rising under the
cross-coupled gates pulled it up. Each output drives one inverter, so both see the same load whatever the
latch holds. The latch is a pair of cross-coupled inverters (1 um PMOS, 0.5 um NMOS) with about 10 fF on
q and qb, which the set and reset NMOS (2 um) pull down. It replaced a latch of two kit NOR2, whose
series PMOS node was kicked to 1.468 V. ``up`` leaves through sg13g2_buf_1 and holds until the next
decision. It reaches half of vdd 0.41 to 0.99 ns after wclk at the locked corners, and 90% of its
swing within 1.04 ns. That is slower than the NOR latch's 0.37 to 0.75 ns, partly because the 8 um
precharge gates load the clock buffer (183 ps from wclk to the StrongARM's clock at tt). The logic
takes ``up`` a word clock later, so only its constraints and the detector bench's read time follow
from this delay. The block takes about 350 uA of vcc and, with wclk running, 38 uA of vdd. It stays
biased in idle. At its operating point the latch sits midway and draws about 31 uA of vdd until the
first decision.

The figures below are from the block testbench (``benches/duty_detector.sp``, schematic) on commit
ae338e4, run at each corner as ``make block BLOCK=duty_detector`` runs it, with 2 mV at the pads for the
delays. A decision of 1 starts from a cleared latch, and one of 0 from a set latch.

=============================== ========== =========== =========== ==========
Figure                          tt, 27 C   ss, 105 C   ss, -20 C   ff, -20 C
=============================== ========== =========== =========== ==========
Gain, pads to StrongARM         83         46          139         122
Slow filter pole (ns)           11.0       12.5        13.7        9.4
Largest Vbc, data held (V)      0.254      0.269       0.263       0.243
Largest StrongARM gate (V)      1.13       1.08        0.99        1.21
wclk to up rising (ps)          668        994         880         474
wclk to up falling (ps)         566        843         730         406
=============================== ========== =========== =========== ==========

The mismatch bench (bench ``detector``) takes the pads' swing and common mode from the driver's operating
point at the stored 10 Gb/s code, with the data held each way into the channel. It then bisects on the
StrongARM's decision with a DC input at that common mode, and prints the decision 3 mV either side of
the trip point. That sign goes to the model, so a crossed connection turns the model's duty loop the
wrong way. Each decision is read 2 ns after the wclk edge, about 1 ns after the slowest decision of the
table above has settled, and a decision 3 mV from the trip point that has not settled by then fails the
bench.

Bit order and retiming
----------------------

A word goes out bit 0 first. Every 2:1 stage is half-rate and retimes its own inputs: input A passes a
flip-flop and input B a flip-flop and a latch, all on the stage's own clock, and both are captured on the
rising edge of that clock. A is always the earlier bit. The selector passes A while B's latch moves and B
while A's flip-flop moves, so the output never switches while an input moves.

================ ============= ================================= ==================
Stage            Clock         Inputs (A, B)                     Output rate
================ ============= ================================= ==================
cmos_mux4 first  gh (hclk)     (d0, d2) and (d1, d3)             625 Mb/s
cmos_mux4 second gc (c625)     (first d0/d2, first d1/d3)        1.25 Gb/s
cml_mux4 first   c1g25         (d0, d2) and (d1, d3)             2.5 Gb/s
cml_mux4 second  c2g5          (first d0/d2, first d1/d3)        5 Gb/s
cml_mux2         5 GHz         (e, o)                            10 Gb/s
================ ============= ================================= ==================

So cmos_mux4 sends d0, d1, d2, d3 in that order within one hclk period. Input j of cmos_mux4 number k carries
half-word bit k + 8j, and lane k carries the bits with n mod 8 = k. cml_mux4 E takes lanes 0, 2, 4 and 6 on
d0 to d3, and cml_mux4 O takes lanes 1, 3, 5 and 7.

CML serialiser gates
--------------------

Every gate of cml_mux4 and cml_mux2 is a two-level npn13G2 gate with a pair of rppd loads to vcc and a
degenerated tail mirrored from the block's reference. The loads are set by the npn13G2's Vbc rating of
0.3 V rather than by the 300 mV CML level. A hold pair's Vbc is its own swing plus its overshoot, a
selector's data pair sees the feeding latch's high level against its own low level, and the first
stage's master input pairs see the lane, whose high side a lane edge lifts about 60 mV over vcc with
fast devices and slow passives. With the earlier loads (250 mV a side inside, 270 mV at the outputs, at
tt) these pairs reached 0.32 to 0.34 V at ss_hot_high and passives_slow_devices_fast. Every load is now 12 to 17% lower at the same tail, and
the masters' 22%.

================================================ ======= ================ ==============
Gate                                             Tail    rppd load (w, l) Load
================================================ ======= ================ ==============
cml_mux4 first stage, masters (``lmaster``)      0.15 mA 1u, 4.80u        about 1.30 kohm
cml_mux4 first stage, slaves and delay latch     0.15 mA 1u, 5.44u        about 1.47 kohm
cml_mux4 first stage, selector                   0.2 mA  1u, 4.01u        about 1.10 kohm
cml_mux4 second stage, five latches              0.25 mA 1u, 3.17u        about 880 ohm
cml_mux4 second stage, selector                  0.5 mA  1u, 1.50u        about 445 ohm
cml_mux2, five latches                           0.4 mA  1u, 1.89u        about 545 ohm
cml_mux2, selector                               1.6 mA  4u, 1.93u        about 139 ohm
================================================ ======= ================ ==============

The block testbenches (``benches/cml_mux4.sp`` and ``benches/cml_mux2.sp``, 32 bits checked a run,
schematic) were run with ``signoff sim`` from a copy of signoff/lane.toml that adds both decks as
benches, at tt, ss and ff on commit 54b686b, in about 9 CPU minutes for the six runs. The swing is
single-ended, and the delay of cml_mux4's first stage is given on its own:

=========== ======== ====== ========== =========== ======= =========== =======
Point       Block    Errors Swing (mV) Rise/fall   Delay   First stage Icc
                                       (ps)        (ps)    (ps)        (mA)
=========== ======== ====== ========== =========== ======= =========== =======
tt, 27 C    cml_mux4 0      224.4      31.4/30.0   26.9    39.6        4.69
ss, 105 C   cml_mux4 0      237.2      39.5/37.1   32.7    49.8        4.64
ff, -20 C   cml_mux4 0      211.6      26.4/25.4   22.2    31.9        4.81
tt, 27 C    cml_mux2 0      215.1      30.0/28.7   20.7                4.37
ss, 105 C   cml_mux2 0      215.0      35.5/33.6   25.2                4.35
ff, -20 C   cml_mux2 0      207.5      25.9/25.0   17.1                4.47
=========== ======== ====== ========== =========== ======= =========== =======

Against the longer loads (their runs are in "stress_cml_vbc, attempt 2") the swings are 16 to 17%
smaller, and every edge and delay is 1 to 5 ps shorter at the same current.

The stress bench (state normal, from the configuration that ``tools/stress.sh config`` writes, commit
c620447, schematic except the extracted driver) gives the largest npn13G2 Vbc of each block below. It
took 7.8 CPU minutes at passives_slow_devices_fast and 7.2 at ss_hot_high.

=========================== ====== ========== ========== ===============================
Point                       Window cml_mux4   cml_mux2   Device of the larger
                                   (V)        (V)
=========================== ====== ========== ========== ===============================
passives_slow_devices_fast  wake   0.278      0.272      ``xmux4e.xsecond.xselect.xa_n``
passives_slow_devices_fast  data   0.281      0.278      ``xmux4e.xsecond.xselect.xa_p``
ss_hot_high                 wake   0.267      0.263      ``xmux4e.xsecond.xselect.xa_n``
ss_hot_high                 data   0.276      0.274      ``xmux4o.xsecond.xselect.xb_p``
=========================== ====== ========== ========== ===============================

At passives_slow_devices_fast the first stage's master input pairs reach 0.280 V and cml_mux2's
selector 0.275 V, both in data.

cmos_mux4 input timing
----------------------

ser2 launches d on a rising edge of hclk, and the first stage of each cmos_mux4 takes it on the next rising
edge of gh, which is hclk after the clock gate (145 ps later at tt). We give setup and hold against hclk at the
clock gate's input, the port that the logic's hclk also comes from, with d taken at 50 % on the cmos_mux4 pins.

The block testbench (``benches/cmos_mux4.sp``) finds both after its default run. It moves data_delay, the
time from the hclk edge to the change at every data source, by bisection in eight steps over 500 ps, so each
figure is within 2 ps. The setup search works near one hclk period (2.9 to 3.4 ns), where the new word just
reaches the next edge. The hold search works near zero (-0.2 to 0.3 ns), where the next word must not reach
the edge that still takes the old one. Each search run stops at 59 ns and passes only if all 56 bits of words
2 to 15 are right on q. The words after 9, which mostly change all four inputs at once, raise the hold at ff
by one step, so the search keeps them. Setup is taken from the latest pin crossing of the last passing run,
and hold from the earliest. If either end of a range gives the wrong verdict, the deck prints an error and
exits with status 1. A run at one corner takes about 4 CPU minutes, most of it in the 16 search runs.
The figures below come from ``make block BLOCK=cmos_mux4 CORNER=tt`` (and ``ss``, ``ff``) on the
schematic, outside CI.

=================== ========== =========== ==========
Figure              tt, 27 C   ss, 105 C   ff, -20 C
=================== ========== =========== ==========
Setup (ps)          -39.2      -43.9       -36.7
Hold (ps)           82.8       109.3       70.3
hclk to gh (ps)     144.7      195.4       113.3
=================== ========== =========== ==========

A negative setup means that d may arrive after the hclk edge, because gh rises later. The logic's output
delays on d take the worst of ss and ff, rounded to the safe side, so -max is -0.036 ns and -min is
-0.110 ns, relative to hclk at the logic's port. They assume that hclk reaches the logic's port and the clock
gate's input at the same time. If it reaches the clock gate s later, setup falls by s and hold rises by s.

Clocks
------

The bench makes each clock from one 5 GHz reference, with the phase a divider chain would give, through
50 ohm with real edges. CMOS clocks (wclk, hclk, c625) have 60 ps edges, the CML clocks c1g25 and c2g5 30 ps
and c5g 25 ps, at the CML levels above. Each phase is centred once at tt and kept at every corner.
