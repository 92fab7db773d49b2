* two devices of four and two fingers, one finger flipped, and a capacitor between them
.subckt pair a b g vdd gnd
X0 a g b gnd sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 b g a gnd sg13_lv_nmos ad=0.7p pd=4u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X2 a g b gnd sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 a g b gnd sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
C0 a gnd 1.5f
X4 a b vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 vdd b a vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X6 a g b gnd sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
Xq1 vdd a b gnd npn13g2 nx=2
.ends pair
