* Two-stage Miller OTA with a replica-biased triode nulling resistor
.subckt ota_core inp inn out vbp trim_a trim_b straight crossed vdd vss

* tail, 1.6 x the 5 uA reference
xm5 cs vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* input chopper CHin, 0.3 V at the gates
* 2u/0.13u: 0.65 kOhm at tt and 1.3 kOhm at ss (3.3 nV/rtHz at tt), a pole near 100 MHz
* with the pair's gate capacitance, 2 fF of channel
xsi1 inn straight g1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi2 inp straight g2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xci1 inn crossed g2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xci2 inp crossed g1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, 720 um2 each for flicker, weak inversion for one gm1 that sets both crossover and trim step
* wells tied to the common source
xm1 trim_a g1 cs cs sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
xm2 trim_b g2 cs cs sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u

* CH2, pair drains to the mirror nodes a (diode side) and x (second stage), 0.3 to 0.41 V
* 2u/0.13u: 1.1 kOhm at tt, 3.6 kOhm at slow_cold, 14 mV at the pair's 4 uA; small, for little
* charge into x at the edges
xs2a trim_a straight a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2b trim_b straight x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2a trim_a crossed x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2b trim_b crossed a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CH3, load drains to a and x, the same switches; the load gates stay on a, so the diode swaps
xs3a la straight a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3b lb straight x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3a la crossed x vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3b lb crossed a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load, 1200 um2 each so the doublet sits well below crossover
* W/L of 5.3 keeps the loads' vgs, which is also their drain voltage, near 5 UT at ff and 70 C. At W/L 33 it
* fell to 3.5 UT there, xm4 left saturation with slow rppd at 1.08 V, and a held code drifted by 0.45 mV.
* rppd degeneration of about 26 kOhm (gm3 Rd near 2.2 at tt) cuts the load flicker and sets a near x
* (x - a from +6 to +30 mV at the four corners of the specification, +60 mV at slow_mos_fast_passives and
* -21 mV at fast_cold_lv), which sets the term that chopping leaves and the charge the drains carry across
* at each chop edge. Keep a from rising at slow_cold, where CH2's switch at trim_a nears cut-off.
xm3 la a sy vss sg13_lv_nmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xm4 lb a sx vss sg13_lv_nmos w=80u l=15u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xr3 sy vss vss rppd w=0.5u l=50u b=0
xr4 sx vss vss rppd w=0.5u l=50u b=0

* The trim ports are the pair's drains, so the trim current is chopped with the offset it cancels.
* Straight, current into trim_a raises out and current into trim_b lowers it; crossed, the reverse.

* second stage, 40 uA (8 x the reference)
* short L for a small x-node capacitance, the cascode restores the gain lost to DIBL
* eight fingers of 2.5 um, the finger of the replica xm10
xm6 n6 x vss vss sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xm6c out vcn n6 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm7 out vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* cascode bias, 2.5 uA at the density of xm6c, lifted by about 0.14 V so xm6 stays saturated
xm13 vcn vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm14 vcn vcn sc vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrb sc vss vss rppd w=0.5u l=105u b=0

* replica of the second stage at 1/8 of its current and the same density (xm10 = xm6 / 8)
* gz sits at vgs10 + vgs11, so the nulling device sees vgs11 above x
xm12 gz vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm11 gz gz r10 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 r10 r10 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* nulling device, triode at zero vds, same w and l as xm11 so rz gm6 stays near 10 at every corner
xmz x gz cz vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller capacitor, 1.5 pF MIM
xcc cz out cap_cmim w=31.62u l=31.62u

.ends ota_core
