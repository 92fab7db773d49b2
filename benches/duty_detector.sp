* duty_detector block testbench
* cells: duty_detector

.include sg13g2_stdcell.spice

* The driver's pads sit about 0.41 V below vcc and swing 0.83 Vppd with the data held (driver
* operating point at the 10 Gb/s code into the channel, tt).
.param cm={vcc-0.41}

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iib vddb ib 100u
.nodeset v(ib)=0.85
* latch cleared before each transient, so a decision of 1 shows its delay, and set (start_q at vdd)
* for the delay of a decision of 0
* A nodeset is dropped once the operating point falls back to gmin stepping, as it does at ss and
* at the hot crossings, and the latch then settles either way. .ic holds the latch through each
* transient's operating point and lets go at t=0, 300 ps ahead of the first wclk edge.
.param start_q=0
.ic v(xdut.q)={start_q} v(xdut.qb)={vdd-start_q}

* pads through the 25 ohm of the driver's back-termination and line
vcm cmn 0 {cm}
vdp pps cmn dc 0 ac 0.5
vdn cmn pns dc 0 ac 0.5
rpp pps padp 25
rpn pns padn 25

* wclk through 50 ohm, 60 ps 20-80%, rising at 300 ps
vclk clks 0 pulse(0 {vdd} 300p 100p 100p 3100p 6400p)
rclk clks wclk 50

xdut padp padn wclk ib up vcc vdd 0 duty_detector

.control
set num_threads=1

* operating point, no input
op
let rail = v(vcc)
set vcc = "$&rail"
let rail = v(vdd)
set vdd = "$&rail"
let rail = v(cmn)
set cm = "$&rail"
let ivcc = -1e6*i(vvcc)
let ivdd = -1e6*i(vvdd)
let iref = -1e6*i(vvddb)
let vib = v(ib)
let sa_cm = (v(xdut.sap) + v(xdut.san))/2
let tail1 = v(xdut.e1)
let tail2 = v(xdut.e2)
let tail3 = v(xdut.e3)
let base_drop = 1e3*(v(padp) - v(xdut.f2p))
echo "ivcc_ua = $&ivcc"
echo "ivdd_ua = $&ivdd"
echo "iref_ua = $&iref"
echo "ib_v = $&vib"
echo "strongarm_cm_v = $&sa_cm"
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"
echo "tail3_v = $&tail3"
echo "base_drop_mv = $&base_drop"

* gain from the pads to the StrongARM gates, 0.5 mV either side
alter vdp dc = 0.25m
alter vdn dc = 0.25m
op
let up1 = v(xdut.o1p) - v(xdut.o1n)
let up2 = v(xdut.o2p) - v(xdut.o2n)
let up3 = v(xdut.o3p) - v(xdut.o3n)
let upsa = v(xdut.sap) - v(xdut.san)
set up1 = "$&up1"
set up2 = "$&up2"
set up3 = "$&up3"
set upsa = "$&upsa"
alter vdp dc = -0.25m
alter vdn dc = -0.25m
op
let gain1 = ($up1 - (v(xdut.o1p) - v(xdut.o1n)))/1m
let gain2 = ($up2 - (v(xdut.o2p) - v(xdut.o2n)))/($up1 - (v(xdut.o1p) - v(xdut.o1n)))
let gain3 = ($up3 - (v(xdut.o3p) - v(xdut.o3n)))/($up2 - (v(xdut.o2p) - v(xdut.o2n)))
let gain = ($upsa - (v(xdut.sap) - v(xdut.san)))/1m
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain3 = $&gain3"
echo "gain = $&gain"

* largest npn13G2 Vbc and StrongARM gate with the data held each way, then in idle (pads at vcc)
foreach side 1 -1
  let half = $side*0.415/2
  alter vdp dc = $&half
  alter vdn dc = $&half
  op
  let vbc = vector(8)
  let vbc[0] = v(xdut.f2p) - v(xdut.o1n)
  let vbc[1] = v(xdut.f2n) - v(xdut.o1p)
  let vbc[2] = v(xdut.o1p) - v(xdut.o2n)
  let vbc[3] = v(xdut.o1n) - v(xdut.o2p)
  let vbc[4] = v(xdut.o2p) - v(xdut.o3n)
  let vbc[5] = v(xdut.o2n) - v(xdut.o3p)
  let vbc[6] = v(xdut.o3p) - v(vcc)
  let vbc[7] = v(xdut.o3n) - v(vcc)
  let vbc_max = vecmax(vbc)
  let gate = vector(2)
  let gate[0] = v(xdut.sap)
  let gate[1] = v(xdut.san)
  let gate_max = vecmax(gate)
  echo "vbc_max_held_v = $&vbc_max"
  echo "gate_max_held_v = $&gate_max"
end
alter vdp dc = 0
alter vdn dc = 0
alter vcm dc = $vcc
op
let vbc = vector(3)
let vbc[0] = v(xdut.f2p) - v(xdut.o1n)
let vbc[1] = v(xdut.o1p) - v(xdut.o2n)
let vbc[2] = v(xdut.o2p) - v(xdut.o3n)
let vbc_idle = vecmax(vbc)
echo "vbc_max_idle_v = $&vbc_idle"

* StrongARM gates with iref missing, then with vcc up before vdd
* With the filter's capacitors across the pair, gmin and source stepping both fail on this operating
* point at ss, 105 C. A 1 Tohm shunt on every node lets it converge and moves no printed figure.
option rshunt=1e12
alter iib dc = 0
op
let gate = vector(2)
let gate[0] = v(xdut.sap)
let gate[1] = v(xdut.san)
let gate_max = vecmax(gate)
echo "gate_max_no_iref_v = $&gate_max"
alter vvdd dc = 0
alter vvddb dc = 0
op
let gate = vector(2)
let gate[0] = v(xdut.sap)
let gate[1] = v(xdut.san)
let gate_max = vecmax(gate)
echo "gate_max_vcc_first_v = $&gate_max"
alter vvdd dc = $vdd
alter vvddb dc = $vdd
alter iib dc = 100u
alter vcm dc = $cm

* capacitance on each pad and the filter, from a differential AC run
ac dec 20 1meg 20g
let h = (v(xdut.f2p) - v(xdut.f2n))/(v(padp) - v(padn))
let ypad = -i(vdp)/v(padp)
let yim = imag(ypad)
meas ac phase_lf find vp(h) at=1meg
meas ac mag_hf find vm(h) at=2g
meas ac ripple_gain find vm(h) at=5g
meas ac y5 find yim at=5g
let cin_ff = 1e15*y5/(2*pi*5e9)
* sum of the time constants from the low-frequency phase, product from the 2 GHz roll-off
let tau_sum = -phase_lf/(2*pi*1e6)
let tau_product = 1/(mag_hf*(2*pi*2e9)^2)
let tau_root = sqrt(tau_sum^2 - 4*tau_product)
let tau1 = 1e9*(tau_sum + tau_root)/2
let tau2 = 1e9*(tau_sum - tau_root)/2
* first harmonic of an 800 mVppd clock pattern at the preamp's input
let ripple = 1e6*0.4*(4/pi)*ripple_gain
echo "pad_cap_ff = $&cin_ff"
echo "filter_tau1_ns = $&tau1"
echo "filter_tau2_ns = $&tau2"
echo "ripple_uv = $&ripple"

* decisions 2 mV either side, read where the detector bench reads them, 2 ns after the wclk edge
* Each gives its delay from wclk to up at half of vdd, and to 90% of the swing.
alter vdp dc = 1m
alter vdn dc = 1m
tran 5p 3.4n
meas tran up_start find v(up) at=0.3n
meas tran up_above find v(up) at=2.35n
let level = $vdd/2
set half = "$&level"
let level = 0.9*$vdd
set high = "$&level"
let level = 0.1*$vdd
set low = "$&level"
meas tran t_clk when v(wclk)=$half rise=1
meas tran t_up when v(up)=$half rise=1
meas tran t_up_settled when v(up)=$high rise=1
let delay = 1e12*(t_up - t_clk)
let settled = 1e12*(t_up_settled - t_clk)
echo "up_delay_ps = $&delay"
echo "up_settle_ps = $&settled"

* A decision of 0 needs the latch set, and .ic is only read again after a reset.
alterparam start_q = $vdd
reset
alter vdp dc = -1m
alter vdn dc = -1m
tran 5p 3.4n
meas tran up_start_set find v(up) at=0.3n
meas tran up_below find v(up) at=2.35n
meas tran t_clk_fall when v(wclk)=$half rise=1
meas tran t_down when v(up)=$half fall=1
meas tran t_down_settled when v(up)=$low fall=1
let delay = 1e12*(t_down - t_clk_fall)
let settled = 1e12*(t_down_settled - t_clk_fall)
echo "down_delay_ps = $&delay"
echo "down_settle_ps = $&settled"
alterparam start_q = 0
reset

* StrongARM gates over a whole wclk period with the data held, kicks included
* The cleared latch sets on the first edge, so the supply current is averaged over the second
* period, where only the clocked parts switch.
alter vdp dc = 0.2075
alter vdn dc = 0.2075
tran 5p 13.4n
meas tran gate_peak_held_v max v(xdut.sap) from=0 to=7n
meas tran idd avg i(vvdd) from=6.7n to=13.1n
let ivdd_clocked = -1e6*idd
echo "ivdd_clocked_ua = $&ivdd_clocked"
.endc
.end
