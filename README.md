# lissom-slew

lissom-slew is a 10 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 for a port of a network
switch chip that drives a retimer over the switch package and 10 cm of coupled stripline. It also runs
at 5 Gb/s. The fast path is npn13G2 CML on a 2.5 V rail (vcc), and the serialiser up to 1.25 Gb/s,
the bias and the control are sg13_lv CMOS on 1.2 V (vdd).

The driver sets the 20-80% edge at the pad for each rate. Its main stage is split into five legs, each
with its own CML pre-driver, and the bias enables en[4:0] turn pre-drivers on or off. The pre-driver
outputs are joined by an RC line of rppd and cap_cmim, so a leg whose pre-driver is off is driven
along the line from its neighbours and switches later, which slows the edge. One code per rate is
stored as a reset value in the logic.

```
            64 b @ 156.25 MHz    32 b @ 312.5 MHz      8 x 1.25 Gb/s        8 x CML          2 x 5 Gb/s        10 Gb/s
 lane_ctrl ---------------> ser2 -----------> cmos_mux4 x8 -------> level_shifter x8 ---> cml_mux4 x2 ---> cml_mux2 ---> driver ---> pads, channel, far end
 (logic)                (d_cosim)            (sg13_lv)             (CMOS to CML)         (npn13G2)        (npn13G2)     5 legs      200 fF | package + 10 cm | 200 fF, 100 ohm
    ^  |                                      ^                                                              ^          RC line
    |  |                        cmos_clock_gate (hclk, c625)                        c5g ---> clock_buffer -------+
    |  +-- en[4:0], duty[6:0], tail_en, clk_en                                               (duty DAC)
    +----- up <--- duty_detector (RC filter, npn13G2 preamp, StrongARM) <--- pads
 iref ---> bias ---> every block
```

The lane trains itself. After reset `lane_ctrl` waits for the bias, loads the rate's edge code, and
runs the duty loop: it sends the clock pattern (1010 at 10 Gb/s) and steps the clock buffer's duty code
on the decision of the duty detector, which averages the pads' differential, until the even and odd UI
at the pad are equal. Then it sends PRBS7, PRBS31, a clock or zero pattern, or the port's own words,
and a self-synchronising checker counts errors in the far-end words. Idle drops the tails and clocks
and keeps every code and bias reference. `doc/logic.rst` has the registers, the sequencer and the
training trace.

The real-number model (`model/`, `doc/model.rst`) takes its parameters from block runs at each corner
and closes the loops that a transistor run can't afford. The transistor lane does not train: it starts
in a bench start state with the codes that the logic found on the model at that corner, and its 5 GHz
clock is the 45/55 clock of the duty bench, so the trained duty code is exercised end to end.

## Results

Every figure below comes from the clean-clone CI run of 9b80580 (`.ci/run`, SIGNOFF PASS on both
configurations, 195.1 CPU minutes and 40.5 minutes of wall time, over the budget of 150 and 30, see
`signoff/pending`), the commit that gave the duty detector and the CML serialiser their rating mends
and the duty bench and the model the lane's clock and references. Each row says whether it is from the
schematic, the extracted layout or the model. Every bench of the lane configuration simulates the
driver's extraction (`make extraction`) with every other block from its schematic. `doc/datasheet.rst`
holds every row at every point, generated from the same run. Open items are listed in
`signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Channel loss at 2.5 / 5 GHz | 3.8 to 4.2 / 6.8 to 7.2 dB | 4.00 / 7.00 dB | channel bench, `benches/channel.py`, on the channel model |
| Channel pulse against FFT of S21 | at most 5% | 0.11% | channel bench, on the channel model |
| 20-80% rise, 10 Gb/s code 01011, driver alone | 0.2 to 0.4 UI | 0.2835 (tt), 0.3712 (ss, 105 C), 0.2285 (ff) | `signoff/driver.toml`, extracted layout, 50 ohm bench source, no detector |
| Launch swing, 10 / 5 Gb/s code | at least 600 mVppd at ss | 842 / 825 (ss, 105 C), 818 / 801 (ss, -20 C) | driver bench, extracted driver, detector on the pads, 50 ohm bench source |
| 20-80% rise and fall, 10 Gb/s code 01011 | 0.2 to 0.4 UI | 0.283 / 0.285 (tt), 0.371 / 0.375 (ss, 105 C), 0.316 / 0.318 (ss, -20 C), 0.228 / 0.229 (ff) | driver bench, extracted driver |
| 20-80% rise and fall, 5 Gb/s code 10001 | 0.2 to 0.4 UI | 0.290 / 0.289 (tt), 0.370 / 0.369 (ss, 105 C), 0.331 / 0.330 (ss, -20 C), 0.232 / 0.231 (ff) | driver bench, extracted driver |
| Least leg steering within a bit | at least 95% | 98.37% (ss, 105 C), 99.66 to 99.90% elsewhere | driver bench, extracted driver |
| PRBS7 bit errors at the far end | 0 | 0 of 127 bits compared at tt, ss (105 and -20 C) and ff | lane bench, `benches/lane.py`, extracted driver: 298 bits simulated a point, 20.2 to 25.6 CPU minutes a point with the model's block runs |
| Far-end eye at 10 Gb/s, unequalised | at least 120 mV and 0.55 UI at ss | 205 mV, 0.70 UI (ss, 105 C); 252 mV, 0.77 UI (ss, -20 C); 281 mV, 0.78 UI (tt); 315 mV, 0.81 UI (ff) | lane bench, extracted driver, trained duty code, 45/55 clock |
| Energy at 10 Gb/s, tt | at most 22 pJ/bit (stretch 15) | 12.7 pJ/bit | lane bench, tt, both rails of every block |
| Model against transistors, far-end eye height | at most 20% | 0.16% (tt), 8.84% (ss, 105 C), 3.79% (ss, -20 C), 4.02% (ff) | lane bench: model 281, 223, 262 and 303 mV against the eyes above, with the lone-bit shifts of `doc/model.rst` |
| Cold training | at most 20 us | 2.63 us (tt), 2.44 us (ss, 105 C), 2.83 us (ff) | model bench, model with each corner's block parameters |
| Idle release to first error-free word | at most 64 word clocks | 8 at tt, ss and ff | model bench, model |
| Idle release to launch swing within 10% | at most 30 ns at ss | 21.5 ns (ss, 105 C and -20 C) | wake bench, `benches/wake.py`, extracted driver |
| Idle power (stretch) | at most 4 mW | 3.90 (tt), 3.56 (ss, 105 C), 3.49 (ss, -20 C), 4.33 mW (ff) | wake bench, extracted driver, idle operating point |
| Even/odd mismatch after correction | at most 3 ps at ss | +0.00 ps (ss, 105 C, code 36), -0.49 ps (ss, -20 C, code 42), codes from the model | duty bench, extracted driver, the lane's c5g and bias block, code held from a centred operating point (see `doc/duty.rst`) |
| Even/odd mismatch after correction, in the running lane | within 3 ps either way at ss | -0.51 ps (ss, 105 C), -0.94 ps (ss, -20 C) over the 127 compared bits; -0.40 and -1.34 ps over two later PRBS7 periods in recorded 381-bit runs | lane bench, fitted PRBS7 figure at the pad, the model's codes; recorded runs in `doc/runs/lane_381_*.txt` |
| Even/odd mismatch before correction | printed, at least 10 ps | 28.3 ps (ss, 105 C), 24.8 ps (ss, -20 C) | the duty bench's model flow, code 0 held in a run of its own, extracted driver, the lane's 45/55 c5g |
| Detector offset, worst of 20 samples | at most 2 ps | 1.04 ps | detector bench, schematic detector, 20 fixed-seed mismatch samples at tt |
| Logic self-check failures, time-out flag, unknowns after reset | 0, 1, 0 | 0, 1, 0 | logic bench around the model with the tt parameters, and the Icarus reset test of the placed block |
| Logic routed: violations, setup / hold slack at slow and fast with 5% derate | 0, at least 0 ns, 5% | 0; +0.352 / +0.113 ns (slow), +1.202 / +0.072 ns (fast); 5.00% measured | flow bench, `benches/flow.py`, ORFS on ihp-sg13g2: 4,861 cells, with up constrained from 0.40 to 2.0 ns after wclk (`doc/logic.rst`) |
| 5 Gb/s lane, bit errors and eye | none (no row) | 0 of 127 at tt, ss (105 and -20 C); see `doc/lane.rst`, 5 Gb/s | lane bench with `RATE=5G`, extracted driver, recorded runs outside CI (`doc/runs/`) |

The duty codes that the logic found on the model in that run are 40 (tt), 36 (ss, 105 C), 42 (ss,
-20 C) and 44 (ff), and the lane runs with them behind its 45/55 clock. The wake bench holds the codes
of an earlier model run (46, 42, 48 and 50), which move the even/odd timing by a few ps and not the
swing that it measures.

The lane starts full (`doc/lane.rst`): through its operating point the lanes hold the clock pattern and
the clock buffer its duty code, the logic sends the clock pattern until its first word, and the
compared bits start 10 bits after that word reaches the far end, at 16.9 ns. The lane also prints the
pad's edges through the real front and its even/odd mismatch, from the same CI run:

| Point | Pad rise / fall, lane (UI) | Driver bench (UI) | Pad swing (mVppd) | Even/odd, fill / PRBS7 / PRBS7 fitted (ps) | Lone bit, in / out (ps) |
|---|---|---|---|---|---|
| tt | 0.283 / 0.286 | 0.283 / 0.285 | 813 | +5.09 / -0.21 / -0.39 | +1.35 / -1.13 |
| ss, 105 C | 0.368 / 0.363 | 0.371 / 0.375 | 802 | -6.29 / -1.99 / -0.51 | +2.79 / -3.42 |
| ss, -20 C | 0.312 / 0.315 | 0.316 / 0.318 | 781 | +4.97 / -0.94 / -0.94 | +1.23 / -1.64 |
| ff | 0.232 / 0.234 | 0.228 / 0.229 | 825 | +3.83 / -0.65 / -0.95 | +0.90 / -0.47 |

The fill's figure still carries the start-up of the driver. One PRBS7 period carries data-dependent
jitter, chiefly lone bits that come out short, which the fitted figure takes out (`doc/lane.rst`).
The fitted PRBS7 figure and the duty bench's corrected figure agree within 0.5 ps at both ss points
now that the bench and the model's skew runs drive the clock buffer with the lane's c5g and bias
block (`doc/duty.rst`). The fill's figure and the start-up are open in `signoff/pending` with their
attempt records.

Supply current of each block in the tt lane point of the same CI run (driver extracted, the rest
schematic), averaged from the first word to the end:

| Block | vcc (mA) | vdd (mA) |
|---|---|---|
| driver (five legs, pre-drivers, followers) | 27.74 | 0.00 |
| cml_mux4 (two) | 9.40 | 0.00 |
| clock_buffer | 4.74 | 0.00 |
| cml_mux2 | 4.39 | 0.00 |
| level_shifter (eight) | 2.26 | 0.69 |
| cmos_mux4 (eight) and cmos_clock_gate | | 0.81 |
| bias (fourteen references) | 0.00 | 2.34 |
| duty_detector | 0.35 | 0.05 |

The energy counts both rails of these blocks. It leaves out the synthesised logic (lane_ctrl and
ser2), which runs in d_cosim and is not simulated in transistors.

The driver figures are in `doc/driver_codes.rst` with the sweep of all 32 codes, the drawing in
`doc/driver_layout.rst` and the wake bench in `doc/wake.rst`. Bit error rates are
not claimed from transistors: a lane run compares 127 bits, which proves no low error rate, and
ngspice's devices are silent in transient. The model prints an error-rate estimate that assumes
1 mV rms of noise and 1 ps rms of jitter at the slicer, and the datasheet's bathtub uses the same
assumptions; both are estimates of the model's eye under those assumptions, nothing more.

## Status

Every block of the data path and the duty detector are first-cut transistors on the kit, the logic
trains the lane on the model at every corner, and the transistor lane carries PRBS7 from the logic to
the far end with the trained codes, starting full of the clock pattern rather than zeros, at 10 Gb/s
in CI and at 5 Gb/s in recorded runs (`doc/lane.rst`, 5 Gb/s). The driver is drawn, passes DRC and
LVS, and every bench of the lane simulates its extraction. The duty bench and the model read each duty
code from a run of its own that holds it from the operating point. The wake bench times the release
from a real idle operating point. The logic (`lane_ctrl` and `ser2`) is placed and routed by the
kit's stock OpenROAD flow in CI, and `make stress` checks every device's rating in idle, wake and data
at the locked corners and at three crossings (`doc/stress.rst`). The clock buffer now holds its
reference through release and the driver keeps its tails off without its reference, the duty
detector's filter, StrongARM and latch and the CML serialiser's loads were reworked for their
ratings, so every device is within them. `doc/datasheet.rst` is generated from the sign-off run by `make datasheet`.

Every locked row is met, the lane's own duty rows among them, and `make stress` finds every device
within its rating at its seven points. The duty bench and the model's skew runs drive the clock buffer
with the lane's c5g and bias block, so the code that the logic finds on the model corrects the
running lane, and a convergence study shows each timing bench within 0.3 ps of a reference solver
(`doc/duty.rst`). Open, each with its best figure and three attempt records in `doc/attempts/`, are
the fill's even/odd reading and the start-up that reaches the compared bits at ss, 105 C, and the
self-heating NaN line in some block runs' operating points. The stretch row idle_power is missed at
ff (three attempts recorded). `signoff/pending` lists each open item with its reason, and
`doc/release.rst` records what `signoff run --release` gave on each configuration. Two departures from the plan's block
table: the level shifter switches with an sg13_hv NMOS pair, because an npn13G2 pair with its bases at
CMOS level leaves the tail no headroom at ss and -20 C, and the CML serialiser swings about 180 to 250
mV a side over the corners and their crossings rather than 300, which keeps every npn13G2 Vbc under
0.3 V with the rppd spread. One `cmos_clock_gate` serves the eight CMOS serialisers, which saves 40% of
their devices. `doc/crossed_corners.rst` records each block at the crossings of the specification's
ranges.

## Commands

Two commands do all the set-up on a fresh machine with the tools of this machine's image (ngspice,
Icarus Verilog, KLayout, Magic, netgen, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make lane [CORNER=tt] [TEMP=-20] [RATE=5G]` | installs the Python packages, builds the logic's d_cosim image, draws and extracts the driver, and runs the transistor lane at one point through `signoff sim`, the corner at its own temperature or at `TEMP`, with the model's block runs and training first (13 to 16 CPU minutes a point at 10 Gb/s and 20 to 25 at 5 Gb/s). It prints the figures and exits 0 once the bench has printed them, and no row judges them (see below). `LANE_BITS=381` compares three PRBS7 periods and prints the two after the first as `later_...`, and `LANE_DUTY=N` holds duty code N in place of the model's, without the model. `RATE=5G` runs the 5 Gb/s mode: the 5 Gb/s edge code, each PRBS7 bit sent twice after the same clock-pattern fill, and 127 bits compared in 5 Gb/s UI. The run goes to `build/lane/RATE-CORNER`, or `build/lane/RATE-CORNER_temp_TEMP` |
| `make check` | the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets, each through `signoff sim` at `CORNER` (tt by default) unless it says otherwise. `make lane`, `make driver` and `make wake` run their bench at that one point (`TEMP` sets its temperature) from a copy of the configuration in `build/BENCH/` in which the bench is renamed `BENCH_point`. No row names it there, so the rows' own points (the -20 C twin of a slow-corner row) are not run, no row judges one rate's figures against the other's, and the target exits with the bench's own code. The rows are judged by `signoff run` alone.

| Target | What it does |
|---|---|
| `make logic` | the logic's self-checking bench around the model, and the Icarus reset test |
| `make model` | the model's block runs at the corner, then the logic on the model from reset |
| `make driver RATE=10G\|5G [EN=xxxxx]` | the driver's edge, swing and leg steering bench at one rate, with its stored code or `EN`, into `build/driver/RATE[-EN]-CORNER` |
| `make codes` | all 32 en codes on the extracted driver at tt |
| `make wake [CORNER=ss] [TEMP=-20]` | idle currents and idle power of the lane's gated part, and at ss the swing settling after idle release (`doc/wake.rst`), into `build/wake/CORNER` |
| `make layout` | draws the driver (`build/layout/driver.gds`, not committed) and `doc/driver_layout.png` (`doc/driver_layout.rst`) |
| `make extraction` | Magic's extraction of the drawn driver through `signoff extract`, with its MOS fingers joined, which every bench that holds the driver simulates |
| `make duty` | even/odd mismatch at the pad before and after correction, at ss (both temperatures) |
| `make detector` | the detector's trip point over its 20 mismatch samples at tt |
| `make detector-phase` | one sample of the detector with its clock swept across the clock pattern |
| `make convergence` | the duty deck at ss, -20 C and code 47 over 25.6 ns at the duty bench's and the lane's deck forms, each at its own solver and at a reference solver, and the model's skew runs at both solvers, about 70 CPU minutes (`doc/duty.rst`, Convergence) |
| `make retime` | the sweep of lane delay against c1g25 on level_shifter and cml_mux4 at tt, ss, ss at -20 C and ff, 16 to 22 CPU minutes a point (`doc/retime.rst`) |
| `make block BLOCK=NAME` | a block testbench deck (`benches/NAME.sp`); for cmos_mux4 it also searches the first stage's setup and hold |
| `make flow` | the logic through ORFS (`flow/run.sh`) with its slack at the slow and fast corners, and `doc/logic_layout.png` (`doc/logic.rst`) |
| `make stress` | the stress bench at seven points from a configuration of its own, outside CI, 16 to 39 CPU minutes (`doc/stress.rst`) |
| `make model-params` | regenerates `tests/cases/model_params_tt.txt`, the model's parameters at tt for the logic bench |
| `make datasheet SIGNOFF_RUN="..." [SIGNOFF_BUILD=build/signoff]` | regenerates `doc/datasheet.rst` and its eye and bathtub plots (`tools/datasheet.py`) from the tables and logs that `signoff run` left in `SIGNOFF_BUILD` for both configurations, the run that `SIGNOFF_RUN` names, and the recorded runs in `doc/runs/`; CI runs it after `make check` |
| `make training-plot`, `make channel-plot` | redraw `doc/training_trace.png` and `doc/channel.png` |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `make check` runs
`signoff run` whole on each configuration: `signoff/lane.toml` for the lane's rows and
`signoff/driver.toml` for the drawn driver (DRC, LVS, extraction and its row on the driver alone).
Each run's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints with the reason for each row.
The rows and corners are in `signoff/lane.limits.toml` and `signoff/driver.limits.toml`, unchanged
copies of the locked limits.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block |
| `benches/` | the lane, model, driver, duty, detector, wake, logic and channel benches, and block testbench decks |
| `channel/` | the channel model, its fit and its plot |
| `rtl/` | SystemVerilog of the logic |
| `flow/` | the logic's ORFS configuration, constraints, run script and final timing |
| `model/` | the real-number SystemVerilog model of the lane |
| `tools/` | measurements (edge, eye, PRBS, even/odd UI, waveform files), the ngspice runner and small scripts |
| `tests/` | unit tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `layout/` | the driver's layout script and the script of its picture |
| `signoff/` | the sign-off configurations and the pending list |
| `doc/` | block interfaces, logic, review table, design notes, the generated datasheet, plots |
| `doc/attempts/` | one record for each attempt at an open item: what was tried, the run and its figures |
| `doc/runs/` | figures of recorded runs outside CI (the 5 Gb/s lane, the stress bench), which the datasheet reads |
