* CMOS to CML level shifter for one 1.25 Gb/s lane
.subckt level_shifter d ib tail_en qp qn vdd vcc gnd

* input inverter
* Its PMOS width trims the rise and fall delays of the whole path to within 2 ps of each other
* at every corner, so the lane keeps its duty cycle.
xin_n a d gnd gnd sg13_lv_nmos w=2u l=0.13u ; about 9 fF on d
xin_p a d vdd vdd sg13_lv_pmos w=4.1u l=0.13u

* matched split
* The dp side goes through a transmission gate where the dn side has an inverter, so dp and dn
* cross close together and the Cgd kicks of the pair cancel.
xsplit_n b a gnd gnd sg13_lv_nmos w=2u l=0.13u ; fast enough that dn does not lag dp
xsplit_p b a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpass_n c vdd a gnd sg13_lv_nmos w=1.5u l=0.13u ; delay of one split inverter
xpass_p c gnd a vdd sg13_lv_pmos w=3u l=0.13u

* pair drivers
xdrive_dp_n dp c gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 ; 40 fF of hv gate and overlap
xdrive_dp_p dp c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; stiff pull-up, the outputs kick dp and dn back through the pair
xdrive_dn_n dn b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2
xdrive_dn_p dn b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* switching pair
* sg13_hv because the drains sit at vcc. The gates only reach vdd, so the pair is wide enough to
* pass 0.3 mA at ss, -20 C with the tail node still at 0.21 V.
xpair_p qn dp tail gnd sg13_hv_nmos w=40u l=0.45u ng=8
xpair_n qp dn tail gnd sg13_hv_nmos w=40u l=0.45u ng=8

* neutralization
* Each gate edge kicks its own drain by about 100 mV through Cgd. A half-width device with drain and
* source on the other output puts the same charge there, so the kick is common mode.
xneutral_p qp dp qp gnd sg13_hv_nmos w=20u l=0.45u ng=4 ; 2 overlaps of half width
xneutral_n qn dn qn gnd sg13_hv_nmos w=20u l=0.45u ng=4

* loads
xload_p vcc qp gnd rppd w=1u l=3.85u ; 1.06 kohm, 300 mV at 283 uA
xload_n vcc qn gnd rppd w=1u l=3.85u

* reference and tail
* The reference has an always-on copy of the tail switch, so the 1:3 ratio holds.
xref ib ib ref_source gnd sg13_lv_nmos w=5u l=0.5u ng=2 ; 0.52 to 0.63 V at 100 uA over corners
xref_switch ref_source vdd gnd gnd sg13_lv_nmos w=2u l=0.13u
xtail tail ib tail_source gnd sg13_lv_nmos w=15u l=0.5u ng=6 ; 0.3 mA, three reference units (m= in series gives a NaN operating point)
xtail_switch tail_source tail_en gnd gnd sg13_lv_nmos w=6u l=0.13u ng=3 ; 32 mV at 0.3 mA
xref_cap ib gnd cap_cmim w=8u l=8u ; 96 fF holds ib against tail kicks

* wire load estimate
cw_qp qp gnd 4f
cw_qn qn gnd 4f
cw_dp dp gnd 3f
cw_dn dn gnd 3f
cw_tail tail gnd 3f
cw_ib ib gnd 5f
.ends level_shifter
