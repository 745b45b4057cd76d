# LEYRA loop model

The model (model/leyra_model.py) is the loop's difference equations, clock by clock, with the
calibration logic's register-transfer mirror. The `model` bench (benches/loop_model.py) feeds it the
block parameters that it simulates at its corner, and prints the rows sndr_bandpass, sndr_lowpass and
cal_time.

## Equations

Signals are in full-scale units (1 FS = vrefp - vrefn = 0.5 V differential). Signs follow the LEYRA
blocks page (Signs); phases follow the LEYRA architecture (Loop, Phases).

    x2[n]   = (1 - e2) x2[n-1] + c x1[n] + n_x2[n]                       int2, phase 1 (non-delaying)
    v[n]    = sign(su u[n] + x1[n] + s2 x2[n] + vos_conv)                 summer, strobed at the end of phase 1
    x1[n+1] = (1 - e1) x1[n] + a u'[n] - a_dac v[n] - g x2[n] + n_x1[n]   int1, phase 2 (delaying)
    |x1|, |x2| <= vdd / 0.5 V                                              the rails
    u'[n]   = u[n] + h3 u[n]^3 + n_in[n]                                   input branch as sampled
    g       = g_c0 + the weights of the code's set bits (each measured)

- Each transfer's step d leaves an error err(d) at the end of its phase: slewing at SR until within
  SR tau of the final value, then exponential with tau, for an effective time t. The transfer then
  moves d - err(d).
- The summer's weights su = Cu / C1 and s2 = C2 / C1 are fixed by its caps (bandpass -1, lowpass +2
  as drawn); they do not follow the coded g. With a = a_dac = 0.4, c = 1, g = 2 the NTF is 1 + z^-2:
  zeros at +-j.
- The NTF: D(z) / (D(z) + N(z)), D(z) = det(zI - A) of the loop-open resonator (its poles are the NTF
  zeros), N(z) = (1 + s2 c)(z - (1 - e2)) + s2 c (1 - e2).
- Notch: cos(2 pi f0 / fs) = 1 - g c / (2 (1 - e)) leak-free with equal leaks; exactly, the pole angle
  of the loop-open resonator with both leaks.
- Calibration (cal = 1): input off, loop open, comparator on x1 alone (v = sign(x1 + vos_cal)).
  After a 2-clock reset the kick puts the v = -1 DAC level into int1 once (x1 = +a_dac); a reset clock
  leaves a fraction r of each state (r^2 after the search's two clocks) plus what a mismatched die
  leaves. With g c = 2 the comparator reads + - - + (slots 0 to 3); a resonance above fs/4 flips
  slots 0 and 2 first, below fs/4 slots 1 and 3. Step k observes W_k = 20 2^k + 2 (T - 1) samples and
  moves the trial code by 8, 4, 2, 1, 1 when the slot pairs' mismatch counts differ by T or more.
- Code 16, the search's start, is g = 2.0048 with the nominal g_c0 1.84 and LSB 0.0103 (+15 kHz).

## What the model bench simulates at its corner

| part | bench deck | model parameter |
|---|---|---|
| coefficients and leaks | loop-open rings of the core at codes 0, 1, 2, 4, 8, 16 (the resonance bench's ring deck) | a_dac, c, g_c0, each trim bit's weight, e1, e2 |
| settling | the settle1 and settle2 decks with a 100 ps maximum step (their own 10 ps caps every step), waveform written | SR, tau and t of int1's phase-2 and int2's phase-1 transfer |
| summer | ffsum into the comparator | su, s2 in each mode, the cal weight on x1 |
| comparator offset | one comparator, no mismatch (a corner run draws none) | its systematic offset, to which the bench adds the 3 sigma of the comp_offset bench's mismatch run |
| noise (estimate) | .noise with the integrators held in one phase | n_in, n_x1, n_x2 |
| input branch | int1 alone with a -6 dBFS tone | h3 |

Capacitor mismatch is drawn in the model, not simulated: each group's error per side is normal with
sigma 1 % / sqrt(area in um^2) (the kit's figure for cap_cmim) on the areas drawn in the cells, the
differential ratio takes the mean of its two sides. a is a_dac times Cs1 / Cdac as drawn; c_lp is c
times the half of Cc left in lowpass; g_lp is CL / Ci1 as drawn.

The bench then runs, for each of three mismatch seeds: the search (cal_time: enable to cal_done,
the edges of the two-flop synchroniser, the 32-clock start-up wait and the five windows, plus the
clock in which en rises), and 65,536-clock conversions at -6 dBFS at 9.975, 10.010 and 10.038 MHz
(the second within 15 kHz of 10 MHz, where the input branch's third harmonic folds into the band)
and in lowpass at 99.5, 249.6 and 330.2 kHz. SNDR: Hann window, the tone's bin and three each side
against every other bin of the band (100 kHz about 10 MHz; lowpass from bin 2 to 1 MHz). It prints
the lowest SNDR of each mode over seeds and tones, the longest cal_time, and writes the worst runs'
bitstreams and an SNDR-against-level sweep for the datasheet's plots.

## Noise (an estimate)

ngspice has no periodic noise analysis, so the noise is an estimate from .noise. Both integrators
are held in one phase by static clocks and the output noise is integrated from 10 kHz to 100 GHz;
what that phase leaves behind is taken as its per-clock sample:

- n_in: Cs1 and Cdac's charge in phase 1, referred to u;
- n_x1: Ci1's voltage in phase 2 and the g branch's phase-1 charge beyond int2's state;
- n_x2: Ci2's voltage in phase 1 and Cc's charge at its phase-2 reset.

Half of n_in's kT/C (phase 2's switch noise) is counted in n_x1. At tt the in-band, input-referred
split is n_in 0.31, n_x1 9.03, n_x2 4.42 (1e-9 V^2), 1.4e-8 V^2 in all: 1.7 times the
architecture's 8e-9 budget (thermal SNR about 63.5 dB at -6 dBFS). n_x1 is half Ci1's phase-2 noise
and half the g branch. Halving or doubling the DC helpers of the held phases moved the figures by at
most 3 %.

## Comparator offset

A corner run draws no mismatch: the sign-off tool writes the kit's mismatch sections only for a
row's samples. So the model bench measures one comparator's systematic offset at its corner and
adds a random part from the comp_offset bench: 16 comparators in one deck, each its own draw, in a
2-sample mismatch run at tt (row comparator_offset). Its 3 sigma was 3.73 mV in sample 1 and
6.02 mV in sample 2 (`signoff sim signoff/leyra.toml comp_offset --corner tt --samples 2`, schematic
comparator); the model takes 6.0 mV, with sign +, -, + in its three mismatch seeds. That is over the
architecture's 5.1 mV (4 % of the kick at the comparator), so the row is pending; referred to x1 in
cal it is 4.6 % of the kick. Three attempts at a smaller offset are in the LEYRA design notes
(Periphery); none was taken.

## Input branch

int1 alone with a -6 dBFS tone at 10.67 MHz; hd3_dbc from the branch measure, and h3 = -4
10^(hd3/20) / A^2 (compressive). The harmonic's phase is about +81 degrees from a memoryless cubic's
at tt and ss_cold, so its sign is not measured and the model's cubic gives its size only.

## Results (model with each corner's block parameters)

The model bench in the CI run on 6877c9e (2026-12-24; `signoff run signoff/leyra.toml`, clean clone), int1
extracted, the rest schematic; three mismatch seeds, three tones each. Noise figures are estimates
from .noise.

| corner | sndr_bp_db (lowest) | sndr_lp_db (stretch) | cal_time_us | code | leak1 / leak2 | HD3 (branch) | in-band noise (estimate) |
|---|---|---|---|---|---|---|---|
| tt | 56.80 | 47.11 | 17.175 | 19 | 0.00210 / 0.00042 | -72.7 dBc | 1.38e-8 V^2 |
| ss_cold | 55.84 | 47.22 | 17.175 | 19 | 0.00161 / -0.00055 | -59.1 dBc | 1.03e-8 V^2 |
| ss_hot | 56.66 | 47.30 | 17.175 | 19 | 0.00261 / -0.00031 | -65.2 dBc | 1.45e-8 V^2 |
| ff_hot | 56.29 | 47.16 | 17.175 | 20 | 0.00335 / 0.00088 | -85.1 dBc | 1.85e-8 V^2 |

- The lowest bandpass figure sits at 10.010 MHz, the tone within 15 kHz of 10 MHz, at tt, ss_cold
  and ss_hot, and at 9.975 MHz at ff_hot (56.29 dB; 56.65 dB at 10.010 MHz). At ss_cold the
  branch's HD3 (-59 dBc) folds into the band there; at ff_hot the larger leaks and noise take their
  share.
- cal_time is the same at every corner: no window was retried, and the wait, the windows and the
  resets are counted in clocks.
- The ideal loop gives 59.5 to 64.3 dB at these three tones (model, g = 2 exactly, no leak). The
  architecture's design target was 57 dB at every corner; all four fall 0.20 to 1.16 dB short of
  it, and the row's 55 dB holds with 0.84 dB to spare.
- Settling, from the settle decks' copies: the error left at the end of the phase for the deck's
  step is 3.2e-5 to 5.4e-4 FS (int1) and 2.1e-4 to 6.8e-4 FS (int2). The copies' own t_ns (100 ps
  maximum step) was 8.05 / 9.18 / 10.74 / 8.20 ns (int1) and 6.35 / 8.83 / 9.20 / 11.75 ns (int2)
  at tt / ss_cold / ss_hot / ff_hot; the settling rows hold the ss corners only, where the settle
  benches give 9.19 / 10.75 and 8.85 / 9.22 ns. int2's 11.75 ns at ff_hot is not a row's corner and
  has not been traced; the model takes its end error as it is.

## Lowpass: NTF poles through k1 and k2

The lowpass stretch row (50 dB in 1 MHz) is out of reach of this loop at -6 dBFS. With the drawn
summer (su 0.4, s2 +2) the model gives 46.8 to 47.3 dB at the corners. `make model` sweeps the
summer's weights: su (ku against k1, the quantiser's gain) 0.2 to 0.8 and s2 (k2 against k1, the NTF
poles) 1 to 3. The best pair, su 0.4 and s2 1.5, gives 48.6 dB at three tones with leaks from
70 dB gain (32768 clocks; 48.0 dB with the drawn pair in the same run). We keep the drawn summer:
the 0.6 dB is not worth a second x2 cap size, and the row is a stretch row.

## Planted fault

circuit_int2_ci_size (tests/faults): int2's integrating caps drawn 28.77 um wide for 25.77 um, so
c is about 0.9 and the resonator sits below the trim's reach. The model bench gives 41.07 / 42.04 /
41.45 / 39.48 dB at tt / ss_cold / ss_hot / ff_hot (a patched copy, by hand), and the sign-off
reruns it at every corner (row sndr_bandpass). A fault that swapped int2's Cc mode switches was
tried first and dropped: its ring deck stopped at ss_cold (LEYRA design notes, Calibration logic
and model 11).

## Tests

Known answers are typed in from the architecture's equations (LEYRA architecture, Loop; Calibration
and control), tight enough to catch a factor of 2 or a swapped sign. tests/test_model.py: the bandpass zeros land at +-j (NTF 1 + z^-2, denominator z^2); a flipped sign
of g turns the zeros real (no notch); a synthetic tone with input noise far above the shaped
quantisation noise gives the known 40.0 dB through the model's own path (modulate, then sndr_db); the
ideal loop at 10.010 MHz; a leak costs SNDR; the conversion loop equals Loop clock by clock without
impairments; the summer's x2 weight stays fixed whatever code; settling known answers (linear,
slewing, the two joined); the mismatch draw's sigma; a 2-clock reset leaves r^2. tests/test_transfer.py
holds the settling fit to known slew and tau; tests/test_loop_model.py the drawn areas and the deck
copies; tests/test_model_blocks.py the block fits.
