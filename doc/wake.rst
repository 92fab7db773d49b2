Wake from idle
==============

In idle, lane_ctrl drops tail_en and clk_en together and keeps every code and every bias
reference. The bias block, its fourteen references and the duty detector stay on, so release
recharges nothing, and each gated block's tail comes back through its switch. In the driver that
switch is an sg13_hv device above each leg and pre-driver mirror, driven by tail_en raised to vcc,
so the mirrors keep their channels in idle and the idle emitters reach no sg13_lv drain. tail_en, clk_en and the data pattern return in the same word clock, so the swing at the
pads is defined from the first bit after release.

The wake bench
--------------

``benches/wake.py`` (bench ``wake``, ``make wake [CORNER=ss] [TEMP=-20]``) simulates the gated part of the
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
and the final swing is the mean over the last 64 bits of a 40 ns run. settle_ns is the time from
the release to the first bit after which every swing stays within 10% of the final one. The bench
also prints when each block's supply current and each block reference settle, which shows the
slowest block. At tt and ff, where only the stretch row idle_power reads the bench, it stops after
the operating points.

Results
-------

From the clean-clone CI run of the commit that put the extracted driver into the lane
configuration, with the driver extracted and every other block from its schematic:

=============== ============ ============= ==================================================
Point           settle_ns    idle power    driver and clock buffer vcc in idle (% of running)
=============== ============ ============= ==================================================
tt, 27 C        not run      3.90 mW       driver 52 uA (0.19%), clock buffer 29 uA (0.62%)
ss, 105 C       21.5         3.56 mW       driver 48 uA (0.19%), clock buffer 23 uA (0.54%)
ss, -20 C       21.5         3.49 mW       driver 31 uA (0.12%), clock buffer 22 uA (0.53%)
ff, -20 C       not run      4.33 mW       driver 65 uA (0.22%), clock buffer 38 uA (0.75%)
=============== ============ ============= ==================================================

Every point passes its idle check. The other gated blocks draw at most 0.002% of their running
current in idle. The bias block draws 2.3 to 2.4 mA of vdd and the detector 0.32 to 0.40 mA of vcc,
which puts idle power over the 4 mW stretch at ff. The bench cost about 2 CPU minutes at tt and ff
and 5.7 to 6.8 at ss, most of it in the 40 ns release run at 10 ps steps.

What sets the settling
----------------------

At ss, 105 C the clock pattern reaches the pads 21.5 ns after the release (two word clocks of logic
and 8.6 ns of serialiser latency), and the swing is within 10% from its first bit, so settle_ns is
the lane's latency and no analog block holds it up. The block currents are within 10% by 20 ns
(level shifters 20.0 ns, cml_mux4 16.5, cml_mux2 16.3, clock buffer 10.2, driver 12.3). The driver's
reference ib_drv moves 41 mV at release and is back within 5 mV at 10.1 ns. The references of
cml_mux4 and cml_mux2 droop about 225 mV and settle at 21 ns, still before the pattern arrives.

Before the driver's tail switches moved above its mirrors, each mirror's source floated up in idle
and the channel charge of about 400 um2 of gate came out of the 100 uA reference at release: ib_drv
drooped 279 mV, the driver's current was within 10% only at 33.3 ns, and settle_ns was 33.7 ns
against the 30 ns limit. A 165 fF capacitor from ib to the inverted enable takes back the charge
that the mirror channels give the reference as they leave triode. The design notes keep the three
attempts.
