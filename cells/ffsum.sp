* LEYRA ffsum: passive capacitive feedforward summer at the comparator input.
*
* y = v(yp) - v(yn) = (Cu u + C1 x1 + C2 x2 (sign and size by mode)) / Ctot, per side:
*   units of 40 fF: Cu = 1 (40 fF), C1 = 2.5 (100 fF), C2A = 2.5 (100 fF), C2B = 2.5 (100 fF)
*   bandpass (mode_bp = 1): C2A crossed (x2n onto the p side), C2B parked at vcm: 1 : 2.5 : -2.5
*   lowpass  (mode_bp = 0): C2A and C2B straight:                                 1 : 2.5 : +5
*   cal = 1: u plates parked at vcm (the input is never seen, LEYRA design review R13); C1, C2A and
*            C2B all take x1, so the comparator senses x1 alone with 3 x the weight of C1.
* Ctot = 340 fF of cmim + comparator input (about 0.15 pF, pair Cgs) + reset switch and wiring
* (about 20 fF) = about 0.5 pF a side. Attenuation measured (benches/comp.sp, schematic):
*   conversion, bandpass: ku 0.086 .. 0.090, k1 0.214 .. 0.225, k2 = -k1 (to 0.1 %);
*               lowpass: k2 = 2 k1; ranges over tt, ss_cold, ss_hot, ff_hot
*   cal: x1 -> y 0.64 (ff_hot) .. 0.67 (ss_cold, ss_hot), 0.656 at tt: the kick x1 = 0.2 V gives
*        128 to 134 mV at the comparator; 4 % of it, the comparator's offset budget, is 5.1 to 5.4 mV.
* Routing C2A/C2B onto x1 in cal (rather than parking them) triples the kick at the comparator, so
* that the comparator's offset (1.3 mV sigma estimated, 1.3 to 2.2 mV rms over mismatch draws)
* stays within 4 % of the kick (LEYRA
* architecture, Calibration and control). It loads int1's output in phi1 with 0.3 pF a side in cal
* (0.1 pF in conversion); int2 sees at most 0.2 pF a side (lowpass), 0.1 pF in bandpass.
*
* Timing: the signal plates track u, x1, x2 while p1d is high. The comparator strobes at the end
* of phi1 (clkc rises one gate after p1 falls); the plates open on the fall of p1d, about 0.3 ns
* later, all through one NAND3 and one inverter, so that no plate moves before another. The reset
* (signal plates and summing node to vcm) runs on p2d: p2d rises 0.8 ns (ff_hot) to 1.3 ns (ss_cold,
* ss_hot) after the strobe, when the StrongARM's outputs have already split at 1 mV (its detectors
* trip four gates before its rdy); the reset only pulls y toward zero, so it cannot turn a
* decision that has begun. Checked through this summer with y = +-1, +-0.5 and +-0.3 mV at the
* strobe (cal, x1 from sources): every decision right at tt, ss_cold, ss_hot and ff_hot (a scratch
* run, not one of the benches). The reset ends on the fall of p2d, before p1 (and then p1d) rises
* (clkgen's interlock), and has about 11 ns: over 10 tau.
*
* Switches: transmission gates of NMOS L = 0.5 um (16 kohm um at 0.6 V, ss_cold; an L = 0.13 NMOS
* has 239 kohm um there) and PMOS L = 0.13 um (62 kohm um at 0.6 V, 8.7 kohm um at 0.75 V).
* Worst on-resistance over 0.35 .. 0.85 V at ss_cold (a scratch DC sweep): x1/x2 tracking 3.0 kohm
* (tau 0.3 ns on 100 fF), u tracking 6.6 kohm (0.26 ns on 40 fF), summing-node reset 1.8 kohm. Every
* control (cal, mode_bp) and clock (p1d, p2d) meets a gate of this cell first; p1, p1b, p1db, p2,
* p2b, p2db are unused (common clock bus of LEYRA blocks).

.subckt ffsum inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal mode_bp vdd vss
* ---- static controls: cal and mode_bp meet an inverter first
xic1n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ unit inverters: static controls
xic1p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic2n cali calb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xic2p cali calb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xim1n bpb mode_bp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xim1p bpb mode_bp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xim2n bpi bpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xim2p bpi bpb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- track enables, all one NAND3 and one inverter deep so that every plate opens at once
xgua tub p1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ NAND3: drives the PMOS gates (2 to 16 um) and an inverter
xgub tub calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xguc tub vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgud tub p1d gum1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgue gum1 calb gum2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xguf gum2 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xguin tu tub vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives two 2 x 0.5 um NMOS gates
xguip tu tub vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg1a t1b p1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1b t1b vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1c t1b vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1d t1b p1d g1m1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1e g1m1 vdd g1m2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1f g1m2 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xg1in t1 t1b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives two 4 x 0.5 um NMOS gates (about 30 fF)
xg1ip t1 t1b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgla tlb p1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xglb tlb calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xglc tlb bpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgld tlb p1d glm1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgle glm1 calb glm2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xglf glm2 bpb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xglin tl tlb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ drives four 4 x 0.5 um NMOS gates (about 60 fF)
xglip tl tlb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgba tbb p1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbb tbb calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbc tbb bpi vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbd tbb p1d gbm1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbe gbm1 calb gbm2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbf gbm2 bpi vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbin tb tbb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbip tb tbb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgca tcb p1d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgcb tcb cali vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgcc tcb vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgcd tcb p1d gcm1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgce gcm1 cali gcm2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgcf gcm2 vdd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgcin tc tcb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgcip tc tcb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* ---- reset in phi2 on p2d (after the comparator's rdy at 1 mV at every corner; see header)
xgra rb p2d vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives six PMOS gates (4 to 6 um)
xgrb rb vdd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgrc rb vdd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgrd rb p2d grm1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgre grm1 vdd grm2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgrf grm2 vdd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgrin r rb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ drives six NMOS gates of 4 to 6 x 0.5 um (about 100 fF)
xgrip r rb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- park controls: pu = r or cal (u plates), pb = r or (bandpass and not cal) (B plates)
xpua pub r pum vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ NOR2
xpub pum cali vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpuc pub r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpud pub cali vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpuin pu pub vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpuip pu pub vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbca bc bpb bcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ bc = bandpass and not cal
xbcb bcm cali vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbcc bc bpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbcd bc cali vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpba pbb r pbm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbb pbm bc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbc pbb r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbd pbb bc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbin pb pbb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbip pb pbb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- side p
xsupn up tu inp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ u track: 40 fF plate, 6.4 kohm worst (0.6 V, ss_cold), tau 0.26 ns
xsupp up tub inp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsucpn up pu vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ u park/reset at vcm
xsucpp up pub vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1pn a1p t1 x1p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ x1 track: 100 fF plate, 3.2 kohm worst, tau 0.32 ns
xs1pp a1p t1b x1p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1cpn a1p r vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ x1 plate reset
xs1cpp a1p rb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsalpn aap tl x2p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x2 straight (lowpass)
xsalpp aap tlb x2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsabpn aap tb x2n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x2 crossed (bandpass, k2 < 0)
xsabpp aap tbb x2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsacpn aap tc x1p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x1 (cal)
xsacpp aap tcb x1p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsarpn aap r vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A plate reset
xsarpp aap rb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsblpn abp tl x2p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B: x2 straight (lowpass)
xsblpp abp tlb x2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsbcpn abp tc x1p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B: x1 (cal)
xsbcpp abp tcb x1p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsbrpn abp pb vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B park (bandpass) / reset
xsbrpp abp pbb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsypn yp r vcm vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ summing node reset: 0.46 pF, 2.1 kohm, tau 1 ns
xsypp yp rb vcm vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* ---- side n
xsunn un tu inn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ u track: 40 fF plate, 6.4 kohm worst (0.6 V, ss_cold), tau 0.26 ns
xsunp un tub inn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsucnn un pu vcm vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ u park/reset at vcm
xsucnp un pub vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1nn a1n t1 x1n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ x1 track: 100 fF plate, 3.2 kohm worst, tau 0.32 ns
xs1np a1n t1b x1n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1cnn a1n r vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ x1 plate reset
xs1cnp a1n rb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsalnn aan tl x2n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x2 straight (lowpass)
xsalnp aan tlb x2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsabnn aan tb x2p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x2 crossed (bandpass, k2 < 0)
xsabnp aan tbb x2p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsacnn aan tc x1n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A: x1 (cal)
xsacnp aan tcb x1n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsarnn aan r vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ A plate reset
xsarnp aan rb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsblnn abn tl x2n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B: x2 straight (lowpass)
xsblnp abn tlb x2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsbcnn abn tc x1n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B: x1 (cal)
xsbcnp abn tcb x1n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsbrnn abn pb vcm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ B park (bandpass) / reset
xsbrnp abn pbb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsynn yn r vcm vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ summing node reset: 0.46 pF, 2.1 kohm, tau 1 ns
xsynp yn rb vcm vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- capacitors: bottom plate (MINUS) on the switched signal side, top plate (PLUS) on y.
* cap_cmim: C = 1.5 fF/um^2 x area + 0.04 fF/um x perimeter; 40 fF: 5.11 um square, 100 fF: 8.11 um.
xcup yp up cap_cmim w=5.11u l=5.11u      $ Cu: ku = 1 unit (40 fF)
xc1p yp a1p cap_cmim w=8.11u l=8.11u     $ C1: k1 = 2.5 units (100 fF)
xcap yp aap cap_cmim w=8.11u l=8.11u     $ C2A: k2 = -2.5 (crossed, bandpass) or half of +5 (lowpass)
xcbp yp abp cap_cmim w=8.11u l=8.11u     $ C2B: the other half of +5 (lowpass); parked at vcm in bandpass
xcun yn un cap_cmim w=5.11u l=5.11u
xc1n yn a1n cap_cmim w=8.11u l=8.11u
xcan yn aan cap_cmim w=8.11u l=8.11u
xcbn yn abn cap_cmim w=8.11u l=8.11u
* ---- estimated parasitics: bottom plates about 10 % of the cap, summing-node wiring 10 fF
xpup up vss cparasitic c=4f
xpun un vss cparasitic c=4f
xp1p a1p vss cparasitic c=10f
xp1n a1n vss cparasitic c=10f
xpap aap vss cparasitic c=10f
xpan aan vss cparasitic c=10f
xpbp abp vss cparasitic c=10f
xpbn abn vss cparasitic c=10f
xpyp yp vss cparasitic c=10f
xpyn yn vss cparasitic c=10f
.ends ffsum
