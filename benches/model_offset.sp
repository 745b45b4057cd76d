* LEYRA model bench: comparator offset, one servo a comparator
vdd vdd 0 {vdd}
* CLOCK, 100 MHZ
vck cks 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
* SERVOS AND COMPARATORS
* Each servo steps its input 1 mV a decision for 12 decisions, then 0.2 mV; 1 kohm and 450 fF a side.
{{INSTANCES}}
* SETTINGS
.ic {{IC}}
* Offsets within 0.08 mV of reltol 1e-4 with a 0.5 ns step (eight draws, tt).
.option method=gear reltol=1e-3
.tran 0.1n 300n 0 1n uic
.control
save {{SAVE}}
run
* mean input over the last 12 decisions
{{MEAS}}
.endc
