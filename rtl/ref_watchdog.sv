// Reference-loss watchdog

`timescale 1ns / 1ps

module ref_watchdog #(
    parameter int LIMIT = 8
) (
    input  logic clk_ref,
    input  logic clk_div,
    input  logic rst_n,
    output logic ref_lost
);

    logic       toggle;
    logic [2:0] seen;
    logic [3:0] count;

    // Toggle on every reference edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    // Count divider cycles without a toggle; seen[1:0] synchronise it
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            seen     <= '0;
            count    <= '0;
            ref_lost <= 1'b0;
        end else begin
            seen <= {seen[1:0], toggle};
            if (seen[2] != seen[1]) begin
                count    <= '0;
                ref_lost <= 1'b0;
            end else if (count != 4'(LIMIT)) begin
                count <= count + 4'd1;
                if (count == 4'(LIMIT - 1))
                    ref_lost <= 1'b1;
            end
        end
    end

endmodule
