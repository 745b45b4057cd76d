.subckt bias ibias en vrefp vrefn vcm vcmi ib_ota1 ib_ota2 vdd vss
* EN BUFFER
xe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ unit inverter
xe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2n enx enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the switch and pull-ups
xe2p enx enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CURRENT MIRROR
xmd1 ibias ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ diode unit 1 of 2
xmd2 ibias ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ diode unit 2 of 2
xma1 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ ib_ota1: 4 units = 20 uA
xma2 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xma3 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xma4 ib_ota1 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb1 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u  $ ib_ota2: 4 units = 20 uA
xmb2 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb3 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb4 ib_ota2 ibias vss vss sg13_lv_nmos w=1.25u l=1.2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
* POWER-DOWN PULL-UPS AND SHUNT
xpu1 ib_ota1 enx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ on while en = 0
xpu2 ib_ota2 enx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms ibias enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 700 ohm at ss_cold
* DIVIDER STRING, 800 OHM A SEGMENT
xr17 vrefp t16 vss rppd w=1u l=2.84u  $ 800 ohm at tt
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
xr1 t1 tb vss rppd w=1u l=2.63u  $ 55 ohm short
xsw tb enx vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ power-down switch, 55 ohm
* DECOUPLING
xcdm vcm vss cap_cmim w=63.2u l=63.2u  $ 6 pF, 33 ns with the string
xcdi vcmi vss cap_cmim w=63.2u l=63.2u                                                     $ 6 pF
xcdp vrefp vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xcdn vrefn vss cap_cmim w=81.6u l=81.6u
.ends bias
