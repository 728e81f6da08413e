// Loop co-simulation top: control logic with optional behavioural blocks
//
// d_cosim takes each port most significant bit first, and a port may hold at
// most 32 bits, so the vectors are split in two.
//
//   din[0]      rst_n
//   din[1]      clk_ref
//   din[2]      clk_div from the transistor divider
//   din[3]      clk_dco from the transistor DCO
//   din[4]      tdc_sign from the transistor TDC
//   din[44:5]   tdc_q[39:0] from the transistor TDC
//
//   dout[32:0]  as ctrl_cosim: range, band, fine, P, S, sync (these six inverted), lock, e,
//               strobe, cal_fail
//   dout[33]    behavioural DCO clock
//   dout[34]    behavioural divider output
//   dout[35]    reference, before the bench's source impedance and buffers
//   dout[36]    done: the reference has reached edge HOLD_CYCLES of its last phase, edge 0 the moved one
//
// The reference is made here so that the bench can set the phase error that a
// run starts from: from the first CORRECTIONS samples of the loop, the next
// rising edge is moved so that the error reads START_ERROR steps.
`timescale 1ps / 1ps

module loop_cosim #(
    parameter int MODE = 2,
    parameter int N = 12,
    parameter int RANGE = 0,
    parameter int BAND = 32,
    parameter int FINE = 128,
    parameter int K = 256,
    parameter int BANDSTEP = 0,
    parameter bit DCO_BH = 1,
    parameter bit DIV_BH = 1,
    parameter bit TDC_BH = 0,
    parameter real STEP_PS = 6.0,
    parameter real DIV_LATENCY_PS = 60.0,
    parameter int REF_START_PS = 2000,
    parameter int REF_FAST_PS = 500,
    parameter int START_ERROR = 10,
    parameter int CORRECTIONS = 0,
    parameter int DEAD_LOW = -60,
    parameter int TRUST_LOW = -60,
    parameter int ZERO_ERROR = -20,
    parameter int HOLD_CYCLES = 0,
    parameter bit REPEAT = 0,
    parameter bit DCO_IDLE = 0
) (
    input  logic [44:32] din_high,
    input  logic [31:0]  din_low,
    output logic [36:32] dout_high,
    output logic [31:0]  dout_low
);

  logic [44:0] din;
  logic [32:0] ctrl_out;
  logic [43:0] ctrl_in;
  logic        clk_dco_bh;
  logic        clk_div_bh;
  logic [39:0] tdc_q_bh;
  logic        tdc_sign_bh;
  logic        clk_div;
  logic [39:0] tdc_q;
  logic        tdc_sign;

  assign din = {din_high, din_low};

  ctrl_cosim #(
      .MODE(MODE), .N(N), .RANGE(RANGE), .BAND(BAND), .FINE(FINE), .K(K), .BANDSTEP(BANDSTEP),
      .REPEAT(REPEAT)
  ) ctrl (
      .din_high (ctrl_in[43:32]),
      .din_low  (ctrl_in[31:0]),
      .dout_high(ctrl_out[32:32]),
      .dout_low (ctrl_out[31:0])
  );

  loop_model #(
      .STEP_PS(STEP_PS), .DIV_LATENCY_PS(DIV_LATENCY_PS), .DCO_IDLE(DCO_IDLE)
  ) model (
      .clk_ref   (din[1]),
      .clk_dco_in(din[3]),
      .use_dco_in(!DCO_BH),
      .clk_div_in(din[2]),
      .use_div_in(!DIV_BH),
      .dco_range (ctrl_out[1:0]),
      .dco_band  (ctrl_out[7:2]),
      .dco_fine  (ctrl_out[15:8]),
      .div_p     (ctrl_out[18:16]),
      .div_s     (ctrl_out[20:19]),
      .div_sync  (ctrl_out[21]),
      .clk_dco   (clk_dco_bh),
      .clk_div   (clk_div_bh),
      .tdc_q     (tdc_q_bh),
      .tdc_sign  (tdc_sign_bh)
  );

  assign clk_div  = DIV_BH ? clk_div_bh : din[2];
  assign tdc_q    = TDC_BH ? tdc_q_bh : din[44:5];
  assign tdc_sign = TDC_BH ? tdc_sign_bh : din[4];
  assign ctrl_in  = {tdc_q, tdc_sign, clk_div, din[1], din[0]};

  // Count releases of sync; with REPEAT the run starts at the second
  integer releases;

  initial releases = 0;

  always @(negedge ctrl_out[21]) releases = releases + 1;

  // Reference with the phase set from the first samples
  logic   ref_out;
  integer shift_ps;
  integer corrected;
  integer error_now;

  // The register writes, the hold of sync and, with REPEAT, the time between the two releases
  // run on a fast reference (half period REF_FAST_PS), which saves simulated time while the
  // loop is still open. Each period is chosen 150 ps after its rising edge, once the logic has
  // taken that edge, so the edge of the last release starts the first 4 ns period.
  logic fast;

  initial begin
    ref_out = 1'b0;
    shift_ps = 0;
    corrected = 0;
    #(REF_START_PS);
    forever begin
      ref_out = 1'b1;
      #150;
      fast = releases < (REPEAT ? 2 : 1) || ctrl_out[21];
      #(fast ? REF_FAST_PS - 150 : 1850);
      ref_out = 1'b0;
      #((fast ? REF_FAST_PS : 2000) + shift_ps);
      shift_ps = 0;
    end
  end

  // Read the sample the filter uses at this edge. A saturated sample is taken 10 steps further
  // out, and one from DEAD_LOW to below TRUST_LOW, in the dead zone around zero lag, as
  // ZERO_ERROR, the error of zero lag with the reference leading. Such a move is only coarse, so
  // give enough CORRECTIONS for a later sample to size the step. A moved edge shows in the sample
  // after next, so the sample between is skipped.
  logic   skip_next;
  integer since_move;
  logic   done;

  initial begin
    skip_next = 1'b0;
    since_move = 0;
    done = 1'b0;
  end

  // Count edges before the move resets the count, so that done rises HOLD_CYCLES edges after
  // the moved edge, once every correction has been read
  always @(posedge din[1]) begin
    if (releases >= (REPEAT ? 2 : 1)) since_move = since_move + 1;
    if (corrected < CORRECTIONS && ctrl.dut.sample && releases >= (REPEAT ? 2 : 1)) begin
      if (skip_next) begin
        skip_next = 1'b0;
      end else begin
        error_now = $signed(ctrl_out[30:23]);
        if (error_now >= 20)
          error_now = 30;
        else if (error_now <= -60)
          error_now = -70;
        else if (error_now >= DEAD_LOW && error_now < TRUST_LOW)
          error_now = ZERO_ERROR;
        if (error_now - START_ERROR > 2 || error_now - START_ERROR < -2) begin
          shift_ps = $rtoi((error_now - START_ERROR) * STEP_PS);
          skip_next = 1'b1;
          since_move = 0;
        end
        corrected = corrected + 1;
      end
    end
    done = HOLD_CYCLES > 0 && corrected >= CORRECTIONS && since_move > HOLD_CYCLES;
  end

  // Report each captured error with the codes then in use, as the run goes
  integer cycle;

  initial cycle = 0;

  always @(ctrl_out[31]) begin
    cycle = cycle + 1;
    $display("cycle %0d at %0.1f ns: e %0d, band %0d, fine %0d, lock %0d", cycle, $realtime / 1000.0,
             $signed(ctrl_out[30:23]), ctrl_out[7:2], ctrl_out[15:8], ctrl_out[22]);
    $fflush;
  end

  // Keep the behavioural DCO clock off the analog side unless a transistor divider needs it.
  // Codes, P, S and sync leave inverted, for the kit inverters that drive the analog ports.
  assign {dout_high, dout_low} = {done, ref_out, clk_div_bh, DIV_BH ? 1'b0 : clk_dco_bh, ctrl_out[32:22],
                                  ~ctrl_out[21:0]};

endmodule
