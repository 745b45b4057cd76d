* LEYRA model bench: summer weights at the comparator input
vdd vdd 0 {vdd}
* CLOCKS
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
ven ens 0 {vdd}
ren ens en 50
xg phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 clkgen
* CLOCK LOADS
xl1 p1 0 cparasitic c=150f
xl2 p1b 0 cparasitic c=150f
xl3 p1d 0 cparasitic c=150f
xl4 p1db 0 cparasitic c=150f
xl5 p2 0 cparasitic c=150f
xl6 p2b 0 cparasitic c=150f
xl7 p2d 0 cparasitic c=150f
xl8 p2db 0 cparasitic c=150f
xl9 clkc 0 cparasitic c=20f
* COMMON MODE
vcms cms 0 0.6
rcm cms vcm 3.5k
ccm vcm 0 6p
* INPUTS THROUGH 200 OHM
vup ups 0 pwl({{PWL_UP}})
vun uns 0 pwl({{PWL_UN}})
vx1p x1ps 0 pwl({{PWL_X1P}})
vx1n x1ns 0 pwl({{PWL_X1N}})
vx2p x2ps 0 pwl({{PWL_X2P}})
vx2n x2ns 0 pwl({{PWL_X2N}})
rup ups inp 200
run uns inn 200
rx1p x1ps x1p 200
rx1n x1ns x1n 200
rx2p x2ps x2p 200
rx2n x2ns x2n 200
* CONTROLS
vcal cals 0 pwl({{PWL_CAL}})
rcal cals cal 50
vbp bps 0 pwl({{PWL_BP}})
rbp bps mode_bp 50
* SUMMER AND COMPARATOR
xfs inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal mode_bp vdd 0 ffsum
xcc yp yn clkc v vb rdy vdd 0 comp
xwv v 0 cparasitic c=50f
xwvb vb 0 cparasitic c=50f
xwr rdy 0 cparasitic c=50f
* SETTINGS
* The summing nodes and plates have no DC path with both phases low: no operating point, latch at v = 0.
.ic v(vcm)=0.6 v(yp)=0.6 v(yn)=0.6 v(xfs.a1p)=0.6 v(xfs.a1n)=0.6 v(xfs.aap)=0.6 v(xfs.aan)=0.6
.ic v(xfs.abp)=0.6 v(xfs.abn)=0.6 v(xfs.up)=0.6 v(xfs.un)=0.6 v(xcc.vi)=0 v(xcc.vbi)={vdd}
* Weights within 0.01 % of reltol 1e-4 with a 0.5 ns step (tt).
.option method=gear reltol=1e-3
.tran 0.1n {{TSTOP}} 0 1n uic
.control
save v(vdd) v(clkc) v(v) v(yp) v(yn)
run
let vh = v(vdd)[0]/2
let yd = v(yp) - v(yn)
* y 0.1 ns before each strobe, the decision 5 ns after
{{MEAS}}
.endc
