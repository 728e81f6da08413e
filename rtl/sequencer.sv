// Start-up, calibration and tracking sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES        = 128,
    parameter int RANGE_MARGIN_BANDS = 3,
    parameter int SYNC_CYCLES        = 2,
    parameter int SAMPLE_LATENCY     = 2,
    parameter int RAIL_MARGIN        = 32,
    parameter int RAIL_CYCLES        = 16,
    parameter int PRELOCK_CYCLES     = 1024,
    parameter int TRACK_MARGIN       = 32,
    parameter int TRACK_COOLDOWN     = 64,
    parameter int RESEARCH_CYCLES    = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        start,
    input  logic [1:0]  mode,
    input  logic        request,
    input  logic [4:0]  n_request,
    input  logic [1:0]  preset_range,
    input  logic [5:0]  preset_band,
    input  logic [7:0]  preset_fine,
    input  logic [10:0] preset_k,
    input  logic [7:0]  preset_bandstep,

    input  logic        saturated,
    input  logic        ref_lost,

    input  logic [7:0]  filter_fine,
    input  logic [9:0]  filter_level,
    output logic        filter_update,
    output logic        filter_hold,
    output logic        filter_load,
    output logic [10:0] filter_level_load,
    output logic        filter_pull_in,
    output logic        filter_shift_up,
    output logic        filter_shift_down,
    output logic [7:0]  filter_shift_codes,

    input  logic [5:0]  search_band,
    input  logic [7:0]  search_fine,
    input  logic        search_align,
    input  logic        search_done,
    input  logic        search_slow,
    output logic        search_start,
    output logic        search_probe,

    input  logic [5:0]  norm_band,
    input  logic [7:0]  norm_fine,
    input  logic        norm_active,
    input  logic        norm_done,
    input  logic [10:0] norm_k,
    input  logic [7:0]  norm_bandstep,
    input  logic        norm_fail,
    output logic        norm_start,

    input  logic        locked,
    input  logic        loss,
    output logic        lock_clear,
    output logic        lock_freeze,
    output logic        lock_moved,

    output logic        sample,
    output logic [5:0]  loop_band,
    output logic [1:0]  dco_range,
    output logic [5:0]  dco_band,
    output logic [7:0]  dco_fine,
    output logic [2:0]  div_p,
    output logic [1:0]  div_s,
    output logic        div_sync,
    output logic        lock,

    output logic [3:0]  state_code,
    output logic [4:0]  n_active,
    output logic [10:0] k_active,
    output logic [7:0]  bandstep_active,
    output logic        loss_event,
    output logic        cal_fail_event,
    output logic [4:0]  cal_fail_n,

    input  logic [3:0]  table_index,
    output logic [5:0]  entry_band,
    output logic [9:0]  entry_level,
    output logic [10:0] entry_k,
    output logic [7:0]  entry_bandstep,
    output logic [11:0] valid_mask,
    output logic [11:0] failed_mask
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        MANUAL    = 4'd1,
        BIAS      = 4'd2,
        RANGE     = 4'd3,
        SEARCH    = 4'd4,
        PRELOCK   = 4'd5,
        NORMALISE = 4'd6,
        TRACK     = 4'd7,
        HOLD      = 4'd8
    } state_t;

    localparam logic [1:0] MODE_IDLE    = 2'd0;
    localparam logic [1:0] MODE_STARTUP = 2'd1;
    localparam logic [1:0] MODE_PRESET  = 2'd2;
    localparam logic [1:0] MODE_MANUAL  = 2'd3;
    localparam logic [5:0] PROBE_BAND   = 6'(63 - RANGE_MARGIN_BANDS);
    localparam logic [4:0] N_FIRST      = 5'd12;
    localparam logic [4:0] N_LAST       = 5'd23;

    // The count is cleared on entering the bias wait and pre-lock and read only
    // there, so it needs only the bits of the longer wait
    localparam int COUNT_BITS = $clog2(BIAS_CYCLES > PRELOCK_CYCLES ? BIAS_CYCLES : PRELOCK_CYCLES);
    localparam logic [COUNT_BITS - 1:0] BIAS_LAST    = COUNT_BITS'(BIAS_CYCLES - 1);
    localparam logic [COUNT_BITS - 1:0] PRELOCK_LAST = COUNT_BITS'(PRELOCK_CYCLES - 1);

    state_t      state;
    logic [1:0]  range_q;
    logic [5:0]  band_q;
    logic [4:0]  cal_n;
    logic        sweep;
    logic [COUNT_BITS - 1:0] count;
    logic [1:0]  moves;
    logic [5:0]  tried_first;
    logic [5:0]  tried_second;
    logic [4:0]  rail_count;
    logic [4:0]  research_count;
    logic [6:0]  cooldown;
    logic        align_now;
    logic        retry;
    logic        researching;
    logic [5:0]  last_band;
    logic [7:0]  last_fine;
    logic        relearn_armed;
    logic        move_down;
    logic [9:0]  move_level;
    logic [7:0]  move_step;
    logic        learned;
    logic [7:0]  learned_step;

    logic        align_request;
    logic [2:0]  align_count;
    logic        valid_q;
    logic [2:0]  lost_sync;
    logic        lost_event;
    logic        lost_any;

    logic [5:0]  table_band [12];
    logic [9:0]  table_level [12];
    logic [10:0] table_k [12];
    logic [7:0]  table_step [12];
    logic [11:0] table_written;
    logic        table_store;
    logic [3:0]  table_store_index;

    // Decide the steps of this cycle
    logic        go_startup;
    logic        go_preset;
    logic        go_manual;
    logic        go_idle;
    logic        bias_done;
    logic        range_pick;
    logic        range_next;
    logic        search_end;
    logic        near_rail;
    logic        rail_hit;
    logic        move_up;
    logic [5:0]  move_band;
    logic        move_ok;
    logic        move_now;
    logic [7:0]  move_code;
    logic        prelock_fail;
    logic        prelock_retry;
    logic        prelock_give_up;
    logic        restore;
    logic        prelock_done;
    logic        norm_end;
    logic        cal_end;
    logic        cal_next;
    logic        cal_here;
    logic        hop;
    logic        enter;
    logic [3:0]  enter_index;
    logic        enter_valid;
    logic        enter_failed;
    logic        track_loss;
    logic        research;
    logic        shift_down_now;
    logic        shift_up_now;
    logic        track_move;
    logic        relearn_now;
    logic signed [10:0] level_change;
    logic [8:0]  relearned;
    logic        relearn_ok;
    logic [3:0]  active_index;
    logic [3:0]  cal_index;
    logic [6:0]  step_centre;
    logic [3:0]  scan_index;
    logic [6:0]  scan_distance;
    logic [6:0]  scan_best;
    logic [7:0]  scan_step;
    logic        scan_found;
    logic        scan_hit;

    assign active_index = 4'(n_active - N_FIRST);
    assign cal_index    = 4'(cal_n - N_FIRST);
    assign enter_index  = 4'(n_request - N_FIRST);
    assign enter_valid  = valid_mask[enter_index];
    assign enter_failed = failed_mask[enter_index];

    // Decode commands
    assign go_startup = start && mode == MODE_STARTUP;
    assign go_preset  = start && mode == MODE_PRESET;
    assign go_manual  = start && mode == MODE_MANUAL;
    assign go_idle    = start && mode == MODE_IDLE;

    // Wait for the bias, choose the range
    assign bias_done  = state == BIAS && count == BIAS_LAST;
    assign range_pick = state == RANGE && search_done && (!search_slow || range_q == 2'd3);
    assign range_next = state == RANGE && search_done && !range_pick;
    assign search_end = state == SEARCH && search_done;

    // Move the band in pre-lock when the code sits near a rail
    assign near_rail = filter_fine < 8'(RAIL_MARGIN) || filter_fine > 8'(255 - RAIL_MARGIN);
    assign rail_hit  = state == PRELOCK && sample && near_rail
                       && rail_count == 5'(RAIL_CYCLES - 1);
    assign move_up   = filter_fine > 8'd127;
    assign move_band = move_up ? band_q + 6'd1 : band_q - 6'd1;
    assign move_ok   = moves != 2'd2
                       && (move_up ? band_q != 6'd63 : band_q != 6'd0)
                       && move_band != tried_first
                       && (moves == 2'd0 || move_band != tried_second);
    assign move_now  = rail_hit && move_ok;

    always_comb begin
        if (filter_shift_codes == 8'd0)
            move_code = 8'd128;
        else if (move_up)
            move_code = 9'(filter_fine) > 9'(filter_shift_codes) + 9'(RAIL_MARGIN)
                        ? filter_fine - filter_shift_codes : 8'(RAIL_MARGIN);
        else
            move_code = 9'(filter_fine) + 9'(filter_shift_codes) < 9'(256 - RAIL_MARGIN)
                        ? filter_fine + filter_shift_codes : 8'(255 - RAIL_MARGIN);
    end

    assign prelock_fail = state == PRELOCK
                          && ((rail_hit && !move_ok) || count == PRELOCK_LAST);
    assign prelock_done = state == PRELOCK && !prelock_fail && locked
                          && !near_rail && rail_count == 5'd0;
    assign norm_end     = state == NORMALISE && norm_done;

    // Search once more before failing an entry that was valid
    assign prelock_retry   = prelock_fail && retry;
    assign prelock_give_up = prelock_fail && !retry;

    // Return a failed re-search to the last locked codes
    assign restore = prelock_give_up && researching;

    // End a calibration with the next N or the requested N
    assign cal_end  = prelock_give_up || norm_end;
    assign cal_next = cal_end && sweep && cal_n != N_LAST;
    assign cal_here = cal_end && !cal_next && n_request == cal_n;

    // Detect tracking events
    assign hop        = (state == TRACK || state == HOLD) && request && !start
                        && !(state == TRACK && n_request == n_active);
    assign enter      = hop || (cal_end && !cal_next && !cal_here);
    assign track_loss = state == TRACK && !hop && (loss || lost_event);
    assign research   = state == TRACK && !hop && !track_loss && sample && saturated
                        && (filter_fine == 8'd0 || filter_fine == 8'd255)
                        && research_count == 5'(RESEARCH_CYCLES - 1);

    // Move the band before the code reaches a rail, locked or not, while e is in range
    assign track_move     = state == TRACK && !hop && !track_loss && !research && sample && !saturated
                            && filter_shift_codes != 8'd0 && cooldown == 7'd0;
    assign shift_down_now = track_move && filter_fine < 8'(TRACK_MARGIN) && band_q != 6'd0;
    assign shift_up_now   = track_move && filter_fine > 8'(255 - TRACK_MARGIN) && band_q != 6'd63;
    assign lock_moved     = shift_up_now || shift_down_now;

    // Relearn the band step from the integrator once the move has settled.
    // A result more than a quarter off the step used is discarded.
    assign relearn_now  = state == TRACK && relearn_armed && !filter_load && cooldown == 7'd1;
    assign level_change = move_down ? $signed({1'b0, filter_level}) - $signed({1'b0, move_level})
                                    : $signed({1'b0, move_level}) - $signed({1'b0, filter_level});
    assign relearned    = 9'((level_change + 11'sd2) >>> 2);
    assign relearn_ok   = !level_change[10]
                          && relearned >= 9'(move_step) - 9'(move_step[7:2])
                          && relearned <= 9'(move_step) + 9'(move_step[7:2])
                          && relearned <= 9'd255;

    // Scan the table for the entry whose band lies nearest to the next move,
    // one entry a cycle, to keep the comparisons out of the code path. The
    // result is at most 24 cycles old, and moves are further apart than that.
    assign step_centre   = filter_fine > 8'd127 ? {band_q, 1'b1} : {band_q, 1'b0} - 7'd1;
    assign scan_distance = {table_band[scan_index], 1'b0} > step_centre
                           ? {table_band[scan_index], 1'b0} - step_centre
                           : step_centre - {table_band[scan_index], 1'b0};
    assign scan_hit      = valid_mask[scan_index] && table_step[scan_index] != 8'd0
                           && scan_distance < scan_best;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            scan_index         <= '0;
            scan_best          <= 7'h7F;
            scan_step          <= '0;
            scan_found         <= 1'b0;
            filter_shift_codes <= '0;
        end else if (scan_index == 4'd11) begin
            scan_index <= '0;
            scan_best  <= 7'h7F;
            scan_found <= 1'b0;
            if (relearn_now && relearn_ok)
                filter_shift_codes <= relearned[7:0];
            else if (learned)
                filter_shift_codes <= learned_step;
            else if (scan_hit)
                filter_shift_codes <= table_step[scan_index];
            else if (scan_found)
                filter_shift_codes <= scan_step;
            else
                filter_shift_codes <= bandstep_active;
        end else begin
            scan_index <= scan_index + 4'd1;
            if (scan_hit) begin
                scan_best  <= scan_distance;
                scan_step  <= table_step[scan_index];
                scan_found <= 1'b1;
            end
            if (relearn_now && relearn_ok)
                filter_shift_codes <= relearned[7:0];
        end
    end

    // Start sub-blocks
    assign search_probe = bias_done || range_next;
    assign search_start = !start && (range_pick || cal_next || research || prelock_retry
                          || (enter && !enter_valid && !enter_failed));
    assign norm_start   = prelock_done;

    // Load the filter with three fractional bits. A stored level is the
    // integrator cut to a quarter code, so it is loaded at the middle of its
    // quarter, within an eighth of a code of the integrator it came from.
    // Only a stored level is trusted enough for a pull-in.
    always_comb begin
        filter_load       = 1'b0;
        filter_pull_in    = 1'b0;
        filter_level_load = {filter_fine, 3'd0};
        if (go_preset) begin
            filter_load       = 1'b1;
            filter_level_load = {preset_fine, 3'd0};
        end else if (search_end) begin
            filter_load       = 1'b1;
            filter_level_load = {search_fine, 3'd0};
        end else if (move_now) begin
            filter_load       = 1'b1;
            filter_level_load = {move_code, 3'd0};
        end else if (enter && enter_valid) begin
            filter_load       = 1'b1;
            filter_level_load = {table_level[enter_index], 1'b1};
            filter_pull_in    = 1'b1;
        end else if (restore) begin
            filter_load       = 1'b1;
            filter_level_load = {last_fine, 3'd0};
        end
    end

    assign filter_update     = sample && !(state == PRELOCK && prelock_done)
                               && (state == PRELOCK || state == TRACK);
    assign filter_hold       = state == NORMALISE;
    assign filter_shift_up   = shift_up_now;
    assign filter_shift_down = shift_down_now;

    assign lock_clear  = align_request || start || enter;
    assign lock_freeze = state == NORMALISE;

    // Re-align with sync high for SYNC_CYCLES, first sample SAMPLE_LATENCY edges after release
    assign align_request = align_now || search_align;
    assign sample        = valid_q && !align_request;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            div_sync    <= 1'b1;
            valid_q     <= 1'b0;
            align_count <= '0;
        end else if (state == IDLE || state == BIAS) begin
            div_sync    <= 1'b1;
            valid_q     <= 1'b0;
            align_count <= '0;
        end else if (align_request) begin
            div_sync    <= 1'b1;
            valid_q     <= 1'b0;
            align_count <= 3'd1;
        end else if (align_count != 3'd0) begin
            align_count <= align_count + 3'd1;
            if (align_count == 3'(SYNC_CYCLES))
                div_sync <= 1'b0;
            if (align_count == 3'(SYNC_CYCLES + SAMPLE_LATENCY - 1)) begin
                valid_q     <= 1'b1;
                align_count <= '0;
            end
        end
    end

    // Bring the divider-domain reference-loss flag over
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            lost_sync <= '0;
        else
            lost_sync <= {lost_sync[1:0], ref_lost};
    end

    assign lost_event = lost_sync[1] && !lost_sync[2];
    assign lost_any   = |lost_sync;

    // The watchdog clears the flag without the reference clock
    assign lock       = state == TRACK && locked && !ref_lost && !lost_any;
    assign state_code = state;
    assign loop_band  = band_q;

    // Update P and S on the falling edge
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            div_p <= 3'd3;
            div_s <= 2'd0;
        end else begin
            div_p <= n_active[4:2];
            div_s <= n_active[1:0];
        end
    end

    // Select the DCO codes
    always_comb begin
        dco_range = range_q;
        dco_band  = band_q;
        dco_fine  = filter_fine;
        case (state)
            MANUAL: begin
                dco_range = preset_range;
                dco_band  = preset_band;
                dco_fine  = preset_fine;
            end
            RANGE: begin
                dco_band = PROBE_BAND;
                dco_fine = 8'd128;
            end
            SEARCH: begin
                dco_band = search_band;
                dco_fine = search_fine;
            end
            NORMALISE: begin
                if (norm_active) begin
                    dco_band = norm_band;
                    dco_fine = norm_fine;
                end
            end
            default: ;
        endcase
    end

    // Store a calibration, or keep the codes of the N being left while it is
    // locked. A command on the same edge takes precedence, as in the state update.
    assign table_store       = (norm_end && !start) || (hop && state == TRACK && locked);
    assign table_store_index = norm_end ? cal_index : active_index;

    // Write the table. Its entries have no reset, since the loop reads an
    // entry only while it is valid. An entry never written reads back as zero.
    always_ff @(posedge clk_ref) begin
        if (table_store) begin
            table_band[table_store_index]  <= band_q;
            table_level[table_store_index] <= filter_level;
            table_k[table_store_index]     <= norm_end ? norm_k : k_active;
            table_step[table_store_index]  <= norm_end ? norm_bandstep : bandstep_active;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            table_written <= '0;
        else if (table_store)
            table_written[table_store_index] <= 1'b1;
    end

    // Read back the table
    assign entry_band     = table_written[table_index] ? table_band[table_index] : '0;
    assign entry_level    = table_written[table_index] ? table_level[table_index] : '0;
    assign entry_k        = table_written[table_index] ? table_k[table_index] : '0;
    assign entry_bandstep = table_written[table_index] ? table_step[table_index] : '0;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            range_q         <= '0;
            band_q          <= 6'd32;
            cal_n           <= N_FIRST;
            sweep           <= 1'b0;
            count           <= '0;
            moves           <= '0;
            tried_first     <= '0;
            tried_second    <= '0;
            rail_count      <= '0;
            research_count  <= '0;
            cooldown        <= '0;
            align_now       <= 1'b0;
            retry           <= 1'b0;
            researching     <= 1'b0;
            last_band       <= '0;
            last_fine       <= '0;
            relearn_armed   <= 1'b0;
            move_down       <= 1'b0;
            move_level      <= '0;
            move_step       <= '0;
            learned         <= 1'b0;
            learned_step    <= '0;
            n_active        <= N_FIRST;
            k_active        <= 11'd256;
            bandstep_active <= '0;
            loss_event      <= 1'b0;
            cal_fail_event  <= 1'b0;
            cal_fail_n      <= '0;
            valid_mask      <= '0;
            failed_mask     <= '0;
        end else begin
            align_now      <= 1'b0;
            loss_event     <= 1'b0;
            cal_fail_event <= 1'b0;
            count          <= count + 1'b1;
            if (cooldown != 7'd0)
                cooldown <= cooldown - 7'd1;

            // Keep a learned band step only while tracking the same entry
            if (filter_load || state != TRACK) begin
                relearn_armed <= 1'b0;
                learned       <= 1'b0;
            end

            // Note the codes while locked
            if (state == TRACK && locked) begin
                last_band <= band_q;
                last_fine <= filter_fine;
            end

            // Act on commands from the register block
            if (go_startup) begin
                state           <= BIAS;
                count           <= '0;
                retry           <= 1'b0;
                researching     <= 1'b0;
                range_q         <= '0;
                k_active        <= preset_k;
                bandstep_active <= preset_bandstep;
                valid_mask      <= '0;
                failed_mask     <= '0;
            end else if (go_preset) begin
                state           <= TRACK;
                range_q         <= preset_range;
                band_q          <= preset_band;
                k_active        <= preset_k;
                bandstep_active <= preset_bandstep;
                n_active        <= n_request;
                research_count  <= '0;
                cooldown        <= '0;
                align_now       <= 1'b1;
                last_band       <= preset_band;
                last_fine       <= preset_fine;
            end else if (go_manual) begin
                state     <= MANUAL;
                n_active  <= n_request;
                align_now <= 1'b1;
            end else if (go_idle) begin
                state <= IDLE;
            end else begin
                case (state)
                    MANUAL: begin
                        if (request)
                            n_active <= n_request;
                    end

                    BIAS: begin
                        if (bias_done) begin
                            state    <= RANGE;
                            range_q  <= '0;
                            band_q   <= PROBE_BAND;
                            n_active <= N_LAST;
                        end
                    end

                    RANGE: begin
                        if (range_next)
                            range_q <= range_q + 2'd1;
                        if (range_pick) begin
                            state    <= SEARCH;
                            sweep    <= 1'b1;
                            cal_n    <= N_FIRST;
                            n_active <= N_FIRST;
                        end
                    end

                    SEARCH: begin
                        if (search_end) begin
                            state        <= PRELOCK;
                            band_q       <= search_band;
                            tried_first  <= search_band;
                            moves        <= '0;
                            rail_count   <= '0;
                            count        <= '0;
                            align_now    <= 1'b1;
                        end
                    end

                    PRELOCK: begin
                        if (sample)
                            rail_count <= near_rail ? rail_count + 5'd1 : '0;
                        if (move_now) begin
                            band_q     <= move_band;
                            moves      <= moves + 2'd1;
                            rail_count <= '0;
                            count      <= '0;
                            align_now  <= 1'b1;
                            if (moves == 2'd0)
                                tried_second <= move_band;
                        end else if (prelock_done) begin
                            state <= NORMALISE;
                        end
                    end

                    TRACK: begin
                        if (sample)
                            research_count <= saturated && (filter_fine == 8'd0 || filter_fine == 8'd255)
                                              ? research_count + 5'd1 : '0;
                        if (track_loss) begin
                            loss_event <= loss || (lost_event && locked);
                            align_now  <= 1'b1;
                        end
                        if (shift_up_now) begin
                            band_q   <= band_q + 6'd1;
                            cooldown <= 7'(TRACK_COOLDOWN);
                        end else if (shift_down_now) begin
                            band_q   <= band_q - 6'd1;
                            cooldown <= 7'(TRACK_COOLDOWN);
                        end

                        // Note where the move started, to relearn its step
                        if (shift_up_now || shift_down_now) begin
                            relearn_armed <= 1'b1;
                            move_down     <= shift_down_now;
                            move_level    <= filter_level;
                            move_step     <= filter_shift_codes;
                        end
                        if (relearn_now) begin
                            relearn_armed <= 1'b0;
                            if (relearn_ok) begin
                                learned         <= 1'b1;
                                learned_step    <= relearned[7:0];
                                bandstep_active <= relearned[7:0];
                            end
                        end

                        if (research) begin
                            state <= SEARCH;
                            sweep <= 1'b0;
                            cal_n <= n_active;
                            retry       <= valid_mask[active_index];
                            researching <= valid_mask[active_index];
                        end
                    end

                    default: ;
                endcase

                // Search again, once, for an entry that was valid
                if (prelock_retry) begin
                    state <= SEARCH;
                    retry <= 1'b0;
                end

                // Store the outcome of a calibration
                if (prelock_give_up) begin
                    valid_mask[cal_index]  <= 1'b0;
                    failed_mask[cal_index] <= 1'b1;
                    cal_fail_event         <= 1'b1;
                    cal_fail_n             <= cal_n;
                    researching            <= 1'b0;
                end
                if (restore)
                    band_q <= last_band;
                if (norm_end) begin
                    valid_mask[cal_index]  <= 1'b1;
                    failed_mask[cal_index] <= 1'b0;
                    k_active               <= norm_k;
                    bandstep_active        <= norm_bandstep;
                    researching            <= 1'b0;
                    last_band              <= band_q;
                    last_fine              <= filter_fine;
                    if (norm_fail) begin
                        cal_fail_event <= 1'b1;
                        cal_fail_n     <= cal_n;
                    end
                end

                // Go on with the sweep, or settle at the requested N
                if (cal_next) begin
                    state    <= SEARCH;
                    cal_n    <= cal_n + 5'd1;
                    n_active <= cal_n + 5'd1;
                end else if (cal_here) begin
                    if (norm_end) begin
                        state          <= TRACK;
                        research_count <= '0;
                    end else begin
                        state <= HOLD;
                    end
                end

                // Keep the codes of the N being left while it is locked
                if (hop && state == TRACK && locked) begin
                    valid_mask[active_index]  <= 1'b1;
                    failed_mask[active_index] <= 1'b0;
                end

                // Load a valid entry, calibrate a new N, or hold
                if (enter) begin
                    if (enter_valid) begin
                        state           <= TRACK;
                        band_q          <= table_band[enter_index];
                        k_active        <= table_k[enter_index];
                        bandstep_active <= table_step[enter_index];
                        n_active        <= n_request;
                        research_count  <= '0;
                        cooldown        <= '0;
                        align_now       <= 1'b1;
                        last_band       <= table_band[enter_index];
                        last_fine       <= table_level[enter_index][9:2];
                    end else if (enter_failed) begin
                        state <= HOLD;
                    end else begin
                        state       <= SEARCH;
                        sweep       <= 1'b0;
                        retry       <= 1'b0;
                        researching <= 1'b0;
                        cal_n       <= n_request;
                        n_active    <= n_request;
                    end
                end
            end
        end
    end

endmodule
