# LEYRA blocks: ports, nets and conventions

This page fixes what every cell, bench and the logic agree on. The plan behind it is the
architecture document (sections Loop, Phases, Blocks, Pins, Calibration and control). The last two
sections, Cell design and Calibration logic, give the reasons behind each cell's devices and the
logic's behaviour.

## Signs

    u  = v(inp) - v(inn)          IF input, 0 dBFS = 0.5 V differential peak, CM vcm
    x1 = v(x1p) - v(x1n)          integrator 1 output, CM vcm (0.6 V)
    x2 = v(x2p) - v(x2n)          integrator 2 output, CM vcm
    y  = v(yp)  - v(yn)           summer output at the comparator
    v  = +1 (bs = 1) when y > 0 at the strobe
    DAC level of v = +1: dacp = vrefp, dacn = vrefn (+0.5 V differential); v = -1: the reverse

    x1[n+1] = x1[n] + a (u[n] - v[n]) - g x2[n]     int1 (delaying: samples phi1, transfers phi2)
    x2[n]   = x2[n-1] + c x1[n]                     int2 (non-delaying: integrates phi1)
    y[n]    = ku u[n] + k1 x1[n] + k2 x2[n]          ffsum, ku, k1 > 0; k2 < 0 bandpass, > 0 lowpass
    cal:  y = k1 x1 alone; input branch shorted; DAC parked except for the kick

So a positive u raises x1, a positive DAC level (dacp high) lowers x1, a positive x2 lowers x1,
and a positive x1 raises x2. The kick is the v = -1 level in one phi2 with the loop open:
x1[1] = +a, and with c = 1, g = 2 the comparator then reads + - - + + - - + ... (period four:
slots 0..3 = +, -, -, +; slot 0 is the first ringing sample).

Coefficients at the start point: a = 0.4 (Cs1 = Cdac = 0.2 pF, Ci1 = 0.5 pF), g = Cg / Ci1 = 2
(Cg = Cg0 + trim = 1.0 pF at code 16), c = Cc / Ci2 = 1 (Ci2 = Cc >= 1 pF; lowpass c about 0.5),
bandpass k1 = 1/a, k2 = -1/a (ku : k1 : |k2| = 1 : 2.5 : 2.5); lowpass k1 = 1/a, k2 = (1 - g c)/(a c).

## Clocks

The bench gives phi1, phi2 (40 MHz, non-overlapping, gap >= 0.5 ns, 100 ps edges through 50 ohm).
`clkgen` makes, gated by en (en low: every phase low, every complement high, clkc low):

| net | what |
|---|---|
| p1, p1b | phi1 buffered, and its complement: OTA-side (virtual-ground) switches, which open first |
| p1d, p1db | phi1 delayed about 0.3 ns (falls 0.3 ns after p1), and complement: signal-side switches |
| p2, p2b | phi2 buffered, and complement |
| p2d, p2db | phi2 delayed about 0.3 ns, and complement |
| clkc | comparator strobe: high = evaluate. Rises at the fall of phi1 (end of phi1), falls at the rise of phi1 |

Cells that take "clocks" take the eight nets in this order: `p1 p1b p1d p1db p2 p2b p2d p2db`.

## Controls from the logic

Driven by the logic through bridges at the corner's vdd (0 / vdd levels). Every control entering an
analog cell meets a gate (an inverter) of that cell first.

| net | 1 means |
|---|---|
| cal | calibration: input series switches open and Cs1 plates to vcm, summer senses x1 alone, DAC parked at vcm except for the kick |
| rst | both integrators reset (held as long as rst is 1, whole clocks) |
| kick | in the next phi2 the DAC puts the v = -1 level on dacp/dacn (used only with cal = 1) |
| mode_bp | 1 bandpass, 0 lowpass (the synchronised mode pin, inverted: mode pin 0 = bandpass) |
| t4 .. t0 | trim code in force, t4 the MSB; code 16 = g of 2.0 nominal |
| en | pin, straight to bias and clkgen (power-down when 0) |

Bench-only outputs of the logic (not pins of the IP): win_end (1 for one clock when a window's
decision is made), win_ok (that window's validity), v_seen (the v the logic registered at the last
phi1 edge, for the check of the design review's R1).

The co-simulation wrapper (Verilog top for ngspice's d_cosim) has one input and one output vector,
first node = MSB:

    din  [5] clk (phi1)  [4] rst_n  [3] en  [2] mode  [1] trim_preset  [0] v
    dout [12:8] t4..t0  [7] cal_done  [6] cal  [5] rst  [4] kick  [3] mode_bp  [2] win_end  [1] win_ok  [0] v_seen

## Cells and ports (one subcircuit a file, cells/NAME.sp; no .include inside a cell file)

    .subckt bias   ibias en vrefp vrefn vcm vcmi ib_ota1 ib_ota2 vdd vss
    .subckt ota1   inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
    .subckt ota2   inp inn outp outn senp senn vcm ib p1 p1b p2 p2b rst vdd vss
    .subckt trim   a b t4 t3 t2 t1 t0 vdd vss
    .subckt int1   inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp t4 t3 t2 t1 t0 vdd vss
    .subckt int2   x1p x1n x2p x2n vcm vcmi ib p1 p1b p1d p1db p2 p2b p2d p2db rst mode_bp vdd vss
    .subckt ffsum  inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal mode_bp vdd vss
    .subckt comp   yp yn clk v vb rdy vdd vss
    .subckt dac    v vb rdy kick cal vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
    .subckt clkgen phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss
    .subckt leyra_core inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd vss

Bias currents: `bias` sinks about 20 uA from each of ib_ota1 and ib_ota2 (an NMOS mirror drain in
bias); the OTA sets the pin voltage with a diode-connected PMOS to vdd. With en low, bias sinks
nothing and pulls ib_ota1 and ib_ota2 to vdd, so every PMOS gate in the OTA sits at vdd and the OTA
is off.

Common modes: vcm = 0.6 V (input, summer, DAC, OTA outputs) and vcmi = 0.30 V (OTA inputs, PMOS
input pairs; 0.35 V left too little headroom for integrator 1 at ss_cold), both taps of one rppd
string from vrefp in the bias cell. The summer's output common mode is the comparator's input
common mode, vcm.

The two integrators need different OTA sizes, so the OTA is two cells, ota1 and ota2. Their extra
ports: senp/senn, the CMFB's sense inputs (the integrator ties them to the outputs; the stability
bench breaks the common-mode loop there), and rst, which shorts the first stage's outputs in reset.

In cal the summer routes its x2 caps to x1 as well, so that the kick reaches the comparator at
about 130 mV (with u and x2 parked it would be about 45 mV, and a 4% offset budget would be under
2 mV); the u caps stay parked at vcm (R13).

Benches probe inner nets by hierarchy: v(xcore.x1p), v(xcore.x2n), v(xcore.vcm), v(xcore.ib1).

## Leaf cells and levels

Leaf cells (listed in the sign-off configuration): bias, ota1, ota2, trim, ffsum, comp, dac, clkgen.
Levels above (included by the benches with `.include $ROOT/cells/NAME.sp`): int1, int2, leyra_core.

## Device rules

- Kit devices only: sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd; the kit's cparasitic for wire loads.
- Every MOS carries as, ad, ps, pd. For ng = 1: as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u).
- No m= on devices that must mismatch apart (trim units, matched capacitor units).
- cap_cmim: 1.5 fF/um^2, width >= 1.14 um, area >= 1.3 um^2; the top plate (PLUS) on the OTA side
  where it matters is stated in the cell; the bottom plate carries about 10% extra to substrate in
  layout: schematics add a cparasitic estimate on it.

## Cell design

What sets each cell's devices, and the reasons behind them; the cells themselves carry short labels.

### bias

Current mirror, common-mode dividers, reference decoupling and power-down.

Mirror. ibias takes 10 uA into the pin (LEYRA architecture, Pins). A diode of two NMOS units takes
it; each of ib_ota1 and ib_ota2 is a drain of four units, about 20 uA sunk from the OTA's
diode-connected PMOS, which sets the pin between about 0.4 V and vdd - 0.3 V.

- Unit 1.25 x 1.2 um: 5 uA a unit is gm/ID about 12 at ss_cold (4.07 uA/um at L 1.2, LEYRA MOS
  table) and 11 at tt; VDSAT about 0.16 V, so the sinks stay saturated down to 0.4 V.
- gm/gds is about 35 at L 1.2, so the ratio follows the pin voltage: with a 4 x 0.5 um
  diode-connected PMOS as the OTA (biasck bench) each sink takes 20.4 uA at tt (pin 0.59 V),
  19.2 uA at ss_cold (0.49 V) and 21.5 uA at ff_hot (0.71 V).
- Separate instances, no m=, so each unit draws its own mismatch.
- No ib_comp output: the StrongARM comparator has no bias current (its clock gates its tail).

vcm and vcmi. One rppd string of 17 equal segments (800 ohm each, w 1 um, l 2.84 um: 70 ohm of
heads + 257 ohm/um at tt) from vrefp to vss, 50 mV a segment at vrefp = 0.85 V:

- vcm = tap 12 = 12/17 x 0.85 = 0.600 V (= (vrefp + vrefn)/2, so the DAC's plates keep their
  common mode when they leave vcm for the references);
- vcmi = tap 6 = 6/17 x 0.85 = 0.300 V (the PMOS input pairs' common mode: their tail keeps 0.26 V
  at ss_cold; sizing tables, LEYRA design review, R8).

The string's nets are named by tap number (tK sits at K x 50 mV); vcm and vcmi replace t12 and t6.
The taps follow vrefp, not vdd, so they hold over 1.14 to 1.26 V. The string takes 63 uA from vrefp
(0.6 mV across the bench's 10 ohm). Its power-down switch is a 20 um NMOS at the bottom (about
55 ohm at tt, 70 ohm at ss_cold); the bottom segment is 55 ohm short (l 2.63 um) to keep the ratio.

Decoupling: 6 pF cap_cmim on vcm and on vcmi (PLUS on the node, MINUS with its substrate parasitic
on vss). With the string between them the slower of the two time constants is 33 ns at tt (a
single tap would be 3 kohm x 6 pF): start-up to within 2 mV of the 0.25 V (vcm) and 0.5 V (vcmi)
steps from power-down takes 0.18 us at tt, 0.21 us at ss_cold and 0.14 us at ff_hot (biasck
bench); vcm 0.5991 V, vcmi 0.3488 V (tt, measured with vcmi at tap 7 before it moved to tap 6). A
load charge of 10 fC moves a tap by 1.7 mV, back within a clock. vrefp and vrefn carry 10 pF each: a
DAC plate takes 50 fC a clock, a 5 mV dip refilled through the bench's 10 ohm with tau 0.1 ns.
cap_cmim sizes: 63.2 um square = 6.0 pF, 81.6 um square = 10.0 pF (1.5 fF/um^2 + 0.04 fF/um of
perimeter).

Power-down (en = 0). en meets an inverter first; its second inverter drives the string switch and
the two pull-ups.

- The ibias node (the gate of every mirror NMOS) is shunted to vss: the shunt takes the bench's
  10 uA and parks every mirror gate at 0 V (700 ohm at ss_cold: the pin sits at 3.3 to 3.6 mV,
  biasck).
- The string is opened at its bottom: every tap then sits at vrefp through the string and no node
  floats.
- ib_ota1 and ib_ota2 are pulled to vdd by two 1 um PMOS (on while en = 0; VSG = 0 while
  enabled), so every PMOS source in the OTAs has VSG = 0. With no current the OTAs' PMOS bias
  diodes float a subthreshold VSG below vdd, and their sources (tails and output stages, about
  550 um of PMOS an OTA) leaked 7 to 9 uA an OTA at ff_hot (pd bench).
- No current flows from vdd but leakage: 9 nA at ff_hot.

### ota1 and ota2

Fully differential two-stage Miller OTAs with a switched-capacitor CMFB; ota1 is sized for
integrator 1, ota2 for integrator 2. Sizes come from the char tables (gm/ID, current density at the
corner, L for gain); junction areas follow the kit's formulas for the finger count. ota1 carries no
wire estimates (int1 is drawn); ota2 carries estimated wire loads and 10 % bottom-plate estimates.

Topology:

- PMOS input pair at vcmi (0.3 V): the pair's source sits at 0.88 V at ss_cold and leaves the tail
  0.26 V of VSD.
- Folded into NMOS cascodes: the NMOS devices only reach gm/gds 15 to 25 at these low drain
  voltages, so the cascodes carry the gain. PMOS-cascoded top sources.
- NMOS common-source second stage with a PMOS source load; Miller cap with an rppd zero resistor.
- Bias: ib sinks about 20 uA (the bias cell's mirror) and the diode XPB sets vbp. In power-down the
  bias cell pulls ib to vdd, so every PMOS source and then every NMOS bias diode is off (with ib
  only left without current they leaked 7 to 9 uA at ff_hot: LEYRA design notes, Periphery 8).

Device sizing (ota1; ota2 where it differs):

| device | current, density, L | why |
|---|---|---|
| XPB diode | 20 uA at 3.1 uA/um, L 0.3 (gm/ID 11 tt, 12 ss_cold) | every PMOS source is a ratio of it |
| XCDB | 2 pF on vbp | the output sources' Cgd carry the output CM onto vbp (a 27 MHz pole; 15 deg of CM margin without it) |
| XBNB, vbn diode | 6.75 uA/um (the sinks'), L 0.8, gm/ID 10 | also the CMFB's reference |
| XBNC, vcn replica | 6 uA/um (the NMOS cascode's), L 0.3, source lifted by XBRC | |
| XBRC, rppd about 11 kohm | 0.22 V at 20 uA | sets the sinks' drain (their VDSAT 0.185 V) |
| XBPP, vcp replica | 6.25 uA/um (the PMOS cascode's), L 0.2, source lowered by XBRP | |
| XBRP, rppd about 12.5 kohm | 0.25 V at 20 uA | the top sources' drain headroom |
| XPT tail | 560 uA, 28 x the diode (ota2 760 uA, 38 x) | W / 0.936 for its lower VSD; 0.26 V of VSD left at ss_cold |
| XP1a/b pair | 280 uA each at 3.1 uA/um (ota2 380 uA), L 0.2: gm/ID 13 tt, 11.6 ss_hot | L 0.2 keeps Cgs small (feedback factor); body on the source for headroom |
| XNSa/b sinks | 380 uA, pair plus folded branch (ota2 520 uA), 6.75 uA/um, L 0.8 (gm/ID 10) | VDSAT 0.185 V at 0.22 V of VDS |
| XNCa/b NMOS cascodes | about 92 uA (ota2 128 uA), 6 uA/um, L 0.3 (gm/ID 14, VDSAT 0.15 V) | 0.3 V is left to them; L 0.3 keeps the folding pole over 1 GHz |
| XPCa/b PMOS cascodes | 6.25 uA/um, L 0.2 (gm/ID 10) | |
| XPFa/b fixed top sources (ota1 only) | 28 uA, a third of the top current: 1.57 x the diode's W, W / 0.86 for their 0.25 V of VSD | |
| XPKa/b CMFB top sources | ota1: 56 uA at vctl = nb, 2.5 x XPCM at the same VSD; ota2: 130 uA, all of the top current, 5.85 x XPCM | L 0.13 keeps the cm node fast; in ota1, with all of the top current here the CM margin fell to 47 deg (tt) |
| XN2a/b second stage | 450 uA at 11.1 uA/um (gm/ID 13 tt), L 0.13 | gm2 for the phase-1 load; L 0.13 for its VT, so stage 1 sits at 0.52 to 0.6 V |
| XP3a/b source loads | 450 uA, 22.5 x the diode | 0.19 V of VSD at 0.95 V out, ss_cold |
| XRZa/b zero resistors | ota1 about 455 ohm, ota2 about 610 ohm | above 1/gm2 in both (below) |
| XCMa/b Miller | 0.5 pF (ota2 1.5 pF) | noise budget (LEYRA design review, R10) |

Zero resistors: in ota1 about 455 ohm, above 1/gm2 (about 170 ohm at tt), puts a left-half-plane
zero near 1.1 GHz, whose lead at the phase-1 crossover (210 to 270 MHz) holds the margin against
the drawn OTA's wiring; a larger Rz lowers the phase-2 closed-loop pole, which sets int1's settling
(LEYRA design notes, Integrators 5 and 16). In ota2 about 610 ohm, above 1/gm2 (170 ohm), puts a
left-half-plane zero near 240 MHz, within the phase-1 crossovers (140 to 280 MHz): settle2 9.5 ns at
ss_hot, against 10.9 ns with 480 ohm and 11.3 ns with 370 ohm.

CMFB. Switched-capacitor, sensing senp/senn against vcm; sense caps (50 fF) from senp/senn to vctl,
continuous. The control acts on the top current (two thirds of it in ota1, all of it in ota2)
through an NMOS-to-PMOS inversion, since a direct switched-capacitor sense on a stage-1 source has
the wrong sign through the inverting second stage: XNCM into the mirror XPCM, cascoded by XPCC so
that XPCM works at the top sources' 0.25 V of VSD and XPK copies it at every corner.

- Its reference is the vbn diode nb itself: the transconductor XNCM has the diode's size, so at
  vctl = nb it carries about the diode's current (22 uA, its drain 0.2 V higher); there is no
  separate reference branch.
- The controlled share sets the CMFB's transconductance (0.56 mS a side in ota1, 1.3 mS in ota2),
  and so both the output CM error over corners and the CM loop's speed.
- XPCM: 7 uA/um (gm/ID 12 tt), L 0.13 as XPK; its drain is held at ta's level by XPCC, which has the
  vcp replica's size. As a plain diode at 0.56 V of VSD, XPK fell 20 % short and the output CM sat
  up to 41 mV high.
- One reference pair (100 fF, twice the sense) with a shared inner plate ry, refreshed to vcm - nb
  and then put across sense - vctl. ota1 refreshes in p2 and connects in p1, so phase 2 (the 0.7 V
  transfer) carries no CMFB load; ota2 refreshes in p1 and connects in p2, so phase 1 (integrator
  2's transfer) carries none. A refresh takes out about 60 % of a CM error a clock (40 % with 50 fF:
  more than five clocks from start-up).
- Switches: refresh of the outer plates to vcm 8 kohm at 0.6 V ss_cold (0.9 ns with 110 fF); inner
  plates to nb (0.38 to 0.49 V) 3 kohm; connect to the output an NMOS L 0.5 (up to 0.65 V) with a
  PMOS above it (the output swings 0.35 to 0.85 V), W 4 um: 0.4 ns with 110 fF (a slower pair cost
  CM margin); inner plates to vctl W 4 um as the outer switches.
- A dummy switch XSCd, half of XSC with source and drain on vctl and its gate on the complement,
  takes up XSC's channel charge as XSC opens: without it the output CM stood 60 mV higher in the
  refresh phase (ss_hot).

Ports beyond the block list: senp/senn, the CMFB's sense inputs, tied to outp/outn in the
integrator; they let the stability bench break the common-mode loop at the outputs. rst (active
high, the integrator's buffered reset) shorts the inputs (the integrator's summing nodes, 285 ohm
at vcmi, ss_cold), the stage-1 outputs (o1 sits at 0.52 to 0.6 V, so L 0.5: 2.4 kohm at ss_cold) and
the outputs (250 ohm at 0.6 V, ss_cold): the integrating caps and the Miller caps then keep no
differential charge, whatever the output stages' mismatch (LEYRA design notes, Integrators 7, 8
and 13; LEYRA design review, D1). p1/p2 and their complements drive only the CMFB's switches.

Switches near mid-rail are NMOS with L = 0.5 um (16 kohm um at 0.6 V, ss_cold, against 239 kohm um
at L = 0.13 um: its lower threshold), plus a PMOS where the node swings above 0.65 V.

Loads: ota1 is sized for integrator 1, where phase 2 (feedback factor 0.22, 0.6 pF) sets the speed
and phase 1 (0.5 with Cx, integrator 2's Cc as load, about 1.2 pF) the phase margin; 38 MOSFETs.
ota2 is sized for integrator 2, where phase 1 (0.43, integrator 1's Cg plus the summer, about
1.8 pF) sets both; 36 MOSFETs.

### trim

5-bit binary cap_cmim array of integrator 1's g branch, one instance a side. 31 separate unit caps
of 5.15 fF (1.8 x 1.8 um: over the 1.14 um and 1.3 um^2 minimums), top plate on a (an outer,
x2-sampling node); the bottom plates of bit K are joined on kK and switched by one line tK: an NMOS
to b while tK is high (b is at vcmi or a summing node, about 0.3 V, where an NMOS is strong), a PMOS
to vdd while tK is low (a DC level only: no node ever floats, and both switches of a bit take the
same line). 10 MOSFETs. The NMOS widths follow the bit (0.5, 1, 2, 4, 8 um: 4560 down to 285 ohm at
0.3 V, ss_cold), so every bit settles in 23 ps.

In int1, tK are int1's buffered complements of the code bits (both instances share them), and a is
the other side's outer node, so a unit switched in subtracts from g: g = (Cg0 + CL - units of the
bits at 0) / Ci1, which rises with the code by 5.15 fF / Ci1 = 0.0103 a code, t4 the MSB. The
resonance bench measures each bit's weight on the extracted layout.

### int1

Integrator 1, delaying: x1[n+1] = x1[n] + a (u - v) - g x2[n], signs as in Signs above. OTA 1
(ota1, sp to its inverting input); Ci1 0.5 pF, top plate on the summing node (15 units of
33.33 fF: one unit for Ci1, Cs1, Cdac and Cg0 in the layout); Cs1 0.2 pF (a = 0.4); Cdac 0.2 pF,
its outer plates the ports dacp/dacn (vcm in phase 1, a reference in phase 2); the g branch Cg0
plus trim (g 1.84 to 2.16 over the code) and CL.

- One inner node a side. The inner (top) plates of every branch that charges a summing node share
  one node (jp for sp, jn for sn), held at vcmi in phase 1 (p1) and put on the summing node in
  phase 2 (p2): Cs1, Cdac, CL and, through the mode switch, Cg0 with its trim. Bottom-plate
  sampling: the inner node opens on p1, the signal-side switches (p1d) 0.3 ns later. The inner-node
  switches have 114 ohm at 0.3 V, ss_cold: 0.18 ns with the 1.6 pF a side.
- Cs1: outer plate on the input while p1d and not cal (ein, a NOR of p1db and cal, four times the
  unit: it drives 48 um of L 0.5 input gate; einb drives 88 um), on vcm otherwise (phase 2, the
  gaps, all of cal): in cal the input series switches stay open and the plates sit at vcm
  (LEYRA design review, R13). The input gate is four times the first cut, whose 0.74 to 1.58 kohm
  over the -6 dBFS swing at ss_cold gave HD3 -52.9 dBc (LEYRA design notes, Integrators 12); the
  plate's switch to vcm has 1333 ohm at 0.6 V, ss_cold: 0.27 ns with Cs1.
- g branch: the caps that charge sn sample x2p (ogp) and those that charge sp sample x2n (ogn),
  on p1d, through an NMOS L 0.5 with a PMOS (x2 spans 0.45 to 0.75 V; 0.7 to 0.8 kohm at ss_cold).
  In phase 2 (p2d) ogp and ogn are shorted, so only the differential charge moves; their common
  mode is x2's plus the summing nodes' offset from vcmi (0.55 to 0.8 V), so the short is a
  transmission gate (0.4 to 0.8 kohm at ss_cold; an NMOS alone left 3 kohm at 0.78 V).
- Cg0 = Ci1 (2 + 15 units) - CL (g 2.0 at code 16): 32 units, 1066.4 fF, 0.45 % under the
  1071.2 fF sized. It reaches the inner node through the mode switch (bandpass; 95 ohm at 0.3 V, in
  series with the inner switch); in lowpass its bottom plate, with the trim's, goes to vss (no node
  floats) and only CL (8 fF, g about 0.016) transfers; CL is also part of g in bandpass.
- The trim units hang on the other side's outer node and subtract while switched in (see trim):
  each code bit meets one inverter of int1, whose complement drives both trim instances, so g
  still rises with the code.
- Cx: 0.25 pF between the summing nodes (0.5 pF a side to the differential signal), in phase 1
  only (one switch; its top plate on the switched node xb, which follows sp in phase 2, so Cx holds
  no charge of the transfer). The phase-1 differential feedback factor falls from 0.8 to 0.5, where
  integrator 2's Cc loads OTA 1 (LEYRA design notes, Integrators 4). Cx's bottom plate sits on sp,
  and a dummy of the same size with both plates on sn puts the same bottom-plate parasitic on sn:
  the summing nodes then carry equal capacitance in both phases, and a drift of their common mode
  moves no differential charge (with Cx on one side only, x1 drifted 1.3 mV in phase 1 as the
  summing nodes' CM rose 15 mV: settle2, ss_hot).
- rst (rstx, OTA 1's port rst): OTA 1 shorts its inputs (the summing nodes), its stage-1 outputs and
  its outputs. The branches keep switching: their differential charge meets the short, their
  common-mode charge keeps restoring the summing nodes' common mode (LEYRA design notes,
  Integrators 8), and x1p and x1n are shorted (Integrators 13).
- Switch types from the node voltage (sizing table, ss_cold, ohm um): the inner and summing nodes
  sit at 0.3 V, NMOS L 0.13 (2.3 k); outer plates near 0.6 V, NMOS L 0.5 (16 k at 0.6 V; L 0.13:
  239 k) with a PMOS L 0.13 where the node swings over 0.65 V (25 k at 0.65 V, 8.7 k at 0.75 V).
  Every control meets an inverter or a NOR of this cell first.
- No parasitic estimates: int1 is drawn, and its benches simulate the extraction.

### int2

Integrator 2, non-delaying: x2[n] = x2[n-1] + c x1[n] (a positive x1 raises x2). OTA 2 (ota2, tp to
its inverting input); Ci2 1 pF; Cc 1 pF a side in two halves (c = 1); lowpass (mode_bp = 0) keeps
half a (c = 0.5, LEYRA design review, R5).

- Phase 1: Cc's outer plate takes x1 (p1d), its inner plate the opposite summing node (p1): ocp
  takes x1p and charges tn (inner node jn), ocn takes x1n and charges tp (jp). Phase 2: outer
  plates to vcm (p2d; 1000 ohm at 0.6 V, ss_cold), inner plates to vcmi; Cc is reset, and the inner
  plates at vcmi restore the summing nodes' common mode every clock (LEYRA design notes,
  Integrators 6).
- The x1 sampling switch is an NMOS L 0.5 with a PMOS (x1 spans 0.35 to 0.85 V; 0.7 to 0.8 kohm at
  ss_cold); the inner node to the summing node has 142 ohm at 0.3 V, ss_cold.
- Half b reaches the inner node through the mode switch (on in bandpass); in lowpass its inner
  plate goes to vss.
- rst (rstx, OTA 2's port rst): OTA 2 shorts its inputs (the summing nodes), its stage-1 outputs and
  its outputs; Cc keeps switching: its differential charge meets the short, its common-mode charge
  keeps the summing nodes' common mode.
- Switch types and parasitic rules as in int1; every control meets an inverter first; bottom
  plates carry a 10 % estimate and the nets estimated wire loads.

### ffsum

Passive capacitive feedforward summer at the comparator input:
y = v(yp) - v(yn) = (Cu u + C1 x1 + C2 x2 (sign and size by mode)) / Ctot, a side.

| mode | caps (units of 40 fF) | weights u : x1 : x2 |
|---|---|---|
| all | Cu = 1 (40 fF), C1 = 2.5 (100 fF), C2A = 2.5 (100 fF), C2B = 2.5 (100 fF) | |
| bandpass (mode_bp = 1) | C2A crossed (x2n onto the p side), C2B parked at vcm | 1 : 2.5 : -2.5 |
| lowpass (mode_bp = 0) | C2A and C2B straight | 1 : 2.5 : +5 |
| cal = 1 | u plates parked at vcm (the input is never seen, LEYRA design review, R13); C1, C2A and C2B all take x1 | x1 alone, 3 x C1's weight |

Ctot = 340 fF of cmim + the comparator's input (about 0.15 pF, the pair's Cgs) + the reset switch
and wiring (about 20 fF) = about 0.5 pF a side. Attenuation measured (comparator bench, schematic,
over tt, ss_cold, ss_hot, ff_hot):

- conversion, bandpass: ku 0.086 to 0.090, k1 0.214 to 0.225, k2 = -k1 (to 0.1 %); lowpass:
  k2 = 2 k1;
- cal: x1 to y 0.64 (ff_hot) to 0.67 (ss_cold, ss_hot), 0.656 at tt: the kick x1 = 0.2 V gives 128
  to 134 mV at the comparator; 4 % of it, the comparator's offset budget, is 5.1 to 5.4 mV.

Routing C2A and C2B onto x1 in cal (rather than parking them) triples the kick at the comparator,
so that the comparator's offset (1.3 mV sigma estimated, 1.3 to 2.2 mV rms over mismatch draws)
stays within 4 % of the kick (LEYRA architecture, Calibration and control). It loads int1's output
in phi1 with 0.3 pF a side in cal (0.1 pF in conversion); int2 sees at most 0.2 pF a side
(lowpass), 0.1 pF in bandpass.

Timing. The signal plates track u, x1, x2 while p1d is high. The comparator strobes at the end of
phi1 (clkc rises one gate after p1 falls); the plates open on the fall of p1d, about 0.3 ns later,
all through one NAND3 and one inverter, so that no plate moves before another. The reset (signal
plates and summing node to vcm) runs on p2d: p2d rises 0.8 ns (ff_hot) to 1.3 ns (ss_cold, ss_hot)
after the strobe, when the StrongARM's outputs have already split at 1 mV (its detectors trip four
gates before its rdy); the reset only pulls y toward zero, so it cannot turn a decision that has
begun. Checked through this summer with y = +-1, +-0.5 and +-0.3 mV at the strobe (cal, x1 from
sources): every decision right at tt, ss_cold, ss_hot and ff_hot (a scratch run, not one of the
benches). The reset ends on the fall of p2d, before p1 (and then p1d) rises (clkgen's interlock),
and has about 11 ns: over 10 tau.

Park controls: pu = r or cal (the u plates), pb = r or (bandpass and not cal) (the B plates).
Drivers: the track NAND3s drive the PMOS gates (2 to 16 um) and an inverter; tu drives two
2 x 0.5 um NMOS gates, t1 two 4 x 0.5 um (about 30 fF), tl four (about 60 fF); the reset's rb
drives six PMOS gates (4 to 6 um) and r six NMOS gates of 4 to 6 x 0.5 um (about 100 fF).

Switches: transmission gates of NMOS L = 0.5 um (16 kohm um at 0.6 V, ss_cold; an L = 0.13 NMOS has
239 kohm um there) and PMOS L = 0.13 um (62 kohm um at 0.6 V, 8.7 kohm um at 0.75 V). Worst
on-resistance, sized: u tracking 6.4 kohm (0.6 V, ss_cold; tau 0.26 ns on its 40 fF plate), x1 and
x2 tracking 3.2 kohm (tau 0.32 ns on 100 fF), summing-node reset 2.1 kohm (tau 1 ns on 0.46 pF); a
scratch DC sweep over 0.35 to 0.85 V at ss_cold gave 6.6, 3.0 and 1.8 kohm. Every control (cal,
mode_bp) and clock (p1d, p2d) meets a gate of this cell first; p1, p1b, p1db, p2, p2b, p2db are
unused (the common clock bus of LEYRA blocks).

Capacitors: bottom plate (MINUS) on the switched signal side, top plate (PLUS) on y; cap_cmim
C = 1.5 fF/um^2 x area + 0.04 fF/um x perimeter: 40 fF is 5.11 um square, 100 fF 8.11 um.
Estimated parasitics: bottom plates about 10 % of the cap, summing-node wiring 10 fF.

### comp

StrongARM comparator, SR latch, ready flag and output drivers.

- clk = clkc from clkgen: low = reset (phi1), high = evaluate (from the end of phi1 to the start of
  the next phi1). v = 1 when yp > yn at the strobe; v and vb are held by the SR latch until the next
  decision. rdy = 1 once the StrongARM's two outputs differ and the latch shows the new decision
  (rdy = sp.v + sn.vb), 0 during reset; the DAC switches on rdy (LEYRA design review, R12).
- No static current (reset: tail off; evaluate: one output at vdd, the other at 0, no DC path).
  No bias input: the architecture's ib_comp output of bias is not needed by this comparator.
- Input pair NMOS at the input common mode vcm = 0.6 V: at ss_cold (1.14 V, -20 C) an NMOS of
  L = 0.5 um has VTH 0.33 V (LEYRA MOS table ss_cold), so the pair has about 0.27 V of overdrive
  with the tail at ground: an NMOS pair works, and no PMOS-input variant is needed.
- Tail switch wide and short: it pulls the pair's sources near 0 V within about 0.2 ns. The reset
  switches have a whole phi1 (12 ns) to precharge.
- Offset (tt), from the kit's mismatch (3.9 mV um NMOS, 2.2 mV um PMOS for VTH; 2 nm of L each) and
  each device's sensitivity, measured by shifting one gate (5 mV) or one length (2 nm) in a servo
  bench: input pair 60 x 0.5 um (30 um^2): VTH 3.9 x sqrt(2) / sqrt(30) = 1.0 mV, L 0.44 mV; latch
  NMOS 16 x 0.5 um (8 um^2): 1.95 mV x 0.32 = 0.62 mV; latch PMOS 16 x 0.2 um (3.2 um^2): 1.74 mV x
  0.18 = 0.30 mV. Estimate 1.3 mV sigma; the comparator bench measures it over mismatch draws.
  The latch PMOS is strong, so the outputs split high (the winner stays at or above 0.50 V).
- Decision detectors: low-threshold inverters (NMOS L 0.3: low VTH; weak PMOS pull-up), switching
  at 0.44 V (tt, ss_cold, ff_hot) and 0.42 V (ss_hot). At a small input both StrongARM outputs
  fall together before they split; at 1 mV the one that wins stays above 0.50 V (ss_cold, ss_hot;
  the lowest of the corners), so only the loser trips its detector and sp, sn never rise together
  for inputs of 1 mV or more. Below that the winner can dip further; both may then rise for a moment
  with the latch's old v, and the DAC moves toward the old level briefly before rdy's term for it
  drops (LEYRA design notes, Periphery 1). sp = 1: on low, a positive decision.
- NOR SR latch: vi = nor(sn, vbi), vbi = nor(sp, vi); it holds through reset (sp = sn = 0). Series
  PMOS 3 um, so the pull-up matches the 1.5 um NMOS.
- Output drivers (the dac's gates, the logic's bridge, about 50 fF of wire): v = not vbi,
  vb = not vi, four times the unit inverter: 50 fF in about 60 ps at tt. The output that rises does
  so two gates after sp/sn, the one that falls three gates after.
- rdy = (sp and v) or (sn and vb): an AOI22 (2-stack NMOS 1 um, PMOS 2 um) and a driver sized as v's.
  Taken from the driven v/vb, so rdy rises only after v shows the new decision (four gates after
  sp/sn, one after the falling output).
- Speed at 1 mV (comparator bench): rdy 1.2 to 1.4 ns after the strobe at ss_cold and ss_hot.
  Input capacitance about 0.15 pF a side (the pair's Cgs), which the summer's attenuation includes.

### dac

Reference switches of the 1-bit feedback DAC. dacp/dacn are the outer (bottom) plates of the two
0.2 pF DAC capacitors inside int1.

| state | dacp | dacn |
|---|---|---|
| not driving (phi1, gaps, phi2 before rdy, cal without kick) | vcm | vcm |
| driving, v = 1 and no kick (DAC level +1, +0.5 V differential) | vrefp | vrefn |
| driving, v = 0, or kick (DAC level -1, the kick's level) | vrefn | vrefp |

driving = (p2 or p2d) and ((rdy and not cal) or kick).

- The plates stay at vcm until the comparator has decided (rdy; LEYRA design review, R12), and are
  held to the end of p2d, so int1's OTA-side switch (p2) opens first (bottom-plate sampling). The
  window opens on p2, not p2d: at 1 mV the comparator's rdy, not the clock, then sets the start.
  The DAC plates are the signal side of Cdac; int1's top-plate switch opened on p1 at the end of
  phi1, so the plate may leave vcm at any time in phi2.
- In cal, kick = 1 drives the v = -1 level in that clock's phi2 whatever v and rdy are.
- Timing: rdy -> x (1 gate) -> drv (2) -> posb/negb, PMOS reference switch on (3) -> pos/neg, NMOS
  reference switch on (4). In the NAND3 for x, rdy sits on the output-side transistor: the late
  input switches fastest. The vcm transmission gate opens on drv (PMOS half) and drvb (NMOS half),
  as the reference switches close: an overlap of at most one gate, which moves a few fC between a
  reference and vcm (no effect on the plate charge, which int1 takes once the plate has settled).
- Loads: w's NAND2 drives two NAND inputs; x's NAND3 (2 um stack) one NAND2 input; drv drives two
  NAND2, drvb and two 8 um TG PMOS (about 40 fF); drvb two 8 x 0.5 um TG NMOS gates (about 60 fF);
  posb/negb an 8 um PMOS gate and an inverter (about 20 fF); pos/neg a 5 um NMOS gate. v and vb
  each meet one gate (equal loads).
- Measured (comparator bench, 1 mV at the comparator, from the bench's phi2 rise): plate at half
  its step after 0.92 ns (ff_hot), 1.22 ns (tt), 1.78 ns (ss_cold), 1.90 ns (ss_hot); within
  0.5 mV (0.1 % of the 0.5 V differential step) after 1.43, 1.93, 2.87, 2.97 ns. The switches' gate
  coupling moves dacp - dacn 14 to 19 mV the wrong way for about 0.1 ns at the start of the step.
- Clock inputs other than p2b and p2db are unused: the cell keeps the common clock bus of LEYRA
  blocks. Every control input (v, vb, rdy, kick, cal, p2b, p2db) meets a gate of this cell first;
  cal and kick are static during a phase.

Switch sizes from the LEYRA digital table, ss_cold (1.14 V, -20 C), with a 0.2 pF plate plus about
20 fF of bottom-plate and wire load; single-type reference switches:

- PMOS to vrefp (0.85 V): 2473 ohm for 2 um, so 8 um: 620 ohm, tau 0.14 ns;
- NMOS to vrefn (0.35 V): 3142 ohm for 1 um, so 5 um: 630 ohm, tau 0.14 ns;
- vcm (0.6 V) transmission gate: an L = 0.13 NMOS is nearly off at 0.6 V at ss_cold (239 kohm um);
  an L = 0.5 NMOS has 16 kohm um there (reverse short-channel effect: VTH 0.33 V; 2 kohm for 8 um),
  a PMOS L = 0.13 62 kohm um (7.8 kohm for 8 um): 8 um + 8 um give 1.6 kohm, tau 0.35 ns; phi1
  (about 11.5 ns) is 30 tau. A DC sweep at ss_cold gives 1.07 kohm at 0.6 V and at most 1.31 kohm
  over 0.35 to 0.85 V.

### clkgen

Two-phase clock buffers, delayed copies, complements and the comparator strobe. Each phase starts
with a NAND3 of its bench phase, en and the other phase's delayed complement (a1 = nand3(phi1, en,
p2db), low while phase 1 runs; a2 likewise), so that a phase starts only once the other's delayed
switches are off; then one chain of four drivers makes p, pb, the delayed pd and pdb. The strobe is
clkc = nor(p1, enb). The clk bench measures its delays, edges and non-overlap (LEYRA design checks).

### leyra_core

The five analog blocks wired as the LEYRA architecture (Blocks, Phases) places them, with
estimated wire loads (the kit's cparasitic, which follows the corner) on the nets between blocks.
Ports: the IP's analog pins and the nets that face the calibration logic (Controls from the logic,
above). Wire estimates, for a core of about 300 x 300 um with the integrators side by side:

| nets | length | load |
|---|---|---|
| integrator outputs | about 200 um of Metal2 | 20 fF |
| summer outputs to the comparator | about 50 um | 5 fF |
| DAC plates | about 100 um | 10 fF |
| clock nets | about 300 um | 30 fF |
| bias and common-mode nets | about 200 um | 20 fF |
| logic-facing nets | | 10 fF each |

## Calibration logic (rtl/)

leyra_cal follows the LEYRA architecture, Calibration and control, with the design review's fixes
R1 (clocked on phi1 rising), R2 (the kick is the v = -1 DAC level, first ringing sample +1), R3
(windows W_k = 20 * 2^k + 2 (T - 1), T = 2, saturating codes), R6 (window validity, one retry,
FAIL), R7 (state from levels, en clears at once, trial and completed codes apart), R9 (mode changes
while enabled) and S2 (LEYRA design review).

Clocking: clk is phi1; everything changes on its rising edge and acts in the analog from the next
phi2. v is the comparator's SR latch, held since early phi2, so it is read without a synchroniser.
en and mode pass through two-flop synchronisers; the en synchroniser is cleared by en low, so a
wake-up always starts from OFF, and the mode synchroniser is kept through power-down. Latency: kick
high in clock m (charge in phi2 of m), first ringing sample strobed at the end of phi1 of m+1, read
at the edge of m+2. The analog controls of the next clock are registered, so they change once per
edge.

One search step, one line a clock:

| state | clocks | what |
|---|---|---|
| S_RST | 2 | integrators reset (rst = 1) |
| S_KICK | 1 | kick = 1: one v = -1 DAC charge into int1, x1 = +a |
| S_GAP | 1 | the first ringing sample is strobed at the end of this phi1 (v is sample 0) |
| S_OBS | W | edges r+4 to r+3+W read samples j = 0 to W-1 (j = 0 is taken on the S_GAP exit; v is sample j, v_seen sample j-1) |
| S_LAST | 1 | the window's decision is made on the edge that leaves it (win_end high after it) |

So a step lasts W + 4 clocks. Expected signs by slot j mod 4: + - - + (v = 1 is +1). Mismatches are
counted in slots {0,2} (m02) and {1,3} (m13). m02 - m13 >= T: resonance above fs/4, code down by
s_k; m13 - m02 >= T: code up by s_k; else hold; s_k = 8, 4, 2, 1, 1. A window is valid if and only
if the first sample is +1 and the number of sign changes nch between consecutive samples of the
window obeys 4 |2 nch - W| <= W (nch within W/2 +- W/8, an integer rule; the model uses the same).
An invalid window makes no decision and the step is run again once (the retry allowance is per
step); a second invalid window of the same step ends the search in FAIL (cal_done low, completed
code kept). After the fifth step the trial code becomes the completed code, and the integrators are
reset before converting. A search always starts from code 16; going down, the steps add up to 16,
so code 0 is reached without saturating; going up, 16 + 16 saturates at 31.

Controls by state: OFF, WAIT and FAIL hold the integrators in reset with cal = 1; the search keeps
cal = 1 throughout; the 2 reset clocks before converting (C_RST) and CONV have cal = 0. In OFF and
WAIT the acting mode follows the pin. trim_preset acts at the end of the wait (convert with the
completed code), during a search (stop, convert with the trial code, completed code unchanged)
and in FAIL (convert with the completed code); in CONV it has no effect. A mode change while enabled
(synchronised mode differing from the acting mode) drops cal_done and resets 2 clocks; into bandpass
with trim_preset low it searches again, otherwise it converts with the completed code. A search runs
only in bandpass, so a change during a search is a change to lowpass: the search ends with the
completed code kept (this replaces the plan's "a change during a search restarts it", which would
kick a resonator whose g is near 0 and fail every window; LEYRA design review, S2).

Timing from en (edges counted from the first edge that samples en high, edge 0): en synchronised by
edge 1, WAIT on edges 2 to 33 (32 clocks of bias and CMFB start-up), step 0 starts at edge 34; with
T = 2 the search takes 650 clocks, then 2 reset clocks: cal_done rises at edge 686 (17.2 us at
40 MHz). The second decision is made at edge 106.

Reset domains: rst_n (asynchronous, active low) resets everything: completed code 16, state OFF. en
low resets, asynchronously, the en synchroniser, the state machine, the trial code and the analog
controls (state OFF: cal = 1, rst = 1, kick = 0), but not the completed code, the mode and
trim_preset synchronisers or the acting mode, so the completed code survives power-down.
cal_done = (state == CONV) && en drops with en at once, even with the clock stopped.

Besides the logic bench (44 cases against the model's vectors) and the reset bench, the logic was
checked when written by a Verilator lint (-Wall, clean), a Yosys synthesis read (read_slang, about
80 flops), the d_cosim build (make rtl) and one ngspice transient through d_cosim and the bridges
(760 clocks, a ring at +300 kHz and a mode change, outputs equal to the model at every clock); the
flow bench and the whole-circuit benches run it too (README, Results).

Co-simulation wrapper (leyra_cal_top, built by `make rtl` into build/rtl/leyra_cal_top.so). The
vlnggen build orders ports its own way, so the wrapper has one input vector and one output vector
(bit order in Controls from the logic, above). d_cosim maps an instance's node lists MSB first: the
first input node drives din[5], the first output node receives dout[12], and the whole-circuit
benches list the nodes in that order (benches/cosim.inc). Inputs come through adc_bridge (threshold
vdd/2, 100 ps), outputs through dac_bridge (0 / vdd, 100 ps edges), d_cosim delay 100 ps. One
ngspice transient with these lines, phi1 at 40 MHz and the pins and v from the model's closed loop
at +300 kHz (760 clocks, a change to lowpass at the end): the outputs sampled 20 ns into every clock
equalled the model's at every clock, trim bits included (16, 8, 7), which fixes the bit order.

Benches (Icarus, -g2012):

- tb_leyra_cal, the self-checking bench: +vec=FILE, vectors from model/logic_vectors.py, one line a
  step (ck rst_n en mode trim_preset v, then trim cal_done cal rst kick mode_bp win_end win_ok
  v_seen); +out=FILE, the RTL's outputs, one line a step (index and the nine outputs, x for an
  unknown bit). Each step lasts 20 ns: pins and v change at its start (v is the comparator latch,
  held since the previous phi2), the clock rises 5 ns later if ck = 1 (the phi1 edge) and falls at
  15 ns, and the outputs are compared with the model's at 20 ns. An unknown output counts as a
  mismatch (four-state simulator). The bench prints "mismatches = N" and "lines = M", then "done"; a
  missing or garbled vector file stops it with $fatal before "done".
- tb_leyra_reset, the reset bench: +en=B +mode=B +tp=B set the pins' levels, driven from time 0 and
  held. Every input is driven from time 0; rst_n is low for the first three clocks and high after; v
  follows a fixed pseudo-random sequence. From the first clock edge on (rst_n still low) the outputs
  are printed once a clock, 5 ns after the edge, as "out N trim cal_done cal rst kick mode_bp
  win_end win_ok v_seen" in binary (x or z for an unknown bit); 80 clocks in all, then "done".
