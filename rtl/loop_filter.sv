// PI loop filter

`timescale 1ns / 1ps

module loop_filter #(
    parameter int CALM_CYCLES    = 8,
    parameter int MOVE_CYCLES    = 32,
    parameter int PULL_IN_CYCLES = 32
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic signed [7:0] error,
    input  logic              saturated,
    input  logic              update,
    input  logic              hold,
    input  logic              load,
    input  logic [10:0]       load_level,
    input  logic              pull_in,
    input  logic              shift_down,
    input  logic              shift_up,
    input  logic [7:0]        shift_codes,
    input  logic [10:0]       k,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    output logic [7:0]        fine,
    output logic [9:0]        level
);

    // The integrator holds the fine code with 22 fractional bits, enough for
    // the smallest step (ki x k x 1 = 2^-10 code at k = 1/4).
    localparam int FRAC = 22;
    localparam logic signed [35:0] TOP  = 36'sd1 <<< (FRAC + 8);

    logic signed [35:0] integrator;
    logic               boost;
    logic [5:0]         calm;
    logic [5:0]         calm_limit;
    logic [9:0]         residue;
    logic [5:0]         pull_in_count;

    logic               boosted;
    logic [26:0]        integral_k;
    logic [26:0]        ki_k;
    logic [26:0]        ki_k_boost;
    logic [26:0]        output_k;
    logic [26:0]        output_k_boost;
    logic signed [35:0] step;
    logic signed [35:0] change;
    logic signed [35:0] shift;
    logic signed [35:0] base;
    logic signed [35:0] sum;
    logic signed [35:0] next_integrator;
    logic signed [35:0] total;
    logic [7:0]         next_fine;
    logic [7:0]         total_code;
    logic               total_clamped;
    logic signed [35:0] carry_in;
    logic [17:0]        average;
    logic [17:0]        next_average;
    logic signed [18:0] average_step;
    logic [10:0]        dither;
    logic [8:0]         held_code;

    // Form the gains times k a cycle ahead, since k and the gains change
    // rarely. The path from the falling-edge capture of e to the fine code has
    // half a period, so it holds one multiply by e and one add.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ki_k          <= '0;
            ki_k_boost    <= '0;
            output_k      <= '0;
            output_k_boost <= '0;
        end else begin
            ki_k           <= 27'(ki) * 27'(k);
            ki_k_boost     <= (27'(ki) * 27'(k)) << 4;
            output_k       <= 27'(ki) * 27'(k) + ((27'(kp) * 27'(k)) << 6);
            output_k_boost <= ((27'(ki) * 27'(k)) << 4) + ((27'(kp) * 27'(k)) << 7);
        end
    end

    // Raise the gains while saturated; kp x k is Q.16 and ki x k is Q.22.
    // During a pull-in the integrator keeps its loaded level. The re-alignment
    // leaves a phase offset of up to about 30 steps, and integrating it while
    // the proportional path removes it would push a good level half a code off.
    assign boosted    = boost | saturated;
    assign integral_k = pull_in_count != '0 ? '0 : boosted ? ki_k_boost : ki_k;
    assign step       = $signed({{28{error[7]}}, error}) * $signed({9'd0, integral_k});
    assign change     = $signed({{28{error[7]}}, error})
                        * $signed({9'd0, boosted ? output_k_boost : output_k});
    assign shift      = $signed({28'd0, shift_codes}) <<< FRAC;

    // Integrate and clamp to the fine range, which stops wind-up. The code is
    // the unclamped sum plus the proportional path, dithered and clamped.
    always_comb begin
        base = integrator;
        if (shift_up)
            base = base - shift;
        else if (shift_down)
            base = base + shift;

        sum = base;
        if (update)
            sum = sum + step;

        if (sum < 0)
            next_integrator = '0;
        else if (sum >= TOP)
            next_integrator = TOP - 1;
        else
            next_integrator = sum;

        total = base + carry_in;
        if (update)
            total = total + change;

        if (total < 0)
            next_fine = 8'd0;
        else if (total >= TOP)
            next_fine = 8'd255;
        else
            next_fine = total_code;
    end

    assign total_code    = total[FRAC +: 8];

    // Integrator as a code with two fractional bits, for relearning the band step
    assign level = integrator[FRAC - 2 +: 10];
    assign total_clamped = total < 0 || total >= TOP;

    // Dither the code by first-order error feedback, so that its mean is the
    // filter output. A rounded code moves only once the proportional path has
    // built half a code, which at high DCO gain leaves several steps of phase
    // error for the slow integrator to remove.
    assign carry_in = $signed({26'd0, residue}) <<< (FRAC - 10);

    // Average the output over about 32 cycles (8.10 bits). In lock the code
    // dithers between two values, so only the mean output tells the lock
    // frequency.
    assign average_step = $signed({1'b0, fine, 10'd0}) - $signed({1'b0, average});
    assign next_average = 18'($signed({1'b0, average}) + (average_step >>> 5));

    // While held, dither the code so that its mean is the averaged output
    assign dither    = {1'b0, residue} + {1'b0, average[9:0]};
    assign held_code = {1'b0, average[17:10]} + {8'd0, dither[10]};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integrator        <= 36'sd128 <<< FRAC;
            average           <= {8'd128, 10'd0};
            fine              <= 8'd128;
            boost             <= 1'b0;
            calm              <= '0;
            calm_limit        <= 6'(CALM_CYCLES - 1);
            residue           <= '0;
            pull_in_count     <= '0;
        end else if (load) begin
            integrator        <= $signed({25'd0, load_level}) <<< (FRAC - 3);
            average           <= {load_level, 7'd0};
            fine              <= load_level[10:3];
            residue           <= {load_level[2:0], 7'd0};
            pull_in_count     <= pull_in ? 6'(PULL_IN_CYCLES) : '0;
            boost             <= 1'b0;
            calm              <= '0;
            calm_limit        <= 6'(CALM_CYCLES - 1);
        end else if (hold) begin
            fine    <= held_code[8] ? 8'd255 : held_code[7:0];
            residue <= dither[9:0];
        end else if (update || shift_up || shift_down) begin
            integrator <= next_integrator;
            fine       <= next_fine;
            average    <= next_average;
            if (!total_clamped)
                residue <= total[FRAC - 1 -: 10];

            // Count the samples of the pull-in, which a band move ends
            if (shift_up || shift_down)
                pull_in_count <= '0;
            else if (update && pull_in_count != '0)
                pull_in_count <= pull_in_count - 6'd1;

            // Raise the gains while saturated and for MOVE_CYCLES samples after a
            // band move, then return after CALM_CYCLES samples in range
            if (shift_up || shift_down) begin
                boost      <= 1'b1;
                calm       <= '0;
                calm_limit <= 6'(MOVE_CYCLES - 1);
            end else if (update) begin
                if (saturated) begin
                    boost      <= 1'b1;
                    calm       <= '0;
                    calm_limit <= 6'(CALM_CYCLES - 1);
                end else if (boost) begin
                    calm <= calm + 6'd1;
                    if (calm == calm_limit)
                        boost <= 1'b0;
                end
            end
        end
    end

endmodule
