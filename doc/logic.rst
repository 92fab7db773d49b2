Lane logic
==========

The logic runs on the word clock wclk (156.25 MHz) except ``ser2``, which runs on hclk (312.5 MHz).
``lane_ctrl`` makes the 64-bit word and every static control of the analog blocks, and ``ser2`` halves
the word into 32 bits a half word for the eight CMOS 4:1 muxes.

What is built
-------------

``rtl/ser2.sv`` and a first cut of ``rtl/lane_ctrl.sv``: the two stored edge codes as reset values, the
rate, the PRBS7 word generator and a bench start state. The start state presets ready with the rate's
code applied, tails and clocks on and PRBS7 from the first word, so that the transistor lane never
trains. The lane bench runs both modules in ngspice through d_cosim and Icarus.

Rules for the controller that is not built yet
----------------------------------------------

The sequencer, the duty loop, the idle machine, the PRBS31 generator, the checkers and the register
block come with the model. They must keep these rules, each from a case that the plan failed.

* The sequence is bias up, code load, duty loop, ready. The duty loop starts with the rate's code
  already on the legs.
* The duty loop sends 1010 at one bit per 10 Gb/s UI at either rate, since a doubled pattern carries
  no even/odd information.
* The clock pattern is sent for 32 word clocks before the first decision, so that the detector filter
  has left the level of the zeros sent during code load. The first reversal is dropped, and the loop
  ends on the rounded mean of the codes at the next four.
* Idle takes effect only in ready. A rate change written in idle is held until release and then reruns
  code load and the duty loop with tails and clocks on.
* A ``tx_data[63:0]`` input on wclk carries the port's own words when the pattern is set to data. At
  5 Gb/s bits 31 to 0 are sent, each twice.
