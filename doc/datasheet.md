# LEYRA datasheet

Second-order switched-capacitor delta-sigma modulator for the low-IF receiver of a duty-cycled
radio microcontroller. IHP SG13G2, 1.2 V (1.14 to 1.26 V), -20 to 85 C. Bandpass at fs/4: a
10 MHz IF at a 40 MHz clock, with a start-up calibration of the resonator's notch; lowpass mode at
the same clock. Output: a 1-bit bitstream, cal_done and the 5-bit trim code in force.

Status: third cut. Integrator 1 (OTA 1 with its CMFB, every switch, its capacitors and both trim
arrays) is drawn by layout/int1.py, DRC clean and LVS matched in the kit's decks, and every bench
simulates its extracted netlist (C only); the other blocks are hand-written schematics with
estimated wire loads. The loop model (LEYRA loop model) takes its parameters from
block simulations at each corner and gives the bandpass and lowpass SNDR and the calibration time.
Figures name the run that made them and their source: extracted (int1 extracted, the rest
schematic), schematic, or model.

## Topology

A cascade of resonators with feedforward, as in "A Reconfigurable Sigma-Delta Modulator Architecture
for Mobile Communications" (section III, the proposed architecture: resonators of lossless discrete
integrators whose coefficient g sets the zeros, bandpass and lowpass from one structure), here of
second order: one resonator of two lossless discrete
integrators, int1 delaying and int2 non-delaying, with the resonator coefficient g from a 5-bit
cap_cmim trim array (g 1.84 to 2.16 about 2, ±8%). g = 2 puts the noise transfer function's zeros
at fs/4 (1 + z^-2); lowpass sets g near 0 ((1 - z^-1)^2 with a small optimising g). A passive
capacitive summer feeds u, x1 and x2 forward to a StrongARM comparator with an SR latch; a
reference-switch DAC feeds v back into int1 once the comparator is ready.

    x1[n+1] = x1[n] + a (u[n] - v[n]) - g x2[n]      a = 0.4
    x2[n]   = x2[n-1] + c x1[n]                      c = 1 (bandpass), about 0.5 (lowpass)
    y[n]    = ku u[n] + k1 x1[n] + k2 x2[n]           bandpass 1 : 2.5 : -2.5, lowpass 1 : 2.5 : +5

## Pins

| pin | dir | meaning |
|---|---|---|
| inp, inn | in | IF input, common mode 0.6 V, 0 dBFS = 0.5 V differential peak; sampled on 0.2 pF a side (Cs1), through series switches that open in calibration |
| vrefp, vrefn | in | 0.85 V / 0.35 V; 10 pF on chip each; a DAC plate takes about 50 fC a clock |
| ibias | in | 10 uA into the pin; the pin sits at about 0.6 V. Turn the source off while en is low: in power-down the pin is shunted to vss and sinks all that the source gives |
| phi1, phi2 | in | 40 MHz two-phase non-overlapping clock, gap >= 0.5 ns |
| en | in | 1 converts; 0 powers down at once (the clock may be stopped; the completed code is kept) |
| mode | in | 0 bandpass, 1 lowpass |
| trim_preset | in | 1: no search, the completed code is used |
| rst_n | in | asynchronous logic reset, active low: completed code 16 |
| bs | out | bitstream, 1 = positive feedback level; read it just before phi1 rises |
| cal_done | out | 1 while converting |
| trim[4:0] | out | the code in force (the trial code while searching) |
| vdd, vss | supply | 1.14 to 1.26 V |

## Timing of the digital pins

The logic runs on the rising edge of phi1. Times are from that edge (phi1 at 50 %), clock 25 ns.

| pin | timing |
|---|---|
| en | a level through a two-flop synchroniser: acts at the second phi1 edge after it rises (the start-up wait of 32 clocks then starts); low clears the logic's search state at once, asynchronously, and powers the analog down (the clock may stop) |
| mode, trim_preset | levels through two-flop synchronisers: act at the second phi1 edge after they change; hold each for at least two clocks |
| rst_n | asynchronous clear, active low (completed code 16); release it with en low or at least one clock before en rises |
| bs | the comparator's SR latch: decided within 1.23 ns of the strobe at the end of phi1 with 1 mV at its input (slowest crossed corner, comparator check, schematic, 2026-12-20), held until the next strobe; read it just before phi1 rises, as the logic does |
| cal_done, trim[4:0] | registered on the phi1 edge: change just after it and hold for the clock; cal_done is high while converting |

The logic's flow closes at 40 MHz with 14.23 ns of setup slack (slow) and 0.096 ns of hold slack
(fast), 5 % derate (flow bench, last CI run).

## Operation

After en rises the logic waits 32 clocks (bias and common-mode start-up), then in bandpass with
trim_preset low runs the search: five steps from code 16, each a 2-clock reset, a kick of the
v = -1 DAC level into int1 with the loop open and the input switches open, and a window of
W_k = 20 * 2^k + 2 clocks of the comparator (T = 2), moving the code by 8, 4, 2, 1, 1 toward fs/4 or
holding. A window is valid only if the ring is seen (first sample of the kicked sign, W/2 ± W/8 sign
changes); an invalid window is retried once, then the search stops with cal_done low. cal_done
rises 17.175 us after en (687 clocks: the synchroniser, the 32-clock wait, five windows with their
resets and kicks, the 2-clock reset before converting; model bench at every corner, no window
retried). A change to lowpass during a search ends it and
converts in lowpass with the completed code; a change back to bandpass with trim_preset low
searches again.

## Results

From the CI run on 6877c9e of 2026-12-24 (`.ci/run` on a clean clone: `signoff run` on signoff/int1.toml and
signoff/leyra.toml), int1 extracted (Magic's netlist with fingers merged; stab Magic's netlist as
written, a device a finger), at tt / ss_cold / ss_hot / ff_hot.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | bench, source |
|---|---|---|---|---|---|---|
| SNDR, whole circuit, 1024 clocks, -6 dBFS at 10.27 MHz, 1 MHz band | 37.80 dB (code 16) | | | | >= 26 dB (tt) | whole_typ, extracted + logic |
| trim decisions equal to the model's (top two) | 2 | 2 | 2 | 2 | 2 | whole, extracted + logic |
| peak integrator swing converting -6 dBFS, x1 / x2 | 0.398 / 0.219 V | 0.378 / 0.212 V | 0.373 / 0.210 V | 0.391 / 0.221 V | 0.1 to 0.6 V | whole |
| clocks where the logic read a stale v (R1) | 0 | 0 | 0 | 0 | 0 | whole |
| CPU seconds of one whole-circuit clock (every core busy) | 1.48 | 1.54 | 1.44 | 1.64 | | whole |
| untrimmed resonance error (model on measured coefficients) | -119.6 kHz | -109.4 kHz | -119.2 kHz | -144.7 kHz | | resonance, model |
| trim code found (model's search) | 19 | 19 | 19 | 20 | | resonance, model |
| calibrated resonance error | 1.74 kHz | 5.64 kHz | 2.71 kHz | 3.83 kHz | <= 30 kHz | resonance, extracted |
| the same, 10 mismatch seeds (codes 19 and 20) | 0.77 to 9.59 kHz | | | | <= 30 kHz | resonance, extracted |
| model against transistors, resonance | 0.49 kHz | 4.68 kHz | 1.20 kHz | 0.24 kHz | <= 10 kHz | resonance |
| reset residue at the kick (largest of x1, x2) | 0.0035 FS | 0.0072 FS (gear) | 0.0046 FS | 0.0049 FS | <= 0.016 FS (own row) | reset, extracted |
| the same, 10 mismatch seeds | 0.0061 to 0.0229 FS (4 over, pending) | | | | <= 0.016 FS | reset, extracted |
| settling to 0.1 %, int1, 0.67 V step | | 9.19 ns | 10.75 ns | | <= 11 ns (ss) | settle1, extracted |
| settling to 0.1 %, int2 | | 8.85 ns | 9.22 ns | | <= 11 ns (ss) | settle2, extracted |
| phase margin int1 / int2, worse phase | 67.7 / 95.2 | 77.8 / 77.3 | 73.2 / 99.1 | 63.3 / 92.1 deg | >= 60 deg | stab, extracted |
| CMFB phase margin int1 / int2 | 48.9 / 76.9 | 48.1 / 83.0 | 52.7 / 80.6 | 50.1 / 73.8 deg | >= 45 deg | stab, extracted |
| start-up, en to currents and common modes settled | 225.5 ns | 325.5 ns | 275.5 ns | 200.5 ns | <= 500 ns | startup, extracted |
| supply current enabled (start-up bench, clock running, cal) | 4.57 mA | 4.15 mA | 4.27 mA | 4.94 mA | | startup |
| supply power converting | 5.51 mW | | | | <= 6.5 mW (tt) | power, extracted |
| power-down current from vdd, clock stopped (the bias source and the vrefp and vrefn pins not counted) | | | | 2.05 uA | <= 3 uA (ff_hot) | pd, extracted |
| lowpass: bitstream follows a -6 dBFS 500 kHz tone (correlation) | 0.948 | 0.950 | 0.955 | 0.958 | >= 0.5 (own row) | whole_lp, extracted |
| lowpass: peak x1 / x2 | 0.346 / 0.175 V | 0.330 / 0.193 V | 0.362 / 0.204 V | 0.333 / 0.188 V | 0.1 to 0.6 V (own row) | whole_lp |
| mode change while enabled: peak after it, clocks to cal_done | 0.424 V, 4 | | | | own rows | mode_change, extracted |
| calibration logic against the model | 0 failures of 44 cases | | | | 0 | logic bench (Icarus) |
| logic outputs unknown after power-up and reset (8 cases: en, mode, trim_preset) | 0 of 13 bits | | | | 0 | logic_reset (Icarus) |
| logic at 40 MHz through the stock ORFS flow: worst setup / hold slack, routing violations | 14.23 ns (slow) / 0.096 ns (fast) / 0 | | | | >= 0 / >= 0 / 0 | flow (OpenROAD) |
| int1 layout | DRC 0, LVS match (189 devices), 129,248 um^2, 2912 fF of wiring | | | | | int1 configuration |
| bandpass SNDR, 100 kHz about 10 MHz, -6 dBFS, lowest of 3 tones and 3 mismatch seeds | 56.80 dB | 55.84 dB | 56.66 dB | 56.29 dB | >= 55 dB | model, block parameters at each corner |
| lowpass SNDR, 1 MHz, -6 dBFS, lowest of 3 tones and 3 seeds (stretch) | 47.11 dB | 47.22 dB | 47.30 dB | 47.16 dB | >= 50 dB (stretch, missed) | model |
| enable to cal_done | 17.175 us | 17.175 us | 17.175 us | 17.175 us | <= 40 us | model |
| trim code found (model, 3 mismatch seeds) | 19 | 19 | 19 | 20 | | model |
| in-band thermal noise, input-referred (estimate from .noise) | 1.38e-8 V^2 | 1.03e-8 V^2 | 1.45e-8 V^2 | 1.85e-8 V^2 | | model bench, schematic + extracted |
| input branch HD3 at -6 dBFS, 10.67 MHz | -72.7 dBc | -59.1 dBc | -65.2 dBc | -85.1 dBc | | model bench, extracted |
| comparator offset, 3 sigma over 16 draws, two samples | 3.73 / 6.02 mV | | | | <= 5.1 mV (own row, pending) | comp_offset, schematic |

Trim array as drawn (extracted, tt; resonance bench's rings): bits 0 to 4 weigh 1.27, 2.23, 4.14,
7.96 and 16 sixteenths of the MSB; every code step raises g. The model takes these weights.

The stability bench breaks OTA 1's loop at its output devices in int1's extracted netlist, as
Magic writes it with a device a finger; the other benches take the same netlist with each device's
fingers merged, which reads OTA 1's margin about 1.3 deg high (LEYRA design notes, Layout 12). At
the crossed corner x_ff_cold_hv (ff, 1.26 V, -20 C), outside the locked corners, OTA 1's CMFB
margin is 44.96 deg against the row's 45 (stab, extracted, by hand; listed).

Design checks (not locked; LEYRA design checks): worst switch time constant 6.5 % of the
half-clock at ss_cold; OTA tail margins 0.11 / 0.12 V at ss_cold; input-short isolation 127 dB at
ss_cold (103 to 110 dB at tt and ff_hot with the first-cut input gate); input branch HD3 -59.0 dBc at ss_cold (design target -65 dBc, missed, listed).

Open (listed in the pending list of the sign-off configuration): the comparator's offset over its
budget in one of two mismatch samples, the reset residue over mismatch (4 of 10 samples), the input
branch's HD3 and the OTAs' DC gain against their design targets, OTA 1's CMFB margin at one crossed
corner, and the CI time. The lowpass SNDR
is a stretch row: 47.1 to 47.3 dB against 50 dB; the NTF poles set through k1 and k2 reach 48.6 dB
in the model (LEYRA loop model, Lowpass).

## Curves

Made by `make plots` from the run folders of the CI run on 6877c9e (the benches' own outputs).

![Bandpass spectrum on transistors (whole_typ, tt, int1 extracted)](img/whole_typ_spectrum.png)

![Bandpass spectrum of the model, tt, the lowest of its nine runs (model bench)](img/model_bp_spectrum.png)

![Lowpass spectrum on transistors (whole_lp, tt, 155 converting clocks)](img/whole_lp_spectrum.png)

![Lowpass spectrum of the model, tt (model bench)](img/model_lp_spectrum.png)

![Bandpass SNDR against input level, model, tt (model bench)](img/model_sndr_level.png)

![Calibrated resonance error over the 10 mismatch seeds, tt (resonance bench, int1 extracted)](img/resonance_mismatch.png)

![Integrator 1 settling at ss_hot, 0.67 V step (settle1, int1 extracted)](img/settle1_ss_hot.png)

![Integrator 1 as drawn (layout/int1.py)](img/int1_layout.png)

## Integration notes

- Drive the clock with both phases low at least 0.5 ns apart; bs is valid from about 1.5 ns after
  phi1 falls until phi1 rises again.
- The IF source's 1 kohm a side is part of the input network the design was simulated with.
- vcm (0.6 V) and vcmi (0.30 V) are made inside from vrefp; they follow vrefp, not vdd.
- In power-down the OTAs' PMOS bias nodes are pulled to vdd; nothing floats.
