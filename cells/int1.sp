.subckt int1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
* LEYRA int1: integrator 1, delaying: x1[n+1] = x1[n] + a (u - v) - g x2[n], signs as in the LEYRA block
* conventions (dacp high lowers x1, x2 positive lowers x1). OTA 1 (ota1); Ci1 0.5 pF; Cs1 0.2 pF (a = 0.4);
* Cdac 0.2 pF, outer plates the ports dacp/dacn; g branch Cg0 + trim (g 1.84 to 2.16 over the code), CL.
* One inner node a side. The inner (top) plates of every branch that charges a summing node share one node
* (jp for sp, jn for sn), held at vcmi in phase 1 (p1) and put on the summing node in phase 2 (p2): Cs1, Cdac,
* CL and, through the mode switch, Cg0 with its trim. Bottom-plate sampling: the inner node opens on p1, the
* signal-side switches (p1d) 0.3 ns later.
* Cs1: outer plate on the input while p1d and not cal (ein), on vcm otherwise (phase 2, the gaps, all of cal):
* in cal the input series switches stay open and the plates sit at vcm (design review R13).
* g branch: the caps that charge sn sample x2p (ogp) and those that charge sp sample x2n (ogn), on p1d; in phase
* 2 ogp and ogn are shorted (only the differential charge moves). Cg0 reaches the inner node through the mode
* switch (bandpass); in lowpass its bottom plate goes to vss and only CL (8 fF, g about 0.016) transfers. The
* trim units hang on the other side's outer node and subtract while switched in (see trim): one control line a
* bit for both instances, and g still rises with the code. Cg0 = Ci1 (2 + 15 units) - CL (g 2.0 at code 16).
* Cx: 0.25 pF between the summing nodes in phase 1 only (one switch, its far plate free in phase 2): the phase-1
* differential feedback factor falls from 0.8 to 0.5, where integrator 2's Cc loads OTA 1 (design note 4). Its
* bottom plate sits on sp and a dummy of the same size puts the same bottom-plate parasitic on sn: the summing
* nodes then carry equal capacitance in both phases, and a drift of their common mode moves no differential charge.
* rst (rstx, OTA 1's port rst): OTA 1 shorts its inputs (the summing nodes), its stage-1 outputs and its outputs. The branches keep
* switching: their differential charge meets the short, their common-mode charge keeps restoring the summing
* nodes' common mode (design note 8), and x1p and x1n are shorted (design note 13).
* Switch types from the node voltage (sizing table, ss_cold, ohm um): the inner nodes and summing nodes sit at
* 0.3 V, NMOS L 0.13 (2.3 k); outer plates near 0.6 V, NMOS L 0.5 (16 k at 0.6 V; L 0.13: 239 k) with a PMOS
* L 0.13 where the node swings over 0.65 V (25 k at 0.65 V, 8.7 k at 0.75 V). Every control meets an inverter or
* a NOR of this cell first. No parasitic estimates: int1 is drawn, and its benches simulate the extraction.
* controls: each meets a gate of this cell first
XIR1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit inverter
XIR1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2n rstx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; rstx: OTA 1's reset (its input, stage-1 and output shorts)
XIR2p rstx rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIM1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bpb: Cg0's bottom plates to vss in lowpass
XIM1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIM2n bp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bp: Cg0's mode switches (static)
XIM2p bp bpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCna ein p1db vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ein = p1d and not cal: NOR of p1db and cal, 4 x: drives 48 um of L 0.5 input gate
XNCnb ein cal vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCpa xnc_m cal vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNCpb ein p1db xnc_m vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XEIn einb ein vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; einb: the input PMOS and the vcm switches (88 um)
XEIp einb ein vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* trim code: each bit meets one inverter; its complement drives both trim instances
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
* OTA 1: sp (x1p's summing node) drives the inverting input
XOTA sn sp x1p x1n x1p x1n vcm ib p1 p1b p2 p2b rstx vdd vss ota1
* integrating caps, top plate on the summing node
XCIp sp x1p cap_cmim w=4.66u l=4.66u m=15  ; 499.9 fF, Ci1: 15 units of 33.33 fF (layout: one unit for Ci1, Cs1, Cdac, Cg0)
XCIn sn x1n cap_cmim w=4.66u l=4.66u m=15  ; 499.9 fF, Ci1
* inner nodes: vcmi in phase 1, the summing node in phase 2
XJAp jp p1 vcmi vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; 114 ohm at 0.3 V ss_cold: 0.18 ns with the 1.6 pF a side
XJBp jp p2 sp vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; to the summing node
XJAn jn p1 vcmi vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XJBn jn p2 sn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* input branch Cs1, bottom-plate sampled
XCSp jp osp cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cs1
XSIpn osp ein inp vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; input: NMOS L 0.5 + PMOS; 4 x the first cut, whose 0.74 to 1.58 kohm over the -6 dBFS swing at ss_cold gave HD3 -52.9 dBc (branch check)
XSIpp osp einb inp vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSVp osp einb vcm vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; outer plate to vcm: 1333 ohm at 0.6 V ss_cold, 0.27 ns with Cs1
XCSn jn osn cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cs1
XSInn osn ein inn vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XSInp osn einb inn vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XSVn osn einb vcm vss sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* DAC branch: outer plates are the ports (vcm in phase 1, a reference in phase 2)
XCDp jp dacp cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cdac
XCDn jn dacn cap_cmim w=4.66u l=4.66u m=6  ; 200.0 fF, Cdac
* g branch: ogp samples x2p, ogn x2n (p1d); shorted in phase 2 (p2d)
XGSpn ogp p1d x2p vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; samples x2 (0.45-0.75 V): NMOS L 0.5 + PMOS, 0.7 to 0.8 kohm at ss_cold
XGSpp ogp p1db x2p vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XGSnn ogn p1d x2n vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XGSnp ogn p1db x2n vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XGHn ogp p2d ogn vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; phase 2: outer plates shorted. Their common mode is x2's plus the summing nodes' offset from vcmi
XGHp ogp p2db ogn vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; (0.55 to 0.8 V): a TG, 0.4 to 0.8 kohm at ss_cold (an NMOS alone left 3 kohm at 0.78 V)
XCGp kn ogp cap_cmim w=4.66u l=4.66u m=32  ; 1066.4 fF, Cg0 (x2p into sn): 32 units, 0.45 % under the 1071.2 fF sized
XCGn kp ogn cap_cmim w=4.66u l=4.66u m=32  ; 1066.4 fF, Cg0 (x2n into sp)
XTRp ogp kp tb4 tb3 tb2 tb1 tb0 vdd vss trim
XTRn ogn kn tb4 tb3 tb2 tb1 tb0 vdd vss trim
XMp kp bp jp vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u  ; mode switch, on in bandpass: 95 ohm at 0.3 V in series with the inner switch
XMn kn bp jn vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XKp kp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; lowpass: Cg0 and trim bottom plates to vss (no floating node)
XKn kn bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLp jn ogp cap_cmim w=2.26u l=2.26u  ; 8.0 fF, CL, lowpass g (and part of g in bandpass)
XCLn jp ogn cap_cmim w=2.26u l=2.26u  ; 8.0 fF, CL
* phase-1 feedback-factor limiter, differential
XCX xb sp cap_cmim w=12.86u l=12.86u  ; 250.1 fF, Cx: 0.5 pF a side to the differential signal; top plate on the switched node xb
XCXd sn sn cap_cmim w=12.86u l=12.86u  ; dummy of Cx, both plates on sn: its bottom plate gives sn the parasitic that Cx gives sp (with it on one side only, x1 drifted 1.3 mV in phase 1 as the summing nodes' CM rose 15 mV: settle2, ss_hot)
XSX xb p1 sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; phase 1 only; xb follows sp in phase 2, so Cx holds no charge of the transfer
.ends int1
