* The cells of bench loop
* ota_core, extracted by Magic
.subckt ota_core inp inn out vbp trim_a trim_b vdd vss
X0 trim_b inp cs cs sg13_lv_pmos w=10u l=2u
.ends
* bias
.subckt bias iref vbp vdd vss
xb1 iref iref vss vss sg13_lv_nmos w=5u l=2u
.ends
* trim_dac
.subckt trim_dac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd vss
.ends
