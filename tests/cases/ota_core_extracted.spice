* ota_core, extracted by Magic, cut down for the noise grouping tests
.subckt ota_core inp inn out vbp trim_a trim_b straight crossed vdd vss
X0 trim_b g2 cs cs sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X1 lb a sx vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X2 n6 x vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3 sy a la vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X4 x crossed la vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 cs g1 trim_a cs sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X10 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0.51299n ps=1.87162m w=10u l=6u pre_layout=0
X69 lb straight x vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X105 vss sy vss rppd l=70u w=0.5u b=0
.ends
