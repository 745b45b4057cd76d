LEYRA check branch: integrator 1's input branch, its third harmonic and the input short's isolation
* CELLS
.include $ROOT/cells/int1.sp
* SUPPLIES, COMMON MODES, BIAS
.param calv = 0
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
iib1 ib1 0 20u
* INPUT, -6 DBFS AT BIN 17 OF 64
vinp inps 0 sin(0.6 0.125 10.625meg 0 0 0)
vinn inns 0 sin(0.6 0.125 10.625meg 0 0 180)
rinp inps inp 1k
rinn inns inn 1k
* X2 AND DAC PLATES AT THE COMMON MODE
vx2 x2s 0 0.6
rx2p x2s x2p 100
rx2n x2s x2n 100
vdac dacs 0 0.6
rdacp dacs dacp 1k
rdacn dacs dacn 1k
* CONTROLS, CAL FROM CALV
vcal cal 0 {calv * vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* CLOCK GENERATOR
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
xck phi1 phi2 hi p1 p1b p1d p1db p2 p2b p2d p2db clkc vddc 0 clkgen
* INTEGRATOR 1
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db cal lo hi hi lo lo lo lo vdd 0 int1
* SUMMER STAND-INS
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
* SETTINGS
.option method=gear reltol=1e-4
* The summing and CMFB control nodes float in DC: 1 Tohm shunts and starting voltages.
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi1.xb)=0.3 v(xi1.xota.vctl)=0.45
* Clocks 0 to 88; the record starts at clock 24, after the start-up from the operating point.
.tran 50p 2212n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n vdd#branch
run
let idd = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
let pk = vecmax(abs(x1))
wrdata normal.txt x1
* the next run is a new plot: keep the figures
set iddn = "$&idd"
set pkn = "$&pk"
alterparam calv=1
reset
run
let iddc = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
let pkc = vecmax(abs(x1))
let iddn = $iddn
let pkn = $pkn
echo "supply current of integrator 1: $&iddn A (normal), $&iddc A (cal)"
if (iddn > 1m) & (iddc > 1m)
  wrdata cal.txt x1
  echo "x1_peak_normal_v = $&pkn"
  echo "x1_peak_cal_v = $&pkc"
else
  echo "branch: no figure (the OTA draws no current)"
end
.endc
.end
