LEYRA check branch: integrator 1's input branch, its third harmonic and the input short's isolation
* What it does. Integrator 1 alone (bandpass, trim code 16) with x2p = x2n and dacp = dacn held at vcm, so
* that it adds a u[n] to x1 each clock (the difference of successive x1 samples is the sampled input). The
* clock generator makes its eight clocks from ideal-edge phi1 / phi2 through 50 ohm (as the bench pins give
* them: 100 ps edges, phi1 rising at 0.55 ns + n 25 ns). The input is a -6 dBFS tone, 0.125 V a side in
* antiphase around 0.6 V through 1 kohm a side, at bin 17 of 64 clocks (10.625 MHz); over a period its sum
* is zero, so x1 stays within a few hundred mV (printed). Two runs of one netlist: cal = 0 (normal), then
* cal = 1 (the input series switches open, Cs1's outer plates on vcm; design review R13).
* Writes normal.txt and cal.txt (time, x1 differential); the post script (the branch measure) takes clocks
* 24 to 88 and prints branch_a (the branch's gain, about 0.4), hd3_dbc and isolation_db (normal tone over
* the tone that leaks in cal). The deck prints x1_peak_normal_v and x1_peak_cal_v; no figure and no cal
* record if the OTA draws no current.
* Sources: vdd for integrator 1, vddc for the clock generator; vcm 0.6 V and vcmi 0.3 V through 1 kohm with
* 20 pF (the bias cell's dividers stand-in), bias current 20 uA sunk from the OTA; x2 from a 0.6 V source
* through 100 ohm (integrator 2's output stand-in); DAC plates from a 0.6 V source through 1 kohm (the dac
* cell's vcm switch); 0.1 pF cap_cmim stand-ins for the summer's x1 caps. Meant for tt (and any corner).
.include $ROOT/cells/int1.sp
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
* input: -6 dBFS, 0.125 V a side in antiphase at 17 / 64 of the clock, through 1 kohm a side
vinp inps 0 sin(0.6 0.125 10.625meg 0 0 0)
vinn inns 0 sin(0.6 0.125 10.625meg 0 0 180)
rinp inps inp 1k
rinn inns inn 1k
* x2 and the DAC plates held at the common mode
vx2 x2s 0 0.6
rx2p x2s x2p 100
rx2n x2s x2n 100
vdac dacs 0 0.6
rdacp dacs dacp 1k
rdacn dacs dacn 1k
* controls: cal from the parameter calv, rst 0, bandpass, trim code 16 (t4 = 1), clock enable
vcal cal 0 {calv * vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* bench clock phases through 50 ohm into the clock generator
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
xck phi1 phi2 hi p1 p1b p1d p1db p2 p2b p2d p2db clkc vddc 0 clkgen
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db cal lo hi hi lo lo lo lo vdd 0 int1
* summer stand-ins
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
.option method=gear reltol=1e-4
* the summing nodes and the CMFB control node float in DC (caps only): a 1 Tohm shunt on every node makes
* the operating point solvable, and the summing nodes start at vcmi, vctl mid-range
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi1.xb)=0.3 v(xi1.xota.vctl)=0.45
* clocks 0 .. 88; clock 88's x1 is read at 2211.55 ns. The first clocks carry the start-up from the
* operating point (x1 steps of 13, 5.6, 6.4, 4.5 .. mV, decaying to a steady 0.12 mV a clock by clock 20 at
* tt): in a 64-clock record they spread over every bin, so the record starts at clock 24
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
* the next run is a new plot: keep this one's figures as variables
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
