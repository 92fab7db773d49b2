* Switch package and 10 cm of coupled differential stripline, written by channel/ladder.py
* 80 sections of 9.2 ps, Zdiff 100 ohm, Zcomm 30 ohm

* coupled series inductance
.subckt channel_series ap an bp bn
l_p ap bp 4.9949e-10
l_n an bn 4.9949e-10
k_pn l_p l_n 0.09209
.ends channel_series

* the same with dc resistance and R-L cells for the skin effect, sized for two sections
.subckt channel_lossy_series ap an bp bn
rdc_p ap p1 0.025
rskin1_p p1 p2 0.11384
lskin1_p p1 p2 3.2353e-10
rskin2_p p2 p3 0.30236
lskin2_p p2 p3 4.8122e-11
rskin3_p p3 p4 0.87369
lskin3_p p3 p4 1.3905e-11
l_p p4 bp 4.9949e-10
rdc_n an n1 0.025
rskin1_n n1 n2 0.11384
lskin1_n n1 n2 3.2353e-10
rskin2_n n2 n3 0.30236
lskin2_n n2 n3 4.8122e-11
rskin3_n n3 n4 0.87369
lskin3_n n3 n4 1.3905e-11
l_n n4 bn 4.9949e-10
k_pn l_p l_n 0.09209
.ends channel_lossy_series

* capacitance to ground and between the lines
.subckt channel_shunt p n share=1
cg_p p 0 {share*1.3491e-13}
cg_n n 0 {share*1.3491e-13}
cm p n {share*1.5333e-14}
.ends channel_shunt

* the same with R-C branches for the dielectric loss, sized for two sections
.subckt channel_lossy_shunt p n
cg_p p 0 1.3491e-13
cg_n n 0 1.3491e-13
cm p n 1.5333e-14
rdiel1_p p pd1 15815
cdiel1_p pd1 0 3.1449e-14
rdiel2_p p pd2 2178.5
cdiel2_p pd2 0 2.2831e-14
rdiel3_p p pd3 161.4
cdiel3_p pd3 0 3.0815e-14
rdiel1_n n nd1 15815
cdiel1_n nd1 0 3.1449e-14
rdiel2_n n nd2 2178.5
cdiel2_n nd2 0 2.2831e-14
rdiel3_n n nd3 161.4
cdiel3_n nd3 0 3.0815e-14
.ends channel_lossy_shunt

.subckt channel np nn fp fn
* pad and ESD
cpad_np np 0 2e-13
cpad_nn nn 0 2e-13
cpad_fp fp 0 2e-13
cpad_fn fn 0 2e-13

* ladder
xshunt0 np nn channel_shunt share=0.5
xseries1 np nn p1 n1 channel_lossy_series
xshunt1 p1 n1 channel_lossy_shunt
xseries2 p1 n1 p2 n2 channel_series
xshunt2 p2 n2 channel_shunt
xseries3 p2 n2 p3 n3 channel_lossy_series
xshunt3 p3 n3 channel_lossy_shunt
xseries4 p3 n3 p4 n4 channel_series
xshunt4 p4 n4 channel_shunt
xseries5 p4 n4 p5 n5 channel_lossy_series
xshunt5 p5 n5 channel_lossy_shunt
xseries6 p5 n5 p6 n6 channel_series
xshunt6 p6 n6 channel_shunt
xseries7 p6 n6 p7 n7 channel_lossy_series
xshunt7 p7 n7 channel_lossy_shunt
xseries8 p7 n7 p8 n8 channel_series
xshunt8 p8 n8 channel_shunt
xseries9 p8 n8 p9 n9 channel_lossy_series
xshunt9 p9 n9 channel_lossy_shunt
xseries10 p9 n9 p10 n10 channel_series
xshunt10 p10 n10 channel_shunt
xseries11 p10 n10 p11 n11 channel_lossy_series
xshunt11 p11 n11 channel_lossy_shunt
xseries12 p11 n11 p12 n12 channel_series
xshunt12 p12 n12 channel_shunt
xseries13 p12 n12 p13 n13 channel_lossy_series
xshunt13 p13 n13 channel_lossy_shunt
xseries14 p13 n13 p14 n14 channel_series
xshunt14 p14 n14 channel_shunt
xseries15 p14 n14 p15 n15 channel_lossy_series
xshunt15 p15 n15 channel_lossy_shunt
xseries16 p15 n15 p16 n16 channel_series
xshunt16 p16 n16 channel_shunt
xseries17 p16 n16 p17 n17 channel_lossy_series
xshunt17 p17 n17 channel_lossy_shunt
xseries18 p17 n17 p18 n18 channel_series
xshunt18 p18 n18 channel_shunt
xseries19 p18 n18 p19 n19 channel_lossy_series
xshunt19 p19 n19 channel_lossy_shunt
xseries20 p19 n19 p20 n20 channel_series
xshunt20 p20 n20 channel_shunt
xseries21 p20 n20 p21 n21 channel_lossy_series
xshunt21 p21 n21 channel_lossy_shunt
xseries22 p21 n21 p22 n22 channel_series
xshunt22 p22 n22 channel_shunt
xseries23 p22 n22 p23 n23 channel_lossy_series
xshunt23 p23 n23 channel_lossy_shunt
xseries24 p23 n23 p24 n24 channel_series
xshunt24 p24 n24 channel_shunt
xseries25 p24 n24 p25 n25 channel_lossy_series
xshunt25 p25 n25 channel_lossy_shunt
xseries26 p25 n25 p26 n26 channel_series
xshunt26 p26 n26 channel_shunt
xseries27 p26 n26 p27 n27 channel_lossy_series
xshunt27 p27 n27 channel_lossy_shunt
xseries28 p27 n27 p28 n28 channel_series
xshunt28 p28 n28 channel_shunt
xseries29 p28 n28 p29 n29 channel_lossy_series
xshunt29 p29 n29 channel_lossy_shunt
xseries30 p29 n29 p30 n30 channel_series
xshunt30 p30 n30 channel_shunt
xseries31 p30 n30 p31 n31 channel_lossy_series
xshunt31 p31 n31 channel_lossy_shunt
xseries32 p31 n31 p32 n32 channel_series
xshunt32 p32 n32 channel_shunt
xseries33 p32 n32 p33 n33 channel_lossy_series
xshunt33 p33 n33 channel_lossy_shunt
xseries34 p33 n33 p34 n34 channel_series
xshunt34 p34 n34 channel_shunt
xseries35 p34 n34 p35 n35 channel_lossy_series
xshunt35 p35 n35 channel_lossy_shunt
xseries36 p35 n35 p36 n36 channel_series
xshunt36 p36 n36 channel_shunt
xseries37 p36 n36 p37 n37 channel_lossy_series
xshunt37 p37 n37 channel_lossy_shunt
xseries38 p37 n37 p38 n38 channel_series
xshunt38 p38 n38 channel_shunt
xseries39 p38 n38 p39 n39 channel_lossy_series
xshunt39 p39 n39 channel_lossy_shunt
xseries40 p39 n39 p40 n40 channel_series
xshunt40 p40 n40 channel_shunt
xseries41 p40 n40 p41 n41 channel_lossy_series
xshunt41 p41 n41 channel_lossy_shunt
xseries42 p41 n41 p42 n42 channel_series
xshunt42 p42 n42 channel_shunt
xseries43 p42 n42 p43 n43 channel_lossy_series
xshunt43 p43 n43 channel_lossy_shunt
xseries44 p43 n43 p44 n44 channel_series
xshunt44 p44 n44 channel_shunt
xseries45 p44 n44 p45 n45 channel_lossy_series
xshunt45 p45 n45 channel_lossy_shunt
xseries46 p45 n45 p46 n46 channel_series
xshunt46 p46 n46 channel_shunt
xseries47 p46 n46 p47 n47 channel_lossy_series
xshunt47 p47 n47 channel_lossy_shunt
xseries48 p47 n47 p48 n48 channel_series
xshunt48 p48 n48 channel_shunt
xseries49 p48 n48 p49 n49 channel_lossy_series
xshunt49 p49 n49 channel_lossy_shunt
xseries50 p49 n49 p50 n50 channel_series
xshunt50 p50 n50 channel_shunt
xseries51 p50 n50 p51 n51 channel_lossy_series
xshunt51 p51 n51 channel_lossy_shunt
xseries52 p51 n51 p52 n52 channel_series
xshunt52 p52 n52 channel_shunt
xseries53 p52 n52 p53 n53 channel_lossy_series
xshunt53 p53 n53 channel_lossy_shunt
xseries54 p53 n53 p54 n54 channel_series
xshunt54 p54 n54 channel_shunt
xseries55 p54 n54 p55 n55 channel_lossy_series
xshunt55 p55 n55 channel_lossy_shunt
xseries56 p55 n55 p56 n56 channel_series
xshunt56 p56 n56 channel_shunt
xseries57 p56 n56 p57 n57 channel_lossy_series
xshunt57 p57 n57 channel_lossy_shunt
xseries58 p57 n57 p58 n58 channel_series
xshunt58 p58 n58 channel_shunt
xseries59 p58 n58 p59 n59 channel_lossy_series
xshunt59 p59 n59 channel_lossy_shunt
xseries60 p59 n59 p60 n60 channel_series
xshunt60 p60 n60 channel_shunt
xseries61 p60 n60 p61 n61 channel_lossy_series
xshunt61 p61 n61 channel_lossy_shunt
xseries62 p61 n61 p62 n62 channel_series
xshunt62 p62 n62 channel_shunt
xseries63 p62 n62 p63 n63 channel_lossy_series
xshunt63 p63 n63 channel_lossy_shunt
xseries64 p63 n63 p64 n64 channel_series
xshunt64 p64 n64 channel_shunt
xseries65 p64 n64 p65 n65 channel_lossy_series
xshunt65 p65 n65 channel_lossy_shunt
xseries66 p65 n65 p66 n66 channel_series
xshunt66 p66 n66 channel_shunt
xseries67 p66 n66 p67 n67 channel_lossy_series
xshunt67 p67 n67 channel_lossy_shunt
xseries68 p67 n67 p68 n68 channel_series
xshunt68 p68 n68 channel_shunt
xseries69 p68 n68 p69 n69 channel_lossy_series
xshunt69 p69 n69 channel_lossy_shunt
xseries70 p69 n69 p70 n70 channel_series
xshunt70 p70 n70 channel_shunt
xseries71 p70 n70 p71 n71 channel_lossy_series
xshunt71 p71 n71 channel_lossy_shunt
xseries72 p71 n71 p72 n72 channel_series
xshunt72 p72 n72 channel_shunt
xseries73 p72 n72 p73 n73 channel_lossy_series
xshunt73 p73 n73 channel_lossy_shunt
xseries74 p73 n73 p74 n74 channel_series
xshunt74 p74 n74 channel_shunt
xseries75 p74 n74 p75 n75 channel_lossy_series
xshunt75 p75 n75 channel_lossy_shunt
xseries76 p75 n75 p76 n76 channel_series
xshunt76 p76 n76 channel_shunt
xseries77 p76 n76 p77 n77 channel_lossy_series
xshunt77 p77 n77 channel_lossy_shunt
xseries78 p77 n77 p78 n78 channel_series
xshunt78 p78 n78 channel_shunt
xseries79 p78 n78 p79 n79 channel_lossy_series
xshunt79 p79 n79 channel_lossy_shunt
xseries80 p79 n79 fp fn channel_series
xshunt80 fp fn channel_shunt share=0.5
.ends channel

* far-end termination, 50 ohm a side to a common node held by 10 pF
.subckt receiver fp fn
rterm_p fp cm 50
rterm_n fn cm 50
ccm cm 0 10p
.ends receiver
