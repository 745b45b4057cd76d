* BRIDGES IN
aadc [phi1 rst_n en mode trim_preset bs] [phi1_d rst_n_d en_d mode_d tp_d v_d] adc_vdd
.model adc_vdd adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
* CALIBRATION LOGIC
acal [phi1_d rst_n_d en_d mode_d tp_d v_d]
+ [t4_d t3_d t2_d t1_d t0_d cal_done_d cal_d rst_d kick_d mode_bp_d win_end_d win_ok_d v_seen_d]
+ leyra_cal_cosim
.model leyra_cal_cosim d_cosim(simulation="$ROOT/build/rtl/leyra_cal_top.so" delay=100p)
* BRIDGES OUT
adac [t4_d t3_d t2_d t1_d t0_d cal_done_d cal_d rst_d kick_d mode_bp_d win_end_d win_ok_d v_seen_d]
+ [t4 t3 t2 t1 t0 cal_done cal rst kick mode_bp win_end win_ok v_seen] dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
