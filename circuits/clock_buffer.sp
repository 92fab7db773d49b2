* 5 GHz CML clock buffer with a 7-bit duty DAC

.subckt clock_buffer cp cn duty0 duty1 duty2 duty3 duty4 duty5 duty6 ib tail_en ckp ckn vcc vdd gnd

* reference, 32 units of 3.125 uA
xref ib ib gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=32
* At release the mirror drains jump from 0 V and kick ib up through their gate capacitance. With
* the 1 pF of gates alone the kick was 40 to 55 mV for about 3 ns, which ran every tail about 30%
* high and pulled the ramp collectors under their bases. 5.4 pF holds it to about 15 mV, which
* decays over about 10 ns.
xcib ib gnd cap_cmim w=60u l=60u

* cascode gate
* A replica of one cascoded tail sets vcas, so every tail mirror drain sits near 0.43 V at each corner.
* The mirrors gain or lose about 10% of current per 0.2 V of drain mismatch, and a gate set from a
* divider on vcc left the output swing 10% short at ss -20 C.
* about 20 uA
xrrep vcc vcas gnd rppd w=0.5u l=92u
* 12.5 uA/um, the density of every cascode below
xhrep vcas vcas rep gnd sg13_hv_nmos w=1.6u l=0.45u
xlrep rep rep gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=6
* holds vcas within about 50 mV when the cascode sources drop from 1 V to 0.45 V at wake
xccas vcas gnd cap_cmim w=60u l=60u

* input followers
xqfp vcc cp fp gnd npn13G2 Nx=1
xqfn vcc cn fn gnd npn13G2 Nx=1
* 0.25 mA each, hv cascodes because fp and fn sit near 1.6 V
xcfp fp vcas tfp gnd sg13_hv_nmos w=20u l=0.45u
xcfn fn vcas tfn gnd sg13_hv_nmos w=20u l=0.45u
xsfp tfp tail_en mfp gnd sg13_lv_nmos w=10u l=0.13u
xsfn tfn tail_en mfn gnd sg13_lv_nmos w=10u l=0.13u
xtfp mfp ib gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=80
xtfn mfn ib gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=80
* wire load estimate
cw_fp fp gnd 3f
cw_fn fn gnd 3f

* ramp stage
* 1.25 mA, Nx=1 well inside its 3.5 mA limit
xq1a mid_n fp e1 gnd npn13G2 Nx=1
xq1b mid_p fn e1 gnd npn13G2 Nx=1
* The cascode holds this mirror at the drain voltage of the others. At ss -20 C it runs in triode
* with about 0.15 V across it.
xc1 e1 vcas t1 gnd sg13_hv_nmos w=100u l=0.45u
xs1 t1 tail_en m1 gnd sg13_lv_nmos w=50u l=0.13u
xt1 m1 ib gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=400

* The ramp capacitor slows mid_p - mid_n to about 33 ps from 20 to 80%. The DAC offset moves each
* crossing of that ramp by up to 20 ps, and the output stage squares the edges up again.
* 300 ohm, 0.36 V a side
xr1p top mid_p gnd rppd w=2u l=2.05u
xr1n top mid_n gnd rppd w=2u l=2.05u
* 145 ohm, 0.25 V common drop. Each output-pair base then sees under 500 ohm to vcc (487 ohm at
* wcs, 105 C), which lets that pair hold more than 1.4 V across it. Its Vbc sits near +0.15 V
* while the clock runs and peaks at 0.26 V just after release.
xrcm vcc top gnd rppd w=4u l=1.96u
xcramp mid_p mid_n cap_cmim w=5u l=5u
* wire load estimate
cw_mid_p mid_p gnd 5f
cw_mid_n mid_n gnd 5f

* duty DAC cascodes, xcup pulls from mid_n and lengthens the high time of ckp
xcup mid_n vcas cup gnd sg13_hv_nmos w=16u l=0.45u
xcdn mid_p vcas cdn gnd sg13_hv_nmos w=16u l=0.45u
* The 20k slows these two switches to about 1 ns. At release cup and cdn sit near 1 V, and a sharp
* edge throws xup and xdn up fast enough to lift dutyb6 past vdd through the steering switches.
xrdac tail_en dac_en gnd rppd w=0.5u l=40u
xsup cup dac_en xup gnd sg13_lv_nmos w=16u l=0.13u
xsdn cdn dac_en xdn gnd sg13_lv_nmos w=16u l=0.13u

* DAC bit inverters
xip0 dutyb0 duty0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin0 dutyb0 duty0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xip1 dutyb1 duty1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin1 dutyb1 duty1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xip2 dutyb2 duty2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin2 dutyb2 duty2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xip3 dutyb3 duty3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin3 dutyb3 duty3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xip4 dutyb4 duty4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xin4 dutyb4 duty4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* the two large steering pairs get stronger drivers
xip5 dutyb5 duty5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xin5 dutyb5 duty5 gnd gnd sg13_lv_nmos w=1u l=0.13u
xip6 dutyb6 duty6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin6 dutyb6 duty6 gnd gnd sg13_lv_nmos w=2u l=0.13u

* DAC reference
* The units follow vcc over an rppd instead of ib. The step at the pad scales with the ramp time,
* which follows rppd and cap_cmim, so units that fall as rppd rises take most of the corner spread
* out of the step. A unit is about 2.7 uA at ss, 3.3 uA at tt and 4.1 uA at ff and moves 0.5% for
* 10 mV of vcc. The branch stays on in idle, like the cascode replica, with 6 to 9 uA.
xrdac_ref vcc dac_ref gnd rppd w=0.5u l=530u
xdac_ref dac_ref dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=2

* DAC current sources, binary units
xd0 bit0 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=1
xd1 bit1 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=2
xd2 bit2 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=4
xd3 bit3 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=8
xd4 bit4 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=16
xd5 bit5 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=32
xd6 bit6 dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=64
* One unit always on the down side, so code 0 splits the DAC exactly in half
* (64 units each way) and a code c gives 2c units of difference.
xdfix xdn dac_ref gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=1

* steering
* Widths scale with the bit weight, so every sink sees about the same 10 to 20 mV switch drop.
* Narrower switches on the large bits left the 64-unit sink low and put a third of a step of
* error between codes -1 and 0.
xsu0 xup duty0 bit0 gnd sg13_lv_nmos w=0.5u l=0.13u
xsd0 xdn dutyb0 bit0 gnd sg13_lv_nmos w=0.5u l=0.13u
xsu1 xup duty1 bit1 gnd sg13_lv_nmos w=1u l=0.13u
xsd1 xdn dutyb1 bit1 gnd sg13_lv_nmos w=1u l=0.13u
xsu2 xup duty2 bit2 gnd sg13_lv_nmos w=2u l=0.13u
xsd2 xdn dutyb2 bit2 gnd sg13_lv_nmos w=2u l=0.13u
xsu3 xup duty3 bit3 gnd sg13_lv_nmos w=4u l=0.13u
xsd3 xdn dutyb3 bit3 gnd sg13_lv_nmos w=4u l=0.13u
xsu4 xup duty4 bit4 gnd sg13_lv_nmos w=8u l=0.13u
xsd4 xdn dutyb4 bit4 gnd sg13_lv_nmos w=8u l=0.13u
xsu5 xup duty5 bit5 gnd sg13_lv_nmos w=16u l=0.13u
xsd5 xdn dutyb5 bit5 gnd sg13_lv_nmos w=16u l=0.13u
* sign bit steers the other way, weight -64
xsu6 xup dutyb6 bit6 gnd sg13_lv_nmos w=32u l=0.13u
xsd6 xdn duty6 bit6 gnd sg13_lv_nmos w=32u l=0.13u

* output stage
* 2.6 mA into 118 ohm for about 310 mV a side, Nx=1 still below its peak fT at 2.6 mA
xq2a ckn mid_p e2 gnd npn13G2 Nx=1
xq2b ckp mid_n e2 gnd npn13G2 Nx=1
xr2p vcc ckp gnd rppd w=4u l=1.55u
xr2n vcc ckn gnd rppd w=4u l=1.55u
* e2 sits near 1.1 V
xc2 e2 vcas t2 gnd sg13_hv_nmos w=200u l=0.45u
xs2 t2 tail_en m2 gnd sg13_lv_nmos w=100u l=0.13u
xt2 m2 ib gnd gnd sg13_lv_nmos w=0.25u l=0.25u m=840
* wire load estimate
cw_ckp ckp gnd 5f
cw_ckn ckn gnd 5f

.ends clock_buffer
