// LEYRA calibration and control logic.

module leyra_cal #(
    parameter int T = 2  // decision threshold on m02 - m13 (R3: T = 2)
) (
    input  logic       clk,          // phi1
    input  logic       rst_n,        // asynchronous logic reset, active low
    input  logic       en,           // 1 converts, 0 powers down
    input  logic       mode,         // 0 bandpass, 1 lowpass
    input  logic       trim_preset,  // 1: no search, the completed code is used
    input  logic       v,            // comparator SR latch, 1 = +1
    output logic [4:0] trim,         // code in force; the trial code while searching
    output logic       cal_done,     // 1 while converting (state CONV and en)
    output logic       cal,          // 1: input shorted, loop open, summer on x1 alone
    output logic       rst,          // 1: both integrators reset
    output logic       kick,         // 1: v = -1 DAC charge in the next phi2
    output logic       mode_bp,      // 1 bandpass (acting mode)
    output logic       win_end,      // bench only: 1 for the clock after a window's decision
    output logic       win_ok,       // bench only: that window's validity
    output logic       v_seen        // bench only: v registered at the last edge (R1 check)
);

  typedef enum logic [3:0] {
    OFF    = 4'd0,  // powered down or not yet enabled
    WAIT   = 4'd1,  // 32 clocks of bias and CMFB start-up
    S_RST  = 4'd2,  // search: integrators reset, 2 clocks
    S_KICK = 4'd3,  // search: kick, 1 clock
    S_GAP  = 4'd4,  // search: first sample strobed, 1 clock
    S_OBS  = 4'd5,  // search: reading samples 1 .. W-1
    S_LAST = 4'd6,  // search: decision on leaving
    FAIL   = 4'd7,  // search stopped on two invalid windows
    C_RST  = 4'd8,  // integrators reset 2 clocks before converting
    CONV   = 4'd9   // converting
  } state_t;

  localparam logic [4:0] CODE_MID = 5'd16;  // g = 2.0 nominal
  localparam int WAIT_CLOCKS = 32;

  // SYNCHRONISERS, TWO FLOPS EACH
  logic en_q1, en_q2;      // cleared by en low, so a wake-up always starts from OFF
  logic mode_q1, mode_q2;  // kept through power-down
  logic tp_q1, tp_q2;
  wire  arst_n = rst_n & en;  // asynchronous clear of the en domain

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {en_q1, en_q2} <= 2'b00;
    else         {en_q1, en_q2} <= {1'b1, en_q1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {mode_q1, mode_q2, tp_q1, tp_q2} <= 4'b0000;
    else        {mode_q1, mode_q2, tp_q1, tp_q2} <= {mode, mode_q1, trim_preset, tp_q1};

  wire en_s   = en_q2;
  wire mode_s = mode_q2;
  wire tp_s   = tp_q2;

  // REGISTERS
  state_t     state, state_n;
  logic [5:0] cnt, cnt_n;          // WAIT and reset clocks
  logic [8:0] j, j_n;              // next sample index in the window (W <= 322)
  logic [2:0] k, k_n;              // search step 0..4
  logic       retried, retried_n;  // this step's window was already retried
  logic       first, first_n;      // first sample of the window
  logic [7:0] m02, m02_n, m13, m13_n;  // mismatches per slot pair (<= 161 each)
  logic [8:0] nch, nch_n;          // sign changes in the window (<= 321)
  logic [4:0] code_try, code_try_n;    // trial code
  logic       src_try, src_try_n;  // 1: the trial code is in force
  logic [4:0] code_done, code_done_n;  // completed code
  logic       bp, bp_n;            // acting mode, 1 = bandpass
  logic       win_end_n, win_ok_n;
  logic       cal_n, rst_n_o, kick_n;  // next analog controls

  // WINDOW ARITHMETIC
  function automatic logic [8:0] win_len(input logic [2:0] step);
    win_len = 9'((20 << step) + 2 * (T - 1));
  endfunction

  function automatic logic [3:0] step_size(input logic [2:0] step);
    step_size = (step < 3'd4) ? (4'd8 >> step) : 4'd1;
  endfunction

  logic [8:0]  w_cur;
  logic [3:0]  s_cur;
  logic        expect_pos, mism;
  logic [10:0] twice_nch, w_ext, dev_abs;  // |2 nch - W| <= 642
  logic        valid, go_down, go_up;
  logic [4:0]  code_new;
  wire  [1:0]  slot    = j[1:0];                       // j mod 4
  wire  [5:0]  code_up = {1'b0, code_try} + {2'd0, s_cur};
  wire         code_ov = code_up[5];                   // above 31
  wire  [4:0]  code_up_lo = code_up[4:0];
  wire         odd_slot = j[0];                        // slots 1 and 3

  always_comb begin
    w_cur      = win_len(k);
    s_cur      = step_size(k);
    expect_pos = (slot == 2'd0) || (slot == 2'd3);   // slots 0..3: + - - +
    mism       = (v != expect_pos);
    twice_nch  = {1'b0, nch, 1'b0};
    w_ext      = {2'd0, w_cur};
    dev_abs    = (twice_nch >= w_ext) ? (twice_nch - w_ext) : (w_ext - twice_nch);
    valid      = first && ({dev_abs, 2'b00} <= {2'd0, w_ext});
    go_down    = ({2'd0, m02} >= {2'd0, m13} + 10'(T));
    go_up      = ({2'd0, m13} >= {2'd0, m02} + 10'(T));
    if (go_down)    code_new = (code_try > {1'b0, s_cur}) ? code_try - {1'b0, s_cur} : 5'd0;
    else if (go_up) code_new = code_ov ? 5'd31 : code_up_lo;
    else            code_new = code_try;
  end

  // NEXT STATE
  always_comb begin
    state_n     = state;
    cnt_n       = cnt;
    j_n         = j;
    k_n         = k;
    retried_n   = retried;
    first_n     = first;
    m02_n       = m02;
    m13_n       = m13;
    nch_n       = nch;
    code_try_n  = code_try;
    src_try_n   = src_try;
    code_done_n = code_done;
    bp_n        = bp;
    win_end_n   = 1'b0;
    win_ok_n    = 1'b0;

    if (state == OFF || state == WAIT) begin
      bp_n = !mode_s;  // acting mode follows the pin
      if (state == OFF) begin
        if (en_s) begin
          state_n = WAIT;
          cnt_n   = '0;
        end
      end else if (cnt == 6'(WAIT_CLOCKS - 1)) begin
        if (!mode_s && !tp_s) begin  // bandpass, no preset: search
          state_n    = S_RST;
          cnt_n      = '0;
          k_n        = '0;
          retried_n  = 1'b0;
          code_try_n = CODE_MID;
          src_try_n  = 1'b1;
        end else begin               // lowpass or preset: convert with the completed code
          state_n   = C_RST;
          cnt_n     = '0;
          src_try_n = 1'b0;
        end
      end else begin
        cnt_n = cnt + 6'd1;
      end
    end else if (bp == mode_s) begin
      // Mode change while enabled (R9). During a search it can only be to lowpass.
      bp_n = !mode_s;
      if (!mode_s && !tp_s) begin
        state_n    = S_RST;
        cnt_n      = '0;
        k_n        = '0;
        retried_n  = 1'b0;
        code_try_n = CODE_MID;
        src_try_n  = 1'b1;
      end else begin
        state_n   = C_RST;
        cnt_n     = '0;
        src_try_n = 1'b0;
      end
    end else if (tp_s && (state == S_RST || state == S_KICK || state == S_GAP ||
                          state == S_OBS || state == S_LAST)) begin
      // preset during a search: convert with the trial code
      state_n   = C_RST;
      cnt_n     = '0;
      src_try_n = 1'b1;
    end else begin
      case (state)
        S_RST: begin
          if (cnt == 6'd1) state_n = S_KICK;
          else cnt_n = cnt + 6'd1;
        end
        S_KICK: state_n = S_GAP;
        S_GAP: begin  // v is sample 0
          state_n = S_OBS;
          first_n = v;
          m02_n   = {7'd0, !v};
          m13_n   = '0;
          nch_n   = '0;
          j_n     = 9'd1;
        end
        S_OBS: begin  // v is sample j, v_seen is sample j-1
          if (mism && !odd_slot) m02_n = m02 + 8'd1;
          if (mism &&  odd_slot) m13_n = m13 + 8'd1;
          if (v != v_seen)   nch_n = nch + 9'd1;
          if (j == w_cur - 9'd1) state_n = S_LAST;
          else j_n = j + 9'd1;
        end
        S_LAST: begin
          win_end_n = 1'b1;
          win_ok_n  = valid;
          cnt_n     = '0;
          if (valid) begin
            code_try_n = code_new;
            retried_n  = 1'b0;
            if (k == 3'd4) begin       // fifth step done: completed code, reset, convert
              code_done_n = code_new;
              src_try_n   = 1'b0;
              state_n     = C_RST;
            end else begin
              k_n     = k + 3'd1;
              state_n = S_RST;
            end
          end else if (!retried) begin  // retry the same step once
            retried_n = 1'b1;
            state_n   = S_RST;
          end else begin                // second invalid window: stop (R6)
            src_try_n = 1'b0;
            state_n   = FAIL;
          end
        end
        FAIL: begin
          if (tp_s) begin
            state_n   = C_RST;
            cnt_n     = '0;
            src_try_n = 1'b0;
          end
        end
        C_RST: begin
          if (cnt == 6'd1) state_n = CONV;
          else cnt_n = cnt + 6'd1;
        end
        default: ;  // CONV holds
      endcase
    end

    // analog controls, registered: one change per edge
    cal_n   = !(state_n == C_RST || state_n == CONV);
    rst_n_o = (state_n == OFF || state_n == WAIT || state_n == S_RST ||
               state_n == FAIL || state_n == C_RST);
    kick_n  = (state_n == S_KICK);
  end

  // EN DOMAIN, CLEARED BY RST_N OR EN LOW
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state    <= OFF;
      cnt      <= '0;
      j        <= '0;
      k        <= '0;
      retried  <= 1'b0;
      first    <= 1'b0;
      m02      <= '0;
      m13      <= '0;
      nch      <= '0;
      code_try <= CODE_MID;
      src_try  <= 1'b0;
      cal      <= 1'b1;
      rst      <= 1'b1;
      kick     <= 1'b0;
      win_end  <= 1'b0;
      win_ok   <= 1'b0;
    end else begin
      state    <= state_n;
      cnt      <= cnt_n;
      j        <= j_n;
      k        <= k_n;
      retried  <= retried_n;
      first    <= first_n;
      m02      <= m02_n;
      m13      <= m13_n;
      nch      <= nch_n;
      code_try <= code_try_n;
      src_try  <= src_try_n;
      cal      <= cal_n;
      rst      <= rst_n_o;
      kick     <= kick_n;
      win_end  <= win_end_n;
      win_ok   <= win_ok_n;
    end
  end

  // RST_N DOMAIN, SURVIVES POWER-DOWN
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_done <= CODE_MID;
      bp        <= 1'b1;
      v_seen    <= 1'b0;
    end else begin
      code_done <= code_done_n;
      bp        <= bp_n;
      v_seen    <= v;
    end
  end

  assign cal_done = (state == CONV) && en;
  assign trim     = src_try ? code_try : code_done;
  assign mode_bp  = bp;

endmodule
