* npn13G2 CML 2:1, two lanes at 5 Gb/s to 10 Gb/s on the 5 GHz clock

* Two-level gate: pair A when selp is high, pair B when seln is high. With B fed from its
* own outputs it is a latch, otherwise a 2:1 selector.
.subckt cml_mux2_gate ap an bp bn selp seln qp qn ib enable vcc gnd
+ params: wload=1u lload=2u wdegen=2u ldegen=2u units=16
* loads, set by the caller
xload_p vcc qp gnd rppd w={wload} l={lload}
xload_n vcc qn gnd rppd w={wload} l={lload}

* Nx=1 carries 1.6 mA well inside its 3.5 mA and keeps the nodes light
xa_p qn ap emit_a gnd npn13G2 Nx=1
xa_n qp an emit_a gnd npn13G2 Nx=1
xb_p qn bp emit_b gnd npn13G2 Nx=1
xb_n qp bn emit_b gnd npn13G2 Nx=1
xsel_a emit_a selp degen_a gnd npn13G2 Nx=1
xsel_b emit_b seln degen_b gnd npn13G2 Nx=1

* The tail node dips by half the clock swing at each clock crossing, and the sg13_hv tail's
* drain capacitance turns that dip into a gap in the output current. 120 mV of emitter
* degeneration halves the dip and the glitch it leaves on an output that holds its level.
xdegen_a degen_a tail gnd rppd w={wdegen} l={ldegen}
xdegen_b degen_b tail gnd rppd w={wdegen} l={ldegen}

* tail, 25 uA a unit, mirrored from the block reference
xtail tail ib tail_source gnd sg13_hv_nmos w={units*5e-6} l=0.5u ng={units}
* switch, about 20 mV at any size, as in the reference leg
xtail_switch tail_source enable gnd gnd sg13_lv_nmos w={units*1e-6} l=0.13u ng={units}

* wire load estimate
cw_qp qp gnd 3f
cw_qn qn gnd 3f
.ends cml_mux2_gate

.subckt cml_mux2 ep en op on ckp ckn ib tail_en qp qn vcc vdd gnd

* reference, 100 uA
* 20 um of sg13_hv keeps ib under 0.93 V at ss, -20 C
xref ib ib ref_source gnd sg13_hv_nmos w=20u l=0.5u ng=4
* always on, matches the drop of the tail switches
xref_switch ref_source vdd gnd gnd sg13_lv_nmos w=4u l=0.13u ng=4

* clock followers
* 0.4 mA a side drives six clock pairs at 5 GHz
xfollow_p vcc ckp kp gnd npn13G2 Nx=1
xfollow_n vcc ckn kn gnd npn13G2 Nx=1
* sg13_hv because the emitters sit up to 1.9 V at ff
xsink_p kp ib sink_p gnd sg13_hv_nmos w=80u l=0.5u ng=16
xsink_n kn ib sink_n gnd sg13_hv_nmos w=80u l=0.5u ng=16
xsink_switch_p sink_p tail_en gnd gnd sg13_lv_nmos w=16u l=0.13u ng=16
xsink_switch_n sink_n tail_en gnd gnd sg13_lv_nmos w=16u l=0.13u ng=16

* The latches swing about 215 mV and the output 215 mV at tt. A hold pair's Vbc is its own swing
* plus its overshoot, and the selector's data pair sees a latch's high level against its own low
* level. With 250 mV latches both reached 0.33 V at passives_slow_devices_fast, over the
* npn13G2's 0.3 V.

* Retiming. E passes a flip-flop, O a flip-flop and a latch, both taken on the rising edge
* of ck. The selector sends E while ck is low and O while it is high.
* latches 0.4 mA into 545 ohm with 300 ohm degeneration
xe_master ep en e1p e1n kn kp e1p e1n ib tail_en vcc gnd cml_mux2_gate lload=1.89u ldegen=2.07u units=16
xe_slave e1p e1n e2p e2n kp kn e2p e2n ib tail_en vcc gnd cml_mux2_gate lload=1.89u ldegen=2.07u units=16
xo_master op on o1p o1n kn kp o1p o1n ib tail_en vcc gnd cml_mux2_gate lload=1.89u ldegen=2.07u units=16
xo_slave o1p o1n o2p o2n kp kn o2p o2n ib tail_en vcc gnd cml_mux2_gate lload=1.89u ldegen=2.07u units=16
xo_delay o2p o2n o3p o3n kn kp o3p o3n ib tail_en vcc gnd cml_mux2_gate lload=1.89u ldegen=2.07u units=16

* selector
* 1.6 mA into 139 ohm for about 90 fF a side of driver input and route, 75 ohm degeneration
* 4 um wide loads keep rppd under 0.4 mA/um
xselect e2p e2n o3p o3n kn kp qp qn ib tail_en vcc gnd cml_mux2_gate
+ wload=4u lload=1.93u wdegen=8u ldegen=2.07u units=64

* wire load estimate
cw_kp kp gnd 10f
cw_kn kn gnd 10f
cw_qp qp gnd 5f
cw_qn qn gnd 5f
cw_ib ib gnd 10f
cw_tail_en tail_en gnd 10f
.ends cml_mux2
