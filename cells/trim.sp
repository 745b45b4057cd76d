.subckt trim a b t4 t3 t2 t1 t0 vdd vss
* LEYRA trim: 5-bit binary cap_cmim array of integrator 1's g branch, one instance per side. 31 separate
* unit caps of 5.15 fF (1.8 um x 1.8 um: over the 1.14 um and 1.3 um2 minimums), top plate on a (an outer,
* x2-sampling node), bottom plates of a bit joined on kK and switched by one line tK: an NMOS to b while tK
* is high (b is at vcmi or a summing node, about 0.3 V, where an NMOS is strong), a PMOS to vdd while tK is
* low (no node ever floats, and both switches of a bit take the same line). 10 MOSFETs.
* Use in int1: tK are int1's buffered complements of the code bits (each code bit meets an inverter of int1
* first; both instances share them), and a is the other side's outer node, so a unit switched in subtracts
* from g: g = (Cg0 + CL - units of the bits at 0) / Ci1, which rises with the code by 5.15 fF / Ci1 = 0.0103
* a code, t4 the MSB (the resonance bench measures each bit's weight on the extracted layout).
* bit 0: 1 unit(s)
XC0_0 a k0 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XS0 k0 t0 b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 um: 4560 ohm at 0.3 V ss_cold, 23 ps with 5 fF
XU0 k0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: bottom plates to vdd (a DC level only)
* bit 1: 2 unit(s)
XC1_0 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC1_1 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS1 k1 t1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um: 2280 ohm at 0.3 V ss_cold, 23 ps with 10 fF
XU1 k1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: bottom plates to vdd (a DC level only)
* bit 2: 4 unit(s)
XC2_0 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC2_1 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_2 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_3 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS2 k2 t2 b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 um: 1140 ohm at 0.3 V ss_cold, 23 ps with 21 fF
XU2 k2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: bottom plates to vdd (a DC level only)
* bit 3: 8 unit(s)
XC3_0 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC3_1 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_2 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_3 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_4 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_5 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_6 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_7 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XS3 k3 t3 b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4 um: 570 ohm at 0.3 V ss_cold, 23 ps with 41 fF
XU3 k3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: bottom plates to vdd (a DC level only)
* bit 4: 16 unit(s)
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
XS4 k4 t4 b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 8 um: 285 ohm at 0.3 V ss_cold, 23 ps with 82 fF
XU4 k4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit out: bottom plates to vdd (a DC level only)
.ends trim
