// Self-checking bench of the LEYRA calibration logic, for Icarus (-g2012).

`timescale 1ns / 1ps

module tb_leyra_cal;

  logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, mode = 1'b0, trim_preset = 1'b0, v = 1'b0;
  wire  [4:0] trim;
  wire        cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen;

  leyra_cal #(.T(2)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .mode(mode), .trim_preset(trim_preset), .v(v),
      .trim(trim), .cal_done(cal_done), .cal(cal), .rst(rst), .kick(kick), .mode_bp(mode_bp),
      .win_end(win_end), .win_ok(win_ok), .v_seen(v_seen));

  string  vec_file, out_file;
  integer fv, fo, r, lines, mismatches, shown;
  integer i_ck, i_rst_n, i_en, i_mode, i_tp, i_v;
  integer e_trim, e_done, e_cal, e_rst, e_kick, e_bp, e_wend, e_wok, e_vseen;
  logic [12:0] got, want;

  initial begin
    if (!$value$plusargs("vec=%s", vec_file)) $fatal(1, "no +vec=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
    fv = $fopen(vec_file, "r");
    if (fv == 0) $fatal(1, "cannot open %0s", vec_file);
    fo = $fopen(out_file, "w");
    if (fo == 0) $fatal(1, "cannot write %0s", out_file);
    lines = 0;
    mismatches = 0;
    shown = 0;
    while (!$feof(fv)) begin
      r = $fscanf(fv, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", i_ck, i_rst_n, i_en, i_mode,
                  i_tp, i_v, e_trim, e_done, e_cal, e_rst, e_kick, e_bp, e_wend, e_wok, e_vseen);
      if (r != 15) $fatal(1, "%0s: garbled line %0d (%0d fields)", vec_file, lines + 1, r);
      rst_n = i_rst_n[0];
      en = i_en[0];
      mode = i_mode[0];
      trim_preset = i_tp[0];
      v = i_v[0];
      #5;
      if (i_ck != 0) clk = 1'b1;
      #10;
      clk = 1'b0;
      #5;
      got  = {trim, cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen};
      want = {e_trim[4:0], e_done[0], e_cal[0], e_rst[0], e_kick[0], e_bp[0], e_wend[0], e_wok[0],
              e_vseen[0]};
      if ($isunknown(got) || got !== want) begin
        mismatches = mismatches + 1;
        if (shown < 5) begin
          $display("line %0d: got trim %b done %b cal %b rst %b kick %b bp %b wend %b wok %b vseen %b",
                   lines, trim, cal_done, cal, rst, kick, mode_bp, win_end, win_ok, v_seen);
          $display("line %0d: want trim %b done %b cal %b rst %b kick %b bp %b wend %b wok %b vseen %b",
                   lines, want[12:8], want[7], want[6], want[5], want[4], want[3], want[2], want[1],
                   want[0]);
          shown = shown + 1;
        end
      end
      $fdisplay(fo, "%0d %0d %b %b %b %b %b %b %b %b", lines,
                $isunknown(trim) ? -1 : trim, cal_done, cal, rst, kick, mode_bp, win_end, win_ok,
                v_seen);
      lines = lines + 1;
    end
    $fclose(fv);
    $fclose(fo);
    $display("mismatches = %0d", mismatches);
    $display("lines = %0d", lines);
    $display("done");
    $finish;
  end

endmodule
