* Reference mirror, 5 uA into iref to the PMOS gate bias vbp
.subckt bias iref vbp vdd vss pd

* power-down inverter
* L = 0.5 um keeps the off device's leakage well under a nA at ff and 70 C.
xpd_p pdn pd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_n pdn pd vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference switch, open while pd is high
* A PMOS, because iref sits near two NMOS vgs (0.79 V at slow_cold), too close to the 1.08 V supply
* for an NMOS to turn on. 4u/0.5u drops 22 to 56 mV at 5 uA (slow_cold to ff at 70 C). Its off
* current is mirrored one to one into vbp and drawn from vdd, so L is 0.5 um, not the minimum.
xsw irefi pd iref vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascoded NMOS mirror
* vbp sits near 0.75 V while the diode sits at one vgs, and a plain mirror at that vds carried
* 18 % too much. The stacked diode xb4 sets the cascode's gate at two vgs, so xb2's drain sits
* at exactly the diode's voltage.
xb4 irefi irefi nref vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb1 nref nref vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb5 vbp irefi nout vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xb2 nout nref vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* 10 um fingers at L = 2 um, the unit of every PMOS source on vbp
xb3 vbp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* vbp pull-up while pd is high, which turns off every PMOS source on vbp
* 1u/0.5u lifts the gates on vbp to within 10 mV of vdd in 46 ns at tt. Off, it leaks 0.17 nA into
* vbp at ff and 70 C, 3e-5 of the diode's current.
xpu vbp pdn vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
