* LEYRA model bench: input branch's cubic, integrator 1 alone
* SUPPLIES, COMMON MODES, BIAS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
.param tsign=1
vcms cms 0 0.6
rcm cms vcm 1k
ccm vcm 0 20p
vcmis cmis 0 0.3
rcmi cmis vcmi 1k
ccmi vcmi 0 20p
iib1 ib1 0 20u
* INPUT, -6 DBFS, ONCE WITH EACH SIGN
* Half the difference of the two runs keeps the odd orders and drops the start-up from the operating point.
vinp ips 0 sin(0.6 {0.125*tsign} {{TONE_HZ}} 0 0 0)
vinn ins 0 sin(0.6 {0.125*tsign} {{TONE_HZ}} 0 0 180)
rinp ips inp 1k
rinn ins inn 1k
* X2 AND DAC PLATES AT THE COMMON MODE
vx2 x2s 0 0.6
rx2p x2s x2p 100
rx2n x2s x2n 100
vdac dacs 0 0.6
rdacp dacs dacp 1k
rdacn dacs dacn 1k
* CONTROLS
vlo lo 0 0
vhi hi 0 {vdd}
* CLOCK GENERATOR
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
xck phi1 phi2 hi p1 p1b p1d p1db p2 p2b p2d p2db clkc vddc 0 clkgen
* INTEGRATOR 1
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd 0 int1
* SUMMER STAND-INS
cs1p x1p 0 0.1p
cs1n x1n 0 0.1p
* SETTINGS
.option {{OPTIONS}}
* The summing and CMFB control nodes float in DC: 1 Tohm shunts and starting voltages.
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi1.xb)=0.3 v({{OTA1}}vctl)=0.45
.tran 0.1n {{TSTOP}} 0 {{TMAX}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n vdd#branch
run
let iddp = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
wrdata branch_plus.txt x1
* the next run is a new plot: keep the figure
set iddp = "$&iddp"
alterparam tsign=-1
reset
run
let iddm = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
wrdata branch_minus.txt x1
let iddp = $iddp
echo "idd_plus = $&iddp"
echo "idd_minus = $&iddm"
.endc
