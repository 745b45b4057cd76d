LEYRA whole circuit with a mode change while converting (design review R9)
* The core with the calibration logic (d_cosim), trim_preset high, lowpass from a cold start; the
* mode pin goes to bandpass at clock 60 with en high. -6 dBFS tone at 10.27 MHz throughout. The post
* script (meas/mode_change.py) prints the clocks from the change to cal_done's drop and re-rise and
* the peaks of x1 and x2 in bandpass after it.
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
.param tone_amp=0.125 tone_hz=10.2734375e6
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
ven ens 0 {vdd}
ren ens en 100
vrstn rstns 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrstn rstns rst_n 100
* lowpass, then bandpass from 5 ns after clock 60's phi1 edge
vmode modes 0 pwl(0 {vdd} 1.50555u {vdd} 1.50565u 0)
rmode modes mode 100
vtp tps 0 {vdd}
rtp tps trim_preset 100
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
