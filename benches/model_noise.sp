* LEYRA model bench: sampled noise of the integrators, phases held static
vdd vdd 0 {vdd}
.param ph=1
* CLOCKS, PHASE 1 (PH = 1) OR PHASE 2 (PH = 0)
vp1 p1 0 {vdd*ph}
vp1b p1b 0 {vdd*(1-ph)}
vp1d p1d 0 {vdd*ph}
vp1db p1db 0 {vdd*(1-ph)}
vp2 p2 0 {vdd*(1-ph)}
vp2b p2b 0 {vdd*ph}
vp2d p2d 0 {vdd*(1-ph)}
vp2db p2db 0 {vdd*ph}
* BIAS AND REFERENCES
vcms cms 0 0.6
rcm cms vcm 1k
ccm vcm 0 20p
vcmis cmis 0 0.3
rcmi cmis vcmi 1k
ccmi vcmi 0 20p
vrp rps 0 0.85
rrp rps vrefp 10
crp vrefp 0 20p
vrn rns 0 0.35
rrn rns vrefn 10
crn vrefn 0 20p
iib1 ib1 0 20u
iib2 ib2 0 20u
* INPUT AT THE COMMON MODE
* The IF source's 1 kohm is a VCCS here: noiseless, so that the figures are the circuit's own.
vinp ips 0 dc 0.6 ac 1
vinn ins 0 dc 0.6
gsp ips inp ips inp 1m
gsn ins inn ins inn 1m
* CONTROLS: BANDPASS, CODE 16, V = 1, RDY HIGH
vlo lo 0 0
vhi hi 0 {vdd}
* INTEGRATORS AND DAC
xi1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db lo lo hi hi lo lo lo lo vdd 0 int1
xi2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db lo hi vdd 0 int2
xdac hi lo hi lo lo vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 dac
* SUMMER STAND-INS
cs1p x1p 0 0.1p
cs1n x1n 0 0.1p
cs2p x2p 0 0.1p
cs2n x2n 0 0.1p
* DC HELPERS, NOISELESS
* With 1 Gohm to vcmi the input pair's gate leakage lifted the summing nodes into a railed operating
* point at ss_cold: 1 Mohm here, and from each output (about vcmi) a resistor that makes a compensated
* divider with the summing node's caps (Cin / Ci), so that the noise gain stays that of the caps;
* halving or doubling the ratios moved the figures 3 % at most (tt).
.param kin1 = {ph*1.4 + (1-ph)*3.4}
.param kin2 = {ph*1.3 + (1-ph)*0.3}
gd1p xi1.sp vcmi xi1.sp vcmi 1e-6
gd1n xi1.sn vcmi xi1.sn vcmi 1e-6
bf1p f1p 0 v = v(vcmi) + (v(x1p) - v(x1n))/2
bf1n f1n 0 v = v(vcmi) - (v(x1p) - v(x1n))/2
gf1p f1p xi1.sp f1p xi1.sp {1e-6/kin1}
gf1n f1n xi1.sn f1n xi1.sn {1e-6/kin1}
gd2p xi2.tp vcmi xi2.tp vcmi 1e-6
gd2n xi2.tn vcmi xi2.tn vcmi 1e-6
bf2p f2p 0 v = v(vcmi) + (v(x2p) - v(x2n))/2
bf2n f2n 0 v = v(vcmi) - (v(x2p) - v(x2n))/2
gf2p f2p xi2.tp f2p xi2.tp {1e-6/kin2}
gf2n f2n xi2.tn f2n xi2.tn {1e-6/kin2}
* CMFB control nodes to their DC law, vctl = nb + (output CM - vcm)
bh1 h1 0 v = v({{OTA1}}nb) + (v(x1p) + v(x1n))/2 - v(vcm)
bh2 h2 0 v = v(xi2.xota.nb) + (v(x2p) + v(x2n))/2 - v(vcm)
gh1 h1 {{OTA1}}vctl h1 {{OTA1}}vctl 1e-6
gh2 h2 xi2.xota.vctl h2 xi2.xota.vctl 1e-6
* nodes that float in phase 2
go1 xi1.ogp vcm xi1.ogp vcm 1e-10
go2 xi1.ogn vcm xi1.ogn vcm 1e-10
gxb xi1.xb vcmi xi1.xb vcmi 1e-10
* OUTPUTS
* phase 1: Cs1 + Cdac's charge over Cs1; Cg0's voltage less int2's state; int2's state
* phase 2: int1's state; Cc's voltage at its reset
bnin nin 0 v = (2*v(xi1.jp) - v(xi1.osp) - v(dacp)) - (2*v(xi1.jn) - v(xi1.osn) - v(dacn))
bst2 st2 0 v = (v(x2p) - v(xi2.tp)) - (v(x2n) - v(xi2.tn))
bng ng 0 v = (v(xi1.kp) - v(xi1.ogn)) - (v(xi1.kn) - v(xi1.ogp)) - v(st2)
bst1 st1 0 v = (v(x1p) - v(xi1.sp)) - (v(x1n) - v(xi1.sn))
bncc ncc 0 v = (v(xi2.jn) - v(xi2.ocp)) - (v(xi2.jp) - v(xi2.ocn))
* SETTINGS
* The direct Newton start fails on this netlist and gmin stepping follows: skipped.
.option rshunt=1e12 noopiter
.nodeset v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(xi1.sp)=0.3 v(xi1.sn)=0.3 v(xi2.tp)=0.3 v(xi2.tn)=0.3
.nodeset v({{OTA1}}o1a)=0.55 v({{OTA1}}o1b)=0.55 v(xi2.xota.o1a)=0.55 v(xi2.xota.o1b)=0.55
.control
set num_threads=1
* Each total is read from its own plot, so that a noise run that fails leaves no stale total.
op
let idd = -i(vdd)
let cm1 = (v(x1p) + v(x1n))/2
let cm2 = (v(x2p) + v(x2n))/2
echo "idd_ph1 = $&idd"
echo "cm1_ph1 = $&cm1"
echo "cm2_ph1 = $&cm2"
destroy all
noise v(nin) vinp dec 5 1e4 1e11
echo "rms_in_ph1 = $&onoise_total"
destroy all
noise v(ng) vinp dec 5 1e4 1e11
echo "rms_g_ph1 = $&onoise_total"
destroy all
noise v(st2) vinp dec 5 1e4 1e11
echo "rms_int2_ph1 = $&onoise_total"
alterparam ph=0
reset
op
let idd = -i(vdd)
let cm1 = (v(x1p) + v(x1n))/2
let cm2 = (v(x2p) + v(x2n))/2
echo "idd_ph2 = $&idd"
echo "cm1_ph2 = $&cm1"
echo "cm2_ph2 = $&cm2"
destroy all
noise v(st1) vinp dec 5 1e4 1e11
echo "rms_int1_ph2 = $&onoise_total"
destroy all
noise v(ncc) vinp dec 5 1e4 1e11
echo "rms_cc_ph2 = $&onoise_total"
.endc
