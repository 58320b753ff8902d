module rx_sequencer
  import rx_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        run_i,
  input  logic        restart_i,
  input  logic [15:0] cm_wait_i,
  input  logic [15:0] dcc_wait_i,
  input  logic [15:0] cal_timeout_i,
  input  logic [15:0] adapt_timeout_i,

  input  logic        cal_done_i,
  input  logic        cal_saturated_i,
  input  logic        adapt_done_i,

  output state_e      state_o,
  output fail_e       fail_o,
  output logic        cal_active_o,
  output logic        adapt_active_o,
  output logic        dcc_en_o,
  output logic        trained_o,
  output logic [31:0] words_o
);

  state_e      state_q, state_d;
  fail_e       fail_q, fail_d;
  logic [21:0] count_q;
  logic [22:0] elapsed;
  logic [31:0] words_q;

  assign elapsed = {1'b0, count_q} + 23'd1;

  // next state
  always_comb begin
    state_d = state_q;
    fail_d  = fail_q;

    case (state_q)
      StReset: begin
        fail_d = FailNone;
        if (run_i) state_d = StCmWait;
      end

      StCmWait: begin
        if (elapsed >= {1'b0, cm_wait_i, 6'd0}) state_d = StDccWait;
      end

      StDccWait: begin
        if (elapsed >= {7'd0, dcc_wait_i}) state_d = StCalFirst;
      end

      StCalFirst, StCalSecond: begin
        if (cal_done_i) begin
          if (cal_saturated_i) begin
            state_d = StFail;
            fail_d  = FailCalSaturated;
          end else begin
            if (state_q == StCalFirst) begin
              state_d = StAdaptFirst;
            end else begin
              state_d = StAdaptSecond;
            end
          end
        end else if (elapsed >= {7'd0, cal_timeout_i}) begin
          state_d = StFail;
          fail_d  = FailCalTimeout;
        end
      end

      StAdaptFirst, StAdaptSecond: begin
        if (adapt_done_i) begin
          if (state_q == StAdaptFirst) begin
            state_d = StCalSecond;
          end else begin
            state_d = StTrained;
          end
        end else if (elapsed >= {7'd0, adapt_timeout_i}) begin
          state_d = StFail;
          fail_d  = FailAdaptTimeout;
        end
      end

      StTrained, StFail: ;

      default: state_d = StReset;
    endcase

    if (restart_i || !run_i) begin
      state_d = StReset;
      fail_d  = FailNone;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StReset;
      fail_q  <= FailNone;
      count_q <= '0;
    end else begin
      state_q <= state_d;
      fail_q  <= fail_d;
      if (state_d != state_q) begin
        count_q <= '0;
      end else if (count_q != '1) begin
        count_q <= count_q + 22'd1;
      end
    end
  end

  // words from reset release or restart to trained
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      words_q <= '0;
    end else if (restart_i || !run_i) begin
      words_q <= '0;
    end else if (state_q != StTrained && state_q != StFail && words_q != '1) begin
      words_q <= words_q + 32'd1;
    end
  end

  assign state_o        = state_q;
  assign fail_o         = fail_q;
  assign cal_active_o   = (state_q == StCalFirst) || (state_q == StCalSecond);
  assign adapt_active_o = (state_q == StAdaptFirst) || (state_q == StAdaptSecond);
  assign dcc_en_o       = (state_q != StReset) && (state_q != StCmWait);
  assign trained_o      = (state_q == StTrained);
  assign words_o        = words_q;

endmodule
