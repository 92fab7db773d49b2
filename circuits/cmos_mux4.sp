* cmos_mux4: CMOS 4:1 serialiser, 4 x 312.5 Mb/s to 1.25 Gb/s

.subckt cmos_mux4_inv a y vdd gnd wn=0.3u wp=0.6u
xn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Clocked inverter, drives y while ck is high
.subckt cmos_mux4_tinv a ck ckb y vdd gnd wn=0.3u wp=0.6u
xn1 n1 a gnd gnd sg13_lv_nmos w={wn} l=0.13u
xn2 y ck n1 gnd sg13_lv_nmos w={wn} l=0.13u
xp1 p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y ckb p1 vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* C2MOS latch, transparent while ck is high, output inverted. The output is the storage node
* itself, so two latches of opposite phase in a row cannot race through on clock overlap.
.subckt cmos_mux4_latch d ck ckb qb vdd gnd
* twice the keeper, so it overrides it at ss
xin d ck ckb qb vdd gnd cmos_mux4_tinv wn=0.3u wp=0.5u

* keeper, holds state while the clocks are gated
xfb qb sense vdd gnd cmos_mux4_inv wn=0.15u wp=0.15u
xkeep sense ckb ck qb vdd gnd cmos_mux4_tinv wn=0.15u wp=0.15u
.ends

* The same latch without a keeper. Each one is transparent while the gated clock is low, where
* the clock gate parks it, so none has to hold a level through idle. While running, it holds for
* half a clock period at most.
.subckt cmos_mux4_dynamic_latch d ck ckb qb vdd gnd
xin d ck ckb qb vdd gnd cmos_mux4_tinv wn=0.3u wp=0.5u
.ends

* Rising-edge flip-flop, non-inverting. The slave holds through idle, so it keeps its keeper.
.subckt cmos_mux4_dff d ck ckb q vdd gnd
xmaster d ckb ck mb vdd gnd cmos_mux4_dynamic_latch
xslave mb ck ckb q vdd gnd cmos_mux4_latch
.ends

* Half-rate 2:1 with retiming. A and B are both captured on the rising edge. B waits in a
* latch that opens on the falling edge. The selector passes A while ck is low and B while ck
* is high, so neither input moves while it is selected.
.subckt cmos_mux4_half a b ck ckb y vdd gnd wsel=0.4u wout=0.5u
xrega a ck ckb qa vdd gnd cmos_mux4_dff

* B takes one more inverting stage than A, so its polarity is fixed at the input
* one flip-flop input, small
xinvb b bi vdd gnd cmos_mux4_inv wn=0.3u wp=0.5u
xregb bi ck ckb qbi vdd gnd cmos_mux4_dff
xholdb qbi ckb ck qb vdd gnd cmos_mux4_dynamic_latch

* selector
xsela qa ckb ck sel vdd gnd cmos_mux4_tinv wn={wsel} wp={2*wsel}
xselb qb ck ckb sel vdd gnd cmos_mux4_tinv wn={wsel} wp={2*wsel}
* wire load estimate
cw_sel sel gnd 1f
xout sel y vdd gnd cmos_mux4_inv wn={wout} wp={2*wout}
.ends

* gh and gc are hclk and c625 after the shared clock gate (cmos_clock_gate), ghb and gcb their
* complements. They stop low while clk_en is low.
.subckt cmos_mux4 d0 d1 d2 d3 gh ghb gc gcb q vdd gnd

* wire load estimate, this lane's branch of the clock route
cw_gh gh gnd 6f
cw_ghb ghb gnd 6f
cw_gc gc gnd 6f
cw_gcb gcb gnd 6f

* first stage on hclk, each output drives one flip-flop and the route to the second stage
xeven d0 d2 gh ghb even vdd gnd cmos_mux4_half
xodd d1 d3 gh ghb odd vdd gnd cmos_mux4_half

* wire load estimate
cw_even even gnd 4f
cw_odd odd gnd 4f

* second stage on c625, its output inverter drives q
* about 20 fF at the level shifter, 65 ps 20-80 % at tt
xsecond even odd gc gcb q vdd gnd cmos_mux4_half wsel=0.8u wout=1u

* wire load estimate
cw_q q gnd 3f
.ends
