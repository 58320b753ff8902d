module rx_prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [15:0] data_i,
  input  logic        clear_i,

  output logic [31:0] errors_o,
  output logic [31:0] bits_o
);

  // each bit predicted from the seven received before it
  logic [6:0]  previous_q;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatches;

  assign stream     = {data_i, previous_q};
  assign mismatch   = stream[22:7] ^ stream[16:1] ^ stream[15:0];
  assign mismatches = 5'($countones(mismatch));

  logic [31:0] errors_q, bits_q;
  logic        full;

  // both counters stop together, so the ratio stays valid
  assign full = (bits_q > 32'hFFFF_FFEF) || (errors_q > 32'hFFFF_FFEF);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q <= '0;
      errors_q   <= '0;
      bits_q     <= '0;
    end else begin
      previous_q <= data_i[15:9];
      if (clear_i) begin
        errors_q <= '0;
        bits_q   <= '0;
      end else if (!full) begin
        errors_q <= errors_q + {27'd0, mismatches};
        bits_q   <= bits_q + 32'd16;
      end
    end
  end

  assign errors_o = errors_q;
  assign bits_o   = bits_q;

endmodule
