.subckt int2 x1p x1n x2p x2n vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db rst mode_bp vdd vss
* CONTROLS
XIR1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit inverter
XIR1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIR2n rstx rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; rstx: OTA 2's reset
XIR2p rstx rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIM1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bpb: half b to vss in lowpass
XIM1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIM2n bp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bp: half b mode switches
XIM2p bp bpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* OTA 2
XOTA tn tp x2p x2n x2p x2n vcm ib p1 p1b p2 p2b rstx vdd vss ota2
XCIp tp x2p cap_cmim w=25.77u l=25.77u  ; 1000.3 fF, Ci2
XCIpp x2p vss cparasitic c=100.03f  ; bottom plate, 10% estimate
XCIn tn x2n cap_cmim w=25.77u l=25.77u  ; 1000.3 fF, Ci2
XCInp x2n vss cparasitic c=100.03f  ; bottom plate, 10% estimate
* CC
XCAp jn ocp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half a
XCApp ocp vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCBp kn ocp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half b (off in lowpass)
XCBpp ocp vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCSpn ocp p1d x1p vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 0.7 to 0.8 kohm at ss_cold
XCSpp ocp p1db x1p vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XJAp jn p1 tn vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 142 ohm at ss_cold
XJBp jn p2 vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; to vcmi in phase 2
XMp kn bp jn vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; mode switch, on in bandpass
XKp kn bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; lowpass: plate to vss
XCRp ocp p2d vcm vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 1000 ohm at ss_cold
XCAn jp ocn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half a
XCAnp ocn vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCBn kp ocn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Cc, half b (off in lowpass)
XCBnp ocn vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XCSnn ocn p1d x1n vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCSnp ocn p1db x1n vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
XJAn jp p1 tp vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XJBn jp p2 vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMn kp bp jp vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XKn kp bpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRn ocn p2d vcm vss sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* WIRE LOADS, ESTIMATED
XWtp tp vss cparasitic c=5f
XWtn tn vss cparasitic c=5f
XWx2p x2p vss cparasitic c=15f
XWx2n x2n vss cparasitic c=15f
XWocp ocp vss cparasitic c=8f
XWocn ocn vss cparasitic c=8f
XWjp jp vss cparasitic c=5f
XWjn jn vss cparasitic c=5f
.ends int2
