// Closed-loop testbench of sustileclock_ctrl

`timescale 1ps / 1fs

module tb_ctrl;

    localparam logic [7:0] CONTROL      = 8'h00;
    localparam logic [7:0] N_REQUEST    = 8'h04;
    localparam logic [7:0] PRESET       = 8'h08;
    localparam logic [7:0] PRESET_GAIN  = 8'h0C;
    localparam logic [7:0] LOOP         = 8'h10;
    localparam logic [7:0] STATUS       = 8'h14;
    localparam logic [7:0] CODES        = 8'h18;
    localparam logic [7:0] GAIN         = 8'h1C;
    localparam logic [7:0] TABLE_INDEX  = 8'h20;
    localparam logic [7:0] TABLE_CODES  = 8'h24;
    localparam logic [7:0] TABLE_GAIN   = 8'h28;
    localparam logic [7:0] TABLE_STATUS = 8'h2C;

    localparam int  TRACK      = 7;
    localparam int  HOLD       = 8;
    localparam int  SEARCH     = 4;
    localparam real GAIN_NOMINAL = 287.0 / 1024.0;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    bit          ref_on  = 1'b1;
    logic        clk_div;
    logic [39:0] tdc_q;
    logic        tdc_sign;
    logic [1:0]  dco_range;
    logic [5:0]  dco_band;
    logic [7:0]  dco_fine;
    logic [2:0]  div_p;
    logic [1:0]  div_s;
    logic        div_sync;
    logic        lock;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    string       name;
    int          failures = 0;
    longint      cycle = 0;

    sustileclock_ctrl dut (.*);

    plant u_plant (
        .clk_ref  (clk_ref),
        .dco_range(dco_range),
        .dco_band (dco_band),
        .dco_fine (dco_fine),
        .div_p    (div_p),
        .div_s    (div_s),
        .div_sync (div_sync),
        .tdc_q    (tdc_q),
        .tdc_sign (tdc_sign),
        .clk_div  (clk_div)
    );

    // Reference clock, stopped low when ref_on falls
    always begin
        #2000;
        if (ref_on || clk_ref)
            clk_ref = ~clk_ref;
    end

    always @(posedge clk_ref)
        cycle++;

    // Sample statistics: errors seen while the loop runs
    int  error_peak;
    int  lock_drops;
    int  search_entries;
    bit  watch = 1'b0;

    always @(posedge clk_ref) begin
        if (watch && dut.sample && dut.u_sequencer.state == TRACK) begin
            if (dut.error > error_peak)
                error_peak = dut.error;
            if (-dut.error > error_peak)
                error_peak = -dut.error;
        end
    end

    always @(negedge lock)
        if (watch)
            lock_drops++;

    int  lock_rises_without_ref = 0;
    int  rail_margin;

    always @(posedge lock)
        if (!ref_on)
            lock_rises_without_ref++;

    always @(posedge clk_ref)
        if (watch && dut.search_start)
            search_entries++;

    // Trace of the sequencer, with +trace
    bit trace = 1'b0;
    bit trace_samples = 1'b0;
    initial trace = $test$plusargs("trace");
    initial trace_samples = $test$plusargs("samples");

    // Search windows whose first sample saturated while a later one stayed in
    // range, and how many of them the search decided against the plant
    int  late_windows = 0;
    int  late_wrong = 0;
    bit  first_saturated = 1'b0;
    bit  window_late = 1'b0;
    bit  plant_slow;

    always @(posedge clk_ref) begin
        if (dut.sample && dut.u_search.state == 2'd1) begin
            first_saturated = dut.saturated;
            window_late     = 1'b0;
        end else if (dut.sample && dut.u_search.state == 2'd2) begin
            if (first_saturated && !dut.saturated && !window_late) begin
                late_windows++;
                window_late = 1'b1;
            end
            if (window_late && dut.u_search.count == dut.u_search.window - 4'd1) begin
                plant_slow = u_plant.frequency(dco_range, dco_band, dco_fine)
                             < (4 * div_p + div_s) * 250.0e6;
                if (dut.u_search.verdict != plant_slow)
                    late_wrong++;
                if (trace)
                    $display("    %0d: late window decided slow %0d, plant slow %0d, f %.4f GHz", cycle,
                             dut.u_search.verdict, plant_slow,
                             u_plant.frequency(dco_range, dco_band, dco_fine) / 1.0e9);
            end
        end
    end

    int last_state = -1;

    always @(posedge clk_ref) begin
        #1;
        if (trace) begin
            if (dut.u_sequencer.state != last_state)
                $display("    %0d: state %0d N %0d range %0d band %0d fine %0d", cycle,
                         dut.u_sequencer.state, dut.n_active, dco_range, dco_band, dco_fine);
            last_state = dut.u_sequencer.state;
            if (dut.u_search.done)
                $display("    %0d: search done band %0d fine %0d slow %0d", cycle,
                         dut.u_search.band, dut.u_search.fine, dut.u_search.slow);
            if (dut.u_normalise.done)
                $display("    %0d: normalise k %0d band step %0d fail %0d sums %0d %0d", cycle,
                         dut.u_normalise.k, dut.u_normalise.bandstep, dut.u_normalise.fail,
                         dut.u_normalise.fine_sum, dut.u_normalise.band_sum);
            if (dut.lock_moved)
                $display("    %0d: band move from %0d, step %0d, locked %0d", cycle, dut.u_sequencer.band_q,
                         dut.u_sequencer.filter_shift_codes, dut.locked);
            if (dut.u_sequencer.relearn_now)
                $display("    %0d: band step relearned as %0d (used %0d, kept %0d)", cycle,
                         dut.u_sequencer.relearned, dut.u_sequencer.move_step, dut.u_sequencer.relearn_ok);
            if (dut.loss)
                $display("    %0d: loss of lock", cycle);
            if (dut.sample && trace_samples)
                $display("    %0d: e %0d sat %0d band %0d fine %0d", cycle, dut.error, dut.saturated,
                         dco_band, dco_fine);
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("  check failed: %s", message);
        end else begin
            $display("  ok: %s", message);
        end
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
        @(posedge clk_ref);
        #100;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge clk_ref);
        #100;
        penable = 1'b1;
        @(posedge clk_ref);
        error = pslverr;
        #100;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge clk_ref);
        #100;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(posedge clk_ref);
        #100;
        penable = 1'b1;
        @(posedge clk_ref);
        data = prdata;
        #100;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        bit error;
        apb_write(address, data, error);
        if (error)
            check(1'b0, $sformatf("write of %h to %h accepted", data, address));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // Wait for lock; return the cycles taken, or -1
    task automatic wait_lock(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) begin
                taken = i + 1;
                break;
            end
        end
    endtask

    // Codes that put the DCO at N x 250 MHz with the fine code nearest mid-scale
    task automatic ideal_codes(input int n, input int range, output int band, output int fine);
        real best;
        real code;
        best = 1.0e9;
        band = 0;
        fine = 128;
        for (int b = 0; b < 64; b++) begin
            code = (n * 250.0e6 / u_plant.frequency(range, b, 0) - 1.0) / u_plant.fine_gain;
            if (code >= 0.0 && code <= 255.0 && (code - 128.0) * (code - 128.0) < best) begin
                best = (code - 128.0) * (code - 128.0);
                band = b;
                fine = $rtoi(code + 0.5);
            end
        end
    endtask

    task automatic start_preset(input int n, input int range, input int band, input int fine,
                                input int k, input int bandstep);
        write(N_REQUEST, n);
        write(PRESET, (fine << 16) | (band << 8) | range);
        write(PRESET_GAIN, (bandstep << 16) | k);
        write(CONTROL, 2);
    endtask

    task automatic start_up(input int n);
        write(N_REQUEST, n);
        write(CONTROL, 1);
    endtask

    task automatic reset();
        rst_n = 1'b0;
        cycles(4);
        #100;
        rst_n = 1'b1;
        cycles(2);
    endtask

    task automatic read_status(output int state, output bit locked, output bit loss,
                               output bit cal_fail, output bit request_error, output int fail_n,
                               output int n_active);
        logic [31:0] value;
        apb_read(STATUS, value);
        state         = value[3:0];
        locked        = value[8];
        loss          = value[9];
        cal_fail      = value[10];
        request_error = value[11];
        fail_n        = value[20:16];
        n_active      = value[28:24];
    endtask

    // Check every table entry after a start-up
    task automatic check_table(input int range, input int first_bad, input int last_bad);
        logic [31:0] codes;
        logic [31:0] gains;
        real         expected_k;
        real         measured_k;
        real         true_step;
        int          band;
        int          fine;
        real         f_now;
        rail_margin = 255;
        for (int n = 12; n <= 23; n++) begin
            write(TABLE_INDEX, n - 12);
            apb_read(TABLE_CODES, codes);
            apb_read(TABLE_GAIN, gains);
            band = codes[5:0];
            fine = codes[15:8];
            if (n >= first_bad && n <= last_bad) begin
                check(!codes[31] && codes[30], $sformatf("N = %0d marked invalid", n));
                continue;
            end
            f_now      = u_plant.frequency(range, band, fine);
            expected_k = GAIN_NOMINAL / u_plant.gain(fine);
            measured_k = gains[10:0] / 256.0;
            true_step  = (u_plant.frequency(range, band + 1, fine) - u_plant.frequency(range, band - 1, fine))
                         / (2.0 * f_now) * (1.0 + fine * u_plant.fine_gain) / u_plant.fine_gain;
            $display("  N = %0d: band %0d fine %0d (%.4f GHz), k %.3f (expected %.3f), band step %0d codes (true %.1f)",
                     n, band, fine, f_now / 1.0e9, measured_k, expected_k, gains[23:16], true_step);
            check(codes[31] && !codes[30], $sformatf("N = %0d valid", n));
            check(f_now > (n * 250.0e6) * 0.995 && f_now < (n * 250.0e6) * 1.005,
                  $sformatf("N = %0d stored codes within 0.5%% of N x fref", n));
            check(fine >= 32 && fine <= 223, $sformatf("N = %0d fine code 32 from both rails", n));
            if (fine < rail_margin)
                rail_margin = fine;
            if (255 - fine < rail_margin)
                rail_margin = 255 - fine;
            check(measured_k > expected_k * 0.85 && measured_k < expected_k * 1.15,
                  $sformatf("N = %0d k within 15%%", n));
            if (band > 0 && band < 63)
                check(gains[23:16] > true_step * 0.97 - 1.0 && gains[23:16] < true_step * 1.03 + 1.0,
                      $sformatf("N = %0d band step within 3%% and one code", n));
        end
    endtask

    // Relock after a new N request; return cycles to lock
    task automatic hop_to(input int n, input int limit, output int taken);
        int dropped;
        write(N_REQUEST, n);
        dropped = 0;
        while (lock === 1'b1 && dropped < 4) begin
            @(posedge clk_ref);
            dropped++;
        end
        check(lock === 1'b0, $sformatf("lock cleared by the request for N = %0d", n));
        wait_lock(limit, taken);
        if (taken > 0)
            taken += dropped;
        $display("  hop to N = %0d: lock after %0d cycles (%.2f us)", n, taken, taken * 0.004);
    endtask

    // Cases

    task automatic case_preset_lock();
        int band;
        int fine;
        int taken;
        int first;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        u_plant.phase_steps = 10.0;
        u_plant.bubbles     = 1'b1;
        ideal_codes(12, 1, band, fine);
        $display("  preset N = 12, range 1, band %0d, fine %0d, phase error 10 steps", band, fine);
        reset();
        start_preset(12, 1, band, fine, 256, 0);
        wait (dut.sample === 1'b1);
        @(posedge clk_ref);
        #1;
        first = dut.error;
        $display("  first sample e = %0d", first);
        check(first >= 8 && first <= 12, "first sample shows the 10-step phase error");
        check(div_p == 3 && div_s == 0, "P = 3, S = 0 for N = 12");
        wait_lock(400, taken);
        $display("  lock after %0d cycles", taken);
        check(taken > 0 && taken < 300, "lock within 300 cycles");
        watch = 1'b1;
        error_peak = 0;
        cycles(400);
        check(lock_drops == 0, "lock held for 400 cycles");
        check(error_peak <= 2, $sformatf("|e| <= 2 in lock (peak %0d)", error_peak));
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == TRACK && locked && !loss && !cal_fail, "status shows tracking, lock, no loss");
    endtask

    // Start preset tracking with the fine code offset from the lock code and
    // k as normalisation would measure it, at a plant gain set by the fine LSB
    // and the TDC step
    task automatic preset_offset(input real fine_gain, input real step, input int offset);
        int  band;
        int  fine;
        int  k;
        int  first;
        int  taken;
        int  late_peak;
        int  hold_peak;
        int  settled_peak;
        int  drops;
        int  sample_count;
        int  magnitude;
        bit  saturated_seen;
        bit  boost_seen;
        real plant_gain;
        u_plant.fine_gain   = fine_gain;
        u_plant.step_ps     = step;
        u_plant.phase_steps = 10.0;
        u_plant.bubbles     = 1'b1;
        ideal_codes(12, 1, band, fine);
        plant_gain = u_plant.gain(fine);
        k = $rtoi(256.0 * GAIN_NOMINAL / plant_gain + 0.5);
        $display("  G = %.3f steps a cycle per LSB, k = %0d, band %0d, lock code %0d, preset %0d",
                 plant_gain, k, band, fine, fine + offset);
        reset();
        start_preset(12, 1, band, fine + offset, k, 0);

        // Follow the loop from the start of tracking
        first          = 99;
        taken          = -1;
        late_peak      = 0;
        hold_peak      = 0;
        settled_peak   = 0;
        drops          = 0;
        sample_count   = 0;
        saturated_seen = 1'b0;
        boost_seen     = 1'b0;
        for (int i = 1; i <= 400; i++) begin
            // Take the error that the filter uses on the next rising edge
            @(negedge clk_ref);
            #1;
            if (dut.sample) begin
                magnitude = dut.error < 0 ? -dut.error : dut.error;
                if (sample_count == 0)
                    first = dut.error;
                sample_count++;
                saturated_seen |= dut.saturated;
                boost_seen     |= dut.u_filter.boost;
                if (i > 64 && i <= 80 && magnitude > late_peak)
                    late_peak = magnitude;
                if (taken > 0 && magnitude > hold_peak)
                    hold_peak = magnitude;
                if (i > 200 && magnitude > settled_peak)
                    settled_peak = magnitude;
                if (trace_samples)
                    $display("    %0d: e %0d fine %0d boost %0d", i, dut.error, dco_fine,
                             dut.u_filter.boost);
            end
            @(posedge clk_ref);
            #1;
            if (taken < 0 && lock === 1'b1)
                taken = i;
            if (taken > 0 && lock !== 1'b1)
                drops++;
        end
        $display("  offset %0d: first sample e = %0d, lock after %0d cycles, peak |e| %0d in cycles 65 to 80, %0d after lock, %0d after cycle 200",
                 offset, first, taken, late_peak, hold_peak, settled_peak);
        check(first >= 8 && first <= 12, "first sample shows the 10-step phase error");
        check(taken > 0 && taken <= 80, $sformatf("offset %0d: lock within 80 cycles (%0d)", offset, taken));
        check(late_peak <= 2, $sformatf("offset %0d: |e| <= 2 in cycles 65 to 80 (peak %0d)", offset, late_peak));
        check(taken > 0 && drops == 0 && hold_peak <= 2,
              $sformatf("offset %0d: lock held to cycle 400 with |e| <= 2 (peak %0d)", offset, hold_peak));
        check(settled_peak <= 1, $sformatf("offset %0d: |e| <= 1 after cycle 200 (peak %0d)", offset, settled_peak));
        check(saturated_seen || !boost_seen, "no gain boost without a saturated sample");
    endtask

    // Run at G of about 0.45 (2 MHz at 3 GHz, 6 ps) and about 0.2, preset at
    // the lock code and a few codes off it
    task automatic case_gain_high();
        preset_offset(0.00074, 6.0, 0);
    endtask

    task automatic case_gain_low();
        preset_offset(0.00033, 6.2, 0);
    endtask

    task automatic case_gain_high_offset();
        preset_offset(0.00074, 6.0, -3);
        preset_offset(0.00074, 6.0, 3);
    endtask

    task automatic case_gain_low_offset();
        preset_offset(0.00033, 6.2, -3);
        preset_offset(0.00033, 6.2, 3);
    endtask

    task automatic case_startup();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        logic [31:0] codes;
        int expected_range;
        u_plant.step_ps      = 4.0;
        u_plant.spread_steps = 4.0;
        reset();
        start_up(17);
        wait_lock(20000, taken);
        $display("  start-up and lock at N = 17 took %0d cycles (%.1f us)", taken, taken * 0.004);
        check(taken > 0, "start-up ends in lock");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == TRACK && locked && !cal_fail && n_active == 17, "tracking at N = 17, no cal_fail");
        check(div_p == 4 && div_s == 1, "P = 4, S = 1 for N = 17");
        apb_read(CODES, codes);
        expected_range = 3;
        for (int r = 3; r >= 0; r--)
            if (u_plant.frequency(r, 63 - dut.RANGE_MARGIN_BANDS, 128) > 5.75e9)
                expected_range = r;
        check(codes[1:0] == 2'(expected_range),
              $sformatf("range %0d chosen by the start-up rule (got %0d)", expected_range, codes[1:0]));
        check_table(expected_range, 99, 0);
        $display("startup.rail_margin = %0d", rail_margin);
        watch = 1'b1;
        error_peak = 0;
        cycles(300);
        check(lock_drops == 0 && error_peak <= 2, $sformatf("lock held, |e| <= 2 (peak %0d)", error_peak));
    endtask

    task automatic case_hop();
        int taken;
        u_plant.spread_steps = 4.0;
        reset();
        start_up(12);
        wait_lock(20000, taken);
        check(taken > 0, "start-up ends in lock at N = 12");
        cycles(50);
        watch = 1'b1;
        search_entries = 0;
        hop_to(23, 1000, taken);
        check(taken > 0 && taken <= 750, "relock 12 to 23 within 3 us");
        check(div_p == 5 && div_s == 3, "P = 5, S = 3 for N = 23");
        cycles(50);
        hop_to(12, 1000, taken);
        check(taken > 0 && taken <= 750, "relock 23 to 12 within 3 us");
        check(div_p == 3 && div_s == 0, "P = 3, S = 0 for N = 12");
        cycles(50);
        hop_to(18, 1000, taken);
        check(taken > 0 && taken <= 750, "relock 12 to 18 within 3 us");
        check(search_entries == 0, "no search during hops");
    endtask

    task automatic case_bad_request();
        int band;
        int fine;
        int taken;
        bit error;
        logic [31:0] codes_before;
        logic [31:0] codes_after;
        logic [31:0] value;
        int bad [4] = '{11, 24, 0, 31};
        ideal_codes(12, 1, band, fine);
        reset();
        start_preset(12, 1, band, fine, 256, 0);
        wait_lock(400, taken);
        check(taken > 0, "preset lock at N = 12");
        watch = 1'b1;
        apb_read(CODES, codes_before);
        foreach (bad[i]) begin
            apb_write(N_REQUEST, bad[i], error);
            check(error, $sformatf("N = %0d refused with pslverr", bad[i]));
            apb_read(N_REQUEST, value);
            check(value == 12, $sformatf("N request still 12 after writing %0d", bad[i]));
            apb_read(STATUS, value);
            check(value[11], "request error bit set");
        end
        apb_write(N_REQUEST, 32'h100 | 32'd16, error);
        check(error, "N with stray upper bits refused");
        cycles(20);
        apb_read(CODES, codes_after);
        check(codes_after[1:0] == codes_before[1:0] && codes_after[13:8] == codes_before[13:8], "range and band unchanged");
        check(div_p == 3 && div_s == 0 && lock === 1'b1 && lock_drops == 0, "divider and lock unchanged");
        write(STATUS, 32'h800);
        apb_read(STATUS, value);
        check(!value[11], "request error cleared by writing one");
        apb_write(8'h40, 0, error);
        check(error, "unmapped address gives pslverr");
        write(LOOP, 32'h0014_4040);
        apb_read(LOOP, value);
        check(value == 32'h0014_4040, "loop register reads back");
        apb_read(PRESET, value);
        check(value == ((fine << 16) | (band << 8) | 1), "preset register reads back");
    endtask

    task automatic case_drift();
        int taken;
        int band_before;
        int moves;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        reset();
        start_up(20);
        wait_lock(20000, taken);
        check(taken > 0, "start-up ends in lock at N = 20");
        cycles(100);
        band_before = dco_band;
        $display("  locked at band %0d fine %0d, band step %0d codes", dco_band, dco_fine,
                 dut.bandstep_active);
        watch = 1'b1;
        error_peak = 0;
        moves = 0;

        // Slow the DCO by 8 percent, then bring it back
        for (int i = 0; i < 800; i++) begin
            u_plant.drift = 1.0 - 0.08 * (i + 1) / 800.0;
            cycles(40);
        end
        $display("  slowed 8%%: band %0d fine %0d, |e| peak %0d", dco_band, dco_fine, error_peak);
        check(dco_band > band_before, "band moved up in lock");
        for (int i = 0; i < 800; i++) begin
            u_plant.drift = 0.92 + 0.08 * (i + 1) / 800.0;
            cycles(40);
        end
        $display("  restored: band %0d fine %0d, |e| peak %0d", dco_band, dco_fine, error_peak);
        check(dco_band <= band_before + 1 && dco_band >= band_before - 1, "band moved back down");
        check(lock_drops == 0, "lock held through the drift");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(!loss && locked, "no loss of lock recorded");
        check(error_peak <= 6, $sformatf("|e| stayed within 6 (peak %0d)", error_peak));
        $display("drift.lock_drops = %0d", lock_drops);
        $display("drift.peak_error = %0d", error_peak);
    endtask

    // DCO 10% faster over 4,000 cycles, then held, with lock lost on the way
    task automatic case_drift_ramp();
        int taken;
        int relock;
        int moves;
        int band_before;
        int band_last;
        logic [31:0] value;
        u_plant.spread_steps = 4.0;
        reset();
        start_up(20);
        wait_lock(20000, taken);
        check(taken > 0, "start-up ends in lock at N = 20");
        cycles(100);
        band_before = dco_band;
        band_last   = dco_band;
        $display("  locked at band %0d fine %0d, band step %0d codes", dco_band, dco_fine,
                 dut.bandstep_active);
        watch = 1'b1;
        search_entries = 0;
        moves = 0;

        // Ramp the DCO up 10% in 400 steps of 10 cycles
        for (int i = 0; i < 400; i++) begin
            u_plant.drift = 1.0 + 0.10 * (i + 1) / 400.0;
            for (int j = 0; j < 10; j++) begin
                @(posedge clk_ref);
                if (dco_band != band_last)
                    moves++;
                band_last = dco_band;
            end
        end
        $display("  ramp done: band %0d fine %0d, %0d band moves, %0d lock drops", dco_band, dco_fine,
                 moves, lock_drops);

        // Hold the DCO there and wait for lock
        relock = -1;
        for (int i = 0; i < 3000; i++) begin
            @(posedge clk_ref);
            if (lock === 1'b1) begin
                relock = i + 1;
                break;
            end
        end
        $display("  lock %0d cycles after the ramp, band %0d fine %0d", relock, dco_band, dco_fine);
        check(relock > 0, "lock returns after the ramp");
        check(dco_band < band_before, "band moved down as the DCO sped up");
        apb_read(TABLE_STATUS, value);
        check(value[27:16] == 12'h000, $sformatf("no N marked failed (%h)", value[27:16]));
        check(search_entries == 0, "no search during the ramp");
        cycles(300);
        check(lock === 1'b1, "lock held 300 cycles after it returned");
        $display("drift_ramp.relock_cycles = %0d", relock);
        $display("drift_ramp.failed_entries = %0d", $countones(value[27:16]));
        $display("drift_ramp.band_moves = %0d", moves);
        $display("drift_ramp.searches = %0d", search_entries);
    endtask

    // Band moves in lock with a stored band step off the plant's.
    // The lock code is put at 219 by the drift, then the DCO slows by 0.002
    // codes a cycle until the code crosses 223 and the band moves up.
    int move_peak;
    int move_wide_run;
    int move_count;
    int move_drops;
    int move_losses;
    int move_settle;

    task automatic band_move(input real fine_gain, input real step, input int n, input int start_band,
                             input int offset, input int observe);
        int  range;
        int  band;
        int  fine;
        int  k;
        int  true_step;
        int  taken;
        int  magnitude;
        int  wide_run;
        int  quiet;
        bit  moved;
        real plant_gain;
        real rate;
        u_plant.fine_gain    = fine_gain;
        u_plant.step_ps      = step;
        u_plant.drift        = 1.0;
        u_plant.spread_steps = 0.0;
        range = n > 17 ? 2 : 1;
        ideal_codes(n, range, band, fine);
        if (start_band >= 0)
            band = start_band;
        u_plant.drift = n * 250.0e6 / u_plant.frequency(range, band, 219);
        plant_gain = u_plant.gain(219);
        k = $rtoi(256.0 * GAIN_NOMINAL / plant_gain + 0.5);
        true_step = $rtoi((u_plant.frequency(range, band + 1, 224) / u_plant.frequency(range, band, 224) - 1.0)
                          * (1.0 + 224 * fine_gain) / fine_gain + 0.5);
        reset();
        start_preset(n, range, band, 219, k, true_step + offset);
        wait_lock(1000, taken);
        cycles(200);

        // Slow the DCO until the band moves
        rate  = 0.002 * fine_gain / (1.0 + 224 * fine_gain);
        moved = 1'b0;
        for (int i = 0; i < 20000 && !moved; i++) begin
            u_plant.drift = u_plant.drift * (1.0 - rate);
            @(posedge clk_ref);
            moved = dut.lock_moved;
        end

        // Follow the samples after the move
        move_peak     = 0;
        move_wide_run = 0;
        move_count    = moved;
        move_drops    = 0;
        move_losses   = 0;
        move_settle   = -1;
        wide_run      = 0;
        quiet         = 0;
        for (int i = 1; i <= observe; i++) begin
            @(negedge clk_ref);
            #1;
            if (dut.sample) begin
                magnitude = dut.error < 0 ? -dut.error : dut.error;
                if (magnitude > move_peak)
                    move_peak = magnitude;
                wide_run = dut.saturated || magnitude > 6 ? wide_run + 1 : 0;
                if (wide_run > move_wide_run)
                    move_wide_run = wide_run;
                quiet = magnitude <= 2 && !dut.saturated ? quiet + 1 : 0;
                if (quiet == 32 && move_settle < 0)
                    move_settle = i;
            end
            @(posedge clk_ref);
            #1;
            if (dut.lock_moved)
                move_count++;
            if (dut.loss)
                move_losses++;
            if (lock !== 1'b1 && move_drops == 0)
                move_drops = 1;
        end
        $display("  N = %0d, G = %.3f, k = %0d, band %0d to %0d, true step %0d, stored %0d: lock after %0d, %0d moves, peak |e| %0d, longest run past 6 %0d, settled after %0d, %0d losses",
                 n, plant_gain, k, band, dco_band, true_step, true_step + offset, taken, move_count, move_peak,
                 move_wide_run, move_settle, move_losses);
        check(taken > 0, "preset lock");
        check(move_count > 0, "band moved");
    endtask

    // A band step up to 16 codes off leaves a residual after the move; lock must hold
    task automatic case_move_residual();
        int  offsets [6] = '{-16, -8, -3, 3, 8, 16};
        real steps [2] = '{5.0, 3.7};
        int  worst_peak;
        int  worst_settle;
        int  losses;
        int  moves;
        worst_peak   = 0;
        worst_settle = 0;
        losses       = 0;
        moves        = 0;
        foreach (steps[j]) begin
            foreach (offsets[i]) begin
                band_move(0.00035, steps[j], 20, -1, offsets[i], 400);
                check(move_count == 1, $sformatf("offset %0d: one move", offsets[i]));
                check(move_losses == 0 && move_drops == 0, $sformatf("offset %0d: lock held", offsets[i]));
                check(move_settle > 0 && move_settle <= 256,
                      $sformatf("offset %0d: |e| <= 2 for 32 samples within 256 cycles", offsets[i]));
                worst_peak   = move_peak > worst_peak ? move_peak : worst_peak;
                if (worst_settle >= 0 && (move_settle < 0 || move_settle > worst_settle))
                    worst_settle = move_settle;
                losses += move_losses;
                moves  = move_count > moves ? move_count : moves;
            end
        end
        $display("move_residual.losses = %0d", losses);
        $display("move_residual.peak_error = %0d", worst_peak);
        $display("move_residual.settle_cycles = %0d", worst_settle);
        $display("move_residual.moves = %0d", moves);
    endtask

    // A stored band step far off must not make the band move back and forth
    task automatic case_move_short();
        int  stored [3] = '{112, 40, 202};
        real steps [3] = '{3.6, 2.1, 4.7};
        int  worst_settle;
        int  moves;
        worst_settle = 0;
        moves        = 0;
        foreach (stored[i]) begin
            band_move(0.00025, steps[i], 23, 61, stored[i] - 162, 1500);
            check(move_count == 1, $sformatf("stored step %0d: one move in 1,500 cycles (%0d)", stored[i],
                                             move_count));
            check(move_settle > 0 && move_settle <= 400,
                  $sformatf("stored step %0d: |e| <= 2 for 32 samples within 400 cycles", stored[i]));
            if (worst_settle >= 0 && (move_settle < 0 || move_settle > worst_settle))
                worst_settle = move_settle;
            moves        = move_count > moves ? move_count : moves;
        end
        $display("move_short.moves = %0d", moves);
        $display("move_short.settle_cycles = %0d", worst_settle);
    endtask

    // Sweep one band move by hand: +offset, +step (ps), +band, +gain (fine LSB), +observe
    task automatic case_move_sweep();
        int  offset;
        int  band;
        int  observe;
        real step;
        real fine_gain;
        if (!$value$plusargs("offset=%d", offset))
            offset = 0;
        if (!$value$plusargs("step=%f", step))
            step = 5.0;
        if (!$value$plusargs("band=%d", band))
            band = -1;
        if (!$value$plusargs("gain=%f", fine_gain))
            fine_gain = 0.00035;
        if (!$value$plusargs("observe=%d", observe))
            observe = 400;
        band_move(fine_gain, step, 20, band, offset, observe);
    endtask

    // Every release 23 steps late, as at the late end of the re-alignment window
    task automatic case_late_release();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        logic [31:0] value;
        u_plant.step_ps     = 4.5;
        u_plant.phase_steps = 23.0;
        reset();
        start_up(12);
        wait_lock(20000, taken);
        $display("  start-up and lock at N = 12 took %0d cycles, %0d search windows with a saturated first sample and a later one in range",
                 taken, late_windows);
        check(taken > 0, "start-up ends in lock at N = 12");
        check(late_windows > 0, "some windows began saturated and came into range");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(!cal_fail, "no cal_fail");
        apb_read(TABLE_STATUS, value);
        check(value[11:0] == 12'hFFF, $sformatf("all entries valid (%h)", value[11:0]));
        check_table(dco_range, 99, 0);

        check(late_wrong == 0, $sformatf("the drift decided every such window (%0d wrong)", late_wrong));
        $display("late_release.windows = %0d", late_windows);
        $display("late_release.wrong_verdicts = %0d", late_wrong);
    endtask

    // A re-search whose first pre-lock is spoilt by a wobbling DCO
    task automatic case_research_retry();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        int wobble;
        logic [31:0] value;
        reset();
        start_up(20);
        wait_lock(20000, taken);
        check(taken > 0, "start-up ends in lock at N = 20");
        cycles(100);
        write(STATUS, 32'h600);
        watch = 1'b1;
        search_entries = 0;

        // Step the DCO 12% up, then wobble it by 2% through the first pre-lock
        u_plant.drift = 1.12;
        wait (dut.u_sequencer.state == 5);
        $display("  re-search in pre-lock at cycle %0d", cycle);
        wobble = 0;
        while (dut.u_sequencer.state == 5 && wobble < 2000) begin
            u_plant.drift = (wobble / 20) % 2 == 0 ? 1.12 * 1.02 : 1.12 * 0.98;
            @(posedge clk_ref);
            wobble++;
        end
        u_plant.drift = 1.12;
        $display("  first pre-lock ended after %0d cycles in state %0d", wobble, dut.u_sequencer.state);
        wait_lock(5000, taken);
        $display("  lock %0d cycles later, %0d searches", taken, search_entries);
        check(taken > 0, "lock returns after the retry");
        check(search_entries == 2, "searched twice");
        apb_read(TABLE_STATUS, value);
        check(value[27:16] == 12'h000 && value[11:0] == 12'hFFF,
              $sformatf("every entry valid, none failed (%h, %h)", value[11:0], value[27:16]));
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == TRACK && n_active == 20 && !cal_fail, "tracking at N = 20 without cal_fail");
        $display("research_retry.searches = %0d", search_entries);
        $display("research_retry.relock_cycles = %0d", taken);
    endtask

    // N = 23 calibrates near the top code, then the DCO slows out of reach in tracking
    task automatic case_research_fail();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        int last_band;
        int last_fine;
        int held_band;
        int held_fine;
        int wandered;
        logic [31:0] value;
        u_plant.f_top = 5.75e9 / (1.0 + 200 * u_plant.fine_gain) / (1.15 ** 3);
        reset();
        start_up(23);
        wait_lock(30000, taken);
        check(taken > 0, "start-up ends in lock at N = 23");
        cycles(100);
        $display("  locked at band %0d fine %0d", dco_band, dco_fine);
        write(STATUS, 32'h600);
        watch = 1'b1;
        search_entries = 0;

        // Slow the DCO 4% over 2,000 cycles, noting the codes while locked
        last_band = dco_band;
        last_fine = dco_fine;
        for (int i = 0; i < 2000; i++) begin
            u_plant.drift = 1.0 - 0.04 * (i + 1) / 2000.0;
            @(posedge clk_ref);
            #1;
            if (lock === 1'b1) begin
                last_band = dco_band;
                last_fine = dco_fine;
            end
        end
        $display("  last locked codes band %0d fine %0d", last_band, last_fine);

        // Wait for the re-search and its retry to give up
        for (int i = 0; i < 8000 && dut.u_sequencer.state != HOLD; i++)
            @(posedge clk_ref);
        cycles(10);
        held_band = dco_band;
        held_fine = dco_fine;
        wandered  = 0;
        for (int i = 0; i < 500; i++) begin
            @(posedge clk_ref);
            if (dco_band != held_band || dco_fine != held_fine || lock !== 1'b0)
                wandered++;
        end
        $display("  held at band %0d fine %0d after %0d searches", held_band, held_fine, search_entries);
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == HOLD && !locked, $sformatf("held without lock (state %0d)", state));
        check(cal_fail && fail_n == 23, $sformatf("cal_fail with N = 23 (N = %0d)", fail_n));
        check(search_entries == 2, $sformatf("searched twice (%0d)", search_entries));
        check(held_band == last_band && held_fine >= last_fine - 1 && held_fine <= last_fine + 1,
              "DCO held at the last locked codes");
        check(wandered == 0, "codes and lock steady in hold");
        apb_read(TABLE_STATUS, value);
        check(value[27:16] == 12'h800, $sformatf("only N = 23 marked failed (%h)", value[27:16]));

        // Other N still lock
        u_plant.drift = 1.0;
        hop_to(21, 1000, taken);
        check(taken > 0 && taken <= 750, "lock at N = 21 within 3 us");
        $display("research_fail.searches = %0d", search_entries);
        $display("research_fail.fine_from_last_lock = %0d", held_fine > last_fine ? held_fine - last_fine
                                                                                   : last_fine - held_fine);
        $display("research_fail.band_from_last_lock = %0d", held_band > last_band ? held_band - last_band
                                                                                   : last_band - held_band);
    endtask

    task automatic case_ref_loss();
        int band;
        int fine;
        int taken;
        realtime stopped;
        realtime cleared;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        ideal_codes(12, 1, band, fine);
        reset();
        start_preset(12, 1, band, fine, 256, 0);
        wait_lock(400, taken);
        check(taken > 0, "preset lock at N = 12");
        cycles(50);
        @(negedge clk_ref);
        ref_on  = 1'b0;
        stopped = $realtime;
        wait (lock === 1'b0);
        cleared = $realtime;
        $display("  lock cleared %.1f ns after the reference stopped", (cleared - stopped) / 1000.0);
        check(cleared - stopped < 60000.0, "watchdog clears lock within 60 ns");
        #1000000;
        check(lock === 1'b0, "lock stays low without the reference");
        $display("ref_loss.clear_ns = %.1f", (cleared - stopped) / 1000.0);
        $display("ref_loss.lock_rises = %0d", lock_rises_without_ref);
        ref_on = 1'b1;
        wait_lock(1000, taken);
        $display("  relock %0d cycles after the reference returned", taken);
        check(taken > 0 && taken < 750, "relock within 3 us after the reference returns");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(loss, "sticky loss-of-lock bit set");
    endtask

    task automatic case_unreachable_high();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        logic [31:0] value;
        u_plant.f_top = 5.15e9 / (1.15 ** 3);
        $display("  fastest code runs at %.3f GHz", u_plant.frequency(3, 63, 255) / 1.0e9);
        reset();
        start_up(20);
        wait_lock(30000, taken);
        $display("  start-up and lock at N = 20 took %0d cycles", taken);
        check(taken > 0, "start-up still locks at N = 20");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(cal_fail && fail_n == 23, $sformatf("cal_fail with N = 23 (got %0d, N = %0d)", cal_fail, fail_n));
        apb_read(TABLE_STATUS, value);
        check(value[11:0] == 12'h7FF && value[27:16] == 12'h800, $sformatf("only N = 23 invalid (%h)", value));
        check_table(3, 23, 23);
        write(N_REQUEST, 23);
        cycles(2);
        wait_lock(1000, taken);
        check(taken < 0, "no lock at N = 23");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == HOLD, "held at the invalid N");
        hop_to(21, 1000, taken);
        check(taken > 0, "lock again at N = 21");
    endtask

    task automatic case_unreachable_low();
        int taken;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        u_plant.f_top = 11.0e9;
        $display("  slowest code runs at %.3f GHz", u_plant.frequency(0, 0, 0) / 1.0e9);
        reset();
        start_up(12);
        wait_lock(8000, taken);
        check(taken < 0, "no lock at N = 12");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(state == HOLD && cal_fail && fail_n == 12,
              $sformatf("held with cal_fail at N = 12 (state %0d, N = %0d)", state, fail_n));
        check_table(0, 12, 12);
        hop_to(13, 1000, taken);
        check(taken > 0, "lock at N = 13");
    endtask

    task automatic case_band_gap();
        int taken;
        int range;
        int state;
        bit locked;
        bit loss;
        bit cal_fail;
        bit request_error;
        int fail_n;
        int n_active;
        int expected_bad;
        real code;
        real best;
        logic [31:0] codes;
        logic [31:0] value;
        u_plant.gap_band  = 41;
        u_plant.gap_ratio = 1.12;
        reset();
        start_up(20);
        wait_lock(30000, taken);
        check(taken > 0, "start-up ends in lock at N = 20");
        apb_read(CODES, codes);
        range = codes[1:0];
        $display("  range %0d, gap above band 41: %.3f to %.3f GHz", range,
                 u_plant.frequency(range, 41, 255) / 1.0e9, u_plant.frequency(range, 42, 0) / 1.0e9);
        apb_read(TABLE_STATUS, value);
        $display("  valid %b, failed %b", value[11:0], value[27:16]);
        expected_bad = 0;

        // An N with a code well inside the fine range must calibrate; one without must fail
        for (int n = 12; n <= 23; n++) begin
            best = 1.0e9;
            for (int b = 0; b < 64; b++) begin
                code = (n * 250.0e6 / u_plant.frequency(range, b, 0) - 1.0) / u_plant.fine_gain;
                if ((code - 128.0) * (code - 128.0) < best * best)
                    best = code > 128.0 ? code - 128.0 : 128.0 - code;
            end
            if (best < 88.0)
                check(value[n - 12] && !value[n + 4], $sformatf("N = %0d calibrated", n));
            else if (best > 104.0) begin
                check(!value[n - 12] && value[n + 4], $sformatf("N = %0d in the gap marked invalid", n));
                expected_bad++;
            end
        end
        check(expected_bad > 0, "the gap holds at least one N");
        read_status(state, locked, loss, cal_fail, request_error, fail_n, n_active);
        check(cal_fail, $sformatf("cal_fail set (last N = %0d)", fail_n));
        check(state == TRACK && locked, "tracking at N = 20 all the same");
    endtask

    task automatic case_manual();
        logic [31:0] value;
        reset();
        write(N_REQUEST, 17);
        write(PRESET, (77 << 16) | (40 << 8) | 2);
        write(CONTROL, 3);
        cycles(10);
        check(dco_range == 2 && dco_band == 40 && dco_fine == 77, "manual codes reach the DCO");
        check(div_p == 4 && div_s == 1 && div_sync == 1'b0, "divider runs at N = 17");
        write(N_REQUEST, 22);
        write(PRESET, (200 << 16) | (12 << 8) | 1);
        cycles(4);
        check(dco_range == 1 && dco_band == 12 && dco_fine == 200, "new manual codes follow");
        check(div_p == 5 && div_s == 2, "divider follows N = 22");
        check(lock === 1'b0, "no lock flag in manual mode");
        apb_read(STATUS, value);
        check(value[3:0] == 1, "status shows the manual state");
        write(CONTROL, 0);
        cycles(4);
        check(div_sync == 1'b1, "idle holds the divider");
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))
            name = "preset_lock";
        $display("case %s", name);
        if (name == "preset_lock")
            case_preset_lock();
        else if (name == "gain_high")
            case_gain_high();
        else if (name == "gain_low")
            case_gain_low();
        else if (name == "gain_high_offset")
            case_gain_high_offset();
        else if (name == "gain_low_offset")
            case_gain_low_offset();
        else if (name == "startup")
            case_startup();
        else if (name == "hop")
            case_hop();
        else if (name == "bad_request")
            case_bad_request();
        else if (name == "drift")
            case_drift();
        else if (name == "drift_ramp")
            case_drift_ramp();
        else if (name == "late_release")
            case_late_release();
        else if (name == "research_retry")
            case_research_retry();
        else if (name == "research_fail")
            case_research_fail();
        else if (name == "ref_loss")
            case_ref_loss();
        else if (name == "unreachable_high")
            case_unreachable_high();
        else if (name == "unreachable_low")
            case_unreachable_low();
        else if (name == "band_gap")
            case_band_gap();
        else if (name == "move_residual")
            case_move_residual();
        else if (name == "move_short")
            case_move_short();
        else if (name == "move_sweep")
            case_move_sweep();
        else if (name == "manual")
            case_manual();
        else begin
            $display("unknown case %s", name);
            failures++;
        end
        if (failures == 0)
            $display("PASS %s", name);
        else
            $display("FAIL %s (%0d checks)", name, failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #400ms;
        $display("FAIL %s (time limit)", name);
        $finish;
    end

endmodule
