// Lock and loss-of-lock detector

`timescale 1ns / 1ps

module lock_detect #(
    parameter int LOCK_CYCLES  = 32,
    parameter int LOCK_LIMIT   = 2,
    parameter int WIDE_LIMIT   = 6,
    parameter int WIDE_CYCLES  = 16,
    parameter int SAT_CYCLES   = 4,
    parameter int BLANK_CYCLES = 128,
    parameter int MOVE_BLANK_CYCLES = 32,
    parameter int SETTLE_CYCLES = 256,
    parameter int SETTLE_LIMIT  = 20
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic signed [7:0] error,
    input  logic              saturated,
    input  logic              update,
    input  logic              clear,
    input  logic              freeze,
    input  logic              moved,
    output logic              locked,
    output logic              loss
);

    logic [5:0] near_count;
    logic [4:0] wide_count;
    logic [2:0] sat_count;
    logic [7:0] blank;
    logic [8:0] settle;
    logic [7:0] magnitude;
    logic       near;
    logic       wide;

    assign magnitude = error < 0 ? 8'(-error) : 8'(error);
    assign near      = !saturated && magnitude <= 8'(LOCK_LIMIT);
    assign wide      = saturated || magnitude > (settle != 0 ? 8'(SETTLE_LIMIT) : 8'(WIDE_LIMIT));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            near_count <= '0;
            wide_count <= '0;
            sat_count  <= '0;
            blank      <= '0;
            settle     <= '0;
            locked     <= 1'b0;
            loss       <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (clear) begin
                near_count <= '0;
                wide_count <= '0;
                sat_count  <= '0;
                blank      <= 8'(BLANK_CYCLES);
                settle     <= '0;
                locked     <= 1'b0;
            end else if (!freeze) begin
                if (blank != 0)
                    blank <= blank - 8'd1;

                // Blank loss after a band move, then count only errors past
                // SETTLE_LIMIT until the lock window holds again. A band step
                // 16 codes off leaves a residual of up to 20 steps that the
                // loop takes about 130 cycles to remove.
                if (moved) begin
                    wide_count <= '0;
                    sat_count  <= '0;
                    settle     <= 9'(SETTLE_CYCLES);
                    if (blank < 8'(MOVE_BLANK_CYCLES))
                        blank <= 8'(MOVE_BLANK_CYCLES);
                end else if (settle != 0) begin
                    if (update && near && near_count == 6'(LOCK_CYCLES - 1))
                        settle <= '0;
                    else
                        settle <= settle - 9'd1;
                end

                if (update) begin
                    // Count samples inside the lock window, from the move on
                    if (!near || moved)
                        near_count <= '0;
                    else if (near_count != 6'(LOCK_CYCLES))
                        near_count <= near_count + 6'd1;

                    if (!locked && near && near_count == 6'(LOCK_CYCLES - 1))
                        locked <= 1'b1;

                    // Count wide and saturated samples once the pull-in is over
                    if (locked && blank == 0 && !moved) begin
                        wide_count <= wide ? wide_count + 5'd1 : '0;
                        sat_count  <= saturated ? sat_count + 3'd1 : '0;
                        if ((wide && wide_count == 5'(WIDE_CYCLES - 1))
                                || (saturated && sat_count == 3'(SAT_CYCLES - 1))) begin
                            locked     <= 1'b0;
                            loss       <= 1'b1;
                            near_count <= '0;
                            wide_count <= '0;
                            sat_count  <= '0;
                        end
                    end
                end
            end
        end
    end

endmodule
