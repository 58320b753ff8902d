module rx_adapt
  import rx_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        active_i,
  input  logic [15:0] data_i,
  input  logic [15:0] error_i,

  input  logic [2:0]  tap1_step_i,
  input  logic [2:0]  tap2_step_i,
  input  logic [2:0]  thr_step_i,
  input  logic [11:0] tap_depth_i,
  input  logic [11:0] thr_depth_i,
  input  logic [11:0] ctle_window_i,
  input  logic [15:0] dead_zone_i,
  input  logic [15:0] min_words_i,

  input  logic [3:0]  ctle_i,
  input  logic        ctle_hold_i,

  output logic signed [3:0] tap1_delta_o,
  output logic signed [3:0] tap2_delta_o,
  output logic signed [3:0] thr_delta_o,
  output logic signed [1:0] ctle_delta_o,
  output logic              done_o
);

  // step a code when its accumulator reaches the depth
  function automatic logic signed [3:0] vote(logic signed [13:0] total, logic [11:0] depth,
                                             logic [2:0] step);
    logic signed [13:0] limit;
    limit = $signed({2'b00, depth});
    if (total > 0 && total >= limit) return $signed({1'b0, step});
    if (total < 0 && total <= -limit) return -$signed({1'b0, step});
    return 4'sd0;
  endfunction

  logic [2:0]         history_q, settle_q;
  logic               counting;
  logic [17:0]        stream;
  logic [4:0]         ones, high, agree1, agree2, agree3;
  logic signed [5:0]  thr_sum, tap1_sum, tap2_sum, ctle_sum;

  logic signed [13:0] tap1_acc_q, tap2_acc_q, thr_acc_q;
  logic signed [13:0] tap1_total, tap2_total, thr_total;
  logic signed [3:0]  tap1_delta, tap2_delta, thr_delta;

  logic [11:0]        window_q;
  logic signed [17:0] ctle_acc_q, ctle_total, dead_zone;
  logic               window_end, raise, lower;
  logic signed [1:0]  ctle_delta;
  logic [1:0]         quiet_q;
  logic [15:0]        words_q;

  assign counting = active_i && (settle_q == 3'(SettleWords));

  // sign-sign products where the data bit is one: agreements less disagreements
  assign stream = {data_i[14:0], history_q};
  assign ones   = 5'($countones(data_i));
  assign high   = 5'($countones(data_i & error_i));
  assign agree1 = 5'($countones(data_i & ~(error_i ^ stream[17:2])));
  assign agree2 = 5'($countones(data_i & ~(error_i ^ stream[16:1])));
  assign agree3 = 5'($countones(data_i & ~(error_i ^ stream[15:0])));

  assign thr_sum  = $signed({high, 1'b0}) - $signed({1'b0, ones});
  assign tap1_sum = $signed({agree1, 1'b0}) - $signed({1'b0, ones});
  assign tap2_sum = $signed({agree2, 1'b0}) - $signed({1'b0, ones});
  assign ctle_sum = $signed({agree3, 1'b0}) - $signed({1'b0, ones});

  assign tap1_total = tap1_acc_q + 14'(tap1_sum);
  assign tap2_total = tap2_acc_q + 14'(tap2_sum);
  assign thr_total  = thr_acc_q + 14'(thr_sum);
  assign tap1_delta = vote(tap1_total, tap_depth_i, tap1_step_i);
  assign tap2_delta = vote(tap2_total, tap_depth_i, tap2_step_i);
  assign thr_delta  = vote(thr_total, thr_depth_i, thr_step_i);

  // ctle moves by one where the window's sum leaves the dead zone
  assign ctle_total = ctle_acc_q + 18'(ctle_sum);
  assign dead_zone  = $signed({2'b00, dead_zone_i});
  assign window_end = counting && (window_q + 12'd1 >= ctle_window_i);
  assign raise      = window_end && ctle_total > dead_zone && ctle_i != 4'd15 && !ctle_hold_i;
  assign lower      = window_end && ctle_total < -dead_zone && ctle_i != 4'd0 && !ctle_hold_i;
  assign ctle_delta = raise ? 2'sd1 : (lower ? -2'sd1 : 2'sd0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q    <= '0;
      settle_q     <= '0;
      tap1_acc_q   <= '0;
      tap2_acc_q   <= '0;
      thr_acc_q    <= '0;
      window_q     <= '0;
      ctle_acc_q   <= '0;
      quiet_q      <= '0;
      words_q      <= '0;
      tap1_delta_o <= '0;
      tap2_delta_o <= '0;
      thr_delta_o  <= '0;
      ctle_delta_o <= '0;
    end else begin
      history_q <= data_i[15:13];

      if (!active_i) begin
        settle_q     <= '0;
        tap1_acc_q   <= '0;
        tap2_acc_q   <= '0;
        thr_acc_q    <= '0;
        window_q     <= '0;
        ctle_acc_q   <= '0;
        quiet_q      <= '0;
        words_q      <= '0;
        tap1_delta_o <= '0;
        tap2_delta_o <= '0;
        thr_delta_o  <= '0;
        ctle_delta_o <= '0;
      end else if (!counting) begin
        settle_q <= settle_q + 3'd1;
      end else begin
        // tap and threshold accumulators
        tap1_acc_q   <= (tap1_delta != 0) ? '0 : tap1_total;
        tap2_acc_q   <= (tap2_delta != 0) ? '0 : tap2_total;
        thr_acc_q    <= (thr_delta != 0) ? '0 : thr_total;
        tap1_delta_o <= tap1_delta;
        tap2_delta_o <= tap2_delta;
        thr_delta_o  <= thr_delta;
        ctle_delta_o <= ctle_delta;

        // ctle window
        if (window_end) begin
          window_q   <= '0;
          ctle_acc_q <= '0;
          if (raise || lower) begin
            quiet_q <= '0;
          end else if (quiet_q != 2'd3) begin
            quiet_q <= quiet_q + 2'd1;
          end
        end else begin
          window_q   <= window_q + 12'd1;
          ctle_acc_q <= ctle_total;
        end

        if (words_q != '1) words_q <= words_q + 16'd1;
      end
    end
  end

  assign done_o = active_i && counting && (quiet_q >= 2'd2) && (words_q >= min_words_i);

endmodule
