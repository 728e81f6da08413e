// DCO, divider and TDC model for the control-logic testbenches

`timescale 1ps / 1fs

module plant (
    input  logic        clk_ref,
    input  logic [1:0]  dco_range,
    input  logic [5:0]  dco_band,
    input  logic [7:0]  dco_fine,
    input  logic [2:0]  div_p,
    input  logic [1:0]  div_s,
    input  logic        div_sync,
    output logic [39:0] tdc_q,
    output logic        tdc_sign,
    output logic        clk_div
);

    // DCO: bank of 63 unit capacitors on C0, range ratio per coarse step, relative fine LSB
    real f_top        = 6.6e9;
    real range_ratio  = 1.15;
    real cap_unit     = 0.04;
    real fine_gain    = 0.00035;
    real drift        = 1.0;
    int  gap_band     = 64;
    real gap_ratio    = 1.0;

    // TDC and divider
    real step_ps      = 5.0;
    real lock_steps   = 20.5;
    real phase_steps  = 0.0;
    real spread_steps = 0.0;
    int  seed         = 1;
    bit  bubbles      = 1'b0;

    int      divide_by;
    int      count;
    bit      up;
    bit      down;
    realtime up_time;
    realtime down_time;

    function automatic real frequency(input int range, input int band, input int fine);
        return f_top * (range_ratio ** range) / (1.0 + (63 - band) * cap_unit)
               * (1.0 + fine * fine_gain) * drift * (band > gap_band ? gap_ratio : 1.0);
    endfunction

    function automatic real period_ps();
        return 1.0e12 / frequency(dco_range, dco_band, dco_fine);
    endfunction

    // Steps per reference cycle per fine code at the given codes
    function automatic real gain(input int fine);
        return 4000.0 * fine_gain / (1.0 + fine * fine_gain) / step_ps;
    endfunction

    // Quantise an edge distance into the thermometer word
    task automatic measure(input bit ref_first, input real distance_ps);
        int   ones;
        logic [39:0] word;
        ones = $rtoi(distance_ps / step_ps);
        if (ones > 40)
            ones = 40;
        word = '0;
        for (int i = 0; i < ones; i++)
            word[i] = 1'b1;
        if (bubbles && ones > 2 && ones < 39 && $urandom(seed) % 2 == 0) begin
            word[ones - 2] = 1'b0;
            word[ones]     = 1'b1;
        end
        seed++;
        tdc_q    = word;
        tdc_sign = ref_first;
    endtask

    // Divider: after a release, count N DCO cycles from the aligned start
    initial begin
        clk_div = 1'b0;
        forever begin
            wait (div_sync === 1'b0);
            #((lock_steps + phase_steps + spread_steps * (int'($urandom(seed) % 2001) - 1000) / 1000.0)
              * step_ps);
            seed++;
            count     = 0;
            divide_by = 4 * div_p + div_s;
            while (div_sync === 1'b0) begin
                #(period_ps());
                count++;
                if (count == divide_by / 2)
                    clk_div = 1'b0;
                if (count == divide_by && div_sync === 1'b0) begin
                    clk_div   = 1'b1;
                    count     = 0;
                    divide_by = 4 * div_p + div_s;
                end
            end
            clk_div = 1'b0;
        end
    end

    // Tri-state phase detector; the lagging edge samples the delay line
    initial begin
        tdc_q    = '0;
        tdc_sign = 1'b0;
        up       = 1'b0;
        down     = 1'b0;
    end

    always @(posedge clk_ref) begin
        if (div_sync === 1'b0) begin
            if (down) begin
                measure(1'b0, $realtime - down_time);
                down = 1'b0;
            end else if (!up) begin
                up      = 1'b1;
                up_time = $realtime;
            end
        end
    end

    always @(posedge clk_div) begin
        if (div_sync !== 1'b0) begin
        end else if (up) begin
            measure(1'b1, $realtime - up_time);
            up = 1'b0;
        end else if (!down) begin
            down      = 1'b1;
            down_time = $realtime;
        end
    end

    always @(posedge div_sync) begin
        up       = 1'b0;
        down     = 1'b0;
        tdc_q    = '0;
        tdc_sign = 1'b0;
    end

endmodule
