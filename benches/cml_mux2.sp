* cml_mux2 testbench: two cml_mux4 feed it 5 Gb/s PRBS7 halves, and it drives the driver's input
* cells: cml_mux4 cml_mux2

* supplies
vref vref 0 {vcc}
vsupply_dut vcc_dut 0 {vcc}
vsupply_rest vcc_rest 0 {vcc}
vsupply_vdd vdd 0 {vdd}
vtail_en tail_en_drive 0 {vdd}
rtail_en tail_en_drive tail_en 1k

* 100 uA to each block as the bias block sends it
iib vdd ib 100u
iib_even vdd ib_even 100u
iib_odd vdd ib_odd 100u
* Newton started with ib near its final value. From 0 V the mirrors overshoot and the
* self-heating of the npn13G2 model turns the operating point into NaN.
.nodeset v(ib)=0.85 v(ib_even)=0.85 v(ib_odd)=0.85

* lanes, PRBS7 bit 8m+k on lane k at 1.25 Gb/s, 60 ps 20-80% edges through 50 ohm
* c1g25 rises at 0.5 ns + 800 ps n, and each lane changes halfway between its rising edges.
vlane0_p lane0p_source vref pwl(0p -0.3 2450p -0.3 2550p 0)
vlane0_n lane0n_source vref pwl(0p 0 2450p 0 2550p -0.3)
rlane0_p lane0p_source lane0p 50
rlane0_n lane0n_source lane0n 50
vlane1_p lane1p_source vref pwl(0p -0.3 2450p -0.3 2550p 0)
vlane1_n lane1n_source vref pwl(0p 0 2450p 0 2550p -0.3)
rlane1_p lane1p_source lane1p 50
rlane1_n lane1n_source lane1n 50
vlane2_p lane2p_source vref pwl(0p -0.3 1650p -0.3 1750p 0)
vlane2_n lane2n_source vref pwl(0p 0 1650p 0 1750p -0.3)
rlane2_p lane2p_source lane2p 50
rlane2_n lane2n_source lane2n 50
vlane3_p lane3p_source vref pwl(0p -0.3 2450p -0.3 2550p 0)
vlane3_n lane3n_source vref pwl(0p 0 2450p 0 2550p -0.3)
rlane3_p lane3p_source lane3p 50
rlane3_n lane3n_source lane3n 50
vlane4_p lane4p_source vref pwl(0p -0.3 850p -0.3 950p 0 2450p 0 2550p -0.3)
vlane4_n lane4n_source vref pwl(0p 0 850p 0 950p -0.3 2450p -0.3 2550p 0)
rlane4_p lane4p_source lane4p 50
rlane4_n lane4n_source lane4n 50
vlane5_p lane5p_source vref pwl(0p -0.3 850p -0.3 950p 0 1650p 0 1750p -0.3)
vlane5_n lane5n_source vref pwl(0p 0 850p 0 950p -0.3 1650p -0.3 1750p 0)
rlane5_p lane5p_source lane5p 50
rlane5_n lane5n_source lane5n 50
vlane6_p lane6p_source vref pwl(0p 0 850p 0 950p -0.3 2450p -0.3 2550p 0)
vlane6_n lane6n_source vref pwl(0p -0.3 850p -0.3 950p 0 2450p 0 2550p -0.3)
rlane6_p lane6p_source lane6p 50
rlane6_n lane6n_source lane6n 50
vlane7_p lane7p_source vref pwl(0p -0.3)
vlane7_n lane7n_source vref pwl(0p 0)
rlane7_p lane7p_source lane7p 50
rlane7_n lane7n_source lane7n 50

* clocks, 600 mVppd through 50 ohm: c1g25 rises at 0.5 ns, c2g5 245 ps later,
* c5g 130 ps after c2g5
vc1g25_p c1g25p_source vref pulse(-0.3 0 475.00p 50.00p 50.00p 350.00p 800p)
vc1g25_n c1g25n_source vref pulse(0 -0.3 475.00p 50.00p 50.00p 350.00p 800p)
rc1g25_p c1g25p_source c1g25p 50
rc1g25_n c1g25n_source c1g25n 50
vc2g5_p c2g5p_source vref pulse(-0.3 0 320.00p 50.00p 50.00p 150.00p 400p)
vc2g5_n c2g5n_source vref pulse(0 -0.3 320.00p 50.00p 50.00p 150.00p 400p)
rc2g5_p c2g5p_source c2g5p 50
rc2g5_n c2g5n_source c2g5n 50
vc5g_p c5gp_source vref pulse(-0.3 0 54.17p 41.67p 41.67p 58.33p 200p)
vc5g_n c5gn_source vref pulse(0 -0.3 54.17p 41.67p 41.67p 58.33p 200p)
rc5g_p c5gp_source c5gp 50
rc5g_n c5gn_source c5gn 50

* even lanes to one cml_mux4 and odd lanes to the other, 20 fF of route a side to cml_mux2
xeven lane0p lane0n lane2p lane2n lane4p lane4n lane6p lane6n c1g25p c1g25n c2g5p c2g5n ib_even tail_en
+ ep en vcc_rest vdd 0 cml_mux4
xodd lane1p lane1n lane3p lane3n lane5p lane5n lane7p lane7n c1g25p c1g25n c2g5p c2g5n ib_odd tail_en
+ op on vcc_rest vdd 0 cml_mux4
cw_route_ep ep 0 20f
cw_route_en en 0 20f
cw_route_op op 0 20f
cw_route_on on 0 20f

xdut ep en op on c5gp c5gn ib tail_en qp qn vcc_dut vdd 0 cml_mux2

* load, the driver's input: five pre-driver pairs (npn13G2 Nx=1 a side, 1.6 mA tails)
* and 30 fF of route a side
xpre0_p pre0_n qp pre0_tail 0 npn13G2 Nx=1
xpre0_n pre0_p qn pre0_tail 0 npn13G2 Nx=1
rpre0_p vcc_rest pre0_p 187
rpre0_n vcc_rest pre0_n 187
rpre0_tail pre0_tail 0 1k
xpre1_p pre1_n qp pre1_tail 0 npn13G2 Nx=1
xpre1_n pre1_p qn pre1_tail 0 npn13G2 Nx=1
rpre1_p vcc_rest pre1_p 187
rpre1_n vcc_rest pre1_n 187
rpre1_tail pre1_tail 0 1k
xpre2_p pre2_n qp pre2_tail 0 npn13G2 Nx=1
xpre2_n pre2_p qn pre2_tail 0 npn13G2 Nx=1
rpre2_p vcc_rest pre2_p 187
rpre2_n vcc_rest pre2_n 187
rpre2_tail pre2_tail 0 1k
xpre3_p pre3_n qp pre3_tail 0 npn13G2 Nx=1
xpre3_n pre3_p qn pre3_tail 0 npn13G2 Nx=1
rpre3_p vcc_rest pre3_p 187
rpre3_n vcc_rest pre3_n 187
rpre3_tail pre3_tail 0 1k
xpre4_p pre4_n qp pre4_tail 0 npn13G2 Nx=1
xpre4_n pre4_p qn pre4_tail 0 npn13G2 Nx=1
rpre4_p vcc_rest pre4_p 187
rpre4_n vcc_rest pre4_n 187
rpre4_tail pre4_tail 0 1k
cw_route_qp qp 0 30f
cw_route_qn qn 0 30f

.control
set num_threads=1
tran 1p 5.2n 0 4p
let q = v(qp) - v(qn)
let q_single = v(qp)
let clock_out = v(c5gp) - v(c5gn)
let supply = -i(vsupply_dut)
let ib_level = v(ib)
let vcc_level = v(vref)
linearize q q_single clock_out supply ib_level vcc_level
let step = 1e-12
let ui = 100e-12
* c5g edge that sends bit 0, as an index at 1 ps a sample
let edge_index = 1575
let i = edge_index - 40
while i < edge_index + 40
  let u = clock_out[i]
  let w = clock_out[i + 1]
  if u * w <= 0
    let launch = (i + u / (u - w)) * step
    break
  end
  let i = i + 1
end

* output crossings against the clock edge before each
let half = 100e-12
let delay_sum = 0
let delay_count = 0
let delay_min = 1
let delay_max = 0
let i = floor((launch - 20e-12) / step)
let stop = floor((launch + 32 * ui) / step)
while i < stop
  let u = q[i]
  let w = q[i + 1]
  if u * w < 0
    let crossing = (i + u / (u - w)) * step
    let since = crossing - launch
    let delay = since - floor(since / half) * half
    let delay_sum = delay_sum + delay
    let delay_count = delay_count + 1
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
  end
  let i = i + 1
end
let delay_mean = delay_sum / delay_count

* bits, sampled halfway between output crossings
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
let errors = 0
let high_sum = 0
let low_sum = 0
let high_count = 0
let low_count = 0
let n = 0
while n < 32
  let k = floor((launch + delay_mean + ui / 2 + n * ui) / step + 0.5)
  let got = 0
  if q[k] > 0
    let got = 1
  end
  if got <> sent[n]
    let errors = errors + 1
  end
  if sent[n] > 0
    let high_sum = high_sum + q_single[k]
    let high_count = high_count + 1
  else
    let low_sum = low_sum + q_single[k]
    let low_count = low_count + 1
  end
  let n = n + 1
end
let high = high_sum / high_count
let low = low_sum / low_count
let swing = high - low

* 20-80% edges of the differential output, whose levels are +-swing
let level = 0.6 * swing
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let t_low = -1
let t_high = -1
let i = floor(launch / step)
let stop = floor((launch + 32 * ui + delay_mean) / step)
while i < stop
  let u = q[i]
  let w = q[i + 1]
  if u < 0 - level
    if w >= 0 - level
      let t_low = (i + (u + level) / (u - w)) * step
    end
  end
  if u < level
    if w >= level
      if t_low > 0
        let rise_sum = rise_sum + (i + (u - level) / (u - w)) * step - t_low
        let rise_count = rise_count + 1
      end
      let t_low = -1
    end
  end
  if u > level
    if w <= level
      let t_high = (i + (u - level) / (u - w)) * step
    end
  end
  if u > 0 - level
    if w <= 0 - level
      if t_high > 0
        let fall_sum = fall_sum + (i + (u + level) / (u - w)) * step - t_high
        let fall_count = fall_count + 1
      end
      let t_high = -1
    end
  end
  let i = i + 1
end
let current = mean(supply[1000, length(supply) - 1])
let ib_volts = ib_level[length(ib_level) - 1]
let swing_mv = swing * 1000
let high_mv = (high - vcc_level[0]) * 1000
let rise_ps = rise_sum / rise_count * 1e12
let fall_ps = fall_sum / fall_count * 1e12
let delay_ps = delay_mean * 1e12
let delay_min_ps = delay_min * 1e12
let delay_max_ps = delay_max * 1e12
let current_ma = current * 1000
echo "bit_errors = $&errors"
echo "bits_checked = $&n"
echo "swing_mv = $&swing_mv"
echo "high_mv = $&high_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "icc_ma = $&current_ma"
echo "ib_v = $&ib_volts"
.endc
.end
