// PI loop filter

`timescale 1ns / 1ps

module loop_filter #(
    parameter int CALM_CYCLES = 8,
    parameter int MOVE_CYCLES = 32
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic signed [7:0] error,
    input  logic              saturated,
    input  logic              update,
    input  logic              hold,
    input  logic              load,
    input  logic [7:0]        load_code,
    input  logic              shift_down,
    input  logic              shift_up,
    input  logic [7:0]        shift_codes,
    input  logic [10:0]       k,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    output logic [7:0]        fine
);

    // The integrator holds the fine code with 22 fractional bits, enough for
    // the smallest step (ki x k x 1 = 2^-10 code at k = 1/4).
    localparam int FRAC = 22;
    localparam logic signed [35:0] TOP  = 36'sd1 <<< (FRAC + 8);
    localparam logic signed [35:0] HALF = 36'sd1 <<< (FRAC - 1);

    logic signed [35:0] integrator;
    logic               boost;
    logic [5:0]         calm;
    logic [5:0]         calm_limit;
    logic [9:0]         residue;

    logic               boosted;
    logic [8:0]         kp_now;
    logic [11:0]        ki_now;
    logic signed [19:0] scaled;
    logic signed [35:0] proportional;
    logic signed [35:0] step;
    logic signed [35:0] shift;
    logic signed [35:0] sum;
    logic signed [35:0] next_integrator;
    logic signed [35:0] total;
    logic [7:0]         next_fine;
    logic [7:0]         total_code;
    logic [17:0]        average;
    logic [17:0]        next_average;
    logic signed [18:0] average_step;
    logic [10:0]        dither;
    logic [8:0]         held_code;

    // Raise the gains while saturated
    assign boosted = boost | saturated;
    assign kp_now  = boosted ? {kp, 1'b0} : {1'b0, kp};
    assign ki_now  = boosted ? {ki, 4'b0000} : {4'b0000, ki};

    // Scale the error by k (Q3.8), then by kp (Q0.8) and ki (Q0.14)
    assign scaled       = $signed({{12{error[7]}}, error}) * $signed({9'd0, k});
    assign proportional = ($signed({{16{scaled[19]}}, scaled}) * $signed({27'd0, kp_now})) <<< 6;
    assign step         = $signed({{16{scaled[19]}}, scaled}) * $signed({24'd0, ki_now});
    assign shift        = $signed({28'd0, shift_codes}) <<< FRAC;

    // Integrate and clamp to the fine range, which stops wind-up
    always_comb begin
        sum = integrator;
        if (update)
            sum = sum + step;
        if (shift_up)
            sum = sum - shift;
        else if (shift_down)
            sum = sum + shift;

        if (sum < 0)
            next_integrator = '0;
        else if (sum >= TOP)
            next_integrator = TOP - 1;
        else
            next_integrator = sum;

        total = next_integrator + HALF;
        if (update)
            total = total + proportional;

        if (total < 0)
            next_fine = 8'd0;
        else if (total >= TOP)
            next_fine = 8'd255;
        else
            next_fine = total_code;
    end

    assign total_code = total[FRAC +: 8];

    // Average the output over about 32 cycles (8.10 bits). In lock the code
    // dithers between two values while the integrator sits near the rounding
    // threshold, so only the mean output tells the lock frequency.
    assign average_step = $signed({1'b0, next_fine, 10'd0}) - $signed({1'b0, average});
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
        end else if (load) begin
            integrator        <= $signed({28'd0, load_code}) <<< FRAC;
            average           <= {load_code, 10'd0};
            fine              <= load_code;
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
