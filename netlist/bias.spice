* Reference mirror, 5 uA into iref to the PMOS gate bias vbp
.subckt bias iref vbp vdd vss

* cascoded NMOS mirror
* vbp sits near 0.75 V while the diode sits at one vgs, and a plain mirror at that vds carried
* 18 % too much. The stacked diode xb4 sets the cascode's gate at two vgs, so xb2's drain sits
* at exactly the diode's voltage.
xb4 iref iref nref vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb1 nref nref vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb5 vbp iref nout vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb2 nout nref vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 10 um fingers at L = 2 um, the unit of every PMOS source on vbp
xb3 vbp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends bias
