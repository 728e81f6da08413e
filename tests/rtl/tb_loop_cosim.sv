// Loop co-simulation top in Icarus alone
`timescale 1ps / 1ps

module tb_loop_cosim #(
    parameter bit DCO_BH = 1,
    parameter bit DIV_BH = 1,
    parameter bit DCO_IDLE = 0,
    parameter int HOLD_CYCLES = 11,
    parameter int STOP_PS = 120000
);

  logic [44:32] din_high;
  logic [31:0]  din_low;
  logic [36:32] dout_high;
  logic [31:0]  dout_low;
  logic [36:0]  dout;
  logic         rst_n;
  logic         clk_ref;
  integer       dco_rises;

  assign dout = {dout_high, dout_low};

  loop_cosim #(
      .MODE(2), .N(12), .RANGE(0), .BAND(32), .FINE(128), .K(256), .DCO_BH(DCO_BH), .DIV_BH(DIV_BH),
      .TDC_BH(1), .STEP_PS(7.0), .DIV_LATENCY_PS(136.7), .REF_START_PS(1100), .REF_FAST_PS(250),
      .START_ERROR(10), .CORRECTIONS(3), .DEAD_LOW(-20), .TRUST_LOW(-14), .ZERO_ERROR(-18),
      .HOLD_CYCLES(HOLD_CYCLES), .DCO_IDLE(DCO_IDLE)
  ) dut (
      .din_high (din_high),
      .din_low  (din_low),
      .dout_high(dout_high),
      .dout_low (dout_low)
  );

  // Reference back through the buffers' delay; no transistor block drives its inputs
  assign #30 clk_ref = dout[35];
  assign din_high = '0;
  assign din_low = {30'b0, clk_ref, rst_n};

  initial begin
    rst_n = 1'b0;
    #1000 rst_n = 1'b1;
  end

  // Report each reference edge, the rise of done and the behavioural DCO clock's rising edges
  always @(posedge clk_ref) $display("ref %0d", $time);
  always @(posedge dout[36]) $display("done %0d", $time);
  initial dco_rises = 0;
  always @(posedge dout[33]) dco_rises = dco_rises + 1;

  initial begin
    #(STOP_PS);
    $display("dco rises %0d", dco_rises);
    $finish;
  end

endmodule
