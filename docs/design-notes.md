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
    the LEYRA review table, row R13 and the design checks.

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
   the review table), and the cells reworked for fewer devices and fewer switching stages.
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
