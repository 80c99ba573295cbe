* a reduced ota_core for the noise grouping tests
.subckt ota_core inp inn out vbp trim_a trim_b straight crossed vdd vss
xsi1 inn straight g1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xci1 inn crossed g2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm1 trim_a g1 cs cs sg13_lv_pmos w=360u l=2u ng=36
xm2 trim_b g2 cs cs sg13_lv_pmos w=360u l=2u ng=36
xs2a trim_a straight a vss sg13_lv_nmos w=2u l=0.13u ng=1
xs3a la straight a vss sg13_lv_nmos w=2u l=0.13u ng=1
xm3 la a sy vss sg13_lv_nmos w=200u l=6u ng=20
xm4 lb a sx vss sg13_lv_nmos w=200u l=6u ng=20
xr3 sy vss vss rppd w=0.5u l=70u b=0
xr4 sx vss vss rppd w=0.5u l=70u b=0
xm6 n6 x vss vss sg13_lv_nmos w=20u l=0.5u ng=8
.ends ota_core
