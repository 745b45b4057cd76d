LEYRA coef: charge-transfer coefficients of integrators 1 and 2 at the corner, for the model
* What it does. Integrators 1 and 2 as in the loop (summer stand-ins 0.1 / 0.2 pF), clocks as the clock
* generator's outputs (pulse sources through 50 ohm, 100 ps edges), 18 clocks (450 ns). x[k] is sampled
* at the end of phase 1 of clock k, x1 after phase 2 of clock k at its end (y1[k]).
*   clocks 0-1  idle
*   clock 2     int2 held in reset (clocks 2-6, x2 near 0); u = -0.25 V sampled   -> a
*   clock 3     DAC level v = +1 (dacp - dacn = +0.5 V) in phase 2          -> a_dac
*   clocks 4-7  no input; int2 released at clock 7 (code 16)                 -> leak1 e1 and g_c16 (two equations)
*   clock 9     code 0                                                       -> g_c0
*   clock 11    code 31                                                      -> g_c31
*   clock 13    lowpass (mode_bp = 0)                                        -> g_lp, c_lp
*   clocks 8-12 bandpass                                                     -> c_bp (least squares)
*   clocks 14-17 int1 held in reset (x1 near 0): x2 decays                   -> leak2 e2 (clocks 15-17)
* Every equation uses the measured x1 and x2 (a reset is not assumed perfect): int1
*   y1[n] = (1 - e1) x1[n] + a u[n] - a_dac (dacp - dacn)[n] - g x2[n],   int2  x2[n] = (1 - e2) x2[n-1] + c x1[n].
* Signs as in the LEYRA block conventions (a, a_dac, g, c positive). No figure unless each step is alive (|x1[2..3] change| > 50 mV,
* |x2[7]|, |x2[9]|, |x2[11]| > 50 mV, |x2[13]| > 30 mV, supply current over 2 mA).
* Sources: vcm 0.6 V and vcmi 0.3 V through 1 kohm with 20 pF; DAC plates through 250 ohm; input through 1 kohm.
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
iib1 ib1 0 20u
iib2 ib2 0 20u
* u = -0.25 V differential during clock 2 only
vinp inps 0 pwl(0 0.6 49.7n 0.6 50.7n 0.475 74.7n 0.475 75.7n 0.6)
vinn inns 0 pwl(0 0.6 49.7n 0.6 50.7n 0.725 74.7n 0.725 75.7n 0.6)
rinp inps inp 1k
rinn inns inn 1k
* DAC level v = +1 in clock 3's phase 2, from 1.0 ns after it starts to 0.3 ns after it ends (p2d)
vdacp dacps 0 pwl(0 0.6 88.55n 0.6 88.65n 0.85 99.85n 0.85 99.95n 0.6)
vdacn dacns 0 pwl(0 0.6 88.55n 0.6 88.65n 0.35 99.85n 0.35 99.95n 0.6)
rdacp dacps dacp 250
rdacn dacns dacn 250
* controls
vlo lo 0 0
vrst1 rst1 0 pwl(0 0 349.7n 0 349.8n {vdd})
vrst2 rst2 0 pwl(0 0 49.7n 0 49.8n {vdd} 174.7n {vdd} 174.8n 0)
vt4 t4 0 pwl(0 {vdd} 224.7n {vdd} 224.8n 0 249.7n 0 249.8n {vdd} 274.7n {vdd} 274.8n {vdd} 299.7n {vdd} 299.8n {vdd})
vt30 t30 0 pwl(0 0 274.7n 0 274.8n {vdd} 299.7n {vdd} 299.8n 0)
vmbp mbp 0 pwl(0 {vdd} 324.7n {vdd} 324.8n 0 349.7n 0 349.8n {vdd})
* clocks: p1 p1b p1d p1db p2 p2b p2d p2db through 50 ohm
vp1 p1_s 0 pwl(0n 0 0.01n 0 0.11n {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 50n 0 50.1n {vdd} 62n {vdd} 62.1n 0 75n 0 75.1n {vdd} 87n {vdd} 87.1n 0 100n 0 100.1n {vdd} 112n {vdd} 112.1n 0 125n 0 125.1n {vdd} 137n {vdd} 137.1n 0 150n 0 150.1n {vdd} 162n {vdd} 162.1n 0 175n 0 175.1n {vdd} 187n {vdd} 187.1n 0 200n 0 200.1n {vdd} 212n {vdd} 212.1n 0 225n 0 225.1n {vdd} 237n {vdd} 237.1n 0 250n 0 250.1n {vdd} 262n {vdd} 262.1n 0 275n 0 275.1n {vdd} 287n {vdd} 287.1n 0 300n 0 300.1n {vdd} 312n {vdd} 312.1n 0 325n 0 325.1n {vdd} 337n {vdd} 337.1n 0 350n 0 350.1n {vdd} 362n {vdd} 362.1n 0 375n 0 375.1n {vdd} 387n {vdd} 387.1n 0 400n 0 400.1n {vdd} 412n {vdd} 412.1n 0 425n 0 425.1n {vdd} 437n {vdd} 437.1n 0 450.5n 0)
rp1 p1_s p1 50
vp1b p1b_s 0 pwl(0n {vdd} 0.01n {vdd} 0.11n 0 12n 0 12.1n {vdd} 25n {vdd} 25.1n 0 37n 0 37.1n {vdd} 50n {vdd} 50.1n 0 62n 0 62.1n {vdd} 75n {vdd} 75.1n 0 87n 0 87.1n {vdd} 100n {vdd} 100.1n 0 112n 0 112.1n {vdd} 125n {vdd} 125.1n 0 137n 0 137.1n {vdd} 150n {vdd} 150.1n 0 162n 0 162.1n {vdd} 175n {vdd} 175.1n 0 187n 0 187.1n {vdd} 200n {vdd} 200.1n 0 212n 0 212.1n {vdd} 225n {vdd} 225.1n 0 237n 0 237.1n {vdd} 250n {vdd} 250.1n 0 262n 0 262.1n {vdd} 275n {vdd} 275.1n 0 287n 0 287.1n {vdd} 300n {vdd} 300.1n 0 312n 0 312.1n {vdd} 325n {vdd} 325.1n 0 337n 0 337.1n {vdd} 350n {vdd} 350.1n 0 362n 0 362.1n {vdd} 375n {vdd} 375.1n 0 387n 0 387.1n {vdd} 400n {vdd} 400.1n 0 412n 0 412.1n {vdd} 425n {vdd} 425.1n 0 437n 0 437.1n {vdd} 450.5n {vdd})
rp1b p1b_s p1b 50
vp1d p1d_s 0 pwl(0n 0 0.3n 0 0.4n {vdd} 12.3n {vdd} 12.4n 0 25.3n 0 25.4n {vdd} 37.3n {vdd} 37.4n 0 50.3n 0 50.4n {vdd} 62.3n {vdd} 62.4n 0 75.3n 0 75.4n {vdd} 87.3n {vdd} 87.4n 0 100.3n 0 100.4n {vdd} 112.3n {vdd} 112.4n 0 125.3n 0 125.4n {vdd} 137.3n {vdd} 137.4n 0 150.3n 0 150.4n {vdd} 162.3n {vdd} 162.4n 0 175.3n 0 175.4n {vdd} 187.3n {vdd} 187.4n 0 200.3n 0 200.4n {vdd} 212.3n {vdd} 212.4n 0 225.3n 0 225.4n {vdd} 237.3n {vdd} 237.4n 0 250.3n 0 250.4n {vdd} 262.3n {vdd} 262.4n 0 275.3n 0 275.4n {vdd} 287.3n {vdd} 287.4n 0 300.3n 0 300.4n {vdd} 312.3n {vdd} 312.4n 0 325.3n 0 325.4n {vdd} 337.3n {vdd} 337.4n 0 350.3n 0 350.4n {vdd} 362.3n {vdd} 362.4n 0 375.3n 0 375.4n {vdd} 387.3n {vdd} 387.4n 0 400.3n 0 400.4n {vdd} 412.3n {vdd} 412.4n 0 425.3n 0 425.4n {vdd} 437.3n {vdd} 437.4n 0 450.5n 0)
rp1d p1d_s p1d 50
vp1db p1db_s 0 pwl(0n {vdd} 0.3n {vdd} 0.4n 0 12.3n 0 12.4n {vdd} 25.3n {vdd} 25.4n 0 37.3n 0 37.4n {vdd} 50.3n {vdd} 50.4n 0 62.3n 0 62.4n {vdd} 75.3n {vdd} 75.4n 0 87.3n 0 87.4n {vdd} 100.3n {vdd} 100.4n 0 112.3n 0 112.4n {vdd} 125.3n {vdd} 125.4n 0 137.3n 0 137.4n {vdd} 150.3n {vdd} 150.4n 0 162.3n 0 162.4n {vdd} 175.3n {vdd} 175.4n 0 187.3n 0 187.4n {vdd} 200.3n {vdd} 200.4n 0 212.3n 0 212.4n {vdd} 225.3n {vdd} 225.4n 0 237.3n 0 237.4n {vdd} 250.3n {vdd} 250.4n 0 262.3n 0 262.4n {vdd} 275.3n {vdd} 275.4n 0 287.3n 0 287.4n {vdd} 300.3n {vdd} 300.4n 0 312.3n 0 312.4n {vdd} 325.3n {vdd} 325.4n 0 337.3n 0 337.4n {vdd} 350.3n {vdd} 350.4n 0 362.3n 0 362.4n {vdd} 375.3n {vdd} 375.4n 0 387.3n 0 387.4n {vdd} 400.3n {vdd} 400.4n 0 412.3n 0 412.4n {vdd} 425.3n {vdd} 425.4n 0 437.3n 0 437.4n {vdd} 450.5n {vdd})
rp1db p1db_s p1db 50
vp2 p2_s 0 pwl(0n 0 12.5n 0 12.6n {vdd} 24.5n {vdd} 24.6n 0 37.5n 0 37.6n {vdd} 49.5n {vdd} 49.6n 0 62.5n 0 62.6n {vdd} 74.5n {vdd} 74.6n 0 87.5n 0 87.6n {vdd} 99.5n {vdd} 99.6n 0 112.5n 0 112.6n {vdd} 124.5n {vdd} 124.6n 0 137.5n 0 137.6n {vdd} 149.5n {vdd} 149.6n 0 162.5n 0 162.6n {vdd} 174.5n {vdd} 174.6n 0 187.5n 0 187.6n {vdd} 199.5n {vdd} 199.6n 0 212.5n 0 212.6n {vdd} 224.5n {vdd} 224.6n 0 237.5n 0 237.6n {vdd} 249.5n {vdd} 249.6n 0 262.5n 0 262.6n {vdd} 274.5n {vdd} 274.6n 0 287.5n 0 287.6n {vdd} 299.5n {vdd} 299.6n 0 312.5n 0 312.6n {vdd} 324.5n {vdd} 324.6n 0 337.5n 0 337.6n {vdd} 349.5n {vdd} 349.6n 0 362.5n 0 362.6n {vdd} 374.5n {vdd} 374.6n 0 387.5n 0 387.6n {vdd} 399.5n {vdd} 399.6n 0 412.5n 0 412.6n {vdd} 424.5n {vdd} 424.6n 0 437.5n 0 437.6n {vdd} 449.5n {vdd} 449.6n 0 450.5n 0)
rp2 p2_s p2 50
vp2b p2b_s 0 pwl(0n {vdd} 12.5n {vdd} 12.6n 0 24.5n 0 24.6n {vdd} 37.5n {vdd} 37.6n 0 49.5n 0 49.6n {vdd} 62.5n {vdd} 62.6n 0 74.5n 0 74.6n {vdd} 87.5n {vdd} 87.6n 0 99.5n 0 99.6n {vdd} 112.5n {vdd} 112.6n 0 124.5n 0 124.6n {vdd} 137.5n {vdd} 137.6n 0 149.5n 0 149.6n {vdd} 162.5n {vdd} 162.6n 0 174.5n 0 174.6n {vdd} 187.5n {vdd} 187.6n 0 199.5n 0 199.6n {vdd} 212.5n {vdd} 212.6n 0 224.5n 0 224.6n {vdd} 237.5n {vdd} 237.6n 0 249.5n 0 249.6n {vdd} 262.5n {vdd} 262.6n 0 274.5n 0 274.6n {vdd} 287.5n {vdd} 287.6n 0 299.5n 0 299.6n {vdd} 312.5n {vdd} 312.6n 0 324.5n 0 324.6n {vdd} 337.5n {vdd} 337.6n 0 349.5n 0 349.6n {vdd} 362.5n {vdd} 362.6n 0 374.5n 0 374.6n {vdd} 387.5n {vdd} 387.6n 0 399.5n 0 399.6n {vdd} 412.5n {vdd} 412.6n 0 424.5n 0 424.6n {vdd} 437.5n {vdd} 437.6n 0 449.5n 0 449.6n {vdd} 450.5n {vdd})
rp2b p2b_s p2b 50
vp2d p2d_s 0 pwl(0n 0 12.8n 0 12.9n {vdd} 24.8n {vdd} 24.9n 0 37.8n 0 37.9n {vdd} 49.8n {vdd} 49.9n 0 62.8n 0 62.9n {vdd} 74.8n {vdd} 74.9n 0 87.8n 0 87.9n {vdd} 99.8n {vdd} 99.9n 0 112.8n 0 112.9n {vdd} 124.8n {vdd} 124.9n 0 137.8n 0 137.9n {vdd} 149.8n {vdd} 149.9n 0 162.8n 0 162.9n {vdd} 174.8n {vdd} 174.9n 0 187.8n 0 187.9n {vdd} 199.8n {vdd} 199.9n 0 212.8n 0 212.9n {vdd} 224.8n {vdd} 224.9n 0 237.8n 0 237.9n {vdd} 249.8n {vdd} 249.9n 0 262.8n 0 262.9n {vdd} 274.8n {vdd} 274.9n 0 287.8n 0 287.9n {vdd} 299.8n {vdd} 299.9n 0 312.8n 0 312.9n {vdd} 324.8n {vdd} 324.9n 0 337.8n 0 337.9n {vdd} 349.8n {vdd} 349.9n 0 362.8n 0 362.9n {vdd} 374.8n {vdd} 374.9n 0 387.8n 0 387.9n {vdd} 399.8n {vdd} 399.9n 0 412.8n 0 412.9n {vdd} 424.8n {vdd} 424.9n 0 437.8n 0 437.9n {vdd} 449.8n {vdd} 449.9n 0 450.5n 0)
rp2d p2d_s p2d 50
vp2db p2db_s 0 pwl(0n {vdd} 12.8n {vdd} 12.9n 0 24.8n 0 24.9n {vdd} 37.8n {vdd} 37.9n 0 49.8n 0 49.9n {vdd} 62.8n {vdd} 62.9n 0 74.8n 0 74.9n {vdd} 87.8n {vdd} 87.9n 0 99.8n 0 99.9n {vdd} 112.8n {vdd} 112.9n 0 124.8n 0 124.9n {vdd} 137.8n {vdd} 137.9n 0 149.8n 0 149.9n {vdd} 162.8n {vdd} 162.9n 0 174.8n 0 174.9n {vdd} 187.8n {vdd} 187.9n 0 199.8n 0 199.9n {vdd} 212.8n {vdd} 212.9n 0 224.8n 0 224.9n {vdd} 237.8n {vdd} 237.9n 0 249.8n 0 249.9n {vdd} 262.8n {vdd} 262.9n 0 274.8n 0 274.9n {vdd} 287.8n {vdd} 287.9n 0 299.8n 0 299.9n {vdd} 312.8n {vdd} 312.9n 0 324.8n 0 324.9n {vdd} 337.8n {vdd} 337.9n 0 349.8n 0 349.9n {vdd} 362.8n {vdd} 362.9n 0 374.8n 0 374.9n {vdd} 387.8n {vdd} 387.9n 0 399.8n 0 399.9n {vdd} 412.8n {vdd} 412.9n 0 424.8n 0 424.9n {vdd} 437.8n {vdd} 437.9n 0 449.8n 0 449.9n {vdd} 450.5n {vdd})
rp2db p2db_s p2db 50
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo rst1 mbp t4 t30 t30 t30 t30 vdd 0 int1
xi2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db rst2 mbp vdd 0 int2
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
.option method=gear reltol=1e-4
* the summing nodes and the CMFB control nodes float in DC (caps only): a 1 Tohm shunt on every node
* makes the operating point solvable, and the summing nodes start at vcmi, vctl mid-range
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3 v(xi1.xb)=0.3 v(xi1.xota.vctl)=0.45 v(xi2.xota.vctl)=0.45
.tran 10p 450.5n
.control
set num_threads=1
save x1p x1n x2p x2n vdd#branch
run
linearize
let idd = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1_2 find x1 at=61.9n
meas tran x2_2 find x2 at=61.9n
meas tran x1_3 find x1 at=86.9n
meas tran x2_3 find x2 at=86.9n
meas tran x1_4 find x1 at=111.9n
meas tran x2_4 find x2 at=111.9n
meas tran x1_5 find x1 at=136.9n
meas tran x2_5 find x2 at=136.9n
meas tran x1_6 find x1 at=161.9n
meas tran x2_6 find x2 at=161.9n
meas tran x1_7 find x1 at=186.9n
meas tran x2_7 find x2 at=186.9n
meas tran x1_8 find x1 at=211.9n
meas tran x2_8 find x2 at=211.9n
meas tran x1_9 find x1 at=236.9n
meas tran x2_9 find x2 at=236.9n
meas tran x1_10 find x1 at=261.9n
meas tran x2_10 find x2 at=261.9n
meas tran x1_11 find x1 at=286.9n
meas tran x2_11 find x2 at=286.9n
meas tran x1_12 find x1 at=311.9n
meas tran x2_12 find x2 at=311.9n
meas tran x1_13 find x1 at=336.9n
meas tran x2_13 find x2 at=336.9n
meas tran x1_14 find x1 at=361.9n
meas tran x2_14 find x2 at=361.9n
meas tran x1_15 find x1 at=386.9n
meas tran x2_15 find x2 at=386.9n
meas tran x1_16 find x1 at=411.9n
meas tran x2_16 find x2 at=411.9n
meas tran x1_17 find x1 at=436.9n
meas tran x2_17 find x2 at=436.9n
meas tran y1_2 find x1 at=74.35n
meas tran y1_3 find x1 at=99.35n
meas tran y1_7 find x1 at=199.35n
meas tran y1_9 find x1 at=249.35n
meas tran y1_11 find x1 at=299.35n
meas tran y1_13 find x1 at=349.35n
* int1: leak e1 and g at code 16 from clocks 4-6 (sum) and 7, two equations in (e1, g16)
let s1 = x1_7 - x1_4
let xa1 = x1_4 + x1_5 + x1_6
let xa2 = x2_4 + x2_5 + x2_6
let s2 = y1_7 - x1_7
let det = xa1*x2_7 - xa2*x1_7
let e1 = -(s1*x2_7 - s2*xa2)/det
let g_c16 = -(xa1*s2 - x1_7*s1)/det
let a = (y1_2 - (1 - e1)*x1_2 + g_c16*x2_2) / (-0.25)
let a_dac = -(y1_3 - (1 - e1)*x1_3 + g_c16*x2_3) / 0.5
let g_c0 = -(y1_9 - (1 - e1)*x1_9) / x2_9
let g_c31 = -(y1_11 - (1 - e1)*x1_11) / x2_11
let g_lp = -(y1_13 - (1 - e1)*x1_13) / x2_13
* int2: leak e2 from clocks 15-17 (int1 held at zero; c taken as 1 in the small x1 terms), then c by least squares
* over clocks 8-12, and clock 13 in lowpass
let c1g = 1
let q16 = (x2_16 - c1g*x1_16)/x2_15
let q17 = (x2_17 - c1g*x1_17)/x2_16
let e2 = 1 - sqrt(q16*q17)
let r8 = x2_8 - (1 - e2)*x2_7
let r9 = x2_9 - (1 - e2)*x2_8
let r10 = x2_10 - (1 - e2)*x2_9
let r11 = x2_11 - (1 - e2)*x2_10
let r12 = x2_12 - (1 - e2)*x2_11
let c_bp = (r8*x1_8 + r9*x1_9 + r10*x1_10 + r11*x1_11 + r12*x1_12) / (x1_8^2 + x1_9^2 + x1_10^2 + x1_11^2 + x1_12^2)
let c_lp = (x2_13 - (1 - e2)*x2_12) / x1_13
let leak1 = e1
let leak2 = e2
echo "x1: $&x1_2 $&y1_2 $&y1_3 $&x1_4 $&x1_7  x2[7] $&x2_7 x2[9] $&x2_9 x2[11] $&x2_11 x2[13] $&x2_13 x2[17] $&x2_17 idd $&idd"
if (idd > 2m) & (abs(y1_2 - x1_2) > 0.05) & (abs(y1_3 - x1_3) > 0.05) & (abs(x2_7) > 0.05) & (abs(x2_9) > 0.05) & (abs(x2_11) > 0.05) & (abs(x2_13) > 0.03)
  print a a_dac g_c0 g_c16 g_c31 g_lp c_bp c_lp leak1 leak2
else
  echo "coef: no figure (a step did not happen or the supply current is low)"
end
.endc
.end
