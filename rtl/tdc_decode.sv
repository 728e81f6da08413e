// TDC word decoder

`timescale 1ns / 1ps

module tdc_decode (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic [39:0]       tdc_q,
    input  logic              tdc_sign,
    input  logic [5:0]        target,
    output logic signed [7:0] error,
    output logic              saturated,
    output logic              ref_led,
    output logic              strobe
);

    logic [5:0]        ones;
    logic signed [7:0] magnitude;
    logic signed [7:0] offset;

    // Count ones, so a bubble costs one step at most
    always_comb begin
        ones = '0;
        for (int i = 0; i < 40; i++)
            ones = ones + {5'd0, tdc_q[i]};
    end

    assign magnitude = {2'b00, ones};
    assign offset    = {2'b00, target};

    // Capture half a period after the rising edge, when the TDC has settled
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            error     <= '0;
            saturated <= 1'b0;
            ref_led   <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            error     <= tdc_sign ? magnitude - offset : -magnitude - offset;
            saturated <= ones == 6'd40;
            ref_led   <= tdc_sign;
            strobe    <= ~strobe;
        end
    end

endmodule
