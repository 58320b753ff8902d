module rx_deserializer (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [3:0]  qde_i,
  input  logic [3:0]  qdo_i,
  input  logic [3:0]  qee_i,
  input  logic [3:0]  qeo_i,

  output logic [15:0] data_o,
  output logic [15:0] error_o
);

  // odd half first: capture bit 2k is q*o[k], bit 2k+1 is q*e[k]
  logic [7:0] data_now, error_now;

  assign data_now  = {qde_i[3], qdo_i[3], qde_i[2], qdo_i[2], qde_i[1], qdo_i[1], qde_i[0], qdo_i[0]};
  assign error_now = {qee_i[3], qeo_i[3], qee_i[2], qeo_i[2], qee_i[1], qeo_i[1], qee_i[0], qeo_i[0]};

  logic [7:0]  data_half_q, error_half_q;
  logic [15:0] data_q, error_q;

  // earlier capture, falling edge
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_half_q  <= '0;
      error_half_q <= '0;
    end else begin
      data_half_q  <= data_now;
      error_half_q <= error_now;
    end
  end

  // later capture and word, rising edge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q  <= '0;
      error_q <= '0;
    end else begin
      data_q  <= {data_now, data_half_q};
      error_q <= {error_now, error_half_q};
    end
  end

  assign data_o  = data_q;
  assign error_o = error_q;

endmodule
