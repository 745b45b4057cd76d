.subckt ota1 inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
* LEYRA ota1: fully differential two-stage Miller OTA with switched-capacitor CMFB, for integrator 1.
* Topology. PMOS input pair at vcmi (0.3 V: the pair's source sits at 0.88 V at ss_cold and leaves the tail
* 0.26 V), folded into NMOS cascodes (the NMOS devices only reach gm/gds 15-25 at these low drain voltages,
* so the cascodes carry the gain), PMOS-cascoded top sources, NMOS common-source second stage with a PMOS
* source load, Miller cap with an rppd zero resistor. Bias: ib sinks about 20 uA (the bias cell's mirror);
* the diode XPB sets vbp, and with ib = 0 every PMOS source and then every NMOS bias diode is off.
* CMFB: switched-capacitor, sensing senp/senn, comparing with vcm, refreshed to vref = nr (a replica of the
* CMFB transconductor's bias); the control acts on part of the top current through an NMOS-to-PMOS inversion
* (a direct SC sense on any stage-1 source has the wrong sign through the inverting second stage).
* Ports beyond the LEYRA block list: senp/senn, the CMFB's sense inputs, tied to outp/outn in the
* integrator; they let the stability bench break the common-mode loop at the outputs. rst (active high,
* driven by the integrator's reset) shorts the stage-1 outputs so that a reset leaves no differential state
* on the Miller caps (with inputs and outputs shorted only, x2 kept 24 % of x1 in reset at tt, coef bench).
* p1/p2 and complements: the CMFB's switches. Sizes from the char tables (gm/ID, current density at the
* corner, L for gain); junction areas by the kit's formulas for the finger count; wire loads estimated.
* Sized for integrator 1: phase 2 (beta 0.22, 0.6 pF) sets the speed, phase 1 (beta 0.5 with Cx, Cc of
* integrator 2 as load, about 1.2 pF) the phase margin. Supply current 1.74 mA at tt (stab bench op).
* Open-loop DC gain (scratch bench, 0.5 pF load): 67.4 dB tt, 69.9 ss_cold, 65.0 ss_hot, 62.1 ff_hot; below the
* 70 dB design target: the NMOS sinks and cascodes work at 0.2-0.3 V of drain voltage.
* bias: ib sinks 20 uA; the diode sets vbp = ib; ib = 0 turns every PMOS source off
XPB ib ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; diode: 20 uA at 3.1 uA/um, L 0.3 (gm/ID 11 tt, 12 ss_cold); every PMOS source is a ratio of it
XCDB vdd ib cap_cmim w=36.46u l=36.46u  ; 1999.8 fF, decouples vbp: the output sources' Cgd carry the output CM onto it (a 27 MHz pole, 15 deg of CM margin, without)
XBPN nb ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vbn diode
XBNB nb nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; vbn diode at the sinks' 6.75 uA/um, L 0.8 (gm/ID 10)
XBPC nc ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vcn replica
XBNC nc nc xr vss sg13_lv_nmos w=3.333u l=0.3u ng=1 as=1.133p ad=1.133p ps=7.347u pd=7.347u  ; vcn: the NMOS cascode's density (6 uA/um, L 0.3), its source lifted by XBRC
XBRC xr vss vss rppd w=0.5u l=21.5u  ; about 11 kohm: 0.22 V at 20 uA sets the sinks' drain (their VDSAT 0.185 V)
XBNP pc nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; 20 uA out of the vcp replica
XBPP pc pc yr vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; vcp: the PMOS cascode's density (6.25 uA/um, L 0.2), its source lowered by XBRP
XBRP vdd yr vss rppd w=0.5u l=24.4u  ; about 12.5 kohm: 0.25 V at 20 uA, the top sources' drain headroom
* input stage: PMOS pair at vcmi, folded into NMOS cascodes
XPT tail ib vdd vdd sg13_lv_pmos w=191.5u l=0.3u ng=24 as=38.77p ad=36.38p ps=217.1u pd=200.6u  ; tail 560 uA, 28 x the diode (W / 0.936 for its lower VSD); 0.26 V of VSD left at ss_cold
XP1a fa inp tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA at 3.1 uA/um: gm/ID 13 tt, 11.6 ss_hot; L 0.2 keeps Cgs (beta) small; body on the source for headroom
XP1b fb inn tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA at 3.1 uA/um: gm/ID 13 tt, 11.6 ss_hot; L 0.2 keeps Cgs (beta) small; body on the source for headroom
XNSa fa nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.01u pd=62.38u  ; sink 380 uA = pair + folded branch, 6.75 uA/um, L 0.8 (gm/ID 10, VDSAT 0.185 V at 0.22 V of VDS)
XNCa o1a nc fa vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4p ad=3.167p ps=25.1u pd=18.95u  ; NMOS cascode, about 92 uA, 6 uA/um (gm/ID 14, VDSAT 0.15 V): 0.3 V is left to it; L 0.3 keeps the folding pole over 1 GHz
XPCa o1a pc ta vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode, 6.25 uA/um, L 0.2 (gm/ID 10)
XPFa ta ib vdd vdd sg13_lv_pmos w=20.54u l=0.3u ng=4 as=5.443p ad=3.903p ps=32.93u pd=22.06u  ; top source, fixed 55 uA (60 % of what sinks minus pair leave), W / 0.86 for its 0.25 V VSD
XPKa ta cm vdd vdd sg13_lv_pmos w=3.333u l=0.13u ng=1 as=1.133p ad=1.133p ps=7.347u pd=7.347u  ; top source, CMFB-controlled, 34 uA at vctl = vref; L 0.13: little gate area keeps the cm node fast
XNSb fb nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.01u pd=62.38u  ; sink 380 uA = pair + folded branch, 6.75 uA/um, L 0.8 (gm/ID 10, VDSAT 0.185 V at 0.22 V of VDS)
XNCb o1b nc fb vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4p ad=3.167p ps=25.1u pd=18.95u  ; NMOS cascode, about 92 uA, 6 uA/um (gm/ID 14, VDSAT 0.15 V): 0.3 V is left to it; L 0.3 keeps the folding pole over 1 GHz
XPCb o1b pc tb vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode, 6.25 uA/um, L 0.2 (gm/ID 10)
XPFb tb ib vdd vdd sg13_lv_pmos w=20.54u l=0.3u ng=4 as=5.443p ad=3.903p ps=32.93u pd=22.06u  ; top source, fixed 55 uA (60 % of what sinks minus pair leave), W / 0.86 for its 0.25 V VSD
XPKb tb cm vdd vdd sg13_lv_pmos w=3.333u l=0.13u ng=1 as=1.133p ad=1.133p ps=7.347u pd=7.347u  ; top source, CMFB-controlled, 34 uA at vctl = vref; L 0.13: little gate area keeps the cm node fast
* output stage: NMOS common source, PMOS source load, Miller C with zero-setting rppd
XN2a outp o1a vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA at 11.1 uA/um (gm/ID 13 tt): gm2 for the phase-1 load; L 0.13 for its VT, so stage 1 sits at 0.52-0.6 V
XP3a outp ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode; 0.19 V VSD at 0.95 V out, ss_cold
XRZa o1a za vss rppd w=1u l=0.9u  ; about 304 ohm, above 1/gm2: Miller zero far out (about 2.4 GHz); a larger Rz lowered the phase-2 closed-loop pole
XCMa za outp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller, 0.5 pF (noise budget, design review R10)
XCMap outp vss cparasitic c=49.98f  ; bottom plate, 10% estimate
XN2b outn o1b vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA at 11.1 uA/um (gm/ID 13 tt): gm2 for the phase-1 load; L 0.13 for its VT, so stage 1 sits at 0.52-0.6 V
XP3b outn ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode; 0.19 V VSD at 0.95 V out, ss_cold
XRZb o1b zb vss rppd w=1u l=0.9u  ; about 304 ohm, above 1/gm2: Miller zero far out (about 2.4 GHz); a larger Rz lowered the phase-2 closed-loop pole
XCMb zb outn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller, 0.5 pF (noise budget, design review R10)
XCMbp outn vss cparasitic c=49.98f  ; bottom plate, 10% estimate
* switched-capacitor CMFB: sense caps from senp/senn to vctl; each reference cap is charged to vcm - vref in one phase
* and put across sense - vctl in the other, one pair per phase so that the load is the same in both phases
XCSa vctl senp cap_cmim w=6.27u l=6.27u  ; 60.0 fF, sense: with the references 0.6 of the output CM reaches vctl
XCSap senp vss cparasitic c=6.00f  ; bottom plate, 10% estimate
XCSb vctl senn cap_cmim w=6.27u l=6.27u  ; 60.0 fF, sense
XCSbp senn vss cparasitic c=6.00f  ; bottom plate, 10% estimate
XBPR nr ib vdd vdd sg13_lv_pmos w=5.44u l=0.3u ng=1 as=1.85p ad=1.85p ps=11.56u pd=11.56u  ; 17 uA into the CMFB reference diode
XBNR nr nr vss vss sg13_lv_nmos w=5.862u l=1.2u ng=1 as=1.993p ad=1.993p ps=12.4u pd=12.4u  ; CMFB reference vref = nr, 2.9 uA/um, L 1.2 (gm/ID 12): XNCM carries the same at vctl = vref
XNCM cm vctl vss vss sg13_lv_nmos w=5.862u l=1.2u ng=1 as=1.993p ad=1.993p ps=12.4u pd=12.4u  ; CMFB transconductor, 17 uA at vctl = vref; L 1.2 against CLM (its drain sits 0.2 V above the reference)
XPCM cm cm vdd vdd sg13_lv_pmos w=1.667u l=0.13u ng=1 as=0.5667p ad=0.5667p ps=4.013u pd=4.013u  ; diode, L 0.13: inverts the sense, so a high output CM raises the top current and lowers the output
XCR1a r1ay r1ax cap_cmim w=5.72u l=5.72u  ; 50.0 fF, reference, refreshed in p1: 30 % of a CM error per phase
XCR1ap r1ax vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XS1a1n r1ax p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 52 kohm at 0.6 V ss_cold: 2.6 ns with 50 fF
XS1a1p r1ax p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1a2n r1ay p1 nr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1a2p r1ay p1b nr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1a3n r1ax p2 senp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1a3p r1ax p2b senp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1a4n r1ay p2 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1a4p r1ay p2b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR2a r2ay r2ax cap_cmim w=5.72u l=5.72u  ; 50.0 fF, reference, refreshed in p2: 30 % of a CM error per phase
XCR2ap r2ax vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XS2a1n r2ax p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2a1p r2ax p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2a2n r2ay p2 nr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2a2p r2ay p2b nr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2a3n r2ax p1 senp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2a3p r2ax p1b senp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2a4n r2ay p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2a4p r2ay p1b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR1b r1by r1bx cap_cmim w=5.72u l=5.72u  ; 50.0 fF, reference, refreshed in p1: 30 % of a CM error per phase
XCR1bp r1bx vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XS1b1n r1bx p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1b1p r1bx p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1b2n r1by p1 nr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1b2p r1by p1b nr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1b3n r1bx p2 senn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1b3p r1bx p2b senn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1b4n r1by p2 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1b4p r1by p2b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR2b r2by r2bx cap_cmim w=5.72u l=5.72u  ; 50.0 fF, reference, refreshed in p2: 30 % of a CM error per phase
XCR2bp r2bx vss cparasitic c=5.00f  ; bottom plate, 10% estimate
XS2b1n r2bx p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2b1p r2bx p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2b2n r2by p2 nr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2b2p r2by p2b nr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2b3n r2bx p1 senn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2b3p r2bx p1b senn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2b4n r2by p1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2b4p r2by p1b vctl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset: the stage-1 outputs shorted while rst is high, so the Miller caps keep no differential state
XRIn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; rst meets an inverter first
XRIp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSn o1a rst o1b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 4 units: 6.5 kohm at ss_cold, about 10 ns with 1.5 pF of Miller cap; 12 fF on o1
XRSp o1a rstb o1b vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* wire loads (estimates)
XWtail tail vss cparasitic c=5f
XWfa fa vss cparasitic c=4f
XWfb fb vss cparasitic c=4f
XWo1a o1a vss cparasitic c=4f
XWo1b o1b vss cparasitic c=4f
XWoutp outp vss cparasitic c=8f
XWoutn outn vss cparasitic c=8f
XWvctl vctl vss cparasitic c=2f
XWcm cm vss cparasitic c=3f
.ends ota1

