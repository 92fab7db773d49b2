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

RESULTS_TABLE

## Commands

Two commands do all the set-up on a fresh machine with the tools of this machine's image (ngspice,
Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make lane [CORNER=tt]` | installs the Python packages, builds the logic, and runs the transistor lane at one corner through `signoff sim` |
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
