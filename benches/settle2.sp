LEYRA settle2: integrator 2 settling to 0.1 % of its largest step, in its loop load
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
.include $ROOT/cells/ota2.sp
.include $ROOT/cells/clkgen.sp
.include $ROOT/cells/comp.sp
.include $ROOT/cells/dac.sp
.include $ROOT/cells/ffsum.sp
vdd vdd 0 {vdd}
* BIAS AND REFERENCES
* bias cell stand-ins
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
vrp vrps 0 0.85
rrp vrps vrefp 10
vrn vrns 0 0.35
rrn vrns vrefn 10
iib1 ib1 0 20u
iib2 ib2 0 20u
* INPUT
vinp inps 0 0.6
vinn inns 0 0.6
rinp inps inp 1k
rinn inns inn 1k
* COMPARATOR INPUT
* 1 mV, + at clock 11's strobe, - at clock 12's
vyp yps 0 pwl(0n 0.5995 280n 0.5995 280.1n 0.6005 305n 0.6005 305.1n 0.5995)
vyn yns 0 pwl(0n 0.6005 280n 0.6005 280.1n 0.5995 305n 0.5995 305.1n 0.6005)
ryp yps yp 1k
ryn yns yn 1k
cyp yp 0 0.45p
cyn yn 0 0.45p
* CONTROLS
* int1 converting at code 16; dac in cal but clocks 11 and 12
vlo lo 0 0
vhi hi 0 {vdd}
vcal cals 0 pwl(0n {vdd} 280n {vdd} 280.1n 0 327n 0 327.1n {vdd})
rcal cals cald 100
* CLOCKS
* phi1 is high from the start, so that the comparator sits in reset at the operating point.
vp1 phi1s 0 pwl(0n {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 50n 0 50.1n {vdd} 62n {vdd} 62.1n 0 75n 0 75.1n {vdd} 87n {vdd} 87.1n 0 100n 0 100.1n {vdd} 112n {vdd} 112.1n 0 125n 0 125.1n {vdd} 137n {vdd} 137.1n 0 150n 0 150.1n {vdd} 162n {vdd} 162.1n 0 175n 0 175.1n {vdd} 187n {vdd} 187.1n 0 200n 0 200.1n {vdd} 212n {vdd} 212.1n 0 225n 0 225.1n {vdd} 237n {vdd} 237.1n 0 250n 0 250.1n {vdd} 262n {vdd} 262.1n 0 275n 0 275.1n {vdd} 287n {vdd} 287.1n 0 300n 0 300.1n {vdd} 312n {vdd} 312.1n 0 325n 0 325.1n {vdd} 366n {vdd} 366.1n 0 366.6n 0)
rp1 phi1s phi1 50
vp2 phi2s 0 pwl(0n 0 12.5n 0 12.6n {vdd} 24.5n {vdd} 24.6n 0 37.5n 0 37.6n {vdd} 49.5n {vdd} 49.6n 0 62.5n 0 62.6n {vdd} 74.5n {vdd} 74.6n 0 87.5n 0 87.6n {vdd} 99.5n {vdd} 99.6n 0 112.5n 0 112.6n {vdd} 124.5n {vdd} 124.6n 0 137.5n 0 137.6n {vdd} 149.5n {vdd} 149.6n 0 162.5n 0 162.6n {vdd} 174.5n {vdd} 174.6n 0 187.5n 0 187.6n {vdd} 199.5n {vdd} 199.6n 0 212.5n 0 212.6n {vdd} 224.5n {vdd} 224.6n 0 237.5n 0 237.6n {vdd} 249.5n {vdd} 249.6n 0 262.5n 0 262.6n {vdd} 274.5n {vdd} 274.6n 0 287.5n 0 287.6n {vdd} 299.5n {vdd} 299.6n 0 312.5n 0 312.6n {vdd} 324.5n {vdd} 324.6n 0 366.6n 0)
rp2 phi2s phi2 50
xclk phi1 phi2 hi p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
* CIRCUIT
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd 0 int1
xi2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd 0 int2
xcmp yp yn clkc v vb rdy vdd 0 comp
xdac v vb rdy lo cald vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dac
* SUMMER
xsum inp inn x1p x1n x2p x2n ysp ysn vcm p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd 0 ffsum
xw_ysp ysp 0 cparasitic c=5f
xw_ysn ysn 0 cparasitic c=5f
* WIRE LOADS OF THE CORE
xw_dacp dacp 0 cparasitic c=10f
xw_dacn dacn 0 cparasitic c=10f
xw_v v 0 cparasitic c=10f
xw_vb vb 0 cparasitic c=5f
xw_rdy rdy 0 cparasitic c=5f
xw_clkc clkc 0 cparasitic c=10f
xw_p1 p1 0 cparasitic c=30f
xw_p1b p1b 0 cparasitic c=30f
xw_p1d p1d 0 cparasitic c=30f
xw_p1db p1db 0 cparasitic c=30f
xw_p2 p2 0 cparasitic c=30f
xw_p2b p2b 0 cparasitic c=30f
xw_p2d p2d 0 cparasitic c=30f
xw_p2db p2db 0 cparasitic c=30f
* PROBE, SETTINGS
bp1h p1h 0 v = v(p1) - 0.5 * v(vdd)
.option method=gear reltol=1e-4 klu
* The summing and CMFB control nodes float in DC: 1 Tohm shunts and starting voltages.
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3 v(xi1.xb)=0.3 v(xi1.xota.vctl)=0.45 v(xi2.xota.vctl)=0.45
* The SR latch is bistable: started at v = 0.
.ic v(xcmp.vi)=0 v(xcmp.vbi)={vdd}
.tran 10p 366.6n
.control
set num_threads=1
save x1p x1n x2p x2n p1h vdd#branch
run
linearize
let idd = -mean(vdd#branch)
let x2 = v(x2p) - v(x2n)
let x1 = v(x1p) - v(x1n)
meas tran tp1 when v(p1h)=0 rise=1 td=322n
let ta = tp1 - 0.2n
let tf = tp1 + 39.6n
meas tran x2a find x2 at=$&ta
meas tran x2f find x2 at=$&tf
meas tran x1t find x1 at=$&ta
let step = x2f - x2a
let tol = 1e-3 * abs(step)
let out = (abs(x2 - x2f) gt tol) * (time ge tp1) * (time le tf) * time
let tlast = vecmax(out)
let t_ns = (tlast - tp1) * 1e9
echo "step_v = $&step  x2_before = $&x2a  x1 = $&x1t  idd = $&idd"
if (idd gt 1m) & (step gt 0.3) & (step lt 0.5)
  print t_ns
else
  echo "settle2: no figure (step or supply current out of range)"
end
.endc
.end
