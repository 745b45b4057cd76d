LEYRA design review
===================

Every finding made against LEYRA, with its severity, its fix (or why there is none) and the test or
run that covers it, with the row that holds it:

- R1 to R14: the LEYRA design review of the architecture, each checked against the plan's
  equations;
- D1 to D7: the same review of the first landing, each shown by simulating the landed cells; D8 was
  found later, on the extracted int1; D9 by an independent reimplementation of the search, D10 by
  the comparator's mismatch run, D11 by the stability bench on the drawn int1, D12 by the
  power-down bench, D13 by a latch-up check of each part of the drawn int1's Activ;
- S1, S2: a second reading of the plan and the specification (no simulation went into finding
  them).

Severity: **high**, the circuit as planned fails, or a row can pass on a faulty die or a dead
circuit; **medium**, a figure or its margin is wrong; **low**, a figure the model takes, or a bench
detail. The R and S findings came without a severity; theirs is set here on the same scale.

Results are from the CI run on 6877c9e of 2026-12-24, with int1 extracted and the other blocks as
schematics, unless marked. *Schematic* marks runs on the schematic alone: the design checks of
2026-12-20 and the runs that the LEYRA design notes record. *Model* marks the Python model.
**Pending** marks a finding that still has an open item in ``signoff/pending``. **No test** marks a
finding with no test or run of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 27 6 24 22 17

   * - id
     - failing case
     - severity
     - fix, or why none
     - test or run (row)
     - result
   * - R1
     - The logic, clocked on phi2 rising, read v while the comparator could still be resolving, so
       near-threshold samples came one clock stale; a one-slot slip moved the search to code 27
       (+378 kHz)
     - high
     - Logic on phi1 rising, reading the latch held since early phi2; outputs act from the next
       phi2; bridges at the corner's vdd with set delays
     - whole, every corner (whole_v_sampling); tests/test_meas.py TestWholeCheck test_v_sampling
       (a one-clock stale v)
     - 0 clocks at every corner
   * - R2
     - The kick as "one DAC +Vref charge" gave x1[1] = -a: slots - + + - against the stored + - - +,
       so every step moved away from fs/4 (g -0.1 ended at code 2, -764 kHz)
     - high
     - The kick is the v = -1 level (x1[1] = +a); a window whose first sample lacks the kicked sign
       is invalid
     - logic, cases kick_wrong_polarity and err_p050 to err_m450 (logic_bench);
       tests/test_model.py TestSlots
     - 0 of 44 cases fail; tests pass
   * - R3
     - The threshold T delayed the first decision (step 0 held up to 8.5 LSB, worst residual 40 kHz
       at T = 2); the steps' sum wrapped a 5-bit code to 0; 22 + 10 kHz over the 30 kHz budget
     - high
     - W_k = 20 2^k + 2 (T - 1); codes saturate; budget: search 19, agreement 5, margin 6 kHz;
       OTA gain >= 70 dB, comparator offset <= 4 % of the kick
     - logic, cases err_0 to err_m450 (±450 kHz), range_bottom, range_top, threshold_T2,
       err_p300_off4, err_m300_offm4 (logic_bench); tests/test_model.py TestSearch; gain design
       check (D4)
     - logic 0 failures; model's worst residual 19.57 kHz against 19 kHz, a listed miss
       (tests/misses.md); OTA gain under 70 dB, **pending** (design_check_ota_gain)
   * - R4
     - Phase-1 loads not budgeted: int1 in phi1 at a feedback factor of about 0.8 drives Cc and the
       summer (about 35 deg for a Miller OTA compensated at 0.24); OTA 2 drove about 1.6 pF on less
       power; Cs1 + Cdac + Cg is 1.4 pF, not 1.0
     - high
     - Feedback factor and load per OTA per phase; stab and settle in both phase networks; power
       moved to OTA 2 (1.5 / 2.0 mW); 0.5 pF on int1's summing node in phase 1 (LEYRA design notes,
       Integrators 4)
     - stab, both phases (stability_int1, stability_int2, cmfb_stability_int1,
       cmfb_stability_int2); settle1, settle2 with each next stage as load (settling_int1,
       settling_int2)
     - Worst margins 63.3 deg (int1, ff_hot), 77.3 deg (int2, ss_cold), CMFB 48.1 / 73.8 deg;
       settle1 9.19 / 10.75 ns, settle2 8.85 / 9.22 ns at ss_cold / ss_hot
   * - R5
     - Lowpass could not be built with the stated ports: c fixed at 1 drove x2 to 0.63 V at
       -6 dBFS, and g = 0 left 45 dB against the 50 dB stretch row
     - high
     - int2 takes mode (part of Cc off, c about 0.5); ffsum sets k2 by mode; int1 keeps a small
       lowpass g
     - whole_lp, every corner (lowpass_follow, lowpass_swing); the model's lowpass SNDR
       (sndr_lowpass, a stretch row)
     - Correlation 0.948 to 0.958, peak x2 0.175 to 0.204 V; the model's lowpass SNDR 46.8 to
       47.3 dB against the stretch row's 50 dB (model; NTF poles through k1, k2 reach 48.6 dB:
       LEYRA loop model, Lowpass)
   * - R6
     - "Nothing seen" read as on frequency: a stuck comparator, an undelivered kick or a dead ring
       held code 16, so whole_decisions could pass on a dead circuit; whole_overload and power
       passed at zero
     - high
     - Window validity (first sample's sign, W/2 ± W/8 sign changes), one retry, then stop with
       cal_done low; benches give no figure unless alive; whole_overload's 0.1 V lower bound
     - logic, cases stuck_1_keeps_code, stuck_0, alternating_then_lowpass, retry_then_valid,
       validity_bounds (logic_bench); whole prints each window's validity (whole_decisions)
     - logic 0 failures; both windows valid at every corner
   * - R7
     - A search started on an en edge could be lost: clock stopped before en falls, rst_n released
       with en high, en dropped mid-search (the trial code survived as the held code)
     - high
     - State from levels through synchronisers; en low clears to off at once; cal_done is convert
       and en; trial and completed codes kept apart
     - logic, cases clock_stopped_before_en_falls, rst_n_released_with_en_high,
       en_drop_mid_search_then_preset (logic_bench)
     - All pass
   * - R8
     - One 0.6 V common mode left no headroom at ss_cold: an NMOS pair's tail near 0 V, a PMOS
       pair's source above 1.14 V, every virtual-ground switch at its worst Ron
     - high
     - OTA input common mode vcmi apart, 0.30 V, with PMOS input pairs and NMOS-only summing-node
       switches (LEYRA design notes, Integrators 10)
     - Design checks ron and headroom at ss_cold (LEYRA design checks; not locked)
     - Worst switch time constant 6.5 % of the half-clock; tail margin 0.109 / 0.119 V (OTA 1 /
       OTA 2), no device out of saturation at ±0.5 V of ring (schematic)
   * - R9
     - Mode changes while enabled: lowpass to bandpass converted with a stale code (ideal loop 52 /
       46 / 44 dB at 100 / 200 / 300 kHz off); lowpass during a search held every step at code 16
     - medium
     - Mode through the synchroniser; a change drops cal_done, resets the integrators and searches
       again into bandpass (S2 replaces the plan's restart)
     - logic, cases mode_to_lowpass_converting, lowpass_to_bandpass_searches,
       lowpass_to_bandpass_preset (logic_bench); mode_change at tt (mode_change_swing,
       mode_change_recal)
     - logic passes; cal_done high again 4 clocks after the change, peak swing after it 0.424 V
   * - R10
     - The noise budget (3e-9 V^2) left out referral factors; the real total was about 1.5 to
       2e-8 V^2 (62.5 dB thermal)
     - medium
     - Budget of 8e-9 V^2 with the factors; Ci2 = Cc = 1 pF, Miller caps 0.5 pF (OTA 1) and 1.5 pF
       (OTA 2); SNDR target 57 dB at the lowest of three tones
     - The model's noise from .noise on each sampling network, an estimate (LEYRA loop model,
       Noise), and its SNDR at three tones (model, sndr_bandpass)
     - In-band thermal noise 1.4e-8 V^2 at tt (estimate), 1.7 times the budget; sndr_bandpass
       met at every corner, 55.84 to 56.80 dB (model)
   * - R11
     - CI time: at 1 to 2 s a whole-circuit clock, whole_typ took 18 to 37 min and resonance 70 to
       140 core-minutes
     - low
     - One ringing a resonance run; faults on short benches; 1 ns maximum step in every whole-core
       deck; extraction's fingers merged (290 to 104 PSP devices in int1); KLU; trtol 50 refused
       in whole_typ (SNDR 2.6 dB off); each bench's minutes from its measured time (LEYRA design
       notes, Whole circuit and benches 12 and 19)
     - whole prints cpu_s_per_clock; the CI run's times (README, Timing)
     - 1.44 to 1.64 CPU s a clock with every core busy in the CI run on 6877c9e, 1.05 to 1.13 s on
       668c8d2 (1.3 to 2.8 s in the runs before 3849538, with the machine's load); CI 28.8, 30.1,
       27.5 and 35.2 min in the last four runs, within the plan's 45 and about the specification's
       30, but 42.5 to 54 min in the runs before, **pending** (ci_time)
   * - R12
     - The DAC acted in phi2 on the previous bit until the comparator resolved, costing int1 1 to
       1.5 ns that a clean-step settle bench does not see
     - medium
     - The DAC plates stay at vcm until rdy (dac cell, rdy from the comp cell)
     - settle1 with the clkgen, comp and dac cells (settling_int1)
     - 9.19 / 10.75 ns at ss_cold / ss_hot, limit 11 ns
   * - R13
     - With a -6 dBFS tone on during calibration, leakage through an input short of -50 / -40 dB
       gave 22 / 34 kHz of worst residual; a shunt across the 1 kohm sources gives about -20 dB
     - high
     - Input series switches open in cal, Cs1 plates to vcm; the summer's u caps parked
     - branch design check (isolation >= 55 dB); whole keeps the tone on through calibration
       (whole_decisions)
     - Isolation 127 dB at ss_cold (gate as committed), 109.7 / 103.1 dB at tt / ff_hot (first-cut
       gate), at the measurement's floor (schematic); decisions equal the model's at every corner.
       HD3 -59.0 dBc at ss_cold against -65 dBc, **pending** (design_check_hd3)
   * - R14
     - The settle bench's 0.5 V step understated int1's largest step (0.70 V), and the comparator
       leaves about 10.4 ns of phi2: 11 ns could pass while the loop fails
     - high
     - int1 step 0.7 V with the DAC part delayed, int2 step 0.4 V; design target 8 ns
     - settle1, settle2 at ss_cold and ss_hot (settling_int1, settling_int2; int1's own
       configuration, settling_int1_extracted)
     - settle1 9.19 / 10.75 ns, settle2 8.85 / 9.22 ns, limit 11 ns; the 8 ns target missed at
       both slow corners
   * - S1
     - A dead lowpass mode could ship: both whole-circuit benches converted in bandpass; a summer
       left with k2 crossed in lowpass (g = 0, a k1 = 1, a k2 c = -1) gives (z-1)^2 + (z-1) - z =
       z (z-2), a pole at z = 2, while every locked row passes
     - high
     - whole_lp, a gating lowpass run on transistors: cold start in lowpass, -6 dBFS at 500 kHz,
       200 clocks
     - whole_lp, every corner (lowpass_follow: correlation >= 0.5 with the right sign;
       lowpass_swing: peak x1 or x2 0.1 to 0.6 V)
     - Correlation 0.948 to 0.958, peak swing 0.330 to 0.362 V
   * - S2
     - The plan restarted a search on a change to lowpass: with g near 0, x1 changes sign at most
       once in 22 clocks where about 11 are needed, both windows are invalid, the search stops with
       cal_done low and lowpass never starts
     - high
     - A change to lowpass ends the search, keeps the completed code, resets the integrators for
       2 clocks and converts with cal_done high; a change back to bandpass with trim_preset low
       searches again
     - logic, cases mode_to_lowpass_during_search, lowpass_to_bandpass_searches (logic_bench)
     - Both pass
   * - D1
     - Reset left a mismatch-sized residue (0.2 FS at the kick over seeds at tt), enough to steer
       or fail the search
     - high
     - Each OTA's reset shorts its outputs too, so Ci keeps no differential charge (LEYRA design
       notes, Integrators 13); the resonance bench's model search starts from its own rings'
       residue
     - reset: reset_residue (every corner), reset_residue_mismatch (10 samples, tt); planted fault
       circuit_reset_short; tests/test_reset.py
     - 0.0035 to 0.0072 FS at the four corners (before the fix 0.085 to 0.150 FS over 3 samples at
       tt, schematic); 0.0061 to 0.0229 FS over 10 samples, 4 over 0.016 FS, **pending**
       (reset_residue_mismatch): the OTAs'
       offset held as the reset opens (Integrators 14); the model's search fed each sample's
       residue ends at most 19.6 kHz off; the planted fault gives 0.82 to 1.00 FS (schematic)
   * - D2
     - power and whole_typ passed on a dead loop (OTAs off: 0.267 mW, 34.0 dB)
     - high
     - No figure unless each integrator's peak reaches 0.1 V (power, whole_typ, whole,
       mode_change; whole_lp 0.05 V); startup asks both output common modes near 0.6 V (LEYRA
       design notes, Whole circuit and benches 13)
     - Copies with ib1 and ib2 at vdd at tt, once (whole_typ_sndr, power, startup); tests/test_meas.py
       TestSndr test_dead_integrator_gives_no_figure, TestFollow test_dead_integrator_fails,
       TestSettle test_cm_far_from_level_fails
     - No figure from whole_typ (was 33.99 dB), power (0.329 mW), startup (200.5 ns) or whole_lp
       (schematic); tests pass. The dead copies are not rerun in CI
   * - D3
     - settle1 and settle2 applied the DAC step 1.0 ns into phase 2 through 250 ohm; the dac cell
       reaches half step 1.90 ns after phi2 at ss_hot through 620 ohm
     - medium
     - Clocks from clkgen, v and rdy from comp, plates from dac, ffsum as the load, 11 idle clocks
       before the step (LEYRA design notes, Whole circuit and benches 14 and 17)
     - settle1, settle2 at ss_cold and ss_hot (settling_int1, settling_int2)
     - settle1 9.19 / 10.75 ns, settle2 8.85 / 9.22 ns; plates at half step about 1.1 ns after p2
       at ss_hot
   * - D4
     - The OTAs' DC gain was back-computed from the rings' leaks (60.6 to 70.7 dB) against the
       plan's 70 dB
     - low
     - Measured directly (gain design check); the model takes the gain through the rings' leaks
     - gain design check, every locked corner (LEYRA design checks; not locked)
     - OTA 1 / OTA 2: 67.1 / 66.6 dB at tt, 69.5 / 68.7 ss_cold, 64.8 / 64.2 ss_hot, 61.9 / 61.6
       ff_hot (schematic), under 70 dB, **pending** (design_check_ota_gain); the model's worst
       residual stays 19.57 kHz at these gains
   * - D5
     - int2's leak fitted negative at the slow corners
     - low
     - None in the circuit: a slow tail of int2's transfer past the rings' read point, which the fit
       reads as growth (LEYRA design notes, Integrators 15); the fit keeps its measured value
     - leak2 design check, int2 alone with an ideal x1 (not locked)
     - Positive leak at every corner, 0.00027 to 0.00094 a clock (schematic)
   * - D6
     - The SNDR script took the band's largest bin as the signal
     - medium
     - meas/sndr.py takes the applied tone and gives no figure unless the largest in-band bin is
       within one bin of it
     - tests/test_meas.py TestSndr (tone and spur in both orders, tone out of band, garbled input);
       whole_typ (whole_typ_sndr)
     - Pass
   * - D7
     - whole.py builds its expected decisions with zero comparator offset
     - low
     - None: whole runs the nominal netlist, where the comparator's offset is its systematic one,
       about 0 by symmetry (the comparator bench's section B, not rerun for this finding); offsets
       to 4 % of the kick are the model's and the logic bench's cases
     - **No test** of its own; whole at every corner (whole_decisions)
     - decisions_matched 2 at every corner
   * - D8
     - On the extracted int1 the trim bits were not binary (bit 0 1.53 LSB, codes 7 to 8 and 15 to
       16 stepping down) while the model spread bits 3 to 0 evenly: at code 21 the model was
       15 kHz off and the calibrated resonance 36 kHz (CI run of 2026-12-20)
     - high
     - The model takes each bit's measured weight (rings at codes 0, 1, 2, 4, 8, 16); the bottom
       plates on their channel's lowest tracks, which halves each bit's fixed 3.5 fF to og (LEYRA
       design notes, Layout 10)
     - resonance (resonance, resonance_mismatch, model_agreement); tests/test_model.py TestNotch
       test_trim_bits_as_measured
     - Bits 1.27, 2.23, 4.14, 7.96, 16 LSB at tt, every step upward; model_agreement 0.24 to
       4.68 kHz, resonance 1.74 to 5.64 kHz at the four corners, 0.77 to 9.59 kHz over 10 samples
   * - D9
     - An independent reimplementation of the search agreed on every final code (800 random
       searches, 2,889 grid cases) and found five slips in the model: the reset residue applied in
       both phases (r^4 after a 2-clock reset), code 16 called g = 2.0 (it is 2.0048, +15 kHz), k2
       following the coded g while the summer's caps are fixed, the lowpass g divided by a literal
       0.5, and one a for both the input and the DAC
     - medium
     - All five mended in the model: one residue a reset clock; the summer's drawn weights (su,
       s2) in the loop and the NTF; g_lp the drawn CL / Ci1; a and a_dac apart
     - tests/test_model.py test_two_clock_reset_leaves_r_squared,
       test_summer_weights_are_fixed_by_the_caps, test_lowpass_zero_at_in_band_optimum,
       test_modulate_equals_loop_without_impairments; the logic bench
     - Pass; the logic bench 0 failures
   * - D10
     - The comparator's offset, 3 sigma, is 3.73 and 6.02 mV in two samples of 16 draws at tt,
       against the architecture's 5.1 mV (4 % of the kick at its input)
     - medium
     - None taken: three attempts (a longer latch, a longer or a wider input pair) lower the
       offset no faster than the kick at the comparator (LEYRA design notes, Periphery); needs an
       offset-storing comparator or larger summer caps. The loop model takes 6.0 mV
     - comp_offset with 2 samples at tt (comparator_offset, **pending**); model (sndr_bandpass,
       cal_time)
     - Missed by one sample; the model meets sndr_bandpass and cal_time with it
   * - D11
     - Drawn int1: OTA 1's margin 58.8 deg at ff_hot; stab ran the schematic
     - medium
     - stab on the extracted netlist; OTA 1's Rz 455 ohm (LEYRA design notes, Integrators 16)
     - stab, settle1
     - 63.3 deg at ff_hot; CMFB 48.1 deg; settle1 10.75 ns
   * - D12
     - Power-down row counts vdd alone; a bias source left on with en low sinks its 10 uA into the
       shunted ibias pin
     - medium
     - Datasheet: source off with en; the row names what it counts
     - pd
     - 2.05 uA from vdd at ff_hot
   * - D13
     - Drawn int1: the top 1.15 um of XGHn's 20 um finger is 21.15 um from a substrate tie (LU.b);
       the kit's deck passes it
     - medium
     - A tie column beside any finger that the row strip leaves out of reach (LEYRA design notes,
       Layout 13)
     - layout/latchup.py in ``make gds``; tests/test_latchup.py; drc, lvs
     - 0 parts out of reach; DRC 0, LVS match
