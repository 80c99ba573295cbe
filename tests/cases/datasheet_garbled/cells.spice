* The cells of bench loop
* bias
.subckt bias iref vbp vdd vss
xb1 iref iref vss vss sg13_lv_nmos w=5u l=2u
.ends
* trim_dac
.subckt trim_dac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd vss
.ends
