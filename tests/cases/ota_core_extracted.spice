* ota_core, extracted by Magic, cut down for the noise grouping tests
.subckt ota_core inp inn out vbp trim_a trim_b vdd vss
X0 trim_b inp cs cs sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X1 trim_b trim_a sx vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=6u pre_layout=0
X2 n6 trim_b vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3 sy trim_a trim_a vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X5 cs inn trim_a cs sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=6u pre_layout=0
X40 vss sy vss rppd w=0.5u l=70u b=0
.ends
