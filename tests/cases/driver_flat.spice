* driver, extracted by Magic
.subckt driver dp dn en0 en1 en2 en3 en4 ib tail_en padp padn vcc vdd gnd
X0 xleg0_xfp_c cascode xleg0_fp gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 xleg0_s ib xleg0_e gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X2 xleg0_e net_40_5_9_47 gnd rppd l=16u w=0.5u b=0
Xleg0_xqa padn xleg0_fp xleg0_e gnd npn13g2 nx=2
Xleg0_xqb padp xleg0_fn xleg0_e gnd npn13g2 nx=2
Xleg0_xfp_xq vcc lp0 xleg0_fp gnd npn13g2 nx=1
Xleg0_xfn_xq vcc ln0 xleg0_fn gnd npn13g2 nx=1
X3 xleg1_xfp_c cascode xleg1_fp gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X4 xleg1_s ib xleg1_e gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X5 xleg1_e net_41_5_9_47 gnd rppd l=16u w=0.5u b=0
Xleg1_xqa padn xleg1_fp xleg1_e gnd npn13g2 nx=2
Xleg1_xqb padp xleg1_fn xleg1_e gnd npn13g2 nx=2
Xleg1_xfp_xq vcc lp1 xleg1_fp gnd npn13g2 nx=1
Xleg1_xfn_xq vcc ln1 xleg1_fn gnd npn13g2 nx=1
X6 xleg2_xfp_c cascode xleg2_fp gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X7 xleg2_s ib xleg2_e gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X8 xleg2_e net_42_5_9_47 gnd rppd l=16u w=0.5u b=0
Xleg2_xqa padn xleg2_fp xleg2_e gnd npn13g2 nx=2
Xleg2_xqb padp xleg2_fn xleg2_e gnd npn13g2 nx=2
Xleg2_xfp_xq vcc lp2 xleg2_fp gnd npn13g2 nx=1
Xleg2_xfn_xq vcc ln2 xleg2_fn gnd npn13g2 nx=1
X9 xleg3_xfp_c cascode xleg3_fp gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X10 xleg3_s ib xleg3_e gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X11 xleg3_e net_43_5_9_47 gnd rppd l=16u w=0.5u b=0
Xleg3_xqa padn xleg3_fp xleg3_e gnd npn13g2 nx=2
Xleg3_xqb padp xleg3_fn xleg3_e gnd npn13g2 nx=2
Xleg3_xfp_xq vcc lp3 xleg3_fp gnd npn13g2 nx=1
Xleg3_xfn_xq vcc ln3 xleg3_fn gnd npn13g2 nx=1
X12 xleg4_xfp_c cascode xleg4_fp gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X13 xleg4_s ib xleg4_e gnd sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X14 xleg4_e net_44_5_9_47 gnd rppd l=16u w=0.5u b=0
Xleg4_xqa padn xleg4_fp xleg4_e gnd npn13g2 nx=2
Xleg4_xqb padp xleg4_fn xleg4_e gnd npn13g2 nx=2
Xleg4_xfp_xq vcc lp4 xleg4_fp gnd npn13g2 nx=1
Xleg4_xfn_xq vcc ln4 xleg4_fn gnd npn13g2 nx=1
Rfloat0 net_103_5_27_5 0 1e15
Cw0 gnd xleg0_fp 2.31e-15
Cw1 gnd xleg0_fn 2.27e-15
Cw2 padn xleg0_e 4.1e-16
Cw3 gnd xleg1_fp 2.31e-15
Cw4 gnd xleg1_fn 2.27e-15
Cw5 padn xleg1_e 4.1e-16
Cw6 gnd xleg2_fp 2.31e-15
Cw7 gnd xleg2_fn 2.27e-15
Cw8 padn xleg2_e 4.1e-16
Cw9 gnd xleg3_fp 2.31e-15
Cw10 gnd xleg3_fn 2.27e-15
Cw11 padn xleg3_e 4.1e-16
Cw12 gnd xleg4_fp 2.31e-15
Cw13 gnd xleg4_fn 2.27e-15
Cw14 padn xleg4_e 4.1e-16
.ends driver
