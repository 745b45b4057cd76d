LEYRA design review: cases from a second reading of the plan
==============================================================

Two cases found by reading the plan and the specification (no simulation went into finding them),
checked here against the design as built. Each names where it is tested and what came out. The
first review's findings (R1 to R14) are in the LEYRA review table.

S1. A dead lowpass mode could ship
-----------------------------------

*Case.* Lowpass changes the circuit: g nearly off, part of Cc off, and the sign and size of k2
switched in the summer. Both whole-circuit benches of the plan convert in bandpass, and the
lowpass figure comes from the model alone. A summer that left k2 crossed in lowpass (g = 0,
a k1 = 1, a k2 c = -1) gives the characteristic polynomial (z-1)^2 + (z-1) - z = z (z-2): a pole at
z = 2 that drives the integrators to the rails, while every locked row still passes.

*Held for the plan:* yes.

*Built:* a gating whole-circuit lowpass run on transistors at every corner (bench whole_lp): cold
start in lowpass, a -6 dBFS tone at 500 kHz, 200 clocks. Two rows of the project's own
configuration hold it: lowpass_follow (the bitstream, averaged over 8 clocks, correlates with the
input with the right sign, at least 0.5) and lowpass_swing (peak |x1| or |x2| between 0.1 and
0.6 V). Results: see the LEYRA review table, row S1.

S2. A change to lowpass during a search restarted a search that cannot succeed
-------------------------------------------------------------------------------

*Case.* A search runs only in bandpass, so a mode change during one is a change to lowpass. The
plan said such a change "restarts" the search. Logic built to that clause kicks the resonator with
g near 0: x1 changes sign at most about once in 22 clocks where about 11 changes are needed, both
windows are invalid, and the search stops with cal_done low; lowpass reception never starts.

*Held for the plan:* yes.

*Built:* the calibration logic ends the search on a change to lowpass, keeps the completed code,
resets the integrators for 2 clocks and converts in lowpass with cal_done high; a later change back
to bandpass with trim_preset low searches again. The logic bench holds the logic to the model on
this, in the cases mode_to_lowpass_during_search and lowpass_to_bandpass_searches (both pass).
