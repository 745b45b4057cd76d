# LEYRA blocks: ports, nets and conventions

This page fixes what every cell, bench and the logic agree on. The plan behind it is the
architecture document (sections Loop, Phases, Blocks, Pins, Calibration and control).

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
