* npn13G2 CML 4:1, four lanes at 1.25 Gb/s to one at 5 Gb/s

* Two-level gate: pair A when selp is high, pair B when seln is high. With B fed from its
* own outputs it is a latch, otherwise a 2:1 selector.
.subckt cml_mux4_gate ap an bp bn selp seln qp qn ib enable vcc gnd
+ params: wload=1u lload=5u wdegen=1u ldegen=2u units=6
* loads, set by the caller
xload_p vcc qp gnd rppd w={wload} l={lload}
xload_n vcc qn gnd rppd w={wload} l={lload}

* Nx=1 is plenty at 0.5 mA and keeps the nodes light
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
.ends cml_mux4_gate

* Half-rate 2:1 with its own retiming. A passes a flip-flop, B a flip-flop and a latch, and
* both are taken on the rising edge of ck. The selector sends A while ck is low and B while
* it is high, so it never switches while its inputs move.
.subckt cml_mux4_half ap an bp bn ckp ckn qp qn ib enable vcc gnd
+ params: lmaster=5u lload=5u ldegen=2u units=6 wsel=1u lsel=5u wseldegen=1u lseldegen=2u selunits=8
* A path, flip-flop
xa_master ap an a1p a1n ckn ckp a1p a1n ib enable vcc gnd cml_mux4_gate
+ lload={lmaster} ldegen={ldegen} units={units}
xa_slave a1p a1n a2p a2n ckp ckn a2p a2n ib enable vcc gnd cml_mux4_gate
+ lload={lload} ldegen={ldegen} units={units}

* B path, flip-flop and latch
xb_master bp bn b1p b1n ckn ckp b1p b1n ib enable vcc gnd cml_mux4_gate
+ lload={lmaster} ldegen={ldegen} units={units}
xb_slave b1p b1n b2p b2n ckp ckn b2p b2n ib enable vcc gnd cml_mux4_gate
+ lload={lload} ldegen={ldegen} units={units}
xb_delay b2p b2n b3p b3n ckn ckp b3p b3n ib enable vcc gnd cml_mux4_gate
+ lload={lload} ldegen={ldegen} units={units}

* selector
xselect a2p a2n b3p b3n ckn ckp qp qn ib enable vcc gnd cml_mux4_gate
+ wload={wsel} lload={lsel} wdegen={wseldegen} ldegen={lseldegen} units={selunits}
.ends cml_mux4_half

* Clock follower pair, drops the clock one Vbe so it can sit under the data pairs
.subckt cml_mux4_follower inp inn outp outn ib enable vcc gnd params: units=10
xfollow_p vcc inp outp gnd npn13G2 Nx=1
xfollow_n vcc inn outn gnd npn13G2 Nx=1

* sg13_hv because the emitters sit up to 1.9 V at ff
xsink_p outp ib sink_p gnd sg13_hv_nmos w={units*5e-6} l=0.5u ng={units}
xsink_n outn ib sink_n gnd sg13_hv_nmos w={units*5e-6} l=0.5u ng={units}
xswitch_p sink_p enable gnd gnd sg13_lv_nmos w={units*1e-6} l=0.13u ng={units}
xswitch_n sink_n enable gnd gnd sg13_lv_nmos w={units*1e-6} l=0.13u ng={units}
.ends cml_mux4_follower

.subckt cml_mux4 d0p d0n d1p d1n d2p d2n d3p d3n c1g25p c1g25n c2g5p c2g5n ib tail_en qp qn vcc vdd gnd

* reference, 100 uA
* 20 um of sg13_hv keeps ib under 0.93 V at ss, -20 C
xref ib ib ref_source gnd sg13_hv_nmos w=20u l=0.5u ng=4
* always on, matches the drop of the tail switches
xref_switch ref_source vdd gnd gnd sg13_lv_nmos w=4u l=0.13u ng=4

* clock followers
* 0.25 mA a side for twelve clock pairs and 20 fF of route
xfollow1 c1g25p c1g25n k1p k1n ib tail_en vcc gnd cml_mux4_follower units=10
xfollow2 c2g5p c2g5n k2p k2n ib tail_en vcc gnd cml_mux4_follower units=10

* Inner gates swing about 220 mV and the output 225 mV at tt. A hold pair's Vbc is its own
* swing plus its overshoot, and a selector's data pair sees the feeding latch's high level against
* its own low level. With 250 mV gates both reached 0.33 V at ss_hot_high and
* passives_slow_devices_fast, over the npn13G2's 0.3 V.

* first stage, 1.25 GHz
* masters 0.15 mA into 1.30 kohm, slaves and delay 0.15 mA into 1.47 kohm, 800 ohm degeneration
* The masters swing least (195 mV) because their input pair sees the lane, whose high side
* a lane edge lifts about 60 mV over vcc at passives_slow_devices_fast. At 1.67 kohm it read 0.34 V.
* selectors 0.2 mA into 1.10 kohm with 600 ohm degeneration
xfirst_even d0p d0n d2p d2n k1p k1n even_p even_n ib tail_en vcc gnd cml_mux4_half
+ lmaster=4.80u lload=5.44u ldegen=2.85u units=6 lsel=4.01u lseldegen=2.08u selunits=8
xfirst_odd d1p d1n d3p d3n k1p k1n odd_p odd_n ib tail_en vcc gnd cml_mux4_half
+ lmaster=4.80u lload=5.44u ldegen=2.85u units=6 lsel=4.01u lseldegen=2.08u selunits=8

* second stage, 2.5 GHz
* latches 0.25 mA into 880 ohm with 480 ohm degeneration
* selector 0.5 mA into 445 ohm with 240 ohm degeneration, for the route to cml_mux2
xsecond even_p even_n odd_p odd_n k2p k2n qp qn ib tail_en vcc gnd cml_mux4_half
+ lmaster=3.17u lload=3.17u ldegen=1.62u units=10 lsel=1.50u wseldegen=2u lseldegen=1.61u selunits=20

* wire load estimate
cw_k1p k1p gnd 20f
cw_k1n k1n gnd 20f
cw_k2p k2p gnd 10f
cw_k2n k2n gnd 10f
cw_even_p even_p gnd 5f
cw_even_n even_n gnd 5f
cw_odd_p odd_p gnd 5f
cw_odd_n odd_n gnd 5f
cw_qp qp gnd 5f
cw_qn qn gnd 5f
cw_ib ib gnd 20f
cw_tail_en tail_en gnd 20f
.ends cml_mux4
