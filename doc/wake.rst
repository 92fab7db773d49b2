Wake from idle
==============

In idle, lane_ctrl drops tail_en and clk_en together and keeps every code and every bias
reference. The bias block, its fourteen references and the duty detector stay on, so release
recharges nothing, and each gated block's tail comes back through the switch in its emitter or
source leg. tail_en, clk_en and the data pattern return in the same word clock, so the swing at the
pads is defined from the first bit after release.

The wake bench
--------------

``benches/wake.py`` (bench ``wake``, ``make wake [CORNER=ss]``) simulates the gated part of the
lane: bias, the eight level shifters, both cml_mux4, cml_mux2, clock_buffer with the trained duty
code, the driver with the stored 10 Gb/s code, the duty detector on the pads, and the pads and
channel with the receiver load. It builds these from the lane deck (``benches/lanedeck.py``) with the
same supplies and bench clocks. The logic, cmos_mux4 and the clock gate are left out, and tail_en,
clk_en and the eight level-shifter inputs come from bench PWL sources through the kit cells that the
logic front has on them. The bench has no d_cosim, because d_cosim holds its outputs at 0 through
the operating point and the lane's front would then start with tails, clocks and codes on.

The operating point is idle. The bench prints each gated block's vcc and vdd current there and its
running value, and fails if any is above 1% of the running value. A rail whose running current is
under 1 uA carries only leakage, and its idle current is held to 1 uA instead. idle_power_mw is the
power from both rails of every block of the bench in idle, bias and detector included.

At the ss points the bench then releases the lane as the idle machine does and sends the clock
pattern. lane_ctrl registers the release on one word-clock edge and moves tail_en, clk_en and its
word on the next, so settle_ns counts from one word clock (6.4 ns) before tail_en rises. The pattern
reaches the level shifters after ser2 and cmos_mux4's latency, which the bench adds from the logic
front's timing. The swing of bit n is the pad differential's change from bit n-1, sampled mid-bit,
and the final swing is the mean over the last 64 bits of a 70 ns run. settle_ns is the time from
the release to the first bit after which every swing stays within 10% of the final one. The bench
also prints when each block's supply current and each block reference settle, which shows the
slowest block. At tt and ff, where only the stretch row idle_power reads the bench, it stops after
the operating points.

Results
-------

From the clean-clone CI run of the commit that drew the driver, with every block from its schematic
(the lane configuration does not simulate the drawn driver yet):

=============== ============ ============= =================================================
Point           settle_ns    idle power    idle check
=============== ============ ============= =================================================
tt, 27 C        not run      4.58 mW       driver vcc 330 uA, 1.15% of running: fails
ss, 105 C       33.7         4.16 mW       driver vcc 308 uA, 1.15% of running: fails
ss, -20 C       27.5         3.98 mW       every block within 1%
ff, -20 C       not run      5.13 mW       driver vcc 378 uA, 1.24% of running: fails
=============== ============ ============= =================================================

A run with the extracted driver gave 33.1 and 26.8 ns at the two ss points, with the same idle
currents within 10 uA. The bench cost 2.9 to 3.2 CPU minutes at tt and ff and 9.4 to 10.6 at ss,
most of it in the 70 ns release run at 10 ps steps.

Every other gated block draws at most 0.002% of its running current in idle. The bias block draws
2.3 to 2.4 mA of vdd and the detector 0.32 to 0.40 mA of vcc, which with the driver's idle current
puts idle power over the 4 mW stretch at three of the four points.

What sets the settling
----------------------

In the run with the extracted driver at ss, 105 C the clock pattern reaches the pads 21.5 ns after the release (two word clocks of
logic and 8.6 ns of serialiser latency), which leaves 8.5 ns for the analog blocks. The driver's
input dp - dn carries its final swing from its first bit, but the pads then swing 67% of their final
value. The driver is the slow block: its reference ib_drv droops 279 mV when the tails switch on
and comes back within 5 mV only 52 ns after the release, and its supply current is within 10% at
33.3 ns. The other blocks' currents are within 10% by 20 ns. At -20 C the droop is 209 mV and the
driver's current settles at 27.3 ns.

The driver's idle current is its always-on paths: the leg trickles (25 kohm from each leg's tail
drain to gnd), the pre-driver trickles and the cascode divider. The trickles hold the sg13_lv tail
drains under 1.32 V with the tails off, so they can't simply be cut. Both misses are listed in
``signoff/pending``.
