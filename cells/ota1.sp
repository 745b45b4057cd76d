.subckt ota1 inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
* LEYRA ota1: fully differential two-stage Miller OTA with switched-capacitor CMFB, for integrator 1.
* Topology. PMOS input pair at vcmi (0.3 V: the pair's source sits at 0.88 V at ss_cold and leaves the tail
* 0.26 V), folded into NMOS cascodes (the NMOS devices only reach gm/gds 15-25 at these low drain voltages,
* so the cascodes carry the gain), PMOS-cascoded top sources, NMOS common-source second stage with a PMOS
* source load, Miller cap with an rppd zero resistor. Bias: ib sinks about 20 uA (the bias cell's mirror);
* the diode XPB sets vbp. In power-down the bias cell pulls ib to vdd, so every PMOS source and then every
* NMOS bias diode is off (with ib only left without current they leaked 7 to 9 uA at ff_hot: design notes).
* CMFB: switched-capacitor, sensing senp/senn, comparing with vcm. The control acts on two thirds of the top
* current through an NMOS-to-PMOS inversion (a direct SC sense on a stage-1 source has the wrong sign through
* the inverting second stage): XNCM into the mirror XPCM, cascoded by XPCC so that XPCM works at the top
* sources' 0.25 V of VSD and XPK copies it at every corner. Its reference is the vbn diode nb itself: the CMFB
* transconductor XNCM has the diode's size, so at vctl = nb it carries about the diode's current (22 uA, its
* drain 0.2 V higher; no separate reference branch). The controlled share sets the CMFB's transconductance
* (0.56 mS a side) and so both the output CM error over corners and the CM loop's speed. One reference
* pair, refreshed to vcm - nb in p2 and put across sense - vctl in p1: phase 2 (the 0.7 V transfer) then carries
* no CMFB load, phase 1 the reference pair. A dummy switch on vctl takes up the connect switch's channel charge.
* Ports beyond the LEYRA block list: senp/senn, the CMFB's sense inputs, tied to outp/outn in the
* integrator; they let the stability bench break the common-mode loop at the outputs. rst (active high,
* the integrator's buffered reset) shorts the inputs (the integrator's summing nodes), the stage-1 outputs
* and the outputs: the integrating caps and the Miller caps keep no differential charge, whatever the
* output stages' mismatch (design notes 7, 8 and 13).
* p1/p2 and complements: the CMFB's switches. Sizes from the char tables (gm/ID, current density at the
* corner, L for gain); junction areas by the kit's formulas for the finger count; no wire estimates (drawn).
* Switches near mid-rail are NMOS with L = 0.5 um (16 kohm um at 0.6 V, ss_cold, against 239 kohm um at
* L = 0.13 um: its lower threshold), plus a PMOS where the node swings above 0.65 V.
* Sized for integrator 1: phase 2 (beta 0.22, 0.6 pF) sets the speed, phase 1 (beta 0.5 with Cx, Cc of
* integrator 2 as load, about 1.2 pF) the phase margin. 38 MOSFETs.
* bias: ib sinks 20 uA; the diode sets vbp = ib; ib at vdd (power-down) turns every PMOS source off
XPB ib ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; diode: 20 uA at 3.1 uA/um, L 0.3 (gm/ID 11 tt, 12 ss_cold); every PMOS source is a ratio of it
XCDB vdd ib cap_cmim w=36.46u l=36.46u  ; 1999.8 fF, decouples vbp: the output sources' Cgd carry the output CM onto it (a 27 MHz pole, 15 deg of CM margin, without)
XBPN nb ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vbn diode
XBNB nb nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; vbn diode at the sinks' 6.75 uA/um, L 0.8 (gm/ID 10); also the CMFB's reference
XBPC nc ib vdd vdd sg13_lv_pmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u  ; 20 uA into the vcn replica
XBNC nc nc xr vss sg13_lv_nmos w=3.333u l=0.3u ng=1 as=1.133p ad=1.133p ps=7.346u pd=7.346u  ; vcn: the NMOS cascode's density (6 uA/um, L 0.3), its source lifted by XBRC
XBRC xr vss vss rppd w=0.5u l=21.5u  ; about 11 kohm: 0.22 V at 20 uA sets the sinks' drain (their VDSAT 0.185 V)
XBNP pc nb vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; 20 uA out of the vcp replica
XBPP pc pc yr vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; vcp: the PMOS cascode's density (6.25 uA/um, L 0.2), its source lowered by XBRP
XBRP vdd yr vss rppd w=0.5u l=24.4u  ; about 12.5 kohm: 0.25 V at 20 uA, the top sources' drain headroom
* input stage: PMOS pair at vcmi, folded into NMOS cascodes
XPT tail ib vdd vdd sg13_lv_pmos w=191.5u l=0.3u ng=24 as=38.78p ad=36.39p ps=217.2u pd=200.6u  ; tail 560 uA, 28 x the diode (W / 0.936 for its lower VSD); 0.26 V of VSD left at ss_cold
XP1a fa inp tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA at 3.1 uA/um: gm/ID 13 tt, 11.6 ss_hot; L 0.2 keeps Cgs (beta) small; body on the source for headroom
XP1b fb inn tail tail sg13_lv_pmos w=90.32u l=0.2u ng=12 as=19.42p ad=17.16p ps=110.5u pd=94.88u  ; 280 uA at 3.1 uA/um: gm/ID 13 tt, 11.6 ss_hot; L 0.2 keeps Cgs (beta) small; body on the source for headroom
XNSa fa nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.02u pd=62.38u  ; sink 380 uA = pair + folded branch, 6.75 uA/um, L 0.8 (gm/ID 10, VDSAT 0.185 V at 0.22 V of VDS)
XNCa o1a nc fa vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4.001p ad=3.167p ps=25.11u pd=18.95u  ; NMOS cascode, about 92 uA, 6 uA/um (gm/ID 14, VDSAT 0.15 V): 0.3 V is left to it; L 0.3 keeps the folding pole over 1 GHz
XPCa o1a pc ta vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode, 6.25 uA/um, L 0.2 (gm/ID 10)
XPFa ta ib vdd vdd sg13_lv_pmos w=10.05u l=0.3u ng=2 as=3.417p ad=1.91p ps=21.46u pd=10.81u  ; top source, fixed 28 uA (a third of the top current), 1.57 x the diode's W, W / 0.86 for its 0.25 V VSD
XPKa ta cm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; top source, CMFB-controlled, 2.5 x XPCM at the same VSD: 56 uA at vctl = nb; L 0.13 keeps the cm node fast; with all of the top current here the CM margin fell to 47 deg (tt)
XNSb fb nb vss vss sg13_lv_nmos w=56.3u l=0.8u ng=16 as=11.75p ad=10.7p ps=70.02u pd=62.38u  ; sink 380 uA = pair + folded branch, 6.75 uA/um, L 0.8 (gm/ID 10, VDSAT 0.185 V at 0.22 V of VDS)
XNCb o1b nc fb vss sg13_lv_nmos w=16.67u l=0.3u ng=6 as=4.001p ad=3.167p ps=25.11u pd=18.95u  ; NMOS cascode, about 92 uA, 6 uA/um (gm/ID 14, VDSAT 0.15 V): 0.3 V is left to it; L 0.3 keeps the folding pole over 1 GHz
XPCb o1b pc tb vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; PMOS cascode, 6.25 uA/um, L 0.2 (gm/ID 10)
XPFb tb ib vdd vdd sg13_lv_pmos w=10.05u l=0.3u ng=2 as=3.417p ad=1.91p ps=21.46u pd=10.81u  ; top source, fixed 28 uA (a third of the top current), 1.57 x the diode's W, W / 0.86 for its 0.25 V VSD
XPKb tb cm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; top source, CMFB-controlled, 2.5 x XPCM at the same VSD: 56 uA at vctl = nb; L 0.13 keeps the cm node fast; with all of the top current here the CM margin fell to 47 deg (tt)
* output stage: NMOS common source, PMOS source load, Miller C with zero-setting rppd
XN2a outp o1a vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA at 11.1 uA/um (gm/ID 13 tt): gm2 for the phase-1 load; L 0.13 for its VT, so stage 1 sits at 0.52-0.6 V
XP3a outp ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode; 0.19 V VSD at 0.95 V out, ss_cold
XRZa o1a za vss rppd w=1u l=0.9u  ; about 304 ohm, above 1/gm2: Miller zero far out (about 2.4 GHz); a larger Rz lowered the phase-2 closed-loop pole
XCMa za outp cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller, 0.5 pF (noise budget, design review R10)
XN2b outn o1b vss vss sg13_lv_nmos w=40.54u l=0.13u ng=10 as=8.919p ad=7.703p ps=53.05u pd=44.34u  ; 450 uA at 11.1 uA/um (gm/ID 13 tt): gm2 for the phase-1 load; L 0.13 for its VT, so stage 1 sits at 0.52-0.6 V
XP3b outn ib vdd vdd sg13_lv_pmos w=144u l=0.3u ng=18 as=29.76p ad=27.36p ps=167.4u pd=150.8u  ; 450 uA source, 22.5 x the diode; 0.19 V VSD at 0.95 V out, ss_cold
XRZb o1b zb vss rppd w=1u l=0.9u  ; about 304 ohm, above 1/gm2: Miller zero far out (about 2.4 GHz); a larger Rz lowered the phase-2 closed-loop pole
XCMb zb outn cap_cmim w=18.2u l=18.2u  ; 499.8 fF, Miller, 0.5 pF (noise budget, design review R10)
* switched-capacitor CMFB: sense caps from senp/senn to vctl (continuous), one reference pair with a shared
* inner plate ry: refreshed to vcm - nb, then put across sense - vctl
XCSa vctl senp cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XCSb vctl senn cap_cmim w=5.77u l=5.77u  ; 50.0 fF, sense
XNCM cm vctl vss vss sg13_lv_nmos w=2.963u l=0.8u ng=1 as=1.007p ad=1.007p ps=6.606u pd=6.606u  ; CMFB transconductor, the vbn diode's size: about 22 uA at vctl = nb (its drain 0.2 V above the diode's)
XPCM dm cm vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  ; CMFB mirror input, 7 uA/um (gm/ID 12 tt), L 0.13 as XPK; its drain held at ta's level by XPCC
XPCC cm pc dm vdd sg13_lv_pmos w=3.2u l=0.2u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u  ; cascode of the mirror input, the vcp replica's size: XPCM at 0.25 V of VSD as XPK (as a diode at 0.56 V, XPK fell 20 % short and the output CM sat up to 41 mV high)
XCRa ry rxa cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference, twice the sense: refreshed in p2, it takes out about 60 % of a CM error a clock (40 % with 50 fF: more than five clocks from start-up)
XCRb ry rxb cap_cmim w=8.16u l=8.16u  ; 100.0 fF, reference
XSXa rxa p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh (p2): outer plate to vcm, 8 kohm at 0.6 V ss_cold: 0.9 ns with 110 fF
XSXb rxb p2 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY ry p2 nb vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; refresh: inner plates to the reference nb (0.38-0.49 V: 3 kohm)
XSSan rxa p1 senp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect (p1): outer plate to the output, NMOS L 0.5 up to 0.65 V, W 4: 0.4 ns with 110 fF (a slower pair cost CM margin) ...
XSSap rxa p1b senp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ... PMOS above it (the output swings 0.35 to 0.85 V)
XSSbn rxb p1 senn vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSSbp rxb p1b senn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSC ry p1 vctl vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; connect: inner plates to vctl, W 4 as the outer switches
XSCd vctl p1b vctl vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; dummy: half of XSC, source and drain on vctl, gate on the complement: takes up XSC's channel charge as XSC opens (without it the output CM stood 60 mV higher in the refresh phase, ss_hot)
* reset: inputs, stage-1 outputs and outputs shorted while rst is high (rst is the integrator's buffered reset)
XRI inp rst inn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; inputs shorted: 285 ohm at vcmi (0.3 V), ss_cold
XRS o1a rst o1b vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stage-1 outputs shorted: o1 sits at 0.52-0.6 V, so L 0.5: 2.4 kohm at ss_cold
XRO outp rst outn vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; outputs shorted (LEYRA design review, D1): Ci then keeps no differential charge; 250 ohm at 0.6 V, ss_cold
.ends ota1
