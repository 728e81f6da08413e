// Register block on the APB-style port

`timescale 1ns / 1ps

module regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        start,
    output logic [1:0]  mode,
    output logic        request,
    output logic [4:0]  n_request,
    output logic [1:0]  preset_range,
    output logic [5:0]  preset_band,
    output logic [7:0]  preset_fine,
    output logic [10:0] preset_k,
    output logic [7:0]  preset_bandstep,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [5:0]  target,
    output logic [3:0]  table_entry,

    input  logic [3:0]  state_code,
    input  logic        lock,
    input  logic        ref_lost,
    input  logic [4:0]  n_active,
    input  logic [1:0]  dco_range,
    input  logic [5:0]  dco_band,
    input  logic [7:0]  dco_fine,
    input  logic [10:0] k_active,
    input  logic [7:0]  bandstep_active,
    input  logic        loss_event,
    input  logic        cal_fail_event,
    input  logic [4:0]  cal_fail_n,
    input  logic [5:0]  entry_band,
    input  logic [9:0]  entry_level,
    input  logic [10:0] entry_k,
    input  logic [7:0]  entry_bandstep,
    input  logic [11:0] valid_mask,
    input  logic [11:0] failed_mask
);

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

    // Ranges of the loop register. A ki above kp is refused as well, because the loop rings once
    // saturation raises ki 16 times and kp only twice.
    localparam logic [7:0] KP_MIN     = 8'd32;
    localparam logic [7:0] KP_MAX     = 8'd128;
    localparam logic [7:0] KI_MIN     = 8'd16;
    localparam logic [5:0] TARGET_MIN = 6'd16;
    localparam logic [5:0] TARGET_MAX = 6'd20;

    logic        access;
    logic        write;
    logic        mapped;
    logic        n_legal;
    logic        loop_legal;
    logic        index_legal;
    logic        legal;
    logic        refused;
    logic        loss_sticky;
    logic        cal_fail_sticky;
    logic        refused_sticky;
    logic [4:0]  fail_n;
    logic [3:0]  table_index;
    logic [31:0] table_codes;

    assign access = psel && penable;
    assign write  = access && pwrite;

    // Check the written value against its range
    assign n_legal     = pwdata[4:0] >= 5'd12 && pwdata[4:0] <= 5'd23 && pwdata[31:5] == '0;
    assign loop_legal  = pwdata[7:0] >= KP_MIN && pwdata[7:0] <= KP_MAX
                         && pwdata[15:8] >= KI_MIN && pwdata[15:8] <= pwdata[7:0]
                         && pwdata[21:16] >= TARGET_MIN && pwdata[21:16] <= TARGET_MAX
                         && pwdata[31:22] == '0;
    assign index_legal = pwdata[3:0] <= 4'd11 && pwdata[31:4] == '0;

    always_comb begin
        case (paddr)
            N_REQUEST:   legal = n_legal;
            LOOP:        legal = loop_legal;
            TABLE_INDEX: legal = index_legal;
            default:     legal = 1'b1;
        endcase
    end

    assign refused     = write && !legal;
    assign table_entry = table_index;

    // Stored fine level, its quarter codes above the code
    assign table_codes = {valid_mask[table_entry], failed_mask[table_entry], 12'd0, entry_level[1:0],
                          entry_level[9:2], 2'd0, entry_band};

    always_comb begin
        case (paddr)
            CONTROL, N_REQUEST, PRESET, PRESET_GAIN, LOOP, STATUS, CODES, GAIN,
            TABLE_INDEX, TABLE_CODES, TABLE_GAIN, TABLE_STATUS:
                mapped = 1'b1;
            default:
                mapped = 1'b0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = access && (!mapped || refused);

    // Decode writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b0;
            mode            <= '0;
            request         <= 1'b0;
            n_request       <= 5'd12;
            preset_range    <= '0;
            preset_band     <= 6'd32;
            preset_fine     <= 8'd128;
            preset_k        <= 11'd256;
            preset_bandstep <= '0;
            kp              <= 8'd64;
            ki              <= 8'd64;
            target          <= 6'd20;
            table_index     <= '0;
            loss_sticky     <= 1'b0;
            cal_fail_sticky <= 1'b0;
            refused_sticky  <= 1'b0;
            fail_n          <= '0;
        end else begin
            start   <= 1'b0;
            request <= 1'b0;

            if (write) begin
                case (paddr)
                    CONTROL: begin
                        mode  <= pwdata[1:0];
                        start <= 1'b1;
                    end
                    N_REQUEST: begin
                        if (n_legal) begin
                            n_request <= pwdata[4:0];
                            request   <= 1'b1;
                        end
                    end
                    PRESET: begin
                        preset_range <= pwdata[1:0];
                        preset_band  <= pwdata[13:8];
                        preset_fine  <= pwdata[23:16];
                    end
                    PRESET_GAIN: begin
                        preset_k        <= pwdata[10:0];
                        preset_bandstep <= pwdata[23:16];
                    end
                    LOOP: begin
                        if (loop_legal) begin
                            kp     <= pwdata[7:0];
                            ki     <= pwdata[15:8];
                            target <= pwdata[21:16];
                        end
                    end
                    TABLE_INDEX: begin
                        if (index_legal)
                            table_index <= pwdata[3:0];
                    end
                    default: ;
                endcase
            end

            // Hold sticky flags until a one is written
            if (loss_event)
                loss_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[9])
                loss_sticky <= 1'b0;

            if (cal_fail_event) begin
                cal_fail_sticky <= 1'b1;
                fail_n          <= cal_fail_n;
            end else if (write && paddr == STATUS && pwdata[10]) begin
                cal_fail_sticky <= 1'b0;
            end

            if (refused)
                refused_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[11])
                refused_sticky <= 1'b0;
        end
    end

    // Select read data
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                CONTROL:      prdata = {30'd0, mode};
                N_REQUEST:    prdata = {27'd0, n_request};
                PRESET:       prdata = {8'd0, preset_fine, 2'd0, preset_band, 6'd0, preset_range};
                PRESET_GAIN:  prdata = {8'd0, preset_bandstep, 5'd0, preset_k};
                LOOP:         prdata = {10'd0, target, ki, kp};
                STATUS:       prdata = {3'd0, n_active, 3'd0, fail_n, 3'd0, ref_lost, refused_sticky,
                                        cal_fail_sticky, loss_sticky, lock, 4'd0, state_code};
                CODES:        prdata = {8'd0, dco_fine, 2'd0, dco_band, 6'd0, dco_range};
                GAIN:         prdata = {8'd0, bandstep_active, 5'd0, k_active};
                TABLE_INDEX:  prdata = {28'd0, table_index};
                TABLE_CODES:  prdata = table_codes;
                TABLE_GAIN:   prdata = {8'd0, entry_bandstep, 5'd0, entry_k};
                TABLE_STATUS: prdata = {4'd0, failed_mask, 4'd0, valid_mask};
                default:      prdata = '0;
            endcase
        end
    end

endmodule
