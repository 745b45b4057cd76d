LEYRA check leak2: int2's own leak with an ideal x1, and how much of its step arrives after the read point
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
* SUPPLIES AND CLOCKS
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
iib1 ib1 0 20u
iib2 ib2 0 20u
vinp inp 0 0.6
vinn inn 0 0.6
vlo lo 0 0
vhi hi 0 {vdd}
vp1 phi1s 0 pulse(0 {vdd} 0.01n 0.1n 0.1n 11.9n 25n)
rp1 phi1s phi1 50
vp2 phi2s 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 11.9n 25n)
rp2 phi2s phi2 50
xclk phi1 phi2 hi p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
* X1 IDEAL
* +0.2 V in clock 2, -0.4 V in clock 10, 0 otherwise, set in the phase 2 before, through 100 ohm
vx1p x1ps 0 pwl(0 0.6 40n 0.6 40.5n 0.7 65n 0.7 65.5n 0.6 240n 0.6 240.5n 0.4 265n 0.4 265.5n 0.6)
vx1n x1ns 0 pwl(0 0.6 40n 0.6 40.5n 0.5 65n 0.5 65.5n 0.6 240n 0.6 240.5n 0.8 265n 0.8 265.5n 0.6)
rx1p x1ps x1p 100
rx1n x1ns x1n 100
* CIRCUIT
* int1 held in reset, its outputs apart: only its g branch (code 16) loads x2, as in the loop
xi1 inp inn y1p y1n x2p x2n vcm vcm vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db hi hi hi hi lo lo lo lo vdd 0 int1
xi2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd 0 int2
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u  ; summer stand-in
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
.option method=gear reltol=1e-4
.tran 10p 450n
.control
set num_threads=1
save x2p x2n vdd#branch
run
let x2 = v(x2p) - v(x2n)
let idd = -mean(vdd#branch)
* read points 11.1 ns into phi1, as the rings read them
meas tran p3 find x2 at=86.1n
meas tran p9 find x2 at=236.1n
meas tran n11 find x2 at=286.1n
meas tran n17 find x2 at=436.1n
* clock 2's step: at the read point, at the end of phi1, settled in phi2
meas tran s_read find x2 at=61.1n
meas tran s_end find x2 at=61.9n
meas tran s_fin find x2 at=68n
let alpha = ((p9 - n17) / (p3 - n11))^(1/6)
let leak2_hold = 1 - alpha
let late_read_pct = 100 * (s_fin - s_read) / s_fin
let late_end_pct = 100 * (s_fin - s_end) / s_fin
echo "x2: $&s_read $&s_end $&s_fin  p3 $&p3 p9 $&p9 n11 $&n11 n17 $&n17  idd $&idd"
if (idd gt 2m) & (s_fin gt 0.15) & (s_fin lt 0.25) & (n11 lt -0.15)
  print leak2_hold late_read_pct late_end_pct
else
  echo "leak2: no figure (a step did not happen or the supply current is low)"
end
.endc
.end
