LEYRA comp: comparator decision time, rdy, DAC levels and settling, summer attenuation, offset
* CLOCKS

vdd vdd 0 {vdd}
vp1 a1 0 pulse(0 {vdd} 0.4n 100p 100p 11.9n 25n)
vp2 a2 0 pulse(0 {vdd} 12.9n 100p 100p 11.9n 25n)
r1 a1 phi1 50
r2 a2 phi2 50
ven aen 0 {vdd}
ren aen en 50
xg phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
xl1 p1 0 cparasitic c=150f
xl2 p1b 0 cparasitic c=150f
xl3 p1d 0 cparasitic c=150f
xl4 p1db 0 cparasitic c=150f
xl5 p2 0 cparasitic c=150f
xl6 p2b 0 cparasitic c=150f
xl7 p2d 0 cparasitic c=150f
xl8 p2db 0 cparasitic c=150f
xl9 clkc 0 cparasitic c=20f
* REFERENCES AND VCM AS THE BIAS CELL GIVES THEM
vrp rpx 0 0.85
rrp rpx vrefp 10
xcrp vrefp 0 cap_cmim w=81.6u l=81.6u
vrn rnx 0 0.35
rrn rnx vrefn 10
xcrn vrefn 0 cap_cmim w=81.6u l=81.6u
vcmx cmx 0 0.6
rcm cmx vcm 3.5k
xccm vcm 0 cap_cmim w=63.2u l=63.2u

* SECTION A, COMPARATOR AND DAC
vya yax 0 pwl(0n 0.6005 28n 0.6005 28.1n 0.5995 53n 0.5995 53.1n 0.6005 78n 0.6005 78.1n 0.55 103n 0.55 103.1n 0.65 128n 0.65 128.1n 0.55 153n 0.55 153.1n 0.65 178n 0.65 178.1n 0.5995)
vyb ybx 0 pwl(0n 0.5995 28n 0.5995 28.1n 0.6005 53n 0.6005 53.1n 0.5995 78n 0.5995 78.1n 0.65 103n 0.65 103.1n 0.55 128n 0.55 128.1n 0.65 153n 0.65 153.1n 0.55 178n 0.55 178.1n 0.6005)
* cal and kick change 1 ns into phi1
vcala calax 0 pwl(0n {0} 26n {0} 26.1n {0} 51n {0} 51.1n {0} 76n {0} 76.1n {0} 101n {0} 101.1n {0} 126n {0} 126.1n {vdd} 151n {vdd} 151.1n {vdd} 176n {vdd} 176.1n {0})
rya yax ypa 1k
ryb ybx yna 1k
xcya ypa 0 cparasitic c=450f
xcyb yna 0 cparasitic c=450f
rcala calax cala 50
rkia kiax kicka 50
xca ypa yna clkc va vba rdya vdd 0 comp
xwa va 0 cparasitic c=50f
xwb vba 0 cparasitic c=50f
xwr rdya 0 cparasitic c=50f
xda va vba rdya kicka cala vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dac
xdp dacp vgp cap_cmim w=11.5u l=11.5u
xdn dacn vgn cap_cmim w=11.5u l=11.5u
xpdp dacp 0 cparasitic c=20f
xpdn dacn 0 cparasitic c=20f
vvg vgx 0 0.35
rvgp vgx vgp 50
rvgn vgx vgn 50

vkia kiax 0 pwl(0n {0} 26n {0} 26.1n {0} 51n {0} 51.1n {0} 76n {0} 76.1n {0} 101n {0} 101.1n {0} 126n {0} 126.1n {0} 151n {0} 151.1n {vdd} 176n {vdd} 176.1n {0})
* SECTION C, SUMMER AND COMPARATOR
vup upc 0 pwl(0n 0.6 26n 0.6 26.1n 0.6 51n 0.6 51.1n 0.6 76n 0.6 76.1n 0.6 101n 0.6 101.1n 0.7 126n 0.7 126.1n 0.6 151n 0.6 151.1n 0.7 176n 0.7 176.1n 0.6)
vun unc 0 pwl(0n 0.6 26n 0.6 26.1n 0.6 51n 0.6 51.1n 0.6 76n 0.6 76.1n 0.6 101n 0.6 101.1n 0.5 126n 0.5 126.1n 0.6 151n 0.6 151.1n 0.5 176n 0.5 176.1n 0.6)
vx1p x1pc 0 pwl(0n 0.7 26n 0.7 26.1n 0.5 51n 0.5 51.1n 0.7 76n 0.7 76.1n 0.6 101n 0.6 101.1n 0.6 126n 0.6 126.1n 0.6 151n 0.6 151.1n 0.6 176n 0.6 176.1n 0.7)
vx1n x1nc 0 pwl(0n 0.5 26n 0.5 26.1n 0.7 51n 0.7 51.1n 0.5 76n 0.5 76.1n 0.6 101n 0.6 101.1n 0.6 126n 0.6 126.1n 0.6 151n 0.6 151.1n 0.6 176n 0.6 176.1n 0.5)
vx2p x2pc 0 pwl(0n 0.6 26n 0.6 26.1n 0.6 51n 0.6 51.1n 0.6 76n 0.6 76.1n 0.7 101n 0.7 101.1n 0.6 126n 0.6 126.1n 0.7 151n 0.7 151.1n 0.7 176n 0.7 176.1n 0.7)
vx2n x2nc 0 pwl(0n 0.6 26n 0.6 26.1n 0.6 51n 0.6 51.1n 0.6 76n 0.6 76.1n 0.5 101n 0.5 101.1n 0.6 126n 0.6 126.1n 0.5 151n 0.5 151.1n 0.5 176n 0.5 176.1n 0.5)
vcalc calcx 0 pwl(0n {vdd} 26n {vdd} 26.1n {vdd} 51n {vdd} 51.1n {0} 76n {0} 76.1n {0} 101n {0} 101.1n {0} 126n {0} 126.1n {0} 151n {0} 151.1n {vdd} 176n {vdd} 176.1n {0})
vbpc bpcx 0 pwl(0n {vdd} 26n {vdd} 26.1n {vdd} 51n {vdd} 51.1n {vdd} 76n {vdd} 76.1n {vdd} 101n {vdd} 101.1n {vdd} 126n {vdd} 126.1n {0} 151n {0} 151.1n {vdd} 176n {vdd} 176.1n {vdd})
rup upc inpc 200
run unc innc 200
rx1p x1pc x1p 200
rx1n x1nc x1n 200
rx2p x2pc x2p 200
rx2n x2nc x2n 200
rcalc calcx calc 50
rbpc bpcx bpc 50
xfs inpc innc x1p x1n x2p x2n ypc ync vcm p1 p1b p1d p1db p2 p2b p2d p2db calc bpc vdd 0 ffsum
xcc ypc ync clkc vc vbc rdyc vdd 0 comp
xwc vc 0 cparasitic c=50f
xwd vbc 0 cparasitic c=50f
xwe rdyc 0 cparasitic c=50f

* SECTION B, SERVO OFFSET AT 100 MHZ
vob aob 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
cq1 q1 0 1p
rq1 q1 0 1g
bq1 0 q1 i=(20e-9 + 80e-9*u(120e-9 - time))*(v(vbo1)-v(vo1))/v(vdd)
ep1 yp1x 0 vol='0.6+v(q1)/2'
en1 yn1x 0 vol='0.6-v(q1)/2'
rp1 yp1x yp1 1k
rn1 yn1x yn1 1k
xcp1 yp1 0 cparasitic c=450f
xcn1 yn1 0 cparasitic c=450f
rc1 aob ck1 50
xo1 yp1 yn1 ck1 vo1 vbo1 rdo1 vdd 0 comp
cq2 q2 0 1p
rq2 q2 0 1g
bq2 0 q2 i=(20e-9 + 80e-9*u(120e-9 - time))*(v(vbo2)-v(vo2))/v(vdd)
ep2 yp2x 0 vol='0.6+v(q2)/2'
en2 yn2x 0 vol='0.6-v(q2)/2'
rp2 yp2x yp2 1k
rn2 yn2x yn2 1k
xcp2 yp2 0 cparasitic c=450f
xcn2 yn2 0 cparasitic c=450f
rc2 aob ck2 50
xo2 yp2 yn2 ck2 vo2 vbo2 rdo2 vdd 0 comp
cq3 q3 0 1p
rq3 q3 0 1g
bq3 0 q3 i=(20e-9 + 80e-9*u(120e-9 - time))*(v(vbo3)-v(vo3))/v(vdd)
ep3 yp3x 0 vol='0.6+v(q3)/2'
en3 yn3x 0 vol='0.6-v(q3)/2'
rp3 yp3x yp3 1k
rn3 yn3x yn3 1k
xcp3 yp3 0 cparasitic c=450f
xcn3 yn3 0 cparasitic c=450f
rc3 aob ck3 50
xo3 yp3 yn3 ck3 vo3 vbo3 rdo3 vdd 0 comp
cq4 q4 0 1p
rq4 q4 0 1g
bq4 0 q4 i=(20e-9 + 80e-9*u(120e-9 - time))*(v(vbo4)-v(vo4))/v(vdd)
ep4 yp4x 0 vol='0.6+v(q4)/2'
en4 yn4x 0 vol='0.6-v(q4)/2'
rp4 yp4x yp4 1k
rn4 yn4x yn4 1k
xcp4 yp4 0 cparasitic c=450f
xcn4 yn4 0 cparasitic c=450f
rc4 aob ck4 50
xo4 yp4 yn4 ck4 vo4 vbo4 rdo4 vdd 0 comp

* uic: the summer has no DC path with both phases low, and with seven latches the op failed at ss_cold.
* SR latches at v = 0, servos at 0 V
.ic v(vcm)=0.6 v(vrefp)=0.85 v(vrefn)=0.35
.ic v(ypc)=0.6 v(ync)=0.6 v(xfs.a1p)=0.6 v(xfs.a1n)=0.6 v(xfs.aap)=0.6 v(xfs.aan)=0.6 v(xfs.abp)=0.6 v(xfs.abn)=0.6
.ic v(xca.vi)=0 v(xca.vbi)={vdd} v(xcc.vi)=0 v(xcc.vbi)={vdd} v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0
.ic v(xo1.vi)=0 v(xo1.vbi)={vdd} v(xo2.vi)=0 v(xo2.vbi)={vdd} v(xo3.vi)=0 v(xo3.vbi)={vdd} v(xo4.vi)=0 v(xo4.vbi)={vdd}
.option method=gear reltol=1e-4
.tran 0.1n 300n uic
.control
save v(vdd) v(clkc) v(phi2) v(va) v(rdya) v(dacp) v(dacn) v(ypc) v(ync) v(vc) v(q1) v(q2) v(q3) v(q4)
run
let vh = v(vdd)[0]/2
let dd = v(dacp) - v(dacn)
let yd = v(ypc) - v(ync)
* SECTION A
meas tran tv0 trig v(clkc) val=$&vh td=5n rise=1 targ v(va) val=$&vh td=12n cross=1
meas tran tr0 trig v(clkc) val=$&vh td=5n rise=1 targ v(rdya) val=$&vh td=12n rise=1
meas tran tf0 trig v(clkc) val=$&vh td=20n fall=1 targ v(rdya) val=$&vh td=20n fall=1
meas tran dl0 find dd at=24.4n
meas tran tv1 trig v(clkc) val=$&vh td=30n rise=1 targ v(va) val=$&vh td=37n cross=1
meas tran tr1 trig v(clkc) val=$&vh td=30n rise=1 targ v(rdya) val=$&vh td=37n rise=1
meas tran tf1 trig v(clkc) val=$&vh td=45n fall=1 targ v(rdya) val=$&vh td=45n fall=1
meas tran dl1 find dd at=49.4n
meas tran tv2 trig v(clkc) val=$&vh td=55n rise=1 targ v(va) val=$&vh td=62n cross=1
meas tran tr2 trig v(clkc) val=$&vh td=55n rise=1 targ v(rdya) val=$&vh td=62n rise=1
meas tran tf2 trig v(clkc) val=$&vh td=70n fall=1 targ v(rdya) val=$&vh td=70n fall=1
meas tran dl2 find dd at=74.4n
meas tran tv3 trig v(clkc) val=$&vh td=80n rise=1 targ v(va) val=$&vh td=87n cross=1
meas tran tr3 trig v(clkc) val=$&vh td=80n rise=1 targ v(rdya) val=$&vh td=87n rise=1
meas tran tf3 trig v(clkc) val=$&vh td=95n fall=1 targ v(rdya) val=$&vh td=95n fall=1
meas tran dl3 find dd at=99.4n
meas tran tv4 trig v(clkc) val=$&vh td=105n rise=1 targ v(va) val=$&vh td=112n cross=1
meas tran tr4 trig v(clkc) val=$&vh td=105n rise=1 targ v(rdya) val=$&vh td=112n rise=1
meas tran tf4 trig v(clkc) val=$&vh td=120n fall=1 targ v(rdya) val=$&vh td=120n fall=1
meas tran dl4 find dd at=124.4n
meas tran tv5 trig v(clkc) val=$&vh td=130n rise=1 targ v(va) val=$&vh td=137n cross=1
meas tran tr5 trig v(clkc) val=$&vh td=130n rise=1 targ v(rdya) val=$&vh td=137n rise=1
meas tran tf5 trig v(clkc) val=$&vh td=145n fall=1 targ v(rdya) val=$&vh td=145n fall=1
meas tran dl5 find dd at=149.4n
meas tran tv6 trig v(clkc) val=$&vh td=155n rise=1 targ v(va) val=$&vh td=162n cross=1
meas tran tr6 trig v(clkc) val=$&vh td=155n rise=1 targ v(rdya) val=$&vh td=162n rise=1
meas tran tf6 trig v(clkc) val=$&vh td=170n fall=1 targ v(rdya) val=$&vh td=170n fall=1
meas tran dl6 find dd at=174.4n
meas tran tv7 trig v(clkc) val=$&vh td=180n rise=1 targ v(va) val=$&vh td=187n cross=1
meas tran tr7 trig v(clkc) val=$&vh td=180n rise=1 targ v(rdya) val=$&vh td=187n rise=1
meas tran tf7 trig v(clkc) val=$&vh td=195n fall=1 targ v(rdya) val=$&vh td=195n fall=1
meas tran dl7 find dd at=199.4n
let td1 = (abs(tv1) + abs(tv2) + abs(abs(tv1) - abs(tv2)))/2*1e9
let tr1 = (tr1 + tr2 + abs(tr1 - tr2))/2*1e9
let td100 = (tv3 + tv4 + abs(tv3 - tv4))/2*1e9
let tr100 = (tr3 + tr4 + abs(tr3 - tr4))/2*1e9
let trf = (tf1 + tf2 + abs(tf1 - tf2))/2*1e9
* DAC at 1 mV, clocks 1 and 2
meas tran dp1 find v(dacp) at=49.4n
meas tran ds1 when v(dacp)=0.475 td=37.5n fall=1
meas tran dp2 find v(dacp) at=74.4n
meas tran ds2 when v(dacp)=0.725 td=62.5n rise=1
let w1 = (time gt 37.5n) * (time lt 49.4n)
let w2 = (time gt 62.5n) * (time lt 74.4n)
let e1 = abs(v(dacp) - dp1) * w1
let e2 = abs(v(dacp) - dp2) * w2
meas tran de1 when e1=0.5m fall=last
meas tran de2 when e2=0.5m fall=last
let dst1 = (ds1 - 37.95n)*1e9
let dst2 = (ds2 - 62.95n)*1e9
let dse1 = (de1 - 37.95n)*1e9
let dse2 = (de2 - 62.95n)*1e9
let dstart = (dst1 + dst2 + abs(dst1 - dst2))/2
* wrong-way excursion in phi2
meas tran wu1 max dd from=37.5n to=49.4n
meas tran wd2 min dd from=62.5n to=74.4n
let wa = wu1*1000
let wb = -wd2*1000
let wrong = (wa + wb + abs(wa - wb))/2
let dsettle = (dse1 + dse2 + abs(dse1 - dse2))/2
* alive: toggles and rdy every clock
if (tv1 gt 0) & (tv2 gt 0) & (tv3 gt 0) & (tv4 gt 0) & (tr1 gt 0) & (tr3 gt 0)
  echo "t_decide_1mv_ns = $&td1"
  echo "t_rdy_1mv_ns = $&tr1"
  echo "t_decide_100mv_ns = $&td100"
  echo "t_rdy_100mv_ns = $&tr100"
  echo "t_rdy_fall_ns = $&trf"
  echo "dac_pos_v = $&dl2"
  echo "dac_neg_v = $&dl1"
  echo "dac_cal_v = $&dl5"
  echo "dac_kick_v = $&dl6"
  echo "dac_start_ns = $&dstart"
  echo "dac_settle_ns = $&dsettle"
  echo "dac_wrong_mv = $&wrong"
end
* SECTION C
meas tran yc0 find yd at=12.6n
meas tran yr0 find yd at=24.4n
meas tran vc0 find v(vc) at=24.4n
meas tran yc1 find yd at=37.6n
meas tran yr1 find yd at=49.4n
meas tran vc1 find v(vc) at=49.4n
meas tran yc2 find yd at=62.6n
meas tran yr2 find yd at=74.4n
meas tran vc2 find v(vc) at=74.4n
meas tran yc3 find yd at=87.6n
meas tran yr3 find yd at=99.4n
meas tran vc3 find v(vc) at=99.4n
meas tran yc4 find yd at=112.6n
meas tran yr4 find yd at=124.4n
meas tran vc4 find v(vc) at=124.4n
meas tran yc5 find yd at=137.6n
meas tran yr5 find yd at=149.4n
meas tran vc5 find v(vc) at=149.4n
meas tran yc6 find yd at=162.6n
meas tran yr6 find yd at=174.4n
meas tran vc6 find v(vc) at=174.4n
meas tran yc7 find yd at=187.6n
meas tran yr7 find yd at=199.4n
meas tran vc7 find v(vc) at=199.4n
let kcal = (yc0 - yc1)/0.4
let k1bp = yc2/0.2
let k2bp = yc3/0.2
let kubp = yc4/0.2
let k2lp = yc5/0.2
let kcalleak = yc6/0.2
let k12 = yc7/0.2
let kick = 0.2*kcal*1000
let budget = 0.04*kick
let yres = (abs(yr2) + abs(yr3) + abs(abs(yr2) - abs(yr3)))/2*1000
if (vc0 gt vh) & (vc1 lt vh) & (vc2 gt vh) & (vc3 lt vh)
  echo "att_cal_x1 = $&kcal"
  echo "att_bp_x1 = $&k1bp"
  echo "att_bp_x2 = $&k2bp"
  echo "att_bp_u = $&kubp"
  echo "att_lp_x2 = $&k2lp"
  echo "att_cal_leak = $&kcalleak"
  echo "att_bp_x1_plus_x2 = $&k12"
  echo "kick_at_comp_mv = $&kick"
  echo "offset_budget_mv = $&budget"
  echo "y_after_reset_mv = $&yres"
end
* SECTION B
meas tran os1 avg v(q1) from=180n to=300n
meas tran os2 avg v(q2) from=180n to=300n
meas tran os3 avg v(q3) from=180n to=300n
meas tran os4 avg v(q4) from=180n to=300n
let o1 = os1*1000
let o2 = os2*1000
let o3 = os3*1000
let o4 = os4*1000
let orms = sqrt((o1*o1 + o2*o2 + o3*o3 + o4*o4)/4)
* alive: every servo dithers
meas tran qmax1 max v(q1) from=180n to=300n
meas tran qmin1 min v(q1) from=180n to=300n
let sw1 = (qmax1 - qmin1)*1000
meas tran qmax2 max v(q2) from=180n to=300n
meas tran qmin2 min v(q2) from=180n to=300n
let sw2 = (qmax2 - qmin2)*1000
meas tran qmax3 max v(q3) from=180n to=300n
meas tran qmin3 min v(q3) from=180n to=300n
let sw3 = (qmax3 - qmin3)*1000
meas tran qmax4 max v(q4) from=180n to=300n
meas tran qmin4 min v(q4) from=180n to=300n
let sw4 = (qmax4 - qmin4)*1000
if (sw1 gt 0.1) & (sw1 lt 2) & (sw2 gt 0.1) & (sw2 lt 2) & (sw3 gt 0.1) & (sw3 lt 2) & (sw4 gt 0.1) & (sw4 lt 2)
  echo "offset_mv_1 = $&o1"
  echo "offset_mv_2 = $&o2"
  echo "offset_mv_3 = $&o3"
  echo "offset_mv_4 = $&o4"
  echo "offset_rms_mv = $&orms"
end
.endc
.end
