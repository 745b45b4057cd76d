* int1, extracted by Magic
.subckt cellx a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.5u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X3 a vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X4 a b cap_cmim l=4.66u w=4.66u
X5 a b cap_cmim l=4.66u w=4.66u
X6 vss vss cap_cmim l=4.66u w=4.66u
X7 b a cap_cmim l=4.66u w=4.66u
Cw0 a b 1.5e-15
.ends cellx
