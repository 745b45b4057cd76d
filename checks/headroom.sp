LEYRA check headroom: the OTAs' tail and input-pair saturation margins inside the integrators
* What it does. Integrators 1 and 2 in their loop connection (int2 as int1's phase-1 load, 0.1 pF / 0.2 pF
* cap_cmim stand-ins for the summer's x1 / x2 caps, bandpass, trim code 16), clocks as the clock generator's
* outputs (pulse sources through 50 ohm, 100 ps edges, delayed copies 0.3 ns later), as in the settle1 bench.
* Ten idle clocks (bias and CMFB start-up), then two kicks of +0.25 V into x1, in clocks 11 and 15
* (u = +0.125 V differential sampled in phase 1, then the v = -1 DAC level from 1.0 ns into phase 2:
* a (u + 0.5) = 0.25), four clocks apart so that they add in the resonator's ring (c = 1, g = 2, period four
* clocks). The ideal ring, at the end of phase 2 of clock:
*        15     16     17     18
*   x1  +0.5   -0.5   -0.5   +0.5
*   x2   0     +0.5    0     -0.5
* so both OTAs pass through +-0.5 V of differential output. States, read at the end of phase 2 (24.4 ns into
* the clock, every OTA settled): start-up c2, c6; idle c10; ring c15, c16, c17, c18.
* In each state, from the devices' own operating values (PSP vds and vdss by device probe): the tail XPT's
* VSD and its margin VSD - |VDSAT|; the input pair's VSD - |VDSAT| (XP1a, XP1b: the worse); the output
* stage's worst margin (source loads XP3a/b, drivers XN2a/b) as a check of the swing; x1, x2 and their
* common modes.
* Prints each state's figures as <figure>_<state>_v (a meas line each), then for ota1 and ota2 the least
* over idle and the ring (c10 .. c18): <ota>_tail_vsd_v, <ota>_tail_margin_v, <ota>_pair_margin_v,
* <ota>_out_margin_v. No such figure if the ring did not reach 0.4 V in x1 and x2, or the OTAs draw no
* current.
* Sources: vcm 0.6 V and vcmi 0.3 V through 1 kohm with 20 pF (the bias cell's dividers stand-in), bias
* currents 20 uA sunk from each OTA, DAC plates from vrefp/vrefn levels through 250 ohm (the dac cell's
* switch), input through 1 kohm a side. Meant for ss_cold.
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
* input: u = +0.125 V differential around clocks 11 and 15's phase 1, else 0
vinp inps 0 pwl(0 0.6 273n 0.6 273.1n 0.6625 287n 0.6625 287.1n 0.6 373n 0.6 373.1n 0.6625 387n 0.6625 387.1n 0.6)
vinn inns 0 pwl(0 0.6 273n 0.6 273.1n 0.5375 287n 0.5375 287.1n 0.6 373n 0.6 373.1n 0.5375 387n 0.5375 387.1n 0.6)
rinp inps inp 1k
rinn inns inn 1k
* DAC plates: vcm, and the v = -1 level (dacp = 0.35, dacn = 0.85) from 1.0 ns into phase 2 of clocks 11
* and 15 until 0.3 ns after phase 2 ends (on p2d)
vdacp dacps 0 pwl(0 0.6 288.55n 0.6 288.65n 0.35 299.85n 0.35 299.95n 0.6 388.55n 0.6 388.65n 0.35 399.85n 0.35 399.95n 0.6)
vdacn dacns 0 pwl(0 0.6 288.55n 0.6 288.65n 0.85 299.85n 0.85 299.95n 0.6 388.55n 0.6 388.65n 0.85 399.85n 0.85 399.95n 0.6)
rdacp dacps dacp 250
rdacn dacns dacn 250
* controls: cal 0, rst 0, bandpass, trim code 16 (t4 = 1)
vlo lo 0 0
vhi hi 0 {vdd}
* clocks: p1 0.11 .. 12.0 ns, p2 12.6 .. 24.5 ns of each 25 ns clock; delayed copies 0.3 ns later
vp1 p1_s 0 pulse(0 {vdd} 0.01n 0.1n 0.1n 11.89n 25n)
rp1 p1_s p1 50
vp1b p1b_s 0 pulse({vdd} 0 0.01n 0.1n 0.1n 11.89n 25n)
rp1b p1b_s p1b 50
vp1d p1d_s 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 11.9n 25n)
rp1d p1d_s p1d 50
vp1db p1db_s 0 pulse({vdd} 0 0.3n 0.1n 0.1n 11.9n 25n)
rp1db p1db_s p1db 50
vp2 p2_s 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 11.9n 25n)
rp2 p2_s p2 50
vp2b p2b_s 0 pulse({vdd} 0 12.5n 0.1n 0.1n 11.9n 25n)
rp2b p2b_s p2b 50
vp2d p2d_s 0 pulse(0 {vdd} 12.8n 0.1n 0.1n 11.9n 25n)
rp2d p2d_s p2d 50
vp2db p2db_s 0 pulse({vdd} 0 12.8n 0.1n 0.1n 11.9n 25n)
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
.tran 10p 475n
.control
set num_threads=1
save x1p x1n x2p x2n vdd#branch
+ @n.xi1.xota.xpt.nsg13_lv_pmos[vds] @n.xi1.xota.xpt.nsg13_lv_pmos[vdss]
+ @n.xi1.xota.xp1a.nsg13_lv_pmos[vds] @n.xi1.xota.xp1a.nsg13_lv_pmos[vdss]
+ @n.xi1.xota.xp1b.nsg13_lv_pmos[vds] @n.xi1.xota.xp1b.nsg13_lv_pmos[vdss]
+ @n.xi1.xota.xp3a.nsg13_lv_pmos[vds] @n.xi1.xota.xp3a.nsg13_lv_pmos[vdss]
+ @n.xi1.xota.xp3b.nsg13_lv_pmos[vds] @n.xi1.xota.xp3b.nsg13_lv_pmos[vdss]
+ @n.xi1.xota.xn2a.nsg13_lv_nmos[vds] @n.xi1.xota.xn2a.nsg13_lv_nmos[vdss]
+ @n.xi1.xota.xn2b.nsg13_lv_nmos[vds] @n.xi1.xota.xn2b.nsg13_lv_nmos[vdss]
+ @n.xi2.xota.xpt.nsg13_lv_pmos[vds] @n.xi2.xota.xpt.nsg13_lv_pmos[vdss]
+ @n.xi2.xota.xp1a.nsg13_lv_pmos[vds] @n.xi2.xota.xp1a.nsg13_lv_pmos[vdss]
+ @n.xi2.xota.xp1b.nsg13_lv_pmos[vds] @n.xi2.xota.xp1b.nsg13_lv_pmos[vdss]
+ @n.xi2.xota.xp3a.nsg13_lv_pmos[vds] @n.xi2.xota.xp3a.nsg13_lv_pmos[vdss]
+ @n.xi2.xota.xp3b.nsg13_lv_pmos[vds] @n.xi2.xota.xp3b.nsg13_lv_pmos[vdss]
+ @n.xi2.xota.xn2a.nsg13_lv_nmos[vds] @n.xi2.xota.xn2a.nsg13_lv_nmos[vdss]
+ @n.xi2.xota.xn2b.nsg13_lv_nmos[vds] @n.xi2.xota.xn2b.nsg13_lv_nmos[vdss]
run
let idd = -mean(vdd#branch)
let w_x1 = v(x1p) - v(x1n)
let w_x2 = v(x2p) - v(x2n)
let w_x1cm = (v(x1p) + v(x1n)) / 2
let w_x2cm = (v(x2p) + v(x2n)) / 2
* margins: |vds| - |vdsat| of each device; a pair or an output stage takes its worse device
let w_ota1_tail_vsd = abs(@n.xi1.xota.xpt.nsg13_lv_pmos[vds])
let w_ota1_tail_margin = w_ota1_tail_vsd - abs(@n.xi1.xota.xpt.nsg13_lv_pmos[vdss])
let pa = abs(@n.xi1.xota.xp1a.nsg13_lv_pmos[vds]) - abs(@n.xi1.xota.xp1a.nsg13_lv_pmos[vdss])
let pb = abs(@n.xi1.xota.xp1b.nsg13_lv_pmos[vds]) - abs(@n.xi1.xota.xp1b.nsg13_lv_pmos[vdss])
let w_ota1_pair_margin = (pa lt pb) * pa + (pa ge pb) * pb
let oa = abs(@n.xi1.xota.xp3a.nsg13_lv_pmos[vds]) - abs(@n.xi1.xota.xp3a.nsg13_lv_pmos[vdss])
let ob = abs(@n.xi1.xota.xp3b.nsg13_lv_pmos[vds]) - abs(@n.xi1.xota.xp3b.nsg13_lv_pmos[vdss])
let oc = abs(@n.xi1.xota.xn2a.nsg13_lv_nmos[vds]) - abs(@n.xi1.xota.xn2a.nsg13_lv_nmos[vdss])
let od = abs(@n.xi1.xota.xn2b.nsg13_lv_nmos[vds]) - abs(@n.xi1.xota.xn2b.nsg13_lv_nmos[vdss])
let oa = (oa lt ob) * oa + (oa ge ob) * ob
let oc = (oc lt od) * oc + (oc ge od) * od
let w_ota1_out_margin = (oa lt oc) * oa + (oa ge oc) * oc
let w_ota2_tail_vsd = abs(@n.xi2.xota.xpt.nsg13_lv_pmos[vds])
let w_ota2_tail_margin = w_ota2_tail_vsd - abs(@n.xi2.xota.xpt.nsg13_lv_pmos[vdss])
let pa = abs(@n.xi2.xota.xp1a.nsg13_lv_pmos[vds]) - abs(@n.xi2.xota.xp1a.nsg13_lv_pmos[vdss])
let pb = abs(@n.xi2.xota.xp1b.nsg13_lv_pmos[vds]) - abs(@n.xi2.xota.xp1b.nsg13_lv_pmos[vdss])
let w_ota2_pair_margin = (pa lt pb) * pa + (pa ge pb) * pb
let oa = abs(@n.xi2.xota.xp3a.nsg13_lv_pmos[vds]) - abs(@n.xi2.xota.xp3a.nsg13_lv_pmos[vdss])
let ob = abs(@n.xi2.xota.xp3b.nsg13_lv_pmos[vds]) - abs(@n.xi2.xota.xp3b.nsg13_lv_pmos[vdss])
let oc = abs(@n.xi2.xota.xn2a.nsg13_lv_nmos[vds]) - abs(@n.xi2.xota.xn2a.nsg13_lv_nmos[vdss])
let od = abs(@n.xi2.xota.xn2b.nsg13_lv_nmos[vds]) - abs(@n.xi2.xota.xn2b.nsg13_lv_nmos[vdss])
let oa = (oa lt ob) * oa + (oa ge ob) * ob
let oc = (oc lt od) * oc + (oc ge od) * od
let w_ota2_out_margin = (oa lt oc) * oa + (oa ge oc) * oc
* the states, each read 24.4 ns into its clock (the end of phase 2); a state's name carries the unit, so
* that its figures print as <figure>_<state>_v
set states = ( c2_v c6_v c10_v c15_v c16_v c17_v c18_v )
compose tread values 74.4n 174.4n 274.4n 399.4n 424.4n 449.4n 474.4n
let k = 0
let x1max = 0
let x2max = 0
let ota1_tail_vsd_v = 10
let ota1_tail_margin_v = 10
let ota1_pair_margin_v = 10
let ota1_out_margin_v = 10
let ota2_tail_vsd_v = 10
let ota2_tail_margin_v = 10
let ota2_pair_margin_v = 10
let ota2_out_margin_v = 10
foreach s $states
  let tt = tread[k]
  meas tran x1_$s find w_x1 at=$&tt
  meas tran x2_$s find w_x2 at=$&tt
  meas tran x1cm_$s find w_x1cm at=$&tt
  meas tran x2cm_$s find w_x2cm at=$&tt
  meas tran ota1_tail_vsd_$s find w_ota1_tail_vsd at=$&tt
  meas tran ota1_tail_margin_$s find w_ota1_tail_margin at=$&tt
  meas tran ota1_pair_margin_$s find w_ota1_pair_margin at=$&tt
  meas tran ota1_out_margin_$s find w_ota1_out_margin at=$&tt
  meas tran ota2_tail_vsd_$s find w_ota2_tail_vsd at=$&tt
  meas tran ota2_tail_margin_$s find w_ota2_tail_margin at=$&tt
  meas tran ota2_pair_margin_$s find w_ota2_pair_margin at=$&tt
  meas tran ota2_out_margin_$s find w_ota2_out_margin at=$&tt
  let a = abs(x1_$s)
  let b = abs(x2_$s)
  if a > x1max
    let x1max = a
  end
  if b > x2max
    let x2max = b
  end
  if k >= 2
    let a = ota1_tail_vsd_$s
    if a < ota1_tail_vsd_v
      let ota1_tail_vsd_v = a
    end
    let a = ota1_tail_margin_$s
    if a < ota1_tail_margin_v
      let ota1_tail_margin_v = a
    end
    let a = ota1_pair_margin_$s
    if a < ota1_pair_margin_v
      let ota1_pair_margin_v = a
    end
    let a = ota1_out_margin_$s
    if a < ota1_out_margin_v
      let ota1_out_margin_v = a
    end
    let a = ota2_tail_vsd_$s
    if a < ota2_tail_vsd_v
      let ota2_tail_vsd_v = a
    end
    let a = ota2_tail_margin_$s
    if a < ota2_tail_margin_v
      let ota2_tail_margin_v = a
    end
    let a = ota2_pair_margin_$s
    if a < ota2_pair_margin_v
      let ota2_pair_margin_v = a
    end
    let a = ota2_out_margin_$s
    if a < ota2_out_margin_v
      let ota2_out_margin_v = a
    end
  end
  let k = k + 1
end
echo "supply current $&idd A, largest x1 $&x1max V, largest x2 $&x2max V"
if (idd > 1m) & (x1max > 0.4) & (x2max > 0.4)
  echo "ota1_tail_vsd_v = $&ota1_tail_vsd_v"
  echo "ota1_tail_margin_v = $&ota1_tail_margin_v"
  echo "ota1_pair_margin_v = $&ota1_pair_margin_v"
  echo "ota1_out_margin_v = $&ota1_out_margin_v"
  echo "ota2_tail_vsd_v = $&ota2_tail_vsd_v"
  echo "ota2_tail_margin_v = $&ota2_tail_margin_v"
  echo "ota2_pair_margin_v = $&ota2_pair_margin_v"
  echo "ota2_out_margin_v = $&ota2_out_margin_v"
else
  echo "headroom: no figure (the ring did not reach 0.4 V, or the OTAs draw no current)"
end
.endc
.end
