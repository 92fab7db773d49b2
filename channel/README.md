# Channel model

The channel is the switch package plus 10 cm of coupled differential stripline, with the pad and ESD
capacitance of both ends. `channel.sp` holds it as an RLGC ladder of two coupled lines, together with the
bench receiver at the far end. The netlist is written by `ladder.py`, which also fits its loss, so edit
the constants there and rerun `python3 channel/ladder.py` rather than editing the netlist by hand. The
test `tests/test_channel.py` fails when the committed netlist differs from what the fit writes.

| Subcircuit | Ports | Contents |
|---|---|---|
| `channel` | np nn fp fn | 200 fF to ground at each port, then 80 coupled sections |
| `receiver` | fp fn | 50 ohm a side to a common node, which 10 pF holds to ground |

The receiver terminates the common mode too, above about 600 MHz. At dc it carries no common-mode
current, so the far end sits at the driver's common mode.

## Line

We take the package routing (about 15 mm) as more of the same stripline, so the line is 115 mm long at
6.4 ps/mm, 736 ps in all. Stripline has a homogeneous dielectric, so both modes travel at one speed. The
odd-mode impedance is 50 ohm and the even-mode impedance 60 ohm, which gives 100 ohm differential and
30 ohm common mode. In each section the two series inductors are coupled with k = 0.092, and 15 fF joins
the two lines.

A section is 9.2 ps long, which puts the ladder's cutoff near 35 GHz. Loss comes from two networks:

- Conductor loss: 1 ohm of dc resistance per conductor, in series with three parallel R-L cells (corners
  56 MHz, 1 GHz and 10 GHz), so R rises as the square root of f from about 100 MHz to 20 GHz.
- Dielectric loss: three series R-C branches from each line to ground (corners 0.32, 3.2 and 32 GHz), so
  G rises in proportion to f.

From 0.1 to 20 GHz the cells follow the ideal square-root and linear laws within 4% of the total
attenuation. The cells bring some inductance and capacitance of their own, which we take back out of the
line's L and C at 5 GHz. The line's differential impedance then stays within 1.5% of 100 ohm from 1 to
20 GHz.

To save CPU time the loss networks sit on every other section, at twice the size. Note that the
dielectric branches go to ground and carry the whole odd-mode loss, so the common mode sees about 20%
more dielectric loss than it would in a real stripline. Only the differential mode is fitted.

## Fit

`ladder.py` computes SDD21 of the odd-mode half circuit exactly, section by section, and solves for the
conductor and dielectric scales so that the loss is 4 dB at 2.5 GHz and 7 dB at 5 GHz. The two points
fix the split between the two kinds of loss. At 5 GHz the conductors give 2.1 dB (24 ohm per conductor)
and the dielectric 4.7 dB (a loss tangent of about 0.046), and the pads and the ladder itself the rest.

A lumped ladder is dispersive near its cutoff. Against a distributed line with the same R, L, G and C,
the 80-section ladder loses 13.5 dB instead of 12.8 dB at 10 GHz, and its one-UI pulse response differs by
at most 4.9% of the peak once the peaks are aligned. With 64 sections that figure is 5.7%, and with 128
it is 1.6%.

## Bench

`benches/channel.py` drives the channel from 1 V differential behind 50 ohm a side, with the receiver at
the far end, and runs two decks through `tools/spice.py`:

- An AC sweep from dc to 50 GHz in 50 MHz steps. SDD21 is twice the far-end differential voltage.
- A transient of 4 ns at 1 ps steps with a one-UI pulse at 10 Gb/s (50 ps linear ramps, which is 30 ps
  from 20 to 80%).

`pulse.py` then builds the same pulse response from the AC data by FFT and reports the worst difference
from the transient in percent of the peak. The AC step sets the FFT period (20 ns here), so the
response must have died out within it, and the comparison raises an error if it has not.

| Figure | Value | Specification |
|---|---|---|
| `loss_2g5_db` | 4.00 | 3.8 to 4.2 |
| `loss_5g_db` | 7.00 | 6.8 to 7.2 |
| `pulse_error_pct` | 0.11 | at most 5 |
| `pulse_peak_v` | 0.325 | |
| `delay_ps` | 750 | |

A 30 ns transient of the channel and receiver alone at 1 ps steps takes 11.5 s of CPU time in ngspice-45,
with no rejected time points. That is about 0.04 CPU seconds a bit at 10 Gb/s.

`make channel-plot` runs the bench in `build/channel` and draws `doc/channel.png`, which shows the
insertion loss and the pulse response both ways.
