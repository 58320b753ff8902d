module rx_ctrl
  import rx_ctrl_pkg::*;
(
  input  logic        word_clk_i,
  input  logic        rst_ni,

  // demux outputs, q0 the oldest
  input  logic [3:0]  qde_i,
  input  logic [3:0]  qdo_i,
  input  logic [3:0]  qee_i,
  input  logic [3:0]  qeo_i,

  // register port
  input  logic [4:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,

  output logic [15:0] data_o,
  output logic [15:0] prbs_o,

  // lane controls
  output logic        cal_o,
  output logic        dcc_en_o,
  output logic        trained_o,
  output logic [3:0]  ctle_o,
  output logic [5:0]  tap1_o,
  output logic [4:0]  tap2_o,
  output logic [4:0]  thr_o,
  output logic [6:0]  trim_de_o,
  output logic [6:0]  trim_do_o,
  output logic [6:0]  trim_ee_o,
  output logic [6:0]  trim_eo_o
);

  logic        rst_n;
  logic [15:0] data, error;

  logic        run, restart, prbs_clear;
  logic [7:0]  code_write, override;
  logic [15:0] cm_wait, dcc_wait, cal_timeout, adapt_min, adapt_timeout, dead_zone;
  logic [7:0]  cal_window;
  logic [2:0]  tap1_step, tap2_step, thr_step;
  logic [11:0] tap_depth, thr_depth, ctle_window;

  state_e      state;
  fail_e       fail;
  logic        cal_active, adapt_active, trained;
  logic [31:0] words, errors, bits;

  logic        cal_done, adapt_done, ctle_hold;
  logic [3:0]  saturated, trim_up, trim_down;
  logic signed [1:0] ctle_delta;
  logic signed [3:0] tap1_delta, tap2_delta, thr_delta;

  logic [3:0]  ctle;
  logic [5:0]  tap1;
  logic [4:0]  tap2, thr;
  logic [27:0] trims;

  rx_reset_sync u_reset_sync (
    .clk_i  (word_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  rx_deserializer u_deserializer (
    .clk_i   (word_clk_i),
    .rst_ni  (rst_n),
    .qde_i,
    .qdo_i,
    .qee_i,
    .qeo_i,
    .data_o  (data),
    .error_o (error)
  );

  rx_sequencer u_sequencer (
    .clk_i           (word_clk_i),
    .rst_ni          (rst_n),
    .run_i           (run),
    .restart_i       (restart),
    .cm_wait_i       (cm_wait),
    .dcc_wait_i      (dcc_wait),
    .cal_timeout_i   (cal_timeout),
    .adapt_timeout_i (adapt_timeout),
    .cal_done_i      (cal_done),
    .cal_saturated_i (|saturated),
    .adapt_done_i    (adapt_done),
    .state_o         (state),
    .fail_o          (fail),
    .cal_active_o    (cal_active),
    .adapt_active_o  (adapt_active),
    .dcc_en_o,
    .trained_o       (trained),
    .words_o         (words)
  );

  rx_offset_cal u_offset_cal (
    .clk_i       (word_clk_i),
    .rst_ni      (rst_n),
    .active_i    (cal_active),
    .clear_i     (restart || !run),
    .data_i      (data),
    .error_i     (error),
    .window_i    (cal_window),
    .override_i  (override[7:4]),
    .trims_i     (trims),
    .step_up_o   (trim_up),
    .step_down_o (trim_down),
    .done_o      (cal_done),
    .saturated_o (saturated)
  );

  rx_adapt u_adapt (
    .clk_i           (word_clk_i),
    .rst_ni          (rst_n),
    .active_i        (adapt_active),
    .data_i          (data),
    .error_i         (error),
    .tap1_step_i     (tap1_step),
    .tap2_step_i     (tap2_step),
    .thr_step_i      (thr_step),
    .tap_depth_i     (tap_depth),
    .thr_depth_i     (thr_depth),
    .ctle_window_i   (ctle_window),
    .dead_zone_i     (dead_zone),
    .min_words_i     (adapt_min),
    .ctle_i          (ctle),
    .ctle_hold_i     (ctle_hold),
    .tap1_delta_o    (tap1_delta),
    .tap2_delta_o    (tap2_delta),
    .thr_delta_o     (thr_delta),
    .ctle_delta_o    (ctle_delta),
    .done_o          (adapt_done)
  );

  // the second pass keeps the ctle code that the second calibration was made at
  assign ctle_hold = override[0] || (state == StAdaptSecond);

  rx_codes u_codes (
    .clk_i        (word_clk_i),
    .rst_ni       (rst_n),
    .write_i      (code_write),
    .wdata_i      (wdata_i[6:0]),
    .override_i   (override),
    .ctle_delta_i (ctle_delta),
    .tap1_delta_i (tap1_delta),
    .tap2_delta_i (tap2_delta),
    .thr_delta_i  (thr_delta),
    .trim_up_i    (trim_up),
    .trim_down_i  (trim_down),
    .ctle_o       (ctle),
    .tap1_o       (tap1),
    .tap2_o       (tap2),
    .thr_o        (thr),
    .trims_o      (trims)
  );

  rx_prbs_gen u_prbs_gen (
    .clk_i  (word_clk_i),
    .rst_ni (rst_n),
    .word_o (prbs_o)
  );

  rx_prbs_check u_prbs_check (
    .clk_i    (word_clk_i),
    .rst_ni   (rst_n),
    .data_i   (data),
    .clear_i  (prbs_clear),
    .errors_o (errors),
    .bits_o   (bits)
  );

  rx_regs u_regs (
    .clk_i           (word_clk_i),
    .rst_ni          (rst_n),
    .addr_i,
    .wdata_i,
    .we_i,
    .rdata_o,
    .run_o           (run),
    .restart_o       (restart),
    .prbs_clear_o    (prbs_clear),
    .state_i         (state),
    .fail_i          (fail),
    .trained_i       (trained),
    .saturated_i     (saturated),
    .code_write_o    (code_write),
    .override_o      (override),
    .ctle_i          (ctle),
    .tap1_i          (tap1),
    .tap2_i          (tap2),
    .thr_i           (thr),
    .trims_i         (trims),
    .cm_wait_o       (cm_wait),
    .dcc_wait_o      (dcc_wait),
    .cal_window_o    (cal_window),
    .cal_timeout_o   (cal_timeout),
    .adapt_min_o     (adapt_min),
    .adapt_timeout_o (adapt_timeout),
    .tap1_step_o     (tap1_step),
    .tap2_step_o     (tap2_step),
    .thr_step_o      (thr_step),
    .tap_depth_o     (tap_depth),
    .thr_depth_o     (thr_depth),
    .ctle_window_o   (ctle_window),
    .dead_zone_o     (dead_zone),
    .errors_i        (errors),
    .bits_i          (bits),
    .words_i         (words)
  );

  // calibration sees the slicers alone: taps and threshold at zero, trained codes kept
  assign cal_o     = cal_active;
  assign trained_o = trained;
  assign data_o    = data;
  assign ctle_o    = ctle;
  assign tap1_o    = cal_active ? '0 : tap1;
  assign tap2_o    = cal_active ? '0 : tap2;
  assign thr_o     = cal_active ? '0 : thr;
  assign trim_de_o = to_sign_magnitude(trims[6:0]);
  assign trim_do_o = to_sign_magnitude(trims[13:7]);
  assign trim_ee_o = to_sign_magnitude(trims[20:14]);
  assign trim_eo_o = to_sign_magnitude(trims[27:21]);

endmodule
