module rx_ctrl_reset_tb;

  logic        word_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  qde = 'x, qdo = 'x, qee = 'x, qeo = 'x;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;

  logic [15:0] rdata, data, prbs;
  logic        cal, dcc_en, trained;
  logic [3:0]  ctle;
  logic [5:0]  tap1;
  logic [4:0]  tap2, thr;
  logic [6:0]  trim_de, trim_do, trim_ee, trim_eo;

  rx_ctrl dut (
    .word_clk_i (word_clk),
    .rst_ni     (rst_n),
    .qde_i      (qde),
    .qdo_i      (qdo),
    .qee_i      (qee),
    .qeo_i      (qeo),
    .addr_i     (addr),
    .wdata_i    (wdata),
    .we_i       (we),
    .rdata_o    (rdata),
    .data_o     (data),
    .prbs_o     (prbs),
    .cal_o      (cal),
    .dcc_en_o   (dcc_en),
    .trained_o  (trained),
    .ctle_o     (ctle),
    .tap1_o     (tap1),
    .tap2_o     (tap2),
    .thr_o      (thr),
    .trim_de_o  (trim_de),
    .trim_do_o  (trim_do),
    .trim_ee_o  (trim_ee),
    .trim_eo_o  (trim_eo)
  );

  always #6.4 word_clk = ~word_clk;

  // an output counts once if it is unknown at either check
  logic [13:0] unknown;

  task automatic check();
    unknown |= {$isunknown(rdata), $isunknown(data), $isunknown(prbs), $isunknown(cal), $isunknown(dcc_en),
                $isunknown(trained), $isunknown(ctle), $isunknown(tap1), $isunknown(tap2), $isunknown(thr),
                $isunknown(trim_de), $isunknown(trim_do), $isunknown(trim_ee), $isunknown(trim_eo)};
  endtask

  // demux outputs unknown through reset, as at power-up
  initial begin
    unknown = '0;
    repeat (4) @(posedge word_clk);
    #3.2 check();
    qde = '0;
    qdo = '0;
    qee = '0;
    qeo = '0;
    rst_n = 1'b1;
    repeat (8) @(posedge word_clk);
    #3.2 check();
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
