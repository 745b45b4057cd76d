* SUPPLY, REFERENCES, BIAS
vdd vdd 0 {vdd}
vrp vrps 0 0.85
rrp vrps vrefp 10
vrn vrns 0 0.35
rrn vrns vrefn 10
vbb vbb 0 {vdd}
iib vbb ibias 10u
rib vbb ibias 1meg
cib vbb ibias 100f
* INPUT
vip ips 0 sin(0.6 {tone_amp} {tone_hz} 0 0 0)
rip ips inp 1k
vin ins 0 sin(0.6 {tone_amp} {tone_hz} 0 0 180)
rin ins inn 1k
* CLOCK
vp1 p1s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.8n 25n)
rp1 p1s phi1 50
vp2 p2s 0 pulse(0 {vdd} 13.05n 0.1n 0.1n 11.8n 25n)
rp2 p2s phi2 50
* CORE
xcore inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd 0 leyra_core
.include $ROOT/benches/opstart.inc
