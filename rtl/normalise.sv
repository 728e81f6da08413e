// Loop-gain normalisation and band-step measurement

`timescale 1ns / 1ps

module normalise #(
    parameter int STEP         = 32,
    parameter int PAIRS        = 8,
    parameter int PULSES       = 8,
    parameter int LIFT         = 6,
    parameter int GAIN_NOMINAL = 287
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic [5:0]        band_lock,
    input  logic [7:0]        fine_lock,
    input  logic [7:0]        bandstep_prior,
    input  logic signed [7:0] error,
    input  logic              saturated,
    input  logic              sample,
    output logic [5:0]        band,
    output logic [7:0]        fine,
    output logic              active,
    output logic              done,
    output logic [10:0]       k,
    output logic [7:0]        bandstep,
    output logic              fail
);

    // k = G_nom / G in Q3.8, with G_nom in Q0.10 and G = acc / (STEP x 4 x PAIRS)
    localparam int K_NUMERATOR = GAIN_NOMINAL * STEP * PAIRS;
    localparam int HALF_STEP   = STEP / 2;
    localparam int REACH       = STEP + LIFT;
    localparam int RISE        = 3 * HALF_STEP + LIFT;
    localparam int K_MIN       = 64;
    localparam int K_MAX       = 1024;
    localparam int STEP_SCALE  = 2 * STEP * PAIRS / PULSES;

    typedef enum logic [2:0] {
        IDLE,
        FINE_STEPS,
        BAND_STEPS,
        LEAD_OUT,
        TAIL,
        DIVIDE_GAIN,
        DIVIDE_STEP
    } state_t;

    typedef enum logic [2:0] {
        NONE,
        FINE_UP,
        FINE_DOWN,
        BAND_UP,
        BAND_DOWN
    } tag_t;

    state_t             state;
    tag_t               tag_now;
    tag_t               tag_before;
    logic [5:0]         index;
    logic [2:0]         slot;
    logic [1:0]         creep;
    logic [1:0]         creep_next;
    logic               tail_wait;
    logic               band_free;
    logic signed [7:0]  error_before;
    logic signed [12:0] fine_sum;
    logic signed [12:0] band_sum;
    logic signed [12:0] drop;
    logic               spoilt;

    logic               divide_start;
    logic [19:0]        numerator;
    logic [11:0]        denominator;
    logic [19:0]        quotient;
    logic               divide_done;
    logic [5:0]         next_index;
    logic               fine_free;
    logic [1:0]         pulse_phase;
    logic [11:0]        band_size;
    logic [7:0]         fine_down;
    logic [7:0]         fine_up;
    logic [7:0]         fine_lead;
    logic [8:0]         below;
    logic [8:0]         above;
    logic [8:0]         lead;
    logic [9:0]         rise;
    logic [6:0]         half_prior;
    logic [5:0]         creeps;
    logic [7:0]         fine_rise;

    divider #(
        .NUMERATOR_BITS  (20),
        .DENOMINATOR_BITS(12)
    ) u_divider (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .start      (divide_start),
        .numerator  (numerator),
        .denominator(denominator),
        .quotient   (quotient),
        .done       (divide_done)
    );

    assign drop       = 13'(error_before) - 13'(error);
    assign next_index  = index + 6'd1;
    assign pulse_phase = 2'(next_index - 6'd1);
    assign band_size   = band_sum < 0 ? 12'(-band_sum) : 12'(band_sum);
    assign fine_free  = fine_lock >= 8'(STEP) && fine_lock <= 8'(255 - STEP);

    // Clamp the full test steps to the fine range. The held code dithers by
    // one code, so a run that starts exactly STEP from a rail would wrap.
    assign below     = {1'b0, fine_lock} - 9'(STEP);
    assign above     = {1'b0, fine_lock} + 9'(STEP);
    assign lead      = {1'b0, fine_lock} - 9'(REACH);
    assign rise      = {2'b0, fine_lock} + 10'(RISE) - {3'b0, half_prior} + {4'b0, creeps};
    assign fine_down = below[8] ? 8'd0 : below[7:0];
    assign fine_up   = above[8] ? 8'd255 : above[7:0];
    assign fine_lead = lead[8] ? 8'd0 : lead[7:0];
    assign fine_rise = rise[9] ? 8'd0 : rise[8] ? 8'd255 : rise[7:0];

    // Centre the band pulses on the lock point by the band step in use, or
    // place them D/2 above it when there is none, as for a step of 2D, and
    // take back the creep codes of the fine steps
    assign creeps     = creep[1] ? 6'(8 * (PAIRS - 1)) : creep[0] ? 6'(4 * (PAIRS - 1)) : 6'd0;
    assign half_prior = band_free && bandstep_prior != 8'd0 ? bandstep_prior[7:1] : 7'(STEP);

    // Size the creep code from the phase that the first two fine steps moved
    // (about 64 G). The swing itself drifts the phase up by up to 6 G^2 steps
    // a group, because the divider period is the inverse of the frequency,
    // which is creep enough from G = 0.25 up, where the room is smallest.
    // Below that the creep code (4 x creep codes below c) moves the phase 3.5
    // to 7 steps over the run.
    always_comb begin
        if (index != 6'd0)
            creep_next = creep;
        else if (fine_sum >= 13'sd16)
            creep_next = 2'd0;
        else if (fine_sum >= 13'sd8)
            creep_next = 2'd1;
        else
            creep_next = 2'd2;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            tag_now      <= NONE;
            tag_before   <= NONE;
            index        <= '0;
            slot         <= '0;
            creep        <= '0;
            tail_wait    <= 1'b0;
            band_free    <= 1'b0;
            error_before <= '0;
            fine_sum     <= '0;
            band_sum     <= '0;
            spoilt       <= 1'b0;
            band         <= '0;
            fine         <= '0;
            active       <= 1'b0;
            done         <= 1'b0;
            k            <= 11'd256;
            bandstep     <= '0;
            fail         <= 1'b0;
            divide_start <= 1'b0;
            numerator    <= '0;
            denominator  <= '0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;

            // Sum the phase change that each test code caused two edges later
            error_before <= error;
            tag_before   <= tag_now;
            case (tag_before)
                FINE_UP:   fine_sum <= fine_sum + drop;
                FINE_DOWN: fine_sum <= fine_sum - drop;
                BAND_UP:   band_sum <= band_sum + drop;
                BAND_DOWN: band_sum <= band_sum - drop;
                default: ;
            endcase
            if (tag_before != NONE && (saturated || !sample))
                spoilt <= 1'b1;

            case (state)
                IDLE: begin
                    if (start && !fine_free) begin
                        k        <= 11'(K_MAX);
                        fail     <= 1'b1;
                        bandstep <= bandstep_prior;
                        done     <= 1'b1;
                    end else if (start) begin
                        fine_sum  <= '0;
                        band_sum  <= '0;
                        spoilt    <= 1'b0;
                        fail      <= 1'b0;
                        index     <= '0;
                        slot      <= '0;
                        band_free <= band_lock != 6'd0 && band_lock != 6'd63;
                        band      <= band_lock;
                        fine      <= fine_lead;
                        tag_now   <= NONE;
                        active    <= 1'b1;
                        state     <= FINE_STEPS;
                    end
                end

                // After a lead-in of D + LIFT below the lock code, groups of fine
                // steps +D, +D, -D, -D swing the phase from (D + LIFT) G above the
                // lock point to (D - LIFT) G below it. The TDC saturates 20 steps
                // above lock but reads its zero-lag word 13 or more below it, so
                // the swing stays on the reference-leading side. An unmeasured
                // creep code after each group lets the phase climb through a bin.
                // A rise then leaves the phase half the expected band pulse above
                // lock, where the band pulses start, since a pulse moves the phase
                // down by (band step - D) G. Without a band to test, the run goes
                // straight to the lead-out.
                FINE_STEPS: begin
                    slot <= slot == 3'd4 ? 3'd0 : slot + 3'd1;
                    if (slot < 3'd2) begin
                        fine    <= fine_up;
                        tag_now <= FINE_UP;
                    end else if (slot < 3'd4) begin
                        fine    <= fine_down;
                        tag_now <= FINE_DOWN;
                    end else if (next_index < 6'(PAIRS)) begin
                        index   <= next_index;
                        creep   <= creep_next;
                        fine    <= fine_lock - {4'b0, creep_next, 2'b0};
                        tag_now <= NONE;
                    end else begin
                        index   <= band_free ? 6'd0 : 6'(4 * PULSES);
                        fine    <= fine_rise;
                        tag_now <= NONE;
                        state   <= BAND_STEPS;
                    end
                end

                // Band pulses b+1 and b-1 with the fine code moved D against them.
                // One code more after each pair lets the phase creep a few TDC
                // steps over the run, so the TDC quantisation averages out instead
                // of biasing the sum.
                BAND_STEPS: begin
                    index <= next_index;
                    if (next_index > 6'(4 * PULSES)) begin
                        band    <= band_lock;
                        fine    <= fine_lock + 8'(HALF_STEP);
                        tag_now <= NONE;
                        state   <= LEAD_OUT;
                    end else begin
                        case (pulse_phase)
                            2'd0: begin
                                band    <= band_lock + 6'd1;
                                fine    <= fine_down;
                                tag_now <= BAND_UP;
                            end
                            2'd2: begin
                                band    <= band_lock - 6'd1;
                                fine    <= fine_up;
                                tag_now <= BAND_DOWN;
                            end
                            2'd3: begin
                                band    <= band_lock;
                                fine    <= fine_lock + 8'd1;
                                tag_now <= NONE;
                            end
                            default: begin
                                band    <= band_lock;
                                fine    <= fine_lock;
                                tag_now <= NONE;
                            end
                        endcase
                    end
                end

                // Return the phase to the lock point
                LEAD_OUT: begin
                    band      <= band_lock;
                    fine      <= fine_lock;
                    tail_wait <= 1'b1;
                    state     <= TAIL;
                end

                // Wait for the last sample, then divide
                TAIL: begin
                    tail_wait <= 1'b0;
                    if (!tail_wait) begin
                        if (fine_sum <= 0) begin
                            k        <= 11'(K_MAX);
                            fail     <= 1'b1;
                            bandstep <= bandstep_prior;
                            active   <= 1'b0;
                            done     <= 1'b1;
                            state    <= IDLE;
                        end else begin
                            numerator    <= 20'(K_NUMERATOR) + 20'(fine_sum[12:1]);
                            denominator  <= fine_sum[11:0];
                            divide_start <= 1'b1;
                            state        <= DIVIDE_GAIN;
                        end
                    end
                end

                // Clamp k to 1/4 to 4
                DIVIDE_GAIN: begin
                    if (divide_done) begin
                        if (quotient < 20'(K_MIN)) begin
                            k    <= 11'(K_MIN);
                            fail <= 1'b1;
                        end else if (quotient > 20'(K_MAX)) begin
                            k    <= 11'(K_MAX);
                            fail <= 1'b1;
                        end else begin
                            k    <= quotient[10:0];
                            fail <= spoilt;
                        end

                        if (band_free) begin
                            numerator    <= 20'(band_size) * 20'(STEP_SCALE) + 20'(fine_sum[12:1]);
                            divide_start <= 1'b1;
                            state        <= DIVIDE_STEP;
                        end else begin
                            bandstep <= bandstep_prior;
                            active   <= 1'b0;
                            done     <= 1'b1;
                            state    <= IDLE;
                        end
                    end
                end

                // Convert to a band step, D + band sum x STEP_SCALE / fine sum
                DIVIDE_STEP: begin
                    if (divide_done) begin
                        if (band_sum >= 0)
                            bandstep <= quotient > 20'(255 - STEP) ? 8'd255 : 8'(quotient) + 8'(STEP);
                        else if (quotient < 20'(STEP))
                            bandstep <= 8'(STEP) - 8'(quotient);
                        else
                            bandstep <= bandstep_prior;
                        active <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
