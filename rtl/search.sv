// Binary search of band and fine code

`timescale 1ns / 1ps

module search #(
    parameter int UPPER_SAMPLES = 3,
    parameter int LOWER_SAMPLES = 8
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic              probe,
    input  logic signed [7:0] error,
    input  logic              saturated,
    input  logic              ref_led,
    input  logic              sample,
    output logic              align,
    output logic [5:0]        band,
    output logic [7:0]        fine,
    output logic              done,
    output logic              slow
);

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        OBSERVE
    } state_t;

    state_t            state;
    logic [9:0]        code;
    logic [3:0]        bit_index;
    logic              probing;
    logic [3:0]        count;
    logic [3:0]        window;
    logic signed [7:0] first;
    logic              in_range;
    logic              saturation_seen;
    logic              saturation_slow;
    logic              verdict;

    // Search band[5:0] with fine at mid-scale, then fine[7:4]
    assign band = code[9:4];
    assign fine = bit_index >= 4'd4 ? 8'd128 : {code[3:0], 4'b1000};

    assign window = (probing || bit_index >= 4'd2) ? 4'(UPPER_SAMPLES) : 4'(LOWER_SAMPLES);

    // Decide by the direction of saturation, else by the sign of the drift.
    // Saturated samples before the first one in range count at their clipped
    // value (+20 or -60 at target 20), because the re-alignment offset alone can saturate
    // them, so a window that comes into range is decided by its drift.
    always_comb begin
        if (saturated)
            verdict = ref_led;
        else if (saturation_seen)
            verdict = saturation_slow;
        else
            verdict = error > first;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            code            <= 10'b10_0000_0000;
            bit_index       <= 4'd9;
            probing         <= 1'b0;
            count           <= '0;
            first           <= '0;
            in_range        <= 1'b0;
            saturation_seen <= 1'b0;
            saturation_slow <= 1'b0;
            align           <= 1'b0;
            done            <= 1'b0;
            slow            <= 1'b0;
        end else begin
            align <= 1'b0;
            done  <= 1'b0;

            if (start || probe) begin
                if (start) begin
                    code      <= 10'b10_0000_0000;
                    bit_index <= 4'd9;
                end
                probing <= probe && !start;
                align   <= 1'b1;
                state   <= WAIT;
            end else begin
                case (state)
                    WAIT: begin
                        if (sample) begin
                            first           <= error;
                            in_range        <= !saturated;
                            count           <= 4'd1;
                            saturation_seen <= 1'b0;
                            state           <= OBSERVE;
                        end
                    end

                    OBSERVE: begin
                        if (sample) begin
                            count <= count + 4'd1;
                            if (!saturated) begin
                                in_range <= 1'b1;
                            end else if (in_range) begin
                                saturation_seen <= 1'b1;
                                saturation_slow <= ref_led;
                            end

                            // Keep the bit when the DCO is slow, then try the next
                            if (count == window - 4'd1) begin
                                if (probing) begin
                                    slow  <= verdict;
                                    done  <= 1'b1;
                                    state <= IDLE;
                                end else begin
                                    if (!verdict)
                                        code[bit_index] <= 1'b0;
                                    if (bit_index == 4'd0) begin
                                        slow  <= verdict;
                                        done  <= 1'b1;
                                        state <= IDLE;
                                    end else begin
                                        code[bit_index - 4'd1] <= 1'b1;
                                        bit_index              <= bit_index - 4'd1;
                                        align                  <= 1'b1;
                                        state                  <= WAIT;
                                    end
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
