// Sequential unsigned divider

`timescale 1ns / 1ps

module divider #(
    parameter int NUMERATOR_BITS   = 20,
    parameter int DENOMINATOR_BITS = 12
) (
    input  logic                        clk_ref,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic [NUMERATOR_BITS-1:0]   quotient,
    output logic                        done
);

    localparam int COUNT_BITS = $clog2(NUMERATOR_BITS + 1);

    logic [DENOMINATOR_BITS-1:0] remainder;
    logic [DENOMINATOR_BITS:0]   trial;
    logic [DENOMINATOR_BITS-1:0] difference;
    logic [COUNT_BITS-1:0]       count;
    logic                        busy;

    assign trial      = {remainder, quotient[NUMERATOR_BITS-1]};
    assign difference = DENOMINATOR_BITS'(trial - {1'b0, denominator});

    // Divide one quotient bit a cycle
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            count     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient  <= numerator;
                count     <= COUNT_BITS'(NUMERATOR_BITS);
                busy      <= 1'b1;
            end else if (busy) begin
                if (trial >= {1'b0, denominator}) begin
                    remainder <= difference;
                    quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                end else begin
                    remainder <= trial[DENOMINATOR_BITS-1:0];
                    quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                end
                count <= count - 1'b1;
                if (count == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
