stress_detector, attempt 3
==========================

What was tried
--------------

Attempt 1 missed the detector bench's decision time at ss, 105 C, so the clock of the StrongARM was
made sharper instead of the latch faster: attempt 1's filter, StrongARM and latch, with
sg13g2_buf_2 or sg13g2_buf_4 in place of xbuf_clk (sg13g2_buf_1). A third form halved the
capacitors on the latch's q and qb (1.8 by 1.8 um cap_cmim). These were tried while attempt 2 was
sized.

Run
---

A replay deck of the detector alone, fed the pads and wclk of the last ``make stress`` run at ff
(-20 C, vdd 1.26 V, vcc 2.625 V), commit e22f561 with a private copy of the detector. The deck's CPU
time was under 1 minute a run and was not recorded one by one.

Figures
-------

============================ ===============================================
Form                         Largest sg13_lv voltage at ff (rating 1.32 V)
============================ ===============================================
StrongARM clock from buf_4   1.365 V, StrongARM outputs
StrongARM clock from buf_2   1.325 V, StrongARM outputs
q and qb at 1.8 by 1.8 um    1.328 V, the latch's PMOS
============================ ===============================================

Outcome
-------

Not taken: each form put a device back over the rating at ff, so attempt 2 speeds up the latch
itself and keeps the buf_1 clock.
