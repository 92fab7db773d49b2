* level_shifter block testbench
* cells: level_shifter

* rails
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vdd_bench vdd_bench 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vcc_load vcc_load 0 {vcc}
vground ground 0 0

* PRBS7 bits 0 to 59 at 800 ps, complemented here because the driver below inverts
vpattern pattern 0 pwl
+ 0p {vdd} 5760p {vdd} 5840p 0 6560p 0 6640p {vdd} 10560p {vdd} 10640p 0 12160p 0 12240p {vdd}
+ 15360p {vdd} 15440p 0 16160p 0 16240p {vdd} 16960p {vdd} 17040p 0 17760p 0 17840p {vdd}
+ 20160p {vdd} 20240p 0 23360p 0 23440p {vdd} 24960p {vdd} 25040p 0 25760p 0 25840p {vdd}
+ 28160p {vdd} 28240p 0 28960p 0 29040p {vdd} 29760p {vdd} 29840p 0 31360p 0 31440p {vdd}
+ 32960p {vdd} 33040p 0 35360p 0 35440p {vdd} 36160p {vdd} 36240p 0 36960p 0 37040p {vdd}
+ 37760p {vdd} 37840p 0 38560p 0 38640p {vdd} 39360p {vdd} 39440p 0 40160p 0 40240p {vdd}
+ 41760p {vdd} 41840p 0 45760p 0 45840p {vdd} 46560p {vdd} 46640p 0 47360p 0 47440p {vdd}

* source driver, a small CMOS output stage like the one in cmos_mux4
xdrive_n d pattern 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive_p d pattern vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u

* tails off after bit 48 while data keeps running
vtail_en tail_en_source 0 pwl 0 {vdd} 39.4n {vdd} 39.5n 0
rtail_en tail_en_source tail_en 1k

* ib as a bias output gives it, 100 uA with 500 kohm across it
iib vdd_bias ib 100u
rib vdd_bias ib 500k

xdut d ib tail_en qp qn vdd vcc 0 level_shifter

* cml_mux4 input stand-in: two npn13G2 followers a side (Nx=1, about 0.2 mA each) and 15 fF of wire
xload_p1 vcc_load qp emitter_p1 0 npn13G2 Nx=1
xload_p2 vcc_load qp emitter_p2 0 npn13G2 Nx=1
xload_n1 vcc_load qn emitter_n1 0 npn13G2 Nx=1
xload_n2 vcc_load qn emitter_n2 0 npn13G2 Nx=1
xfollow_p1 emitter_p1 0 0 rppd w=0.5u l=13u
xfollow_p2 emitter_p2 0 0 rppd w=0.5u l=13u
xfollow_n1 emitter_n1 0 0 rppd w=0.5u l=13u
xfollow_n2 emitter_n2 0 0 rppd w=0.5u l=13u
cwire_p qp 0 15f
cwire_n qn 0 15f

.control
set num_threads=1
tran 2p 47n
let diff = v(qp) - v(qn)
meas tran rail find v(vdd) at=1n > /dev/null
let half = rail / 2

* delay of each edge, d at mid-rail to the qp - qn zero crossing
let edges = 11
let rise_delays = vector(edges)
let fall_delays = vector(edges)
let k = 1
while k <= edges
  let t_in = 1
  let t_out = 0
  meas tran t_in when v(d)=$&half rise=$&k > /dev/null
  meas tran t_out when diff=0 rise=$&k > /dev/null
  let rise_delays[k - 1] = t_out - t_in
  let t_in = 1
  let t_out = 0
  meas tran t_in when v(d)=$&half fall=$&k > /dev/null
  meas tran t_out when diff=0 fall=$&k > /dev/null
  let fall_delays[k - 1] = t_out - t_in
  let k = k + 1
end
let delay_rise = mean(rise_delays)
let delay_fall = mean(fall_delays)
let delay_rise_spread = vecmax(rise_delays) - vecmin(rise_delays)
let delay_fall_spread = vecmax(fall_delays) - vecmin(fall_delays)
* positive when a one comes out wider than it went in
let pulse_width_distortion = delay_fall - delay_rise

* settled levels, qp high at the end of bits 24 to 27 and low at the end of bits 7 to 11
meas tran qp_high find v(qp) at=23.35n > /dev/null
meas tran qn_low find v(qn) at=23.35n > /dev/null
meas tran qp_low find v(qp) at=10.55n > /dev/null
meas tran qn_high find v(qn) at=10.55n > /dev/null
meas tran vcc_level find v(vcc) at=1n > /dev/null
let swing_p = qp_high - qp_low
let swing_n = qn_high - qn_low
let high_drop = vcc_level - (qp_high + qn_high) / 2
meas tran qp_peak max v(qp) from=2n to=39n > /dev/null
meas tran qn_peak max v(qn) from=2n to=39n > /dev/null
let overshoot = (qp_peak + qn_peak + abs(qp_peak - qn_peak)) / 2 - vcc_level

* supplies, and with tails off from 40 ns
meas tran vcc_sink avg i(vcc) from=2n to=39n > /dev/null
meas tran vdd_sink avg i(vdd) from=2n to=39n > /dev/null
meas tran vcc_sink_off avg i(vcc) from=42n to=47n > /dev/null
let vcc_current = -vcc_sink
let vdd_current = -vdd_sink
let vcc_current_off = -vcc_sink_off
meas tran ib_node avg v(ib) from=2n to=39n > /dev/null
meas tran tail_off max v(xdut.tail) from=40n to=47n > /dev/null

* largest voltage across any pair of sg13_lv terminals, over the run (switching overshoot
* included) and at the operating points with d and tail_en at either level
set first = ( xdut.a xdut.a d xdut.a d xdut.b xdut.b xdut.b xdut.c xdut.c xdut.c xdut.dp xdut.dp xdut.dp xdut.dn xdut.dn xdut.dn ib ib ib xdut.ref_source xdut.ref_source xdut.tail xdut.tail xdut.tail ib xdut.tail_source xdut.tail_source tail_en vdd )
set second = ( d ground ground vdd vdd xdut.a ground vdd xdut.a ground vdd xdut.c ground vdd xdut.b ground vdd ground vdd xdut.ref_source ground vdd ib xdut.tail_source ground xdut.tail_source tail_en ground ground ground )
let lv_peak = 0
let k = 1
while k <= 30
  let across = vecmax(abs(v($first[$&k]) - v($second[$&k])))
  let lv_peak = (lv_peak + across + abs(lv_peak - across)) / 2
  let k = k + 1
end

echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "delay_rise_spread = $&delay_rise_spread"
echo "delay_fall_spread = $&delay_fall_spread"
echo "pulse_width_distortion = $&pulse_width_distortion"
echo "swing_p = $&swing_p"
echo "swing_n = $&swing_n"
echo "high_drop = $&high_drop"
echo "overshoot = $&overshoot"
echo "vcc_current = $&vcc_current"
echo "vdd_current = $&vdd_current"
echo "vcc_current_off = $&vcc_current_off"
echo "ib_node = $&ib_node"
echo "tail_off = $&tail_off"
echo "lv_peak = $&lv_peak"
wrdata waves.txt v(d) v(qp) v(qn) v(xdut.dp) v(xdut.dn) v(xdut.tail)

dc vpattern 0 $&rail $&rail vtail_en 0 $&rail $&rail
let lv_max = 0
let k = 1
while k <= 30
  let across = vecmax(abs(v($first[$&k]) - v($second[$&k])))
  let lv_max = (lv_max + across + abs(lv_max - across)) / 2
  let k = k + 1
end
echo "lv_max = $&lv_max"

* vcc up with vdd, ib and the logic inputs still at zero
alter vpattern dc=0
alter vtail_en dc=0
alter vdd dc=0
alter vdd_bench dc=0
alter vdd_bias dc=0
alter iib dc=0
op
let lv_top = 0
let k = 1
while k <= 30
  let across = abs(v($first[$&k]) - v($second[$&k]))
  let lv_top = (lv_top + across + abs(lv_top - across)) / 2
  let k = k + 1
end
echo "lv_max_vcc_first = $&lv_top"
.endc
.end
