.subckt int1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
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
XOTA sn sp x1p x1n x1p x1n vcm ib p1 p1b p2 p2b rstx vdd vss ota1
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
.ends int1
