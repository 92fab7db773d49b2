* Five-leg CML line driver with an RC line among its pre-drivers

* The hv device cascodes the lv tail, whose drain would otherwise sit at the emitter (about 1.6 V).
.subckt driver_follower b e bias cascode tail_en vcc gnd
* 0.6 mA, one emitter
xq vcc b e gnd npn13G2 Nx=1
* 40 um leaves the lv tail 0.36 V at ss
xcas e cascode c gnd sg13_hv_nmos w=40u l=0.45u ng=8
xsw c tail_en s gnd sg13_lv_nmos w=15u l=0.13u ng=3
* 6 units of the reference, same finger width
xtail s bias gnd gnd sg13_lv_nmos w=15u l=0.5u ng=6
.ends driver_follower

* tail_hv is tail_en at vcc, and tail_hvb its inverse. The weak pull-up carries current only while
* the lane runs.
.subckt driver_enable tail_en tail_hv tail_hvb ib vcc vdd gnd
* ib_ok: a copy of ib against a 3 to 6 uA pull-up, high from 2 to 5 uA of reference. The copy
* runs only with tail_en, so the detector draws nothing from vdd in idle.
xcopy sense ib copied gnd sg13_lv_nmos w=2.5u l=0.5u
xcopyen copied tail_en gnd gnd sg13_lv_nmos w=1u l=0.13u
xpull sense gnd vdd vdd sg13_lv_pmos w=0.5u l=4u
xokp ib_ok sense vdd vdd sg13_lv_pmos w=1u l=0.13u
xokn ib_ok sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* tail_hv waits for the reference. With iref missing the leg mirrors carry nothing, and a released
* hv switch would pass the emitter, kicked up by tail_hv, to their sg13_lv drains (1.45 V at tt).
xdown tail_hvb tail_en held gnd sg13_hv_nmos w=10u l=0.45u ng=2
xheld held ib_ok gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
xup tail_hvb gnd vcc vcc sg13_hv_pmos w=1u l=1u
xbufp tail_hv tail_hvb vcc vcc sg13_hv_pmos w=40u l=0.4u ng=4
xbufn tail_hv tail_hvb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
.ends driver_enable

* en = 1 pulls pg to gnd (loads on), en = 0 lifts it to vcc
.subckt driver_shift en pg vcc vdd gnd
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* pull-downs overcome the latch with 1.14 V of gate drive
xpullp pg en gnd gnd sg13_hv_nmos w=2u l=0.45u
xpulln pgb enb gnd gnd sg13_hv_nmos w=2u l=0.45u
xlatchp pg pgb vcc vcc sg13_hv_pmos w=0.5u l=0.4u
xlatchn pgb pg vcc vcc sg13_hv_pmos w=0.5u l=0.4u
.ends driver_shift

* A pre-driver with en = 0 has its tail off and both loads open. Its node then carries only the leg's
* base current, and the line stays a plain RC ladder (an off load would divide the drive down).
.subckt driver_pre inp inn outp outn pg bias tail_hv en vcc gnd
* 1.6 mA, one emitter each
xqa outn inp e gnd npn13G2 Nx=1
xqb outp inn e gnd npn13G2 Nx=1

* load switches, about 95 ohm on at tt
xswp tp pg vcc vcc sg13_hv_pmos w=60u l=0.4u ng=12
xswn tn pg vcc vcc sg13_hv_pmos w=60u l=0.4u ng=12
* 85 ohm, 185 ohm with the switch for 300 mV
xrp tp outp gnd rppd w=2.3u l=0.5u
xrn tn outn gnd rppd w=2.3u l=0.5u
* 50 kohm holds an open node near vcc while vdd is down and the level shifter is undefined. It costs
* the far off node of a code about 3% of its swing.
xbleedp vcc outp gnd rppd w=0.5u l=96u
xbleedn vcc outn gnd rppd w=0.5u l=96u

* The pre-driver and leg tails have an sg13_hv switch on top. It keeps the idle emitter node off
* every sg13_lv drain, and the mirror under it holds its channel at Vds = 0 in idle, so release only
* moves it into saturation.
* hv switch, code switch and a mirror of 16 units of the reference
xswt e tail_hv s1 gnd sg13_hv_nmos w=20u l=0.45u ng=4
xswe s1 en s2 gnd sg13_lv_nmos w=80u l=0.13u ng=16
xtail s2 bias gnd gnd sg13_lv_nmos w=40u l=0.5u ng=16
* A running pre-driver with en = 0 passes its floating e to s1. 100 kohm holds s1 under 1.32 V
* there. In idle the hv switch is open and the trickle carries at most the keeper's current.
xtrickle s1 gnd gnd rppd w=0.5u l=192u
* The keeper passes 1 to 5 uA in idle, which holds e at 1.0 to 1.7 V. Without it the idle emitters
* float on leakage and the wake bench's pseudo-transient fails at tt and -20 C.
xkeep e e s1 gnd sg13_hv_nmos w=0.5u l=4u
.ends driver_pre

.subckt driver_leg inp inn padp padn bias cascode tail_en tail_hv vcc gnd
xfp inp fp bias cascode tail_en vcc gnd driver_follower
xfn inn fn bias cascode tail_en vcc gnd driver_follower

* 3.2 mA, one emitter per 1.6 mA near peak fT
xqa padn fp e gnd npn13G2 Nx=2
xqb padp fn e gnd npn13G2 Nx=2

* hv switch over a mirror of 32 units of the reference
xsw e tail_hv s gnd sg13_hv_nmos w=120u l=0.45u ng=24
xtail s bias gnd gnd sg13_lv_nmos w=80u l=0.5u ng=32
* idle keeper, as in the pre-driver
xkeep e e s gnd sg13_hv_nmos w=0.5u l=4u
.ends driver_leg

.subckt driver dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd gnd

* bias reference, 100 uA a unit
xref ib ib gnd gnd sg13_lv_nmos w=2.5u l=0.5u
xcref ib gnd cap_cmim w=20u l=20u

* tail enable at vcc for the hv switches
xenable tail_en tail_hv tail_hvb ib vcc vdd gnd driver_enable
* The mirror channels give 0.3 to 0.5 pC back to ib when their drains rise at wake. tail_hvb falls
* by vcc at the same moment and takes most of it away through this capacitor.
xcancel ib tail_hvb cap_cmim w=10.5u l=10.5u

* follower cascode bias, 0.6 vcc and 25 uA
xcasu vcc cascode gnd rppd w=0.5u l=77u
xcasd cascode gnd gnd rppd w=0.5u l=115u
xccas cascode gnd cap_cmim w=10u l=10u

* input followers
xfinp dp ip ib cascode tail_en vcc gnd driver_follower
xfinn dn in ib cascode tail_en vcc gnd driver_follower

* pre-drivers
xsh0 en0 pg0 vcc vdd gnd driver_shift
xsh1 en1 pg1 vcc vdd gnd driver_shift
xsh2 en2 pg2 vcc vdd gnd driver_shift
xsh3 en3 pg3 vcc vdd gnd driver_shift
xsh4 en4 pg4 vcc vdd gnd driver_shift
xpre0 ip in lp0 ln0 pg0 ib tail_hv en0 vcc gnd driver_pre
xpre1 ip in lp1 ln1 pg1 ib tail_hv en1 vcc gnd driver_pre
xpre2 ip in lp2 ln2 pg2 ib tail_hv en2 vcc gnd driver_pre
xpre3 ip in lp3 ln3 pg3 ib tail_hv en3 vcc gnd driver_pre
xpre4 ip in lp4 ln4 pg4 ib tail_hv en4 vcc gnd driver_pre

* RC line, 550 ohm a segment
xrp01 lp0 lp1 gnd rppd w=2u l=4.0u
xrp12 lp1 lp2 gnd rppd w=2u l=4.0u
xrp23 lp2 lp3 gnd rppd w=2u l=4.0u
xrp34 lp3 lp4 gnd rppd w=2u l=4.0u
xrn01 ln0 ln1 gnd rppd w=2u l=4.0u
xrn12 ln1 ln2 gnd rppd w=2u l=4.0u
xrn23 ln2 ln3 gnd rppd w=2u l=4.0u
xrn34 ln3 ln4 gnd rppd w=2u l=4.0u

* 13.5 fF a node, to which the drawn line adds 11 to 13 fF of wiring. Extracted, the driver alone
* gives 0.28 UI at 10 Gb/s at tt, 0.37 UI at ss and 0.23 UI at ff.
xcp0 lp0 vcc cap_cmim w=3u l=3u
xcp1 lp1 vcc cap_cmim w=3u l=3u
xcp2 lp2 vcc cap_cmim w=3u l=3u
xcp3 lp3 vcc cap_cmim w=3u l=3u
xcp4 lp4 vcc cap_cmim w=3u l=3u
xcn0 ln0 vcc cap_cmim w=3u l=3u
xcn1 ln1 vcc cap_cmim w=3u l=3u
xcn2 ln2 vcc cap_cmim w=3u l=3u
xcn3 ln3 vcc cap_cmim w=3u l=3u
xcn4 ln4 vcc cap_cmim w=3u l=3u

* legs
xleg0 lp0 ln0 padp padn ib cascode tail_en tail_hv vcc gnd driver_leg
xleg1 lp1 ln1 padp padn ib cascode tail_en tail_hv vcc gnd driver_leg
xleg2 lp2 ln2 padp padn ib cascode tail_en tail_hv vcc gnd driver_leg
xleg3 lp3 ln3 padp padn ib cascode tail_en tail_hv vcc gnd driver_leg
xleg4 lp4 ln4 padp padn ib cascode tail_en tail_hv vcc gnd driver_leg

* back-termination, 50 ohm. It carries up to 12 mA, which needs 10 um of rppd at 105 C.
xtermp vcc padp gnd rppd w=12u l=2.04u
xtermn vcc padn gnd rppd w=12u l=2.04u
.ends driver
