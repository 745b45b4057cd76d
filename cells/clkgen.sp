.subckt clkgen phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss
* PHASE 1
xa1p1 a1 phi1 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ a1 = nand3(phi1, en, p2db)
xa1p2 a1 en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1p3 a1 p2db vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1n1 a1 phi1 a1m1 vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa1n2 a1m1 p2db a1m2 vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa1n3 a1m2 en vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp1n p1 a1 vss vss sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xp1p p1 a1 vdd vdd sg13_lv_pmos w=64u l=0.13u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xp1bn p1b p1 vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp1bp p1b p1 vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xx1n x1 p1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xx1p x1 p1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp1dn p1d x1 vss vss sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xp1dp p1d x1 vdd vdd sg13_lv_pmos w=50u l=0.13u as=17p ad=17p ps=100.68u pd=100.68u
xp1dbn p1db p1d vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp1dbp p1db p1d vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* PHASE 2
xa2p1 a2 phi2 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ a2 = nand3(phi2, en, p1db)
xa2p2 a2 en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2p3 a2 p1db vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2n1 a2 phi2 a2m1 vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa2n2 a2m1 p1db a2m2 vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xa2n3 a2m2 en vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xp2n p2 a2 vss vss sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xp2p p2 a2 vdd vdd sg13_lv_pmos w=64u l=0.13u as=21.76p ad=21.76p ps=128.68u pd=128.68u
xp2bn p2b p2 vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp2bp p2b p2 vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xx2n x2 p2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xx2p x2 p2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xp2dn p2d x2 vss vss sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xp2dp p2d x2 vdd vdd sg13_lv_pmos w=50u l=0.13u as=17p ad=17p ps=100.68u pd=100.68u
xp2dbn p2db p2d vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp2dbp p2db p2d vdd vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* STROBE
xen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk1 clkc p1 kx vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ clkc = nor(p1, enb)
xk2 kx enb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xk3 clkc p1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xk4 clkc enb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends clkgen
