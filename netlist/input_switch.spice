* input select between sig and ref, break before make
.subckt input_switch sig ref short inp vdd vss

* short buffering
xshort_inv_p short_n short vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ inv_1 size, light load on the buf_1
xshort_inv_n short_n short vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ inv_1 size
xshort_buf_p short_p short_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ inv_1 size
xshort_buf_n short_p short_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ inv_1 size

* non-overlap pair
* Each NOR also waits for the NMOS gate of the other path to fall, so a path can only close
* after the other one is open. The NOR gates and gate drivers use L = 0.5 um to stretch the
* gap to about half a nanosecond at fast_cold.
xnor_ref_pa nor_ref_mid short_n vdd vdd sg13_lv_pmos w=2.24u l=0.5u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ twice the NMOS width for the series stack
xnor_ref_pb ref_on sig_gate_n nor_ref_mid vdd sg13_lv_pmos w=2.24u l=0.5u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ twice the NMOS width for the series stack
xnor_ref_na ref_on short_n vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ long for delay
xnor_ref_nb ref_on sig_gate_n vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ long for delay
xnor_sig_pa nor_sig_mid short_p vdd vdd sg13_lv_pmos w=2.24u l=0.5u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ mirror of xnor_ref_pa
xnor_sig_pb sig_on ref_gate_n nor_sig_mid vdd sg13_lv_pmos w=2.24u l=0.5u ng=1 as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ mirror of xnor_ref_pb
xnor_sig_na sig_on short_p vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ mirror of xnor_ref_na
xnor_sig_nb sig_on ref_gate_n vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ mirror of xnor_ref_nb

* gate drivers
xref_pdrv_p ref_gate_p ref_on vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ long for delay, gate load is only a few fF
xref_pdrv_n ref_gate_p ref_on vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ long for delay
xref_ndrv_p ref_gate_n ref_gate_p vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ long for delay
xref_ndrv_n ref_gate_n ref_gate_p vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ long for delay
xsig_pdrv_p sig_gate_p sig_on vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ mirror of xref_pdrv_p
xsig_pdrv_n sig_gate_p sig_on vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ mirror of xref_pdrv_n
xsig_ndrv_p sig_gate_n sig_gate_p vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ mirror of xref_ndrv_p
xsig_ndrv_n sig_gate_n sig_gate_p vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ mirror of xref_ndrv_n

* transmission gates
* At 0.3 V the NMOS carries nearly all the current. The PMOS mainly cancels part of the NMOS
* gate feedthrough into inp.
xsig_tn sig sig_gate_n inp vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 700 ohm at slow_cold, injection below 0.6 mV into 5 pF
xsig_tp sig sig_gate_p inp vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ equal width balances the overlap charge
xref_tn ref ref_gate_n inp vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ same as xsig_tn
xref_tp ref ref_gate_p inp vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ same as xsig_tp
.ends
