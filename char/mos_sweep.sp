* LEYRA sizing sweep: sg13_lv_nmos and sg13_lv_pmos at each channel length
CORNER_LINES
.temp TEMP
.param vdd=VDD
* SWEEP, |VDS| = 0.6 V
vgn gn 0 0
vdn dn 0 0.6
vsp sp 0 {vdd}
* DEVICES, W = 10 UM
xn013 dn gn 0 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn020 dn gn 0 0 sg13_lv_nmos w=10u l=0.20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn030 dn gn 0 0 sg13_lv_nmos w=10u l=0.30u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn050 dn gn 0 0 sg13_lv_nmos w=10u l=0.50u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn080 dn gn 0 0 sg13_lv_nmos w=10u l=0.80u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn120 dn gn 0 0 sg13_lv_nmos w=10u l=1.20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xn200 dn gn 0 0 sg13_lv_nmos w=10u l=2.00u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp013 dpx gpx sp sp sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp020 dpx gpx sp sp sg13_lv_pmos w=10u l=0.20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp030 dpx gpx sp sp sg13_lv_pmos w=10u l=0.30u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp050 dpx gpx sp sp sg13_lv_pmos w=10u l=0.50u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp080 dpx gpx sp sp sg13_lv_pmos w=10u l=0.80u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp120 dpx gpx sp sp sg13_lv_pmos w=10u l=1.20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp200 dpx gpx sp sp sg13_lv_pmos w=10u l=2.00u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS gate at vdd - vgn, so that one sweep serves both
egp gpx 0 vol='vdd - v(gn)'
edp dpx 0 vol='vdd - 0.6'
.dc vgn 0 VDD 0.01
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xn013.nsg13_lv_nmos[ids] @n.xn013.nsg13_lv_nmos[gm] @n.xn013.nsg13_lv_nmos[gds] @n.xn013.nsg13_lv_nmos[cgg] @n.xn013.nsg13_lv_nmos[cgsol] @n.xn013.nsg13_lv_nmos[cgdol] @n.xn013.nsg13_lv_nmos[vdss] @n.xn013.nsg13_lv_nmos[vth]
save @n.xn020.nsg13_lv_nmos[ids] @n.xn020.nsg13_lv_nmos[gm] @n.xn020.nsg13_lv_nmos[gds] @n.xn020.nsg13_lv_nmos[cgg] @n.xn020.nsg13_lv_nmos[cgsol] @n.xn020.nsg13_lv_nmos[cgdol] @n.xn020.nsg13_lv_nmos[vdss] @n.xn020.nsg13_lv_nmos[vth]
save @n.xn030.nsg13_lv_nmos[ids] @n.xn030.nsg13_lv_nmos[gm] @n.xn030.nsg13_lv_nmos[gds] @n.xn030.nsg13_lv_nmos[cgg] @n.xn030.nsg13_lv_nmos[cgsol] @n.xn030.nsg13_lv_nmos[cgdol] @n.xn030.nsg13_lv_nmos[vdss] @n.xn030.nsg13_lv_nmos[vth]
save @n.xn050.nsg13_lv_nmos[ids] @n.xn050.nsg13_lv_nmos[gm] @n.xn050.nsg13_lv_nmos[gds] @n.xn050.nsg13_lv_nmos[cgg] @n.xn050.nsg13_lv_nmos[cgsol] @n.xn050.nsg13_lv_nmos[cgdol] @n.xn050.nsg13_lv_nmos[vdss] @n.xn050.nsg13_lv_nmos[vth]
save @n.xn080.nsg13_lv_nmos[ids] @n.xn080.nsg13_lv_nmos[gm] @n.xn080.nsg13_lv_nmos[gds] @n.xn080.nsg13_lv_nmos[cgg] @n.xn080.nsg13_lv_nmos[cgsol] @n.xn080.nsg13_lv_nmos[cgdol] @n.xn080.nsg13_lv_nmos[vdss] @n.xn080.nsg13_lv_nmos[vth]
save @n.xn120.nsg13_lv_nmos[ids] @n.xn120.nsg13_lv_nmos[gm] @n.xn120.nsg13_lv_nmos[gds] @n.xn120.nsg13_lv_nmos[cgg] @n.xn120.nsg13_lv_nmos[cgsol] @n.xn120.nsg13_lv_nmos[cgdol] @n.xn120.nsg13_lv_nmos[vdss] @n.xn120.nsg13_lv_nmos[vth]
save @n.xn200.nsg13_lv_nmos[ids] @n.xn200.nsg13_lv_nmos[gm] @n.xn200.nsg13_lv_nmos[gds] @n.xn200.nsg13_lv_nmos[cgg] @n.xn200.nsg13_lv_nmos[cgsol] @n.xn200.nsg13_lv_nmos[cgdol] @n.xn200.nsg13_lv_nmos[vdss] @n.xn200.nsg13_lv_nmos[vth]
save @n.xp013.nsg13_lv_pmos[ids] @n.xp013.nsg13_lv_pmos[gm] @n.xp013.nsg13_lv_pmos[gds] @n.xp013.nsg13_lv_pmos[cgg] @n.xp013.nsg13_lv_pmos[cgsol] @n.xp013.nsg13_lv_pmos[cgdol] @n.xp013.nsg13_lv_pmos[vdss] @n.xp013.nsg13_lv_pmos[vth]
save @n.xp020.nsg13_lv_pmos[ids] @n.xp020.nsg13_lv_pmos[gm] @n.xp020.nsg13_lv_pmos[gds] @n.xp020.nsg13_lv_pmos[cgg] @n.xp020.nsg13_lv_pmos[cgsol] @n.xp020.nsg13_lv_pmos[cgdol] @n.xp020.nsg13_lv_pmos[vdss] @n.xp020.nsg13_lv_pmos[vth]
save @n.xp030.nsg13_lv_pmos[ids] @n.xp030.nsg13_lv_pmos[gm] @n.xp030.nsg13_lv_pmos[gds] @n.xp030.nsg13_lv_pmos[cgg] @n.xp030.nsg13_lv_pmos[cgsol] @n.xp030.nsg13_lv_pmos[cgdol] @n.xp030.nsg13_lv_pmos[vdss] @n.xp030.nsg13_lv_pmos[vth]
save @n.xp050.nsg13_lv_pmos[ids] @n.xp050.nsg13_lv_pmos[gm] @n.xp050.nsg13_lv_pmos[gds] @n.xp050.nsg13_lv_pmos[cgg] @n.xp050.nsg13_lv_pmos[cgsol] @n.xp050.nsg13_lv_pmos[cgdol] @n.xp050.nsg13_lv_pmos[vdss] @n.xp050.nsg13_lv_pmos[vth]
save @n.xp080.nsg13_lv_pmos[ids] @n.xp080.nsg13_lv_pmos[gm] @n.xp080.nsg13_lv_pmos[gds] @n.xp080.nsg13_lv_pmos[cgg] @n.xp080.nsg13_lv_pmos[cgsol] @n.xp080.nsg13_lv_pmos[cgdol] @n.xp080.nsg13_lv_pmos[vdss] @n.xp080.nsg13_lv_pmos[vth]
save @n.xp120.nsg13_lv_pmos[ids] @n.xp120.nsg13_lv_pmos[gm] @n.xp120.nsg13_lv_pmos[gds] @n.xp120.nsg13_lv_pmos[cgg] @n.xp120.nsg13_lv_pmos[cgsol] @n.xp120.nsg13_lv_pmos[cgdol] @n.xp120.nsg13_lv_pmos[vdss] @n.xp120.nsg13_lv_pmos[vth]
save @n.xp200.nsg13_lv_pmos[ids] @n.xp200.nsg13_lv_pmos[gm] @n.xp200.nsg13_lv_pmos[gds] @n.xp200.nsg13_lv_pmos[cgg] @n.xp200.nsg13_lv_pmos[cgsol] @n.xp200.nsg13_lv_pmos[cgdol] @n.xp200.nsg13_lv_pmos[vdss] @n.xp200.nsg13_lv_pmos[vth]
run
wrdata OUTFILE all
.endc
.end
