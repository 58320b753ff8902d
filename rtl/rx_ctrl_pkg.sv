package rx_ctrl_pkg;

  // sequencer states, as read in the status register
  typedef enum logic [3:0] {
    StReset       = 4'd0,
    StCmWait      = 4'd1,
    StDccWait     = 4'd2,
    StCalFirst    = 4'd3,
    StAdaptFirst  = 4'd4,
    StCalSecond   = 4'd5,
    StAdaptSecond = 4'd6,
    StTrained     = 4'd7,
    StFail        = 4'd8
  } state_e;

  typedef enum logic [1:0] {
    FailNone         = 2'd0,
    FailCalTimeout   = 2'd1,
    FailAdaptTimeout = 2'd2,
    FailCalSaturated = 2'd3
  } fail_e;

  // register addresses
  localparam logic [4:0] AddrControl      = 5'h00;
  localparam logic [4:0] AddrStatus       = 5'h01;
  localparam logic [4:0] AddrOverride     = 5'h02;
  localparam logic [4:0] AddrCtle         = 5'h03;
  localparam logic [4:0] AddrTap1         = 5'h04;
  localparam logic [4:0] AddrTap2         = 5'h05;
  localparam logic [4:0] AddrThr          = 5'h06;
  localparam logic [4:0] AddrTrimDe       = 5'h07;
  localparam logic [4:0] AddrTrimDo       = 5'h08;
  localparam logic [4:0] AddrTrimEe       = 5'h09;
  localparam logic [4:0] AddrTrimEo       = 5'h0A;
  localparam logic [4:0] AddrCmWait       = 5'h0B;
  localparam logic [4:0] AddrDccWait      = 5'h0C;
  localparam logic [4:0] AddrCalWindow    = 5'h0D;
  localparam logic [4:0] AddrCalTimeout   = 5'h0E;
  localparam logic [4:0] AddrAdaptMin     = 5'h0F;
  localparam logic [4:0] AddrAdaptTimeout = 5'h10;
  localparam logic [4:0] AddrStep         = 5'h11;
  localparam logic [4:0] AddrTapDepth     = 5'h12;
  localparam logic [4:0] AddrThrDepth     = 5'h13;
  localparam logic [4:0] AddrCtleWindow   = 5'h14;
  localparam logic [4:0] AddrCtleDeadZone = 5'h15;
  localparam logic [4:0] AddrErrorsLow    = 5'h16;
  localparam logic [4:0] AddrErrorsHigh   = 5'h17;
  localparam logic [4:0] AddrBitsLow      = 5'h18;
  localparam logic [4:0] AddrBitsHigh     = 5'h19;
  localparam logic [4:0] AddrWordsLow     = 5'h1A;
  localparam logic [4:0] AddrWordsHigh    = 5'h1B;

  // 898 x 64 words is 735 us, five time constants of the coupling capacitors through rx_term at rppd wcs
  localparam logic [15:0] CmWaitReset       = 16'd898;
  localparam logic [15:0] DccWaitReset      = 16'd64;
  localparam logic [7:0]  CalWindowReset    = 8'd16;
  localparam logic [15:0] CalTimeoutReset   = 16'd12288;
  localparam logic [15:0] AdaptMinReset     = 16'd4096;
  localparam logic [15:0] AdaptTimeoutReset = 16'd32768;
  localparam logic [2:0]  Tap1StepReset     = 3'd1;
  localparam logic [2:0]  Tap2StepReset     = 3'd1;
  localparam logic [2:0]  ThrStepReset      = 3'd1;
  localparam logic [11:0] TapDepthReset     = 12'd64;
  localparam logic [11:0] ThrDepthReset     = 12'd16;
  localparam logic [11:0] CtleWindowReset   = 12'd512;
  localparam logic [15:0] CtleDeadZoneReset = 16'd2304;

  // codes at reset
  localparam logic [3:0] CtleReset = 4'd0;
  localparam logic [5:0] Tap1Reset = 6'd0;
  localparam logic [4:0] Tap2Reset = 5'd0;
  localparam logic [4:0] ThrReset  = 5'd0;

  // words skipped after a code change before the slicers are counted again
  localparam int unsigned SettleWords = 4;

  // trims are held in two's complement and cross the ports in sign and magnitude
  function automatic logic [6:0] to_sign_magnitude(logic [6:0] trim);
    return trim[6] ? {1'b1, 6'(-$signed(trim))} : trim;
  endfunction

  // negative zero reads as zero
  function automatic logic [6:0] from_sign_magnitude(logic [6:0] code);
    return code[6] ? 7'(-$signed({1'b0, code[5:0]})) : {1'b0, code[5:0]};
  endfunction

endpackage
