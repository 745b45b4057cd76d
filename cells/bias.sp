* LEYRA bias: current mirror, common-mode dividers, reference decoupling, power-down.
*
* ibias: 10 uA into the pin (LEYRA architecture, Pins). A diode of two NMOS units takes it; each of
* ib_ota1 and ib_ota2 is a drain of four units (about 20 uA sunk from the OTA's diode-connected PMOS,
* which sets the pin between about 0.4 V and vdd - 0.3 V). Unit 1.25 x 1.2 um: 5 uA a unit is
* gm/ID about 12 at ss_cold (4.07 uA/um at L 1.2, LEYRA MOS table) and 11 at tt; VDSAT about
* 0.16 V, so the sinks stay saturated down to 0.4 V. gm/gds about 35 at L 1.2, so the ratio follows
* the pin voltage: with a 4 x 0.5 um diode-connected PMOS as the OTA (benches/biasck.sp) each sink
* takes 20.4 uA at tt (pin 0.59 V), 19.2 uA at ss_cold (0.49 V), 21.5 uA at ff_hot (0.71 V).
* Separate instances, no m=, so each unit draws its own mismatch.
* No ib_comp output: the StrongARM comparator has no bias current (its clock gates its tail).
*
* vcm and vcmi: one rppd string of 17 equal segments (800 ohm each, w 1 um, l 2.84 um: 70 ohm of
* heads + 257 ohm/um at tt) from vrefp to vss, 50 mV a segment at vrefp = 0.85 V:
*   vcm  = tap 12 = 12/17 x 0.85 = 0.600 V (= (vrefp + vrefn)/2, so the DAC's plates keep their
*          common mode when they leave vcm for the references)
*   vcmi = tap 6  =  6/17 x 0.85 = 0.300 V (the PMOS input pairs' common mode: their tail keeps
*          0.26 V at ss_cold; sizing tables, design review R8)
* The string's nets are named by tap number (tK sits at K x 50 mV); vcm and vcmi replace t12 and t6.
* Taps follow vrefp, not vdd, so they hold over 1.14 to 1.26 V. The string takes 63 uA from vrefp
* (0.6 mV across the bench's 10 ohm). Its power-down switch is an NMOS at the bottom (about 55 ohm
* at tt, 70 ohm at ss_cold); the bottom segment is 55 ohm short (l 2.63 um) to keep the ratio.
* Decoupling: 6 pF cap_cmim on vcm and on vcmi. With the string between them the slower of the two
* time constants is 33 ns at tt (a single tap would be 3 kohm x 6 pF): start-up to within 2 mV
* of the 0.25 V (vcm) and 0.5 V (vcmi) steps from power-down takes 0.18 us at tt, 0.21 us at
* ss_cold, 0.14 us at ff_hot (benches/biasck.sp); vcm 0.5991 V, vcmi 0.3488 V (tt, measured with vcmi at tap 7 before it moved to tap 6). A load charge of
* 10 fC moves a tap by 1.7 mV, back within a clock. Power-down current from vdd: 9 nA at ff_hot.
* vrefp and vrefn: 10 pF each (a DAC plate takes 50 fC a clock: 5 mV dip, refilled through the
* bench's 10 ohm with tau 0.1 ns). cap_cmim: 63.2 um square = 6.0 pF, 81.6 um square = 10.0 pF
* (1.5 fF/um^2 + 0.04 fF/um of perimeter).
*
* Power-down (en = 0): the ibias node (the gate of every mirror NMOS) is shunted to vss, the string
* is opened at its bottom (every tap then sits at vrefp through the string: no node floats), no
* current flows from vdd but leakage; ib_ota1 and ib_ota2 are pulled to vdd, so every PMOS source in the
* OTAs has VSG = 0. en meets an inverter first.

.subckt bias ibias en vrefp vrefn vcm vcmi ib_ota1 ib_ota2 vdd vss

* ---- en buffer
xe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ unit inverter
xe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2n enx enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ drives the 20 um string switch and the two pull-ups
xe2p enx enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- current mirror (units 1.25 x 1.2 um)
xmd1 ibias ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ diode unit 1 of 2 (10 uA)
xmd2 ibias ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ diode unit 2 of 2
xma1 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ ib_ota1: 4 units = 20 uA
xma2 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xma3 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xma4 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb1 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ ib_ota2: 4 units = 20 uA
xmb2 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb3 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb4 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
* power-down shunt: takes the bench's 10 uA to vss and parks every mirror gate at 0 V
* power-down pull-ups: with no current the OTAs' PMOS bias diodes float a subthreshold VSG below vdd, and
* their sources (tails and output stages, about 550 um of PMOS an OTA) leaked 7 to 9 uA an OTA at ff_hot
* (benches/pd.sp); tying ib_ota1 and ib_ota2 to vdd in power-down turns those sources fully off
xpu1 ib_ota1 enx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ on while en = 0 (enx low); off (VSG = 0) while enabled
xpu2 ib_ota2 enx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms ibias enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 700 ohm at ss_cold: the pin sits at 3.3 to 3.6 mV in power-down (biasck)

* ---- divider string: vrefp - t16 - ... - t1 - tb - (switch) - vss, 800 ohm a segment
xr17 vrefp t16 vss rppd w=1u l=2.84u                                                       $ 800 ohm: 70 ohm heads + 2.84 um x 257 ohm/um (tt)
xr16 t16 t15 vss rppd w=1u l=2.84u
xr15 t15 t14 vss rppd w=1u l=2.84u
xr14 t14 t13 vss rppd w=1u l=2.84u
xr13 t13 vcm vss rppd w=1u l=2.84u
xr12 vcm t11 vss rppd w=1u l=2.84u
xr11 t11 t10 vss rppd w=1u l=2.84u
xr10 t10 t9 vss rppd w=1u l=2.84u
xr9 t9 t8 vss rppd w=1u l=2.84u
xr8 t8 t7 vss rppd w=1u l=2.84u
xr7 t7 vcmi vss rppd w=1u l=2.84u
xr6 vcmi t5 vss rppd w=1u l=2.84u
xr5 t5 t4 vss rppd w=1u l=2.84u
xr4 t4 t3 vss rppd w=1u l=2.84u
xr3 t3 t2 vss rppd w=1u l=2.84u
xr2 t2 t1 vss rppd w=1u l=2.84u
xr1 t1 tb vss rppd w=1u l=2.63u                                                            $ 55 ohm short (2.63 um): the switch below makes up the rest
xsw tb enx vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u          $ power-down switch: 55 ohm at tt, gate at vdd
* ---- decoupling (PLUS on the node, MINUS with its substrate parasitic on vss)
xcdm vcm vss cap_cmim w=63.2u l=63.2u                                                      $ 6 pF: with the string, slow time constant 33 ns (tt)
xcdi vcmi vss cap_cmim w=63.2u l=63.2u                                                     $ 6 pF
xcdp vrefp vss cap_cmim w=81.6u l=81.6u                                                    $ 10 pF: 50 fC DAC charge -> 5 mV, tau 0.1 ns with 10 ohm
xcdn vrefn vss cap_cmim w=81.6u l=81.6u
.ends bias
