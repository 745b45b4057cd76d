LEYRA check gain: DC differential gain of ota1 and ota2
* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.3
iib1 ib1 0 20u
iib2 ib2 0 20u
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vlo lo 0 0
* OTA 1, DC FEEDBACK, AC DRIVE IN SERIES
xo1 i1p i1n o1p o1n o1p o1n vcm ib1 p1 p1b p2 p2b lo vdd 0 ota1
eb1 d1 0 value={v(o1p) - v(o1n)}
rb1 d1 f1 1e9
cb1 f1 0 1
ef1p e1p 0 value={0.3 - v(f1)/2}
ef1n e1n 0 value={0.3 + v(f1)/2}
va1p i1p e1p dc 0 ac 0.5
va1n i1n e1n dc 0 ac -0.5
* CMFB held static, as in stab
eh1 vh1 0 value={v(xo1.nb) + (v(o1p) + v(o1n))/2 - v(vcm)}
rh1 xo1.vctl vh1 1e6
xl1p o1p 0 cap_cmim w=18.2u l=18.2u  ; 0.5 pF stand-in load
xl1n o1n 0 cap_cmim w=18.2u l=18.2u
* OTA 2
xo2 i2p i2n o2p o2n o2p o2n vcm ib2 p1 p1b p2 p2b lo vdd 0 ota2
eb2 d2 0 value={v(o2p) - v(o2n)}
rb2 d2 f2 1e9
cb2 f2 0 1
ef2p e2p 0 value={0.3 - v(f2)/2}
ef2n e2n 0 value={0.3 + v(f2)/2}
va2p i2p e2p dc 0 ac 0.5
va2n i2n e2n dc 0 ac -0.5
eh2 vh2 0 value={v(xo2.nb) + (v(o2p) + v(o2n))/2 - v(vcm)}
rh2 xo2.vctl vh2 1e6
xl2p o2p 0 cap_cmim w=25.77u l=25.77u  ; 1 pF stand-in load
xl2n o2n 0 cap_cmim w=25.77u l=25.77u
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(xo1.o1a)=0.55 v(xo1.o1b)=0.55 v(xo2.o1a)=0.55 v(xo2.o1b)=0.55
.control
set num_threads=1
op
let c1 = (v(o1p) + v(o1n))/2
let c2 = (v(o2p) + v(o2n))/2
let s1 = v(i1p) - v(i1n)
let s2 = v(i2p) - v(i2n)
echo "output CM $&c1 V, $&c2 V; input offset held $&s1 V, $&s2 V"
set alive = 0
if (abs(c1 - 0.6) < 0.15) & (abs(c2 - 0.6) < 0.15)
  set alive = 1
end
ac dec 10 1 1e6
let a1 = db(v(o1p) - v(o1n))
let a2 = db(v(o2p) - v(o2n))
meas ac g1 find a1 at=10
meas ac g2 find a2 at=10
if $alive = 1
  echo "gain_ota1_db = $&g1"
  echo "gain_ota2_db = $&g2"
else
  echo "output CM off: no figure"
end
.endc
.end
