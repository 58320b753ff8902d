module rx_codes
  import rx_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [7:0]  write_i,
  input  logic [6:0]  wdata_i,
  input  logic [7:0]  override_i,

  input  logic signed [1:0] ctle_delta_i,
  input  logic signed [3:0] tap1_delta_i,
  input  logic signed [3:0] tap2_delta_i,
  input  logic signed [3:0] thr_delta_i,
  input  logic [3:0]  trim_up_i,
  input  logic [3:0]  trim_down_i,

  output logic [3:0]  ctle_o,
  output logic [5:0]  tap1_o,
  output logic [4:0]  tap2_o,
  output logic [4:0]  thr_o,
  output logic [27:0] trims_o
);

  // code plus a signed step, held within 0 to top
  function automatic logic [5:0] saturate(logic [5:0] code, logic signed [3:0] delta, logic [5:0] top);
    logic signed [7:0] sum;
    sum = $signed({2'b00, code}) + $signed({{4{delta[3]}}, delta});
    if (sum < 0) return '0;
    if (sum > $signed({2'b00, top})) return top;
    return sum[5:0];
  endfunction

  logic [3:0]  ctle_q;
  logic [5:0]  tap1_q;
  logic [4:0]  tap2_q;
  logic [4:0]  thr_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctle_q <= CtleReset;
      tap1_q <= Tap1Reset;
      tap2_q <= Tap2Reset;
      thr_q  <= ThrReset;
    end else begin
      if (write_i[0]) begin
        ctle_q <= wdata_i[3:0];
      end else if (!override_i[0]) begin
        ctle_q <= 4'(saturate({2'b00, ctle_q}, {{2{ctle_delta_i[1]}}, ctle_delta_i}, 6'd15));
      end

      if (write_i[1]) begin
        tap1_q <= wdata_i[5:0];
      end else if (!override_i[1]) begin
        tap1_q <= saturate(tap1_q, tap1_delta_i, 6'd63);
      end

      if (write_i[2]) begin
        tap2_q <= wdata_i[4:0];
      end else if (!override_i[2]) begin
        tap2_q <= 5'(saturate({1'b0, tap2_q}, tap2_delta_i, 6'd31));
      end

      if (write_i[3]) begin
        thr_q <= wdata_i[4:0];
      end else if (!override_i[3]) begin
        thr_q <= 5'(saturate({1'b0, thr_q}, thr_delta_i, 6'd31));
      end
    end
  end

  // trims of de, do, ee, eo
  for (genvar k = 0; k < 4; k++) begin : gen_trim
    logic signed [6:0] trim_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        trim_q <= '0;
      end else if (write_i[4+k]) begin
        trim_q <= $signed(from_sign_magnitude(wdata_i));
      end else if (!override_i[4+k]) begin
        if (trim_up_i[k] && trim_q != 7'sd63) begin
          trim_q <= trim_q + 7'sd1;
        end else if (trim_down_i[k] && trim_q != -7'sd63) begin
          trim_q <= trim_q - 7'sd1;
        end
      end
    end

    assign trims_o[7*k +: 7] = trim_q;
  end

  assign ctle_o = ctle_q;
  assign tap1_o = tap1_q;
  assign tap2_o = tap2_q;
  assign thr_o  = thr_q;

endmodule
