module rx_offset_cal
  import rx_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        active_i,
  input  logic        clear_i,
  input  logic [15:0] data_i,
  input  logic [15:0] error_i,
  input  logic [7:0]  window_i,
  input  logic [3:0]  override_i,
  input  logic [27:0] trims_i,

  output logic [3:0]  step_up_o,
  output logic [3:0]  step_down_o,
  output logic        done_o,
  output logic [3:0]  saturated_o
);

  typedef enum logic [2:0] {
    CalIdle,
    CalSelect,
    CalSettle,
    CalCount,
    CalDecide,
    CalDone
  } cal_state_e;

  localparam logic signed [6:0] TrimMax = 7'sd63;
  localparam logic signed [6:0] TrimMin = -7'sd63;

  cal_state_e  state_q, state_d;
  logic [1:0]  slicer_q, slicer_d;
  logic        first_q, first_d;
  logic        up_q, up_d;
  logic [7:0]  words_q, words_d;
  logic [10:0] ones_q, ones_d;
  logic [3:0]  saturated_q, saturated_d;
  logic [3:0]  step_up, step_down;

  logic signed [6:0] trim;
  logic [10:0] half;
  logic        above, below, last_slicer;

  // samples of each slicer in a word: de, do, ee, eo
  logic [7:0] de_samples, do_samples, ee_samples, eo_samples;
  logic [3:0] ones_in_word;

  for (genvar k = 0; k < 8; k++) begin : gen_sample
    assign de_samples[k] = data_i[2*k+1];
    assign do_samples[k] = data_i[2*k];
    assign ee_samples[k] = error_i[2*k+1];
    assign eo_samples[k] = error_i[2*k];
  end

  always_comb begin
    case (slicer_q)
      2'd0:    ones_in_word = 4'($countones(de_samples));
      2'd1:    ones_in_word = 4'($countones(do_samples));
      2'd2:    ones_in_word = 4'($countones(ee_samples));
      default: ones_in_word = 4'($countones(eo_samples));
    endcase
  end

  assign trim        = $signed(trims_i[7*slicer_q +: 7]);
  assign half        = {1'b0, window_i, 2'b00};
  assign above       = ones_q > half;
  assign below       = ones_q < half;
  assign last_slicer = (slicer_q == 2'd3);

  always_comb begin
    state_d     = state_q;
    slicer_d    = slicer_q;
    first_d     = first_q;
    up_d        = up_q;
    words_d     = words_q;
    ones_d      = ones_q;
    saturated_d = saturated_q;
    step_up     = '0;
    step_down   = '0;

    case (state_q)
      CalIdle: begin
        slicer_d = '0;
        if (active_i) begin
          saturated_d = '0;
          state_d     = CalSelect;
        end
      end

      // skip a slicer whose trim is overridden
      CalSelect: begin
        first_d = 1'b1;
        words_d = '0;
        if (!override_i[slicer_q]) begin
          state_d = CalSettle;
        end else if (last_slicer) begin
          state_d = CalDone;
        end else begin
          slicer_d = slicer_q + 2'd1;
        end
      end

      CalSettle: begin
        words_d = words_q + 8'd1;
        if (words_q == 8'(SettleWords - 1)) begin
          words_d = '0;
          ones_d  = '0;
          state_d = CalCount;
        end
      end

      CalCount: begin
        words_d = words_q + 8'd1;
        ones_d  = ones_q + {7'd0, ones_in_word};
        if (words_d >= window_i) state_d = CalDecide;
      end

      // step toward half ones, stop on an exact half or where the side flips
      CalDecide: begin
        words_d = '0;
        first_d = 1'b0;
        if (first_q) up_d = above;

        if (!above && !below) begin
          state_d = CalSelect;
        end else if (!first_q && above != up_q) begin
          state_d = CalSelect;
        end else if (above && trim == TrimMax) begin
          saturated_d[slicer_q] = 1'b1;
          state_d = CalSelect;
        end else if (below && trim == TrimMin) begin
          saturated_d[slicer_q] = 1'b1;
          state_d = CalSelect;
        end else begin
          step_up[slicer_q]   = above;
          step_down[slicer_q] = below;
          state_d = CalSettle;
        end

        if (state_d == CalSelect) begin
          if (last_slicer) begin
            state_d = CalDone;
          end else begin
            slicer_d = slicer_q + 2'd1;
          end
        end
      end

      CalDone: ;

      default: state_d = CalIdle;
    endcase

    if (!active_i) state_d = CalIdle;
    if (clear_i) saturated_d = '0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= CalIdle;
      slicer_q    <= '0;
      first_q     <= 1'b1;
      up_q        <= 1'b0;
      words_q     <= '0;
      ones_q      <= '0;
      saturated_q <= '0;
      step_up_o   <= '0;
      step_down_o <= '0;
    end else begin
      state_q     <= state_d;
      slicer_q    <= slicer_d;
      first_q     <= first_d;
      up_q        <= up_d;
      words_q     <= words_d;
      ones_q      <= ones_d;
      saturated_q <= saturated_d;
      step_up_o   <= step_up;
      step_down_o <= step_down;
    end
  end

  assign done_o      = (state_q == CalDone);
  assign saturated_o = saturated_q;

endmodule
