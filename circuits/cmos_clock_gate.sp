* cmos_clock_gate: hclk and c625 gated by clk_en, true and complement, for all eight cmos_mux4

.subckt cmos_clock_gate_inv a y vdd gnd wn=0.3u wp=0.6u
xn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt cmos_clock_gate_nand a b y vdd gnd wn=0.6u wp=0.6u
xna y a mid gnd sg13_lv_nmos w={wn} l=0.13u
xnb mid b gnd gnd sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Clocked inverter, drives y while ck is high
.subckt cmos_clock_gate_tinv a ck ckb y vdd gnd wn=0.3u wp=0.6u
xn1 n1 a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xn2 y ck n1 gnd sg13_lv_nmos w={wn} l=0.13u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y ckb p1 vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* C2MOS latch with keeper, transparent while ck is high, output inverted
.subckt cmos_clock_gate_latch d ck ckb qb vdd gnd
xin d ck ckb qb vdd gnd cmos_clock_gate_tinv wn=0.3u wp=0.5u
xfb qb sense vdd gnd cmos_clock_gate_inv wn=0.15u wp=0.15u
xkeep sense ckb ck qb vdd gnd cmos_clock_gate_tinv wn=0.15u wp=0.15u
.ends

* One gate. clk_en is latched while the clock is low, so a change of clk_en never cuts a pulse.
* The true phase goes through an always-on transmission gate where the complement has an
* inverter, so both phases reach their drivers together. A plain NAND and inverter left them
* 60 ps apart, and the selector then moved q at one phase or the other with the data.
.subckt cmos_clock_gate_one clk en gck gckb vdd gnd
* latch clock only
xclkb clk clkb vdd gnd cmos_clock_gate_inv wn=0.3u wp=0.6u
xhold en clkb clk enb vdd gnd cmos_clock_gate_latch
* moves only with clk_en
xenl enb enl vdd gnd cmos_clock_gate_inv wn=0.15u wp=0.3u
* drives the split stage, and the true phase's driver through the pass gate
xgate clk enl gated vdd gnd cmos_clock_gate_nand wn=10u wp=10u

* phase split. The split NMOS is wider than the pass gate's, so that gckb rises as gck falls.
xsplit gated split vdd gnd cmos_clock_gate_inv wn=5.5u wp=8u
xpassn gated vdd pass gnd sg13_lv_nmos w=4u l=0.13u
xpassp gated gnd pass vdd sg13_lv_pmos w=8u l=0.13u

* about 170 fF of clock gates and wire on each phase, eight lanes and the trunk
xdrive pass gck vdd gnd cmos_clock_gate_inv wn=10u wp=20u
xdriveb split gckb vdd gnd cmos_clock_gate_inv wn=10u wp=20u
.ends

.subckt cmos_clock_gate hclk c625 clk_en gh ghb gc gcb vdd gnd
xgateh hclk clk_en gh ghb vdd gnd cmos_clock_gate_one
xgatec c625 clk_en gc gcb vdd gnd cmos_clock_gate_one

* wire load estimate, trunk to the eight lanes
cw_gh gh gnd 20f
cw_ghb ghb gnd 20f
cw_gc gc gnd 20f
cw_gcb gcb gnd 20f
.ends
