* pair and load of a small OTA core, for the flicker source writer
.subckt ota_core inp inn out vbp vdd vss
xm5 cs vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4
xm1 da g1 cs cs sg13_lv_pmos w=360u l=2u ng=36
xm2 db g2 cs cs sg13_lv_pmos w=360u l=2u ng=36
xm3 da da vss vss sg13_lv_nmos w=200u l=6u ng=20
xm4 db da vss vss sg13_lv_nmos w=200u l=6u ng=20
.ends ota_core
