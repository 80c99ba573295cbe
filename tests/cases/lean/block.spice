* block, extracted by Magic
.subckt block a b vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=65p ps=0.29m w=5u l=2u pre_layout=0
X1 a b vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X2 a clk a vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=32u pre_layout=0
X4 b a b b rppd w=1u l=10u
Cw0 a b 1e-16
.ends block
