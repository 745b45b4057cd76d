LEYRA whole circuit converting at the typical corner (row whole_typ_sndr)
* The transistor core with the calibration logic in the same run (d_cosim). trim_preset is high
* from the start, so the logic waits 32 clocks, resets the integrators and converts with the
* completed code (16 after rst_n) in bandpass. A -6 dBFS tone at 10.2734375 MHz (bin 263 of 1024)
* is on throughout. The post script reads the comparator's latch once a clock just before phi1
* rises (0.25 ns + n 25 ns), skips 80 clocks (start-up, wait, reset and settling) and takes the
* SNDR of the next 1024 in 1 MHz about 10 MHz with a Hann window (meas/sndr.py); it prints no
* figure if the bitstream never toggles, if the band's largest bin is not the tone, or if x1 or x2
* stays under 0.1 V over those clocks (LEYRA design review, D2).
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/leyra_core.sp
* trapezoidal integration, loose truncation-error control (xtrtol for the bridges and the co-simulated
* logic): the settings of the whole-core runs, checked against gear with reltol 1e-4 (design notes)
.option method=trap reltol=1e-3 trtol=20 xtrtol=20 klu
.param tone_amp=0.125 tone_hz=10.2734375e6
.include $ROOT/benches/pins.inc
.include $ROOT/benches/cosim.inc
ven ens 0 {vdd}
ren ens en 100
vrstn rstns 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})
rrstn rstns rst_n 100
vmode modes 0 0
rmode modes mode 100
vtp tps 0 {vdd}
rtp tps trim_preset 100
.save v(bs) v(cal_done) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n)
* maximum step 1 ns: the print step would cap it at 0.1 ns
.tran 0.1n 27.61u 0 1n
.control
set wr_singlescale
set wr_vecnames
run
rusage all
let bs = v(bs)
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
wrdata bits.txt x1 x2 bs
meas tran tdone when v(cal_done)=0.6 rise=1
let cdclk = (tdone - 0.55e-9) / 25e-9
echo "cal_done_clock = $&cdclk"
.endc
.end
