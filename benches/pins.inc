* LEYRA bench pins, shared by the whole-circuit and resonance benches (included text, no analysis).
* As the specification's bench gives them: IF input through 1 kohm a side (common mode 0.6 V,
* tone of tone_amp V a side in antiphase at tone_hz), references 0.85 / 0.35 V through 10 ohm,
* 10 uA bias from its own supply through 1 Mohm || 100 fF (so it is not counted in vdd's power),
* a 40 MHz two-phase clock with 100 ps edges through 50 ohm and about 0.6 ns non-overlap
* (phi1 rises at 0.55 ns + n * 25 ns at 50%). The deck sets .param tone_amp and tone_hz.
vdd vdd 0 {vdd}
vrp vrps 0 0.85
rrp vrps vrefp 10
vrn vrns 0 0.35
rrn vrns vrefn 10
vbb vbb 0 {vdd}
iib vbb ibias 10u
rib vbb ibias 1meg
cib vbb ibias 100f
vip ips 0 sin(0.6 {tone_amp} {tone_hz} 0 0 0)
rip ips inp 1k
vin ins 0 sin(0.6 {tone_amp} {tone_hz} 0 0 180)
rin ins inn 1k
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
xcore inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd 0 leyra_core
.include $ROOT/benches/opstart.inc
