.subckt leyra_core inp inn vrefp vrefn ibias phi1 phi2 en cal rst kick mode_bp t4 t3 t2 t1 t0 bs vdd vss
xbias ibias en vrefp vrefn vcm vcmi ib1 ib2 vdd vss bias
xclk phi1 phi2 en p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd vss clkgen
xint1 inp inn x1p x1n x2p x2n dacp dacn vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db cal rst mode_bp
+ t4 t3 t2 t1 t0 vdd vss int1
xint2 x1p x1n x2p x2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db rst mode_bp vdd vss int2
xsum inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal mode_bp vdd vss ffsum
xcmp yp yn clkc bs vb rdy vdd vss comp
xdac bs vb rdy kick cal vrefp vrefn vcm dacp dacn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss dac
* WIRE LOADS BETWEEN BLOCKS
xw_x1p x1p vss cparasitic c=20f
xw_x1n x1n vss cparasitic c=20f
xw_x2p x2p vss cparasitic c=20f
xw_x2n x2n vss cparasitic c=20f
xw_yp yp vss cparasitic c=5f
xw_yn yn vss cparasitic c=5f
xw_dacp dacp vss cparasitic c=10f
xw_dacn dacn vss cparasitic c=10f
xw_bs bs vss cparasitic c=10f
xw_vb vb vss cparasitic c=5f
xw_rdy rdy vss cparasitic c=5f
xw_inp inp vss cparasitic c=10f
xw_inn inn vss cparasitic c=10f
xw_p1 p1 vss cparasitic c=30f
xw_p1b p1b vss cparasitic c=30f
xw_p1d p1d vss cparasitic c=30f
xw_p1db p1db vss cparasitic c=30f
xw_p2 p2 vss cparasitic c=30f
xw_p2b p2b vss cparasitic c=30f
xw_p2d p2d vss cparasitic c=30f
xw_p2db p2db vss cparasitic c=30f
xw_clkc clkc vss cparasitic c=10f
xw_vcm vcm vss cparasitic c=20f
xw_vcmi vcmi vss cparasitic c=20f
xw_ib1 ib1 vss cparasitic c=20f
xw_ib2 ib2 vss cparasitic c=20f
xw_cal cal vss cparasitic c=10f
xw_rst rst vss cparasitic c=10f
xw_kick kick vss cparasitic c=10f
xw_mode mode_bp vss cparasitic c=10f
xw_t4 t4 vss cparasitic c=10f
xw_t3 t3 vss cparasitic c=10f
xw_t2 t2 vss cparasitic c=10f
xw_t1 t1 vss cparasitic c=10f
xw_t0 t0 vss cparasitic c=10f
.ends leyra_core
