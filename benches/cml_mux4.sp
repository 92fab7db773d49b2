* cml_mux4 testbench: four PRBS7 lanes into one 5 Gb/s output, loaded by a cml_mux2 input
* cells: cml_mux4 cml_mux2

* supplies
vref vref 0 {vcc}
vsupply_dut vcc_dut 0 {vcc}
vsupply_load vcc_load 0 {vcc}
vsupply_vdd vdd 0 {vdd}
vtail_en tail_en_drive 0 {vdd}
rtail_en tail_en_drive tail_en 1k

* 100 uA as the bias block sends it
iib vdd ib 100u
iib_load vdd ib_load 100u
* Newton started with ib near its final value. From 0 V the mirrors overshoot and the
* self-heating of the npn13G2 model turns the operating point into NaN.
.nodeset v(ib)=0.85 v(ib_load)=0.85

* lanes, PRBS7 bit 4m+k on lane k, 60 ps 20-80% edges through 50 ohm
* c1g25 rises at 0.5 ns + 800 ps n, and each lane changes halfway between its rising edges.
vlane0_p d0p_source vref pwl(0p -0.3 2450p -0.3 2550p 0 3250p 0 3350p -0.3 4050p -0.3 4150p 0 5650p 0 5750p -0.3)
vlane0_n d0n_source vref pwl(0p 0 2450p 0 2550p -0.3 3250p -0.3 3350p 0 4050p 0 4150p -0.3 5650p -0.3 5750p 0)
rlane0_p d0p_source d0p 50
rlane0_n d0n_source d0n 50
vlane1_p d1p_source vref pwl(0p -0.3 2450p -0.3 2550p 0 3250p 0 3350p -0.3 4850p -0.3 4950p 0 5650p 0 5750p -0.3)
vlane1_n d1n_source vref pwl(0p 0 2450p 0 2550p -0.3 3250p -0.3 3350p 0 4850p 0 4950p -0.3 5650p -0.3 5750p 0)
rlane1_p d1p_source d1p 50
rlane1_n d1n_source d1n 50
vlane2_p d2p_source vref pwl(0p -0.3 850p -0.3 950p 0 1650p 0 1750p -0.3 3250p -0.3 3350p 0 4050p 0 4150p -0.3 4850p -0.3 4950p 0)
vlane2_n d2n_source vref pwl(0p 0 850p 0 950p -0.3 1650p -0.3 1750p 0 3250p 0 3350p -0.3 4050p -0.3 4150p 0 4850p 0 4950p -0.3)
rlane2_p d2p_source d2p 50
rlane2_n d2n_source d2n 50
vlane3_p d3p_source vref pwl(0p -0.3 4850p -0.3 4950p 0 5650p 0 5750p -0.3)
vlane3_n d3n_source vref pwl(0p 0 4850p 0 4950p -0.3 5650p -0.3 5750p 0)
rlane3_p d3p_source d3p 50
rlane3_n d3n_source d3n 50

* clocks, 600 mVppd through 50 ohm: c1g25 rises at 0.5 ns, c2g5 245 ps later,
* the load's 5 GHz clock 130 ps after c2g5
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

xdut d0p d0n d1p d1n d2p d2n d3p d3n c1g25p c1g25n c2g5p c2g5n ib tail_en qp qn vcc_dut vdd 0 cml_mux4

* load, one cml_mux2 input and 20 fF of route a side
cw_route_qp qp 0 20f
cw_route_qn qn 0 20f
vload_op load_op vref 0
vload_on load_on vref -0.3
xload qp qn load_op load_on c5gp c5gn ib_load tail_en load_qp load_qn vcc_load vdd 0 cml_mux2

.control
set num_threads=1
tran 1p 7.9n 0 4p
let q = v(qp) - v(qn)
let q_single = v(qp)
let clock_out = v(c2g5p) - v(c2g5n)
let first = v(xdut.even_p) - v(xdut.even_n)
let clock_first = v(c1g25p) - v(c1g25n)
let supply = -i(vsupply_dut)
let ib_level = v(ib)
let vcc_level = v(vref)
linearize q q_single clock_out first clock_first supply ib_level vcc_level
let step = 1e-12
let ui = 200e-12
* c2g5 edge that sends bit 0, as an index at 1 ps a sample
let edge_index = 1345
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
let half = 200e-12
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
* first stage, even cell output against the c1g25 edge before each crossing
let first_launch = launch - 45e-12
let i = floor((first_launch - 40e-12) / step)
while i < floor((first_launch + 40e-12) / step)
  let u = clock_first[i]
  let w = clock_first[i + 1]
  if u * w <= 0
    let first_launch = (i + u / (u - w)) * step
    break
  end
  let i = i + 1
end
let first_sum = 0
let first_count = 0
let first_min = 1
let first_max = 0
let i = floor(first_launch / step)
let stop = floor((first_launch + 4000e-12) / step)
while i < stop
  let u = first[i]
  let w = first[i + 1]
  if u * w < 0
    let since = (i + u / (u - w)) * step - first_launch
    let delay = since - floor(since / 400e-12) * 400e-12
    let first_sum = first_sum + delay
    let first_count = first_count + 1
    if delay < first_min
      let first_min = delay
    end
    if delay > first_max
      let first_max = delay
    end
  end
  let i = i + 1
end
let first_mean = first_sum / first_count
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
let first_ps = first_mean * 1e12
let first_min_ps = first_min * 1e12
let first_max_ps = first_max * 1e12
echo "first_delay_ps = $&first_ps"
echo "first_delay_min_ps = $&first_min_ps"
echo "first_delay_max_ps = $&first_max_ps"
.endc
.end
