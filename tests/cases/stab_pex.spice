* int1 as Magic writes it, a device a finger, cut down to OTA 1's outputs and their neighbours
.subckt int1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
X1 vss xota_o1a x1p vss sg13_lv_nmos ad=0.77p pd=4.4u as=0.77p ps=4.4u w=20.27u l=0.13u pre_layout=0
X2 x1p xota_o1a vss vss sg13_lv_nmos ad=0.77p pd=4.4u as=0.77p ps=4.4u w=20.27u l=0.13u pre_layout=0
X3 x1n xota_o1b vss vss sg13_lv_nmos ad=0.77p pd=4.4u as=0.77p ps=4.4u w=40.54u l=0.13u pre_layout=0
X4 vdd ib x1p vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=144u l=0.3u pre_layout=0
X5 x1n ib vdd vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=144u l=0.3u pre_layout=0
X6 x1p rstx x1n vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=32u l=0.5u pre_layout=0
X7 x1n rstx x1p vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=32u l=0.5u pre_layout=0
X8 xota_za x1p cap_cmim l=18.2u w=18.2u
X9 xota_zb x1n cap_cmim l=18.2u w=18.2u
X10 sp x1p cap_cmim l=4.66u w=4.66u
X11 xota_vctl x1p cap_cmim l=5.77u w=5.77u
X12 xota_rxa p1 x1p vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X13 vdd xota_o1a xota_fa vss sg13_lv_nmos ad=0.77p pd=4.4u as=0.77p ps=4.4u w=4.055u l=0.13u pre_layout=0
X14 xota_za xota_o1a vss rppd l=0.9u w=1u
C0 x1p vss 3.07e-14
C1 x1p x1n 1.59e-14
.ends int1
