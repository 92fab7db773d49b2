Real-number model
=================

``model/lane_model.sv`` stands in for every analog block between ``lane_ctrl`` and the far end, so
that the logic can train, wake and carry data in Icarus in seconds instead of CPU hours. It works on
words: on each rising edge of wclk it turns the word that ser2 took half a word clock earlier into 64
launch levels at the pads, and from those it computes the detector's decision and the far-end bits.
Every number in it comes from a parameter file, and ``benches/modelflow.py`` writes that file from
short runs of the blocks at the corner under test.

Ports
-----

============ ====== ================================================================================
Port         Dir    Use
============ ====== ================================================================================
wclk         in     word clock, 6.4 ns; any other period stops the run
word         in     the word from lane_ctrl, bit 0 first, taken on the falling edge of wclk as ser2 does
en           in     driver code; with tail_en high it must be code_10g or code_5g
duty         in     duty code, two's complement
tail_en      in     tails on; the launch swing follows it
clk_en       in     serialiser clocks on; while low the launch holds a 0
bias_ok      out    rises bias_up_s after time 0 (power-up)
up           out    detector decision, taken on the rising edge of wclk, valid 1 ns later
rx_word      out    far-end bits of one word, handed over on the first wclk edge after its last sample
============ ====== ================================================================================

The analog bit rate is always 10 Gb/s. At 5 Gb/s the logic sends each bit twice, and the model only
sees the 5 Gb/s code on ``en``, which selects the 5 Gb/s swing and edge.

Equations
---------

**Serialiser.** The word taken at a falling edge of wclk starts at the pads at
:math:`t_0 = t_\mathrm{edge} + t_\mathrm{ser}` after the next rising edge, where
:math:`t_\mathrm{ser}` is ``serial_delay_s``. Bit :math:`n` nominally occupies
:math:`[t_0 + nT, t_0 + (n+1)T]` with :math:`T` = 100 ps.

**Clock buffer and final mux.** The even/odd skew is

.. math:: s = s_\mathrm{raw} + d \, s_\mathrm{code}

for the duty code :math:`d`. Each bit boundary moves by a quarter of it, earlier before an even
bit and later before an odd one, so an even bit lasts :math:`T + s/2` and an odd bit :math:`T - s/2`.

**Lone bits.** A bit that differs from both of its neighbours comes out of cml_mux2 and the driver
short. An edge into a lone bit moves by :math:`t_\mathrm{into}` (``edge_into_lone_s``) and an edge
out of one by :math:`t_\mathrm{out}` (``edge_out_of_lone_s``), both against an edge between runs of
two bits or more. The clock pattern, from which the skew and the serial delay are measured, is all
lone bits, so we hold its edges where they are and move the others instead, by

.. math:: \delta = -t_\mathrm{into} \, [r_\mathrm{after} > 1] - t_\mathrm{out} \, [r_\mathrm{before} > 1]

for the runs :math:`r` after and before the edge, in bits.

For 0 0 1 0 0 at ss, 105 C (2.6 and -2.2 ps) the rise into the 1 comes 2.2 ps late and the fall out
of it 2.6 ps early, so the 1 lasts 95.2 ps. The last edge of a word learns the next word's first bit
when that word is launched. At 5 Gb/s every bit is sent twice, so no bit is lone there.

**Driver.** The launch level is the driver's open-circuit voltage behind its 50 ohm a side, twice the
pad level, so a bit carries :math:`\pm V_\mathrm{ppd} \, a(t)`, where :math:`V_\mathrm{ppd}` is the
swing of the code on ``en`` and :math:`a` the tail factor below. Each change of level follows the
code's launch step :math:`e(t)`, a table that runs from 0 to 1 over a span :math:`w` and is centred
on the boundary.

The launch step is not a ramp. The legs' inputs sit along the RC line among the pre-drivers, so the
legs switch at different times, and the step has a fast front and a slow tail that grows at ss. At
ss, 105 C the pad gets to 85% of the swing 30 ps after its crossing and to 95% only after 50 ps,
where a ramp of the same 20-80% time would be within 3% of its final level at 30 ps. This tail is
what closes the far-end eye at the slow corner, so we take the step as the driver itself produces
it (``driver_shape`` in the parameters below).

**Tails and bias.** ``bias_ok`` rises at ``bias_up_s``. The tail factor moves toward 1 while
``tail_en`` and ``bias_ok`` are both high, and toward 0 otherwise, with the time constant
``tail_settle_s``:

.. math:: a_{n+1} = a_\infty + (a_n - a_\infty) \, e^{-T/\tau_\mathrm{tail}}

**Channel.** The parameter file holds the far-end response :math:`p_m` to one UI of 1 V
differential behind 50 ohm a side, every :math:`h` = ``channel_step_s`` from the middle of the
pulse's leading ramp. Since :math:`T` is a whole number :math:`k` of steps, the step response is

.. math:: S_m = \sum_{j \ge 0} p_{m - jk}

and the response to one launch step is :math:`S_e = e' * S`, tabulated once for each rate. Since
:math:`e` is piecewise linear on its own grid :math:`h_e`, each piece is a ramp on :math:`S`:

.. math:: S_e(t) = \sum_k \frac{e_{k+1} - e_k}{h_e} \left( I(t - k h_e) - I(t - (k+1) h_e) \right),
   \qquad I(t) = \int_0^t S

The far end at time :math:`t` is the sum of every launch step :math:`\Delta_i` on that response,

.. math:: v_\mathrm{far}(t) = \sum_i \Delta_i \, S_e(t - t_i)

where each edge older than the channel's settling time (the step within 0.2% of its final value)
counts at the final value, and :math:`t_i` holds the edge's lone-bit shift. Before use the taps are
checked: every tap finite, the largest positive and larger than any negative one, the last under 1%
of the peak, and a dc gain :math:`h \sum p_m / T` between 0.3 and 0.51, which a passive channel
between 100 ohm ends must have.
Every launch level is checked to be finite, in time order and within 2 V, and every launch step to
start at exactly 0, end at exactly 1, stay within -0.5 to 1.5 and span less than 10 UI.

**Slicer.** Each far-end bit is sampled :math:`t_\mathrm{pk}` after its nominal start, where
:math:`t_\mathrm{pk}` is the middle of the span over which the pulse is within 10% of its peak. At
the bit spacing the sum above is an FIR of about 50 taps, which is rebuilt whenever the rate or the
skew changes. A shifted edge is taken to first order, on the slope of its tap. A bit above 0 V is a
one. Words whose whole reach repeats the word before (the clock pattern, idle) reuse its result.

**Detector.** Every word clock the filter is driven by the mean pad level of the word that spent
most of the last word clock at the pads,

.. math:: \bar v = \frac{1}{64T} \sum_n \frac{\pm V_\mathrm{ppd} \, a_n}{2} (T \pm s/2)

which for the clock pattern is :math:`V_\mathrm{ppd} \, s / 4T`, or :math:`V_\mathrm{ppd}/400` a ps.
The lone-bit shifts are left out of it, since they do not move the clock pattern on which the loop
trains. The two sections are solved exactly for an input held over one word clock :math:`\Delta`:

.. math::

   y_1' &= \bar v + (y_1 - \bar v) e^{-\Delta/\tau_1} \\
   y_2' &= \bar v + (y_2 - \bar v) e^{-\Delta/\tau_2}
          + (y_1 - \bar v) \frac{\tau_1}{\tau_1 - \tau_2} (e^{-\Delta/\tau_1} - e^{-\Delta/\tau_2})

(with :math:`(y_1 - \bar v)(\Delta/\tau) e^{-\Delta/\tau}` for the last term when the two are
equal), and the decision is ``up`` = :math:`\sigma (y_2 - V_\mathrm{os}) > 0` for the decision sign
:math:`\sigma` and the trip point :math:`V_\mathrm{os}`.

**Eye.** The testbench asks for the eye once PRBS7 runs. It takes the last 127 bits whose far-end
samples are known, scans the phase in 4 ps steps from half a UI before each bit's far-end start to
half a UI after its end, refines the height in 1 ps steps about the best phase, and interpolates the
width where the opening crosses zero. The error-rate estimate averages, over the same bits at the
best phase, the Gaussian tail :math:`Q(m / \sigma)` with
:math:`\sigma^2 = \sigma_v^2 + (\mathrm{d}v/\mathrm{d}t)^2 \sigma_t^2`, where :math:`m` is the bit's
margin and :math:`\sigma_v`, :math:`\sigma_t` are the assumed noise and jitter. It is printed as
``ber_estimate_log10`` together with those two assumptions.

Parameters
----------

The file has one ``name value`` a line in SI units, and ``#`` starts a comment. A missing or unknown
name, a name given twice, a garbled line or a gap in the taps stops the run with ``$fatal``.

===================================== ==================================================================
Name                                  Where it comes from (``benches/modelflow.py``)
===================================== ==================================================================
driver_swing_10g_vppd, _5g_vppd       driver at each stored code into the channel, 0000 1111 runs at
                                      100 ps a bit, settled levels (the driver bench's measurement)
driver_edge_10g_s, _5g_s              the same runs, mean of the 20-80% rise and fall (printed only,
                                      the launch step below sets the edges)
driver_shape_step_s,                  the same runs: the pad step of every edge after the first 8
driver_shape_10g_N, driver_shape_5g_N bits, 160 ps either side of its crossing every 2 ps, scaled
                                      0 to 1 and averaged, then turned into the launch step behind
                                      50 ohm (below)
code_10g, code_5g                     reset values of the stored codes in ``rtl/lane_ctrl.sv``
skew_raw_s                            clock_buffer, cml_mux2 and driver fed by a 5 GHz clock high for
                                      45% of its period through 50 ohm, E held at 1 and O at 0, code 0
                                      held from an operating point with the clock centred: pad high
                                      time minus low time over its last 0.7 ns of 1.2 ns (the odd UI
                                      follows the clock's high half)
skew_per_code_s                       the same run of its own at code 40: change per step
edge_into_lone_s, edge_out_of_lone_s  the run at the second skew code, continued for 0.5 ns with the
                                      pad carrying 0 0 1 0 0 after the clock pattern's last 1: minus
                                      the shift of the two falls and of the rise against the clock
                                      pattern's boundaries (may be left out, and then count as 0)
serial_delay_s                        the retiming chain's delay from the wclk edge to the c5g edge that
                                      sends bit 0 (from the lane deck's clock phases), plus the
                                      clock-to-pad delay measured in the skew run
tail_settle_s                         driver released from idle (tail_en low at the operating point) with
                                      its input held: time to 63% of the settled pad level
bias_up_s                             bias block with vdd ramped in 100 ns: bias_ok at half the rail
detector_offset_v, detector_sign      ``benches/detector.py``: trip point at the pads, and the
                                      decision a few mV either side of it
detector_tau1_s, detector_tau2_s      AC from the pads to the detector's filter output, fitted to two
                                      real poles below 20 MHz
channel_step_s, channel_tap_N         channel and receiver from one UI of 1 V behind 50 ohm a side
                                      with 2 ps ramps, every 5 ps for 4 ns
noise_rms_v, jitter_rms_s             assumed (1 mV and 1 ps rms at the far end), not simulated
===================================== ==================================================================

The block runs take 79 to 120 CPU s a corner (at tt: driver 28 to 33 s, skew 32 to 54 s, detector
7 to 10 s, tail 7 s, bias 4 s and channel 2 s; the higher figures were taken with the machine fully
loaded), and the model run 10 to 14 s. The data after the clock pattern in the second skew run adds
5 s at ss, 105 C. ``python3 benches/model.py --write-params
tests/cases/model_params_tt.txt`` writes the tt file that the logic bench uses.

The driver's pad step already holds the pad's own pole, and so do the channel taps, which are the
far end's response to a source behind 50 ohm with the channel's 200 fF pads. To count that pole
once, the channel run also records the pads, and its pad step response :math:`g` (scaled to 1 at
320 ps) is taken out of the driver's pad step :math:`m` by least squares:

.. math:: \min_e \; \lVert g * e' - m \rVert^2 + 10^{-3} \lVert \Delta^2 e \rVert^2,
   \qquad e_0 = 0, \; e_\mathrm{last} = 1

The small curvature penalty keeps the result smooth, since the pad's pole is only about 5 ps. A fit
that misses the pad step by more than 2% stops the flow. At tt and at ss, 105 C the launch step crosses its
middle about 5 ps ahead of the pad, its 20-80% time is 1 to 1.5 ps shorter, and it keeps the pad's
tail.

The skew run loads the pads with 200 fF and 50 ohm a side instead of the channel, which is all that
the pads' crossings see, and starts from a 400 ns pseudo-transient because Newton fails on these
three blocks at ss. A run whose pads carry less than 200 mVppd of clock pattern fails, since a dead
clock still gives crossings of the right period.

Model bench
-----------

``benches/model.py`` runs the block runs through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, then
``model/model_tb.sv``: lane_ctrl on the model from reset, started at 10 Gb/s. It prints:

======================= =============================================================================
Figure                  Meaning
======================= =============================================================================
training_us             from the write of start to ready; the run length (40 us) when ready never comes
wake_word_clocks        word clocks from the edge that takes the release from idle to the first
                        word_ok; 256 when the lane never trained or never recovered
duty_code               duty code at ready, 10 Gb/s
code_10g, code_5g       en at ready at each rate
eye_height_mv,          far-end eye of the model at 10 Gb/s over 127 PRBS7 bits
eye_width_ui
ber_estimate_log10      log10 of the error-rate estimate, with assumed_noise_rms_mv and
                        assumed_jitter_rms_ps
bit_errors_10g, _5g     lane_ctrl's checker over 16 words of PRBS7 at each rate
======================= =============================================================================

Every parameter is printed under its own name as well, with ``block_cpu_seconds``. Two plusargs
of ``model_tb`` serve comparisons with the lane and change no figure when left out:
``+duty=CODE`` holds the duty code at CODE through the override register instead of training it,
and ``+far_dump=FILE`` writes the eye's bits (far-end start, value, parity) and then time, far end
and half the launch level every 1 ps over the eye window and the PRBS7 period before it. The
launch level is the open-circuit source, so the pad's own pole is not in that column.

The lane bench and the duty bench call ``modelflow.flow(header, netlist, folder)``, which returns the
same figures as a dict.

Agreement with the lane at ss, 105 C
-------------------------------------

We compared the model with a lane bench run at ss, 105 C held at duty code 40 (extracted driver,
every other block from its schematic, 558 bits simulated and 381 PRBS7 bits compared, with time
zero 59 ps earlier than the lane's deck now has, attempt 1 in ``doc/lane.rst``). Its far-end eye
was 217.8 mV over the first 127 compared bits and 217.3 mV over the two PRBS7 periods after them,
so the eye did not drift during that run. The model at the same point and code
(``+duty=40``, block runs of the extracted driver and schematic clock_buffer and cml_mux2 at ss,
105 C) gave 254.7 mV, 16.9% high.

Each far-end bit was aligned by its PRBS7 index and parity, and the pads were compared through the
channel's response from pad to far end, swapping one property of the model's pad at a time for the
lane's. Over the two later periods:

======================================================== ===========
Step                                                     Eye (mV)
======================================================== ===========
model's pad through the channel                          252.2
lane's pad levels (2.7% lower)                           245.3
lane's lone-bit edge shifts (+2.1 ps in, -2.8 ps out)    222.3
the rest of the lane's edge timing (0.4 ps rms)          216.0
lane's pad itself (edge shape, level drift)              218.6
lane's far end (Gear at 5 ps in the lane deck)           217.3
======================================================== ===========

The lone bits are the cause, at 23 mV of the 35. The edge timing of the lane against the model
was 1.4 - 2.8 [lone bit before] + 2.1 [lone bit after] ps with 0.4 ps rms left over, the same at
even and odd boundaries and for rises and falls. The clock pattern moves every edge alike and
cannot show it. The even/odd mismatch of the pads agreed within 0.3 ps, the rise and fall times
within 0.5 ps, and the levels of long runs wandered with the data no more than in the model. A run
of clock_buffer, cml_mux2 and the extracted driver at ss, 105 C with bench data on E and O gave
+2.6 and -2.8 ps over 63 edges, so the shifts come from these blocks and not from the rest of the
lane.

With the two shifts from the block runs (+2.6 and -2.2 ps) the model gives 228.0 mV at code 40,
4.7% above the lane's first 127 compared bits. The shifts come out smaller at the other points,
where the model was closer to the lane. The model bench (block runs of the extracted driver and
schematic clock_buffer and cml_mux2) gives:

=============== ================ ================== ==================== ===================
Point           edge_into_lone_s edge_out_of_lone_s Eye without (mV)     Eye with (mV)
=============== ================ ================== ==================== ===================
tt              1.4 ps           -0.5 ps            290.9 (code 42)      286.4 (code 42)
ss, 105 C       2.6 ps           -2.2 ps            257.0 (code 37)      234.1 (code 37)
ss, -20 C       1.4 ps           -0.7 ps            274.7 (code 45)      267.8 (code 45)
ff              1.0 ps           -0.1 ps            307.5 (code 47)      306.7 (code 47)
=============== ================ ================== ==================== ===================

In the clean-clone CI run of the same commit the lane bench put the model's eye (with the shifts)
against the transistors' at 0.97% (tt, 286.4 against 283.6 mV), 7.50% (ss, 105 C, 234.1 against
217.8 mV), 6.42% (ss, -20 C, 267.8 against 251.6 mV) and 2.29% (ff, 306.7 against 313.9 mV). At ss,
105 C the lane's compared bits still carry some of its start-up, and over the two PRBS7 periods
after them (a recorded run of 381 bits at code 37) the lane's eye is 225.5 mV, 3.8% under the
model (``doc/lane.rst``).

What it leaves out
------------------

* Noise and random jitter. The slicer decides at 0 V with no noise, so the bit errors and the wake
  count are those of a perfect receiver. The error-rate estimate rests only on the two assumptions.
* Pattern-dependent timing beyond the lone bits. The launch step comes from the driver fed by a
  bench source, and only the even/odd skew and the lone-bit shifts move edges. At ss, 105 C the
  pad's edges in the lane still spread by 0.4 ps rms about those two shifts, which takes about
  6 mV off the far-end eye. The agreement row of the lane bench holds the two within 20%.
* The bias block's current. The driver bench feeds the driver's reference an ideal 100 uA, where
  the bias block gives it 101.5 uA at tt and 99.0 uA at ss, 105 C (bias block alone, with the lane
  deck's iref). The lane's pad levels were within 0.5% of the model's at tt (lane bench at duty
  code 0) and 1.7 to 3.0% under them at ss, 105 C. The current follows the change between the
  corners but not the level, and scaling the swing by it would raise the model's eye by 1.5% at tt
  and 4.3% at ff, so the swing stays the driver bench's.
* Rise and fall share one launch step, the mean of both, and the swing is the same at both rates
  apart from the code.
* The tails settle as a single pole. The driver's pads recover from idle over about 10 ns at tt,
  and the real recovery is faster at first and slower later.
* The slicer uses the current skew and launch step for the whole channel memory, so the words
  around a duty step or a rate change are sliced slightly wrongly. lane_ctrl checks none of them.
* The detector sees only each word's mean, so the filter ripple at 5 GHz and the StrongARM's
  sampling phase are not modelled.
