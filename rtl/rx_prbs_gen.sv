module rx_prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] word_o
);

  // x^7 + x^6 + 1, sixteen bits a word with the first in bit 0; history holds the last seven, oldest in bit 0
  logic [6:0]  history_q;
  logic [15:0] word_q;
  logic [22:0] stream;

  assign stream[6:0] = history_q;

  for (genvar n = 0; n < 16; n++) begin : gen_bit
    assign stream[n+7] = stream[n] ^ stream[n+1];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= 7'h7F;
      word_q    <= '0;
    end else begin
      history_q <= stream[22:16];
      word_q    <= stream[22:7];
    end
  end

  assign word_o = word_q;

endmodule
