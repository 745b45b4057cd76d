LEYRA power-down current (row powerdown_current, ff_hot)
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* SETTINGS
.option method=gear reltol=1e-4
* SUPPLY RAMP, REFERENCES, BIAS, INPUT
vdd vdd 0 pwl(0 0 20n {vdd})
vrp vrps 0 0.85
rrp vrps vrefp 10
vrn vrns 0 0.35
rrn vrns vrefn 10
vbb vbb 0 {vdd}
iib vbb ibias 10u
rib vbb ibias 1meg
cib vbb ibias 100f
vip ips 0 0.6
rip ips inp 1k
vin ins 0 0.6
rin ins inn 1k
* CLOCK STOPPED
vp1 p1s 0 0
rp1 p1s phi1 50
vp2 p2s 0 0
rp2 p2s phi2 50
* CONTROLS FROM SOURCES
ven ens 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
ren ens en 100
vcal cals 0 {vdd}
rcal cals cal 100
vmode modes 0 {vdd}
rmode modes mode_bp 100
vrst rsts 0 {vdd}
rrst rsts rst 100
vkick kicks 0 0
rkick kicks kick 100
vt4 t4s 0 {vdd}
rt4 t4s t4 100
vt3 t3s 0 0
rt3 t3s t3 100
vt2 t2s 0 0
rt2 t2s t2 100
vt1 t1s 0 0
rt1 t1s t1 100
vt0 t0s 0 0
rt0 t0s t0 100
* CORE
xcore inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd 0 leyra_core
.include $ROOT/benches/opstart.inc
* ANALYSIS
.save i(vdd)
.tran 1n 3u
.control
run
meas tran ion avg i(vdd) from=100n to=200n
meas tran ioff avg i(vdd) from=2.5u to=3u
let ionp = -ion
if ionp gt 5e-4
  let iua = -ioff * 1e6
  echo "supply_ua = $&iua"
  let ionma = -ion * 1e3
  echo "enabled_ma = $&ionma"
else
  echo "pd: the core drew no current while enabled (dead bias); no figure"
end
.endc
.end
