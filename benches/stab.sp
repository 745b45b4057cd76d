* SOURCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.3
iib1 ib1 0 20u
iib2 ib2 0 20u
vinp inp 0 0.6
vinn inn 0 0.6
vdacp dacp 0 0.6
vdacn dacn 0 0.6
vlo lo 0 0
vhi hi 0 {vdd}
* PHASE LEVELS, PH = 1 HOLDS PHASE 1
.param ph=1
vp1 p1 0 {vdd*ph}
vp1b p1b 0 {vdd*(1-ph)}
vp1d p1d 0 {vdd*ph}
vp1db p1db 0 {vdd*(1-ph)}
vp2 p2 0 {vdd*(1-ph)}
vp2b p2b 0 {vdd*ph}
vp2d p2d 0 {vdd*(1-ph)}
vp2db p2db 0 {vdd*ph}
* CIRCUIT, SUMMER STAND-INS
xi1 a1p a1n inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd1 0 int1_open
xi2 a2p a2n x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd2 0 int2_open
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
* TIAN PROBES, A = OTA SIDE
vpr1p a1p x1p dc 0 ac 0
vpr1n a1n x1n dc 0 ac 0
ipr1p 0 a1p dc 0 ac 0
ipr1n 0 a1n dc 0 ac 0
vpr2p a2p x2p dc 0 ac 0
vpr2n a2n x2n dc 0 ac 0
ipr2p 0 a2p dc 0 ac 0
ipr2n 0 a2n dc 0 ac 0
* DC HELPERS
rd1p xi1.sp vcmi 1e6
rd1n xi1.sn vcmi 1e6
rd2p xi2.tp vcmi 1e6
rd2n xi2.tn vcmi 1e6
rf1p x1p xi1.sp 1e9
rf1n x1n xi1.sn 1e9
rf2p x2p xi2.tp 1e9
rf2n x2n xi2.tn 1e9
eh1 vh1 0 value={v(xi1.xota.nb) + (v(x1p) + v(x1n))/2 - v(vcm)}
eh2 vh2 0 value={v(xi2.xota.nb) + (v(x2p) + v(x2n))/2 - v(vcm)}
rh1 xi1.xota.vctl vh1 1e6
rh2 xi2.xota.vctl vh2 1e6
* floating shorted plates and Cx's far plate
ro1 xi1.ogp vcm 1e7
ro2 xi1.ogn vcm 1e7
rx1 xi1.xb vcmi 1e7
* The high-gain loops have a second, railed solution: start near the working point.
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(a1p)=0.6 v(a1n)=0.6 v(a2p)=0.6 v(a2n)=0.6
.nodeset v(xi1.xota.o1a)=0.55 v(xi1.xota.o1b)=0.55 v(xi2.xota.o1a)=0.55 v(xi2.xota.o1b)=0.55
.nodeset v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3
.control
set num_threads=1
set alive = 1

* PHASE 1 HELD
op
let i1 = -i(vdd1)
let i2 = -i(vdd2)
let c1 = (v(x1p) + v(x1n))/2
let c2 = (v(x2p) + v(x2n))/2
echo "phase 1: supply int1 $&i1 A, int2 $&i2 A; output CM $&c1 V, $&c2 V"
if (i1 < 1m) | (i2 < 1m) | (abs(c1 - 0.6) > 0.15) | (abs(c2 - 0.6) > 0.15)
  set alive = 0
end
alter vpr1p ac = 1
alter vpr1n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a1p) - v(a1n))/2
let iv = (i(vpr1p) - i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a1p) - v(a1n))/2
let ii = (i(vpr1p) - i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm1_ph1 = "$&pmv"
  set fc_dm1_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 1, phase 1"
end
alter vpr1p ac = 1
alter vpr1n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a1p) + v(a1n))/2
let iv = (i(vpr1p) + i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a1p) + v(a1n))/2
let ii = (i(vpr1p) + i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm1_ph1 = "$&pmv"
  set fc_cm1_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 1, phase 1"
end
alter vpr2p ac = 1
alter vpr2n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a2p) - v(a2n))/2
let iv = (i(vpr2p) - i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a2p) - v(a2n))/2
let ii = (i(vpr2p) - i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm2_ph1 = "$&pmv"
  set fc_dm2_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 2, phase 1"
end
alter vpr2p ac = 1
alter vpr2n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a2p) + v(a2n))/2
let iv = (i(vpr2p) + i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a2p) + v(a2n))/2
let ii = (i(vpr2p) + i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm2_ph1 = "$&pmv"
  set fc_cm2_ph1 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 2, phase 1"
end

* PHASE 2 HELD
alterparam ph=0
reset
op
let i1 = -i(vdd1)
let i2 = -i(vdd2)
let c1 = (v(x1p) + v(x1n))/2
let c2 = (v(x2p) + v(x2n))/2
echo "phase 2: supply int1 $&i1 A, int2 $&i2 A; output CM $&c1 V, $&c2 V"
if (i1 < 1m) | (i2 < 1m) | (abs(c1 - 0.6) > 0.15) | (abs(c2 - 0.6) > 0.15)
  set alive = 0
end
alter vpr1p ac = 1
alter vpr1n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a1p) - v(a1n))/2
let iv = (i(vpr1p) - i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a1p) - v(a1n))/2
let ii = (i(vpr1p) - i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm1_ph2 = "$&pmv"
  set fc_dm1_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 1, phase 2"
end
alter vpr1p ac = 1
alter vpr1n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a1p) + v(a1n))/2
let iv = (i(vpr1p) + i(vpr1n))/2
set pa = $curplot
alter vpr1p ac = 0
alter vpr1n ac = 0
alter ipr1p ac = 1
alter ipr1n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a1p) + v(a1n))/2
let ii = (i(vpr1p) + i(vpr1n))/2
alter ipr1p ac = 0
alter ipr1n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm1_ph2 = "$&pmv"
  set fc_cm1_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 1, phase 2"
end
alter vpr2p ac = 1
alter vpr2n ac = -1
ac dec 20 1e6 1e10
let vv = (v(a2p) - v(a2n))/2
let iv = (i(vpr2p) - i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = -1
ac dec 20 1e6 1e10
let vi = (v(a2p) - v(a2n))/2
let ii = (i(vpr2p) - i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_dm2_ph2 = "$&pmv"
  set fc_dm2_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: dm loop of OTA 2, phase 2"
end
alter vpr2p ac = 1
alter vpr2n ac = 1
ac dec 20 1e6 1e10
let vv = (v(a2p) + v(a2n))/2
let iv = (i(vpr2p) + i(vpr2n))/2
set pa = $curplot
alter vpr2p ac = 0
alter vpr2n ac = 0
alter ipr2p ac = 1
alter ipr2n ac = 1
ac dec 20 1e6 1e10
let vi = (v(a2p) + v(a2n))/2
let ii = (i(vpr2p) + i(vpr2n))/2
alter ipr2p ac = 0
alter ipr2n ac = 0
let t = -1/(1 - 1/(2*({$pa}.iv*vi - {$pa}.vv*ii) + {$pa}.vv + ii))
let g = db(t)
let p = 180/pi*cph(t)
set ok = 0
if (g[0] > 10) & (vecmin(g) < -10) & (p[0] < 30) & (p[0] > -150)
  meas ac fc when g=0 fall=1
  meas ac pc find p when g=0 fall=1
  let pmv = 180 + pc
  let fcv = fc
  set pm_cm2_ph2 = "$&pmv"
  set fc_cm2_ph2 = "$&fcv"
  set ok = 1
end
if $ok = 0
  set alive = 0
  echo "no crossover or wrong sign: cm loop of OTA 2, phase 2"
end

if $alive = 1
  let pm_int1_deg = min($pm_dm1_ph1, $pm_dm1_ph2)
  let pm_int2_deg = min($pm_dm2_ph1, $pm_dm2_ph2)
  let pm_cm1_deg = min($pm_cm1_ph1, $pm_cm1_ph2)
  let pm_cm2_deg = min($pm_cm2_ph1, $pm_cm2_ph2)
  let fc_int1_ph1_mhz = $fc_dm1_ph1/1e6
  let fc_int1_ph2_mhz = $fc_dm1_ph2/1e6
  let fc_int2_ph1_mhz = $fc_dm2_ph1/1e6
  let fc_int2_ph2_mhz = $fc_dm2_ph2/1e6
  echo "phase margins, phase 1 / phase 2: int1 dm $pm_dm1_ph1 / $pm_dm1_ph2, cm $pm_cm1_ph1 / $pm_cm1_ph2; int2 dm $pm_dm2_ph1 / $pm_dm2_ph2, cm $pm_cm2_ph1 / $pm_cm2_ph2"
  print pm_int1_deg pm_int2_deg pm_cm1_deg pm_cm2_deg
  print fc_int1_ph1_mhz fc_int1_ph2_mhz fc_int2_ph1_mhz fc_int2_ph2_mhz
else
  echo "stab: no figure (an OTA unbiased, an output CM off, or a loop without crossover)"
end
.endc
.end
