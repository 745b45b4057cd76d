LEYRA whole circuit in lowpass mode (project rows lowpass_follow, lowpass_swing)
* The transistor core with the calibration logic (d_cosim), mode = 1 (lowpass) from a cold start
* (rst_n released with en high): the logic waits 32 clocks, resets the integrators 2 clocks and
* converts. A -6 dBFS tone at 500 kHz is on throughout; the run stops at clock 200. The post
* script (meas/follow.py) prints the correlation of the bitstream (8-clock moving average) with the
* input read at the same clocks (positive: it follows with the right sign) and the peak of |x1|
* and |x2| while converting. It prints no figure if cal_done never rose or the bitstream is stuck.
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* trapezoidal integration, loose truncation-error control (xtrtol for the bridges and the co-simulated
* logic): the settings of the whole-core runs, checked against gear with reltol 1e-4 (design notes)
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
.param tone_amp=0.125 tone_hz=500e3
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
ven ens 0 {vdd}
ren ens en 100
vrstn rstns 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrstn rstns rst_n 100
vmode modes 0 {vdd}
rmode modes mode 100
vtp tps 0 0
rtp tps trim_preset 100
.save v(bs) v(cal_done) v(inp) v(inn) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
* maximum step 1 ns: the print step would cap it at 0.1 ns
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
