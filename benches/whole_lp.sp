LEYRA whole circuit in lowpass mode (project rows lowpass_follow, lowpass_swing)
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* WHOLE-CORE SETTINGS
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
* PINS AND LOGIC
.param tone_amp=0.125 tone_hz=500e3
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
* CONTROLS
ven ens 0 {vdd}
ren ens en 100
vrstn rstns 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrstn rstns rst_n 100
vmode modes 0 {vdd}
rmode modes mode 100
vtp tps 0 0
rtp tps trim_preset 100
* ANALYSIS
.save v(bs) v(cal_done) v(inp) v(inn) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
* The print step would cap the internal step at 0.1 ns.
.tran 0.1n 5.0261u 0 1n
.control
set wr_singlescale
set wr_vecnames
run
rusage all
let bs = v(bs)
let cal_done = v(cal_done)
let u = v(inp) - v(inn)
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
wrdata lp.txt bs cal_done u x1 x2
.endc
.end
