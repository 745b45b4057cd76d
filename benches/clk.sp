LEYRA clk: clkgen delays, edges, non-overlap and en gating with the estimated loads
* BENCH PHASES, EN, CLKGEN AND ITS LOADS

vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vp1 a1 0 pulse(0 {vdd} 0.4n 100p 100p 11.9n 25n)
vp2 a2 0 pulse(0 {vdd} 12.9n 100p 100p 11.9n 25n)
ven aen 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
r1 a1 phi1 50
r2 a2 phi2 50
re aen en 50
xg phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vddg 0 clkgen
xl1 p1 0 cparasitic c=150f
xl2 p1b 0 cparasitic c=150f
xl3 p1d 0 cparasitic c=150f
xl4 p1db 0 cparasitic c=150f
xl5 p2 0 cparasitic c=150f
xl6 p2b 0 cparasitic c=150f
xl7 p2d 0 cparasitic c=150f
xl8 p2db 0 cparasitic c=150f
xl9 clkc 0 cparasitic c=40f
.tran 10p 120n
.control
run
let vh = v(vdd)[0]/2
let v1 = 0.1*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
* NON-OVERLAP, CLOCK 2
meas tran a1 when v(p1d)=$&v1 td=55n fall=1
meas tran a2 when v(p1db)=$&v9 td=55n rise=1
meas tran a3 when v(p2)=$&v1 td=55n rise=1
meas tran a4 when v(p2b)=$&v9 td=55n fall=1
* p2 pair off to p1 pair on, clock 3
meas tran b1 when v(p2d)=$&v1 td=70n fall=1
meas tran b2 when v(p2db)=$&v9 td=70n rise=1
meas tran b3 when v(p1)=$&v1 td=70n rise=1
meas tran b4 when v(p1b)=$&v9 td=70n fall=1
let aoff = (a1 + a2 + abs(a1 - a2))/2
let aon = (a3 + a4 - abs(a3 - a4))/2
let boff = (b1 + b2 + abs(b1 - b2))/2
let bon = (b3 + b4 - abs(b3 - b4))/2
let na = aon - aoff
let nb = bon - boff
let nov = (na + nb - abs(na - nb))/2*1e9
* DELAYS FROM THE BENCH PHASES
meas tran c1 when v(p1)=$&vh td=50n rise=1
meas tran c2 when v(p1)=$&vh td=55n fall=1
meas tran c3 when v(p2)=$&vh td=62.5n rise=1
meas tran c4 when v(p2)=$&vh td=70n fall=1
meas tran c5 when v(p1d)=$&vh td=55n fall=1
meas tran c6 when v(p2d)=$&vh td=70n fall=1
meas tran c7 when v(clkc)=$&vh td=55n rise=1
meas tran s1 when v(p1b)=$&vh td=55n rise=1
meas tran s2 when v(p2b)=$&vh td=70n rise=1
meas tran s3 when v(p1db)=$&vh td=55n rise=1
meas tran s4 when v(p2db)=$&vh td=70n rise=1
let dp1on = (c1 - 50.45n)*1e9
let dp1off = (c2 - 62.45n)*1e9
let dp2on = (c3 - 62.95n)*1e9
let dp2off = (c4 - 74.95n)*1e9
let dd1 = (c5 - c2)*1e9
let dd2 = (c6 - c4)*1e9
let sk1 = abs(s1 - c2)
let sk2 = abs(s2 - c4)
let sk3 = abs(s3 - c5)
let sk4 = abs(s4 - c6)
let ska = (sk1 + sk2 + abs(sk1 - sk2))/2
let skb = (sk3 + sk4 + abs(sk3 - sk4))/2
let skew = (ska + skb + abs(ska - skb))/2*1e9
let dstr = (c7 - c2)*1e9
* EDGES, 10 TO 90 %
meas tran e1 trig v(p1) val=$&v1 td=50n rise=1 targ v(p1) val=$&v9 td=50n rise=1
meas tran e2 trig v(p1b) val=$&v1 td=55n rise=1 targ v(p1b) val=$&v9 td=55n rise=1
meas tran e3 trig v(p1d) val=$&v1 td=50n rise=1 targ v(p1d) val=$&v9 td=50n rise=1
meas tran e4 trig v(p1db) val=$&v1 td=55n rise=1 targ v(p1db) val=$&v9 td=55n rise=1
meas tran e5 trig v(p2) val=$&v1 td=62.5n rise=1 targ v(p2) val=$&v9 td=62.5n rise=1
meas tran e6 trig v(p2b) val=$&v1 td=70n rise=1 targ v(p2b) val=$&v9 td=70n rise=1
meas tran e7 trig v(p2d) val=$&v1 td=62.5n rise=1 targ v(p2d) val=$&v9 td=62.5n rise=1
meas tran e8 trig v(p2db) val=$&v1 td=70n rise=1 targ v(p2db) val=$&v9 td=70n rise=1
meas tran f1 trig v(p1) val=$&v9 td=55n fall=1 targ v(p1) val=$&v1 td=55n fall=1
meas tran f2 trig v(p1b) val=$&v9 td=50n fall=1 targ v(p1b) val=$&v1 td=50n fall=1
meas tran f3 trig v(p1d) val=$&v9 td=55n fall=1 targ v(p1d) val=$&v1 td=55n fall=1
meas tran f4 trig v(p1db) val=$&v9 td=50n fall=1 targ v(p1db) val=$&v1 td=50n fall=1
meas tran f5 trig v(p2) val=$&v9 td=70n fall=1 targ v(p2) val=$&v1 td=70n fall=1
meas tran f6 trig v(p2b) val=$&v9 td=62.5n fall=1 targ v(p2b) val=$&v1 td=62.5n fall=1
meas tran f7 trig v(p2d) val=$&v9 td=70n fall=1 targ v(p2d) val=$&v1 td=70n fall=1
meas tran f8 trig v(p2db) val=$&v9 td=62.5n fall=1 targ v(p2db) val=$&v1 td=62.5n fall=1
let ea = (e1 + e2 + abs(e1 - e2))/2
let eb = (e3 + e4 + abs(e3 - e4))/2
let ec = (e5 + e6 + abs(e5 - e6))/2
let ed = (e7 + e8 + abs(e7 - e8))/2
let ee = (ea + eb + abs(ea - eb))/2
let ef = (ec + ed + abs(ec - ed))/2
let erise = (ee + ef + abs(ee - ef))/2*1e12
let fa = (f1 + f2 + abs(f1 - f2))/2
let fb = (f3 + f4 + abs(f3 - f4))/2
let fc = (f5 + f6 + abs(f5 - f6))/2
let fd = (f7 + f8 + abs(f7 - f8))/2
let fe = (fa + fb + abs(fa - fb))/2
let ff = (fc + fd + abs(fc - fd))/2
let efall = (fe + ff + abs(fe - ff))/2*1e12
* POWER, CLOCKS 1 TO 3
meas tran ig avg i(vddg) from=25n to=100n
let pw = -ig*v(vdd)[0]*1e6
* EN GATING, 5 NS AFTER EN FALLS
meas tran g1 find v(p1) at=115n
meas tran g2 find v(p2) at=115n
meas tran g3 find v(p1d) at=115n
meas tran g4 find v(p2d) at=115n
meas tran g5 find v(p1b) at=115n
meas tran g6 find v(p2b) at=115n
meas tran g7 find v(p1db) at=115n
meas tran g8 find v(p2db) at=115n
meas tran g9 find v(clkc) at=115n
let glow = (g1 lt v1) & (g2 lt v1) & (g3 lt v1) & (g4 lt v1) & (g9 lt v1)
let ghigh = (g5 gt v9) & (g6 gt v9) & (g7 gt v9) & (g8 gt v9)
let gok = glow & ghigh
* alive: both phases and the strobe switched
if (c1 gt 50n) & (c3 gt 62n) & (c7 gt 55n)
  echo "nonoverlap_ns = $&nov"
  echo "d_p1_on_ns = $&dp1on"
  echo "d_p1_off_ns = $&dp1off"
  echo "d_p2_on_ns = $&dp2on"
  echo "d_p2_off_ns = $&dp2off"
  echo "delay_p1d_ns = $&dd1"
  echo "delay_p2d_ns = $&dd2"
  echo "skew_b_ns = $&skew"
  echo "strobe_after_p1_ns = $&dstr"
  echo "edge_rise_ps = $&erise"
  echo "edge_fall_ps = $&efall"
  echo "clkgen_uw = $&pw"
  echo "gated_ok = $&gok"
end
.endc
.end
