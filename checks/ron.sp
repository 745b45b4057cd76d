LEYRA check ron: on-resistance of every switch type of int1, int2, ffsum and dac over its node's range
* What it does. Each switch (or transmission gate) as instantiated in its cell, with the same W, L, fingers
* and junction areas, bodies on the rails, gates fully on (NMOS gate at vdd, PMOS gate at 0). Both channel
* ends ride on one swept node sw (0.2 .. 0.9 V) with 1 mV between them; ron = 1 mV / current. The worst ron
* over the node's range is taken, and tau = ron x the capacitance the switch settles (the cell's cap, its
* bottom-plate estimate and wire load, as listed in the table of the control part, scaled by the corner's
* cap_cmim area factor). A switch to a fixed level (vcm, a reference) is taken at that level: its node
* settles there.
* Ranges: summing and inner nodes vcmi +- 50 mV (0.25 .. 0.35 V); signal nodes (input, x1, x2 and the plates
* that track them) 0.35 .. 0.85 V (0 dBFS and the integrators' swing); the OTA's CMFB nodes nb and vctl
* 0.38 .. 0.48 V.
* Prints for each entry ron_<name>_ohm, tau_<name>_ns and ratio_<name> = tau / 12.5 ns (the half-clock),
* then the largest as ratio_worst (7 tau, 0.1 % settling, in the half-clock is a ratio of 0.143); no
* ratio_worst if a switch conducts nothing.
* Sources: vdd; the sweep source vsw; one 1 mV source per entry (vd_<name>); vcsc, the cap scale read
* back. Meant for ss_cold.
vdd vdd 0 {vdd}
vsw sw 0 0.6
* the corner's cap_cmim scale (1.1 at wcs) as a node voltage, for the control part
vcsc csc 0 {cap_carea / 1.5e-15}
* ---- int1 (one side; the other is the same)
* i1_j: inner-node switch, XJA (to vcmi, p1) and XJB (to the summing node, p2), the same size
vd_i1_j b_i1_j sw 1m
XJAp b_i1_j vdd sw 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* i1_mode: XM, the g branch's mode switch, in series with XJA/XJB
vd_i1_mode b_i1_mode sw 1m
XMp b_i1_mode vdd sw 0 sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i1_cx: XSX, Cx's phase-1 switch between the summing nodes
vd_i1_cx b_i1_cx sw 1m
XSX b_i1_cx vdd sw 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* i1_in: the input series TG, XSIpn + XSIpp
vd_i1_in b_i1_in sw 1m
XSIpn b_i1_in vdd sw 0 sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XSIpp b_i1_in 0 sw vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* i1_in_vcm: XSV, Cs1's outer plate to vcm, an NMOS alone
vd_i1_in_vcm b_i1_in_vcm sw 1m
XSVp b_i1_in_vcm vdd sw 0 sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* i1_gs: the g branch's sampling TG on x2, XGSpn + XGSpp
vd_i1_gs b_i1_gs sw 1m
XGSpn b_i1_gs vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XGSpp b_i1_gs 0 sw vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i1_gh: the phase-2 short between ogp and ogn, XGHn + XGHp
vd_i1_gh b_i1_gh sw 1m
XGHn b_i1_gh vdd sw 0 sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGHp b_i1_gh 0 sw vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* i1_trim: trim bit 0's switch XS0 (the other bits scale W with their units)
vd_i1_trim b_i1_trim sw 1m
XS0 b_i1_trim vdd sw 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- the OTAs' switched-capacitor CMFB (ota1 and ota2 alike)
* cmfb_vcm: XSXa, a reference cap's outer plate to vcm
vd_cmfb_vcm b_cmfb_vcm sw 1m
XSXa b_cmfb_vcm vdd sw 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cmfb_nb: XSY, the shared inner plate ry to the reference nb
vd_cmfb_nb b_cmfb_nb sw 1m
XSY b_cmfb_nb vdd sw 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cmfb_ctl: XSC, ry to vctl
vd_cmfb_ctl b_cmfb_ctl sw 1m
XSC b_cmfb_ctl vdd sw 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cmfb_sense: XSSan + XSSap, a reference cap's outer plate to the output
vd_cmfb_sense b_cmfb_sense sw 1m
XSSan b_cmfb_sense vdd sw 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSSap b_cmfb_sense 0 sw vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- int2 (one side)
* i2_cs: Cc's sampling TG on x1, XCSpn + XCSpp
vd_i2_cs b_i2_cs sw 1m
XCSpn b_i2_cs vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCSpp b_i2_cs 0 sw vdd sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
* i2_ja: XJA, the inner node to the summing node (p1); the mode switch XM has its size
vd_i2_ja b_i2_ja sw 1m
XJAq b_i2_ja vdd sw 0 sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* i2_jb: XJB, the inner node to vcmi (p2, Cc reset)
vd_i2_jb b_i2_jb sw 1m
XJBq b_i2_jb vdd sw 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* i2_cr: XCR, Cc's outer plate to vcm (p2d), an NMOS alone
vd_i2_cr b_i2_cr sw 1m
XCRp b_i2_cr vdd sw 0 sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* ---- ffsum (one side)
* ff_u: u tracking TG, xsupn + xsupp (the u park TG to vcm has its size: ff_u_vcm)
vd_ff_u b_ff_u sw 1m
xsupn b_ff_u vdd sw 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsupp b_ff_u 0 sw vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vd_ff_u_vcm b_ff_u_vcm sw 1m
xsucpn b_ff_u_vcm vdd sw 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsucpp b_ff_u_vcm 0 sw vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ff_x: x1 and x2 tracking TGs (xs1p, xsa*, xsb*); the plate resets to vcm have their size: ff_x_vcm
vd_ff_x b_ff_x sw 1m
xs1pn b_ff_x vdd sw 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1pp b_ff_x 0 sw vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vd_ff_x_vcm b_ff_x_vcm sw 1m
xs1cpn b_ff_x_vcm vdd sw 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1cpp b_ff_x_vcm 0 sw vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ff_y: the summing-node reset TG to vcm, xsypn + xsypp
vd_ff_y b_ff_y sw 1m
xsypn b_ff_y vdd sw 0 sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsypp b_ff_y 0 sw vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* ---- dac (one side)
* dac_p: PMOS to vrefp; dac_n: NMOS to vrefn; dac_vcm: the vcm TG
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
* The table: entry, node range lo .. hi (V), settled capacitance (F):
*   i1_j       0.25 0.35  1.570p  inner node: Cs1 0.2 + Cdac 0.2 + Cg0 1.071 + trim units in at code 16 0.077
*                                 + CL 0.008 + wire 0.013 (the largest, phase 1 to vcmi)
*   i1_mode    0.25 0.35  1.153p  Cg0 + trim units in + 5 fF wire
*   i1_cx      0.25 0.35  0.275p  Cx 0.25 + its bottom plate 0.025
*   i1_in      0.35 0.85  0.223p  Cs1 0.2 + 0.02 bottom plate + 3 fF wire (the bench's 1 kohm comes on top)
*   i1_in_vcm  0.60 0.60  0.223p  the same plate
*   i1_gs      0.35 0.85  1.355p  ogp: Cg0 1.071 + 0.107 + CL 0.009 + 31 trim top plates 0.160 + 8 fF wire
*   i1_gh      0.35 0.85  0.678p  differential settling of ogp - ogn through the short: half of 1.355
*   i1_trim    0.25 0.35  5.67f   one unit 5.15 + 0.52 fF
*   cmfb_vcm   0.60 0.60  110f    reference cap 100 + 10 fF
*   cmfb_nb    0.38 0.48  202f    two reference caps + 2 fF wire
*   cmfb_ctl   0.38 0.48  102f    the same node
*   cmfb_sense 0.35 0.85  110f
*   i2_cs      0.35 0.85  1.108p  Cc 2 x 0.5 + 0.1 + 8 fF wire (bandpass, both halves)
*   i2_ja      0.25 0.35  1.005p  Cc + 5 fF wire
*   i2_jb      0.25 0.35  1.005p
*   i2_cr      0.60 0.60  1.108p
*   ff_u       0.35 0.85  44f     Cu 40 + 4 fF (ff_u_vcm at vcm)
*   ff_x       0.35 0.85  110f    C1 (or C2A, C2B) 100 + 10 fF (ff_x_vcm at vcm)
*   ff_y       0.60 0.60  0.46p   the summer's summing node a side
*   dac_p      0.85 0.85  0.22p   Cdac 0.2 + 20 fF; dac_n at 0.35 V, dac_vcm at 0.6 V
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
