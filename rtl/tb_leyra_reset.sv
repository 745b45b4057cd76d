// Reset bench of the LEYRA calibration logic: outputs after power-up and reset, for Icarus (-g2012).

`timescale 1ns / 1ps

module tb_leyra_reset;

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, mode = 1'b0, trim_preset = 1'b0, v = 1'b0;
  wire  [4:0] trim;
  wire        cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen;
  logic [15:0] lfsr = 16'hace1;
  integer      b, n;

  leyra_cal #(.T(2)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .trim_preset(trim_preset), .v(v),
      .trim(trim), .cal_done(cal_done), .cal(cal), .rst(rst), .kick(kick), .mode_bp(mode_bp),
      .win_end(win_end), .win_ok(win_ok), .v_seen(v_seen));

  initial begin
    if (!$value$plusargs("en=%d", b)) $fatal(1, "no +en");
    en = b[0];
    if (!$value$plusargs("mode=%d", b)) $fatal(1, "no +mode");
    mode = b[0];
    if (!$value$plusargs("tp=%d", b)) $fatal(1, "no +tp");
    trim_preset = b[0];
    for (n = 0; n < 80; n = n + 1) begin
      #10 clk = 1'b1;
      #5 $display("out %0d %b %b %b %b %b %b %b %b %b", n, trim, cal_done, cal, rst, kick, mode_bp,
                  win_end, win_ok, v_seen);
      #5 clk = 1'b0;
      if (n == 2) rst_n = 1'b1;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      v = lfsr[0];
    end
    $display("done");
    $finish;
  end

endmodule
