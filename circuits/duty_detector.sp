* Duty detector: RC filter on the pads, npn13G2 preamp, sg13_lv StrongARM and SR latch

* One device a side of the input pair. The kit draws one area factor for each npn13G2 instance
* whatever its Nx, so the pair is built from many of these to average that mismatch.
.subckt duty_detector_unit inp inn outp outn emit gnd
xa outn inp emit gnd npn13G2 Nx=1
xb outp inn emit gnd npn13G2 Nx=1
.ends duty_detector_unit

* StrongARM. Both outputs are precharged high while clk is low. Once clk rises, the half whose
* gate is higher pulls its output low.
.subckt duty_detector_strongarm ina inb outa outb clk vdd gnd
* up reaches half of vdd 0.99 ns after the clock at ss, 105 C
xtail tail clk gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4
* 8 um by 0.5 um, about 3 mV of offset sigma for the pair
xina xa ina tail gnd sg13_lv_nmos w=8u l=0.5u ng=4
xinb xb inb tail gnd sg13_lv_nmos w=8u l=0.5u ng=4
* 0.3 um long, so the cross-coupled pairs add little to the pair's offset
xcross_na outa outb xa gnd sg13_lv_nmos w=2u l=0.3u
xcross_nb outb outa xb gnd sg13_lv_nmos w=2u l=0.3u
xcross_pa outa outb vdd vdd sg13_lv_pmos w=4u l=0.3u
xcross_pb outb outa vdd vdd sg13_lv_pmos w=4u l=0.3u

* precharge, small on the x nodes since the reset half of wclk lasts 3.2 ns
xpre_xa xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre_xb xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* 8 um on the outputs: as precharge starts, the low output rises under the cross-coupled gates and
* lifts the high one through them. With 1 um the high output reached 1.393 V at vdd 1.26 V.
xpre_oa outa clk vdd vdd sg13_lv_pmos w=8u l=0.13u
xpre_ob outb clk vdd vdd sg13_lv_pmos w=8u l=0.13u

* About 10 fF on each x node and output holds down the kick of the clock's rising edge.
xcxa xa gnd cap_cmim w=2.6u l=2.6u
xcxb xb gnd cap_cmim w=2.6u l=2.6u
xcoa outa gnd cap_cmim w=2.6u l=2.6u
xcob outb gnd cap_cmim w=2.6u l=2.6u
.ends duty_detector_strongarm

.subckt duty_detector padp padn wclk ib up vcc vdd gnd

* reference, 100 uA
* 20 um of sg13_hv keeps ib under 0.9 V at ss, -20 C
xref ib ib gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4

* filter, 5 kohm a side into 0.5 pF across the pair, then 8 kohm a side into 150 fF across it
* For the difference this is 1 pF and then 300 fF a side to ground. The first stage's input, about
* 0.33 pF a side at low frequency with its Miller capacitance, adds to the second section. A small
* first resistor into a large capacitor keeps the two sections apart, which holds the slow pole
* near 11 ns for the 5 GHz ripple that they leave. The first resistors put about 0.5 fF on each pad.
* The capacitors sit across the pair, so the common mode follows the pads. With them to ground the
* bases stayed near vcc after release while the stage steered, and its Vbc reached 0.444 V.
xr1p padp f1p gnd rppd w=0.5u l=9.5u
xr1n padn f1n gnd rppd w=0.5u l=9.5u
xc1 f1p f1n cap_cmim w=18.2u l=18.2u
xr2p f1p f2p gnd rppd w=0.5u l=15.3u
xr2n f1n f2n gnd rppd w=0.5u l=15.3u
xc2 f2p f2n cap_cmim w=10u l=10u

* first stage, 16 units a side at about 2 uA each
* The pads' high side sits about 0.2 V below vcc, so 0.44 V across the loads (70 uA into 6.3 kohm)
* leaves the on side of the pair under 0.3 V of Vbc with the data held one way.
xin1 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin2 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin3 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin4 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin5 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin6 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin7 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin8 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin9 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin10 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin11 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin12 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin13 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin14 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin15 f2p f2n o1p o1n e1 gnd duty_detector_unit
xin16 f2p f2n o1p o1n e1 gnd duty_detector_unit
* 2 um wide loads for 0.2% matching, 43.3 um long so that the stage stays under 0.3 V of Vbc
* with rppd at wcs and the rails high
xrl1p vcc o1p gnd rppd w=2u l=43.3u
xrl1n vcc o1n gnd rppd w=2u l=43.3u
* 50 uA, sg13_hv because e1 sits near 1.4 V
xtail1 e1 ib gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
* The 100 kohm trickle keeps the stage biased with ib missing.
xtrickle1 e1 gnd gnd rppd w=0.5u l=194u

* second stage, 4 units a side
* Its bases reach vcc when the first stage is fully steered, so the drop across its loads is held
* near 0.25 V to keep its Vbc under 0.3 V at ss, 105 C. The third stage is built the same way.
xmid1 o1p o1n o2p o2n e2 gnd duty_detector_unit
xmid2 o1p o1n o2p o2n e2 gnd duty_detector_unit
xmid3 o1p o1n o2p o2n e2 gnd duty_detector_unit
xmid4 o1p o1n o2p o2n e2 gnd duty_detector_unit
xrl2p vcc o2p gnd rppd w=2u l=14.3u
xrl2n vcc o2n gnd rppd w=2u l=14.3u
* 100 uA
xtail2 e2 ib gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
xtrickle2 e2 gnd gnd rppd w=0.5u l=194u

* third stage, one unit
xlast o2p o2n o3p o3n e3 gnd duty_detector_unit
xrl3p vcc o3p gnd rppd w=2u l=28.9u
xrl3n vcc o3n gnd rppd w=2u l=28.9u
* 50 uA
xtail3 e3 ib gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
xtrickle3 e3 gnd gnd rppd w=0.5u l=388u

* level shifters, a follower and a divider of 0.6 a side
* The divider sets the StrongARM's common mode near 0.95 V, and with ib or vdd missing, when the
* preamp's outputs rise to vcc, it still holds the gates under 1.1 V. Resistor loads keep the
* shifters biased in every case.
xfp vcc o3p sp gnd npn13G2 Nx=1
xfn vcc o3n sn gnd npn13G2 Nx=1
* 15.6 and 23.4 kohm, about 40 uA at tt
xrap sp sap gnd rppd w=0.5u l=30.7u
xran sn san gnd rppd w=0.5u l=30.7u
xrbp sap gnd gnd rppd w=0.5u l=46u
xrbn san gnd gnd rppd w=0.5u l=46u
* When the precharge lifts the x nodes, the tail follows through the input pair, and the pair's
* channel lifts its gates. 200 fF holds that kick to 0.13 V. With 20 fF and a 0.68 divider the
* gates reached 1.82 V at ff.
xcsp sap gnd cap_cmim w=11.5u l=11.5u
xcsn san gnd cap_cmim w=11.5u l=11.5u

* StrongARM and latch
* sap is the higher gate when padp is above padn, so its half pulls set_n low.
xbuf_clk clk wclk vdd gnd sg13g2_buf_1
xsa sap san set_n reset_n clk vdd gnd duty_detector_strongarm
* Each StrongARM output drives one inverter, so both see the same load whatever the latch holds.
* With the latch's own gates on them, its state moved the trip point by up to 0.2 mV.
xinv_set set set_n vdd gnd sg13g2_inv_1
xinv_reset reset reset_n vdd gnd sg13g2_inv_1

* latch, cross-coupled inverters that set and reset pull down
* The kit NOR2 latch put 1.468 V on its series PMOS node, kicked by whichever gate turned the upper
* PMOS off. The pull-downs are 2 um and the cross-coupled PMOS 1 um, so that up reaches 90% of vdd
* 1.03 ns after wclk at ss, 105 C. 10 fF on q and qb holds the latch's PMOS under the rating at ff,
* where 5 fF let them reach 1.328 V.
xset_pull qb set gnd gnd sg13_lv_nmos w=2u l=0.13u
xreset_pull q reset gnd gnd sg13_lv_nmos w=2u l=0.13u
xkeep_qp q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xkeep_qn q qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xkeep_qbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xkeep_qbn qb q gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcq q gnd cap_cmim w=2.6u l=2.6u
xcqb qb gnd cap_cmim w=2.6u l=2.6u
xout up q vdd gnd sg13g2_buf_1

* wire load estimate
cw_f2p f2p gnd 5f
cw_f2n f2n gnd 5f
cw_sap sap gnd 5f
cw_san san gnd 5f
cw_clk clk gnd 5f
cw_up up gnd 5f
.ends duty_detector
