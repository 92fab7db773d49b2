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
                                                                                   c5g ---> clock_buffer -------+      RC line
 iref ---> bias ---> every block
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. Rows
not met or not built are listed in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Channel loss at 2.5 / 5 GHz | 3.8 to 4.2 / 6.8 to 7.2 dB | 4.00 / 7.00 dB | channel bench, `benches/channel.py`, on the channel model |
| Channel pulse against FFT of S21 | at most 5% | 0.11% | channel bench, on the channel model |
| Launch swing, 10 / 5 Gb/s code | at least 600 mVppd at ss | 876 / 862 (ss, 105 C), 852 / 837 (ss, -20 C) | driver bench, schematic, fed by a 50 ohm bench source |
| 20-80% rise and fall, 10 Gb/s code 01011 | 0.2 to 0.4 UI | 0.292 (tt), 0.369 to 0.371 (ss, 105 C), 0.333 (ss, -20 C), 0.235 (ff) | driver bench, schematic |
| 20-80% rise and fall, 5 Gb/s code 10001 | 0.2 to 0.4 UI | 0.292 to 0.294 (tt), 0.361 to 0.363 (ss, 105 C), 0.338 to 0.341 (ss, -20 C), 0.239 to 0.241 (ff) | driver bench, schematic |
| Least leg steering within a bit | at least 95% | 99.17% (ss, 105 C) | driver bench, schematic |
| PRBS7 bit errors at the far end | 0 | 0 of 179 bits compared at tt, ss 105 C, ss -20 C and ff | lane bench, `benches/lane.py`, schematic: 422 bits simulated a point, 40 to 49 CPU minutes a point (5.7 to 7.0 CPU s a bit) |
| Far-end eye at 10 Gb/s, unequalised | at least 120 mV and 0.55 UI at ss | 223 mV, 0.70 UI (ss, 105 C); 242 mV, 0.74 UI (ss, -20 C); 272 mV, 0.76 UI (tt); 301 mV, 0.79 UI (ff) | lane bench, schematic, in the CI run of `signoff run` on a clean clone, 179 bits compared at each point, 0 errors at each |
| Energy at 10 Gb/s, tt | at most 22 pJ/bit (stretch 15) | 12.7 pJ/bit (127 mW) | lane bench, tt, both rails of every block |

Supply current of each block in that tt lane run, averaged over the compared bits:

| Block | vcc (mA) | vdd (mA) |
|---|---|---|
| driver (five legs, pre-drivers, followers) | 28.66 | 0.00 |
| cml_mux4 (two) | 9.41 | 0.00 |
| clock_buffer | 4.68 | 0.00 |
| cml_mux2 | 4.39 | 0.00 |
| level_shifter (eight) | 2.26 | 0.66 |
| cmos_mux4 (eight) | | 0.71 |
| bias (fourteen references) | 0.00 | 1.63 |

The energy counts both rails of these blocks. It leaves out the synthesised logic (lane_ctrl and
ser2), which runs in d_cosim and is not simulated in transistors.

The driver figures are in `doc/driver_codes.rst` with the sweep of all 32 codes. Bit error rates are
not claimed: a lane run compares 179 bits, which proves no low error rate, and ngspice's devices
are silent in transient.


## Status

Every block of the data path is first-cut transistors on the kit, and the lane carries PRBS7 from
the logic to the far end. Not built yet: the duty detector and duty loop, the sequencer and idle
machine of lane_ctrl, the real-number model, the wake, duty, detector, logic, flow and stress benches,
and the driver's layout. `signoff/pending` lists each with its reason. Two departures from the plan's
block table: the level shifter switches with an sg13_hv NMOS pair, because an npn13G2 pair with its
bases at CMOS level leaves the tail no headroom at ss and -20 C, and the CML serialiser swings 250 to
285 mV a side rather than 300, which keeps every npn13G2 Vbc at 0.3 V or less with the rppd spread.

## Commands

Two commands do all the set-up on a fresh machine with the tools of this machine's image (ngspice,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make lane [CORNER=tt]` | installs the Python packages, builds the logic, and runs the transistor lane at one corner through `signoff sim` (about 40 CPU minutes a run; `signoff sim` also runs the slow corner's two temperatures at that corner) |
| `make check` | the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets: `make driver RATE=10G|5G [EN=xxxxx] [CORNER=tt]` runs the driver's edge and swing bench,
`make codes` sweeps all 32 en codes on the driver at tt, and `make channel-plot` redraws
`doc/channel.png`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `make check` runs
`signoff run signoff/lane.toml` whole. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints
with the reason for each row. The rows and corners are in `signoff/lane.limits.toml`, an unchanged
copy of the locked limits.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block |
| `benches/` | the lane, driver and channel benches, and block testbench decks |
| `channel/` | the channel model, its fit and its plot |
| `rtl/` | SystemVerilog of the logic |
| `tools/` | measurements (edge, eye, PRBS, waveform files) and the ngspice runner |
| `tests/` | unit tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `signoff/` | the sign-off configuration and the pending list |
| `doc/` | block interfaces, logic, review table, design notes, plots |
