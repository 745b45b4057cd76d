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

## OTA DC gain (gain, every locked corner)

Each OTA alone, its outputs fed back to its inputs through a 1 Gohm / 1 F low-pass around vcmi (the
loop is closed for the operating point and open above 1 nHz), the AC drive in series with the inputs,
the CMFB static (phase 1 held) with its control node on its DC law, 0.5 pF / 1 pF load stand-ins;
the differential gain read at 10 Hz.

    signoff sim checks/checks.toml gain --corner tt,ss_cold,ss_hot,ff_hot --out build/checks/gain

| corner | ota1 (dB) | ota2 (dB) |
|---|---|---|
| tt | 67.1 | 66.6 |
| ss_cold | 69.5 | 68.7 |
| ss_hot | 64.8 | 64.2 |
| ff_hot | 61.9 | 61.6 |

Schematic, with the reset's output short (off) in place. Below the architecture's 70 dB target at
every corner (design review R3), 8 dB short at ff_hot. The figures agree with the leaks fitted from
the transistor rings at tt (resonance bench, nominal): leak1 0.00139 against (Ctot / Ci1) / A =
2.8 / 2265 = 0.00124, leak2 0.000468 against 1.0 / 2138 = 0.000468. With the ff_hot and the ss_hot
gains in the model's leaks (leak_from_gain), the search's worst residual over -450 to +450 kHz
untrimmed (5 kHz steps, comparator offset 0 and +-4 % of the kick) is 19.57 kHz, the same as at
70 dB (model, worst_residual); the 70 dB target itself stays open (pending row design_check_ota_gain).

## Reset residue and what the search tolerates (reset, own rows reset_residue and reset_residue_mismatch)

The reset bench (benches/reset.py) runs the whole core in cal as the logic drives it: 10 reset
clocks, a kick at code 16 and 3 clocks of ringing (x1 about 0.4 FS), then the search's 2-clock
reset and the next kick; x1 and x2 are read at the read point of each kick clock (11 ns into phi1,
as the ring fit reads them) and the larger magnitude is the figure. No figure unless the first ring
reaches 0.2 FS.

    signoff sim signoff/leyra.toml reset --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/wB/reset_corners
    signoff sim signoff/leyra.toml reset --corner tt --samples 10 --seed 1 --out build/wB/reset_mm

| case | x1 (FS) | x2 (FS) | figure (FS) |
|---|---|---|---|
| inputs and stage-1 outputs shorted (before), tt nominal | 0.0069 | 0.0268 | 0.0268 |
| before, tt, 3 samples (seed 1) | 0.044 to 0.092 | 0.048 to 0.150 | 0.085 to 0.150 |
| outputs shorted too (as committed), tt / ss_cold / ss_hot / ff_hot | 0.0010 / 0.0010 / 0.0013 / 0.0017 | 0.0010 / 0.0010 / 0.0014 / 0.0018 | 0.0010 to 0.0018 |
| as committed, tt, 10 samples (seed 1) | 0.0004 to 0.0236 | 0.0003 to 0.0200 | 0.0013 to 0.0236 |

Schematic; the "before" rows ran with the rings' step capped at 0.1 ns, the others with the
1 ns TMAX that the ring bodies now take (the ten samples gave the same figures within 0.0001 FS
both ways). The limit, 0.016 FS, is 4 % of the 0.4 FS kick, the architecture's offset budget for the
search. The model's search (leaks from 70 dB, untrimmed -450 to +450 kHz) started from a reset state
of +-0.015 FS in x1 and x2, every sign pair, ends at the same worst residual as from zero (17.9 kHz
in 10 kHz steps); from +-0.020 FS, 19.4 kHz, over the search's 19 kHz budget; +0.21 FS in x2 makes
the search fail (the kicked sign flips, design review D1). With each of the ten samples' own
(x1, x2) the worst residual is 19.6 kHz (17.9 kHz with none; 5 kHz steps).

What is left on a mismatched die is the OTAs' offset, held once the reset opens, not charge kept on
the integrating caps: in reset x1 and x2 sit within 0.007 FS, and the step comes at the release
(LEYRA design notes, Integrators 13 and 14). Four of the ten samples miss the row
(reset_residue_mismatch, pending).

The planted fault tests/faults/circuit_reset_short.patch (ota2's input short wired to vcm) gives
0.851 / 0.821 / 0.837 / 1.004 FS at tt / ss_cold / ss_hot / ff_hot on a patched copy of the tree
(`signoff sim signoff/leyra.toml reset --corner tt,ss_cold,ss_hot,ff_hot --samples 0`), against
0.0010 to 0.0018 FS without it; the ring stays alive, so each run gives its figure.

## Crossed corners (make crossed)

Each block's shortest bench once at the corners that the lock does not pair, outside CI, with its
own configuration (checks/crossed.toml: the locked corners stay as they are; the locked rows are
judged at these corners, the design checks' figures are printed):

    make crossed        # signoff sim checks/crossed.toml settle1 settle2 stab biasck comp clk pd --corner x_... -j 3 --out build/crossed

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| x_sf, x_fs | sf, fs | 1.2 | 27 | typical |
| x_ff_cold_hv | ff | 1.26 | -20 | bcs |
| x_ss_hot_hv | ss | 1.26 | 85 | wcs |
| x_tt_lv_cold, x_tt_lv_hot, x_tt_hv_cold, x_tt_hv_hot | tt | 1.14 / 1.26 | -20 / 85 | typical |
| x_ss_hot_bcs | ss | 1.14 | 85 | bcs (the lock pairs ss with wcs) |
| x_ff_hot_wcs | ff | 1.26 | 85 | wcs (the lock pairs ff with bcs) |

Blocks and benches: int1 settle1, int2 settle2, the OTAs stab, bias biasck, comp with dac and ffsum
comp (the comparator bench also checks the DAC levels and settling and the summer's weights; dac and
ffsum have no shorter bench of their own), clkgen clk, power-down pd. Run of 2026-12-20 18:00 to
18:39 UTC on the working tree of that time (schematic; int1, trim and ota1 in the middle of their
rewrite into unit capacitors for the layout, see below).

| crossing | settle1 t (ns) | settle2 t (ns) | stab pm int1 / int2 / cm1 / cm2 (deg) | comp decision at 1 mV (ns) | DAC settle (ns) | clk non-overlap (ns) | bias I (uA), start-up (ns) | pd (uA) |
|---|---|---|---|---|---|---|---|---|
| x_sf | 7.26 | 7.22 | 67.2 / 95.0 / 63.6 / 77.1 | 0.88 | 1.73 | 0.176 | 20.3, 165 | 0.14 |
| x_fs | 7.60 | 7.17 | 66.9 / 95.4 / 63.7 / 77.2 | 0.88 | 1.99 | 0.136 | 20.5, 165 | 0.24 |
| x_ff_cold_hv | 5.69 | 6.89 | 62.9 / 92.3 / 60.3 / 73.0 | 0.65 | 1.20 | 0.260 | 21.5, 134 | 0.29 |
| x_ss_hot_hv | 8.88 | 9.76 | 69.1 / 97.2 / 67.1 / 80.5 | 1.04 | 2.62 | 0.094 | 20.1, 199 | 0.24 |
| x_tt_lv_cold | 7.47 (rerun) | 6.55 (rerun) | 68.9 / 89.0 / 62.2 / 77.6 | 0.91 | 1.92 | 0.126 | 19.9, 164 | no operating point; 0.170 (supply ramp) |
| x_tt_lv_hot | 9.19 | 8.18 | 67.5 / 100.3 / 65.7 / 77.1 | 1.04 | 2.05 | 0.116 | 20.2, 166 | 0.61 |
| x_tt_hv_cold | 6.77 (rerun) | 6.21; 5.64 (rerun) | 66.1 / 86.3 / 62.7 / 77.4 | 0.77 | 1.68 | 0.196 | 20.7, 164 | no operating point; 0.205 (supply ramp) |
| x_tt_hv_hot | 8.42 | 7.43 | 66.0 / 98.8 / 65.7 / 77.0 | 0.90 | 1.83 | 0.177 | 20.8, 165 | 0.66 |
| x_ss_hot_bcs | 8.86 | 7.30 | 68.3 / 99.2 / 65.4 / 75.2 | 1.23 | 2.60 | 0.074 | 19.5, 136 | 0.21 |
| x_ff_hot_wcs | 8.50 | 8.46 | 66.7 / 95.1 / 66.3 / 79.5 | 0.78 | 1.52 | 0.230 | 21.5, 199 | 2.13 |
| limit | <= 11 (row) | <= 11 (row) | >= 60 / 60 / 45 / 45 (rows) | <= 1.5 (architecture) | | > 0 | 20, <= 500 (startup row, whole core) | <= 3 (row) |

Every figure that was measured meets its row or target (pass); the closest are settle2 at
x_ss_hot_hv (9.76 ns; 10.12 ns at the locked ss_hot), OTA 1's differential and CM margins at
x_ff_cold_hv (62.9 and 60.3 deg) and pd at x_ff_hot_wcs (2.13 uA; 2.05 uA at the locked ff_hot).
At the locked ss_hot the same tree gave settle1 9.78 ns, settle2 10.12 ns and stab 71.6 / 99.6 /
67.1 / 80.7 deg (`signoff sim signoff/leyra.toml stab settle1 settle2 --corner tt,ss_hot`).

Rerun on the final cells with int1 extracted from its final layout (the configuration lists int1 with
its layout, as the whole IP's does) and the settle decks as committed (11 idle clocks, the summer as
load), marked "rerun" in the table:

    signoff sim checks/crossed.toml settle1 settle2 pd --corner x_tt_lv_cold,x_tt_hv_cold --samples 0 -j 2 --out build/crossed_cold

settle1 7.47 / 6.77 ns and settle2 6.55 / 5.64 ns at x_tt_lv_cold / x_tt_hv_cold (pass). pd at both
tt -20 C crossings still stops at "Transient op failed, timestep too small" and prints no figure: a
miss, listed in signoff/pending (crossed_pd_tt_cold). The whole core does run at tt -20 C (reset
bench, `signoff sim checks/crossed.toml reset --corner x_tt_lv_cold,x_tt_hv_cold --samples 0`: ring
0.401 FS, residue 0.0011 / 0.0008 FS, on the schematic of that time), and the pd deck found its
operating point there on the cells before int1's unit-capacitor rewrite (0.116 uA); the cause in
the pd deck's start (clock stopped, every switched node floating) was not found in that run.

Fix (pd deck): the supply ramps from 0 to vdd over the first 20 ns, a power-up, in place of vdd on
at t = 0. With every node at 0 V at the start, the operating point is trivial. Tried on copies of
the failing deck at x_tt_lv_cold: `.tran ... uic` also ran (0.222 uA against 0.170 uA with the
ramp, the decoupling not fully settled at 3 us in either); the ramp is the one taken. Rerun with
int1 extracted (fingers merged; the layout before the trim plates moved to the lowest tracks):

    signoff sim checks/crossed.toml pd --corner x_tt_lv_cold,x_tt_hv_cold --samples 0 -j 2 --out build/wpd
    signoff sim signoff/leyra.toml pd --corner ff_hot --samples 0 --out build/wpd2

pd 0.170 / 0.205 uA at x_tt_lv_cold / x_tt_hv_cold (enabled 3.55 / 4.07 mA), and 2.05 uA at the
locked ff_hot (2.21 uA in the CI run before the ramp): every crossing now has a pd figure, all
within the 3 uA row. The other crossed figures above were not rerun on the extracted int1.

## int2's leak and its late step (leak2, every locked corner)

int2 with an ideal x1 (through 100 ohm) and int1 held in reset with its outputs apart, so that only
int1's g branch (code 16) loads x2, as in the loop; a 0.2 V step in clock 2, six clocks held, a
-0.4 V step in clock 10, six clocks held. leak2_hold from the two held stretches (an offset step
cancels between them); late_read_pct and late_end_pct: the part of clock 2's step still to come at
the rings' read point (11.1 ns into phi1) and at the end of phi1, against its value in phi2.

    signoff sim checks/checks.toml leak2 --corner tt,ss_cold,ss_hot,ff_hot --out build/checks/leak2

| corner | leak2_hold | late at the read point (%) | late at the end of phi1 (%) |
|---|---|---|---|
| tt | 0.00048 | 0.026 | 0.016 |
| ss_cold | 0.00027 | 0.155 | 0.084 |
| ss_hot | 0.00046 | 0.187 | 0.097 |
| ff_hot | 0.00094 | 0.047 | 0.044 |

Schematic. The leak is positive at every corner (finite gain); the slow corners' late part is what
the ring fit reads as a negative leak (resonance bench at ss_hot, same tree: leak2 -0.0013, leak1
0.0023, error 15.15 kHz, agreement 0.64 kHz; LEYRA design notes, Integrators 15).
