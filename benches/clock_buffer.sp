* clock_buffer block testbench
* cells: clock_buffer

.param code=0
.param ucode={code<0 ? code+128 : code}
.param thigh=100p
.param period=200p
.param edge={25p/0.6}

* supplies, the output load has its own
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddb vddb 0 {vdd}
iib vddb ib 100u
ven tail_en 0 {vdd}

* 5 GHz CML clock through 50 ohm, 25 ps 20-80%, thigh between 50% crossings
* Both sides start at mid-level, so the operating point shares every pair's current evenly. Starting
* from a static clock level leaves one transistor of each pair hotter than its partner, and the
* self-heating model then holds a few mV of offset (5 ps of duty error) for far longer than a run.
.param high={vcc}
.param low={vcc-0.3}
.param mid={vcc-0.15}
.param t0=50p
vcp cpx 0 pwl(0 {mid} {t0-edge/2} {mid} {t0} {low} {t0+edge} {high} {t0+thigh} {high} {t0+thigh+edge} {low} {t0+period} {low}) r={t0}
vcn cnx 0 pwl(0 {mid} {t0-edge/2} {mid} {t0} {high} {t0+edge} {low} {t0+thigh} {low} {t0+thigh+edge} {high} {t0+period} {high}) r={t0}
rcp cpx cp 50
rcn cnx cn 50

* duty code, two's complement
vd0 duty0 0 {vdd*(floor(ucode/1)-2*floor(ucode/2))}
vd1 duty1 0 {vdd*(floor(ucode/2)-2*floor(ucode/4))}
vd2 duty2 0 {vdd*(floor(ucode/4)-2*floor(ucode/8))}
vd3 duty3 0 {vdd*(floor(ucode/8)-2*floor(ucode/16))}
vd4 duty4 0 {vdd*(floor(ucode/16)-2*floor(ucode/32))}
vd5 duty5 0 {vdd*(floor(ucode/32)-2*floor(ucode/64))}
vd6 duty6 0 {vdd*(floor(ucode/64)-2*floor(ucode/128))}

xdut cp cn duty0 duty1 duty2 duty3 duty4 duty5 duty6 ib tail_en ckp ckn vcc vdd 0 clock_buffer

* cml_mux2 clock load: six clock pairs (five retiming latches and the selector), 1 mA each,
* bases straight on ckp and ckn. This is heavier than an emitter-follower input.
xl1p vccl ckp el1 0 npn13G2 Nx=1
xl1n vccl ckn el1 0 npn13G2 Nx=1
il1 el1 0 1m
xl2p vccl ckp el2 0 npn13G2 Nx=1
xl2n vccl ckn el2 0 npn13G2 Nx=1
il2 el2 0 1m
xl3p vccl ckp el3 0 npn13G2 Nx=1
xl3n vccl ckn el3 0 npn13G2 Nx=1
il3 el3 0 1m
xl4p vccl ckp el4 0 npn13G2 Nx=1
xl4n vccl ckn el4 0 npn13G2 Nx=1
il4 el4 0 1m
xl5p vccl ckp el5 0 npn13G2 Nx=1
xl5n vccl ckn el5 0 npn13G2 Nx=1
il5 el5 0 1m
xl6p vccl ckp el6 0 npn13G2 Nx=1
xl6n vccl ckn el6 0 npn13G2 Nx=1
il6 el6 0 1m
* wire load estimate
cw_ckp ckp 0 30f
cw_ckn ckn 0 30f

.control
set num_threads=1
option reltol=1e-4
set tags = ( m64 m63 m32 m16 m1 0 1 16 32 62 63 )
let k = 0

* duty against code, high time minus low time of ckp - ckn over two periods
foreach c -64 -63 -32 -16 -1 0 1 16 32 62 63
  let k = k + 1
  set kk = "$&k"
  alterparam code=$c
  reset
  tran 0.5p 2.6n 0 0.5p
  let vi = v(cp) - v(cn)
  let vo = v(ckp) - v(ckn)
  meas tran r1 when vo=0 rise=1 td=2n
  meas tran f1 when vo=0 fall=1 td=$&r1
  meas tran r2 when vo=0 rise=1 td=$&f1
  meas tran f2 when vo=0 fall=1 td=$&r2
  meas tran r3 when vo=0 rise=1 td=$&f2
  let dps = 1e12*((f1-r1)+(f2-r2)-(r2-f1)-(r3-f2))/2
  set d_$tags[$kk] = "$&dps"
  echo "duty_ps_$tags[$kk] = $&dps"

  * delay from the cp - cn crossing to the ckp - ckn crossing
  meas tran ri when vi=0 rise=1 td=2n
  meas tran ro when vo=0 rise=1 td=$&ri
  meas tran fi when vi=0 fall=1 td=$&ri
  meas tran fo when vo=0 fall=1 td=$&fi
  let delay_rise = 1e12*(ro - ri)
  let delay_fall = 1e12*(fo - fi)
  echo "delay_rise_ps_$tags[$kk] = $&delay_rise"
  echo "delay_fall_ps_$tags[$kk] = $&delay_fall"

  if $c = 0
    * levels at the end of each half period, just before the input edge starts
    let tlo = ri - 20.8e-12
    let thi = fi - 20.8e-12
    meas tran vlo find vo at=$&tlo
    meas tran vhi find vo at=$&thi
    meas tran cklo find v(ckp) at=$&tlo
    meas tran ckhi find v(ckp) at=$&thi
    let v20 = vlo + 0.2*(vhi - vlo)
    let v80 = vlo + 0.8*(vhi - vlo)
    meas tran tr20 when vo=$&v20 rise=1 td=$&ri
    meas tran tr80 when vo=$&v80 rise=1 td=$&tr20
    meas tran tf80 when vo=$&v80 fall=1 td=$&fi
    meas tran tf20 when vo=$&v20 fall=1 td=$&tf80
    meas tran vpk max vo from=2n to=2.4n
    meas tran icc avg i(vvcc) from=2n to=2.4n
    meas tran idd avg i(vvdd) from=2n to=2.4n
    let swing = 1e3*(vhi - vlo)
    let ckp_high = 1e3*(v(vcc)[0] - ckhi)
    let ckp_low = 1e3*(v(vcc)[0] - cklo)
    let peak = 1e3*vpk
    let edge_rise = 1e12*(tr80 - tr20)
    let edge_fall = 1e12*(tf20 - tf80)
    let ivcc = -1e3*icc
    let ivdd = -1e6*idd
    let vib = v(ib)[0]
    echo "swing_mvppd = $&swing"
    echo "ckp_high_below_vcc_mv = $&ckp_high"
    echo "ckp_low_below_vcc_mv = $&ckp_low"
    echo "peak_mv = $&peak"
    echo "edge_rise_ps = $&edge_rise"
    echo "edge_fall_ps = $&edge_fall"
    echo "ivcc_ma = $&ivcc"
    echo "ivdd_ua = $&ivdd"
    echo "ib_v = $&vib"
  end
end

* a run's vectors go with its plot, so the duties are kept as variables
let step = (($d_1) - ($d_m1))/2
let steps = vector(4)
let steps[0] = ($d_1) - ($d_0)
let steps[1] = ($d_0) - ($d_m1)
let steps[2] = ($d_63) - ($d_62)
let steps[3] = ($d_m63) - ($d_m64)
let step_max = vecmax(steps)
let range_up = ($d_63) - ($d_0)
let range_down = ($d_0) - ($d_m64)
echo "step_ps = $&step"
echo "step_max_ps = $&step_max"
echo "range_up_ps = $&range_up"
echo "range_down_ps = $&range_down"

* 45/55 clock at code 0
* The run starts from the 50% thermal state. Over 20 ns at tt the self-heating imbalance of a
* 45/55 clock adds another 0.5 ps to the output's duty error, which this short run leaves out.
alterparam code=0
alterparam thigh=90p
reset
tran 0.5p 2.6n 0 0.5p
let vi = v(cp) - v(cn)
let vo = v(ckp) - v(ckn)
foreach w vi vo
  meas tran r1 when $w=0 rise=1 td=2n
  meas tran f1 when $w=0 fall=1 td=$&r1
  meas tran r2 when $w=0 rise=1 td=$&f1
  meas tran f2 when $w=0 fall=1 td=$&r2
  meas tran r3 when $w=0 rise=1 td=$&f2
  let d_$w = 1e12*((f1-r1)+(f2-r2)-(r2-f1)-(r3-f2))/2
end
echo "duty_in_4555_ps = $&d_vi"
echo "duty_out_4555_ps = $&d_vo"
.endc
.end
