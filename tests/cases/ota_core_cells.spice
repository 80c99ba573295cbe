* a reduced ota_core for the noise grouping tests
.subckt ota_core inp inn out vbp trim_a trim_b vdd vss
xm1 trim_a inn cs cs sg13_lv_pmos w=360u l=2u ng=36
xm2 trim_b inp cs cs sg13_lv_pmos w=360u l=2u ng=36
xm3 trim_a trim_a sy vss sg13_lv_nmos w=200u l=6u ng=20
xm4 trim_b trim_a sx vss sg13_lv_nmos w=200u l=6u ng=20
xr3 sy vss vss rppd w=0.5u l=70u b=0
xr4 sx vss vss rppd w=0.5u l=70u b=0
xm6 n6 trim_b vss vss sg13_lv_nmos w=20u l=0.5u ng=8
.ends ota_core
