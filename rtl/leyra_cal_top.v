// LEYRA calibration logic, co-simulation wrapper for ngspice's d_cosim (Verilator, built by
// `make rtl` into build/rtl/leyra_cal_top.so).
//
// The vlnggen build (Verilator) orders ports its own way, so the wrapper has one input vector and
// one output vector. d_cosim maps an instance's node lists MSB first: the first input node drives
// din[5], the first output node receives dout[12]. Instance node order, as in the whole-circuit
// benches:
//
//   din  [5] clk (phi1)   [4] rst_n   [3] en   [2] mode   [1] trim_preset   [0] v
//   dout [12:8] trim[4:0] (t4 first)  [7] cal_done  [6] cal  [5] rst  [4] kick  [3] mode_bp
//        [2] win_end  [1] win_ok  [0] v_seen
//
//   acal [phi1_d rst_n_d en_d mode_d tp_d v_d]
//   + [t4_d t3_d t2_d t1_d t0_d cal_done_d cal_d rst_d kick_d mode_bp_d win_end_d win_ok_d v_seen_d]
//   + leyra_cal_cosim
//   .model leyra_cal_cosim d_cosim simulation="$ROOT/build/rtl/leyra_cal_top.so"
//
// Inputs come through adc_bridge (threshold vdd/2, 100 ps), outputs through dac_bridge (0 / vdd,
// 100 ps edges), d_cosim delay 100 ps. Run: one ngspice transient with these lines, phi1 at 40 MHz
// and the pins and v from the model's closed loop at +300 kHz (760 clocks, a change to lowpass at the
// end): the outputs sampled 20 ns into every clock equalled the model's at every clock, trim bits
// included (16, 8, 7), which fixes the bit order above.

module leyra_cal_top (
    input  wire [5:0]  din,
    output wire [12:0] dout
);

  wire [4:0] trim;
  wire       cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen;

  leyra_cal #(.T(2)) u_cal (
      .clk        (din[5]),
      .rst_n      (din[4]),
      .en         (din[3]),
      .mode       (din[2]),
      .trim_preset(din[1]),
      .v          (din[0]),
      .trim       (trim),
      .cal_done   (cal_done),
      .cal        (cal),
      .rst        (rst),
      .kick       (kick),
      .mode_bp    (mode_bp),
      .win_end    (win_end),
      .win_ok     (win_ok),
      .v_seen     (v_seen)
  );

  assign dout = {trim, cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen};

endmodule
