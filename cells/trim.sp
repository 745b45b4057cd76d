.subckt trim a b t4 t3 t2 t1 t0 vdd vss
* LEYRA trim: 5-bit binary cap_cmim array in parallel with Cg0, one instance per side of integrator 1's g
* branch. a: the outer (x2) side; b: the inner (OTA) side, at vcmi or the summing node, where an NMOS switch is
* strong. 31 separate unit caps of 5.15 fF (1.8 um x 1.8 um: over the 1.14 um and 1.3 um2 minimums), top
* plate on a, bottom plates of a bit joined and switched to b (bit on) or to vss (bit off, so that no node
* floats). LSB in g: 5.15 fF / Ci1 0.5 pF = 0.0103; t4 the MSB. Each t meets an inverter first.
* coef bench (schematic, with Cg0 = 919.2 fF in int1): g = 1.835 / 1.999 / 2.153 at codes 0 / 16 / 31 at tt,
* 1.837 / 2.001 / 2.154 at ss_cold: 0.0103 a code.
XI0an tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; each control meets an inverter first
XI0ap tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0bn te0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0bp te0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1an tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1ap tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1bn te1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1bp te1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2an tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2ap tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2bn te2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2bp te2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3an tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3ap tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3bn te3 tb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3bp te3 tb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI4an tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4ap tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4bn te4 tb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4bp te4 tb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 0: 1 unit(s), bottom plates on k0, switched to b
XC0_0 a k0 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XP0 k0 vss cparasitic c=0.51f  ; bottom plates, 10% estimate
XS0 k0 te0 b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 um: Ron 6284 ohm at 0.35 V ss_cold, 32 ps with 5 fF
XT0 k0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit off: bottom plates to vss (no floating node)
* bit 1: 2 unit(s), bottom plates on k1, switched to b
XC1_0 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC1_1 a k1 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XP1 k1 vss cparasitic c=1.03f  ; bottom plates, 10% estimate
XS1 k1 te1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um: Ron 3142 ohm at 0.35 V ss_cold, 32 ps with 10 fF
XT1 k1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit off: bottom plates to vss (no floating node)
* bit 2: 4 unit(s), bottom plates on k2, switched to b
XC2_0 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC2_1 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_2 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC2_3 a k2 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XP2 k2 vss cparasitic c=2.06f  ; bottom plates, 10% estimate
XS2 k2 te2 b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 um: Ron 1571 ohm at 0.35 V ss_cold, 32 ps with 21 fF
XT2 k2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit off: bottom plates to vss (no floating node)
* bit 3: 8 unit(s), bottom plates on k3, switched to b
XC3_0 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF, unit
XC3_1 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_2 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_3 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_4 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_5 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_6 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XC3_7 a k3 cap_cmim w=1.8u l=1.8u  ; 5.1 fF
XP3 k3 vss cparasitic c=4.12f  ; bottom plates, 10% estimate
XS3 k3 te3 b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 4 um: Ron 786 ohm at 0.35 V ss_cold, 32 ps with 41 fF
XT3 k3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit off: bottom plates to vss (no floating node)
* bit 4: 16 unit(s), bottom plates on k4, switched to b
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
XP4 k4 vss cparasitic c=8.24f  ; bottom plates, 10% estimate
XS4 k4 te4 b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; 8 um: Ron 393 ohm at 0.35 V ss_cold, 32 ps with 82 fF
XT4 k4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bit off: bottom plates to vss (no floating node)
.ends trim

