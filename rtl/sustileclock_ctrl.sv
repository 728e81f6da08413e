// sustileclock control logic

`timescale 1ns / 1ps

module sustileclock_ctrl #(
    parameter int RANGE_MARGIN_BANDS = 3,
    parameter int BIAS_CYCLES        = 128
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic [39:0] tdc_q,
    input  logic        tdc_sign,
    output logic [1:0]  dco_range,
    output logic [5:0]  dco_band,
    output logic [7:0]  dco_fine,
    output logic [2:0]  div_p,
    output logic [1:0]  div_s,
    output logic        div_sync,
    output logic        lock,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic signed [7:0] error;
    logic              saturated;
    logic              ref_led;
    // The strobe is read by the co-simulation wrapper only
    /* verilator lint_off UNUSEDSIGNAL */
    logic              strobe;
    /* verilator lint_on UNUSEDSIGNAL */
    logic              ref_lost;
    logic              sample;

    logic              start;
    logic [1:0]        mode;
    logic              request;
    logic [4:0]        n_request;
    logic [1:0]        preset_range;
    logic [5:0]        preset_band;
    logic [7:0]        preset_fine;
    logic [10:0]       preset_k;
    logic [7:0]        preset_bandstep;
    logic [7:0]        kp;
    logic [7:0]        ki;
    logic [5:0]        target;
    logic [3:0]        table_entry;

    logic [7:0]        filter_fine;
    logic [9:0]        filter_level;
    logic              filter_update;
    logic              filter_hold;
    logic              filter_load;
    logic [7:0]        filter_code;
    logic              filter_shift_up;
    logic              filter_shift_down;
    logic [7:0]        filter_shift_codes;

    logic [5:0]        search_band;
    logic [7:0]        search_fine;
    logic              search_align;
    logic              search_done;
    logic              search_slow;
    logic              search_start;
    logic              search_probe;

    logic [5:0]        norm_band;
    logic [7:0]        norm_fine;
    logic              norm_active;
    logic              norm_done;
    logic [10:0]       norm_k;
    logic [7:0]        norm_bandstep;
    logic              norm_fail;
    logic              norm_start;

    logic              locked;
    logic              loss;
    logic              lock_clear;
    logic              lock_freeze;
    logic              lock_moved;

    logic [5:0]        loop_band;
    logic [3:0]        state_code;
    logic [4:0]        n_active;
    logic [10:0]       k_active;
    logic [7:0]        bandstep_active;
    logic              loss_event;
    logic              cal_fail_event;
    logic [4:0]        cal_fail_n;
    logic [5:0]        entry_band;
    logic [7:0]        entry_fine;
    logic [10:0]       entry_k;
    logic [7:0]        entry_bandstep;
    logic [11:0]       valid_mask;
    logic [11:0]       failed_mask;

    tdc_decode u_decode (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .tdc_q    (tdc_q),
        .tdc_sign (tdc_sign),
        .target   (target),
        .error    (error),
        .saturated(saturated),
        .ref_led  (ref_led),
        .strobe   (strobe)
    );

    loop_filter u_filter (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .error      (error),
        .saturated  (saturated),
        .update     (filter_update),
        .hold       (filter_hold),
        .load       (filter_load),
        .load_code  (filter_code),
        .shift_down (filter_shift_down),
        .shift_up   (filter_shift_up),
        .shift_codes(filter_shift_codes),
        .k          (k_active),
        .kp         (kp),
        .ki         (ki),
        .fine       (filter_fine),
        .level      (filter_level)
    );

    search u_search (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (search_start),
        .probe    (search_probe),
        .error    (error),
        .saturated(saturated),
        .ref_led  (ref_led),
        .sample   (sample),
        .align    (search_align),
        .band     (search_band),
        .fine     (search_fine),
        .done     (search_done),
        .slow     (search_slow)
    );

    normalise u_normalise (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .start         (norm_start),
        .band_lock     (loop_band),
        .fine_lock     (filter_fine),
        .bandstep_prior(bandstep_active),
        .error         (error),
        .saturated     (saturated),
        .sample        (sample),
        .band          (norm_band),
        .fine          (norm_fine),
        .active        (norm_active),
        .done          (norm_done),
        .k             (norm_k),
        .bandstep      (norm_bandstep),
        .fail          (norm_fail)
    );

    lock_detect u_lock (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .error    (error),
        .saturated(saturated),
        .update   (sample),
        .clear    (lock_clear),
        .freeze   (lock_freeze),
        .moved    (lock_moved),
        .locked   (locked),
        .loss     (loss)
    );

    ref_watchdog u_watchdog (
        .clk_ref (clk_ref),
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .ref_lost(ref_lost)
    );

    sequencer #(
        .BIAS_CYCLES       (BIAS_CYCLES),
        .RANGE_MARGIN_BANDS(RANGE_MARGIN_BANDS)
    ) u_sequencer (
        .clk_ref          (clk_ref),
        .rst_n            (rst_n),
        .start            (start),
        .mode             (mode),
        .request          (request),
        .n_request        (n_request),
        .preset_range     (preset_range),
        .preset_band      (preset_band),
        .preset_fine      (preset_fine),
        .preset_k         (preset_k),
        .preset_bandstep  (preset_bandstep),
        .saturated        (saturated),
        .ref_lost         (ref_lost),
        .filter_fine      (filter_fine),
        .filter_level     (filter_level),
        .filter_update    (filter_update),
        .filter_hold      (filter_hold),
        .filter_load      (filter_load),
        .filter_code      (filter_code),
        .filter_shift_up  (filter_shift_up),
        .filter_shift_down(filter_shift_down),
        .filter_shift_codes(filter_shift_codes),
        .search_band      (search_band),
        .search_fine      (search_fine),
        .search_align     (search_align),
        .search_done      (search_done),
        .search_slow      (search_slow),
        .search_start     (search_start),
        .search_probe     (search_probe),
        .norm_band        (norm_band),
        .norm_fine        (norm_fine),
        .norm_active      (norm_active),
        .norm_done        (norm_done),
        .norm_k           (norm_k),
        .norm_bandstep    (norm_bandstep),
        .norm_fail        (norm_fail),
        .norm_start       (norm_start),
        .locked           (locked),
        .loss             (loss),
        .lock_clear       (lock_clear),
        .lock_freeze      (lock_freeze),
        .lock_moved       (lock_moved),
        .sample           (sample),
        .loop_band        (loop_band),
        .dco_range        (dco_range),
        .dco_band         (dco_band),
        .dco_fine         (dco_fine),
        .div_p            (div_p),
        .div_s            (div_s),
        .div_sync         (div_sync),
        .lock             (lock),
        .state_code       (state_code),
        .n_active         (n_active),
        .k_active         (k_active),
        .bandstep_active  (bandstep_active),
        .loss_event       (loss_event),
        .cal_fail_event   (cal_fail_event),
        .cal_fail_n       (cal_fail_n),
        .table_index      (table_entry),
        .entry_band       (entry_band),
        .entry_fine       (entry_fine),
        .entry_k          (entry_k),
        .entry_bandstep   (entry_bandstep),
        .valid_mask       (valid_mask),
        .failed_mask      (failed_mask)
    );

    regs u_regs (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .start          (start),
        .mode           (mode),
        .request        (request),
        .n_request      (n_request),
        .preset_range   (preset_range),
        .preset_band    (preset_band),
        .preset_fine    (preset_fine),
        .preset_k       (preset_k),
        .preset_bandstep(preset_bandstep),
        .kp             (kp),
        .ki             (ki),
        .target         (target),
        .table_entry    (table_entry),
        .state_code     (state_code),
        .lock           (lock),
        .ref_lost       (ref_lost),
        .n_active       (n_active),
        .dco_range      (dco_range),
        .dco_band       (dco_band),
        .dco_fine       (dco_fine),
        .k_active       (k_active),
        .bandstep_active(bandstep_active),
        .loss_event     (loss_event),
        .cal_fail_event (cal_fail_event),
        .cal_fail_n     (cal_fail_n),
        .entry_band     (entry_band),
        .entry_fine     (entry_fine),
        .entry_k        (entry_k),
        .entry_bandstep (entry_bandstep),
        .valid_mask     (valid_mask),
        .failed_mask    (failed_mask)
    );

endmodule
