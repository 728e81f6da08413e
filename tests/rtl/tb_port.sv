// Replay of recorded inputs into sustileclock_ctrl

`timescale 1ps / 1fs

module tb_port;

    logic        clk_ref = 1'b1;
    logic        rst_n   = 1'b1;
    logic        clk_div = 1'b0;
    logic [39:0] tdc_q   = '0;
    logic        tdc_sign = 1'b0;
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

    sustileclock_ctrl dut (.*);

    string       path;
    string       kind;
    int          file;
    int          count;
    int          events = 0;
    logic [39:0] word;
    int          sign;
    int          select;
    int          enable;
    int          write;
    logic [7:0]  address;
    logic [31:0] data;

    task automatic print_outputs();
        $display("%0d %0d %0d %0d %0d %0d %0d %08x %0d %0d %0d %0d", dco_range, dco_band, dco_fine, div_p, div_s,
                 div_sync, lock, prdata, pready, pslverr, $signed(dut.error), dut.saturated);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("FAIL port (no +stimulus)");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAIL port (cannot open %s)", path);
            $finish;
        end

        while ($fscanf(file, "%s", kind) == 1) begin
            events++;
            if (kind == "x") begin
                // Reset between edges, with the bus idle
                psel    = 1'b0;
                penable = 1'b0;
                pwrite  = 1'b0;
                paddr   = '0;
                pwdata  = '0;
                #500;
                rst_n = 1'b0;
                #500;
                rst_n = 1'b1;
                #1;
                print_outputs();
            end else if (kind == "r") begin
                // Apply the inputs, then a falling and a rising edge
                count = $fscanf(file, "%h %d %d %d %d %h %h", word, sign, select, enable, write, address, data);
                if (count != 7) begin
                    $display("FAIL port (bad line at event %0d)", events);
                    $finish;
                end
                tdc_q    = word;
                tdc_sign = sign[0];
                psel     = select[0];
                penable  = enable[0];
                pwrite   = write[0];
                paddr    = address;
                pwdata   = data;
                #1000;
                clk_ref = 1'b0;
                #2000;
                clk_ref = 1'b1;
                #1;
                print_outputs();
                #999;
            end else if (kind == "d") begin
                // One divider edge, between reference edges
                #500;
                clk_div = 1'b1;
                #1;
                print_outputs();
                #499;
                clk_div = 1'b0;
            end else begin
                $display("FAIL port (unknown event %s)", kind);
                $finish;
            end
        end
        $fclose(file);
        $display("PASS port (%0d events)", events);
        $finish;
    end

endmodule
