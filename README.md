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

Figures from the transistor schematics (kit models at the corner, estimated wire loads; nothing is
drawn yet, so nothing is extracted), each from one sign-off bench at one corner
(`signoff sim signoff/leyra.toml BENCH --corner C`, runs of 2026-12-20 on the cells as committed,
unless marked), and from the first model where marked. The full list with every corner is in the
datasheet (docs/datasheet.md); what is not met or not built is in `signoff/pending`.

| row | limit | figure | corners | bench, source |
|---|---|---|---|---|
| whole_typ_sndr: SNDR, 1024 clocks, -6 dBFS at 10.27 MHz, 1 MHz band | >= 26 dB | 36.47 dB (the CI run of 2026-12-20 on a clean clone; 36.9 dB on the cells before the settling fix) | tt | whole_typ, schematic + logic |
| whole_decisions: top two trim decisions equal to the model's | 2 | 2 at every corner | all four | whole, schematic + logic vs model |
| whole_overload: peak integrator swing converting -6 dBFS | 0.1 to 0.6 V | 0.401 to 0.429 V | all four | whole, schematic |
| resonance: calibrated resonance error | <= 30 kHz | 4.50 to 13.91 kHz | all four | resonance, schematic (code from the model) |
| resonance_mismatch: the same, 10 mismatch seeds | <= 30 kHz | 3.79 to 14.62 kHz (worst seed 7) | tt | resonance, schematic |
| model_agreement: model vs transistor resonance | <= 10 kHz | 0.07 to 0.28 kHz | all four | resonance, model and schematic |
| settling_int1 / settling_int2, 0.1 % | <= 11 ns | int1 9.60 ns, int2 9.52 ns (worst, ss_hot) | ss_cold, ss_hot | settle1, settle2, schematic |
| stability, int1 / int2, worse phase | >= 60 deg | 63.2 deg (int1, ff_hot), 75.4 deg (int2, ss_cold) worst | all four | stab, schematic |
| cmfb_stability, int1 / int2 | >= 45 deg | 62.3 deg (int1, tt), 74.2 deg (int2, ff_hot) worst | all four | stab, schematic |
| startup: en to currents and output common modes settled | <= 500 ns | 175.5 to 300.5 ns | all four | startup, schematic |
| power, converting | <= 6.5 mW | 5.48 mW | tt | power, schematic |
| powerdown_current, clock stopped | <= 3 uA | 2.05 uA | ff_hot | pd, schematic |
| logic_bench: cases failing against the model | 0 | 0 of 44 | tt (no corners) | logic, Icarus vs model |
| lowpass_follow (own row): bitstream follows a 500 kHz -6 dBFS tone | >= 0.5 | 0.951 to 0.959 | all four | whole_lp, schematic + logic |
| lowpass_swing (own row): peak integrator swing in lowpass | 0.1 to 0.6 V | 0.317 to 0.372 V | all four | whole_lp, schematic |
| whole_v_sampling (own row): clocks where the logic read a stale v | 0 | 0 at every corner | all four | whole, schematic + logic |
| cal_time, sndr_bandpass, sndr_lowpass | 40 us, 55 dB, 50 dB | not built (model rows) | | pending |
| logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | | not built | | pending |

The untrimmed resonance error that the calibration removes is a figure of the model on coefficients
measured from the schematic's charge transfers: -9.5 kHz at tt, -7.1 kHz at ss_cold, -18.7 kHz at ss_hot, -28.1 kHz at ff_hot (whole bench), -3.1 to -14.6 kHz over the 10 mismatch seeds at tt (resonance bench).

![Spectrum of the whole circuit's bitstream at tt (whole_typ, schematic + logic, the CI run of 2026-12-20)](docs/img/whole_typ_spectrum.png)

## Run it

```
make venv all whole   # set up (Python packages from PyPI, the logic's co-simulation library built by Verilator),
                      # then the main job: the whole circuit converting at tt, its SNDR, docs/img/whole_typ_spectrum.png
make test             # the tests: the project's own, then `signoff run` on each configuration in signoff/
```

`.ci/run` installs what the project uses and runs `make test` with an empty HOME.

The project needs `signoff` (on PATH), the project's sign-off tool: it runs the benches at the
locked corners and holds each figure to the locked limits. Only its last line `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in
`signoff/pending`. Other tools: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Verilator and
Icarus Verilog, Python 3 with numpy, scipy and matplotlib (requirements.txt).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota1, ota2, trim, int1, int2, ffsum, comp, dac, clkgen, leyra_core |
| rtl/ | the calibration logic (SystemVerilog), its co-simulation wrapper and its self-checking bench |
| model/ | the loop's difference equations and the calibration search (Python) |
| benches/ | ngspice decks and command benches, one a row group |
| meas/ | measurement scripts (SNDR, resonance fit, coefficients, start-up, lowpass follow) |
| char/ | sizing sweeps and the generated gm/ID, fT, delay and Ron tables |
| signoff/ | the sign-off configuration, the locked limits (a copy) and the pending list |
| docs/ | datasheet, block conventions, review table, design notes, plots |
| tests/ | unit tests, cases the project writes (tests/cases), known misses |

## Timing

Simulation time on this machine (8 cores; ngspice on one thread a run; every bench and corner runs
side by side under `signoff run`):

| what | time | run |
|---|---|---|
| one whole-circuit clock at tt (about 430 PSP MOSFETs with the logic co-simulated) | 3.8 s of wall time with about eight runs side by side; 5.3 to 10 s with 8 to 18 runs on the 8 cores | whole at tt and the other corners, 2026-12-20 |
| whole_typ (1104 clocks at tt), the longest bench | about 102 minutes of wall time (8 runs side by side for its first hour, then alone) | whole_typ at tt in the CI run of 2026-12-20 |
| the whole CI run (`.ci/run`, clean clone, empty HOME) | 104 min, ending SIGNOFF FAIL on one pending row with nothing failing under it (sndr_lowpass, a stretch row; since removed from signoff/pending); every other failing item was under its pending row | `.ci/run` on a clean clone of main with an empty HOME, 2026-12-20 |

The specification aims CI at 30 minutes; whole_typ alone takes longer, because the row asks for
1024 clocks on transistors and a clock takes several seconds. Its `minutes` is set from the measured
time with margin.
