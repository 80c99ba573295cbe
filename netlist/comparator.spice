* offset sign comparator, PMOS-input StrongARM with NAND SR latch
.subckt comparator inp inn clk q vdd vss

* clock inverter
* The StrongARM evaluates while clkb is low, so the rising edge of clk starts a decision.
xclk_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast edge into the tail, reset and dummy gates
xclk_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for a centred trip point

* tail and input pair
xtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide switch, drops only tens of mV at full current
xin_a xa inp tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 um2 holds the pair to about 1.1 mV sigma
xin_b xb inn tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twin of xin_a

* kickback dummies
* Each dummy is a PMOS gate on the input with its channel tied to clkb. Its channel charge
* collapses on the same clkb edge that forms the input pair's channel, so during the decision
* most of the gate charge is traded between the two devices instead of being drawn from inp
* and inn.
xdum_a clkb inp clkb vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 of 8 um nulls the trip shift across corners
xdum_b clkb inn clkb vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twin of xdum_a

* inn kickback load
* Through the bare 5 kOhm ref source, what is left of the kick lifts inn far more than the OTA
* output with its 2 pF lifts inp, and the trip point moves by tens of mV. We load inn with a
* matching 2 pF.
xcap_inn inn vss cap_cmim w=36.5u l=36.5u $ 2 pF, equal to the OTA load on inp

* latch
xlp_a oa ob xa vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide for a low drop, keeps headroom for the input pair
xlp_b ob oa xb vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ twin of xlp_a
xln_a oa ob vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long and weak, so its mismatch hardly reaches the input
xln_b ob oa vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twin of xln_a

* reset
* xa and xb dip to about -0.6 V for some 100 ps when evaluation starts, because the forming
* input channels draw charge from them just as these switches let go. It is harmless, but it
* does forward-bias the reset drains briefly.
xrst_xa xa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the low phase is microseconds long
xrst_xb xb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ twin of xrst_xa
xrst_oa oa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the low phase is microseconds long
xrst_ob ob clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ twin of xrst_oa

* latch output inverters
* oa and ob both rest at 0.5 to 0.65 V while a small input resolves. The weak NMOS puts the trip
* point well above that plateau so the SR latch sees no false set or reset.
xbuf_ap sa oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-up for a high trip point
xbuf_an sa oa vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down for a high trip point
xbuf_bp sb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twin of xbuf_ap
xbuf_bn sb ob vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twin of xbuf_an

* sr latch
* ob wins when inp is above inn, and sb low sets q.
xsr_qp1 q sb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ standard cell size, drives one buf_1
xsr_qp2 q qb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ standard cell size
xsr_qn1 q sb sr_q_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wider for the two-high stack
xsr_qn2 sr_q_mid qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wider for the two-high stack
xsr_qbp1 qb sa vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ mirror of xsr_qp1
xsr_qbp2 qb q vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u $ mirror of xsr_qp2
xsr_qbn1 qb sa sr_qb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xsr_qn1
xsr_qbn2 sr_qb_mid q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xsr_qn2
.ends
