# LEYRA

LEYRA is a second-order switched-capacitor delta-sigma modulator IP for the low-IF receiver of a
duty-cycled radio microcontroller, on IHP SG13G2 at 1.2 V. It converts a 10 MHz IF in bandpass at
fs/4 (40 MHz clock), with a start-up calibration that trims the resonator's notch onto fs/4, and
has a lowpass mode at the same clock. Output: a 1-bit bitstream, cal_done and a 5-bit trim code.

```
             +-------------------------- feedforward (summer) ---------------------------+
             |                                                                            v
 inp/inn --+-+-> [int1: OTA1, Cs1, Ci1] --x1--> [int2: OTA2, Cc, Ci2] --x2--> [ffsum] --> [comp] --> bs
 (1 kohm)  |         ^   ^      ^  \____________________ -g x2 (Cg0 + 5-bit trim) ___/      | StrongARM
           |         |   |      |                                                            |  + SR latch
           |       [dac] |   cal: input short,                                               |
           |   vrefp/vrefn   loop open, kick                                                 |
           |         ^                                                                       |
           |         +--------------- v (after rdy) <----------------------------------------+
           |                                                                                 |
 phi1/phi2 -> [clkgen]   ibias/en -> [bias: mirrors, vcm, vcmi]    [leyra_cal (logic)] <-- v, en, mode,
                                                                     trim[4:0], cal, rst, kick, cal_done
```

## Results

Integrator 1 is drawn (layout/int1.py) and every bench simulates its extracted netlist (C only:
stab Magic's netlist as written, a device a finger; the others the same with each device's fingers
merged); the other blocks are transistor schematics with estimated wire loads. Source column:
**extracted** = int1 extracted, the rest schematic; **schematic** = all schematic; **model** = the
Python model. Every figure comes from the CI run on 6877c9e of 2026-12-24 (`.ci/run` on a clean
clone, `signoff run` on signoff/int1.toml and signoff/leyra.toml) unless marked. The datasheet
(LEYRA datasheet) has more figures; what is not met or not built is in `signoff/pending`.

| row | limit | figure | corners | bench | source |
|---|---|---|---|---|---|
| whole_typ_sndr: SNDR, 1024 clocks, -6 dBFS at 10.27 MHz, 1 MHz band | >= 26 dB | 37.80 dB (code 16, trim_preset high: the notch sits about 120 kHz low on the extracted int1) | tt | whole_typ | extracted + logic |
| whole_decisions: top two trim decisions equal to the model's | 2 | 2 at every corner | all four | whole | extracted + logic vs model |
| whole_overload: peak integrator swing converting -6 dBFS | 0.1 to 0.6 V | 0.373 to 0.398 V | all four | whole | extracted |
| resonance: calibrated resonance error | <= 30 kHz | 1.74 to 5.64 kHz | all four | resonance | extracted (code from the model) |
| resonance_mismatch: the same, 10 mismatch seeds | <= 30 kHz | 0.77 to 9.59 kHz | tt | resonance | extracted |
| model_agreement: model vs transistor resonance | <= 10 kHz | 0.24 to 4.68 kHz | all four | resonance | model and extracted |
| settling_int1, 0.1 % | <= 11 ns | 9.19 / 10.75 ns | ss_cold / ss_hot | settle1 | extracted |
| settling_int1_extracted (int1 configuration) | <= 11 ns | 9.19 / 10.75 ns | ss_cold / ss_hot | settle1 | extracted |
| settling_int2, 0.1 % | <= 11 ns | 8.85 / 9.22 ns | ss_cold / ss_hot | settle2 | extracted |
| stability, int1 / int2, worse phase | >= 60 deg | 63.3 deg (int1, ff_hot), 77.3 deg (int2, ss_cold) worst | all four | stab | extracted |
| cmfb_stability, int1 / int2 | >= 45 deg | 48.1 deg (int1, ss_cold), 73.8 deg (int2, ff_hot) worst | all four | stab | extracted |
| startup: en to currents and output common modes settled | <= 500 ns | 200.5 to 325.5 ns | all four | startup | extracted |
| power, converting | <= 6.5 mW | 5.51 mW | tt | power | extracted |
| powerdown_current from vdd, clock stopped (the bias source and the vrefp and vrefn pins not counted) | <= 3 uA | 2.05 uA | ff_hot | pd | extracted |
| logic_bench: cases failing against the model | 0 | 0 of 44 | tt (no corners) | logic | Icarus vs model |
| int1 DRC, LVS, extraction | 0 errors, match | pass (189 devices); 129,250 um^2; 2912 fF of wiring | | int1 configuration | layout |
| reset_residue (own row): largest x1, x2 at the kick after the search's reset | <= 0.016 FS | 0.0035 to 0.0072 FS (ss_cold on gear: trap stops there) | all four | reset | extracted |
| reset_residue_mismatch (own row): the same, 10 seeds | <= 0.016 FS | 0.0061 to 0.0229 FS: **missed** at 4 of 10, pending | tt | reset | extracted |
| lowpass_follow (own row): bitstream follows a 500 kHz -6 dBFS tone | >= 0.5 | 0.948 to 0.958 | all four | whole_lp | extracted + logic |
| lowpass_swing (own row): peak integrator swing in lowpass | 0.1 to 0.6 V | 0.330 to 0.362 V | all four | whole_lp | extracted |
| whole_v_sampling (own row): clocks where the logic read a stale v | 0 | 0 at every corner | all four | whole | extracted + logic |
| mode_change_swing / mode_change_recal (own rows): lowpass to bandpass while enabled | 0.1 to 0.6 V / 1 to 8 clocks | 0.424 V / 4 clocks | tt | mode_change | extracted + logic |
| sndr_bandpass: SNDR in 100 kHz about 10 MHz, -6 dBFS, lowest of 3 tones and 3 mismatch seeds | >= 55 dB | 56.80 / 55.84 / 56.66 / 56.29 dB (tt / ss_cold / ss_hot / ff_hot) | all four | model | model, block parameters at each corner (int1 extracted) |
| cal_time: enable to cal_done | <= 40 us | 17.175 us | all four | model | model |
| sndr_lowpass (stretch): the same in lowpass, 1 MHz | >= 50 dB | 47.11 to 47.30 dB: **missed**, a stretch row (48.6 dB with the NTF poles moved through k1, k2) | all four | model | model |
| comparator_offset (own row): comparator offset, 3 sigma over 16 draws a sample | <= 5.1 mV | 3.73 / 6.02 mV: **missed** in one of two samples, pending | tt, 2 samples | comp_offset | schematic |
| logic_reset: output bits unknown after power-up and reset, en, mode and trim_preset in each state | 0 | 0 of 13 (8 cases) | tt (no corners) | logic_reset | Icarus, RTL |
| flow_setup_slack / flow_hold_slack / flow_violations: the logic through the stock ORFS ihp-sg13g2 flow at 40 MHz, slow and fast, 5 % derate | >= 0 ns / >= 0 ns / 0 | 14.23 ns (slow) / 0.096 ns (fast) / 0 | slow, fast (the flow's own) | flow | OpenROAD, routed with extracted parasitics |

The untrimmed resonance error that the calibration removes is a figure of the model on coefficients
measured from the transistors' charge transfers (int1 extracted): -119.6 kHz at tt, -109.4 kHz at
ss_cold, -119.2 kHz at ss_hot, -144.7 kHz at ff_hot, -147.4 to -109.3 kHz over the 10 mismatch
seeds at tt (resonance bench). The layout's parasitics lower g at code 16 from about 2.00 to 1.96;
the search moves the code to 19 or 20. The model takes each trim bit's weight as measured on the
extracted array (bit 0 weighs 1.3 LSB there; LEYRA design notes, Layout 10).

![Spectrum of the whole circuit's bitstream at tt (whole_typ, int1 extracted, the CI run on 6877c9e of 2026-12-24)](doc/img/whole_typ_spectrum.png)

![Bandpass spectrum of the loop model at tt, block parameters from the same run (model bench)](doc/img/model_bp_spectrum.png)

![Integrator 1 as drawn (layout/int1.py, 335 x 385 um)](doc/img/int1_layout.png)

The loop model (LEYRA loop model) runs the loop's difference equations with what the blocks do at each
corner: the rings' coefficients and leaks, each transfer's settling error from the settle decks'
waveforms, the summer's weights, the comparator's offset, the sampled noise (an estimate from
.noise) and the input branch's third harmonic, with capacitor mismatch drawn on the drawn areas.
Its lowest bandpass figure sits at 10.010 MHz at tt, ss_cold and ss_hot, where the branch's third
harmonic folds into the band, and at 9.975 MHz at ff_hot. The datasheet (LEYRA datasheet) has the
curves that `make plots` draws from a full run's folders.

## Run it

```
make venv all whole   # set up (Python packages from PyPI, the logic's co-simulation library built by Verilator, int1's layout),
                      # then the main job: the whole circuit converting at tt, its SNDR, doc/img/whole_typ_spectrum.png
make test             # the tests: the project's own, then `signoff run` on each configuration in signoff/
```

`.ci/run` installs what the project uses and runs `make test` with an empty HOME. After it,
`make plots` draws the datasheet's curves from the run's folders (build/signoff/leyra).

The project needs `signoff` (on PATH), the project's sign-off tool: it runs the benches at the
locked corners and holds each figure to the locked limits. Only its last line `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in
`signoff/pending`. Other tools: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and
Icarus Verilog, KLayout, Magic and Netgen (used by `signoff` for DRC, LVS and extraction),
OpenROAD and Yosys with OpenROAD-flow-scripts in $FLOW_HOME (its stock ihp-sg13g2 platform, for the
logic's flow bench), Python 3 with numpy, scipy, matplotlib and gdstk (requirements.txt).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota1, ota2, trim, int1, int2, ffsum, comp, dac, clkgen, leyra_core |
| layout/ | integrator 1 drawn by a gdstk script (`make layout`, build/layout/int1.gds), Magic's extraction of it with each device's fingers merged (layout/pexmerge.py, the netlist the benches simulate), its plot, and a check of each FET's reach to its ties that the build runs (LU.a, LU.b; layout/latchup.py) |
| rtl/ | the calibration logic (SystemVerilog), its co-simulation wrapper, its self-checking bench and its reset bench |
| flow/ | the logic's OpenROAD flow settings (ORFS design configuration, constraints) and its timing script |
| model/ | the loop's difference equations with the blocks' impairments, and the calibration search (Python) |
| benches/ | ngspice decks and command benches, one a row group |
| meas/ | measurement scripts (SNDR, resonance fit, coefficients, start-up, lowpass follow) |
| char/ | sizing sweeps and the generated gm/ID, fT, delay and Ron tables |
| signoff/ | the two sign-off configurations (the whole IP, leyra.toml; integrator 1 drawn, int1.toml), the locked limits (copies) and the pending list |
| doc/ | datasheet, block conventions, the loop model, design review with its table of findings, design notes, design checks with the crossed corners, plots |
| tests/ | unit tests, cases the project writes (tests/cases), known misses |

## Timing

Simulation time on this machine (8 cores; ngspice on one thread a run; every bench and corner runs
side by side under `signoff run`, and the two configurations run side by side under `make test`):

| what | time | run |
|---|---|---|
| one whole-circuit clock (428 PSP devices, int1 extracted with fingers merged, the logic co-simulated) | 1.44 to 1.64 CPU s (tt 1.48 s) with every core busy; 1.05 to 1.13 CPU s on 668c8d2 | whole at the four corners, CI run on 6877c9e |
| the same, with OTA 1's zero resistors at 304 ohm | 1.34 to 1.58 CPU s | whole, a CI run of 2026-12-21 before 3849538 |
| whole_typ (1104 clocks at tt), the longest bench | 1700 s (28.3 min; 1.54 s a clock) | whole_typ at tt, CI run on 6877c9e |
| the model bench, one corner | about 3 min, 7 CPU min (three simulations at a time) | model at tt, by hand |
| the sign-off of the whole IP (`signoff run signoff/leyra.toml`) | 1814 s for its benches, 242 s for its three planted faults | CI run on 6877c9e |
| the whole CI run (`.ci/run`, clean clone, empty HOME) | 35.2 min (2111 s); leyra SIGNOFF OPEN, int1 SIGNOFF PASS (28.8 min on 330c83f, 30.1 min on 668c8d2, 27.5 min on c8fa06a; 42.5 min with the 304 ohm zero resistors) | `.ci/run` on a clean clone of main with an empty HOME, on 6877c9e |

The specification aims CI at 30 minutes and the plan at 45; the last four CI runs took 28.8, 30.1,
27.5 and 35.2 min, set by whole_typ, because the row asks for 1024 clocks on transistors. The same
circuit's clock took 1.0 to 2.8 CPU seconds from one CI run to the next, with the machine's load, so
a run on a busier machine takes up to twice as long; the figures above name their run. Merging the
extraction's fingers (290 to 104 PSP devices in int1) and the KLU solver cut a clock by about a
fifth; the settings that would cut more move the fitted leaks or, in whole_typ, the SNDR by more
than 1 dB (LEYRA design notes, Whole circuit and benches 12 and 19).

Each bench's `minutes` is set from its measured time with margin (whole_typ: 120).
