# LEYRA design checks

Checks that the LEYRA architecture (Benches and rows) asks to be run and recorded but not locked.
Their decks are in checks/ with a configuration of their own that no CI run reads:

    signoff sim checks/checks.toml NAME --corner CORNER --out build/checks/NAME_CORNER

Every figure below is from the schematic (the cells as committed, kit models at the corner,
estimated wire loads), from runs of 2026-12-20, unless marked otherwise.

## Switch on-resistance over range (ron, ss_cold)

A DC sweep of each switch type as instantiated in int1, int2, the OTAs' CMFB, ffsum and the DAC
(same W, L, fingers and junction areas), gate fully on, over its node's range (summing and inner
nodes 0.25 to 0.35 V, signal nodes 0.35 to 0.85 V, CMFB nodes 0.38 to 0.48 V); tau is the worst
on-resistance times the capacitance the switch settles, scaled to the corner's cap_cmim. 0.1 %
settling takes 7 tau, so a switch fits its half-clock (12.5 ns) while tau / 12.5 ns < 0.143.

| switch | worst ron (ohm) | tau (ns) | tau / half-clock |
|---|---|---|---|
| int1 inner node to vcmi / summing node (i1_j) | 98 | 0.169 | 0.014 |
| int1 Cg0 mode switch | 85 | 0.108 | 0.009 |
| int1 Cx switch | 581 | 0.176 | 0.014 |
| int1 input series gate (i1_in) | 394 | 0.097 | 0.008 |
| int1 Cs1 plate to vcm | 718 | 0.176 | 0.014 |
| int1 g branch sampling x2 (i1_gs) | 459 | 0.684 | 0.055 |
| int1 g branch short (i1_gh) | 438 | 0.326 | 0.026 |
| int1 trim unit switch, bit 0 | 7055 | 0.044 | 0.004 |
| CMFB reference to vcm | 6725 | 0.814 | 0.065 |
| CMFB inner plate to nb | 2615 | 0.581 | 0.046 |
| CMFB inner plate to vctl | 1199 | 0.266 | 0.021 |
| CMFB reference to the output | 2965 | 0.359 | 0.029 |
| int2 Cc sampling x1 (i2_cs) | 459 | 0.559 | 0.045 |
| int2 inner node switches (ja / jb) | 128 / 255 | 0.141 / 0.282 | 0.011 / 0.023 |
| int2 Cc plate to vcm | 500 | 0.609 | 0.049 |
| ffsum u tracking / to vcm | 6591 / 5572 | 0.319 / 0.270 | 0.026 / 0.022 |
| ffsum x tracking / to vcm | 2965 / 2443 | 0.359 / 0.296 | 0.029 / 0.024 |
| ffsum summing-node reset | 1490 | 0.754 | 0.060 |
| DAC to vrefp / vrefn / vcm | 645 / 446 / 1045 | 0.156 / 0.108 / 0.253 | 0.012 / 0.009 / 0.020 |

Worst: 0.065 of the half-clock (CMFB reference to vcm). Every switch settles well inside its phase.

## Input pair tail headroom (headroom, ss_cold)

int1 and int2 in their loop network, two kicks building a +-0.5 V ring; device probes read each
OTA's tail VSD and its margin over the saturation voltage (PSP's vdss), and the input pair's and
output stage's margins, idle and at the ring's peaks (the least is printed).

| OTA | tail VSD (V) | tail margin over VDSAT (V) | input pair margin (V) | output stage margin (V) |
|---|---|---|---|---|
| ota1 (in int1) | 0.264 | 0.109 | 0.500 | 0.110 |
| ota2 (in int2) | 0.274 | 0.119 | 0.489 | 0.130 |

The least over the idle state and the ring's peaks (run of the committed cells). No device leaves
saturation; the tails keep about 0.11 V over their saturation voltage at ss_cold with vcmi = 0.30 V
(design review R8). On the first cut of the OTAs the same check gave 0.110 / 0.121 V of tail margin.

## Input branch HD3 and input-short isolation (branch)

Integrator 1 alone, clocked by the clock generator, x2 and the DAC plates at vcm, so that
x1[n+1] - x1[n] = a u[n]; a -6 dBFS tone at 10.625 MHz (bin 17 of 64 clocks) through the 1 kohm
source a side, once converting and once in cal (input series gates open, Cs1 plates at vcm);
meas/branch.py takes a, the third harmonic and the isolation from 64 clocks after clock 24.

| corner | a | HD3 (dBc) | isolation (dB) | cells |
|---|---|---|---|---|
| tt | 0.3989 | -68.3 | 109.7 | input gate 6/0.5 + 8/0.13 um (first cut) |
| ss_cold | 0.3986 | -52.9 | 120 | first cut |
| ff_hot | 0.3985 | -81.8 | 103.1 | first cut |
| ss_cold | 0.3986 | -59.0 | 127 | input gate 24/0.5 + 32/0.13 um (as committed) |

The committed gate was run at ss_cold only (its worst corner before); a run at tt was started and
stopped unfinished to free the cores for the sign-off benches, so tt and ff_hot stand on the first
cut's figures.

Isolation meets the 55 dB of design review R13 by a wide margin at every corner run (the figures
near 100 to 127 dB sit at the measurement's floor). HD3 misses the -65 dBc design target at
ss_cold: the gate four times wider gained 6 dB, not the 12 dB that its on-resistance alone
predicts, so a second mechanism (the larger gate's junction capacitance on the input node, driven
through the 1 kohm source, is the next suspect) is left to find. At fs/4 the third harmonic of a
tone within about 17 kHz of 10 MHz folds into the 100 kHz band unshaped, so at ss_cold it bears on
the bandpass SNDR row; it stays on the pending list (design_check_hd3).

## One seed, the same device values in two decks (resonance, mismatch run at tt)

The resonance bench runs two decks on one netlist (the coefficient rings and the ring at the
searched code) and prints one device value of each, the first Cs1 capacitor of integrator 1, as
same_seed_cap_delta_af (the difference in aF).

In each of the ten seeds the two decks print the same value (difference 0.000 aF), while the value
moves from seed to seed (199.61, 199.68 and 200.01 fF in seeds 1, 2 and 4 against 199.87 fF
nominal): one seed draws the same device values in both decks of one netlist.

## Lowpass on transistors (whole_lp, tt)

The whole circuit with the logic, cold start in lowpass (mode = 1), a -6 dBFS tone at 500 kHz,
200 clocks: peak x1 0.333 V and peak x2 0.167 V at tt (design review R5 asked for x2 within the
swing budget; c about 0.5 keeps it there), the bitstream's 8-clock average following the input
with a correlation of 0.959. The same bench runs at every corner as the own rows lowpass_follow and
lowpass_swing (figures in the datasheet).
