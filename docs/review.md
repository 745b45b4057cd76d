# LEYRA review table

The findings of the LEYRA design review of the architecture (R1 to R14) and of the second review
of the plan (S1, S2: LEYRA design review, cases from a second reading of the plan), each with where
it is tested and what came out, or why it is still pending. Figures name their run and source.

| id | finding (short) | where it is tested | result |
|---|---|---|---|
| R1 | logic on phi2 read v while the comparator resolved | whole bench, every corner: v_sampling_differences (own row whole_v_sampling); the logic clocks on phi1 rising | 0 clocks at tt, ss_cold, ss_hot, ff_hot (whole, schematic + logic) |
| R2 | kick sign reversed the search | logic bench: kick of both polarities, untrimmed errors of both signs; model tests of the slot convention | logic bench 0 failures of 44 cases; model tests pass |
| R3 | threshold delays the first decision; codes wrap | model and logic bench: errors to +-450 kHz, both range ends, T = 2, 4 % offset, saturating codes; W_k = 20 2^k + 2 (T - 1) | logic bench 0 failures; model worst residual 19.57 kHz against the plan's 19 kHz (listed miss, tests/misses.md); the OTAs' DC gain (62 to 70 dB, schematic, first cut before the settling fix) is under the 70 dB design target: not re-measured on the current OTAs, left for the model's issue |
| R4 | phase-1 loads not budgeted | stab prints both phase networks of each OTA; settle benches load each integrator with its next stage | stab met at every corner (figures in the datasheet); settle1 and settle2 met at every corner (9.60 and 9.52 ns worst, ss_hot) |
| R5 | lowpass not buildable with the stated ports | whole_lp on transistors at every corner, peak x1 and x2 printed (own rows lowpass_follow, lowpass_swing); int2 takes mode, ffsum sets k2 by mode, int1 keeps a small g | whole_lp met at every corner: correlation 0.951 to 0.959, peak x1 0.317 to 0.372 V, peak x2 0.156 to 0.230 V (0.167 V at tt) (schematic + logic); model lowpass SNDR pending (model not built) |
| R6 | "nothing seen" read as on frequency | logic bench: stuck and alternating comparator; whole bench prints each window's validity; benches print no figure when dead | logic bench 0 failures; whole: both windows valid at every corner |
| R7 | searches lost on en edges | logic bench cases: clock stopped before en falls, rst_n released with en high, en dropped mid-search then trim_preset high | all pass (logic bench) |
| R8 | one 0.6 V common mode leaves no headroom at ss_cold | design checks at ss_cold: every switch's Ron over its range, the OTAs' tail and pair margins; vcmi 0.30 V | tail margin over VDSAT 0.109 V (OTA 1) and 0.119 V (OTA 2) at ss_cold, no device out of saturation at +-0.5 V of ring (headroom check); worst switch time constant 6.5 % of the half-clock (CMFB reference to vcm, ron check, ss_cold); LEYRA design checks |
| R9 | mode changes while enabled | logic bench mode-change cases (S2 replaces the restart clause); mode_change bench on transistors (rows mode_change_swing, mode_change_recal, tt): trim_preset high, lowpass from a cold start, bandpass from clock 60 | logic bench passes; mode_change at tt, int1 extracted (CI run of 2026-12-20): cal_done dropped 2 clocks after the change and rose again 4 clocks after it, peak swing after it 0.423 V |
| R10 | noise budget missed referral factors | Ci2 = Cc = 1 pF, Miller caps 0.5 pF (OTA 1) in the cells; model noise from .noise | not built: the model's noise (labelled an estimate) comes with the full model (pending) |
| R11 | CI time | whole prints cpu_s_per_clock; every whole-core deck at a 1 ns maximum step, checked against gear, reltol 1e-4, 0.1 ns (design notes, Whole circuit and benches 12); the extraction's fingers merged into one device each (290 to 104 PSP devices in int1), KLU in every whole-core and settle deck, each checked against the same reference (coefficients within 0.03 %, the same decisions; Whole circuit and benches 19); trtol 50 in whole_typ tried and refused (SNDR 2.6 dB off over the full record); each bench's minutes from its measured time | 2.53 to 2.82 CPU s a whole-circuit clock with every core busy (3.12 to 3.46 before); the last CI run of 2026-12-21 took 47 min on 8 cores (67 before), whole_typ 43 min of it: over the plan's 45 min and the specification's 30 (open, listed as ci_time) |
| R12 | DAC acted on the previous bit before the comparator resolved | DAC waits for rdy (dac cell); settle1 applies the DAC step 1.0 ns into phase 2 | settle1 met at every corner |
| R13 | input leakage during calibration | branch design check: isolation with a -6 dBFS tone on; the whole bench keeps the tone on | isolation 127 dB at ss_cold with the committed input gate, 109.7 dB (tt) and 103.1 dB (ff_hot) with the first-cut gate, at the measurement's floor: >= 55 dB met; HD3 -59.0 dBc at ss_cold misses the -65 dBc design target (listed: design_check_hd3); the whole bench keeps the tone on through calibration and its decisions match the model's at every corner |
| R14 | settle bench understated int1's step | settle1 steps 0.7 V with the DAC part delayed, settle2 0.4 V | settle1 9.60 ns, settle2 9.52 ns worst (ss_hot), limit 11 ns, design target 8 ns not met at the slow corners |
| S1 | a dead lowpass mode could ship | whole_lp at every corner, own rows lowpass_follow and lowpass_swing | met at every corner: correlation 0.951 to 0.959 with the right sign, peak swing 0.317 to 0.372 V (whole_lp, schematic + logic) |
| S2 | a change to lowpass during a search restarted a search that cannot succeed | logic ends the search on a change to lowpass; logic bench cases mode_to_lowpass_during_search and lowpass_to_bandpass_searches | both pass (logic bench) |

## Review of the first landing (D1 to D7) and later findings (D8)

The findings of the LEYRA design review of the first landing, each shown there by simulating the
landed cells, with their severity: high (a row can pass on a faulty die or a dead circuit), medium
(a figure or its margin is wrong), low (a figure the model takes, or a bench detail).

| id | failing case | severity | fix | test or run | result |
|---|---|---|---|---|---|
| D1 | reset left a mismatch-sized residue (0.2 FS at the kick over seeds at tt), enough to steer or fail the search | high | each OTA's reset shorts its outputs as well as its inputs and stage-1 outputs, so Ci keeps no differential charge whatever the output stages do (design notes, Integrators 13); the resonance bench's model search starts from the residue read at its own rings' kick clocks | reset bench: rows reset_residue (every corner) and reset_residue_mismatch (10 samples, tt); planted fault circuit_reset_short | schematic: 0.085 to 0.150 FS before, 0.0010 to 0.0018 FS after at the four corners; int1 extracted (CI run of 2026-12-21, final layout): 0.0036 to 0.0081 FS at the four corners, 0.0062 to 0.0230 FS over 10 samples at tt, 4 over the 0.016 FS row (the run before: 0.0013 to 0.0292, 2 over): what is left is the OTAs' offset held as the reset opens (Integrators 14), listed in signoff/pending; the model's search fed each sample's residue ends at most 19.6 kHz off (schematic samples) |
| D2 | power and whole_typ passed on a dead loop (OTAs off: 0.267 mW, 34.0 dB) | high | no figure unless each integrator's peak reaches 0.1 V (power, whole_typ, whole, mode_change; whole_lp 0.05 V, its x2 swings 0.13 V; startup asks both output common modes near 0.6 V) | copies with ib1 and ib2 at vdd, tt (Whole circuit and benches 13) | no figure from whole_typ (was 33.99 dB), power (was 0.329 mW), startup (was 200.5 ns), whole_lp; schematic |
| D3 | settle benches applied the DAC step too early and too stiffly (1.0 ns, 250 ohm) | medium | settle1 and settle2 take clocks from the clkgen cell, v and rdy from the comp cell, the plates from the dac cell, the ffsum cell as the summer's load on x1, x2 and the clock nets, and 11 idle clocks before the step so that the output common mode has left its start-up | settle1, settle2 at ss_cold and ss_hot | int1 extracted (CI run of 2026-12-21): settle1 8.79 / 10.29 ns, settle2 8.88 / 9.28 ns at ss_cold / ss_hot (limit 11 ns); the plates reach half step about 1.1 ns after p2 at ss_hot |
| D4 | the OTAs' DC gain back-computed from the rings' leaks (60.6 to 70.7 dB) against the plan's 70 dB | low | measured directly (gain design check) | checks/checks.toml gain, every locked corner | OTA 1 / OTA 2: 67.1 / 66.6 dB at tt, 69.5 / 68.7 ss_cold, 64.8 / 64.2 ss_hot, 61.9 / 61.6 ff_hot (schematic): under the 70 dB target (listed, design_check_ota_gain); the model's search at these gains keeps its 19.57 kHz worst residual; the model takes the gain through the rings' leaks |
| D5 | int2's leak fitted negative at the slow corners | low | none in the circuit: the cause is a slow tail of int2's transfer past the rings' read point, which the fit reads as growth (Integrators 15) | leak2 design check (int2 alone, ideal x1): positive leak at every corner, 0.00027 to 0.00094 a clock | cause found; the fit keeps its measured value |
| D6 | the SNDR script took the band's largest bin as the signal | medium | meas/sndr.py takes the applied tone and gives no figure unless the largest in-band bin is within one bin of it | tests/test_meas.py (tone and spur in both orders, tone out of band, garbled input) | passes |
| D7 | whole.py builds its expected decisions with zero comparator offset | low | none: whole runs the nominal netlist, where the comparator's offset is its systematic one, about 0 by symmetry (the comparator bench's section B reads about 0 without mismatch, as its notes record; not rerun for this row); the mismatch case is the model's, with offsets to 4 % of the kick (logic bench, model tests) | whole at every corner | decisions_matched 2 |
| D8 | on the extracted int1 the trim bits were not binary: bit 0 weighed 1.53 LSB and codes 7 to 8 and 15 to 16 stepped down, while the model spread bits 3 to 0 evenly; where the search chose code 21 the model was 15 kHz off and the calibrated resonance 36 kHz off (CI run of 2026-12-20) | high | the model takes each bit's measured weight (rings at codes 0, 1, 2, 4, 8, 16); the bottom-plate nets moved to their channel's lowest tracks, which halves the fixed 3.5 fF each bit had to og (design notes, Layout 10) | resonance bench, rows model_agreement and resonance_mismatch | hand runs on the final layout, the same in the CI run of 2026-12-21: bits 1.27, 2.23, 4.14, 7.96, 16 LSB at tt, every step upward; model_agreement 0.16 to 2.22 kHz, resonance 1.85 to 5.95 kHz at the four corners and 0.65 to 15.48 kHz over the 10 samples at tt (model_agreement 0.16 to 0.93 kHz there) |
