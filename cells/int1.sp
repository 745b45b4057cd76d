.subckt int1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
* CONTROLS
XIR1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit inverter
XIR1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2n rstx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; rstx: OTA 1's reset
XIR2p rstx rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIM1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bpb: Cg0 to vss in lowpass
XIM1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIM2n bp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bp: Cg0 mode switches
XIM2p bp bpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCna ein p1db vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ein = p1d and not cal, 4 x
XNCnb ein cal vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCpa xnc_m cal vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNCpb ein p1db xnc_m vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XEIn einb ein vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; einb: 88 um of gate
XEIp einb ein vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* TRIM CODE
XIT0n tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIT0p tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT1n tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIT1p tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT2n tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIT2p tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3n tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIT3p tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIT4p tb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OTA 1
XOTA sn sp x1p x1n x1p x1n vcm ib p1 p1b p2 p2b rstx vdd vss ota1
* INTEGRATING CAPS
XCIp sp x1p cap_cmim w=4.66u l=4.66u m=15  ; 499.9 fF, Ci1, 15 units
XCIn sn x1n cap_cmim w=4.66u l=4.66u m=15  ; 499.9 fF, Ci1
* INNER NODES
XJAp jp p1 vcmi vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 114 ohm at ss_cold, 0.18 ns
XJBp jp p2 sp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; to the summing node
XJAn jn p1 vcmi vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XJBn jn p2 sn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* INPUT BRANCH
XCSp jp osp cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cs1
XSIpn osp ein inp vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 4 x the first cut, for HD3
XSIpp osp einb inp vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSVp osp einb vcm vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 1333 ohm at ss_cold, 0.27 ns
XCSn jn osn cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cs1
XSInn osn ein inn vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XSInp osn einb inn vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSVn osn einb vcm vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* DAC BRANCH
XCDp jp dacp cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cdac
XCDn jn dacn cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cdac
* G BRANCH
XGSpn ogp p1d x2p vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 0.7 to 0.8 kohm at ss_cold
XGSpp ogp p1db x2p vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XGSnn ogn p1d x2n vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XGSnp ogn p1db x2n vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XGHn ogp p2d ogn vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; phase-2 short
XGHp ogp p2db ogn vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 0.4 to 0.8 kohm at ss_cold
XCGp kn ogp cap_cmim w=4.66u l=4.66u m=32  ; 1066.4 fF, Cg0, 32 units
XCGn kp ogn cap_cmim w=4.66u l=4.66u m=32  ; 1066.4 fF, Cg0
XTRp ogp kp tb4 tb3 tb2 tb1 tb0 vdd vss trim
XTRn ogn kn tb4 tb3 tb2 tb1 tb0 vdd vss trim
XMp kp bp jp vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u  ; mode switch, 95 ohm
XMn kn bp jn vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XKp kp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; lowpass: plates to vss
XKn kn bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLp jn ogp cap_cmim w=2.26u l=2.26u  ; 8.0 fF, CL
XCLn jp ogn cap_cmim w=2.26u l=2.26u  ; 8.0 fF, CL
* CX, PHASE-1 FEEDBACK LIMITER
XCX xb sp cap_cmim w=12.86u l=12.86u  ; 250.1 fF, Cx
XCXd sn sn cap_cmim w=12.86u l=12.86u  ; dummy of Cx on sn
XSX xb p1 sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; phase 1 only
.ends int1
