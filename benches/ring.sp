* LEYRA loop-open resonator rings on the whole core (body of the resonance and whole benches).
* The bench script fills the {{...}} fields: the trim code, reset and kick as the calibration logic
* drives them (100 ps edges through 100 ohm, 0.2 ns after the rise of phi1), and the run length.
* Calibration state throughout: input shorted, loop open, comparator on x1 alone.
* Samples of x1 and x2 (differential) are read in phi1, where int1 holds and int2 has settled.
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
* references through 10 ohm, bias current from its own supply through 1 Mohm || 100 fF
vrp vrps 0 0.85
rrp vrps vrefp 10
vrn vrns 0 0.35
rrn vrns vrefn 10
vbb vbb 0 {vdd}
iib vbb ibias 10u
rib vbb ibias 1meg
cib vbb ibias 100f
* input at its common mode through 1 kohm a side (the tone plays no part in a loop-open ring)
vip ips 0 0.6
rip ips inp 1k
vin ins 0 0.6
rin ins inn 1k
* two-phase clock, 40 MHz, 100 ps edges through 50 ohm, about 0.6 ns non-overlap
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
* controls as the logic drives them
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
xcore inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd 0 leyra_core
.save v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(bs) v(kick) v(rst)
.tran 0.1n {{TSTOP}}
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
