* Logic front of the lane: lane_ctrl and ser2 in Icarus through d_cosim, a kit cell on every output.
* $ROOT stands for the project root and is replaced by the lane script. The deck must include the
* kit's standard-cell netlist (sg13g2_stdcell.spice) and set the parameter vdd, which the bridges use.

.subckt logic_front wclk hclk bias_ok up d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 en0 en1 en2 en3 en4 duty0 duty1 duty2 duty3 duty4
+ duty5 duty6 tail_en clk_en vdd gnd

* clocks, bias_ok and the detector's decision in
aclocks [wclk hclk bias_ok up] [wclk_dig hclk_dig bias_ok_dig up_dig] logic_front_sense

* lane_ctrl and ser2
alogic [wclk_dig hclk_dig bias_ok_dig up_dig] [ d31_n_dig d30_n_dig d29_n_dig d28_n_dig d27_n_dig d26_n_dig d25_n_dig
+ d24_n_dig d23_n_dig d22_n_dig d21_n_dig d20_n_dig d19_n_dig d18_n_dig d17_n_dig d16_n_dig
+ d15_n_dig d14_n_dig d13_n_dig d12_n_dig d11_n_dig d10_n_dig d9_n_dig d8_n_dig d7_n_dig d6_n_dig
+ d5_n_dig d4_n_dig d3_n_dig d2_n_dig d1_n_dig d0_n_dig en4_n_dig en3_n_dig en2_n_dig en1_n_dig
+ en0_n_dig duty6_n_dig duty5_n_dig duty4_n_dig duty3_n_dig duty2_n_dig duty1_n_dig duty0_n_dig
+ tail_en_n_dig clk_en_n_dig ] logic_front_rtl

* bridges out
adrive [ d0_n_dig d1_n_dig d2_n_dig d3_n_dig d4_n_dig d5_n_dig d6_n_dig d7_n_dig d8_n_dig d9_n_dig
+ d10_n_dig d11_n_dig d12_n_dig d13_n_dig d14_n_dig d15_n_dig d16_n_dig d17_n_dig d18_n_dig
+ d19_n_dig d20_n_dig d21_n_dig d22_n_dig d23_n_dig d24_n_dig d25_n_dig d26_n_dig d27_n_dig
+ d28_n_dig d29_n_dig d30_n_dig d31_n_dig en0_n_dig en1_n_dig en2_n_dig en3_n_dig en4_n_dig
+ duty0_n_dig duty1_n_dig duty2_n_dig duty3_n_dig duty4_n_dig duty5_n_dig duty6_n_dig tail_en_n_dig
+ clk_en_n_dig ] [ d0_n_drv d1_n_drv d2_n_drv d3_n_drv d4_n_drv d5_n_drv d6_n_drv d7_n_drv d8_n_drv
+ d9_n_drv d10_n_drv d11_n_drv d12_n_drv d13_n_drv d14_n_drv d15_n_drv d16_n_drv d17_n_drv d18_n_drv
+ d19_n_drv d20_n_drv d21_n_drv d22_n_drv d23_n_drv d24_n_drv d25_n_drv d26_n_drv d27_n_drv
+ d28_n_drv d29_n_drv d30_n_drv d31_n_drv en0_n_drv en1_n_drv en2_n_drv en3_n_drv en4_n_drv
+ duty0_n_drv duty1_n_drv duty2_n_drv duty3_n_drv duty4_n_drv duty5_n_drv duty6_n_drv tail_en_n_drv
+ clk_en_n_drv ] logic_front_drive

* output drivers
* Every output leaves d_cosim active low, since d_cosim holds its outputs at zero through the
* operating point. The inverters then give the lane tails, clocks and every leg on there. An
* sg13g2_inv_1 has the output stage of sg13g2_buf_1 and half its devices. tail_en and clk_en fan out
* to every gated block, so they get sg13g2_inv_16.
xinv_d0 d0 d0_n_drv vdd gnd sg13g2_inv_1
xinv_d1 d1 d1_n_drv vdd gnd sg13g2_inv_1
xinv_d2 d2 d2_n_drv vdd gnd sg13g2_inv_1
xinv_d3 d3 d3_n_drv vdd gnd sg13g2_inv_1
xinv_d4 d4 d4_n_drv vdd gnd sg13g2_inv_1
xinv_d5 d5 d5_n_drv vdd gnd sg13g2_inv_1
xinv_d6 d6 d6_n_drv vdd gnd sg13g2_inv_1
xinv_d7 d7 d7_n_drv vdd gnd sg13g2_inv_1
xinv_d8 d8 d8_n_drv vdd gnd sg13g2_inv_1
xinv_d9 d9 d9_n_drv vdd gnd sg13g2_inv_1
xinv_d10 d10 d10_n_drv vdd gnd sg13g2_inv_1
xinv_d11 d11 d11_n_drv vdd gnd sg13g2_inv_1
xinv_d12 d12 d12_n_drv vdd gnd sg13g2_inv_1
xinv_d13 d13 d13_n_drv vdd gnd sg13g2_inv_1
xinv_d14 d14 d14_n_drv vdd gnd sg13g2_inv_1
xinv_d15 d15 d15_n_drv vdd gnd sg13g2_inv_1
xinv_d16 d16 d16_n_drv vdd gnd sg13g2_inv_1
xinv_d17 d17 d17_n_drv vdd gnd sg13g2_inv_1
xinv_d18 d18 d18_n_drv vdd gnd sg13g2_inv_1
xinv_d19 d19 d19_n_drv vdd gnd sg13g2_inv_1
xinv_d20 d20 d20_n_drv vdd gnd sg13g2_inv_1
xinv_d21 d21 d21_n_drv vdd gnd sg13g2_inv_1
xinv_d22 d22 d22_n_drv vdd gnd sg13g2_inv_1
xinv_d23 d23 d23_n_drv vdd gnd sg13g2_inv_1
xinv_d24 d24 d24_n_drv vdd gnd sg13g2_inv_1
xinv_d25 d25 d25_n_drv vdd gnd sg13g2_inv_1
xinv_d26 d26 d26_n_drv vdd gnd sg13g2_inv_1
xinv_d27 d27 d27_n_drv vdd gnd sg13g2_inv_1
xinv_d28 d28 d28_n_drv vdd gnd sg13g2_inv_1
xinv_d29 d29 d29_n_drv vdd gnd sg13g2_inv_1
xinv_d30 d30 d30_n_drv vdd gnd sg13g2_inv_1
xinv_d31 d31 d31_n_drv vdd gnd sg13g2_inv_1
xinv_en0 en0 en0_n_drv vdd gnd sg13g2_inv_1
xinv_en1 en1 en1_n_drv vdd gnd sg13g2_inv_1
xinv_en2 en2 en2_n_drv vdd gnd sg13g2_inv_1
xinv_en3 en3 en3_n_drv vdd gnd sg13g2_inv_1
xinv_en4 en4 en4_n_drv vdd gnd sg13g2_inv_1
xinv_duty0 duty0 duty0_n_drv vdd gnd sg13g2_inv_1
xinv_duty1 duty1 duty1_n_drv vdd gnd sg13g2_inv_1
xinv_duty2 duty2 duty2_n_drv vdd gnd sg13g2_inv_1
xinv_duty3 duty3 duty3_n_drv vdd gnd sg13g2_inv_1
xinv_duty4 duty4 duty4_n_drv vdd gnd sg13g2_inv_1
xinv_duty5 duty5 duty5_n_drv vdd gnd sg13g2_inv_1
xinv_duty6 duty6 duty6_n_drv vdd gnd sg13g2_inv_1
xinv_tail_en tail_en tail_en_n_drv vdd gnd sg13g2_inv_16
xinv_clk_en clk_en clk_en_n_drv vdd gnd sg13g2_inv_16

* wire load estimate
cw_d0 d0 gnd 15f
cw_d1 d1 gnd 15f
cw_d2 d2 gnd 15f
cw_d3 d3 gnd 15f
cw_d4 d4 gnd 15f
cw_d5 d5 gnd 15f
cw_d6 d6 gnd 15f
cw_d7 d7 gnd 15f
cw_d8 d8 gnd 15f
cw_d9 d9 gnd 15f
cw_d10 d10 gnd 15f
cw_d11 d11 gnd 15f
cw_d12 d12 gnd 15f
cw_d13 d13 gnd 15f
cw_d14 d14 gnd 15f
cw_d15 d15 gnd 15f
cw_d16 d16 gnd 15f
cw_d17 d17 gnd 15f
cw_d18 d18 gnd 15f
cw_d19 d19 gnd 15f
cw_d20 d20 gnd 15f
cw_d21 d21 gnd 15f
cw_d22 d22 gnd 15f
cw_d23 d23 gnd 15f
cw_d24 d24 gnd 15f
cw_d25 d25 gnd 15f
cw_d26 d26 gnd 15f
cw_d27 d27 gnd 15f
cw_d28 d28 gnd 15f
cw_d29 d29 gnd 15f
cw_d30 d30 gnd 15f
cw_d31 d31 gnd 15f
cw_en0 en0 gnd 20f
cw_en1 en1 gnd 20f
cw_en2 en2 gnd 20f
cw_en3 en3 gnd 20f
cw_en4 en4 gnd 20f
cw_duty0 duty0 gnd 20f
cw_duty1 duty1 gnd 20f
cw_duty2 duty2 gnd 20f
cw_duty3 duty3 gnd 20f
cw_duty4 duty4 gnd 20f
cw_duty5 duty5 gnd 20f
cw_duty6 duty6 gnd 20f
cw_tail_en tail_en gnd 30f
cw_clk_en clk_en gnd 20f

* The d_cosim delay stands for the clock-to-Q of the kit flop sg13g2_dfrbp_1 at tt (203 ps rising,
* 182 ps falling, from a 60 ps clock through 50 ohm), and the output bridges ramp like its Q.
.model logic_front_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_front_rtl d_cosim simulation="ivlng" delay=190p
+ sim_args=["$ROOT/build/logic/logic_front.vvp" $PLUSARGS]
* The lane script puts its plusargs in place of the token after the image, such as "+duty=44".
.model logic_front_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=33p t_fall=33p
.ends logic_front
