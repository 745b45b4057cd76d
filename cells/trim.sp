.subckt trim a b t4 t3 t2 t1 t0 vdd vss
* BIT 0
XC0_0 a k0 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XS0 k0 t0 b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 4560 ohm at ss_cold
XU0 k0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: plates to vdd
* BIT 1
XC1_0 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC1_1 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS1 k1 t1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 2280 ohm at ss_cold
XU1 k1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: plates to vdd
* BIT 2
XC2_0 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC2_1 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_2 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_3 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS2 k2 t2 b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1140 ohm at ss_cold
XU2 k2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: plates to vdd
* BIT 3
XC3_0 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC3_1 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_2 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_3 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_4 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_5 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_6 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_7 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS3 k3 t3 b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 570 ohm at ss_cold
XU3 k3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: plates to vdd
* BIT 4
XC4_0 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC4_1 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_2 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_3 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_4 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_5 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_6 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_7 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_8 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_9 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_10 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_11 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_12 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_13 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_14 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC4_15 a k4 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS4 k4 t4 b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 285 ohm at ss_cold
XU4 k4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: plates to vdd
.ends trim
