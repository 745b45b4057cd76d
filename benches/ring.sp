* SETTINGS
.option {{OPTIONS}}
* PINS, INPUT AT ITS COMMON MODE
.param tone_amp=0 tone_hz=10e6
.include $ROOT/benches/pins.inc
* CONTROLS AS THE LOGIC DRIVES THEM
ven ens 0 {vdd}
ren ens en 100
vcal cals 0 {vdd}
rcal cals cal 100
vmode modes 0 {vdd}
rmode modes mode_bp 100
vrst rsts 0 pwl({{PWL_RST}})
rrst rsts rst 100
vkick kicks 0 pwl({{PWL_KICK}})
rkick kicks kick 100
vt4 t4s 0 pwl({{PWL_T4}})
rt4 t4s t4 100
vt3 t3s 0 pwl({{PWL_T3}})
rt3 t3s t3 100
vt2 t2s 0 pwl({{PWL_T2}})
rt2 t2s t2 100
vt1 t1s 0 pwl({{PWL_T1}})
rt1 t1s t1 100
vt0 t0s 0 pwl({{PWL_T0}})
rt0 t0s t0 100
* ANALYSIS
.save v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(bs) v(kick) v(rst)
.tran 0.1n {{TSTOP}} 0 {{TMAX}}
.control
set wr_singlescale
set wr_vecnames
run
let x1 = v(xcore.x1p) - v(xcore.x1n)
let x2 = v(xcore.x2p) - v(xcore.x2n)
wrdata ring.txt x1 x2 v(bs)
{{PRINT_DEVICE}}
echo "ring_done = 1"
.endc
