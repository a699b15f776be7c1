// ------------------------------------------------------------------------------------------
// lrx_logic.sv   LifelineRx training logic, top level
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_logic (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,

    output logic        clk_word,
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [3:0]  ctle_code,
    output logic [2:0]  gain_code,
    output logic [5:0]  tap1_w,
    output logic [5:0]  tap2_w,
    output logic [7:0]  trim_a,
    output logic [7:0]  trim_b,
    output logic [7:0]  err_a,
    output logic [7:0]  err_b,
    output logic        cal_en,
    output logic        err_en
);

    // ---- reset ----
    // Asserted at once, released on clk_1g5. The word clock stays low while the gearbox is
    // in reset, so the word domain sees its first edge after the release.
    logic [1:0] reset_sync;
    logic       rst_local_n;

    always_ff @(posedge clk_1g5 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_local_n = reset_sync[1];

    // ---- gearbox ----
    logic [31:0] data_word;
    logic [31:0] error_word;

    lrx_gearbox gearbox (
        .clk_1g5(clk_1g5), .rst_n(rst_local_n), .dq(dq), .eq(eq),
        .clk_word(clk_word), .data_word(data_word), .error_word(error_word));

    // ---- register block ----
    logic             run;
    logic             prbs7_enable;
    logic             prbs15_enable;
    logic             counters_clear;
    logic [9:0]       override;
    logic [3:0]       override_ctle;
    logic [2:0]       override_gain;
    logic [5:0]       override_tap1;
    logic [5:0]       override_tap2;
    logic [7:0]       override_trim_a;
    logic [7:0]       override_trim_b;
    logic [7:0]       override_err_a;
    logic [7:0]       override_err_b;
    logic             override_cal_en;
    logic             override_err_en;
    logic [7:0]       limit_code;
    logic [3:0]       ctle_start;
    logic [2:0]       gain_start;
    logic             start_auto;
    logic [3:0]       probe_ctle;
    logic [2:0]       probe_level;
    logic [2:0][7:0]  estimate_edges;
    logic [3:0][6:0]  start_table;
    logic [15:0]      timeout_probe;
    logic             eyescan_start;
    logic [15:0]      eyescan_window;
    logic [3:0]       settle_words;
    logic [15:0]      window_words;
    logic [11:0]      threshold;
    logic [11:0]      ctle_threshold;
    logic [2:0]       reversals;
    logic [2:0]       ctle_reversals;
    logic [15:0]      ctle_quiet;
    logic [7:0][15:0] timeout;
    logic [15:0]      lock_timeout;

    logic [15:0]      status;
    logic [3:0]       state;
    logic [7:0]       data_trim_a;
    logic [7:0]       data_trim_b;
    logic [7:0]       zero_a;
    logic [7:0]       zero_b;
    logic [7:0]       estimate;
    logic [1:0]       estimate_index;
    logic [3:0]       begin_ctle;
    logic [2:0]       begin_gain;
    logic             eyescan_busy;
    logic             eyescan_done;
    logic [15:0]      eyescan_words;
    logic [23:0]      eyescan_differ_a;
    logic [23:0]      eyescan_differ_b;

    logic             prbs7_locked;
    logic             prbs7_never_locked;
    logic             prbs7_zero_word;
    logic [23:0]      prbs7_errors;
    logic [23:0]      prbs7_words;
    logic             prbs15_locked;
    logic             prbs15_never_locked;
    logic             prbs15_zero_word;
    logic [23:0]      prbs15_errors;
    logic [23:0]      prbs15_words;

    logic        search_start;
    logic        search_descending;
    logic [31:0] search_bits;
    logic        search_done;
    logic [7:0]  search_a;
    logic [7:0]  search_b;
    logic        search_limit_a;
    logic        search_limit_b;

    logic        lms_load;
    logic        lms_restart;
    logic        lms_enable;
    logic        lms_ctle_enable;
    logic [7:0]  lms_dlev_init;
    logic [3:0]  lms_ctle_init;
    logic [7:0]  lms_dlev_max;
    logic [7:0]  lms_dlev;
    logic [5:0]  lms_tap1;
    logic [5:0]  lms_tap2;
    logic [3:0]  lms_ctle;
    logic [3:0]  lms_ctle_max;
    logic        lms_settled;

    lrx_regs regs (
        .clk(clk_word), .rst_n(rst_local_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .run(run), .prbs7_enable(prbs7_enable), .prbs15_enable(prbs15_enable), .counters_clear(counters_clear),
        .override(override), .override_ctle(override_ctle), .override_gain(override_gain),
        .override_tap1(override_tap1), .override_tap2(override_tap2),
        .override_trim_a(override_trim_a), .override_trim_b(override_trim_b),
        .override_err_a(override_err_a), .override_err_b(override_err_b),
        .override_cal_en(override_cal_en), .override_err_en(override_err_en),
        .limit_code(limit_code), .ctle_start(ctle_start), .gain_start(gain_start),
        .start_auto(start_auto), .probe_ctle(probe_ctle), .probe_level(probe_level),
        .estimate_edges(estimate_edges), .start_table(start_table), .timeout_probe(timeout_probe),
        .settle_words(settle_words), .window_words(window_words),
        .threshold(threshold), .ctle_threshold(ctle_threshold),
        .reversals(reversals), .ctle_reversals(ctle_reversals), .ctle_quiet(ctle_quiet),
        .timeout(timeout), .lock_timeout(lock_timeout),
        .eyescan_start(eyescan_start), .eyescan_window(eyescan_window),
        .status(status), .state(state),
        .ctle_code(ctle_code), .gain_code(gain_code), .tap1_w(tap1_w), .tap2_w(tap2_w),
        .trim_a(trim_a), .trim_b(trim_b), .err_a(err_a), .err_b(err_b),
        .cal_en(cal_en), .err_en(err_en),
        .dlev(lms_dlev), .data_trim_a(data_trim_a), .data_trim_b(data_trim_b),
        .zero_a(zero_a), .zero_b(zero_b),
        .estimate(estimate), .estimate_index(estimate_index),
        .begin_ctle(begin_ctle), .begin_gain(begin_gain),
        .eyescan_busy(eyescan_busy), .eyescan_done(eyescan_done), .eyescan_words(eyescan_words),
        .eyescan_differ_a(eyescan_differ_a), .eyescan_differ_b(eyescan_differ_b),
        .prbs7_flags({prbs7_zero_word, prbs7_never_locked, prbs7_locked}), .prbs7_errors(prbs7_errors),
        .prbs7_words(prbs7_words),
        .prbs15_flags({prbs15_zero_word, prbs15_never_locked, prbs15_locked}), .prbs15_errors(prbs15_errors),
        .prbs15_words(prbs15_words));

    // ---- offset search ----
    lrx_offset_search search (
        .clk(clk_word), .rst_n(rst_local_n), .start(search_start),
        .descending(search_descending), .settle_words(settle_words), .bits(search_bits),
        .done(search_done), .code_a(search_a), .code_b(search_b),
        .limit_a(search_limit_a), .limit_b(search_limit_b));

    // ---- adaptation ----
    lrx_lms lms (
        .clk(clk_word), .rst_n(rst_local_n), .load(lms_load), .enable(lms_enable),
        .ctle_enable(lms_ctle_enable), .restart(lms_restart),
        .dlev_init(lms_dlev_init), .ctle_init(lms_ctle_init), .ctle_max(lms_ctle_max), .dlev_max(lms_dlev_max),
        .threshold(threshold), .ctle_threshold(ctle_threshold),
        .reversals(reversals), .ctle_reversals(ctle_reversals), .ctle_quiet(ctle_quiet),
        .data_word(data_word), .error_word(error_word),
        .dlev(lms_dlev), .tap1(lms_tap1), .tap2(lms_tap2), .ctle(lms_ctle),
        .settled(lms_settled));

    // ---- checkers ----
    logic check_enable;

    lrx_prbs_check #(.ORDER(7)) prbs7 (
        .clk(clk_word), .rst_n(rst_local_n), .enable(check_enable || prbs7_enable),
        .clear(counters_clear),
        .lock_timeout(lock_timeout), .data_word(data_word),
        .locked(prbs7_locked), .never_locked(prbs7_never_locked), .zero_word(prbs7_zero_word),
        .error_count(prbs7_errors), .checked_words(prbs7_words));

    lrx_prbs_check #(.ORDER(15)) prbs15 (
        .clk(clk_word), .rst_n(rst_local_n), .enable(prbs15_enable), .clear(counters_clear),
        .lock_timeout(lock_timeout), .data_word(data_word),
        .locked(prbs15_locked), .never_locked(prbs15_never_locked), .zero_word(prbs15_zero_word),
        .error_count(prbs15_errors), .checked_words(prbs15_words));

    // ---- sequencer ----
    logic [3:0] seq_ctle;
    logic [2:0] seq_gain;
    logic [5:0] seq_tap1;
    logic [5:0] seq_tap2;
    logic [7:0] seq_trim_a;
    logic [7:0] seq_trim_b;
    logic [7:0] seq_err_a;
    logic [7:0] seq_err_b;
    logic       seq_cal_en;
    logic       seq_err_en;

    lrx_sequencer sequencer (
        .clk(clk_word), .rst_n(rst_local_n),
        .run(run), .ctle_start(ctle_start), .gain_start(gain_start), .limit_code(limit_code),
        .start_auto(start_auto), .probe_ctle(probe_ctle), .probe_level(probe_level),
        .estimate_edges(estimate_edges), .start_table(start_table), .timeout_probe(timeout_probe),
        .settle_words(settle_words), .window_words(window_words), .timeout(timeout),
        .data_word(data_word), .error_word(error_word),
        .search_start(search_start), .search_descending(search_descending),
        .search_bits(search_bits), .search_done(search_done),
        .search_a(search_a), .search_b(search_b),
        .search_limit_a(search_limit_a), .search_limit_b(search_limit_b),
        .lms_load(lms_load), .lms_restart(lms_restart), .lms_enable(lms_enable),
        .lms_ctle_enable(lms_ctle_enable), .lms_dlev_init(lms_dlev_init), .lms_ctle_init(lms_ctle_init),
        .lms_dlev_max(lms_dlev_max), .lms_dlev(lms_dlev), .lms_tap1(lms_tap1),
        .lms_tap2(lms_tap2), .lms_ctle(lms_ctle), .lms_ctle_max(lms_ctle_max), .lms_settled(lms_settled),
        .check_enable(check_enable), .check_locked(prbs7_locked),
        .check_never_locked(prbs7_never_locked),
        .ctle_code(seq_ctle), .gain_code(seq_gain), .tap1_w(seq_tap1), .tap2_w(seq_tap2),
        .trim_a(seq_trim_a), .trim_b(seq_trim_b), .err_a(seq_err_a), .err_b(seq_err_b),
        .cal_en(seq_cal_en), .err_en(seq_err_en),
        .state(state), .status(status),
        .data_trim_a(data_trim_a), .data_trim_b(data_trim_b),
        .zero_a(zero_a), .zero_b(zero_b),
        .estimate(estimate), .estimate_index(estimate_index),
        .begin_ctle(begin_ctle), .begin_gain(begin_gain));

    // ---- eye scan ----
    lrx_eyescan eyescan (
        .clk(clk_word), .rst_n(rst_local_n), .start(eyescan_start), .window_words(eyescan_window),
        .data_word(data_word), .error_word(error_word),
        .busy(eyescan_busy), .done(eyescan_done), .words(eyescan_words),
        .differ_a(eyescan_differ_a), .differ_b(eyescan_differ_b));

    // ---- outputs to the analog part ----
    always_ff @(posedge clk_word or negedge rst_local_n) begin
        if (!rst_local_n) begin
            ctle_code <= 4'd0;
            gain_code <= 3'd0;
            tap1_w    <= 6'd32;
            tap2_w    <= 6'd32;
            trim_a    <= 8'd128;
            trim_b    <= 8'd128;
            err_a     <= 8'd128;
            err_b     <= 8'd128;
            cal_en    <= 1'b0;
            err_en    <= 1'b0;
        end else begin
            ctle_code <= override[0] ? override_ctle   : seq_ctle;
            gain_code <= override[1] ? override_gain   : seq_gain;
            tap1_w    <= override[2] ? override_tap1   : seq_tap1;
            tap2_w    <= override[3] ? override_tap2   : seq_tap2;
            trim_a    <= override[4] ? override_trim_a : seq_trim_a;
            trim_b    <= override[5] ? override_trim_b : seq_trim_b;
            err_a     <= override[6] ? override_err_a  : seq_err_a;
            err_b     <= override[7] ? override_err_b  : seq_err_b;
            cal_en    <= override[8] ? override_cal_en : seq_cal_en;
            err_en    <= override[9] ? override_err_en : seq_err_en;
        end
    end

endmodule
