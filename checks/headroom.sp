LEYRA check headroom: the OTAs' tail and input-pair saturation margins inside the integrators
* CELLS
.include $ROOT/cells/int1.sp
.include $ROOT/cells/int2.sp
* SUPPLIES, COMMON MODES, BIAS
vdd vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k
ccm vcm 0 20p
vcmis vcmis 0 0.3
rcmi vcmis vcmi 1k
ccmi vcmi 0 20p
iib1 ib1 0 20u
iib2 ib2 0 20u
* INPUT, +0.125 V IN CLOCKS 11 AND 15
vinp inps 0 pwl(0 0.6 273n 0.6 273.1n 0.6625 287n 0.6625 287.1n 0.6 373n 0.6 373.1n 0.6625 387n 0.6625 387.1n 0.6)
vinn inns 0 pwl(0 0.6 273n 0.6 273.1n 0.5375 287n 0.5375 287.1n 0.6 373n 0.6 373.1n 0.5375 387n 0.5375 387.1n 0.6)
rinp inps inp 1k
rinn inns inn 1k
* DAC PLATES, V = -1 IN CLOCKS 11 AND 15
vdacp dacps 0 pwl(0 0.6 288.55n 0.6 288.65n 0.35 299.85n 0.35 299.95n 0.6 388.55n 0.6 388.65n 0.35 399.85n 0.35 399.95n 0.6)
vdacn dacns 0 pwl(0 0.6 288.55n 0.6 288.65n 0.85 299.85n 0.85 299.95n 0.6 388.55n 0.6 388.65n 0.85 399.85n 0.85 399.95n 0.6)
rdacp dacps dacp 250
rdacn dacns dacn 250
* CONTROLS, CODE 16
vlo lo 0 0
vhi hi 0 {vdd}
* CLOCKS AS THE CLOCK GENERATOR'S, 0.3 NS DELAYED COPIES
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
* SUMMER STAND-INS
xsx1p x1p 0 cap_cmim w=8.11u l=8.11u
xsx1n x1n 0 cap_cmim w=8.11u l=8.11u
xsx2p x2p 0 cap_cmim w=11.49u l=11.49u
xsx2n x2n 0 cap_cmim w=11.49u l=11.49u
.option method=gear reltol=1e-4
* The summing and CMFB control nodes float in DC: 1 Tohm shunts and starting voltages.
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
* margins |vds| - |vdsat|, the worse device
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
* states, read at the end of phase 2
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
