* LEYRA dac: reference switches of the 1-bit feedback DAC.
*
* dacp/dacn are the outer (bottom) plates of the two 0.2 pF DAC capacitors inside int1.
*   not driving (phi1, gaps, phi2 before rdy, cal without kick): dacp = dacn = vcm
*   driving = (p2 or p2d) and ((rdy and not cal) or kick):
*     v = 1 (and no kick): dacp = vrefp, dacn = vrefn           (+0.5 V differential, DAC level +1)
*     v = 0, or kick:      dacp = vrefn, dacn = vrefp           (DAC level -1; the kick's level)
* The plates stay at vcm until the comparator has decided (rdy; LEYRA design review, R12), and are
* held to the end of p2d, so int1's OTA-side switch (p2) opens first (bottom-plate sampling). The
* window opens on p2 (not p2d): at 1 mV the comparator's rdy, not the clock, then sets the start.
* (The DAC plates are the signal side of Cdac; int1's top-plate switch opened on p1 at the end of
* phi1, so the plate may leave vcm at any time in phi2.)
* In cal, kick = 1 drives the v = -1 level in that clock's phi2 whatever v and rdy are.
*
* Timing: rdy -> x (1 gate) -> drv (2) -> posb/negb, PMOS reference switch on (3) -> pos/neg,
* NMOS reference switch on (4). The vcm transmission gate opens on drv (PMOS half) and drvb (NMOS
* half), the same time as the reference switches close: an overlap of at most one gate, which
* moves a few fC between a reference and vcm (no effect on the plate charge, which int1 takes once
* the plate has settled).
* Measured (benches/comp.sp, 1 mV at the comparator, from the bench's phi2 rise): plate at half its
* step after 0.92 ns (ff_hot), 1.22 ns (tt), 1.78 ns (ss_cold), 1.90 ns (ss_hot); within 0.5 mV
* (0.1 % of the 0.5 V differential step) after 1.43, 1.93, 2.87, 2.97 ns. The switches' gate
* coupling moves dacp - dacn 14 to 19 mV the wrong way for about 0.1 ns at the start of the step.
* Clock inputs other than p2b and p2db are unused: the cell keeps the common clock bus of LEYRA
* blocks. Every control input (v, vb, rdy, kick, cal, p2b, p2db) meets a gate of this cell first.
*
* Switch sizes from LEYRA digital table, ss_cold (1.14 V, -20 C), with a 0.2 pF plate plus
* about 20 fF of bottom-plate and wire load:
*   PMOS to vrefp (0.85 V): 2473 ohm for 2 um  -> 8 um: 620 ohm, tau 0.14 ns
*   NMOS to vrefn (0.35 V): 3142 ohm for 1 um  -> 5 um: 630 ohm, tau 0.14 ns
*   vcm (0.6 V) transmission gate: an L = 0.13 NMOS is nearly off at 0.6 V at ss_cold (239 kohm um);
*   an L = 0.5 NMOS has 16 kohm um there (reverse short-channel effect: VTH 0.33 V), PMOS L = 0.13
*   62 kohm um: 8 um + 8 um -> 1.6 kohm, tau 0.35 ns; phi1 (about 11.5 ns) is 30 tau. (A DC sweep
*   at ss_cold gives 1.07 kohm at 0.6 V and at most 1.31 kohm over 0.35 .. 0.85 V.)

.subckt dac v vb rdy kick cal vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* ---- static controls
xi1n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ unit inverters: cal and kick are static during a phase
xi1p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n kickb kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p kickb kick vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- drive window w = p2 or p2d = nand(p2b, p2db)
xw1 w p2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ NAND2 drives two NAND inputs
xw2 w p2db vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw3 w p2b wa vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw4 wa p2db vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- x = nand3(w, rdy, calb): the fast path from rdy
xx1 x w vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ NAND3: 2 um stack, drives one NAND2 input
xx2 x rdy vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx3 x calb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xx4 x rdy xa vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ rdy on the top (output-side) transistor: the late input switches fastest
xx5 xa w xb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xx6 xb calb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- y = nand2(w, kick)
xy1 y w vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy2 y kick vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy3 y w ya vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xy4 ya kick vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- drv = nand2(x, y); drvb = not drv
xd1 drv x vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ drv drives two NAND2, drvb and two 8 um TG PMOS: about 40 fF
xd2 drv y vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd3 drv x da vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd4 da y vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd5n drvb drv vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ drives two 8 x 0.5 um TG NMOS gates (about 60 fF)
xd5p drvb drv vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- level select: ps = nor(vb, kick) = v and not kick; ns = nand(v, kickb) = not v or kick
xs1 ps vb sa vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ NOR2 (v/vb each meet one gate: equal loads)
xs2 sa kick vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 ps vb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 ps kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5 ns v vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ NAND2
xs6 ns kickb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7 ns v sb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs8 sb kickb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- switch gates: posb = nand(drv, ps), pos = not posb; negb = nand(drv, ns), neg = not negb
xp1 posb drv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ NAND2 drives an 8 um PMOS gate and an inverter (about 20 fF)
xp2 posb ps vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 posb drv pa vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp4 pa ps vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp5n pos posb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ drives a 5 um NMOS gate
xp5p pos posb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 negb drv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 negb ns vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 negb drv na vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn4 na ns vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn5n neg negb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5p neg negb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- reference switches (single type: PMOS to vrefp, NMOS to vrefn)
xwpp dacp posb vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 620 ohm at ss_cold
xwpn dacp neg vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u      $ 630 ohm at ss_cold
xwnp dacn negb vrefp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xwnn dacn pos vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- vcm transmission gates (on when not driving)
xcpn dacp drvb vcm vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ L 0.5: 2 kohm at 0.6 V, ss_cold
xcpp dacp drv vcm vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u      $ 7.8 kohm at 0.6 V, ss_cold
xcnn dacn drvb vcm vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcnp dacn drv vcm vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends dac
