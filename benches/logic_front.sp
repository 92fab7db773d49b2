* Logic front of the lane: lane_ctrl and ser2 in Icarus through d_cosim, a kit cell on every output.
* $ROOT stands for the project root and is replaced by the lane script. The deck must include the
* kit's standard-cell netlist (sg13g2_stdcell.spice) and set the parameter vdd, which the bridges use.

.subckt logic_front wclk hclk bias_ok up d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 en0 en1 en2 en3 en4 duty0 duty1 duty2 duty3 duty4
+ duty5 duty6 tail_en clk_en vdd gnd

* clocks, bias_ok and the detector's decision in
aclocks [wclk hclk bias_ok up] [wclk_dig hclk_dig bias_ok_dig up_dig] logic_front_sense

* lane_ctrl and ser2
alogic [wclk_dig hclk_dig bias_ok_dig up_dig] [ d31_out_dig d30_out_dig d29_out_dig d28_out_dig d27_out_dig d26_out_dig d25_out_dig
+ d24_out_dig d23_out_dig d22_out_dig d21_out_dig d20_out_dig d19_out_dig d18_out_dig d17_out_dig d16_out_dig
+ d15_out_dig d14_out_dig d13_out_dig d12_out_dig d11_out_dig d10_out_dig d9_out_dig d8_out_dig d7_out_dig d6_out_dig
+ d5_out_dig d4_out_dig d3_out_dig d2_out_dig d1_out_dig d0_out_dig en4_n_dig en3_n_dig en2_n_dig en1_n_dig
+ en0_n_dig duty6_out_dig duty5_out_dig duty4_out_dig duty3_out_dig duty2_out_dig duty1_out_dig duty0_out_dig
+ tail_en_n_dig clk_en_n_dig ] logic_front_rtl

* bridges out
adrive [ d0_out_dig d1_out_dig d2_out_dig d3_out_dig d4_out_dig d5_out_dig d6_out_dig d7_out_dig d8_out_dig d9_out_dig
+ d10_out_dig d11_out_dig d12_out_dig d13_out_dig d14_out_dig d15_out_dig d16_out_dig d17_out_dig d18_out_dig
+ d19_out_dig d20_out_dig d21_out_dig d22_out_dig d23_out_dig d24_out_dig d25_out_dig d26_out_dig d27_out_dig
+ d28_out_dig d29_out_dig d30_out_dig d31_out_dig en0_n_dig en1_n_dig en2_n_dig en3_n_dig en4_n_dig
+ duty0_out_dig duty1_out_dig duty2_out_dig duty3_out_dig duty4_out_dig duty5_out_dig duty6_out_dig tail_en_n_dig
+ clk_en_n_dig ] [ d0_out_drv d1_out_drv d2_out_drv d3_out_drv d4_out_drv d5_out_drv d6_out_drv d7_out_drv d8_out_drv
+ d9_out_drv d10_out_drv d11_out_drv d12_out_drv d13_out_drv d14_out_drv d15_out_drv d16_out_drv d17_out_drv d18_out_drv
+ d19_out_drv d20_out_drv d21_out_drv d22_out_drv d23_out_drv d24_out_drv d25_out_drv d26_out_drv d27_out_drv
+ d28_out_drv d29_out_drv d30_out_drv d31_out_drv en0_n_drv en1_n_drv en2_n_drv en3_n_drv en4_n_drv
+ duty0_out_drv duty1_out_drv duty2_out_drv duty3_out_drv duty4_out_drv duty5_out_drv duty6_out_drv tail_en_n_drv
+ clk_en_n_drv ] logic_front_drive

* output drivers
* d_cosim holds every output at zero through the operating point. The control outputs leave it
* active low, so the inverters give the lane tails, clocks and every leg on there. The even data
* bits pass inverters and the odd ones buffers, so the lanes hold the clock pattern (even bits 1)
* there. Each duty bit passes an inverter where the bench's duty code has a 1 and a buffer where it
* has a 0, which the lane script fills in for $DUTY_CELLk, so the clock buffer holds that code from
* its operating point. An sg13g2_inv_1 has the output stage of sg13g2_buf_1 and half its devices.
* tail_en fans out to every gated block, so it gets sg13g2_inv_16. clk_en reaches only the clock gate
* (its 20 fF of wire and two latch inputs), and sg13g2_inv_16 there took it about 70 mV under ground
* at release, which put 1.329 V across its PMOS at ss_hot_high (make stress), so
* it gets sg13g2_inv_4.
xinv_d0 d0 d0_out_drv vdd gnd sg13g2_inv_1
xbuf_d1 d1 d1_out_drv vdd gnd sg13g2_buf_1
xinv_d2 d2 d2_out_drv vdd gnd sg13g2_inv_1
xbuf_d3 d3 d3_out_drv vdd gnd sg13g2_buf_1
xinv_d4 d4 d4_out_drv vdd gnd sg13g2_inv_1
xbuf_d5 d5 d5_out_drv vdd gnd sg13g2_buf_1
xinv_d6 d6 d6_out_drv vdd gnd sg13g2_inv_1
xbuf_d7 d7 d7_out_drv vdd gnd sg13g2_buf_1
xinv_d8 d8 d8_out_drv vdd gnd sg13g2_inv_1
xbuf_d9 d9 d9_out_drv vdd gnd sg13g2_buf_1
xinv_d10 d10 d10_out_drv vdd gnd sg13g2_inv_1
xbuf_d11 d11 d11_out_drv vdd gnd sg13g2_buf_1
xinv_d12 d12 d12_out_drv vdd gnd sg13g2_inv_1
xbuf_d13 d13 d13_out_drv vdd gnd sg13g2_buf_1
xinv_d14 d14 d14_out_drv vdd gnd sg13g2_inv_1
xbuf_d15 d15 d15_out_drv vdd gnd sg13g2_buf_1
xinv_d16 d16 d16_out_drv vdd gnd sg13g2_inv_1
xbuf_d17 d17 d17_out_drv vdd gnd sg13g2_buf_1
xinv_d18 d18 d18_out_drv vdd gnd sg13g2_inv_1
xbuf_d19 d19 d19_out_drv vdd gnd sg13g2_buf_1
xinv_d20 d20 d20_out_drv vdd gnd sg13g2_inv_1
xbuf_d21 d21 d21_out_drv vdd gnd sg13g2_buf_1
xinv_d22 d22 d22_out_drv vdd gnd sg13g2_inv_1
xbuf_d23 d23 d23_out_drv vdd gnd sg13g2_buf_1
xinv_d24 d24 d24_out_drv vdd gnd sg13g2_inv_1
xbuf_d25 d25 d25_out_drv vdd gnd sg13g2_buf_1
xinv_d26 d26 d26_out_drv vdd gnd sg13g2_inv_1
xbuf_d27 d27 d27_out_drv vdd gnd sg13g2_buf_1
xinv_d28 d28 d28_out_drv vdd gnd sg13g2_inv_1
xbuf_d29 d29 d29_out_drv vdd gnd sg13g2_buf_1
xinv_d30 d30 d30_out_drv vdd gnd sg13g2_inv_1
xbuf_d31 d31 d31_out_drv vdd gnd sg13g2_buf_1
xinv_en0 en0 en0_n_drv vdd gnd sg13g2_inv_1
xinv_en1 en1 en1_n_drv vdd gnd sg13g2_inv_1
xinv_en2 en2 en2_n_drv vdd gnd sg13g2_inv_1
xinv_en3 en3 en3_n_drv vdd gnd sg13g2_inv_1
xinv_en4 en4 en4_n_drv vdd gnd sg13g2_inv_1
xduty0 duty0 duty0_out_drv vdd gnd $DUTY_CELL0
xduty1 duty1 duty1_out_drv vdd gnd $DUTY_CELL1
xduty2 duty2 duty2_out_drv vdd gnd $DUTY_CELL2
xduty3 duty3 duty3_out_drv vdd gnd $DUTY_CELL3
xduty4 duty4 duty4_out_drv vdd gnd $DUTY_CELL4
xduty5 duty5 duty5_out_drv vdd gnd $DUTY_CELL5
xduty6 duty6 duty6_out_drv vdd gnd $DUTY_CELL6
xinv_tail_en tail_en tail_en_n_drv vdd gnd sg13g2_inv_16
xinv_clk_en clk_en clk_en_n_drv vdd gnd sg13g2_inv_4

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
