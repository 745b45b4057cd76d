* LEYRA digital sizing: unit inverter FO4 delay and switch on-resistance
CORNER_LINES
.temp TEMP
.param vdd=VDD
.subckt uinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)
* FO4 CHAIN, X2 UNDER TEST
x1 in a vdd 0 uinv
x2 a b vdd 0 uinv
x3a b c1 vdd 0 uinv
x3b b c2 vdd 0 uinv
x3c b c3 vdd 0 uinv
x3d b c4 vdd 0 uinv
* SWITCHES, 10 MV ACROSS EACH
vs s 0 0.6
vsd sd s 10m
xsn sd vdd s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsd2 sd2 s 10m
xsp sd2 0 s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsd3 sd3 s 10m
xtn sd3 vdd s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp sd3 0 s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.control
tran 2p 4.2n
meas tran tphl trig v(a) val=VHALF rise=1 targ v(b) val=VHALF fall=1
meas tran tplh trig v(a) val=VHALF fall=1 targ v(b) val=VHALF rise=1
echo "fo4_tphl_ps = $&tphl" > OUTFILE
echo "fo4_tplh_ps = $&tplh" >> OUTFILE
foreach lv 0.2 0.35 0.6 0.85 1.0
  alter vs dc = $lv
  op
  let rn = 0.01 / abs(i(vsd))
  let rp = 0.01 / abs(i(vsd2))
  let rt = 0.01 / abs(i(vsd3))
  echo "ron_n_$lv = $&rn" >> OUTFILE
  echo "ron_p_$lv = $&rp" >> OUTFILE
  echo "ron_tg_$lv = $&rt" >> OUTFILE
end
.endc
.end
