* bias block testbench
* cells: bias

* rails, vdd ramps up in the start-up run
vdd vdd 0 dc {vdd} pwl 0 0 10n {vdd}
vcc vcc 0 {vcc}

* iref from a current source with 1 Mohm across it
iiref 0 iref 100u
riref iref 0 1meg

xdut iref bias_ok ib_ls0 ib_ls1 ib_ls2 ib_ls3 ib_ls4 ib_ls5 ib_ls6 ib_ls7 ib_mux4e ib_mux4o
+ ib_mux2 ib_ckbuf ib_drv ib_det vdd vcc 0 bias

* level_shifter references, NMOS diodes with their always-on switch
vsense_ls0 ib_ls0 load_ls0 0
vsense_ls1 ib_ls1 load_ls1 0
vsense_ls2 ib_ls2 load_ls2 0
vsense_ls3 ib_ls3 load_ls3 0
vsense_ls4 ib_ls4 load_ls4 0
vsense_ls5 ib_ls5 load_ls5 0
vsense_ls6 ib_ls6 load_ls6 0
vsense_ls7 ib_ls7 load_ls7 0
xdiode_ls0 load_ls0 load_ls0 source_ls0 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls1 load_ls1 load_ls1 source_ls1 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls2 load_ls2 load_ls2 source_ls2 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls3 load_ls3 load_ls3 source_ls3 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls4 load_ls4 load_ls4 source_ls4 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls5 load_ls5 load_ls5 source_ls5 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls6 load_ls6 load_ls6 source_ls6 0 sg13_lv_nmos w=5u l=0.5u ng=2
xdiode_ls7 load_ls7 load_ls7 source_ls7 0 sg13_lv_nmos w=5u l=0.5u ng=2
xswitch_ls0 source_ls0 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls1 source_ls1 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls2 source_ls2 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls3 source_ls3 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls4 source_ls4 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls5 source_ls5 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls6 source_ls6 vdd 0 0 sg13_lv_nmos w=2u l=0.13u
xswitch_ls7 source_ls7 vdd 0 0 sg13_lv_nmos w=2u l=0.13u

* CML block references, npn13G2 diodes
vsense_mux4e ib_mux4e load_mux4e 0
vsense_mux4o ib_mux4o load_mux4o 0
vsense_mux2 ib_mux2 load_mux2 0
vsense_ckbuf ib_ckbuf load_ckbuf 0
vsense_drv ib_drv load_drv 0
xdiode_mux4e load_mux4e load_mux4e 0 0 npn13G2 Nx=1
xdiode_mux4o load_mux4o load_mux4o 0 0 npn13G2 Nx=1
xdiode_mux2 load_mux2 load_mux2 0 0 npn13G2 Nx=1
xdiode_ckbuf load_ckbuf load_ckbuf 0 0 npn13G2 Nx=1
xdiode_drv load_drv load_drv 0 0 npn13G2 Nx=1

* pull-up on the mirror gate, for the bias_ok threshold
ipush vdd xdut.pgate dc 0

* ib_det also takes the node sweep, through vshift in series with its diode
vsense_det ib_det load_det 0
vshift load_det diode_det 0
xdiode_det diode_det diode_det 0 0 npn13G2 Nx=1

.control
set num_threads=1
set outputs = ( ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 mux4e mux4o mux2 ckbuf drv det )

* each output at its own load
op
let current_min = 1
let current_max = 0
foreach name $outputs
  let current = i(vsense_$name)
  let node = v(ib_$name)
  echo "i_$name = $&current"
  echo "v_$name = $&node"
  let current_min = (current_min + current - abs(current_min - current)) / 2
  let current_max = (current_max + current + abs(current_max - current)) / 2
end
let vdd_current = -i(vdd)
let iref_node = v(iref)
let ok_level = v(bias_ok)
echo "current_min = $&current_min"
echo "current_max = $&current_max"
echo "vdd_current = $&vdd_current"
echo "iref_node = $&iref_node"
echo "bias_ok_level = $&ok_level"

* output current against its node, 0.6 to 0.95 V
dc vshift -0.4 0.3 5m
meas dc current_at_060 find i(vsense_det) when v(ib_det)=0.6 > /dev/null
meas dc current_at_095 find i(vsense_det) when v(ib_det)=0.95 > /dev/null
meas dc current_at_050 find i(vsense_det) when v(ib_det)=0.5 > /dev/null
let node_change = (current_at_060 - current_at_095) / current_at_060
echo "i_det_at_060 = $&current_at_060"
echo "i_det_at_095 = $&current_at_095"
echo "i_det_at_050 = $&current_at_050"
echo "node_change = $&node_change"

* bias_ok threshold, output current where bias_ok falls as the mirror gate is pulled up
dc ipush 0 1m 1u
let ok_half = v(vdd)[0] / 2
let current_full = i(vsense_det)[0]
meas dc ok_current find i(vsense_det) when v(bias_ok)=$&ok_half fall=1 > /dev/null
let ok_fraction = ok_current / current_full
echo "bias_ok_fraction = $&ok_fraction"

* start-up with iref present, vdd ramping in 10 ns
tran 0.1n 400n
meas tran rail find v(vdd) at=390n > /dev/null
let half = rail / 2
meas tran current_final find i(vsense_det) at=390n > /dev/null
let current_90 = 0.9 * current_final
meas tran settle_time when i(vsense_det)=$&current_90 rise=1 > /dev/null
let settle_error = abs(i(vsense_det) / current_final - 1)
meas tran settle_time_01pct when settle_error=1e-3 fall=last > /dev/null
meas tran ok_time when v(bias_ok)=$&half rise=last > /dev/null
echo "settle_time = $&settle_time"
echo "settle_time_01pct = $&settle_time_01pct"
echo "bias_ok_time = $&ok_time"

* iref missing
alter iiref dc=0
op
let current_max = 0
foreach name $outputs
  let current = i(vsense_$name)
  let current_max = (current_max + current + abs(current_max - current)) / 2
end
let ok_level = v(bias_ok)
echo "current_max_no_iref = $&current_max"
echo "bias_ok_no_iref = $&ok_level"

* vcc up before vdd, iref present
alter iiref dc=100u
alter vdd dc=0
op
let lv_top = 0
foreach node iref xdut.pgate xdut.sense xdut.sense_b bias_ok ib_ls0 ib_det
  let top = v($node)
  let lv_top = (lv_top + top + abs(lv_top - top)) / 2
end
let current_max = 0
foreach name $outputs
  let current = i(vsense_$name)
  let current_max = (current_max + current + abs(current_max - current)) / 2
end
echo "lv_max_vcc_first = $&lv_top"
echo "current_max_vcc_first = $&current_max"
.endc
.end
