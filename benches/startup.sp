LEYRA start-up from power-down (row startup)
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* SETTINGS
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
* PINS
.param tone_amp=0 tone_hz=10e6
.include $ROOT/benches/pins.inc
* CONTROLS FROM SOURCES
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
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
* ANALYSIS
.save i(vdd) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 0.1n 1600.55n 0 1n
.control
set wr_singlescale
set wr_vecnames
run
rusage all
let cm1 = (v(xcore.x1p) + v(xcore.x1n)) / 2
let cm2 = (v(xcore.x2p) + v(xcore.x2n)) / 2
let ivdd = i(vdd)
wrdata startup.txt ivdd cm1 cm2
meas tran ion avg i(vdd) from=1200n to=1600n
let ionma = -ion * 1e3
echo "enabled_ma = $&ionma"
.endc
.end
