// Normalisation test codes next to a rail

`timescale 1ps / 1fs

module tb_normalise;

    logic              clk_ref = 1'b0;
    logic              rst_n   = 1'b0;
    logic              start   = 1'b0;
    logic [5:0]        band_lock = 6'd20;
    logic [7:0]        fine_lock = 8'd128;
    logic signed [7:0] error   = '0;
    logic [5:0]        band;
    logic [7:0]        fine;
    logic              active;
    logic              done;
    logic [10:0]       k;
    logic [7:0]        bandstep;
    logic              fail;

    int failures = 0;

    normalise dut (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .start         (start),
        .band_lock     (band_lock),
        .fine_lock     (fine_lock),
        .bandstep_prior(8'd40),
        .error         (error),
        .saturated     (1'b0),
        .sample        (1'b1),
        .band          (band),
        .fine          (fine),
        .active        (active),
        .done          (done),
        .k             (k),
        .bandstep      (bandstep),
        .fail          (fail)
    );

    always #2000 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("  check failed: %s", message);
        end else begin
            $display("  ok: %s", message);
        end
    endtask

    // Run one normalisation with the held code dithering between two values
    task automatic run(input int first, input int other, output int lowest, output int highest,
                       output int rail_hits);
        int cycles;
        lowest    = 255;
        highest   = 0;
        rail_hits = 0;
        fine_lock = 8'(first);
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 1000) begin
            if (active) begin
                if (fine < lowest)
                    lowest = fine;
                if (fine > highest)
                    highest = fine;
                if (fine == 8'd0 || fine == 8'd255)
                    rail_hits++;
            end
            @(negedge clk_ref);
            fine_lock = cycles % 3 == 0 ? 8'(other) : 8'(first);
            cycles++;
        end
        check(done, $sformatf("normalisation from code %0d ends", first));
    endtask

    initial begin
        int lowest;
        int highest;
        int rail_hits;
        #5000;
        rst_n = 1'b1;

        $display("held code 31 and 32, the low rail margin");
        run(32, 31, lowest, highest, rail_hits);
        $display("  test codes %0d to %0d, %0d at a rail", lowest, highest, rail_hits);
        // With e held at 0 the creep is at its largest (8 codes a group), and
        // the rise after the fine steps takes all seven back
        check(highest <= 32 + 48 + 6 + 56, "no test code wraps past the low rail");
        check(rail_hits > 0, "the lowest test code is clamped at 0");

        $display("held code 223 and 224, the high rail margin");
        run(223, 224, lowest, highest, rail_hits);
        $display("  test codes %0d to %0d, %0d at a rail", lowest, highest, rail_hits);
        check(lowest >= 223 - 32 - 6, "no test code wraps past the high rail");
        check(rail_hits > 0, "the highest test code is clamped at 255");

        if (failures == 0)
            $display("PASS normalise");
        else
            $display("FAIL normalise (%0d checks)", failures);
        $finish;
    end

endmodule
