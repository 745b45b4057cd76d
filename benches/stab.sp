LEYRA stab: differential and common-mode loop phase margins of both integrators, each phase held
* What it does. Integrators 1 and 2 as in the loop (int2 loads int1 in phase 1, int1's Cg loads int2,
* 0.1 pF / 0.2 pF cap_cmim stand-ins for the summer), every switch held in the state of phase 1, then of
* phase 2, by static gate levels. Each OTA's loop is broken at its output pins (Tian's method: a series
* voltage probe and a shunt current probe, two AC runs; differential and common-mode injections). The
* break sits between the OTA and all that it drives, CMFB sense inputs included, so the common-mode run
* measures the switched-capacitor CMFB loop. int1_open / int2_open below are the int1 and int2 netlists
* of this revision with only the OTA outputs brought out to the probe pins (ap an): regenerate them with
* any change of cells/int1.sp or cells/int2.sp.
* DC operating point: the summing nodes and the CMFB control node float in DC (in the converter the
* switched caps restore them every clock, like about 25 kohm). Each summing node has 1 Mohm to vcmi
* and 1 Gohm from its output, so each OTA has a DC differential loop gain of about 2 (the op is then
* well posed); each CMFB control node has 1 Mohm to the
* SC CMFB's own DC law, vctl = vref + (output CM - vcm), a bench-side helper; both are negligible above
* a few MHz (the crossovers are 20 to 600 MHz). The outer plates that phase 2 shorts in pairs float too:
* 10 Mohm to vcm each.
* Figures: pm_int1_deg, pm_int2_deg (differential), pm_cm1_deg, pm_cm2_deg (common mode), each the worse
* of the two phases; the crossover frequencies too. No figure unless both OTAs draw over 1 mA, both
* output CMs sit within 0.15 V of 0.6 V, and every loop has a gain over 10 dB at 1 MHz and a crossover.
.subckt int1_open ap an inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
* LEYRA int1: integrator 1, delaying: x1[n+1] = x1[n] + a (u - v) - g x2[n], signs as in the LEYRA block
* conventions (dacp high lowers x1, x2 positive lowers x1). OTA 1 (ota1); Ci1 0.5 pF; Cs1 0.2 pF (a = 0.4),
* bottom-plate sampled: OTA side on p1/p2, signal side on p1d/p2d; in phase 2 the outer plates of Cs1 (and of
* Cg) are shorted to each other, which moves the differential charge and rejects the common mode. Cdac 0.2 pF,
* outer plates the ports dacp/dacn. g branch: Cg0 + trim (g 1.84 to 2.16) samples x2 in phase 1 and charges
* the opposite summing node in phase 2 (bandpass only); lowpass g branch of 8 fF a side (g about 0.016).
* Cx 0.5 pF a side sits on the summing node in phase 1 only and at vcmi in phase 2: it lowers the phase-1
* feedback factor (0.8 to 0.5), where integrator 2's Cc loads OTA 1, for phase margin without slowing phase 2;
* it adds to the per-clock leak (measured 1.4e-3 with 0.3 pF) and about 3 % of the thermal noise budget.
* cal: input switches open, Cs1 outer plates to vcm. rst: summing nodes to vcmi, outputs shorted and the OTA's
* stage-1 outputs shorted, so Ci keeps its common-mode charge only; no branch charges the summing nodes in
* reset (with Cg still transferring, x1 kept 30 mV against x2 = 0.2 V in reset at ss_cold, coef bench). The summing nodes sit at vcmi (0.3 V):
* OTA-side switches are NMOS (Ron 3.1 kohm um at 0.35 V, ss_cold); signal-side switches near 0.6 V are
* transmission gates sized from the 0.6 V column (26 kohm for 1 um + 2 um at ss_cold). Every control meets an
* inverter; inner plates never float (phase-gated switches to vcmi). Parasitics: 10 % of each cmim on its
* bottom plate (cparasitic), wire loads estimated. Top plates face the summing node.
* controls: each meets an inverter first
XIC1n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit inverter (0.5 / 1 um)
XIC1p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIC2n calx calb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIC2p calx calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIR1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIR1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2n rstx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2p rstx rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIM1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIM1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIM2n bpx bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIM2p bpx bpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gated phases: input sampling p1d and not cal; every transfer to the summing nodes p2 and not rst (a reset
* takes no charge, so the OTA does not fight its shorts); g branch bandpass only, lowpass g branch lowpass only;
* an inner plate not on the summing node is on vcmi, never floating
XGIna ein p1db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ein = p1d and not cal
XGInb ein calx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGIpa xgi_m p1db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGIpb ein calx xgi_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGI2n einb ein vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; einb for the input gates' PMOS (40 um)
XGI2p einb ein vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG2na e2r p2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; e2r = p2 and not rst (Cs1, Cdac)
XG2nb e2r rstx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2pa xg2_m p2b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG2pb e2r rstx xg2_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG1na e1r p1b xg1_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; e1r = p1 or rst (Cs1, Cdac to vcmi)
XG1nb xg1_m rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1pa e1r p1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1pb e1r rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGUna ug bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ug = mode_bp and not rst
XGUnb ug rstx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGUpa xgu_m bpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGUpb ug rstx xgu_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGU2n ugb ug vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGU2p ugb ug vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGGna eg2 p2b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; eg2 = p2 and mode_bp and not rst; drives 32 um of switch gate
XGGnb eg2 ugb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGGpa xgg_m p2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGGpb eg2 ugb xgg_m vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGH1na eg1 p1b xgh1_m vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; eg1 = p1 or lowpass or rst
XGH1nb xgh1_m ug vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGH1pa eg1 p1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGH1pb eg1 ug vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGVna ul bpx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ul = lowpass and not rst
XGVnb ul rstx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGVpa xgv_m bpx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGVpb ul rstx xgv_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGV2n ulb ul vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGV2p ulb ul vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGLna el2 p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; el2 = p2 and lowpass and not rst
XGLnb el2 ulb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGLpa xgl_m p2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGLpb el2 ulb xgl_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGL1na el1 p1b xgl1_m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; el1 = p1 or bandpass or rst
XGL1nb xgl1_m ul vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGL1pa el1 p1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGL1pb el1 ul vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OTA 1: sp (x1p's summing node) drives the inverting input
XOTA sn sp ap an x1p x1n vcm ib p1 p1b p2 p2b rstx vdd vss ota1
* integrating caps, top plate on the summing node
XCIp sp x1p cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Ci1
XCIpp x1p vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCIn sn x1n cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Ci1
XCInp x1n vss cparasitic c=49.98f  ; bottom plate, 10% estimate
* input branch Cs1, bottom-plate sampled; cal opens the input and ties the outer plates to vcm
XCSp isp osp cap_cmim w=11.49u l=11.49u  ; 199.9 fF, Cs1
XCSpp osp vss cparasitic c=19.99f  ; bottom plate, 10% estimate
XSIpn osp ein inp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; input, 10 units: 2604 ohm at 0.6 V ss_cold
XSIpp osp einb inp vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
XSCpn osp calx vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cal: outer plate to vcm
XSCpp osp calb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSAp isp e1r vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi, 786 ohm ss_cold
XSBp isp e2r sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to the summing node
XCSn isn osn cap_cmim w=11.49u l=11.49u  ; 199.9 fF, Cs1
XCSnp osn vss cparasitic c=19.99f  ; bottom plate, 10% estimate
XSInn osn ein inn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; input, 10 units: 2604 ohm at 0.6 V ss_cold
XSInp osn einb inn vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
XSCnn osn calx vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cal: outer plate to vcm
XSCnp osn calb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSAn isn e1r vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi, 786 ohm ss_cold
XSBn isn e2r sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to the summing node
XSSn osp p2d osn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; phase 2: outer plates shorted (differential charge out, input CM rejected), 2604 ohm ss_cold
XSSp osp p2db osn vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.8p ad=3.8p ps=29.55u pd=22.28u
* DAC branch: outer plates are the ports (vcm in phase 1, a reference in phase 2)
XCDp idp dacp cap_cmim w=11.49u l=11.49u  ; 199.9 fF, Cdac
XCDpp dacp vss cparasitic c=19.99f  ; bottom plate, 10% estimate
XDAp idp e1r vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi
XDBp idp e2r sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to the summing node
XCDn idn dacn cap_cmim w=11.49u l=11.49u  ; 199.9 fF, Cdac
XCDnp dacn vss cparasitic c=19.99f  ; bottom plate, 10% estimate
XDAn idn e1r vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi
XDBn idn e2r sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to the summing node
* g branch: Cg0 + trim samples x2 in phase 1 and charges the opposite summing node in phase 2 (bandpass only)
XCGp igp ogp cap_cmim w=24.7u l=24.7u  ; 919.1 fF, Cg0
XCGpp ogp vss cparasitic c=91.91f  ; bottom plate, 10% estimate
XTRp ogp igp t4 t3 t2 t1 t0 vdd vss trim
XGSpn ogp p1d x2p vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  ; samples x2, 651 ohm at 0.6 V ss_cold
XGSpp ogp p1db x2p vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XGAp igp eg1 vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; OTA side to vcmi (phase 1, reset, and always in lowpass)
XGBp igp eg2 sn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; OTA side to the summing node, 196 ohm ss_cold
XCGn ign ogn cap_cmim w=24.7u l=24.7u  ; 919.1 fF, Cg0
XCGnp ogn vss cparasitic c=91.91f  ; bottom plate, 10% estimate
XTRn ogn ign t4 t3 t2 t1 t0 vdd vss trim
XGSnn ogn p1d x2n vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  ; samples x2, 651 ohm at 0.6 V ss_cold
XGSnp ogn p1db x2n vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XGAn ign eg1 vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; OTA side to vcmi (phase 1, reset, and always in lowpass)
XGBn ign eg2 sp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; OTA side to the summing node, 196 ohm ss_cold
XGHn ogp p2d ogn vss sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u  ; phase 2: outer plates shorted, 868 ohm ss_cold
XGHp ogp p2db ogn vdd sg13_lv_pmos w=60u l=0.13u ng=16 as=12.53p ad=11.4p ps=74.18u pd=66.08u
* lowpass g branch (mode_bp = 0)
XCLp ilp olp cap_cmim w=2.26u l=2.26u  ; 8.0 fF, lowpass g
XCLpp olp vss cparasitic c=0.80f  ; bottom plate, 10% estimate
XLSpn olp p1d x2p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one unit: 26 kohm x 8 fF = 0.2 ns at ss_cold
XLSpp olp p1db x2p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLAp ilp el1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; to vcmi in phase 1, in bandpass and in reset
XLBp ilp el2 sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; to the summing node in phase 2, lowpass only
XCLn iln oln cap_cmim w=2.26u l=2.26u  ; 8.0 fF, lowpass g
XCLnp oln vss cparasitic c=0.80f  ; bottom plate, 10% estimate
XLSnn oln p1d x2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one unit: 26 kohm x 8 fF = 0.2 ns at ss_cold
XLSnp oln p1db x2n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLAn iln el1 vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; to vcmi in phase 1, in bandpass and in reset
XLBn iln el2 sp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; to the summing node in phase 2, lowpass only
XLHn olp p2d oln vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; phase 2: outer plates shorted
XLHp olp p2db oln vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* phase-1 beta limiter: Cx on the summing node in phase 1, held at vcmi in phase 2
XCXp ixp vss cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cx, bottom plate on vss
XXAp ixp p1 sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; to the summing node in phase 1
XXBp ixp p2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; to vcmi in phase 2
XCXn ixn vss cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cx, bottom plate on vss
XXAn ixn p1 sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; to the summing node in phase 1
XXBn ixn p2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; to vcmi in phase 2
* reset: summing nodes to vcmi and outputs together, Ci keeps its common-mode charge only
XRSp sp rstx vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; reset: summing nodes to vcmi (together, and their common mode held)
XRSn sn rstx vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XROn x1p rstx x1n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; reset: outputs together, 1.6 kohm at ss_cold (a reset lasts whole clocks)
XROp x1p rstb x1n vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* wire loads (estimates)
XWsp sp vss cparasitic c=5f
XWsn sn vss cparasitic c=5f
XWx1p x1p vss cparasitic c=15f
XWx1n x1n vss cparasitic c=15f
XWosp osp vss cparasitic c=3f
XWosn osn vss cparasitic c=3f
XWogp ogp vss cparasitic c=8f
XWogn ogn vss cparasitic c=8f
XWigp igp vss cparasitic c=5f
XWign ign vss cparasitic c=5f
.ends int1_open

.subckt int2_open ap an x1p x1n x2p x2n vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db rst mode_bp vdd vss
* LEYRA int2: integrator 2, non-delaying: x2[n] = x2[n-1] + c x1[n] (a positive x1 raises x2). OTA 2 (ota2);
* Ci2 1 pF; Cc 1 pF a side in two halves (c = 1); lowpass (mode_bp = 0) keeps half a (c = 0.5, design review R5).
* Phase 1: Cc's outer plate takes x1 (p1d), its inner plate the opposite summing node (p1); phase 2: outer
* plate to vcm, inner to vcmi (reset of Cc, which also restores the summing nodes' common mode; with the outer
* plates only shorted, nothing set that common mode and int2 latched with its outputs at vdd at ss_cold).
* rst: summing nodes to vcmi, outputs and the OTA's stage-1 outputs shorted, and Cc kept off the summing nodes
* (with x1 still coupled in, x2 kept 5 % (ss_hot) to 13 % (ss_cold) of x1 in reset; with Cc off and the summing
* nodes only shorted together, their common mode drifted in reset and OTA 2 came out of it dead: coef bench).
* Switch and parasitic rules as in int1.
* controls: each meets an inverter first
XIR1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIR1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2n rstx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2p rstx rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIM1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIM1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIM2n bpx bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIM2p bpx bpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gated phases: rst keeps Cc off the summing nodes (a reset ignores x1), lowpass keeps half b off
XGAna ea1 p1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ea1 = p1 and not rst; opens 16 um of switch within 0.1 ns
XGAnb ea1 rstx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGApa xga_m p1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGApb ea1 rstx xga_m vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGCna ea2 p2b xgc_m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ea2 = p2 or rst
XGCnb xgc_m rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGCpa ea2 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGCpb ea2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGTna tb1 bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; tb1 = mode_bp and not rst
XGTnb tb1 rstx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGTpa xgt_m bpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGTpb tb1 rstx xgt_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGT2n tb1b tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGT2p tb1b tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBna eb1 p1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; eb1 = p1 and mode_bp and not rst
XGBnb eb1 tb1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGBpa xgb_m p1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGBpb eb1 tb1b xgb_m vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGRna eb2 p2b xgr_m vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; eb2 = p2 or not mode_bp or rst
XGRnb xgr_m tb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGRpa eb2 p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGRpb eb2 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OTA 2: tp (x2p's summing node) drives the inverting input
XOTA tn tp ap an x2p x2n vcm ib p1 p1b p2 p2b rstx vdd vss ota2
XCIp tp x2p cap_cmim w=25.77u l=25.77u  ; 1000.3 fF, Ci2
XCIpp x2p vss cparasitic c=100.03f  ; bottom plate, 10% estimate
XCIn tn x2n cap_cmim w=25.77u l=25.77u  ; 1000.3 fF, Ci2
XCInp x2n vss cparasitic c=100.03f  ; bottom plate, 10% estimate
* Cc, non-delaying: phase 1 connects x1 to the opposite summing node; phase 2 resets it
XCAp iap ocp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half a
XCApp ocp vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCBp ibp ocp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half b (off in lowpass)
XCBpp ocp vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCSpn ocp p1d x1p vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  ; takes x1, 651 ohm at 0.6 V ss_cold
XCSpp ocp p1db x1p vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XAAp iap ea1 tn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; OTA side to the summing node, 220 ohm at 0.35 V tt
XABp iap ea2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi (phase 2, and in reset)
XBAp ibp eb1 tn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; OTA side to the summing node, bandpass only
XBBp ibp eb2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi: phase 2, reset, or always in lowpass
XCAn ian ocn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half a
XCAnp ocn vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCBn ibn ocn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half b (off in lowpass)
XCBnp ocn vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCSnn ocn p1d x1n vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  ; takes x1, 651 ohm at 0.6 V ss_cold
XCSnp ocn p1db x1n vdd sg13_lv_pmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
XAAn ian ea1 tp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; OTA side to the summing node, 220 ohm at 0.35 V tt
XABn ian ea2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi (phase 2, and in reset)
XBAn ibn eb1 tp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; OTA side to the summing node, bandpass only
XBBn ibn eb2 vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; OTA side to vcmi: phase 2, reset, or always in lowpass
XCRpn ocp p2d vcm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; phase 2: outer plate to vcm (reset; restores the summing nodes' common mode), 1085 ohm ss_cold: 1.1 ns with Cc (8 units left 2.7 % of x1 on Cc at ss_cold)
XCRpp ocp p2db vcm vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XCRnn ocn p2d vcm vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  ; phase 2: outer plate to vcm (reset; restores the summing nodes' common mode), 1085 ohm ss_cold: 1.1 ns with Cc (8 units left 2.7 % of x1 on Cc at ss_cold)
XCRnp ocn p2db vcm vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
* reset
XRSp tp rstx vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; reset: summing nodes to vcmi: in reset Cc no longer restores their common mode
XRSn tn rstx vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XROn x2p rstx x2n vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; reset: outputs together, 1.6 kohm at ss_cold (a reset lasts whole clocks)
XROp x2p rstb x2n vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* wire loads (estimates)
XWtp tp vss cparasitic c=5f
XWtn tn vss cparasitic c=5f
XWx2p x2p vss cparasitic c=15f
XWx2n x2n vss cparasitic c=15f
XWocp ocp vss cparasitic c=8f
XWocn ocn vss cparasitic c=8f
.ends int2_open

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.3
iib1 ib1 0 20u
iib2 ib2 0 20u
vinp inp 0 0.6
vinn inn 0 0.6
vdacp dacp 0 0.6
vdacn dacn 0 0.6
vlo lo 0 0
vhi hi 0 {vdd}
* phase levels: ph = 1 holds phase 1, ph = 0 phase 2 (set in the control section)
.param ph=1
vp1 p1 0 {vdd*ph}
vp1b p1b 0 {vdd*(1-ph)}
vp1d p1d 0 {vdd*ph}
vp1db p1db 0 {vdd*(1-ph)}
vp2 p2 0 {vdd*(1-ph)}
vp2b p2b 0 {vdd*ph}
vp2d p2d 0 {vdd*(1-ph)}
vp2db p2db 0 {vdd*ph}
xi1 a1p a1n inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd1 0 int1_open
xi2 a2p a2n x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd2 0 int2_open
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
* Tian probes at the OTA outputs: a = OTA side, x = network side
vpr1p a1p x1p dc 0 ac 0
vpr1n a1n x1n dc 0 ac 0
ipr1p 0 a1p dc 0 ac 0
ipr1n 0 a1n dc 0 ac 0
vpr2p a2p x2p dc 0 ac 0
vpr2n a2n x2n dc 0 ac 0
ipr2p 0 a2p dc 0 ac 0
ipr2n 0 a2n dc 0 ac 0
* DC helpers (see above)
rd1p xi1.sp vcmi 1e6
rd1n xi1.sn vcmi 1e6
rd2p xi2.tp vcmi 1e6
rd2n xi2.tn vcmi 1e6
rf1p x1p xi1.sp 1e9
rf1n x1n xi1.sn 1e9
rf2p x2p xi2.tp 1e9
rf2n x2n xi2.tn 1e9
eh1 vh1 0 value={v(xi1.xota.nr) + (v(x1p) + v(x1n))/2 - v(vcm)}
eh2 vh2 0 value={v(xi2.xota.nr) + (v(x2p) + v(x2n))/2 - v(vcm)}
rh1 xi1.xota.vctl vh1 1e6
rh2 xi2.xota.vctl vh2 1e6
* the outer plates that phase 2 shorts in pairs float in DC: 10 Mohm to vcm each
ro1 xi1.osp vcm 1e7
ro2 xi1.osn vcm 1e7
ro3 xi1.ogp vcm 1e7
ro4 xi1.ogn vcm 1e7
ro5 xi1.olp vcm 1e7
ro6 xi1.oln vcm 1e7
* starting guess for the operating point (the high-gain loops have a second, railed solution)
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(a1p)=0.6 v(a1n)=0.6 v(a2p)=0.6 v(a2n)=0.6
.nodeset v(xi1.xota.o1a)=0.55 v(xi1.xota.o1b)=0.55 v(xi2.xota.o1a)=0.55 v(xi2.xota.o1b)=0.55
.nodeset v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3
.control
set num_threads=1
set alive = 1

* ---- phase 1 held (the sources' netlist levels) ----
op
let i1 = -i(vdd1)
let i2 = -i(vdd2)
let c1 = (v(x1p) + v(x1n))/2
let c2 = (v(x2p) + v(x2n))/2
echo "phase 1: supply int1 $&i1 A, int2 $&i2 A; output CM $&c1 V, $&c2 V"
if (i1 < 1m) | (i2 < 1m) | (abs(c1 - 0.6) > 0.15) | (abs(c2 - 0.6) > 0.15)
  set alive = 0
end
alter vpr1p ac = 1
alter vpr1n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a1p) - v(a1n))/2
let iv = (i(vpr1p) - i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a1p) - v(a1n))/2
let ii = (i(vpr1p) - i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm1_ph1 = "$&pmv"
  set fc_dm1_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 1, phase 1"
end
alter vpr1p ac = 1
alter vpr1n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a1p) + v(a1n))/2
let iv = (i(vpr1p) + i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a1p) + v(a1n))/2
let ii = (i(vpr1p) + i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm1_ph1 = "$&pmv"
  set fc_cm1_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 1, phase 1"
end
alter vpr2p ac = 1
alter vpr2n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a2p) - v(a2n))/2
let iv = (i(vpr2p) - i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a2p) - v(a2n))/2
let ii = (i(vpr2p) - i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm2_ph1 = "$&pmv"
  set fc_dm2_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 2, phase 1"
end
alter vpr2p ac = 1
alter vpr2n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a2p) + v(a2n))/2
let iv = (i(vpr2p) + i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a2p) + v(a2n))/2
let ii = (i(vpr2p) + i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm2_ph1 = "$&pmv"
  set fc_cm2_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 2, phase 1"
end

* ---- phase 2 held ----
alterparam ph=0
reset
op
let i1 = -i(vdd1)
let i2 = -i(vdd2)
let c1 = (v(x1p) + v(x1n))/2
let c2 = (v(x2p) + v(x2n))/2
echo "phase 2: supply int1 $&i1 A, int2 $&i2 A; output CM $&c1 V, $&c2 V"
if (i1 < 1m) | (i2 < 1m) | (abs(c1 - 0.6) > 0.15) | (abs(c2 - 0.6) > 0.15)
  set alive = 0
end
alter vpr1p ac = 1
alter vpr1n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a1p) - v(a1n))/2
let iv = (i(vpr1p) - i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a1p) - v(a1n))/2
let ii = (i(vpr1p) - i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm1_ph2 = "$&pmv"
  set fc_dm1_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 1, phase 2"
end
alter vpr1p ac = 1
alter vpr1n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a1p) + v(a1n))/2
let iv = (i(vpr1p) + i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a1p) + v(a1n))/2
let ii = (i(vpr1p) + i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm1_ph2 = "$&pmv"
  set fc_cm1_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 1, phase 2"
end
alter vpr2p ac = 1
alter vpr2n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a2p) - v(a2n))/2
let iv = (i(vpr2p) - i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a2p) - v(a2n))/2
let ii = (i(vpr2p) - i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm2_ph2 = "$&pmv"
  set fc_dm2_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 2, phase 2"
end
alter vpr2p ac = 1
alter vpr2n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a2p) + v(a2n))/2
let iv = (i(vpr2p) + i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a2p) + v(a2n))/2
let ii = (i(vpr2p) + i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm2_ph2 = "$&pmv"
  set fc_cm2_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 2, phase 2"
end

if $alive = 1
  let pm_int1_deg = min($pm_dm1_ph1, $pm_dm1_ph2)
  let pm_int2_deg = min($pm_dm2_ph1, $pm_dm2_ph2)
  let pm_cm1_deg = min($pm_cm1_ph1, $pm_cm1_ph2)
  let pm_cm2_deg = min($pm_cm2_ph1, $pm_cm2_ph2)
  let fc_int1_ph1_mhz = $fc_dm1_ph1/1e6
  let fc_int1_ph2_mhz = $fc_dm1_ph2/1e6
  let fc_int2_ph1_mhz = $fc_dm2_ph1/1e6
  let fc_int2_ph2_mhz = $fc_dm2_ph2/1e6
  echo "phase margins, phase 1 / phase 2: int1 dm $pm_dm1_ph1 / $pm_dm1_ph2, cm $pm_cm1_ph1 / $pm_cm1_ph2; int2 dm $pm_dm2_ph1 / $pm_dm2_ph2, cm $pm_cm2_ph1 / $pm_cm2_ph2"
  print pm_int1_deg pm_int2_deg pm_cm1_deg pm_cm2_deg
  print fc_int1_ph1_mhz fc_int1_ph2_mhz fc_int2_ph1_mhz fc_int2_ph2_mhz
else
  echo "stab: no figure (an OTA unbiased, an output CM off, or a loop without crossover)"
end
.endc
.end
