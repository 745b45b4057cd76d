LEYRA settle1: integrator 1 settling to 0.1 % of its largest step, in its loop load
* What it does. Integrator 1 with integrator 2 as its phase-1 load and 0.1 pF cap_cmim stand-ins for the
* summer's x1 caps (0.2 pF for x2), clocks as the clock generator's outputs (pulse sources through 50 ohm,
* 100 ps edges, 0.5 ns gap, delayed copies 0.3 ns later). Clocks 0-2 idle; clock 3 puts the v = +1 DAC level
* in phase 2, so x1 = -a * 0.5 V = -0.2 V; in clock 4 integrator 2 takes x2 = x1 = -0.2 V in phase 1 while
* Cs1 samples u = +0.25 V; in its phase 2 (held 40 ns for the final value) the DAC's v = -1 level
* arrives 1.0 ns after phase 2 starts (the comparator's delay, design review R12). The step is
* a (u - v) - g x2 = 0.4 (0.25 + 0.5) + 2 (0.2) = 0.70 V differential (R14).
* t_ns: from the start of phase 2 (bench phi2 at 50 %) to the last time x1 is outside +-0.1 % of the step
* around its final value. No figure if the step is not within 0.6 .. 0.8 V or the OTAs draw no current.
* Sources: vcm 0.6 V and vcmi 0.3 V through 1 kohm with 20 pF (the bias cell's dividers stand-in);
* DAC plates from vrefp/vrefn levels through 250 ohm (the dac cell's switch); input through 1 kohm a side.
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
* bias currents sunk from the OTAs (bias cell stand-in)
iib1 ib1 0 20u
iib2 ib2 0 20u
* input u = 0 until clock 4, then +0.25 V differential
vinp inps 0 pwl(0 0.6 100n 0.6 101n 0.725)
vinn inns 0 pwl(0 0.6 100n 0.6 101n 0.475)
rinp inps inp 1k
rinn inns inn 1k
* DAC plates: vcm, then v = +1 (dacp = 0.85, dacn = 0.35) in clock 3's phase 2, back to vcm 0.3 ns after
* phase 2 ends (on p2d, after the OTA-side switches have opened),
* then v = -1 from 1.0 ns into clock 4's phase 2
vdacp dacps 0 pwl(0 0.6 88.55n 0.6 88.65n 0.85 99.85n 0.85 99.95n 0.6 113.55n 0.6 113.65n 0.35)
vdacn dacns 0 pwl(0 0.6 88.55n 0.6 88.65n 0.35 99.85n 0.35 99.95n 0.6 113.55n 0.6 113.65n 0.85)
rdacp dacps dacp 250
rdacn dacns dacn 250
* controls: cal 0, rst 0, bandpass, trim code 16 (t4 = 1)
vlo lo 0 0
vhi hi 0 {vdd}
* clocks: p1 p1b p1d p1db p2 p2b p2d p2db through 50 ohm
vp1 p1_s 0 pwl(0n 0 0.01n 0 0.11n {vdd} 12n {vdd} 12.1n 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 50n 0 50.1n {vdd} 62n {vdd} 62.1n 0 75n 0 75.1n {vdd} 87n {vdd} 87.1n 0 100n 0 100.1n {vdd} 112n {vdd} 112.1n 0 153.05n 0)
rp1 p1_s p1 50
vp1b p1b_s 0 pwl(0n {vdd} 0.01n {vdd} 0.11n 0 12n 0 12.1n {vdd} 25n {vdd} 25.1n 0 37n 0 37.1n {vdd} 50n {vdd} 50.1n 0 62n 0 62.1n {vdd} 75n {vdd} 75.1n 0 87n 0 87.1n {vdd} 100n {vdd} 100.1n 0 112n 0 112.1n {vdd} 153.05n {vdd})
rp1b p1b_s p1b 50
vp1d p1d_s 0 pwl(0n 0 0.3n 0 0.4n {vdd} 12.3n {vdd} 12.4n 0 25.3n 0 25.4n {vdd} 37.3n {vdd} 37.4n 0 50.3n 0 50.4n {vdd} 62.3n {vdd} 62.4n 0 75.3n 0 75.4n {vdd} 87.3n {vdd} 87.4n 0 100.3n 0 100.4n {vdd} 112.3n {vdd} 112.4n 0 153.05n 0)
rp1d p1d_s p1d 50
vp1db p1db_s 0 pwl(0n {vdd} 0.3n {vdd} 0.4n 0 12.3n 0 12.4n {vdd} 25.3n {vdd} 25.4n 0 37.3n 0 37.4n {vdd} 50.3n {vdd} 50.4n 0 62.3n 0 62.4n {vdd} 75.3n {vdd} 75.4n 0 87.3n 0 87.4n {vdd} 100.3n {vdd} 100.4n 0 112.3n 0 112.4n {vdd} 153.05n {vdd})
rp1db p1db_s p1db 50
vp2 p2_s 0 pwl(0n 0 12.5n 0 12.6n {vdd} 24.5n {vdd} 24.6n 0 37.5n 0 37.6n {vdd} 49.5n {vdd} 49.6n 0 62.5n 0 62.6n {vdd} 74.5n {vdd} 74.6n 0 87.5n 0 87.6n {vdd} 99.5n {vdd} 99.6n 0 112.5n 0 112.6n {vdd} 152.5n {vdd} 152.6n 0 153.05n 0)
rp2 p2_s p2 50
vp2b p2b_s 0 pwl(0n {vdd} 12.5n {vdd} 12.6n 0 24.5n 0 24.6n {vdd} 37.5n {vdd} 37.6n 0 49.5n 0 49.6n {vdd} 62.5n {vdd} 62.6n 0 74.5n 0 74.6n {vdd} 87.5n {vdd} 87.6n 0 99.5n 0 99.6n {vdd} 112.5n {vdd} 112.6n 0 152.5n 0 152.6n {vdd} 153.05n {vdd})
rp2b p2b_s p2b 50
vp2d p2d_s 0 pwl(0n 0 12.8n 0 12.9n {vdd} 24.8n {vdd} 24.9n 0 37.8n 0 37.9n {vdd} 49.8n {vdd} 49.9n 0 62.8n 0 62.9n {vdd} 74.8n {vdd} 74.9n 0 87.8n 0 87.9n {vdd} 99.8n {vdd} 99.9n 0 112.8n 0 112.9n {vdd} 152.8n {vdd} 152.9n 0 153.05n 0)
rp2d p2d_s p2d 50
vp2db p2db_s 0 pwl(0n {vdd} 12.8n {vdd} 12.9n 0 24.8n 0 24.9n {vdd} 37.8n {vdd} 37.9n 0 49.8n 0 49.9n {vdd} 62.8n {vdd} 62.9n 0 74.8n 0 74.9n {vdd} 87.8n {vdd} 87.9n 0 99.8n 0 99.9n {vdd} 112.8n {vdd} 112.9n 0 152.8n 0 152.9n {vdd} 153.05n {vdd})
rp2db p2db_s p2db 50
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd 0 int1
xi2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd 0 int2
* summer stand-ins
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
.option method=gear reltol=1e-4
* the summing nodes and the CMFB control nodes float in DC (caps only): a 1 Tohm shunt on every node
* makes the operating point solvable, and the summing nodes start at vcmi, vctl mid-range
.option rshunt=1e12
.ic v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3 v(xi1.xb)=0.3 v(xi1.xota.vctl)=0.45 v(xi2.xota.vctl)=0.45
.tran 10p 153.05n
.control
set num_threads=1
save x1p x1n x2p x2n vdd#branch
run
linearize
let idd = -mean(vdd#branch)
let x1 = v(x1p) - v(x1n)
meas tran x1a find x1 at=112.35n
meas tran x1f find x1 at=152.15n
let step = x1f - x1a
let tol = 1e-3 * abs(step)
let out = (abs(x1 - x1f) gt tol) * (time ge 112.55n) * (time le 152.15n) * time
let tlast = vecmax(out)
let t_ns = (tlast - 112.55n) * 1e9
echo "step_v = $&step  x1_before = $&x1a  idd = $&idd"
if (idd > 1m) & (step > 0.6) & (step < 0.8)
  print t_ns
else
  echo "settle1: no figure (step or supply current out of range)"
end
.endc
.end
