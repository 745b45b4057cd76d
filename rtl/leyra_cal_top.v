// LEYRA calibration logic, co-simulation wrapper for ngspice's d_cosim.

module leyra_cal_top (
    input  wire [5:0]  din,
    output wire [12:0] dout
);

  wire [4:0] trim;
  wire       cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen;

  leyra_cal #(.T(2)) u_cal (
      .clk        (din[5]),  // first input node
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

  assign dout = {trim, cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen};  // trim[4] first

endmodule
