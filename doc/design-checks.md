# LEYRA design checks

Checks that the LEYRA architecture (Benches and rows) asks to be run and recorded but not locked.
Their decks are in checks/ with a configuration of their own that no CI run reads:

    signoff sim checks/checks.toml NAME --corner CORNER --out build/checks/NAME_CORNER

Run them one at a time. The configuration takes its corners from the locked limits (kind models)
and runs none of their rows.

Every figure below is from the schematic (the cells as committed, kit models at the corner,
estimated wire loads), from runs of 2026-12-20, unless marked otherwise. The last section, Decks,
says what each deck sets up and prints, the locked rows' benches included.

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

Rerun at ss_cold on 2026-12-21 (`signoff sim checks/checks.toml branch --corner ss_cold`), with
OTA 1's zero resistors at 455 ohm and at 304 ohm: neither run found its operating point ("Transient
op failed, timestep too small", trouble with node vcm), so the check printed no figure. The model
bench's branch deck on the extracted int1 gives -59.1 dBc at ss_cold in the CI runs before and
after the change (datasheet).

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
within the 3 uA row.

stab and settle1 rerun on the extracted int1 with OTA 1's zero resistors at 455 ohm (stab breaks
Magic's netlist; LEYRA design notes, Integrators 16):

    signoff sim checks/crossed.toml stab --corner x_sf,...,x_ff_hot_wcs --samples 0 -j 3 --out build/crossed_stab
    signoff sim checks/crossed.toml settle1 --corner x_tt_lv_hot,x_ss_hot_hv --samples 0 -j 2 --out build/crossed_s1

| crossing | stab pm int1 / int2 / cm1 / cm2 (deg) |
|---|---|
| x_sf | 68.0 / 94.7 / 48.7 / 76.9 |
| x_fs | 67.7 / 95.1 / 48.9 / 77.0 |
| x_ff_cold_hv | 62.8 / 91.9 / **44.96** / 72.8 |
| x_ss_hot_hv | 70.6 / 97.0 / 53.5 / 80.4 |
| x_tt_lv_cold | 70.1 / 89.1 / 46.6 / 77.3 |
| x_tt_lv_hot | 68.0 / 99.9 / 51.4 / 76.9 |
| x_tt_hv_cold | 67.2 / 86.6 / 47.9 / 77.2 |
| x_tt_hv_hot | 66.4 / 98.4 / 51.7 / 76.8 |
| x_ss_hot_bcs | 67.8 / 98.8 / 48.5 / 75.0 |
| x_ff_hot_wcs | 68.2 / 94.9 / 54.6 / 79.4 |

OTA 1's CMFB margin misses the row's 45 deg at x_ff_cold_hv by 0.04 deg, a miss listed in
signoff/pending (crossed_cmfb_int1); with the 304 ohm resistors the extracted int1 gave 57.4 and
42.7 deg there. settle1 9.99 ns at x_ss_hot_hv and 9.47 ns at x_tt_lv_hot (pass; 10.75 ns at the
locked ss_hot). The other crossed figures above were not rerun on the extracted int1.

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

## Decks

The sign-off configurations, and what each deck sets up and prints, the locked rows' benches
included. The decks themselves carry section labels only.

### Sign-off configurations (signoff/leyra.toml, signoff/int1.toml, checks/crossed.toml)

- leyra.toml, kind models: every locked row (the included limits, a copy of the specification's
  locked limits), the project's benches, its leaf cells and its own rows. The blocks are transistor
  schematics judged by benches; there is no standard-cell library to characterise (no_liberty).
  Only leaf cells are listed; the benches include the levels above (int2, leyra_core). int1 is drawn
  (int1.toml) and every bench simulates its extracted netlist: Magic's, with each device's fingers
  merged (`make layout`).
- int1.toml: int1 alone, with its layout and the same extracted netlist, judged by settle1; the
  planted layout fault is built by `make gds` and caught by LVS.
- `make gds` also runs layout/latchup.py on the GDS, which fails the build on any part of a FET's
  Activ farther than 20 um from a tie of its kind (LU.b: N+Activ outside NWell to a substrate tie;
  LU.a: P+Activ in NWell to an NWell tie). It derives N+, P+ and the ties as the kit's deck does and
  takes reach as a round distance. The kit's deck, which signoff's drc runs, flags an Activ only
  when no part of it lies within reach, so a long finger with one end near a tie passes there.
- crossed.toml: the crossed corners (Crossed corners, above) with each block's shortest bench, and
  the reset bench, which runs int1 and int2 on the whole core (ring and reset) for crossings where
  the settle benches find no operating point.

### Shared pins and logic (pins.inc, cosim.inc, opstart.inc)

- Pins, shared by the whole-circuit and resonance benches (included text, no analysis), as the
  specification's bench gives them: IF input through 1 kohm a side (common mode 0.6 V, a tone of
  tone_amp V a side in antiphase at tone_hz; the deck sets both parameters), references 0.85 /
  0.35 V through 10 ohm, 10 uA bias from its own supply through 1 Mohm || 100 fF (so that it is not
  counted in vdd's power), a 40 MHz two-phase clock with 100 ps edges through 50 ohm and about
  0.6 ns of non-overlap (phi1 rises at 0.55 ns + n 25 ns at 50 %).
- Calibration logic in the ngspice run (d_cosim, the Verilator library that `make rtl` builds),
  shared by the whole-circuit benches. Inputs: phi1, the pins rst_n, en, mode, trim_preset and the
  comparator's bs, through bridges with thresholds at vdd/2 and 100 ps of delay; outputs at the
  corner's vdd with 100 ps edges. Bit order: the wrapper's (LEYRA blocks page).
- Operating-point start, shared by every bench that instantiates the core as xcore: the
  switched-capacitor nodes have no DC path of their own (rshunt gives each 1e12 ohm to ground), and
  the OTAs' bias diodes and CMFB control nodes need a start near their working point or the
  operating point fails (timestep too small).

### Command benches' decks (spicerun.py)

The command benches that run ngspice (whole, resonance, reset and model) assemble and run their
decks through benches/spicerun.py. A command bench gets the corner's model lines
($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST) from the sign-off tool; it adds the levels
above (int1, int2, leyra_core; a drawn level, int1, comes extracted in the netlist and is not added)
and a bench body from benches/ with its {{KEY}} fields filled (a field left unfilled is an error).
Each `.include $ROOT/PATH` line is replaced by that file's text, nested includes too, as the sign-off
tool does for plain decks, and $ROOT by the project's root; $ROOT stays in the body until then
(LEYRA design notes, Whole circuit and benches 4 and 8). ngspice runs in $SIGNOFF_DIR with a
start-up file of its own (one thread, the kit's compiled device models), and the bench reads the
"name = value" lines that the deck echoes. Anything that does not run (ngspice missing, a non-zero
exit, an error line in its output, a run past three hours: a hang is a failure, never a pass), a
figure that is missing or unparsed, or a missing or garbled wrdata table raises.

### whole_typ (row whole_typ_sndr)

The transistor core with the calibration logic in the same run (d_cosim). trim_preset is high from
the start, so the logic waits 32 clocks, resets the integrators and converts with the completed code
(16 after rst_n) in bandpass. A -6 dBFS tone at 10.2734375 MHz (bin 263 of 1024) is on throughout.
The post script reads the comparator's latch once a clock just before phi1 rises (0.25 ns +
n 25 ns), skips 80 clocks (start-up, wait, reset and settling) and takes the SNDR of the next 1024
in 1 MHz about 10 MHz with a Hann window (meas/sndr.py). It prints no figure if the bitstream never
toggles, if the band's largest bin is not the tone, or if x1 or x2 stays under 0.1 V over those
clocks (LEYRA design review, D2). Whole-core settings: trapezoidal integration and loose
truncation-error control (xtrtol for the bridges and the co-simulated logic), checked against gear
with reltol 1e-4 (LEYRA design notes, Whole circuit and benches 12 and 19); a maximum step of 1 ns,
since the print step would cap it at 0.1 ns.

### whole_lp (rows lowpass_follow, lowpass_swing)

The transistor core with the calibration logic (d_cosim), mode = 1 (lowpass) from a cold start
(rst_n released with en high): the logic waits 32 clocks, resets the integrators 2 clocks and
converts. A -6 dBFS tone at 500 kHz is on throughout; the run stops at clock 200. The post script
(meas/follow.py) prints the correlation of the bitstream (8-clock moving average) with the input
read at the same clocks (positive: it follows with the right sign) and the peak of |x1| and |x2|
while converting. It prints no figure if cal_done never rose or the bitstream is stuck. Settings as
whole_typ.

### mode_change (rows mode_change_swing, mode_change_recal; LEYRA design review, R9)

The core with the calibration logic (d_cosim), trim_preset high, lowpass from a cold start; the mode
pin goes to bandpass 5 ns after clock 60's phi1 edge, with en high. -6 dBFS tone at 10.27 MHz
throughout. The post script (meas/mode_change.py) prints the clocks from the change to cal_done's
drop and re-rise and the peaks of x1 and x2 in bandpass after it.

### power (row power, tt)

The transistor core converts a -6 dBFS tone at 10.27 MHz in bandpass with trim code 16. The logic's
outputs are bench sources here (cal 0, rst for the first two clocks, kick 0, mode_bp 1): the logic's
own power, that of about 80 flip-flops, is not in this figure. Power is vdd times the mean vdd
current over clocks 20 to 40 (the references and the 10 uA bias come from their own sources). Alive:
the bitstream must toggle, the OTAs draw current and each integrator's peak differential output
reaches 0.1 V over the same clocks, or no figure is printed (the summer's direct input path toggles
the comparator with both OTAs dead).

### startup (row startup)

en rises at 100 ns with the clock running; the logic's outputs are bench sources at the levels it
holds while waiting after enable (cal 1, rst 1, trim 16). The post script (meas/settle.py) takes,
clock by clock, the mean vdd current (bias and OTA currents together; band +-1 %) and the two OTA
output common modes (band +-10 mV), and prints the latest settling time after en rises. The vdd
current stands for the bias currents, which have no pin of their own on the core. No figure unless
both common modes settle within 0.1 V of 0.6 V: with the OTAs unbiased the current settles too.

### pd (row powerdown_current, ff_hot)

The core is enabled for 200 ns with the clock stopped (alive: it must draw more than 0.5 mA), then
en falls and the clock stays stopped; the vdd current is averaged over the last 500 ns of 3 us, once
the on-chip decoupling has settled. The bias source hangs on a supply of its own, and vrefp and
vrefn are not read: the figure is vdd alone. The logic's outputs are bench sources at the levels
that the logic holds in OFF (cal 1, rst 1, kick 0, trim 16). The supply ramps up over 20 ns: with
vdd on at t = 0 the operating point failed at tt, -20 C (Crossed corners, above).

### ring (body of the resonance, whole and reset benches)

Loop-open resonator rings on the whole core. The bench script fills the body's fields: the trim
code, reset and kick as the calibration logic drives them (100 ps edges through 100 ohm, 0.2 ns
after the rise of phi1, the bridges' delay), the simulator options and the run length. Calibration
state throughout: input shorted, loop open, comparator on x1 alone. The input sits at its common
mode (the tone plays no part in a loop-open ring). Samples of x1 and x2 (differential) are read in
phi1, where int1 holds and int2 has settled.

benches/rings.py writes the ring schedules and runs the rings for the whole-circuit, resonance and
reset benches. A ring: the integrators held in reset with the trim code set, then one kick (the v =
-1 DAC level into int1), read once a clock (meas/coef.py). The first ring follows 10 clocks of reset
(CMFB settling from the operating point), each further ring 3, and 8 samples are read after each
kick: each integrator has three unknowns (coefficient, leak, offset; with six samples the offset fit
was degenerate at code 16, LEYRA design notes, Whole circuit and benches 9). The coefficient runs
ring at code 0 and at each trim bit alone (codes 1, 2, 4, 8, 16), so that the model takes each bit's
weight (LEYRA design notes, Layout 10). Each ring deck of the resonance and whole benches prints one
device value, int2's Ci2 on the x2p side (probe_cap): int1 comes extracted, and extraction renames
its devices.

Whole-core settings, shared by the ring decks and the whole bench: trapezoidal integration, reltol
1e-3 and a loose truncation-error control, trtol 20 and xtrtol 20 (without xtrtol ngspice drops
trtol to 1 for the XSPICE bridges and the co-simulated logic), and KLU; they keep a whole-core clock
near a few seconds. The maximum step is 1 ns, since the 0.1 ns print step would otherwise cap it.
The check of these settings against gear with reltol 1e-4 on the same rings is in the LEYRA design
notes, Whole circuit and benches 2, 3, 12 and 19. The reset bench reruns its ring on gear at reltol
1e-3 when trap stops on its step ("Timestep too small"; at ss_cold it does), says so in its output,
and fails if gear stops too; gear and trap agree within 1.1e-4 FS where both run (LEYRA design
notes, Whole circuit and benches 20).

### whole (rows whole_decisions, whole_overload, whole_v_sampling)

A command bench, run at every corner, in four steps:

1. Coefficients: the transistor core, loop open, is reset and kicked at trim codes 0, 8 and 16
   (the ring decks, above); the first samples of each ring give a_dac, c, g and the two leaks
   (meas/coef.py). These are charge-transfer transients at this corner, on the same netlist (and
   with mismatch, the same draws) as the whole run; both decks print the same device value
   (same_seed_cap_delta_af).
2. The model (model/leyra_model.py) runs the calibration logic's search on those coefficients
   (a_dac, c and the leaks averaged over the three rings, comparator offset 0) and gives the
   decisions it expects. Bits 2 to 0 are taken as binary parts of bit 3 (g at codes 0 and 8): the
   two windows compared use codes 16 and 8 or 24 only.
3. The whole circuit: the core and the calibration logic (d_cosim) from a cold start, rst_n
   released with en high, bandpass, a -6 dBFS tone (0.125 V a side) at 10.2734375 MHz (bin 263 of
   1024: near the band centre, off it) on throughout; trim_preset rises at clock 120 and the circuit
   converts to clock 200. Settings as the ring decks.
4. Figures (meas/whole_check.py): decisions_matched (the first two steps whose decision equals the
   model's, a hold counting only where the transistors' window was valid), the first four windows'
   clock, validity and decision, v_sampling_differences (the R1 check: clocks where the logic's
   sampled v differs from the latch's v before the edge), and the wall time and CPU time of one
   whole-circuit clock. peak_swing_v, the largest |x1| or |x2| from cal_done's rise to clock 200,
   is printed only if cal_done rose, the bitstream toggles and each integrator's peak reaches
   0.1 V (LEYRA design review, D2: the summer's direct input path alone toggles the comparator).
   The fitted coefficients and the model's untrimmed error and first two decisions are printed too.

### resonance (rows resonance, resonance_mismatch, model_agreement)

A command bench, in four steps:

1. Coefficients from charge-transfer transients of the transistor core at this corner and sample:
   loop-open rings at trim code 0 and at each bit alone (the ring decks, above; meas/coef.py).
2. The model's search on them (model/leyra_model.py), started from the reset's residue read at the
   rings' kick clocks (averaged; residue_x1_fs, residue_x2_fs), gives the trim code and the model's
   resonance at that code. The model's resonance at code 16 before trim is printed as
   model_untrimmed_error_khz: a figure of the model, not of the transistors.
3. One transistor ring at the model's code: x1 read once a clock over 140 clocks after the kick,
   the frequency fitted (meas/resfit.py). No figure if the ring is dead (below 0.05 FS at its last
   sample).
4. error_khz = |f0 (transistors) - 10 MHz|; agreement_khz = |f0 (model) - f0 (transistors)|.

### settle1 and settle2 (rows settling_int1, settling_int2)

- settle1: integrator 1 with integrator 2 as its phase-1 load and the ffsum cell as the summer's load
  on x1, x2 and the clock nets; clocks from the clkgen cell, the strobe and v from the comp cell,
  the DAC plates from the dac cell (LEYRA design review, D3). Clocks 0 to 10 idle (the output common
  mode settles from the operating point), the dac in cal (plates at vcm); clock 11: v = +1,
  x1 = -a 0.5 V = -0.2 V; clock 12: int2 takes x2 = -0.2 V in phase 1 while Cs1 samples
  u = +0.25 V, then v = -1 reaches the plates when rdy rises (R12). Step a (u - v) - g x2 =
  0.4 (0.25 + 0.5) + 2 (0.2) = 0.70 V differential (R14); clock 12's phase 2 is held 41 ns. t_ns:
  from p2's rise (50 %) in clock 12 to the last time x1 is outside +-0.1 % of the step about its
  final value. No figure unless the step is 0.6 to 0.8 V and the OTAs draw current.
- settle2: integrators 1 and 2 as in the loop, the ffsum cell as the summer's load, int1's Cg branch
  (code 16) sampling x2 in phase 1; clocks, strobe, v and plates as in settle1. Clocks 0 to 10 idle,
  the dac in cal; clock 11: v = +1, x1 = -0.2 V; clock 12: int2 takes x2 = -0.2 V in phase 1, then
  v = -1 (plates driven when rdy rises, R12) and -g x2 give x1 = -0.2 + 0.2 + 0.4 = +0.4 V; clock 13
  (phase 1 held 41 ns): int2 steps by c x1 = 0.4 V differential, from -0.2 V to +0.2 V (R14). The dac
  is back in cal after clock 12. t_ns: from p1's rise (50 %) in clock 13 to the last time x2 is
  outside +-0.1 % of the step about its final value. No figure unless the step is 0.3 to 0.5 V and
  the OTAs draw current.
- Both: vcm and vcmi from 1 kohm and 20 pF stand-ins for the bias cell's dividers; int1 converting
  at code 16 (cal 0, rst 0, bandpass). The comparator input is 1 mV, the slowest decision (+ at
  clock 11's strobe, - at clock 12's, changed while the comparator resets), through 1 kohm with
  0.45 pF a side, the summer's output as the comparator bench takes it. phi1 is high from the start,
  so that the comparator sits in reset at the operating point (evaluating, it left the operating
  point without a solution at ss_cold); the SR latch starts at v = 0. The summing nodes and the
  CMFB control nodes float in DC (caps only): a 1 Tohm shunt on every node makes the operating
  point solvable, and the summing nodes start at vcmi, vctl mid-range.

### stab (rows stability_int1, stability_int2, cmfb_stability_int1, cmfb_stability_int2)

Integrators 1 and 2 as in the loop (int2 loads int1 in phase 1, int1's Cg loads int2, 0.1 pF /
0.2 pF cap_cmim stand-ins for the summer), every switch held in the state of phase 1, then of phase
2, by static gate levels (ph = 1 holds phase 1, ph = 0 phase 2, set in the control section). Each
OTA's loop is broken at its output pins (Tian's method: a series voltage probe and a shunt current
probe, two AC runs; differential and common-mode injections; a = the OTA side, x = the network
side). The break sits between the OTA and all that it drives, the CMFB sense inputs included, so the
common-mode run measures the switched-capacitor CMFB loop.

- benches/stab.py (a command bench on int1 and ota2) writes int1_open and int2_open at each run,
  with the OTA's outputs brought out to the probe pins (ap an) and all else in place.
  - int2_open is cells/int2.sp with OTA 2's output line rewritten; its CMFB sense inputs stay on
    the integrator's outputs.
  - int1_open is the extracted int1, broken at OTA 1's output devices: every finger of the stage-2
    NMOS and PMOS, the Miller caps and the output reset switch moves from x1p/x1n to ap/an. The
    integrating caps, the CMFB sense caps and connect switches and all of the wiring capacitance
    of x1p and x1n stay on the network side. Each output device is found by its model, terminals
    and length, and its fingers must add up to the schematic's width or area within 2 %, or the
    bench fails.
  - It breaks Magic's netlist with a device a finger (build/extracted/int1.spice), not the merged
    one that the other benches simulate, and first checks that the one merges into the other (a
    stale build fails). The reason: merged, a PSP device of ng fingers shows less drain
    capacitance than its fingers apart (OTA 1's folding sinks at fa, ff_hot: 54.1 against
    64.7 fF), and OTA 1's margin read 1.3 deg high (LEYRA design notes, Layout 12).
  - Under `--schematic` it rewrites int1's OTA line as for int2.
- DC operating point: the summing nodes and the CMFB control node float in DC (in the converter the
  switched caps restore them every clock, like about 25 kohm). Each summing node has 1 Mohm to vcmi
  and 1 Gohm from its output, so each OTA has a DC differential loop gain of about 2 (the operating
  point is then well posed); each CMFB control node has 1 Mohm to the switched-capacitor CMFB's own
  DC law, vctl = vref + (output CM - vcm), a bench-side helper. Both are negligible above a few MHz
  (the crossovers are 20 to 600 MHz). The outer plates that phase 2 shorts in pairs float too
  (10 Mohm to vcm each), and so does Cx's far plate in phase 2 (10 Mohm to vcmi). A starting guess
  near the working point: the high-gain loops have a second, railed solution.
- Figures: pm_int1_deg, pm_int2_deg (differential), pm_cm1_deg, pm_cm2_deg (common mode), each the
  worse of the two phases, and the crossover frequencies. No figure unless both OTAs draw over
  1 mA, both output CMs sit within 0.15 V of 0.6 V, and every loop has a gain over 10 dB at 1 MHz
  and a crossover.

### comp (design check of comp, dac and ffsum)

Cells clkgen, comp, dac, ffsum (all schematic). Clock: phi1/phi2 40 MHz, gap 0.5 ns, 100 ps edges
through 50 ohm (phi1 high 0.45 to 12.35 ns of each 25 ns clock at 50 %, phi2 12.95 to 24.95 ns);
clkgen's eight phase nets carry 150 fF each (the integrators' switch gates, estimated), clkc the
comparators plus 20 fF of wire. References and vcm as the bias cell gives them (10 ohm + 10 pF;
3.5 kohm + 6 pF).

- Section A (comparator xca, dac xda): yp/yn from sources through 1 kohm with 0.45 pF a side (the
  summer's output); clocks 0 to 7 put +1, -1, +1, -100, +100, -100, +100, -1 mV at the strobe.
  Clocks 5 and 6 run with cal = 1, clock 6 also with kick = 1 (cal and kick change 1 ns into phi1,
  100 ps edges, through 50 ohm). Prints the decision time (clkc 50 % rise to v 50 %) and rdy time at
  1 mV and 100 mV (the worse of the two signs), rdy's fall after clkc's fall, the DAC's
  differential level at the end of phi2 for v = 1, v = 0, cal and kick, and the DAC timing at 1 mV
  (clock 1: v = 0, dacp goes to vrefn; clock 2: v = 1, dacp goes to vrefp): from the bench's phi2
  rise to dacp at half its step (start) and to dacp within 0.1 % of the 0.5 V differential step
  (0.5 mV) of its end-of-phase value (settle), and the largest differential move (dacp - dacn) the
  wrong way before the plates take their references (R12; about 0): clock 1 ends at -0.5 V, so any
  dacp - dacn above 0 is wrong, and clock 2 ends at +0.5 V, so any value below 0 is. DAC load:
  0.2 pF cap_cmim a side to a 0.35 V virtual-ground stand-in (50 ohm) plus 20 fF. Alive: the
  comparator toggled every clock and rdy rose each time.
- Section C (ffsum xfs, comparator xcc): x1, x2, u from sources through 200 ohm (the integrators'
  outputs); y = v(yp) - v(yn) taken 0.2 ns before the strobe. Clocks: 0/1 cal, x1 = +-0.2 V (the
  kick); 2 bandpass x1 = 0.2 V; 3 bandpass x2 = 0.2 V; 4 bandpass u = 0.2 V; 5 lowpass x2 = 0.2 V;
  6 cal with u = x2 = 0.2 V (isolation); 7 bandpass x1 = x2 = 0.2 V (k1 + k2). Prints each weight
  (y / input), the kick at the comparator and 4 % of it (the offset budget).
- Section B (four comparators xo1 to xo4, their own 100 MHz clock through 50 ohm): a servo steps each
  comparator's differential input toward its threshold, by 1 mV a decision for 12 decisions (range
  +-12 mV), then by 0.2 mV; the mean input over the last 12 decisions is the input-referred offset.
  Each instance draws its own mismatch in a mismatch run (`signoff sim ... --samples N`); without
  mismatch the offsets read about 0. signoff runs every sample at once: --samples 10 starts ten
  ngspice processes. Alive: every servo dithers over the last 12 decisions (its input spans 0.1 to
  2 mV); a stuck comparator would ramp its input by 2.4 mV over that window.
- The run starts from initial conditions without an operating point (uic): the summer's summing
  nodes and signal plates have no DC path while phi1 and phi2 are both low (all its switches open),
  and with seven latches the operating point failed at ss_cold. Every other node settles within the
  first clock (clock 0 is a warm-up: section A takes no figure from it). SR latches start at v = 0,
  servo integrators at 0 V, references and vcm at their values.

### clk (design check of clkgen)

Bench phases at 40 MHz, gap 0.5 ns, 100 ps edges through 50 ohm: phi1 high 0.45 to 12.35 ns (50 %)
of each 25 ns clock, phi2 12.95 to 24.95 ns. Loads (estimates, see the clkgen cell): 150 fF on each
of the eight phase nets, 40 fF on clkc. en falls at 110 ns (inside phi2 of clock 4). Figures (clock
2, 50 to 75 ns, and clock 3 for the return edges):

| figure | what |
|---|---|
| nonoverlap_ns | least time from a delayed phase's switches being off (p1d below 10 % of vdd, p1db above 90 %) to the other phase's switches starting to turn on (p2 above 10 %, p2b below 90 %), over both phase orders |
| d_p1_on_ns, d_p1_off_ns, d_p2_on_ns, d_p2_off_ns | bench phase edge (50 %) to p1/p2 (50 %); clock 2's phi1 rises at 50.45 ns and falls at 62.45 ns, phi2 62.95 and 74.95 ns |
| delay_p1d_ns, delay_p2d_ns | p1 fall to p1d fall, p2 fall to p2d fall (50 %): the bottom-plate delay |
| skew_b_ns | largest \|pk - not pkb\| at the falling edge of pk, over p1, p2, p1d, p2d (50 %) |
| strobe_after_p1_ns | p1 fall (50 %) to clkc rise (50 %) |
| edge_rise_ps, edge_fall_ps | slowest 10-90 % rising and falling edge over the eight phase nets |
| clkgen_uw | clkgen supply power over clocks 1 to 3, loads included |
| gated_ok | 1 when, 5 ns after en falls, every phase is low, every complement high, clkc low |

Alive: both phases and the strobe switched in clock 2.

### biasck (design check of bias)

The bias cell sits on its own supply source (vddb) so that its own current is measured; the two OTA
stand-ins (a diode-connected 4 x 0.5 um PMOS, as the OTAs' bias input, VSG about 0.6 V at 20 uA,
plus 0.3 pF of gate and wire) are fed from vdd; 1 pF of switches and wiring on each of vcm and vcmi.
References through 10 ohm (LEYRA architecture, Pins); 10 uA into the pin with 1 Mohm and 100 fF
across the source; en through 50 ohm with a 100 ps edge, rising at 200 ns from power-down. Prints:
i_ota1_ua, i_ota2_ua (sunk at the end), v_ota1 (the pin voltage the stand-in sets), vcm_v, vcmi_v,
startup_ns (en's rise to the last time a current leaves 1 % or vcm/vcmi leave 2 mV of their final
values), pd_ua (the bias cell's vdd current, en low, over 100 to 190 ns), pd_vref_ua (vrefp
current, en low), i_vrefp_ua (vrefp current converting), v_ibias_pd_mv (the ibias pin in
power-down). Final values are the means over 1.10 to 1.20 us. Alive: both sinks carry more than
10 uA and vcm sits between 0.5 and 0.7 V.

### ron, headroom, branch, gain, leak2 (checks/checks.toml)

- ron: each switch (or transmission gate) as instantiated in its cell, with the same W, L, fingers
  and junction areas, bodies on the rails, gates fully on (NMOS gate at vdd, PMOS gate at 0). Both
  channel ends ride on one swept node sw (0.2 to 0.9 V) with 1 mV between them; ron = 1 mV /
  current. The worst ron over the node's range is taken, and tau = ron x the capacitance the switch
  settles (the cell's cap, its bottom-plate estimate and wire load, below, scaled by the corner's
  cap_cmim area factor, read back through vcsc: 1.1 at wcs). A switch to a fixed level (vcm, a
  reference) is taken at that level: its node settles there. Ranges: summing and inner nodes
  vcmi +- 50 mV (0.25 to 0.35 V); signal nodes (input, x1, x2 and the plates that track them) 0.35
  to 0.85 V (0 dBFS and the integrators' swing); the OTA's CMFB nodes nb and vctl 0.38 to 0.48 V.
  Prints ron_NAME_ohm, tau_NAME_ns and ratio_NAME = tau / 12.5 ns (the half-clock) for each entry,
  then the largest as ratio_worst (7 tau, 0.1 % settling, in the half-clock is a ratio of 0.143); no
  ratio_worst if a switch conducts nothing. Meant for ss_cold. The trim bit 0 switch stands for the
  others, whose W scales with their units; switches of the same size share an entry (int1's XJA and
  XJB; int2's XJA and its mode switch XM; ffsum's park TGs with the tracking TGs, as ff_u_vcm and
  ff_x_vcm). Settled capacitances:

  | entry | range (V) | C | made of |
  |---|---|---|---|
  | i1_j | 0.25 to 0.35 | 1.570 pF | inner node: Cs1 0.2 + Cdac 0.2 + Cg0 1.071 + trim units in at code 16 0.077 + CL 0.008 + wire 0.013 (the largest, phase 1 to vcmi) |
  | i1_mode | 0.25 to 0.35 | 1.153 pF | Cg0 + trim units in + 5 fF wire |
  | i1_cx | 0.25 to 0.35 | 0.275 pF | Cx 0.25 + its bottom plate 0.025 |
  | i1_in | 0.35 to 0.85 | 0.223 pF | Cs1 0.2 + 0.02 bottom plate + 3 fF wire (the bench's 1 kohm comes on top) |
  | i1_in_vcm | 0.60 | 0.223 pF | the same plate |
  | i1_gs | 0.35 to 0.85 | 1.355 pF | ogp: Cg0 1.071 + 0.107 + CL 0.009 + 31 trim top plates 0.160 + 8 fF wire |
  | i1_gh | 0.35 to 0.85 | 0.678 pF | differential settling of ogp - ogn through the short: half of 1.355 |
  | i1_trim | 0.25 to 0.35 | 5.67 fF | one unit 5.15 + 0.52 fF |
  | cmfb_vcm | 0.60 | 110 fF | reference cap 100 + 10 fF |
  | cmfb_nb | 0.38 to 0.48 | 202 fF | two reference caps + 2 fF wire |
  | cmfb_ctl | 0.38 to 0.48 | 202 fF | the same node |
  | cmfb_sense | 0.35 to 0.85 | 110 fF | |
  | i2_cs | 0.35 to 0.85 | 1.108 pF | Cc 2 x 0.5 + 0.1 + 8 fF wire (bandpass, both halves) |
  | i2_ja, i2_jb | 0.25 to 0.35 | 1.005 pF | Cc + 5 fF wire |
  | i2_cr | 0.60 | 1.108 pF | |
  | ff_u | 0.35 to 0.85 | 44 fF | Cu 40 + 4 fF (ff_u_vcm at vcm) |
  | ff_x | 0.35 to 0.85 | 110 fF | C1 (or C2A, C2B) 100 + 10 fF (ff_x_vcm at vcm) |
  | ff_y | 0.60 | 0.46 pF | the summer's summing node a side |
  | dac_p, dac_n, dac_vcm | 0.85, 0.35, 0.60 | 0.22 pF | Cdac 0.2 + 20 fF |

- headroom: integrators 1 and 2 in their loop connection (int2 as int1's phase-1 load, 0.1 pF /
  0.2 pF cap_cmim stand-ins for the summer's x1 / x2 caps, bandpass, trim code 16), clocks as the
  clock generator's outputs (pulse sources through 50 ohm, 100 ps edges: p1 0.11 to 12.0 ns, p2 12.6
  to 24.5 ns of each 25 ns clock, delayed copies 0.3 ns later), as in the settle1 bench of that
  time. Ten idle clocks (bias and CMFB start-up), then two kicks of +0.25 V into x1, in clocks 11 and
  15 (u = +0.125 V differential sampled in phase 1, then the v = -1 DAC level, dacp = 0.35,
  dacn = 0.85, from 1.0 ns into phase 2 until 0.3 ns after it ends: a (u + 0.5) = 0.25), four clocks
  apart so that they add in the resonator's ring (c = 1, g = 2, period four clocks). The ideal ring
  at the end of phase 2 of clocks 15, 16, 17, 18: x1 +0.5, -0.5, -0.5, +0.5; x2 0, +0.5, 0, -0.5, so
  both OTAs pass through +-0.5 V of differential output. States, read at the end of phase 2
  (24.4 ns into the clock, every OTA settled): start-up c2, c6; idle c10; ring c15 to c18. In each
  state, from the devices' own operating values (PSP vds and vdss by device probe): the tail XPT's
  VSD and its margin VSD - |VDSAT|; the input pair's VSD - |VDSAT| (XP1a, XP1b: the worse); the
  output stage's worst margin (source loads XP3a/b, drivers XN2a/b) as a check of the swing; x1, x2
  and their common modes. Prints each state's figures as FIGURE_STATE_v (the state's name carries
  the unit), then for ota1 and ota2 the least over idle and the ring (c10 to c18): OTA_tail_vsd_v,
  OTA_tail_margin_v, OTA_pair_margin_v, OTA_out_margin_v. No such figure if the ring did not reach
  0.4 V in x1 and x2, or the OTAs draw no current. Sources: vcm 0.6 V and vcmi 0.3 V through 1 kohm
  with 20 pF (the bias cell's dividers stand-in), bias currents 20 uA sunk from each OTA, DAC plates
  from vrefp/vrefn levels through 250 ohm (the dac cell's switch), input through 1 kohm a side.
  Meant for ss_cold.
- branch: integrator 1 alone (bandpass, trim code 16) with x2p = x2n and dacp = dacn held at vcm, so
  that it adds a u[n] to x1 each clock (the difference of successive x1 samples is the sampled
  input). The clock generator makes its eight clocks from ideal-edge phi1 / phi2 through 50 ohm (as
  the bench pins give them). The input is a -6 dBFS tone, 0.125 V a side in antiphase around 0.6 V
  through 1 kohm a side, at bin 17 of 64 clocks (10.625 MHz); over a period its sum is zero, so x1
  stays within a few hundred mV (printed). Two runs of one netlist: cal = 0 (normal), then cal = 1
  (the input series switches open, Cs1's outer plates on vcm; LEYRA design review, R13). It writes
  normal.txt and cal.txt (time, x1 differential); the post script (meas/branch.py) takes clocks 24
  to 88 and prints branch_a (the branch's gain, about 0.4), hd3_dbc and isolation_db (the normal
  tone over the tone that leaks in cal). The deck prints x1_peak_normal_v and x1_peak_cal_v; no
  figure and no cal record if the OTA draws no current. Sources: vdd for integrator 1, vddc for the
  clock generator; vcm and vcmi through 1 kohm with 20 pF, 20 uA sunk from the OTA; x2 from a 0.6 V
  source through 100 ohm (integrator 2's output stand-in); DAC plates from a 0.6 V source through
  1 kohm (the dac cell's vcm switch); 0.1 pF cap_cmim stand-ins for the summer's x1 caps. Clocks 0
  to 88, clock 88's x1 read at 2211.55 ns. The first clocks carry the start-up from the operating
  point (x1 steps of 13, 5.6, 6.4, 4.5 mV and on, decaying to a steady 0.12 mV a clock by clock 20
  at tt): in a 64-clock record they would spread over every bin, so the record starts at clock 24.
  Meant for tt and any corner.
- gain and leak2: as in their sections above.

### logic (row logic_bench)

benches/logic.py checks the calibration logic (rtl/leyra_cal.sv) against the model, clock by clock.
It builds rtl/tb_leyra_cal.sv with the RTL in Icarus, writes each case's vectors from the model
(model/logic_vectors.py, cases in tests/cases/logic_cases.json) under build/logic/, runs the bench
once a case, and judges the RTL's trace: equal to the model's logic at every line (no unknown bit),
and holding the case's own expectations. It prints one line per case, "case NAME: pass" or
"case NAME: miss: reasons" (a case that fails stays in as a listed miss), then failures = N, the
cases that missed. It exits non-zero when the bench cannot run: a missing tool or file, a build
error, a crash, a time-out or an unreadable trace. --strict also exits 1 when a case missed
(`make logic`).

- A case gives pin events, the comparator that answers the logic (the model's loop at an untrimmed
  error, a stuck or alternating comparator, or scripted windows) and hand-written expectations,
  which come from the architecture's timing rules, not from the model.
- model/logic_vectors.py runs the model's logic (CalLogic, the register mirror of rtl/leyra_cal.sv)
  against that comparator one line at a time; a line is one clock edge, or a moment with the clock
  stopped. A -6 dBFS tone at 10.02 MHz is on the input throughout (shorted in cal). It writes the
  pins, the v driven and every output the model expects, one line each (ck rst_n en mode
  trim_preset v, then trim cal_done cal rst kick mode_bp win_end win_ok v_seen); tb_leyra_cal drives
  the RTL from them and writes what the RTL gave, one line per vector line (its index and the nine
  outputs, x for an unknown bit; LEYRA blocks, Calibration logic). A missing, short or garbled trace
  is an error.
- A scripted window: k (the step, which sets W); changes, a sign-change count (+1 first, then the
  ideal + - - + pattern, its tail held or alternated to give exactly that many changes between
  consecutive samples); flip, sample indices inverted from the ideal pattern; first, -1 to invert
  sample 0. After the kick in force in clock m, the strobe in phi1 of m+1 is sample 0; kicks beyond
  the list, and samples beyond a window, ring ideally.
- `python3 model/logic_vectors.py [CASES]` prints the model's windows for every case and any
  expectation the model itself misses.

### logic_reset (row logic_reset)

benches/logic_reset.py builds rtl/tb_leyra_reset.sv with rtl/leyra_cal.sv in Icarus (the logic
bench's build) and runs it with en, mode and trim_preset in each of their eight states, every input
driven from power-up and rst_n low for the first three clocks. Every output bit is read once a clock
from the first clock edge on, for 80 clocks. It prints one line a case with the output bits that
were ever unknown, then unknown_outputs = N, the output bits (of 13) unknown at some clock in some
case. A missing tool or file, a build error, a crash, a time-out, a missing or garbled output line
(the lines must run 0 to 79 in order and end in "done") is an error (exit 2), never a count.

### flow (rows flow_setup_slack, flow_hold_slack, flow_violations)

The logic through the kit's stock ORFS ihp-sg13g2 platform (flow/config.mk: corners slow and fast,
0.1 ns setup and hold slack margins). Constraints: phi1 at 40 MHz (25 ns) with 0.25 ns of
uncertainty; every pin 5 ns from phi1, as the core drives and reads them (LEYRA datasheet, Pins);
0.2 ns input transitions, 20 fF output loads; a 5 % derate (0.95 early, 1.05 late). flow/sta.tcl
reads the routed design with one corner's Liberty alone loaded and the extracted parasitics, and
prints the worst setup and hold slack at that corner.

benches/flow.py, a command bench without corners (the flow times its own slow and fast corners),
runs the flow on rtl/leyra_cal.sv from synthesis to the final GDS (the flow's own LVS is not run),
then flow/sta.tcl in OpenROAD once a corner, and reads the detailed router's last violation count.
It prints each corner's setup and hold slack, then setup_slack_ns and hold_slack_ns, the worst over
both corners, and route_violations, the detailed routing violations left. A missing tool or file
(FLOW_HOME must hold OpenROAD-flow-scripts), a failed flow step, a time-out or a missing report
line is an error (exit 2).

### Sizing sweeps (char/)

`make char` (char/char.py [OUTDIR]) runs both sweeps at tt, ss_cold and ss_hot (typical, headroom,
speed), three ngspice runs side by side in build/char, and writes the generated tables
char/tables/*.md (they say so): for sg13_lv_nmos and sg13_lv_pmos at W = 10 um and |VDS| = 0.6 V,
over L, the current density, gm/gds, fT, VDSAT and VGS at fixed gm/ID; the unit inverter's FO4
delay and the switches' on-resistance over the signal range.

- mos_sweep: one sg13_lv_nmos and one sg13_lv_pmos for each channel length, W = 10 um, |VDS| = 0.6 V,
  VGS swept 0 to vdd (the PMOS gate at vdd - vgn, so that one sweep serves both); junction areas as
  for ng = 1 (0.34 um diffusion). char/char.py fills in the corner's model lines, temperature and
  supply, and reads the wrdata output.
- dig_sweep: the unit inverter's FO4 delay (Wn 0.5 um, Wp 1.0 um, L 0.13 um; the stage under test
  drives four unit inverters) and the on-resistance of switches (NMOS 1 um, PMOS 2 um, and both as a
  transmission gate) over the signal range, 10 mV across each, the gates at the rails.

### Measurement scripts (meas/)

Each script exits non-zero and prints no figure on a missing, short or garbled record; the rules
below are what else refuses a figure.

- sndr.py: SNDR = 10 log10(P_signal / P_noise+distortion), both taken in the band fc +- bw/2 of a
  Hann-windowed record. The signal is the largest bin in the band and its main lobe (the bin and
  three on each side: Hann's leakage beyond is below -40 dBc off a bin); every other bin in the band
  is noise and distortion. That largest bin must be the applied tone (--tone, within one bin, since
  a tone between two bins peaks in one of them), or no figure is printed: a spur or an idle tone
  larger than the tone is not a signal. Bins at DC are never in a band about fc > 0. The input holds
  one sample a line (+1/-1, 1/0 or any number; the last field of a line is taken). With
  --clock-phase T0 it is instead a waveform (wrdata: a header line, then time and value), read at
  T0 + n / fs from n = --skip on and compared with --threshold, or half of --vdd (1 above, 0 below);
  a read point within 10 % of the swing from the threshold is refused (a bit not decided), and the
  read points before --skip (the start-up, where the latch may sit at its initial level) are not
  read. With --min-peak the waveform must also hold columns x1 and x2 (the integrators' differential
  outputs) and each must reach that peak over the clocks read: a loop with its integrators dead can
  still toggle the comparator through the summer's direct input path. Prints "NAME = value".
- spectrum.py: the main curve of the README and the datasheet. It reads the latch waveform that the
  whole_typ bench writes once a clock, as sndr.py does, and plots the Hann-windowed spectrum in dBFS
  (a full-scale sine reads 0 dBFS) with the 1 MHz band about 10 MHz marked and the SNDR in the title.
- follow.py: does a lowpass bitstream follow its input with the right sign, and how far do the
  integrators swing? The record (wrdata: a header line, then rows) holds the time and the columns
  bs (the comparator's latch, 0 / vdd), cal_done (0 / vdd), u (the differential input, V), x1 and x2
  (V). Clock n's phi1 rises at 0.55 ns + n 25 ns. From the first clock with cal_done high (read
  20 ns after the edge) plus a settling margin to the end of the record: b[n] = +1 / -1, the latch
  read 0.3 ns before edge n+1 (the decision of clock n); u[n] = the input at the end of phi1 of
  clock n (11.5 ns after edge n), where the summer samples it; follow = corr(moving_average_8(b), u)
  (Pearson, over the same clocks; the 8-clock average is centred on i + 3.5). It prints follow (1
  for a faithful bitstream, -1 for one of the wrong sign, near 0 for none) and the peak |x1|, |x2|
  and their larger. No figure for a circuit that never raised cal_done, a bitstream that does not
  toggle, or an integrator whose peak stays below --min-peak (the summer's direct input path makes a
  bitstream that follows the input with both integrators dead).
- mode_change.py: reads cal_done 20 ns after each phi1 edge and prints the clocks from the mode
  change to its drop and to its re-rise, and the peaks of x1 and x2 from the re-rise plus a margin
  to the end of the record; no figure if cal_done never rose before the change, did not drop or rise
  again after it, the bitstream does not toggle after it, or an integrator's peak stays below
  --min-peak.
- settle.py: start-up time of the core from the startup bench's record: t_settle = the last time a
  quantity lies outside its band about its final value, minus t_start. Quantities (columns of the
  record, the first column the time): the vdd current averaged over each clock period (bias and OTA
  currents together), band +-1 % of its final value (the mean of the last --final clocks); each
  further column (the OTA output common modes) averaged over each clock, band +-10 mV of its final
  value. The figure is the worst (latest) of them. No figure for a record too short to hold the final
  clocks, a quantity that never settles (still outside its band in the final clocks), or a dead
  circuit: a final current below --min-current in magnitude, or a further column whose final value
  lies farther than --level-tol from --level (an OTA that is off leaves its output common mode
  settled, but far from its working point).
- resfit.py: resonance frequency of a ringing resonator from its sampled output. The loop-open LDI
  resonator rings as a damped sinusoid, one sample a clock: x[n] = A r^n cos(theta n + phi) + d,
  f0 = theta fs / (2 pi). A two-pole linear prediction, x[n] = p1 x[n-1] + p2 x[n-2] + q (least
  squares), gives the first guess (r^2 = -p2, cos theta = p1 / (2 r)); a linear fit at that r and
  theta gives the amplitude and phase; a nonlinear least-squares fit of the five parameters refines
  them. The fit is refused when the record is short (under 128 samples), garbled or dead: a ring
  whose last amplitude is below --min-amp, or a fit that leaves more than 5 % residual. The input
  holds one sample a line (the last field of a line is taken).
- coef.py: loop coefficients from the charge transfers of a kicked, loop-open resonator. After a
  reset and one kick (the v = -1 DAC level into int1), the integrators are read once a clock at the
  end of phi1, 11 ns after its rise (phi1 ends about 11.9 ns after it rises; int1 holds, int2 has
  integrated). In full-scale units (x / 0.5 V):

      X2[j]   = alpha X2[j-1] + c X1[j] + o2            int2: alpha = 1 - e2, its leak; c = Cc / Ci2
      X1[j+1] = beta X1[j]   - g X2[j] + o1             int1: beta = 1 - e1; g = Cg / Ci1
      X1[0]   = beta X1[-1]  - g X2[-1] + a_dac + o1    the kick (X1[-1], X2[-1]: the reset's residue)

  o1 and o2 are the steps that each OTA's input offset adds every clock (offset times the caps that
  swap between vcmi and the summing node, over the integrating cap): zero on the nominal netlist,
  several mV of full scale a clock with mismatch. Each integrator's three unknowns are solved by
  least squares over the first samples of the ring, which swing through zero alternately (X2 near 0
  where X1 is large), so g, the leaks and the offsets separate well. A ring is refused with fewer
  than six samples, a kick below 0.05 of full scale (dead), or samples that leave more than 1 % of
  the swing as residual (not the two-integrator equations).
- whole_check.py: reads a whole-circuit run: the logic's windows and decisions, its sampling of the
  comparator, and the integrators' swing once the circuit converts. The record (wrdata, the first
  column the time) holds x1 and x2 (differential, V), the comparator's bs, and the logic's outputs
  through their bridges (0 / vdd): v_seen, win_end, win_ok, cal_done, kick, t4 to t0. Clock n's phi1
  rises at 0.55 ns + n 25 ns; the logic's outputs change just after that edge, so they are read
  20 ns later, and the latch's bs is read 0.3 ns before the edge (the value that the logic samples
  there); a digital read between the rails is refused. A step's decision is that of its last window
  (a retried step's second); a hold counts as matching the model's only where the transistors'
  window was valid (the ringing was seen).
- branch.py: the input branch of integrator 1, from the branch check's two x1 records. With the DAC
  plates and x2 held at their common mode, integrator 1 adds a u[n] to x1 each clock, so the
  difference of successive samples is the sampled input: d[n] = x1[n+1] - x1[n] = a u[n]. For a
  coherent tone (bin k of N clocks) the DFT of d gives a = |D(k)| / (N/2) / u_amp,
  hd3_dbc = 20 log10 |D(3k, aliased)| / |D(k)| and iso_db = 20 log10 |D_normal(k)| / |D_cal(k)|
  (the same tone with the input shorted, cal = 1). Records: wrdata files with a header line, the
  time, then x1 (V); clock n's phi1 rises at 0.55 ns + n 25 ns and x1 is read 11 ns later (int1
  holds in phi1). No figure for a dead branch (a below 0.05).
