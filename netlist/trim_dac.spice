* 6-bit binary-weighted trim current DAC with a search cell, written by netlist/trim_dac.py
.subckt trim_dac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd vss pd

* unit reference
* A scaled copy of one tail finger feeds the divider, so the unit current is a share of the tail
* current: 9/32, then 2/48 in NMOS, then 1/26 into unit diodes,
* times the gain of the NMOS outputs xmo0 and xmo1.
* xrd lifts the sources of the NMOS diodes by about 30 mV (12 kOhm) with their bulk at vss, so
* the outputs run at nearly exp(V/UT) times their density. That gain falls with temperature as
* gm1 of the input pair does, so a held code keeps its trim as the patch warms. The outputs
* are 32 um2 in all because their mismatch scales every unit (one 4 um2 device spread the
* step by 7 %).
xmr nc vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmn0 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn3 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn5 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn6 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn7 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn8 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn9 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn10 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn11 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn12 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn13 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn14 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn15 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn16 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn17 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn18 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn19 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn20 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn21 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn22 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn23 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn24 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn25 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn26 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn27 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn28 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn29 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn30 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn31 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn32 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn33 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn34 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn35 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn36 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn37 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn38 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn39 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn40 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn41 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn42 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn43 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn44 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn45 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn46 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn47 nr nr ns vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd ns vss vss rppd w=1u l=48u b=0
xmo0 no nr vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo1 no nr vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The cascodes hold the outputs near the drain voltage of the diodes. Without them the kit's NMOS
* carried 28 % more current at 0.5 V more drain voltage, even at L = 4 um.
xmc nc nc nr vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmoc vbt nc no vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd0 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd7 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd8 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd9 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd10 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd11 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd12 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd13 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd14 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd15 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd16 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd17 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd18 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd19 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd20 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd21 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd22 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd23 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd24 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd25 vbt vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wake-up kick
* While pd is high the unit diodes let vbt rise towards vdd, 0.23 V above its operating point at
* tt and 0.30 V at slow_cold, and on the outputs' 0.29 uA alone the wake-up at code 59 took 24 to
* 28 us to settle within 1 % of a unit. The falling edge of pd takes a fixed charge of about
* 2.5 pC out of vbt through this 2.6 pF MIM, which lands vbt within 30 mV of its operating point
* at every corner. The rising edge puts the same charge back, so after a short sleep vbt wakes
* where it was. We do not hold the unit gates on their capacitance instead, because after a long
* sleep they leak up to vdd all the same.
xkick vbt pd cap_cmim w=66u l=26.3u

* bit 0, 1 units
xinvn0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu0_0 g0 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa0 trim_a bn0 g0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb0 trim_b b0 g0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 2 units
xinvn1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1_0 g1 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1_1 g1 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1 trim_a bn1 g1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1 trim_b b1 g1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 4 units
xinvn2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_0 g2 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_1 g2 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_2 g2 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2_3 g2 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 trim_a bn2 g2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2 trim_b b2 g2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3, 8 units
xinvn3 bn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 bn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_0 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_1 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_2 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_3 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_4 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_5 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_6 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_7 g3 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3 trim_a bn3 g3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb3 trim_b b3 g3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 16 units
xinvn4 bn4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp4 bn4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_0 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_1 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_2 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_3 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_4 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_5 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_6 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_7 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_8 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_9 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_10 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_11 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_12 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_13 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_14 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_15 g4 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 trim_a bn4 g4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb4 trim_b b4 g4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 5, 32 units
xinvn5 bn5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp5 bn5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_0 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_1 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_2 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_3 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_4 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_5 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_6 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_7 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_8 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_9 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_10 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_11 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_12 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_13 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_14 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_15 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_16 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_17 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_18 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_19 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_20 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_21 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_22 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_23 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_24 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_25 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_26 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_27 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_28 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_29 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_30 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5_31 g5 vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa5 trim_a bn5 g5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb5 trim_b b5 g5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* search cell
* One more unit feeds trim_b while short is high, which lowers out by half a step during the
* search, and is dumped to vss afterwards. The held residual then lies within half a step of
* zero rather than up to a full step below it.
xinvns shortn short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvps shortn short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xus gs vbt vdd vdd sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssb trim_b shortn gs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xssd vss short gs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends trim_dac
