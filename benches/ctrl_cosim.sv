// Co-simulation wrapper of the control logic
//
// ngspice's d_cosim sees the ports of this module in order, each one most
// significant bit first, so the two input ports form one 44-bit vector din and
// the two output ports one 33-bit vector dout. They are split because the Icarus
// shim of ngspice 45 keeps a port in a 32-bit word and hangs on a wider one.
//
//   din[0]      rst_n
//   din[1]      clk_ref
//   din[2]      clk_div
//   din[3]      tdc_sign
//   din[43:4]   tdc_q[39:0]
//
//   dout[1:0]   dco_range
//   dout[7:2]   dco_band
//   dout[15:8]  dco_fine
//   dout[18:16] div_p
//   dout[20:19] div_s
//   dout[21]    div_sync
//   dout[22]    lock
//   dout[30:23] captured error e, two's complement
//   dout[31]    toggles each time a new e is captured
//   dout[32]    cal_fail
//
// The d_cosim instance therefore lists [din43 ... din0] and [dout32 ... dout0].
// After rst_n rises the wrapper writes N, the preset codes and k, then MODE to
// the control register (2 starts preset tracking, 1 starts start-up). With
// REPEAT it writes MODE once more after the first release of sync.

`timescale 1ps / 1ps

module ctrl_cosim #(
    parameter int MODE     = 2,
    parameter int N        = 12,
    parameter int RANGE    = 0,
    parameter int BAND     = 32,
    parameter int FINE     = 128,
    parameter int K        = 256,
    parameter int BANDSTEP = 0,
    parameter bit REPEAT   = 0
) (
    input  logic [43:32] din_high,
    input  logic [31:0]  din_low,
    output logic [32:32] dout_high,
    output logic [31:0]  dout_low
);

    logic [43:0] din;
    logic [32:0] dout;

    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [1:0]  dco_range;
    logic [5:0]  dco_band;
    logic [7:0]  dco_fine;
    logic [2:0]  div_p;
    logic [1:0]  div_s;
    logic        div_sync;
    logic        lock;

    localparam logic [2:0] WRITES = REPEAT ? 3'd5 : 3'd4;

    logic [2:0]  write_index;
    logic        write_access;
    logic [7:0]  write_address [5];
    logic [31:0] write_data [5];

    assign din                 = {din_high, din_low};
    assign {dout_high, dout_low} = dout;

    sustileclock_ctrl dut (
        .clk_ref  (din[1]),
        .rst_n    (din[0]),
        .clk_div  (din[2]),
        .tdc_q    (din[43:4]),
        .tdc_sign (din[3]),
        .dco_range(dco_range),
        .dco_band (dco_band),
        .dco_fine (dco_fine),
        .div_p    (div_p),
        .div_s    (div_s),
        .div_sync (div_sync),
        .lock     (lock),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr)
    );

    assign dout = {dut.u_regs.cal_fail_sticky, dut.u_decode.strobe, dut.u_decode.error,
                   lock, div_sync, div_s, div_p, dco_fine, dco_band, dco_range};

    // Register writes of the bench
    assign write_address[0] = 8'h04;
    assign write_address[1] = 8'h08;
    assign write_address[2] = 8'h0C;
    assign write_address[3] = 8'h00;
    assign write_address[4] = 8'h00;
    assign write_data[0]    = 32'(N);
    assign write_data[1]    = 32'((FINE << 16) | (BAND << 8) | RANGE);
    assign write_data[2]    = 32'((BANDSTEP << 16) | K);
    assign write_data[3]    = 32'(MODE);
    assign write_data[4]    = 32'(MODE);

    // Run each write as an APB setup cycle and an access cycle. The repeated MODE
    // write waits for the release: the divider's counters load P and S only on a
    // prescaler edge while sync is held, and the prescaler stops after the first
    // such edge from reset, before the N written here reaches P and S.
    always_ff @(posedge din[1] or negedge din[0]) begin
        if (!din[0]) begin
            write_index  <= '0;
            write_access <= 1'b0;
            psel         <= 1'b0;
            penable      <= 1'b0;
            pwrite       <= 1'b0;
            paddr        <= '0;
            pwdata       <= '0;
        end else if (write_index < WRITES && !(write_index == 3'd4 && div_sync)) begin
            psel    <= 1'b1;
            pwrite  <= 1'b1;
            paddr   <= write_address[write_index];
            pwdata  <= write_data[write_index];
            penable <= write_access;
            if (write_access)
                write_index <= write_index + 3'd1;
            write_access <= ~write_access;
        end else begin
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
        end
    end

endmodule
