LEYRA whole circuit with a mode change while converting (design review R9)
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* WHOLE-CORE SETTINGS
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
* PINS AND LOGIC
.param tone_amp=0.125 tone_hz=10.2734375e6
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
* CONTROLS
ven ens 0 {vdd}
ren ens en 100
vrstn rstns 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrstn rstns rst_n 100
* LOWPASS, BANDPASS 5 NS AFTER CLOCK 60
vmode modes 0 pwl(0 {vdd} 1.50555u {vdd} 1.50565u 0)
rmode modes mode 100
vtp tps 0 {vdd}
rtp tps trim_preset 100
* ANALYSIS
.save v(bs) v(cal_done) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
.tran 0.1n 2.5265u 0 1n
.control
set wr_singlescale
set wr_vecnames
run
rusage all
let bs = v(bs)
let cal_done = v(cal_done)
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
wrdata mode.txt bs cal_done x1 x2
.endc
.end
