* Two-stage Miller OTA with a replica-biased triode nulling resistor
.subckt ota_core inp inn out vbp trim_a trim_b vdd vss

* tail, 1.6 x the 5 uA reference
xm5 cs vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* input pair, 720 um2 each for flicker, weak inversion for one gm1 that sets both crossover and trim step
* wells tied to the common source
xm1 trim_a inn cs cs sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
xm2 trim_b inp cs cs sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u

* mirror load, 1200 um2 each so the doublet sits far below crossover
* rppd degeneration of about 36 kOhm (gm3 Rd near 4.4 at tt) cuts the load flicker and lifts trim_a to the level of x
xm3 trim_a trim_a sy vss sg13_lv_nmos w=200u l=6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xm4 trim_b trim_a sx vss sg13_lv_nmos w=200u l=6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xr3 sy vss vss rppd w=0.5u l=70u b=0
xr4 sx vss vss rppd w=0.5u l=70u b=0

* The trim ports are the two first-stage nodes, trim_a the diode side and trim_b the output x.
* Current into trim_a raises out, current into trim_b lowers it.

* second stage, 40 uA (8 x the reference)
* short L for a small x-node capacitance, the cascode restores the gain lost to DIBL
* eight fingers of 2.5 um, the finger of the replica xm10
xm6 n6 trim_b vss vss sg13_lv_nmos w=20u l=0.5u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xm6c out vcn n6 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xm7 out vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* cascode bias, 2.5 uA at the density of xm6c, lifted by about 0.14 V so xm6 stays saturated
xm13 vcn vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm14 vcn vcn sc vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrb sc vss vss rppd w=0.5u l=105u b=0

* replica of the second stage at 1/8 of its current and the same density (xm10 = xm6 / 8)
* gz sits at vgs10 + vgs11, so the nulling device sees vgs11 above trim_b
xm12 gz vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm11 gz gz r10 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 r10 r10 vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* nulling device, triode at zero vds, same w and l as xm11 so rz gm6 stays near 10 at every corner
xmz trim_b gz cz vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller capacitor, 1.5 pF MIM
xcc cz out cap_cmim w=31.62u l=31.62u

.ends ota_core
