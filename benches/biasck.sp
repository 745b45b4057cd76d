LEYRA biasck: bias cell currents, common modes, start-up after en and power-down current

.param tdis=200n
* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* REFERENCES THROUGH 10 OHM
vrp vrpx 0 0.85
rrp vrpx vrefp 10
vrn vrnx 0 0.35
rrn vrnx vrefn 10
* BIAS CURRENT, 10 UA INTO THE PIN
iin 0 ibias dc 10u
rin ibias 0 1meg
cin ibias 0 100f
* EN FROM POWER-DOWN AT 200 NS
ven enx 0 pwl(0 0 {tdis} 0 {tdis+100p} {vdd})
ren enx en 50

* BIAS CELL ON ITS OWN SUPPLY
xb ibias en vrefp vrefn vcm vcmi ib1 ib2 vddb 0 bias

* OTA STAND-INS, 0.3 PF EACH
vm1 o1 ib1 0
xo1 o1 o1 vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1 o1 0 cparasitic c=300f
vm2 o2 ib2 0
xo2 o2 o2 vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2 o2 0 cparasitic c=300f
* COMMON-MODE USERS, 1 PF EACH
xl1 vcm 0 cparasitic c=1p
xl2 vcmi 0 cparasitic c=1p

* ANALYSIS
.option method=gear reltol=1e-4
.tran 1n 1.2u
.control
save i(vm1) i(vm2) i(vddb) i(vrp) v(vcm) v(vcmi) v(o1) v(ibias)
run
* power-down window, en low
meas tran ipd avg i(vddb) from=100n to=190n
meas tran irpd avg i(vrp) from=100n to=190n
meas tran vibpd avg v(ibias) from=100n to=190n
* final values
meas tran i1f avg i(vm1) from=1.1u to=1.2u
meas tran i2f avg i(vm2) from=1.1u to=1.2u
meas tran vcmf avg v(vcm) from=1.1u to=1.2u
meas tran vcmif avg v(vcmi) from=1.1u to=1.2u
meas tran vo1f avg v(o1) from=1.1u to=1.2u
meas tran irp avg i(vrp) from=1.1u to=1.2u
* settle error in units of its band, the largest
let e1 = abs(i(vm1)/i1f - 1)/0.01
let e2 = abs(i(vm2)/i2f - 1)/0.01
let e3 = abs(v(vcm) - vcmf)/2m
let e4 = abs(v(vcmi) - vcmif)/2m
let ea = (e1 + e2 + abs(e1 - e2))/2
let eb = (e3 + e4 + abs(e3 - e4))/2
let err = (ea + eb + abs(ea - eb))/2
meas tran tlast when err=1 fall=last
meas tran t1l when e1=1 fall=last
meas tran t3l when e3=1 fall=last
meas tran t4l when e4=1 fall=last
print t1l t3l t4l
let ts = (tlast - 200n)*1e9
let i1 = i1f*1e6
let i2 = i2f*1e6
let pd = -ipd*1e6
let pdr = -irpd*1e6
let ir = -irp*1e6
let vib = vibpd*1e3
* alive: both sinks and vcm
if (i1f gt 10u) & (i2f gt 10u) & (vcmf gt 0.5) & (vcmf lt 0.7)
  echo "i_ota1_ua = $&i1"
  echo "i_ota2_ua = $&i2"
  echo "v_ota1 = $&vo1f"
  echo "vcm_v = $&vcmf"
  echo "vcmi_v = $&vcmif"
  echo "startup_ns = $&ts"
  echo "i_vrefp_ua = $&ir"
end
echo "pd_ua = $&pd"
echo "pd_vref_ua = $&pdr"
echo "v_ibias_pd_mv = $&vib"
.endc
.end
