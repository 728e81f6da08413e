// Reset test: no output of sustileclock_ctrl may be unknown after reset

`timescale 1ps / 1fs

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic        clk_div = 1'b0;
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

    int unknown = 0;
    int checked = 0;
    bit armed   = 1'b0;

    sustileclock_ctrl dut (.*);

    always #2000 clk_ref = ~clk_ref;
    always #2013 clk_div = ~clk_div;

    // Count unknown outputs at every edge once reset is asserted
    task automatic sample_outputs(input string when);
        logic [64:0] outputs;
        outputs = {dco_range, dco_band, dco_fine, div_p, div_s, div_sync, lock, prdata, pready, pslverr};
        checked++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 5)
                $display("  unknown output %s at %0t: %b", when, $time, outputs);
        end
    endtask

    always @(posedge clk_ref or negedge clk_ref)
        if (armed)
            sample_outputs("on a reference edge");

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk_ref);
        #100;
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(posedge clk_ref);
        #100;
        penable = 1'b1;
        @(posedge clk_ref);
        #100;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address);
        @(posedge clk_ref);
        #100;
        psel  = 1'b1;
        paddr = address;
        @(posedge clk_ref);
        #100;
        penable = 1'b1;
        @(posedge clk_ref);
        sample_outputs($sformatf("reading %h", address));
        #100;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        // Inputs unknown until reset, as at power-up
        tdc_q    = 'x;
        tdc_sign = 1'bx;
        #5000;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        $display("reset asserted");
        sample_outputs("in reset");
        #20000;

        tdc_q    = {20'd0, {20{1'b1}}};
        tdc_sign = 1'b1;
        #400;
        rst_n = 1'b1;
        $display("reset released, idle");
        repeat (100) @(posedge clk_ref);

        $display("preset tracking with a steady TDC word");
        apb_write(8'h04, 12);
        apb_write(8'h08, (128 << 16) | (32 << 8) | 1);
        apb_write(8'h00, 2);
        repeat (300) @(posedge clk_ref);

        $display("reading every register");
        for (int address = 0; address <= 8'h2C; address += 4)
            apb_read(8'(address));

        $display("start-up with a steady TDC word");
        apb_write(8'h00, 1);
        repeat (2000) @(posedge clk_ref);

        $display("reset.unknown_outputs = %0d", unknown);
        $display("reset.checked_edges = %0d", checked);
        if (unknown == 0 && checked > 4000)
            $display("PASS reset");
        else
            $display("FAIL reset");
        $finish;
    end

endmodule
