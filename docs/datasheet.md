# LEYRA datasheet

Second-order switched-capacitor delta-sigma modulator for the low-IF receiver of a duty-cycled
radio microcontroller. IHP SG13G2, 1.2 V (1.14 to 1.26 V), -20 to 85 C. Bandpass at fs/4: a
10 MHz IF at a 40 MHz clock, with a start-up calibration of the resonator's notch; lowpass mode at
the same clock. Output: a 1-bit bitstream, cal_done and the 5-bit trim code in force.

Status: first transistor cut. Every block is a hand-written schematic with estimated wire loads;
nothing is drawn yet, so no figure below comes from an extracted layout. Figures name the run that
made them (a sign-off bench at one corner, `signoff sim signoff/leyra.toml BENCH --corner C`,
2026-12-20) and their source: schematic (ngspice, the kit's models at the corner) or model.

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
| ibias | in | 10 uA into the pin; the pin sits at about 0.6 V |
| phi1, phi2 | in | 40 MHz two-phase non-overlapping clock, gap >= 0.5 ns |
| en | in | 1 converts; 0 powers down at once (the clock may be stopped; the completed code is kept) |
| mode | in | 0 bandpass, 1 lowpass |
| trim_preset | in | 1: no search, the completed code is used |
| rst_n | in | asynchronous logic reset, active low: completed code 16 |
| bs | out | bitstream, 1 = positive feedback level; read it just before phi1 rises |
| cal_done | out | 1 while converting |
| trim[4:0] | out | the code in force (the trial code while searching) |
| vdd, vss | supply | 1.14 to 1.26 V |

## Operation

After en rises the logic waits 32 clocks (bias and common-mode start-up), then in bandpass with
trim_preset low runs the search: five steps from code 16, each a 2-clock reset, a kick of the
v = -1 DAC level into int1 with the loop open and the input switches open, and a window of
W_k = 20 * 2^k + 2 clocks of the comparator (T = 2), moving the code by 8, 4, 2, 1, 1 toward fs/4 or
holding. A window is valid only if the ring is seen (first sample of the kicked sign, W/2 ± W/8 sign
changes); an invalid window is retried once, then the search stops with cal_done low. cal_done
rises about 686 clocks (17.2 us, model) after en. A change to lowpass during a search ends it and
converts in lowpass with the completed code; a change back to bandpass with trim_preset low
searches again.

## Results (first transistor cut)

Schematic figures at tt / ss_cold / ss_hot / ff_hot, each from one sign-off bench at one corner
(`signoff sim signoff/leyra.toml BENCH --corner C`), runs of 2026-12-20 on the cells as committed
except where marked.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | bench, source |
|---|---|---|---|---|---|---|
| SNDR, whole circuit, 1024 clocks, -6 dBFS at 10.27 MHz, 1 MHz band | 36.47 dB (CI run of 2026-12-20) | | | | >= 26 dB (tt) | whole_typ, schematic + logic |
| trim decisions equal to the model's (top two) | 2 | 2 | 2 | 2 | 2 | whole, schematic + logic |
| windows valid (first two) | 2 | 2 | 2 | 2 | | whole |
| peak integrator swing converting -6 dBFS (x1) | 0.429 V | 0.401 V | 0.410 V | 0.422 V | 0.1 to 0.6 V | whole |
| clocks where the logic read a stale v (R1) | 0 | 0 | 0 | 0 | 0 | whole |
| untrimmed resonance error (model on measured coefficients) | -9.5 kHz | -7.1 kHz | -18.7 kHz | -28.1 kHz | | whole, model |
| trim code found (model's search) | 16 | 16 | 17 | 16 | | resonance, model |
| calibrated resonance error | 9.59 kHz | 7.22 kHz | 13.91 kHz | 4.50 kHz | <= 30 kHz | resonance, schematic |
| the same, 10 mismatch seeds (worst) | 3.79 to 14.62 kHz (worst seed 7) | | | | <= 30 kHz | resonance, schematic |
| model against transistors, resonance | 0.11 kHz | 0.15 kHz | 0.07 kHz | 0.28 kHz | <= 10 kHz | resonance |
| settling to 0.1 %, int1, 0.7 V step | 7.56 ns | 8.37 ns | 9.60 ns | 7.95 ns | <= 11 ns (ss) | settle1 |
| settling to 0.1 %, int2, 0.4 V step | 7.04 ns | 9.14 ns | 9.52 ns | 8.75 ns | <= 11 ns (ss) | settle2 |
| phase margin int1 / int2, worse phase | 66.2 / 95.7 | 74.3 / 75.4 | 70.9 / 99.8 | 63.2 / 93.0 deg | >= 60 deg | stab |
| CMFB phase margin int1 / int2 | 62.3 / 77.2 | 62.4 / 83.4 | 65.6 / 80.9 | 63.5 / 74.2 deg | >= 45 deg | stab |
| start-up, en to currents and common modes settled | 225.5 ns | 300.5 ns | 275.5 ns | 175.5 ns | <= 500 ns | startup |
| supply current enabled (start-up bench, clock running, cal) | 4.56 mA | 4.15 mA | 4.26 mA | 4.92 mA | | startup |
| supply power converting | 5.48 mW | | | | <= 6.5 mW (tt) | power |
| power-down current, clock stopped | | | | 2.05 uA | <= 3 uA (ff_hot) | pd |
| lowpass: bitstream follows a -6 dBFS 500 kHz tone (correlation) | 0.959 | 0.951 | 0.958 | 0.953 | >= 0.5 (own row) | whole_lp |
| lowpass: peak x1 / x2 | 0.333 / 0.167 V | 0.372 / 0.230 V | 0.359 / 0.213 V | 0.317 / 0.156 V | 0.1 to 0.6 V (own row) | whole_lp |
| calibration logic against the model | 0 failures of 44 cases | | | | 0 | logic bench (Icarus) |

Design checks (not locked; LEYRA design checks): worst switch time constant 6.5 % of the
half-clock at ss_cold; OTA tail margins 0.11 / 0.12 V at ss_cold; input-short isolation 127 dB at
ss_cold (103 to 110 dB at tt and ff_hot with the first-cut input gate); input branch HD3 -59.0 dBc at ss_cold (design target -65 dBc, missed, listed).

Not yet built (listed in the pending list of the sign-off configuration): the full model with
finite settling, mismatch, comparator offset and kT/C noise, so the bandpass and lowpass SNDR rows
and the enable-to-cal_done row from the model; the logic's reset test and its OpenROAD flow; the
layout of integrator 1 and its extraction; the planted faults.

## Integration notes

- Drive the clock with both phases low at least 0.5 ns apart; bs is valid from about 1.5 ns after
  phi1 falls until phi1 rises again.
- The IF source's 1 kohm a side is part of the input network the design was simulated with.
- vcm (0.6 V) and vcmi (0.30 V) are made inside from vrefp; they follow vrefp, not vdd.
- In power-down the OTAs' PMOS bias nodes are pulled to vdd; nothing floats.
