LEYRA check ron: on-resistance of every switch type of int1, int2, ffsum and dac over its node's range
* SWEPT NODE, CAP SCALE
vdd vdd 0 {vdd}
vsw sw 0 0.6
* cap_cmim scale at the corner, for the control part
vcsc csc 0 {cap_carea / 1.5e-15}
* INT1, ONE SIDE
* i1_j: XJA, XJB, inner node
vd_i1_j b_i1_j sw 1m
XJAp b_i1_j vdd sw 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* i1_mode: XM, mode switch
vd_i1_mode b_i1_mode sw 1m
XMp b_i1_mode vdd sw 0 sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i1_cx: XSX, Cx's switch
vd_i1_cx b_i1_cx sw 1m
XSX b_i1_cx vdd sw 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* i1_in: XSIpn + XSIpp, input TG
vd_i1_in b_i1_in sw 1m
XSIpn b_i1_in vdd sw 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XSIpp b_i1_in 0 sw vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* i1_in_vcm: XSV, Cs1 plate to vcm
vd_i1_in_vcm b_i1_in_vcm sw 1m
XSVp b_i1_in_vcm vdd sw 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* i1_gs: XGSpn + XGSpp, x2 sampling TG
vd_i1_gs b_i1_gs sw 1m
XGSpn b_i1_gs vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XGSpp b_i1_gs 0 sw vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i1_gh: XGHn + XGHp, phase-2 short
vd_i1_gh b_i1_gh sw 1m
XGHn b_i1_gh vdd sw 0 sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGHp b_i1_gh 0 sw vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* i1_trim: XS0, trim bit 0
vd_i1_trim b_i1_trim sw 1m
XS0 b_i1_trim vdd sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* OTA CMFB, OTA1 AND OTA2 ALIKE
* cmfb_vcm: XSXa, reference plate to vcm
vd_cmfb_vcm b_cmfb_vcm sw 1m
XSXa b_cmfb_vcm vdd sw 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cmfb_nb: XSY, ry to nb
vd_cmfb_nb b_cmfb_nb sw 1m
XSY b_cmfb_nb vdd sw 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cmfb_ctl: XSC, ry to vctl
vd_cmfb_ctl b_cmfb_ctl sw 1m
XSC b_cmfb_ctl vdd sw 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cmfb_sense: XSSan + XSSap, to the output
vd_cmfb_sense b_cmfb_sense sw 1m
XSSan b_cmfb_sense vdd sw 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSSap b_cmfb_sense 0 sw vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* INT2, ONE SIDE
* i2_cs: XCSpn + XCSpp, x1 sampling TG
vd_i2_cs b_i2_cs sw 1m
XCSpn b_i2_cs vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCSpp b_i2_cs 0 sw vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i2_ja: XJA, inner node to summing node
vd_i2_ja b_i2_ja sw 1m
XJAq b_i2_ja vdd sw 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* i2_jb: XJB, inner node to vcmi
vd_i2_jb b_i2_jb sw 1m
XJBq b_i2_jb vdd sw 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* i2_cr: XCR, Cc plate to vcm
vd_i2_cr b_i2_cr sw 1m
XCRp b_i2_cr vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* FFSUM, ONE SIDE
* ff_u: xsupn + xsupp, u tracking; ff_u_vcm its size
vd_ff_u b_ff_u sw 1m
xsupn b_ff_u vdd sw 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsupp b_ff_u 0 sw vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vd_ff_u_vcm b_ff_u_vcm sw 1m
xsucpn b_ff_u_vcm vdd sw 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsucpp b_ff_u_vcm 0 sw vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ff_x: x tracking TGs; ff_x_vcm their size
vd_ff_x b_ff_x sw 1m
xs1pn b_ff_x vdd sw 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pp b_ff_x 0 sw vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vd_ff_x_vcm b_ff_x_vcm sw 1m
xs1cpn b_ff_x_vcm vdd sw 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1cpp b_ff_x_vcm 0 sw vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ff_y: xsypn + xsypp, summing-node reset
vd_ff_y b_ff_y sw 1m
xsypn b_ff_y vdd sw 0 sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsypp b_ff_y 0 sw vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* DAC, ONE SIDE
* dac_p to vrefp, dac_n to vrefn, dac_vcm TG
vd_dac_p b_dac_p sw 1m
xwpp b_dac_p 0 sw vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vd_dac_n b_dac_n sw 1m
xwpn b_dac_n vdd sw 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vd_dac_vcm b_dac_vcm sw 1m
xcpn b_dac_vcm vdd sw 0 sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcpp b_dac_vcm 0 sw vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.dc vsw 0.2 0.9 0.005
.control
set num_threads=1
run
* entries: node range lo, hi and settled capacitance
set names = ( i1_j i1_mode i1_cx i1_in i1_in_vcm i1_gs i1_gh i1_trim cmfb_vcm cmfb_nb cmfb_ctl cmfb_sense i2_cs i2_ja i2_jb i2_cr ff_u ff_u_vcm ff_x ff_x_vcm ff_y dac_p dac_n dac_vcm )
compose lo values 0.25 0.25 0.25 0.35 0.60 0.35 0.35 0.25 0.60 0.38 0.38 0.35 0.35 0.25 0.25 0.60 0.35 0.60 0.35 0.60 0.60 0.85 0.35 0.60
compose hi values 0.35 0.35 0.35 0.85 0.60 0.85 0.85 0.35 0.60 0.48 0.48 0.85 0.85 0.35 0.35 0.60 0.85 0.60 0.85 0.60 0.60 0.85 0.35 0.60
compose cap values 1.570p 1.153p 0.275p 0.223p 0.223p 1.355p 0.678p 5.67f 110f 202f 202f 110f 1.108p 1.005p 1.005p 1.108p 44f 44f 110f 110f 0.46p 0.22p 0.22p 0.22p
let vv = v(sw)
let cscale = v(csc)[0]
echo "cap_cmim scale at this corner: $&cscale"
let k = 0
let worst = 0
let dead = 0
foreach n $names
  let i = abs(vd_{$n}#branch)
  let m = (vv ge (lo[k] - 1e-6)) * (vv le (hi[k] + 1e-6))
  let imin = vecmin(i + (1 - m))
  if imin < 1e-9
    let dead = 1
  end
  let r = 1m / (i + 1e-15)
  let rmax = vecmax(r * m)
  let vat = vecmax((r * m ge 0.99999 * rmax) * vv)
  let tau = rmax * cap[k] * cscale
  let ratio = tau / 12.5n
  let tau_ns = tau * 1e9
  if ratio > worst
    let worst = ratio
  end
  echo "ron_{$n}_ohm = $&rmax"
  echo "tau_{$n}_ns = $&tau_ns"
  echo "ratio_{$n} = $&ratio"
  echo "  ($n: worst at $&vat V)"
  let k = k + 1
end
if dead = 0
  echo "ratio_worst = $&worst"
else
  echo "ron: no worst figure (a switch conducts nothing)"
end
.endc
.end
