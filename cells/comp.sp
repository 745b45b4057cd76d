* LEYRA comp: StrongARM comparator, SR latch, ready flag and output drivers.
*
* clk = clkc from clkgen: low = reset (phi1), high = evaluate (from the end of phi1 to the start of
* the next phi1). v = 1 when yp > yn at the strobe; v and vb are held by the SR latch until the next
* decision. rdy = 1 once the StrongARM's two outputs differ and the latch shows the new decision
* (rdy = sp.v + sn.vb), 0 during reset; the DAC switches on rdy (LEYRA design review, R12).
* No static current (reset: tail off; evaluate: one output at vdd, the other at 0, no DC path).
* No bias input: the architecture's ib_comp output of bias is not needed by this comparator.
*
* Input pair NMOS at the input common mode vcm = 0.6 V: at ss_cold (1.14 V, -20 C) an NMOS of
* L = 0.5 um has VTH 0.33 V (LEYRA MOS table ss_cold), so the pair has about 0.27 V of overdrive
* with the tail at ground: an NMOS pair works; no PMOS-input variant is needed.
*
* Offset (tt), from the kit's mismatch (3.9 mV um NMOS, 2.2 mV um PMOS for VTH; 2 nm of L each) and
* each device's sensitivity, measured by shifting one gate (5 mV) or one length (2 nm) in a servo
* bench: input pair 60 x 0.5 um (30 um^2): VTH 3.9 x sqrt(2) / sqrt(30) = 1.0 mV, L 0.44 mV;
* latch NMOS 16 x 0.5 um: 1.95 mV x 0.32 = 0.62 mV; latch PMOS 16 x 0.2 um: 1.74 mV x 0.18 =
* 0.30 mV. Estimate 1.3 mV sigma; benches/comp.sp measures it over mismatch draws.
* Speed at 1 mV (benches/comp.sp): rdy 1.2 to 1.4 ns after the strobe at ss_cold and ss_hot.
* Input capacitance: about 0.15 pF a side (pair Cgs), which the summer's attenuation includes.

.subckt comp yp yn clk v vb rdy vdd vss

* ---- StrongARM core
xm0 tail clk vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ tail switch: wide and short, pulls the pair's sources near 0 V within about 0.2 ns
xm1 dp yp tail vss sg13_lv_nmos w=60u l=0.5u as=20.4p ad=20.4p ps=120.68u pd=120.68u  $ input pair: L 0.5 for low VTH at 0.6 V CM; 30 um^2 for matching (1.0 mV)
xm2 dn yn tail vss sg13_lv_nmos w=60u l=0.5u as=20.4p ad=20.4p ps=120.68u pd=120.68u
xm3 on op dp vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u      $ latch NMOS: 8 um^2 (1.95 mV pair), referred x 0.32: 0.62 mV
xm4 op on dn vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm5 on op vdd vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u      $ latch PMOS: strong, so the outputs split high (winner >= 0.50 V); 3.2 um^2, x 0.18: 0.30 mV
xm6 op on vdd vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset switches: a whole phi1 (12 ns) to precharge
xr2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr4 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- decision detectors: low-threshold inverters. At a small input both StrongARM outputs fall
* together before they split; at 1 mV the one that wins stays above 0.50 V (ss_cold, ss_hot; the
* lowest of the corners). The detectors switch at 0.42 to 0.44 V (NMOS L 0.3: low VTH; weak PMOS),
* so only the loser trips its detector and sp, sn never rise together for inputs of 1 mV or more.
* (Below that the winner can dip further; both may then rise for a moment with the latch's old v,
* and the DAC moves toward the old level briefly before rdy's term for it drops; design notes.)
* sp = 1: on low, positive decision.
xdpn sp on vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ threshold 0.44 V (tt, ss_cold, ff_hot), 0.42 V (ss_hot)
xdpp sp on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ weak pull-up: keeps the threshold low
xdnn sn op vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnp sn op vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- NOR SR latch: vi = nor(sn, vbi), vbi = nor(sp, vi); holds through reset (sp = sn = 0)
xl1a vi sn x1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u         $ series PMOS 3 um: pull-up matches the 1.5 um NMOS
xl1b x1 vbi vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl1c vi sn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xl1d vi vbi vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xl2a vbi sp x2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl2b x2 vi vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl2c vbi sp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xl2d vbi vi vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- output drivers (dac gates, the logic's bridge, about 50 fF of wire): v = not vbi, vb = not vi.
* The output that rises does so two gates after sp/sn, the one that falls three gates after.
xv1n v vbi vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 4x unit: 50 fF in about 60 ps at tt
xv1p v vbi vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xv2n vb vi vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv2p vb vi vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- rdy = (sp and v) or (sn and vb): AOI22 and a driver. Taken from the driven v/vb, so rdy
* rises only after v shows the new decision (four gates after sp/sn, one after the falling output).
xa1 rdyb sp y1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ AOI22: 2-stack NMOS 1 um, PMOS 2 um
xa2 y1 v vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 rdyb sn y2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4 y2 vb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa5 y3 sp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa6 y3 v vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa7 rdyb sn y3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa8 rdyb vb y3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr5n rdy rdyb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ driver as v
xr5p rdy rdyb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends comp
