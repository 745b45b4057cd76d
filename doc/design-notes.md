# LEYRA design notes

Each design failure met while building LEYRA: what failed, its cause, its fix. Newest last within
each block.

## Integrators (ota1, ota2, int1, int2, trim)

1. **CMFB of the wrong polarity.** A switched-capacitor sense acting directly on a first-stage
   current source gave positive common-mode feedback. Cause: the second stage inverts. Fix: an
   NMOS transconductor into a PMOS diode that mirrors into part of the top current.
2. **Output common mode off by up to 105 mV over corners.** Cause: the CMFB control voltage that
   the loop needs moved with the corner. Fix: a reference diode matched to the CMFB transconductor
   and a resized fixed part; the output CM now sits within -23 to +44 mV of 0.6 V.
3. **CM phase margin of 42 deg (phase-1 network, tt).** Causes: a slow CMFB mirror node, and the
   output sources' gate-drain capacitance coupling the output CM onto their bias node (a 27 MHz
   pole). Fix: an L = 0.13 um mirror and 2 pF of decoupling on the bias node: 59 to 64 deg.
4. **OTA 1 differential margin of 60 deg at ff_hot in phase 1.** Cause: int2's coupling cap loads
   OTA 1 at a feedback factor of about 0.8 (design review R4). Fix: 0.5 pF on the summing node in
   phase 1 only: 64 to 79 deg.
5. **Miller zero resistor.** A large resistor slowed int1's transfer (1.5 ns time constant, 10.9 ns
   settling at tt); Rz = 1/gm2 in OTA 2 rang (10.8 ns at ss_hot). Fix: OTA 1 uses about
   1/gm2 + 130 ohm, OTA 2 about 490 ohm.
6. **int2 latched with its outputs at vdd at ss_cold.** Cause: nothing restored its summing nodes'
   common mode. Fix: the coupling caps' outer plates go to vcm in phase 2.
7. **Reset fought the Miller caps.** Shorting only the OTA's inputs and outputs left the Miller
   caps' state; x2 kept 24% of x1 through reset. Fix: an OTA port rst that shorts the first stage's
   outputs.
8. **Reset disturbed by the other branches.** With x1 still coupled through Cc (and Cg into int1),
   5 to 13% remained; gating those transfers off alone let the summing nodes' common mode drift and
   OTA 2 came out of reset dead. Fix: in reset the summing nodes go to vcmi and no branch transfers
   charge.
9. **Operating point failed at ss_cold in phase 2 (stability bench).** Cause: floating inner plates
   and floating bottom plates of unused trim units. Fix: every unused inner plate held at vcmi,
   unused trim units' bottom plates to vss.
10. **vcmi of 0.35 V: integrator 1 stuck at +0.58 V at ss_cold** (settle bench, before the step).
    Cause: too little headroom for the PMOS input pair's tail and the NMOS loads together. Fix:
    vcmi = 0.30 V (tap 6 of the bias string).
11. **Settling missed at ss_hot once each OTA was cut to 36 MOSFETs**: settle1 12.47 ns, settle2
    16.86 ns at ss_hot (row 11 ns). Causes, probed in the settle2 network: (a) Cx's bottom-plate
    parasitic (25 fF) sat on one summing node only, so the summing nodes' common mode, which drifts
    with the output CM through Ci1, moved differential charge: x1 drifted 1.3 mV while int1 held it
    in phase 1 (15 mV of CM drift, ss_hot), and int2 (c = 1) copied the drift into x2. (b) A weak,
    slow CMFB: 34 uA a side under control (0.34 mS), mirrored from a diode at 0.56 V of VSD into
    sources at 0.25 V (20 % short), so the output CM followed every current error (x2's CM 0.68 to
    0.70 V in settle2 at ss_hot; 0.68 V at ss_cold in steady clocking), the OTA 2 CM loop crossed
    over at 10 to 14 MHz (ss_hot), the 50 fF references needed more than the bench's five clocks to
    settle the CM from start-up, and the connect switch's channel charge left the output CM 60 mV
    higher in the refresh phase than in the connect phase (ss_hot). (c) OTA 2's Miller zero sat too
    high: x2 overshot by 0.7 mV and returned slowly. The vbp node's slow coupling played a small
    part: with the other fixes in, ten times its decoupling gained 0.35 ns (settle2, ss_hot), so it
    stays at 2 pF. Fix: Cx's bottom plate on sp and a dummy of Cx with both plates on sn; the CMFB
    mirror input cascoded from the vcp bias so that it works at the sources' VSD; two thirds of OTA
    1's top current (0.56 mS a side) and all of OTA 2's (1.3 mS) under control; 100 fF references
    against 50 fF sense caps, wider connect switches, a half-size dummy switch on vctl; OTA 2's Rz
    480 to 610 ohm. Now settle1 7.58 / 8.39 / 9.62 / 7.97 ns and settle2 7.04 / 9.14 / 9.51 / 8.77
    ns (tt / ss_cold / ss_hot / ff_hot); stab: int1 66.2 / 74.3 / 70.9 / 63.2 deg, int2 95.7 / 75.4
    / 99.8 / 93.0, CM 62.3 / 62.4 / 65.6 / 63.5 and 77.2 / 83.4 / 80.9 / 74.2; output CM 0.587 to
    0.617 V (stability bench) and 0.565 to 0.621 V over both phases of steady clocking (the settle2
    network clocked 18 clocks without steps); supply current unchanged (stability bench). OTA 1 has
    38 MOSFETs, OTA 2 36.

12. **Input branch HD3 of -52.9 dBc at ss_cold** against the -65 dBc design target (branch design
    check: integrator 1 alone, clocked by the clock generator, -6 dBFS at 10.625 MHz through the
    1 kohm source; -68.3 dBc at tt, -81.8 at ff_hot). Cause: the input transmission gate (NMOS
    6/0.5 um with PMOS 8/0.13 um) swung from 735 to 1575 ohm over the tone at ss_cold, modulating
    Cs1's tracking lag; a linear 1 kohm in its place gave -130 dBc, and a tone at 3.1 MHz 10.9 dB
    less, as a lag in proportion to frequency predicts. At fs/4 the third harmonic of a tone near
    10 MHz folds back into the band. Fix: the gate four times wider (24/0.5 and 32/0.13 um, 394 ohm
    worst at ss_cold, ron design check) with its NOR and inverter four times stronger. Result: see
    LEYRA design review, R13, and the design checks.
13. **Reset left a mismatch-sized residue** (LEYRA design review, D1). The reset bench (whole core
    in cal: a ring, then the search's 2-clock reset; x1 and x2 read at the kick clock) gave 0.085 to
    0.150 FS at tt over 3 mismatch samples, and 0.027 FS in x2 on the nominal netlist. Cause: with
    only the inputs and stage-1 outputs shorted, the output stages ran open loop with Ci1 and Ci2 in
    place, so each integrating cap kept the output stages' mismatch (and on the nominal netlist, x2's
    slow pull-together through the Miller caps) as differential charge. The caps cannot simply be
    shorted: the OTAs' input and output common modes differ (0.30 and 0.6 V). Fix: each OTA's rst also
    shorts its outputs (NMOS 64/0.5 um, 250 ohm at ss_cold), so that with the inputs shorted every Ci
    holds (x+ - x-) - (s+ - s-) = 0 whatever the output stages do. A 32 um switch left 0.007 FS in
    x2 during reset on one sample; 64 um halves it. Now 0.0010 to 0.0018 FS nominal over the four
    corners and 0.0013 to 0.0236 FS over 10 samples at tt (schematic, reset bench,
    `signoff sim signoff/leyra.toml reset --corner tt --samples 10 --seed 1`). The switch loads
    the outputs by its off-state overlap only: settle1 7.35 / 9.78 ns, settle2 7.16 / 10.12 ns and
    stab 66.9 / 95.5 / 63.7 / 77.1 deg at tt, 71.6 / 99.6 / 67.1 / 80.7 deg at ss_hot (settle2 at
    ss_hot without the switch, same tree: 10.20 ns).
14. **The residue left is the OTAs' offset** (row reset_residue_mismatch, 4 of 10 samples over
    0.016 FS). In reset the outputs sit within 0.007 FS of each other; the step comes when the reset
    opens (sample 10004: x1 0.006 in reset, 0.027 FS 1 ns after release). Each OTA then holds its
    input offset across the summing nodes: in phase 1 Cx (0.5 pF a side) sits across int1's summing
    nodes next to Ci1 (0.5 pF), so x1 is about twice OTA 1's offset, and in the kick clock's phase 1
    int2 adds c x1 and its own offset step to x2. Not fixed: it needs a smaller OTA offset (larger
    input pair and folding sinks) or an offset-storing reset; the model's search with each sample's
    measured residue ends at most 19.6 kHz off (17.9 kHz with none; search budget 19 kHz).
15. **int2's leak fitted negative at the slow corners** (resonance bench at ss_hot: leak2 -0.0013,
    a ring that grows). Not a charge gain: int2 with an ideal x1 and int1 in reset as its g-branch
    load (leak2 design check) holds x2 with a positive leak, 0.00048 / 0.00027 / 0.00046 / 0.00094
    a clock at tt / ss_cold / ss_hot / ff_hot, as OTA 2's 61.6 to 68.7 dB gain predicts. Cause:
    int2's transfer is not complete at the rings' read point (11 ns into phase 1) at the slow
    corners: 0.15 % (ss_cold) and 0.19 % (ss_hot) of a 0.2 V step arrive after it, against 0.03 %
    at tt (still 0.08 and 0.10 % at the end of phase 1; OTA 2 recovers with a slow tail from the
    loads that switch onto x2 at each phase start, the CMFB reference pair and int1's g branch).
    The late part shows in the next sample as if x2 had grown by itself: the ring fit, fed an ideal
    ring whose int2 steps arrive 0.1 % late, returns leak2 -0.0013 instead of +0.00045. The loop
    sees the same tail (int1's g branch and the comparator sample x2 at the end of phase 1), so it
    is a small real delay of int1's -g x2 term, not only an error of the read; the model's
    agreement with the transistors stays 0.64 kHz at ss_hot. Not fixed: the fit could carry a term
    in the previous clock's x1 to separate it; OTA 2's tail is what settle2 shows at ss_hot
    (10.1 ns against 11 ns).
16. **OTA 1's loop margin 58.8 deg at ff_hot on the drawn int1** (row stability_int1, at least
    60 deg). The stability bench had run int1's schematic, which carries no wiring since the
    layout, and gave 64.2 deg. Broken at OTA 1's output devices in the extracted netlist (Magic's,
    a device a finger), it gave 61.8 / 70.3 / 67.1 / 58.8 deg at tt / ss_cold / ss_hot / ff_hot,
    the worse phase being phase 1 at each, and a CMFB margin of 46.6 / 45.2 / 50.5 / 48.4 deg.
    Cause: the wiring of OTA 1's own nets. Deleting one group's wiring capacitors from the extracted
    netlist (ff_hot, phase 1) gains: o1a and o1b 2.2 deg, fa and fb 1.9, x1p and x1n 1.9, the bias
    nets nb, nc and pc 0.9, the tail 0.4. The wiring alone is not the fix: with half of the wiring of
    o1a, o1b, fa and fb (about what a redrawn OTA row could reach) the margin is 60.8 deg, but the
    CMFB margin at ss_cold falls to 44.6 deg and settle1 at ss_hot rises from 10.38 to 10.48 ns
    (Magic's netlist). Fix: OTA 1's zero resistors from about 304 to 455 ohm (rppd 1 x 1.5 um), so
    that the Miller zero moves from about 2.4 to 1.1 GHz and leads the phase-1 crossover. The zero
    resistor against the locked rows (stab on Magic's netlist, settle1 on the merged netlist of the
    same layout, each layout redrawn and extracted; `signoff sim signoff/leyra.toml stab` and
    `signoff sim signoff/int1.toml settle1`):

    | Rz (rppd 1 um wide) | stab int1 at ff_hot | CMFB int1 at ss_cold | settle1 ss_cold / ss_hot |
    |---|---|---|---|
    | 304 ohm, 0.9 um (before) | 58.8 deg | 45.2 deg | 8.79 / 10.29 ns |
    | 378 ohm, 1.2 um | 61.1 deg | 46.7 deg | 8.99 / 10.52 ns |
    | 455 ohm, 1.5 um (taken) | 63.3 deg | 48.1 deg | 9.19 / 10.75 ns |
    | 532 ohm, 1.8 um | 65.5 deg | 49.5 deg | 9.40 / 10.98 ns |

    A larger Rz slows phase 2, which sets int1's settling: the tail's time constant at ss_hot goes
    from 1.35 to 1.43 ns with 455 ohm, and settle1 on Magic's netlist from 10.38 to 10.84 ns. We
    took 455 ohm, which keeps settle1 a quarter of a nanosecond inside its row. The slower transfer
    costs the loop model 0.44 dB of bandpass SNDR at ss_cold (56.02 to 55.58 dB, the CI runs of the
    two landings; the row's 55 dB holds) and 0.28 dB of the lowpass stretch figure at ff_hot (47.10
    to 46.82 dB): the largest of int1's errors at the end of the phase over the corners grew from
    3.1e-4 to 5.4e-4 FS of the deck's step (ss_hot). At the crossed
    corner x_ff_cold_hv (ff, 1.26 V, -20 C) the CMFB margin is 44.96 deg with 455 ohm (42.7 with
    304 ohm and 46.1 with 532 ohm, each set in the same extracted netlist), listed in the pending
    list. With 304 ohm the wiring of the CMFB's own nets (cm, vctl, rxa, rxb, ry, dm) cost 13.5 deg
    of the CMFB margin at ff_hot, cm alone running a 160 um track along the OTA's NMOS row.

## Periphery (bias, clkgen, comp, dac, ffsum)

1. **rdy rose while v still held the previous decision**, so the DAC drove the wrong reference for
   a moment. Cause: the detector inverters switched at 0.53 V, above where both StrongARM outputs
   dip together at a 1 mV input (0.40 to 0.49 V). Fix: low-threshold detectors (0.42 to 0.44 V) and a
   stronger latch PMOS so that the winning output stays at or above 0.50 V. An exclusive rdy and a
   two-sided detector were tried and dropped: they slowed rdy to 1.5 to 2.0 ns at the slow corners.
2. **Comparator offset 2.2 to 2.6 mV rms in the first cut.** Cause: the latch devices' mismatch
   reaches the input more than estimated (x0.3 to 0.4 for the NMOS, x0.17 for the PMOS) and the
   pair's length mismatch adds 0.44 mV. Fix: each device's sensitivity measured; the pair enlarged
   to 60/0.5 um and the latch to 16/0.5 (NMOS) and 16/0.2 (PMOS).
3. **The kick reached the comparator at only about 45 mV in cal** with the u and x2 caps parked,
   which would put the 4% offset budget under 2 mV. Fix: in cal the summer routes its x2 caps to x1
   (130 mV at the comparator); the u caps stay parked (R13). Cost: int1 carries 0.3 pF a side in
   phase 1 during cal.
4. **The DAC waited for p2d** (1.16 ns after phi2 at tt). Fix: the drive window is p2 or p2d.
5. **vcm and vcmi took 345 ns to start.** Cause: the two decoupling caps coupled through the string
   gave a slow 63 ns mode. Fix: 800 ohm segments and 6 pF caps.
6. **The power-down switch shifted the divider taps.** Fix: a 20 um NMOS at the bottom of the
   string and a shortened bottom segment.
7. **Operating point of the comparator bench failed at ss_cold.** Cause: the summer's nodes have no
   DC path while both phases are low. Fix: the bench starts with initial conditions on them.

8. **Power-down current 17.1 uA at ff_hot** (pd bench, schematic; limit 3 uA). Cause, found with a
   supply source a block: OTA 1 drew 7.3 uA and OTA 2 9.2 uA. With no bias current the OTAs' PMOS
   bias diodes float a subthreshold VSG below vdd, and their sources (about 550 um of PMOS an OTA)
   leak through it. Fix: two 1 um PMOS in the bias cell pull ib_ota1 and ib_ota2 to vdd while en is
   low: 1.56 uA at ff_hot.

9. **The power-down bench found no operating point at tt, -20 C** (crossed corners, 1.14 and 1.26 V:
   "Transient op failed, timestep too small" at vrefp). Cause: vdd on at t = 0 with the clock
   stopped and every switched node on rshunt alone; the iteration from that start did not converge
   at the cold typical corner. Fix: the supply ramps from 0 over 20 ns (a power-up), so that the
   operating point is the trivial one at 0 V. pd 0.170 / 0.205 uA there, 2.05 uA at ff_hot (2.21
   uA before; LEYRA design checks, crossed corners).

**Comparator offset against its budget: three attempts (review D10).** The row comparator_offset
(3 sigma over 16 draws a sample, two samples at tt) gives 3.73 / 6.02 mV against the
architecture's 5.1 mV, 4 % of the kick at the comparator (0.2 V x k1_cal 0.659 = 132 mV at tt).
Tried by hand on copies (comp_offset with 2 samples and the summer's weights, tt, schematic
comparator); the product is unchanged:

| attempt | 3 sigma, samples 1 / 2 | k1_cal | 3 sigma against the kick | |
|---|---|---|---|---|
| as drawn: pair 60 / 0.5 um, latch NMOS 16 / 0.5 um | 3.73 / 6.02 mV | 0.659 | 4.57 % | |
| A: latch NMOS L 1.0 um | 7.02 / 10.57 mV | 0.659 | 8.0 % | worse; the cause was not traced |
| B: input pair L 1.0 um | no figure / 5.59 mV | 0.623 | 4.49 % | sample 1's servo stopped ("timestep too small") |
| C: input pair W 120 um | 2.78 / 4.54 mV | 0.546 | 4.16 % | meets 5.1 mV, not 4 % of the kick |

The pair's gate capacitance is about 0.15 of the summer's 0.5 pF a side, so a larger pair lowers
the offset and the kick at the comparator nearly alike: C meets the row's 5.1 mV only because the
kick shrank 17 %, and stays over 4 % of the kick. We did not take it. What is left: an
offset-storing comparator (a preamplifier auto-zeroed in phase 2) or larger summer caps (which
load both integrators). The model meets sndr_bandpass and cal_time with the drawn comparator's
6.0 mV.

## Calibration logic and model

1. **Search residual 19.57 kHz against the plan's 19 kHz** (model, 70 dB, offsets up to 4% of the
   kick, untrimmed errors -450 to +450 kHz). Cause: the last window (W = 322) detects errors from
   about 15.7 kHz, and a residual just above that is moved one scaled LSB (35 kHz at +6.8% g) to
   the other side. Not fixed: the window formula is the architecture's; a last window of 300 to 310
   samples would give 17.9 kHz. The test stays in as a listed miss.
2. **Verilator read a comment starting "Verilator's" as a pragma** (BADVLTPRAGMA). Fix: reworded.
3. **Icarus 13: "sorry: constant selects in always_*".** Fix: those selects moved to continuous
   assigns.
4. **`ngspice vlnggen --top-module` was taken as an ngspice option.** Fix: dropped; Verilator finds
   the wrapper as the top by itself.

5. **The model refused the coefficients measured at ss_cold and ss_hot** ("leak2 must be in
   [0, 0.5)"): with the reworked OTAs int2's ring fits a per-clock leak of -0.0005 to -0.0009 (a
   ring that grows very slightly). Cause: the model took a leak to come from finite gain alone.
   Fix: a measured leak down to -1 % a clock is taken as measured; below that is refused.

6. **The model bench imported itself.** As benches/model.py, with benches/ first on the path,
   `from model.leyra_model import ...` found the bench and not the model package. Fix: the bench
   is benches/loop_model.py.
7. **The model bench's copy of settle1 found no operating point at ss_cold** ("timestep too small,
   trouble with node vcm"; tt ran). Cause: the deck's .ic names OTA 1's CMFB control node
   xi1.xota.vctl; in the extracted int1 it is xi1.xota_vctl. The sign-off tool renames it in a
   plain deck, not in a command bench's own deck, so that .ic reached nothing. Fix: the bench
   renames it the same way (the prefix that the block benches use for OTA 1).
8. **Under the planted int2 fault the model bench stopped before the model ran**: the settle copies
   print t_ns only for their nominal step, and the bench required it. Fix: the fit takes the
   waveform at any step; the deck's t_ns is printed beside it when there is one.
9. **The settle decks took 5 min each in the model bench at tt**: their .tran step of 10 ps also
   caps every time step. Fix: the copies take a 100 ps maximum step (1.5 min each); the deck's own
   t_ns came out 7.62 ns against 7.64 ns at tt.
10. **A corner run draws no mismatch**, so the model bench cannot draw the comparator's offset.
    Fix: the comp_offset bench (16 comparators, each its own draw) runs with samples at tt, and the
    model takes its 3 sigma beside the systematic offset that it measures at its corner (LEYRA loop
    model, Comparator offset).

11. **The first planted fault of the model was not counted as caught.** It swapped the mode
    switches of int2's Cc half b (c about 0.5 in bandpass): the model gave 0.36 to 1.18 dB at tt,
    ss_hot and ff_hot, but at ss_cold the ring deck stopped ("timestep too small" at 1.56 us; with
    gear and reltol 1e-4 the operating point failed too), and a row with a run that gives no
    value is an error, not a fail (CI run of 2026-12-21). Fix: the fault is now a sizing slip of
    Ci2 (28.77 um for 25.77 um, c about 0.9, out of the trim's reach): 41.07 / 42.04 / 41.45 /
    39.48 dB at tt / ss_cold / ss_hot / ff_hot, every run complete (model bench on a patched copy,
    by hand).
12. **A wrong sign of the summer's x2 weight does not move the bandpass SNDR.** Tried as a
    fault: with s2 = +1 in bandpass the model still gave 58.4 dB, as the NTF's zeros are the
    resonator's poles and the summer places only the NTF's poles; the 1-bit quantiser's gain
    settles where the loop stays stable. The model now clips each integrator at the rails
    (vdd / 0.5 V of full scale), so that a loop that does run away stays finite.

13. **The model fault's ss_cold run failed in one CI run and not in the one before**: its ring
    deck found no device models ("Unknown model type pspnqs103va", CI run on 3004cfc). Cause: the
    model bench starts three ngspice runs side by side in one folder, and each run rewrote
    .spiceinit in place; a run starting just as another truncated the file read it empty. Fix:
    .spiceinit is written whole and renamed into place, and the model bench writes it once before
    its runs start (tests/test_spicerun.py reads it 3,000 times against three writers: the old
    code fails, the new passes).

## Whole circuit and benches

1. **The whole core's operating point failed** (timestep too small, NaN node voltages), although
   each block's own bench converged. Cause: the switched-capacitor nodes have no DC path, and the
   OTAs' bias diodes (ib1, ib2) and CMFB control nodes start far from their working point when the
   real bias cell, not an ideal current source, feeds them. Fix: rshunt of 1e12 ohm and initial
   conditions on vcm, vcmi, ib1, ib2, the summing nodes and the CMFB control nodes in the shared
   bench pins.
2. **A whole-core clock took 25 s of CPU** (gear, reltol 1e-4: 24 s; about 600 PSP devices at
   about 13 us an evaluation, 160 to 700 time points a clock). Fixes: trapezoidal integration,
   reltol 1e-3 and trtol 20 (7.4 s a clock on the rings; coefficients within 0.03% of gear's, see
   note 12), and the cells reworked for fewer devices and fewer switching stages.
3. **ngspice drops trtol to 1 when XSPICE devices are present** (the bridges and the co-simulated
   logic): 18.7 s a clock in the whole deck. Fix: `.option xtrtol=20`: 9.7 s a clock.
4. **The co-simulation library was not found in the whole bench** (`$ROOT` left in an included
   file). Cause: the command bench wrote `.include $ROOT/...` lines for ngspice to read, and ngspice
   does not expand $ROOT. Fix: the bench scripts inline such includes with $ROOT expanded, as the
   sign-off tool does for plain decks.
5. **`>` inside .control is a redirect**, not a comparison: a power bench's alive test wrote a file
   instead of testing. Fix: `gt`.
6. **The power and power-down benches failed their operating point or their arithmetic.** The
   power-down deck had no start for the core's floating nodes (timestep too small at tt); the power
   deck multiplied by `vdd` inside .control, where the parameter is not a vector. Fix: the start
   lines moved to one file (benches/opstart.inc) that every core bench includes, and the power
   deck measures the supply voltage it multiplies by.
7. **Whole-circuit decks ran with gear and reltol 1e-4** (the settings of the short block benches):
   about 20 s a clock, which puts whole_typ's 1100 clocks past six hours. Fix: the whole-core
   settings of note 2 in whole_typ and whole_lp as in the whole and resonance benches.
8. **The resonance bench's rings stopped at "Cannot read environmental variable ROOT"** once the
   bench pins included the operating-point start. Cause: the ring deck's body had $ROOT replaced
   before the includes were inlined, so the pins file went to ngspice as a plain include with its
   own `.include $ROOT/...` unexpanded. Fix: $ROOT stays until the includes are inlined.
9. **Every mismatch sample of the resonance bench failed its coefficient fit** ("the samples do not
   follow the integrator equation", or a_dac of 0.72 against 0.39). Cause: with mismatch each OTA's
   input offset adds a constant step every clock (offset times the caps that swap between vcmi and
   the summing node, over the integrating cap), which the fit of the ring did not have; and the
   reset leaves x1 and x2 at up to 0.13 and 0.22 of full scale with mismatch, so the kick's own
   equation needs int1's -g x2 term, which the nominal netlist (x2 near 0 after reset) hid. Fix: an
   offset term in each integrator's equation, the -g x2 term in the kick's, and eight samples a ring
   instead of six (with six, the offset fit was degenerate at code 16, whose ring has period four).
10. **whole_typ printed no SNDR after 80 minutes of simulation**: "a read point falls on an edge of
    the waveform". Cause: the SNDR script checked every read point, and the first one (0.25 ns,
    before any clock) found the latch at its initial 0.62 V; those clocks are skipped anyway. Fix:
    only the read points that are used are read and checked. On that run's record the SNDR is
    36.9 dB (cells before the settling fix of the Integrators notes, item 11).
11. **The CI run ended SIGNOFF FAIL although every failing row was listed.** Cause: the pending list
    held a row for sndr_lowpass, a stretch row that is printed and gates nothing, so nothing failed
    under it, and a pending row with nothing under it fails. Fix: that row removed; the stretch row
    is named in the model's pending entry instead.
12. **The whole-core decks stepped at 0.1 ns at most** (design review R11). Cause: `.tran 0.1n
    TSTOP` with no maximum step caps the internal step at the print step. Fix: a maximum step of
    1 ns in every whole-core deck (rings, whole, whole_typ, whole_lp, power, startup, mode_change).
    At tt, schematic, the machine shared (load 4 to 14 on 8 cores): whole_typ 2687 s of CPU for
    1104 clocks (116 time points, 494 iterations and 2.4 s a clock), SNDR 38.42 dB; whole 507 s
    (2.04 s a clock); resonance 406 s; whole_lp 500 s. whole_typ is still over the 30-minute aim,
    and no setting below reaches it without moving a figure. Where a clock goes: a third of the
    time points lie within 2.5 ns after the clock edges, where the pulse corners are breakpoints
    and the clock generator and the comparator switch; device evaluation is about 90 % of the CPU
    (418 MOSFETs, about 5 ms an iteration; the summer holds 120 of them).
    Tried and not taken (80 clocks, tt, against the 1 ns run): maximum step 2 ns -4 % of the
    iterations; vntol 1e-5 with abstol 1e-10 -2 %; bypass and KLU 0 %; the logic's three
    observation outputs unbridged -1.4 %; smooth tanh clocks without breakpoints halved the time
    points and doubled the iterations a point (no gain; 73,000 iterations with a 0.5 ns step); gear
    with reltol 1e-3 slower; trtol 50 -13 % and reltol 2e-3 with trtol 50 -21 %, but that
    last one moved c by 0.135 % and changed the bitstream from clock 44 (below).
    Check against the tight reference (gear, reltol 1e-4, 0.1 ns), tt, schematic, same netlist:

    | setting | coefficient rings (a_dac, c, g at codes 0/16/31), worst | leaks | whole_typ deck, decisions over conversion clocks 40 to 98 | CPU |
    |---|---|---|---|---|
    | gear, reltol 1e-4, step 0.1 ns (reference) | | | | rings 663 s; 100 clocks 2328 s |
    | trap, reltol 1e-3, trtol 20, step 0.1 ns (before) | 0.031 % | within 1e-4 | | rings 157 s |
    | trap, reltol 1e-3, trtol 20, step 1 ns (now) | 0.074 % (a_dac) | within 4e-4 (leak2) | identical (cal_done at clock 37 in both) | rings 108 s |
    | trap, reltol 2e-3, trtol 50, step 1 ns (refused) | 0.135 % (c) | 1.3e-3 | 20 of 59 differ, from clock 44 | rings 72 s |

    The idle clocks before cal_done (the comparator at a near-zero input while the logic waits)
    decide differently in every setting and are not compared. The same decisions over the record
    give the same SNDR on it. The whole_typ deck at the 0.1 ns step against the 1 ns step, same
    cells, 593 clocks: identical decisions over clocks 40 to 591, SNDR 37.74 dB in both over 512
    clocks from clock 80, 4.41 against 2.43 s of CPU a clock. The power and startup benches moved from gear to these settings: power
    5.481 against 5.482 mW (gear, step 0.1 ns), 102 s against 527 s of CPU; startup 225.5 ns and
    4.555 mA in both, 155 s against 890 s.
13. **power and whole_typ passed on a dead loop** (design review D2): with ib1 and ib2 at vdd, the
    summer's direct input path alone toggles the comparator. Cause: each bench's alive test looked
    at the bitstream and the supply only. Fix: no figure unless each integrator's peak reaches 0.1 V
    over the clocks measured: in power (x1, x2 saved), whole_typ (x1, x2 written beside the bits;
    meas/sndr.py --min-peak), whole_lp (meas/follow.py --min-peak, at 0.05 V: x2 swings only 0.13 V
    in lowpass at tt, and a dead integrator a few mV), whole (each peak before
    peak_swing_v) and the new mode_change bench. startup had the same hole (the supply current of
    the bias cell and the periphery clears its 0.1 mA floor): it now asks both OTA output common
    modes to settle within 0.1 V of 0.6 V. stab (OTA currents, output CM, crossover), settle1 and
    settle2 (current and step size) and resonance (ring amplitude) had alive tests already.
    Shown on copies with ib1 and ib2 tied to vdd inside the core, tt: whole_typ gives x1 4.8 mV and
    x2 2.2 mV peak and no figure (33.99 dB without the peak test, the row's limit 26 dB); power
    gives 3.5 and 2.0 mV and no figure (0.329 mW without it); startup gives no figure (output common
    modes at 0 V; without the level test 200.5 ns, a pass, on 0.24 mA); whole_lp gives no figure
    already by its toggle test (in lowpass the dead loop's bitstream is stuck).
14. **settle1 and settle2 drove the DAC plates from ideal levels** 1.0 ns into phase 2 through
    250 ohm (design review D3); the dac cell reaches half step 1.90 ns after phi2 at ss_hot through
    620 ohm switches. Fix: both benches take their clocks from the clkgen cell, the strobe and v
    from the comp cell (1 mV at the strobe, its slowest decision, through 1 kohm and 0.45 pF a side
    as the comparator bench takes the summer's output) and the plates from the dac cell; the dac is
    held in cal (plates at vcm) until clock 3. t_ns is now taken from p2's (settle2: p1's) own rise.
    First run: the operating point failed at ss_cold (NaN on every node) with the comparator
    evaluating at t = 0. Fix: phi1 high from t = 0, so the comparator sits in reset at the
    operating point, and the SR latch started at v = 0.
    Result (schematic, the cells of this run): settle1 8.43 / 9.75 ns at ss_cold / ss_hot (7.61 at
    tt), the plates at half step 1.07 / 1.17 ns after p2; settle2 9.74 / 9.95 ns (7.35 at tt). The
    former decks on the same cells: settle1 8.45 ns at ss_cold, settle2 9.71 / 9.84 ns. The
    summer's clock-gate load is not in these benches (the comparator bench estimates 150 fF a
    clock net): its plates reach half step 1.78 / 1.90 ns after the bench's phi2.
15. **The SNDR script took the band's largest bin as the signal, whatever it was.** A spur or an
    idle tone larger than the applied tone would have been scored as the signal. Fix:
    meas/sndr.py takes the applied tone (--tone) and gives no figure unless the largest in-band
    bin lies within one bin of it.
16. **No transistor run had a mode change while enabled** (design review R9). Fix: the mode_change
    bench: the core with the logic, trim_preset high, lowpass from a cold start, bandpass from
    clock 60, -6 dBFS at 10.27 MHz; rows mode_change_swing and mode_change_recal at tt. At tt
    (schematic): cal_done rose at clock 37, dropped 2 clocks after the change and rose again
    after 4; peak after the change x1 0.376 V, x2 0.199 V.

17. **settle1's figure on the extracted int1 held the output common mode's start-up** (12.95 ns at
    ss_cold with the first layout and three idle clocks, 10.10 ns with eleven). Cause: the step came
    three clocks after the operating point, before the CMFB's reference caps had brought the output
    common mode in, and the extracted CMFB nodes made that slower. In the loop the integrators have
    clocked for at least 34 clocks before the first conversion step. Fix: settle1 and settle2 put
    their steps after 11 idle clocks (clock 11 and on). The same decks also took the ffsum cell in
    place of the 0.1 / 0.2 pF stand-ins, so that the summer loads x1, x2 and every clock net as in
    the core (the clkgen edges, and so the DAC's drive time, follow that load; Whole circuit and
    benches 14). On the final layout (extracted int1, `signoff sim signoff/leyra.toml settle1
    settle2 --corner ss_cold,ss_hot`): settle1 8.98 / 10.47 ns, settle2 8.80 / 9.36 ns.
18. **settle2 at ss_cold took 17.0 ns on the first layout's extracted int1** (the same deck with the
    schematic int1: 9.87 ns). Not traced: the fourth layout (Layout 8) gives 8.80 ns in the same
    deck. int2 settles in phase 1 against int1's x1 through Cc, so a slow or ringing x1 in phase 1
    shows here first; the stability bench cannot see it, because it breaks OTA 1's loop inside int1
    and so runs int1 from its schematic (without the wiring that extraction adds).

19. **A whole-core clock took 3.3 to 3.6 s of CPU once int1 came extracted** (CI run of
    2026-12-20: whole_typ 3920 s for 1104 clocks, 125,510 time points, 4.3 iterations a point, 85 %
    of it device evaluation; CI 67 minutes, whole_typ its critical path). Causes: Magic writes every
    gate finger as a transistor, so int1 came as 290 PSP devices against 104 in its schematic (the
    core 614 against 428); and the sparse solver's factorisation took 14 % of the run. Fixes:
    - layout/pexmerge.py merges the fingers of each device (same gate, bulk, model and length, the
      two channel nets in either order) into one with the summed width, ng the count and the
      summed junctions on each net, as an extractor's merge does, and counts parallel MIM units
      with m (a unit with both plates on one net, a dummy, goes; wiring, ports and net names stay
      as they are); `make layout` runs it on Magic's netlist (`signoff extract`) and the configurations
      sign off on it (`extracted =`): LVS match and the same 2934 fF of wiring;
    - KLU in every whole-core deck and in settle1 and settle2 (factorisation 15.3 to 5.2 s on the
      rings below).

    Measured on the coefficient rings (codes 0, 16, 31, 43 clocks, tt) and on 100 clocks of the
    whole_typ deck, each against the tight reference (gear, reltol 1e-4, 0.1 ns) on the merged
    netlist; CPU with 6 or 7 runs side by side on 8 cores:

    | setting | rings: a_dac, c, g, worst | leaks | rings CPU | whole_typ, 100 clocks: decisions over clocks 40 to 98 | CPU |
    |---|---|---|---|---|---|
    | reference | | | 1,077 ns in about 15 min | cal_done at clock 37 | 1997 s |
    | Magic's netlist, trap 1e-3, trtol 20, 1 ns (before) | 0.017 % | 3.4e-4 | 217 s (2 side by side) | | |
    | merged, same settings | 0.029 % | 2.0e-4 | 165 s (2 side by side); 152 s | | |
    | merged, KLU (now: rings, every whole-core deck) | 0.030 % | 2.0e-4 | 138 s | identical | 252 s |
    | merged, KLU, trtol 50 (taken for whole_typ, then refused: below) | 0.051 % | 1.1e-3 | 85 s | identical | 222 s |
    | merged, KLU, reltol 2e-3 | 0.065 % | 1.1e-3 | 82 s | | |
    | merged, reltol 2e-3, trtol 50 | 0.147 % | 2.1e-3 | 85 s | | |
    | merged, maximum step 2 ns | 0.073 % | 1.5e-3 | 146 s | | |
    | merged, vntol 1e-5, abstol 1e-10 | 0.032 % | 2.1e-4 | 147 s | | |

    The first row under the reference compares Magic's netlist with the merged one's reference: the
    merge moves no coefficient by more than 0.03 %. trtol 50 keeps the coefficients within 0.1 %
    but moves a leak by 1.1e-3, which moves the model's resonance by about 6 kHz (row
    model_agreement: 10 kHz), so the rings keep trtol 20. whole_typ fits nothing and gave the
    reference's decisions over those 100 clocks at trtol 50, so it took trtol 50 for the CI run of
    2026-12-21: 35.22 dB, 3119 s (2.8 s a clock with every core busy for the run's first 45
    minutes; 3.55 s before), the CI run 54 minutes. The whole record at trtol 20 on the same netlist
    (run alone afterwards) gave 37.83 dB: the two bitstreams part from clock 204 (300 of 1104
    clocks differ), and 2.6 dB is outside the 1 dB the check allows. whole_typ went back to trtol 20
    (about 2.5 s a clock less loaded). The last CI run of 2026-12-21, with it: whole_typ 37.83 dB in
    2578 s (2.3 s a clock), the CI run 47 minutes, over the plan's 45 and the specification's 30.
    The next landing's CI run, on the same circuit with the model bench added, took 42.5 minutes:
    whole_typ 2018 s (1.83 s a clock), the same 37.83 dB; the machine's load moves a clock by that
    much.
    What is left is about 115 time points a clock and 4.2 iterations a point on 428 PSP devices; the
    settings that cut further (reltol 2e-3, a 2 ns step, trtol 50) each move a leak by 1e-3 or more
    or the SNDR by more than 1 dB.
20. **The reset bench stopped at ss_cold** once OTA 1's zero resistors were 455 ohm (CI run on
    ab32087: "Timestep too small" at 337.8 ns of 412.6, trouble with node vrefp; no figure, so the
    planted fault circuit_reset_short could catch nothing). Nothing moved at DC; the whole core's
    transient on trap at reltol 1e-3 lost its step. On copies of the failing deck: gear at reltol
    1e-3 ran (37 s); gear and trap at reltol 1e-4 found no operating point. Fix: the reset bench
    reruns its ring on gear at reltol 1e-3 when trap stops on its step, says so, and fails if gear
    stops too; a record that ends short of the deck's end fails. Gear against trap where both run
    (tt nominal and samples 2 and 4): residues within 1.1e-4 FS. Now 0.00724 FS at ss_cold on gear
    (`signoff sim signoff/leyra.toml reset --corner ss_cold,tt,ss_hot,ff_hot --samples 0`), and
    the planted fault gives 0.76 to 0.92 FS at the four corners (trap at each).

## Layout (int1)

1. **LVS refused the schematic**: "the schematic holds ideal elements" (XOTA/XCMap and 45 more).
   Cause: the bottom-plate and wire-load estimates (the kit's cparasitic) have no drawn
   counterpart. Fix: those lines deleted from int1, ota1 and trim; the extraction now gives these
   capacitances.
2. **DRC: 220 ContBar errors and M1/M2 minimum-area errors** on the first GDS. Causes: contact
   corners rounded one by one to the 5 nm grid, so some contacts came out 0.155 or 0.165 um wide
   and read as contact bars; single-finger drains (0.16 x 0.5 um of Metal1) and short drain buses
   under the minimum area. Fix: contact centres snapped first, drains under 0.8 um lengthened, bus
   and gate bar minimum lengths.
3. **Summing nodes carried 430 fF of wiring, 203 fF of it to each other** (first extraction).
   Cause: routing tracks at minimum space, in name order, so sn ran beside sp in every channel and
   along the trunks at the far side of the block. Fix: tracks and trunks 0.5 um apart, the trunks
   on the devices' side, devices on sensitive nets first in each row, and each sensitive net
   between two static ones: 107 fF on sp, 110 fF on sn.
4. **The extracted int1 did not integrate in settle1** (ss_cold: x1 before the step -1 mV against
   -0.22 V on the schematic, step 0.41 V, no figure). The output common mode swung from rail to
   rail between the phases for the whole run. Cause: the CMFB's nodes (vctl, cm, the reference
   caps' plates) carried 90 to 140 fF of wiring against the 2 to 3 fF estimated, every net between
   two rows going round through the trunks at the block's side. Fix: the CMFB caps, the Miller caps
   and the zero resistors in the OTA's NMOS row beside their switches; nets between transistor rows
   only rise on a Metal5 column near their devices. vctl 60 fF; x1 integrates (-0.19 V) and
   settles in 10.7 ns at ss_cold.
5. **Settling 11.6 ns at ss_hot** (limit 11). Cause: the trim's bottom-plate nodes carried 120 to
   170 fF each (the trim columns in a cap row at the bottom, their PMOS in the top row); at code 16
   four of them hang on the g branch's inner node, which joins the summing node in phase 2. Fix:
   each trim bit's NMOS, column and PMOS side by side in int1's switch row (30 fF each), and Cx,
   its dummy and CL beside their switches: 11.1 to 11.3 ns, still over.
6. **OTA 1 in one row** (NMOS groups and PMOS wells in signal order) settled in 23 ns at ss_hot,
   twice the two-row OTA. Cause not found (its bias nodes and cm carried 100 to 120 fF); not kept.
7. **Settling 12.95 ns at ss_cold and 11.50 ns at ss_hot** on the extracted layout with settle1 as
   reworked for the DAC drive (schematic 8.43 and 9.75 ns); open. With the wiring of the CMFB's
   nodes (vctl, cm, ry, rxa, rxb, dm: 16 to 90 fF each) taken out of the extracted netlist the
   figure at ss_cold is 9.11 ns; without that of all of OTA 1's inner nodes 9.30 ns; without that of
   the summing side (sp, sn, jp, jn, kp, kn, xb and the trim's bottom plates) 10.16 ns. A CMFB
   gathered under its top sources cut rxa and rxb to 38 fF but gave 14.4 ns (not kept): the figure
   follows the common mode's recovery from the bench's start, which these nodes set. Next: a
   compact OTA with the CMFB beside XPK, and device metal with the gate bar further from the drains
   (vctl 14 fF to p1b and cm 13 fF to ta and tb sit in the devices themselves).
8. **Settling 11.47 ns at ss_hot** (ss_cold 10.10 ns, 3520 fF of wiring) on the extracted layout
   with settle1 given 8 idle clocks before the step, so that the output common mode's start-up is
   out of the figure. At ss_hot the summing side matters most: without
   its wiring (sp, sn, jp, jn, kp, kn, xb, ogp, ogn, osp, osn, trim bottom plates) 10.34 ns,
   without all of OTA 1's inner nodes 11.05 ns (wiring capacitors deleted from the extracted
   netlist, ngspice on the bench's own deck). Causes:
   - OTA 1's reset switches (XRI, XRS, XRO) sat at the far end of the OTA's NMOS row and drew sp,
     sn, o1a, o1b, x1p and x1n tracks 220 to 250 um long along the row's channel;
   - each device's Metal3 stubs ran up to the channel 0.6 um apart, source, gate, drain: the gate
     stub beside the drain's (cm to ta and tb, 14 fF each) and, in the trim switches, tb beside
     kp and kn (about 6 fF a bit);
   - above the main array the tracks went in name order, so sp ran beside sn, kp beside kn and x1p
     beside x1n for 150 um (12, 13 and 20 fF of p-to-n coupling, which counts twice differentially).

   Fix: the reset switches beside the devices on their nets; the stubs 0.9 um apart or more, gate
   outermost, the drain's at the far end of the drain bus (each device 0.6 um wider, the block
   335 x 385 um); above the main array each side's nets together, p meeting n only at ogp and ogn,
   which phase 2 shorts. Extracted: 2934 fF of wiring; sp 88 to 63 fF, sn 99 to 70, kp 115 to 100,
   kn 132 to 116, x1p 142 to 131, o1a 78 to 53, fa 62 to 45, cm 90 to 62, vctl 58 to 36; sp to sn
   6.6 fF, kp to kn 7.3, x1p to x1n 15.8. settle1 (8 idle clocks):
   10.38 ns at ss_hot, 8.92 ns at ss_cold; the schematic in the same deck 10.01 ns at ss_hot. The
   step is 0.67 V (schematic 0.69 V, the layout before 0.73 V).
   Without the summing side's wiring the figure would be 9.67 ns at ss_hot: those nets (kp, kn,
   ogp, ogn above all) are where a next pass gains most.
9. **The model misplaces g at code 21 on the extracted array** (resonance bench, CI run of
   2026-12-20, int1 extracted): model_agreement 16.08 kHz at ff_hot (row 10 kHz), and 14.5 and
   14.7 kHz at tt mismatch samples 8 and 10, whose calibrated error is then 36.1 and 35.9 kHz (row
   30 kHz); every case at code 20 agrees within 1.1 to 2.3 kHz. Cause (suspected, not yet
   measured bit by bit): the model takes g(code) from rings at codes 0, 16 and 31, with bits 3 to 0
   sharing (g_c31 - g_c16) / 15 a code, and the extracted bits are not binary to each other (at tt
   the MSB's 16 units give 0.0111 of g a unit, bits 3 to 0 together 0.0120 a unit: each bit's
   bottom-plate node, switch and strap carry their own wiring, larger in proportion for the small
   bits). Measured (below): the cause, with a fixed part in every bit's weight.
10. **Each trim bit's weight carried a fixed 3.5 fF** (resonance bench with rings at codes 0, 1, 2,
   4, 8 and 16, tt and ff_hot, `signoff sim signoff/leyra.toml resonance --corner tt,ff_hot
   --samples 0`). At tt the bits weighed 0.01702, 0.02715, 0.04742, 0.08796 and 0.17776 of g: in
   units of the MSB's sixteenth, 1.53, 2.44, 4.27, 7.92 and 16. Bit 0 was a step of 1.5 LSB, and
   codes 7 to 8 and 15 to 16 went down (by 0.33 and 0.16 LSB). Superposition held: g at code 31
   from the bits, 2.12910, against 2.12896 measured by a ring. Cause: each bit's bottom-plate net
   had 3.47 fF to its top-plate net og (7.8 fF for the MSB's two columns), the same for 1, 2, 4 or
   8 units. The bottom-plate nets took the last tracks of their row's channel, so each plate's
   stub ran up beside og's stub for half the channel. Fixes:
   - the model takes each bit's measured weight (g = g_c0 plus the weights of the code's set bits);
     the resonance bench rings at codes 0, 1, 2, 4, 8 and 16; the whole bench, which compares only
     the first two steps (codes 16, then 8 or 24), at 0, 8 and 16;
   - the bottom-plate nets on the lowest tracks of that channel (layout/int1.py, channel_top):
     1.82 / 1.58 fF to og for bit 0 (p / n), 4.45 / 3.91 fF for the MSB.

   With the model's fix alone, on the layout before: model_agreement 0.34 / 0.04 kHz at tt / ff_hot
   (ff_hot at code 21, where it was 16.08 kHz), resonance 14.24 / 14.37 kHz.
   After both (extracted, tt): 0.01348, 0.02371, 0.04405, 0.08473, 0.17038, that is 1.27, 2.23, 4.14,
   7.96 and 16 units; every code step is now upward (15 to 16 by 0.41 LSB). Bit 0 is still 0.3 LSB
   heavy: what is left is each column's own end (the plate and top-plate stubs and pads), which
   does not scale with the units. model_agreement 0.50 / 0.20 kHz and resonance 1.85 / 4.11 kHz at
   tt / ff_hot (codes 19 and 20). Same layout: DRC clean, LVS match, 2910 fF of wiring, settle1
   8.79 / 10.29 ns at ss_cold / ss_hot (`signoff sim signoff/int1.toml settle1 --corner
   ss_cold,ss_hot`).
11. **The planted layout fault no longer built** once `make layout` ran `signoff extract` for the
   merged netlist: extraction refuses a layout that does not match its schematic, so the fault's
   build failed ("which is no catch") before LVS could catch it. Fix: `make gds` builds the GDS
   alone, and the fault builds that; LVS catches it as before.
12. **The merged netlist read OTA 1's loop margin 1.3 deg high**: the stability bench on it gave
   60.1 deg at ff_hot, on Magic's netlist 58.8 deg (CMFB 50.5 against 48.4 deg; with 304 ohm zero
   resistors). Cause: the kit's PSP device with ng fingers and the fingers' summed junctions shows
   less drain capacitance than the same fingers as separate devices. Measured on OTA 1's 16
   folding sinks at fa (ff_hot, 0.25 V, AC): 54.1 fF merged, 64.7 fF as 16 devices, and 64.7 fF
   as one device of m = 16 with the mean junctions; with junction areas and perimeters set to
   nothing, merged and m = 16 still differ by 10.5 fF (44.8 against 55.3 fF), so what ng leaves out
   does not come from the given junctions. Merging one group of fingers at a time (by gate net)
   moved the margin by 0 to 0.45 deg a group.
   Fix: the stability bench breaks Magic's netlist, and checks that it merges into the netlist
   that the sign-off gives. The other benches keep the merged netlist for its speed (Whole
   circuit and benches 19); settle1 on Magic's netlist is about 0.1 ns slower (10.84 against
   10.75 ns at ss_hot, 455 ohm).
13. **LU.b: the top 1.15 um of XGHn's finger lay 21.15 um from a substrate tie** (N+Activ 82.99,
   131.59 to 84.17, 132.74 um). Cause: each row's only tie was the strip 1.15 um below its
   actives, and XGHn (the phase-2 short, one 20 x 0.5 um finger) is the one device whose finger
   reaches past 18.85 um. The kit's deck passed it, since part of that Activ lies within reach.
   Fix: a device whose finger reaches beyond the strip gets a tie column beside it, joined to the
   strip (layout/int1.py, tie_column). XGHn's fits in its slot's free margin, so nothing else
   moved. `make gds` fails on any part of a FET's Activ out of reach (layout/latchup.py). The
   column adds 1.0 fF from ogp to vss, 0.45 fF from x2n and 0.04 fF from ogn (extracted).
