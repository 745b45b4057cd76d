LEYRA supply power while converting (row power, tt)
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* SETTINGS
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
* PINS
.param tone_amp=0.125 tone_hz=10.2734375e6
.include $ROOT/benches/pins.inc
* CONTROLS FROM SOURCES
ven ens 0 {vdd}
ren ens en 100
vcal cals 0 0
rcal cals cal 100
vmode modes 0 {vdd}
rmode modes mode_bp 100
vrst rsts 0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0)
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
* ANALYSIS
.save i(vdd) v(bs) v(vdd) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 0.1n 1000.55n 0 1n
.control
run
rusage all
meas tran ivdd avg i(vdd) from=500.55n to=1000.55n
meas tran bsmin min v(bs) from=500.55n to=1000.55n
meas tran bsmax max v(bs) from=500.55n to=1000.55n
meas tran vddv avg v(vdd) from=500.55n to=1000.55n
let x1a = abs(v(xcore.x1p) - v(xcore.x1n))
let x2a = abs(v(xcore.x2p) - v(xcore.x2n))
meas tran x1pk max x1a from=500.55n to=1000.55n
meas tran x2pk max x2a from=500.55n to=1000.55n
echo "peak_x1_v = $&x1pk"
echo "peak_x2_v = $&x2pk"
let swing = bsmax - bsmin
let idd = -ivdd
if (swing gt 0.8 * vddv) and (idd gt 1e-4) and (x1pk ge 0.1) and (x2pk ge 0.1)
  let pmw = -ivdd * vddv * 1e3
  echo "supply_mw = $&pmw"
else
  echo "power: the core is not converting (bitstream, bias or an integrator dead); no figure"
end
.endc
.end
