.subckt int2 x1p x1n x2p x2n vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db rst mode_bp vdd vss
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
XOTA tn tp x2p x2n x2p x2n vcm ib p1 p1b p2 p2b rstx vdd vss ota2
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
.ends int2
