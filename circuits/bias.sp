* Reference current distribution, one 100 uA output per gated block
.subckt bias iref bias_ok ib_ls0 ib_ls1 ib_ls2 ib_ls3 ib_ls4 ib_ls5 ib_ls6 ib_ls7 ib_mux4e ib_mux4o
+ ib_mux2 ib_ckbuf ib_drv ib_det vdd vcc gnd

* iref input
* vcc stays on the port list but nothing in here connects to it, so vcc before vdd stresses nothing.
xin iref iref gnd gnd sg13_lv_nmos w=10u l=4u ng=4 ; long, since its Vds differs from the mirror's
* eight times the diode, see xref
xin_mirror pgate iref gnd gnd sg13_lv_nmos w=80u l=4u ng=32

* PMOS reference and outputs
* 320u/2u runs near weak inversion, so an output stays saturated with only 0.19 V across it
* (vdd 1.14 V, node 0.95 V) and moves under 4% from 0.6 to 0.95 V. Keep fingers near 10 um,
* because the kit's model gives a single 300 um finger about a twentieth of its current.
* The reference runs at eight times an output (800 uA), so that the mirror gate and its 75 pF
* settle to 0.1% in about 80 ns from power-up.
xref pgate pgate vdd vdd sg13_lv_pmos w=2560u l=2u ng=256
xout_ls0 ib_ls0 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls1 ib_ls1 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls2 ib_ls2 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls3 ib_ls3 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls4 ib_ls4 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls5 ib_ls5 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls6 ib_ls6 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ls7 ib_ls7 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_mux4e ib_mux4e pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_mux4o ib_mux4o pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_mux2 ib_mux2 pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_ckbuf ib_ckbuf pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_drv ib_drv pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32
xout_det ib_det pgate vdd vdd sg13_lv_pmos w=320u l=2u ng=32

* bias_ok comparator
* The PMOS copy (5/32 of an output, 15.6 uA) is compared with an NMOS copy of iref itself
* (about 1/8, 13 uA) plus a trickle, so bias_ok rises at 84 to 89% of the final output current.
* The trickle holds sense low when iref is missing.
xcopy sense pgate vdd vdd sg13_lv_pmos w=50u l=2u ng=5
xcompare sense iref gnd gnd sg13_lv_nmos w=1.3u l=4u ; a finger of xin, 4% wide to centre the threshold
xtrickle sense vdd gnd gnd sg13_lv_nmos w=0.15u l=20u ; 0.6 to 1.5 uA over corners
xok1_n sense_b sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xok1_p sense_b sense vdd vdd sg13_lv_pmos w=1u l=0.13u
xok2_n bias_ok sense_b gnd gnd sg13_lv_nmos w=1u l=0.13u
xok2_p bias_ok sense_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire load estimate
cw_pgate pgate gnd 30f
cw_iref iref gnd 20f
cw_ib_ls0 ib_ls0 gnd 20f
cw_ib_ls1 ib_ls1 gnd 20f
cw_ib_ls2 ib_ls2 gnd 20f
cw_ib_ls3 ib_ls3 gnd 20f
cw_ib_ls4 ib_ls4 gnd 20f
cw_ib_ls5 ib_ls5 gnd 20f
cw_ib_ls6 ib_ls6 gnd 20f
cw_ib_ls7 ib_ls7 gnd 20f
cw_ib_mux4e ib_mux4e gnd 20f
cw_ib_mux4o ib_mux4o gnd 20f
cw_ib_mux2 ib_mux2 gnd 20f
cw_ib_ckbuf ib_ckbuf gnd 20f
cw_ib_drv ib_drv gnd 20f
cw_ib_det ib_det gnd 20f
cw_bias_ok bias_ok gnd 10f
.ends bias
