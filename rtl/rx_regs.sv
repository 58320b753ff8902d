module rx_regs
  import rx_ctrl_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [4:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,

  // control
  output logic        run_o,
  output logic        restart_o,
  output logic        prbs_clear_o,

  // status
  input  state_e      state_i,
  input  fail_e       fail_i,
  input  logic        trained_i,
  input  logic [3:0]  saturated_i,

  // codes
  output logic [7:0]  code_write_o,
  output logic [7:0]  override_o,
  input  logic [3:0]  ctle_i,
  input  logic [5:0]  tap1_i,
  input  logic [4:0]  tap2_i,
  input  logic [4:0]  thr_i,
  input  logic [27:0] trims_i,

  // settings
  output logic [15:0] cm_wait_o,
  output logic [15:0] dcc_wait_o,
  output logic [7:0]  cal_window_o,
  output logic [15:0] cal_timeout_o,
  output logic [15:0] adapt_min_o,
  output logic [15:0] adapt_timeout_o,
  output logic [2:0]  tap1_step_o,
  output logic [2:0]  tap2_step_o,
  output logic [2:0]  thr_step_o,
  output logic [11:0] tap_depth_o,
  output logic [11:0] thr_depth_o,
  output logic [11:0] ctle_window_o,
  output logic [15:0] dead_zone_o,

  // counters
  input  logic [31:0] errors_i,
  input  logic [31:0] bits_i,
  input  logic [31:0] words_i
);

  logic        run_q, restart_q, prbs_clear_q;
  logic [7:0]  override_q;
  logic [15:0] cm_wait_q, dcc_wait_q, cal_timeout_q, adapt_min_q, adapt_timeout_q, dead_zone_q;
  logic [7:0]  cal_window_q;
  logic [2:0]  tap1_step_q, tap2_step_q, thr_step_q;
  logic [11:0] tap_depth_q, thr_depth_q, ctle_window_q;
  logic [15:0] errors_high_q, bits_low_q, bits_high_q, words_high_q;
  logic [15:0] rdata_q, rdata_d;
  logic [15:0] trim_de, trim_do, trim_ee, trim_eo, errors_low, words_low;

  // code writes, which also set the code's override
  always_comb begin
    code_write_o = '0;
    if (we_i) begin
      case (addr_i)
        AddrCtle:   code_write_o[0] = 1'b1;
        AddrTap1:   code_write_o[1] = 1'b1;
        AddrTap2:   code_write_o[2] = 1'b1;
        AddrThr:    code_write_o[3] = 1'b1;
        AddrTrimDe: code_write_o[4] = 1'b1;
        AddrTrimDo: code_write_o[5] = 1'b1;
        AddrTrimEe: code_write_o[6] = 1'b1;
        AddrTrimEo: code_write_o[7] = 1'b1;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_q           <= 1'b1;
      restart_q       <= 1'b0;
      prbs_clear_q    <= 1'b0;
      override_q      <= '0;
      cm_wait_q       <= CmWaitReset;
      dcc_wait_q      <= DccWaitReset;
      cal_window_q    <= CalWindowReset;
      cal_timeout_q   <= CalTimeoutReset;
      adapt_min_q     <= AdaptMinReset;
      adapt_timeout_q <= AdaptTimeoutReset;
      tap1_step_q     <= Tap1StepReset;
      tap2_step_q     <= Tap2StepReset;
      thr_step_q      <= ThrStepReset;
      tap_depth_q     <= TapDepthReset;
      thr_depth_q     <= ThrDepthReset;
      ctle_window_q   <= CtleWindowReset;
      dead_zone_q     <= CtleDeadZoneReset;
    end else begin
      restart_q    <= 1'b0;
      prbs_clear_q <= 1'b0;
      override_q   <= override_q | code_write_o;

      if (we_i) begin
        case (addr_i)
          AddrControl: begin
            run_q        <= wdata_i[0];
            restart_q    <= wdata_i[1];
            prbs_clear_q <= wdata_i[2];
          end
          AddrOverride:     override_q      <= wdata_i[7:0];
          AddrCmWait:       cm_wait_q       <= wdata_i;
          AddrDccWait:      dcc_wait_q      <= wdata_i;
          AddrCalWindow:    cal_window_q    <= wdata_i[7:0];
          AddrCalTimeout:   cal_timeout_q   <= wdata_i;
          AddrAdaptMin:     adapt_min_q     <= wdata_i;
          AddrAdaptTimeout: adapt_timeout_q <= wdata_i;
          AddrStep: begin
            tap1_step_q <= wdata_i[2:0];
            tap2_step_q <= wdata_i[6:4];
            thr_step_q  <= wdata_i[10:8];
          end
          AddrTapDepth:     tap_depth_q     <= wdata_i[11:0];
          AddrThrDepth:     thr_depth_q     <= wdata_i[11:0];
          AddrCtleWindow:   ctle_window_q   <= wdata_i[11:0];
          AddrCtleDeadZone: dead_zone_q     <= wdata_i;
          default: ;
        endcase
      end
    end
  end

  assign trim_de    = {9'd0, to_sign_magnitude(trims_i[6:0])};
  assign trim_do    = {9'd0, to_sign_magnitude(trims_i[13:7])};
  assign trim_ee    = {9'd0, to_sign_magnitude(trims_i[20:14])};
  assign trim_eo    = {9'd0, to_sign_magnitude(trims_i[27:21])};
  assign errors_low = errors_i[15:0];
  assign words_low  = words_i[15:0];

  // read data, one word clock after the address
  always_comb begin
    case (addr_i)
      AddrControl:      rdata_d = {15'd0, run_q};
      AddrStatus:       rdata_d = {4'd0, saturated_i, fail_i, state_i == StFail, trained_i, state_i};
      AddrOverride:     rdata_d = {8'd0, override_q};
      AddrCtle:         rdata_d = {12'd0, ctle_i};
      AddrTap1:         rdata_d = {10'd0, tap1_i};
      AddrTap2:         rdata_d = {11'd0, tap2_i};
      AddrThr:          rdata_d = {11'd0, thr_i};
      AddrTrimDe:       rdata_d = trim_de;
      AddrTrimDo:       rdata_d = trim_do;
      AddrTrimEe:       rdata_d = trim_ee;
      AddrTrimEo:       rdata_d = trim_eo;
      AddrCmWait:       rdata_d = cm_wait_q;
      AddrDccWait:      rdata_d = dcc_wait_q;
      AddrCalWindow:    rdata_d = {8'd0, cal_window_q};
      AddrCalTimeout:   rdata_d = cal_timeout_q;
      AddrAdaptMin:     rdata_d = adapt_min_q;
      AddrAdaptTimeout: rdata_d = adapt_timeout_q;
      AddrStep:         rdata_d = {5'd0, thr_step_q, 1'b0, tap2_step_q, 1'b0, tap1_step_q};
      AddrTapDepth:     rdata_d = {4'd0, tap_depth_q};
      AddrThrDepth:     rdata_d = {4'd0, thr_depth_q};
      AddrCtleWindow:   rdata_d = {4'd0, ctle_window_q};
      AddrCtleDeadZone: rdata_d = dead_zone_q;
      AddrErrorsLow:    rdata_d = errors_low;
      AddrErrorsHigh:   rdata_d = errors_high_q;
      AddrBitsLow:      rdata_d = bits_low_q;
      AddrBitsHigh:     rdata_d = bits_high_q;
      AddrWordsLow:     rdata_d = words_low;
      AddrWordsHigh:    rdata_d = words_high_q;
      default:          rdata_d = '0;
    endcase
  end

  // a cycle at a low half holds the rest of its counters, so a 32-bit pair reads whole
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q       <= '0;
      errors_high_q <= '0;
      bits_low_q    <= '0;
      bits_high_q   <= '0;
      words_high_q  <= '0;
    end else begin
      rdata_q <= rdata_d;
      if (addr_i == AddrErrorsLow) begin
        errors_high_q <= errors_i[31:16];
        bits_low_q    <= bits_i[15:0];
        bits_high_q   <= bits_i[31:16];
      end
      if (addr_i == AddrWordsLow) words_high_q <= words_i[31:16];
    end
  end

  assign rdata_o         = rdata_q;
  assign run_o           = run_q;
  assign restart_o       = restart_q;
  assign prbs_clear_o    = prbs_clear_q;
  assign override_o      = override_q;
  assign cm_wait_o       = cm_wait_q;
  assign dcc_wait_o      = dcc_wait_q;
  assign cal_window_o    = cal_window_q;
  assign cal_timeout_o   = cal_timeout_q;
  assign adapt_min_o     = adapt_min_q;
  assign adapt_timeout_o = adapt_timeout_q;
  assign tap1_step_o     = tap1_step_q;
  assign tap2_step_o     = tap2_step_q;
  assign thr_step_o      = thr_step_q;
  assign tap_depth_o     = tap_depth_q;
  assign thr_depth_o     = thr_depth_q;
  assign ctle_window_o   = ctle_window_q;
  assign dead_zone_o     = dead_zone_q;

endmodule
