// Behavioural DCO, divider and TDC for the loop benches
`timescale 1ps/1ps

module loop_model #(
    parameter real STEP_PS = 6.0,
    parameter real DIV_LATENCY_PS = 60.0,
    parameter integer SYNC_STAGES = 2,
    parameter integer TDC_TAPS = 40,
    parameter bit DCO_IDLE = 0
) (
    input  logic        clk_ref,
    input  logic        clk_dco_in,
    input  logic        use_dco_in,
    input  logic        clk_div_in,
    input  logic        use_div_in,
    input  logic [1:0]  dco_range,
    input  logic [5:0]  dco_band,
    input  logic [7:0]  dco_fine,
    input  logic [2:0]  div_p,
    input  logic [1:0]  div_s,
    input  logic        div_sync,
    output logic        clk_dco,
    output logic        clk_div,
    output logic [39:0] tdc_q,
    output logic        tdc_sign
);

  // Tuning table written by the bench for its corner
  `include "loop_fit.svh"

  real edge_ps;
  logic clk_count;

  // Oscillator: each half period follows the codes of its start. Edges fall on
  // the nearest picosecond of the exact phase, so rounding never accumulates.
  // An idle oscillator schedules no event, since each event of the logic
  // simulator is a breakpoint of the analog run.
  initial begin
    clk_dco = 1'b0;
    edge_ps = 1.0;
    #1;
    if (!DCO_IDLE)
      forever begin
        edge_ps = edge_ps + 0.5e12 / dco_frequency(dco_range, dco_band, dco_fine);
        #($rtoi(edge_ps + 0.5) - $time) clk_dco = ~clk_dco;
      end
  end

  assign clk_count = use_dco_in ? clk_dco_in : clk_dco;

  // Divider: N = 4P + S edges a period, re-aligned by sync
  integer count;
  integer hold_edges;
  logic   held;
  integer modulus;

  assign modulus = 4 * div_p + div_s;

  initial begin
    clk_div = 1'b0;
    count = 0;
    held = 1'b1;
    hold_edges = 0;
  end

  always @(posedge clk_count) begin
    if (div_sync) begin
      held <= 1'b1;
      hold_edges <= 0;
    end else if (held) begin
      // Release after the synchroniser, first count shortened by its latency
      if (hold_edges + 1 >= SYNC_STAGES) begin
        held <= 1'b0;
        count <= SYNC_STAGES;
      end
      hold_edges <= hold_edges + 1;
    end else if (count + 1 >= modulus) begin
      count <= 0;
      clk_div <= #(DIV_LATENCY_PS) 1'b1;
      clk_div <= #(DIV_LATENCY_PS + 0.5e12 / 250.0e6) 1'b0;
    end else begin
      count <= count + 1;
    end
  end

  // TDC: quantised delay between the two rising edges, sampled by the later one
  logic clk_measured;
  realtime ref_time;
  realtime div_time;
  logic ref_seen;
  logic div_seen;

  initial begin
    tdc_q = '0;
    tdc_sign = 1'b0;
    ref_seen = 1'b0;
    div_seen = 1'b0;
  end

  function automatic logic [39:0] thermometer(input realtime delay_ps);
    integer taps;
    taps = $rtoi(delay_ps / STEP_PS);
    if (taps > TDC_TAPS) taps = TDC_TAPS;
    thermometer = (taps >= 40) ? {40{1'b1}} : ((40'd1 << taps) - 40'd1);
  endfunction

  always @(posedge clk_ref) begin
    if (div_sync) begin
      ref_seen = 1'b0;
      div_seen = 1'b0;
    end else if (div_seen) begin
      tdc_q = thermometer($realtime - div_time);
      tdc_sign = 1'b0;
      div_seen = 1'b0;
    end else begin
      ref_time = $realtime;
      ref_seen = 1'b1;
    end
  end

  assign clk_measured = use_div_in ? clk_div_in : clk_div;

  always @(posedge clk_measured) begin
    if (ref_seen) begin
      tdc_q = thermometer($realtime - ref_time);
      tdc_sign = 1'b1;
      ref_seen = 1'b0;
    end else if (!div_sync) begin
      div_time = $realtime;
      div_seen = 1'b1;
    end
  end

endmodule
