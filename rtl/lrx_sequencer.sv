// ------------------------------------------------------------------------------------------
// lrx_sequencer.sv   training sequencer with time-outs and status
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_sequencer (
    input  logic            clk,
    input  logic            rst_n,

    // control
    input  logic            run,
    input  logic [3:0]      ctle_start,
    input  logic [2:0]      gain_start,
    input  logic            start_auto,
    input  logic [3:0]      probe_ctle,
    input  logic [2:0]      probe_level,
    input  logic [2:0][7:0] estimate_edges,
    input  logic [3:0][6:0] start_table,
    input  logic [15:0]     timeout_probe,
    input  logic [7:0]      limit_code,
    input  logic [3:0]      settle_words,
    input  logic [15:0]     window_words,
    input  logic [7:0][15:0] timeout,

    // received words
    input  logic [31:0]     data_word,
    input  logic [31:0]     error_word,

    // offset search
    output logic            search_start,
    output logic            search_descending,
    output logic [31:0]     search_bits,
    input  logic            search_done,
    input  logic [7:0]      search_a,
    input  logic [7:0]      search_b,
    input  logic            search_limit_a,
    input  logic            search_limit_b,

    // adaptation
    output logic            lms_load,
    output logic            lms_restart,
    output logic            lms_enable,
    output logic            lms_ctle_enable,
    output logic [7:0]      lms_dlev_init,
    output logic [3:0]      lms_ctle_init,
    output logic [7:0]      lms_dlev_max,
    input  logic [7:0]      lms_dlev,
    input  logic [5:0]      lms_tap1,
    input  logic [5:0]      lms_tap2,
    input  logic [3:0]      lms_ctle,
    output logic [3:0]      lms_ctle_max,
    input  logic            lms_settled,

    // lock check
    output logic            check_enable,
    input  logic            check_locked,
    input  logic            check_never_locked,

    // codes
    output logic [3:0]      ctle_code,
    output logic [2:0]      gain_code,
    output logic [5:0]      tap1_w,
    output logic [5:0]      tap2_w,
    output logic [7:0]      trim_a,
    output logic [7:0]      trim_b,
    output logic [7:0]      err_a,
    output logic [7:0]      err_b,
    output logic            cal_en,
    output logic            err_en,

    // status
    output logic [3:0]      state,
    output logic [15:0]     status,
    output logic [7:0]      data_trim_a,
    output logic [7:0]      data_trim_b,
    output logic [7:0]      zero_a,
    output logic [7:0]      zero_b,
    output logic [7:0]      estimate,
    output logic [1:0]      estimate_index,
    output logic [3:0]      begin_ctle,
    output logic [2:0]      begin_gain
);

    // ---- states ----
    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] CAL_DATA  = 4'd1;
    localparam logic [3:0] CAL_ERROR = 4'd2;
    localparam logic [3:0] GAIN      = 4'd3;
    localparam logic [3:0] ADAPT     = 4'd4;
    localparam logic [3:0] PEAK      = 4'd5;
    localparam logic [3:0] FREEZE    = 4'd6;
    localparam logic [3:0] ADAPT2    = 4'd7;
    localparam logic [3:0] LOCK      = 4'd8;
    localparam logic [3:0] DONE      = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;
    localparam logic [3:0] PROBE     = 4'd11;

    // ---- status bits ----
    localparam int TIMED_OUT       = 0;
    localparam int DATA_LIMIT_A    = 1;
    localparam int DATA_LIMIT_B    = 2;
    localparam int ERROR_LIMIT_A   = 3;
    localparam int ERROR_LIMIT_B   = 4;
    localparam int NEVER_LOCKED    = 5;
    localparam int GAIN_FLOOR      = 6;
    localparam int TRAINED         = 7;

    logic [3:0]  next_state;
    logic [15:0] words;
    logic [15:0] state_timeout;
    logic        timed_out;
    logic [2:0]  gain;
    logic        launch;
    logic        load_pending;
    logic        restart_pending;

    // channel estimate
    logic        probed;
    logic [10:0] probe_ones;
    logic [10:0] probe_low;
    logic        probe_end;
    logic [5:0]  word_ones;
    logic [5:0]  word_low;
    logic [7:0]  estimate_now;
    logic [1:0]  index_now;
    logic [6:0]  table_entry;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]  probe_entry;        // only its gain field is read, at the entry into GAIN
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]  probe_offset;
    logic [8:0]  probe_sum_a;
    logic [8:0]  probe_sum_b;
    logic [7:0]  probe_err_a;
    logic [7:0]  probe_err_b;

    // window of the peak search
    logic        measuring;
    logic [15:0] count;
    logic        exceed;
    logic        exceed_now;
    logic        window_end;
    logic        step_gain;
    logic        step_ctle;
    logic        ctle_lowered;
    logic [3:0]  ctle_max;

    // ---- derived values ----
    logic [8:0]  limit_a_sum;
    logic [8:0]  limit_b_sum;
    logic [8:0]  level_a_sum;
    logic [8:0]  level_b_sum;
    logic [7:0]  limit_err_a;
    logic [7:0]  limit_err_b;
    logic [7:0]  level_err_a;
    logic [7:0]  level_err_b;

    assign limit_a_sum  = {1'b0, zero_a} + {1'b0, limit_code};
    assign limit_b_sum  = {1'b0, zero_b} + {1'b0, limit_code};
    assign level_a_sum  = {1'b0, zero_a} + {1'b0, lms_dlev};
    assign level_b_sum  = {1'b0, zero_b} + {1'b0, lms_dlev};
    assign limit_err_a  = limit_a_sum[8] ? 8'd255 : limit_a_sum[7:0];
    assign limit_err_b  = limit_b_sum[8] ? 8'd255 : limit_b_sum[7:0];
    assign level_err_a  = level_a_sum[8] ? 8'd255 : level_a_sum[7:0];
    assign level_err_b  = level_b_sum[8] ? 8'd255 : level_b_sum[7:0];
    assign lms_dlev_max = 8'd255 - ((zero_a > zero_b) ? zero_a : zero_b);
    assign lms_dlev_init = limit_code;

    // ---- channel estimate ----
    // With the taps at 32 and the gain just inside the linear limit, the share of ones below
    // PROBE_LEVEL eighths of the limit grows with the channel's loss. It is counted over 1024
    // ones and scaled to 0..255, and the edges pick one of four start settings.
    assign probe_offset = 8'(({3'd0, limit_code} * {8'd0, probe_level}) >> 3);
    assign probe_sum_a  = {1'b0, zero_a} + {1'b0, probe_offset};
    assign probe_sum_b  = {1'b0, zero_b} + {1'b0, probe_offset};
    assign probe_err_a  = probe_sum_a[8] ? 8'd255 : probe_sum_a[7:0];
    assign probe_err_b  = probe_sum_b[8] ? 8'd255 : probe_sum_b[7:0];

    always_comb begin
        word_ones = '0;
        word_low  = '0;
        for (int i = 0; i < 32; i++) begin
            word_ones = word_ones + {5'd0, data_word[i]};
            word_low  = word_low + {5'd0, data_word[i] & !error_word[i]};
        end
    end

    assign probe_end    = measuring && (probe_ones >= 11'd1024);
    assign estimate_now = (probe_low[10:2] > 9'd255) ? 8'd255 : probe_low[9:2];
    assign index_now    = (estimate_now >= estimate_edges[2]) ? 2'd3
                        : (estimate_now >= estimate_edges[1]) ? 2'd2
                        : (estimate_now >= estimate_edges[0]) ? 2'd1 : 2'd0;
    assign table_entry = start_table[estimate_index];
    assign probe_entry = start_table[index_now];
    assign begin_ctle  = probed ? table_entry[3:0] : (start_auto ? probe_ctle : ctle_start);
    assign begin_gain  = probed ? table_entry[6:4] : gain_start;
    assign lms_ctle_init = begin_ctle;

    assign exceed_now = exceed || (|(data_word & error_word));
    assign window_end = measuring && (count + 16'd1 >= window_words);
    assign step_gain  = window_end && exceed_now && (gain != 3'd0);

    // At gain code 0 a bit that still exceeds the limit lowers the CTLE code and its ceiling
    // instead, and PEAK measures again, because the pre-cursor vote alone can drive a short
    // channel to the top code, where its largest sample lies above the linear limit at every
    // gain code. The taps and dLev adapt once more at the code that passes.
    assign step_ctle    = window_end && exceed_now && (gain == 3'd0) && (lms_ctle != 4'd0) && (state == PEAK);
    assign lms_ctle_max = ctle_max;

    assign state_timeout = (state >= CAL_DATA && state <= LOCK) ? timeout[state - 4'd1]
                         : (state == PROBE) ? timeout_probe : 16'hffff;
    assign timed_out     = ((state >= CAL_DATA && state <= LOCK) || state == PROBE) && (words >= state_timeout);

    // ---- next state ----
    always_comb begin
        next_state = state;
        case (state)
            IDLE:      if (run) next_state = CAL_DATA;
            CAL_DATA:  if (search_done) next_state = CAL_ERROR;
            CAL_ERROR: if (search_done) next_state = GAIN;
            GAIN:      if (window_end && !step_gain) next_state = (start_auto && !probed) ? PROBE : ADAPT;
            PROBE:     if (probe_end) next_state = GAIN;
            ADAPT:     if (lms_settled && words >= 16'd8) next_state = PEAK;
            PEAK: begin
                if (window_end && step_gain)                      next_state = ADAPT;
                else if (window_end && !step_ctle && ctle_lowered) next_state = ADAPT;
                else if (window_end && !step_ctle)                 next_state = FREEZE;
            end
            FREEZE:    next_state = ADAPT2;
            ADAPT2:    if (lms_settled && words >= 16'd8) next_state = LOCK;
            LOCK: begin
                if (check_locked)            next_state = DONE;
                else if (check_never_locked) next_state = FAIL;
            end
            default:   next_state = state;
        endcase
        if (timed_out)
            next_state = FAIL;
        if (!run)
            next_state = IDLE;
    end

    // ---- state and counters ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            words           <= '0;
            gain            <= 3'd7;
            ctle_max        <= 4'd15;
            ctle_lowered    <= 1'b0;
            launch          <= 1'b0;
            load_pending    <= 1'b0;
            restart_pending <= 1'b0;
            measuring       <= 1'b0;
            count           <= '0;
            exceed          <= 1'b0;
            probed          <= 1'b0;
            probe_ones      <= '0;
            probe_low       <= '0;
            estimate        <= '0;
            estimate_index  <= '0;
            data_trim_a     <= 8'd128;
            data_trim_b     <= 8'd128;
            zero_a          <= 8'd128;
            zero_b          <= 8'd128;
            status          <= '0;
        end else begin
            state           <= next_state;
            // a CTLE step in PEAK restarts its time-out, as a new entry would
            words           <= (next_state != state || step_ctle) ? 16'd0
                               : ((words == 16'hffff) ? words : words + 16'd1);
            launch          <= 1'b0;
            load_pending    <= 1'b0;
            restart_pending <= 1'b0;

            // entry actions
            if (next_state != state) begin
                measuring <= 1'b0;
                count     <= '0;
                exceed    <= 1'b0;
                case (next_state)
                    IDLE: ;
                    CAL_DATA: begin
                        data_trim_a    <= 8'd128;
                        data_trim_b    <= 8'd128;
                        status         <= '0;
                        launch         <= 1'b1;
                        probed         <= 1'b0;
                        estimate       <= '0;
                        estimate_index <= '0;
                    end
                    CAL_ERROR: launch <= 1'b1;
                    GAIN: begin
                        gain     <= (state == PROBE) ? probe_entry[6:4] : begin_gain;
                        ctle_max <= 4'd15;
                    end
                    PROBE: begin
                        probe_ones <= '0;
                        probe_low  <= '0;
                    end
                    PEAK:    ctle_lowered <= 1'b0;
                    ADAPT: begin
                        if (state == GAIN) load_pending <= 1'b1;
                        else               restart_pending <= 1'b1;
                    end
                    ADAPT2:  restart_pending <= 1'b1;
                    DONE:    status[TRAINED] <= 1'b1;
                    default: ;
                endcase
                if (timed_out && run) begin
                    status[TIMED_OUT] <= 1'b1;
                    status[11:8]      <= state;
                end
                if (state == LOCK && next_state == FAIL && check_never_locked)
                    status[NEVER_LOCKED] <= 1'b1;
            end

            // One search at the start setting serves every code that adaptation chooses,
            // because the CTLE and gain codes do not move the offset at vrx.
            if (state == CAL_DATA && search_done) begin
                data_trim_a <= search_a;
                data_trim_b <= search_b;
                if (search_limit_a) status[DATA_LIMIT_A] <= 1'b1;
                if (search_limit_b) status[DATA_LIMIT_B] <= 1'b1;
            end

            // zeros of the error PDs
            if (state == CAL_ERROR && search_done) begin
                zero_a <= search_a;
                zero_b <= search_b;
                if (search_limit_a) status[ERROR_LIMIT_A] <= 1'b1;
                if (search_limit_b) status[ERROR_LIMIT_B] <= 1'b1;
            end

            // share of ones below the probe level
            if (state == PROBE && next_state == state) begin
                if (!measuring) begin
                    if (count >= {12'd0, settle_words}) begin
                        measuring <= 1'b1;
                        count     <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end else begin
                    probe_ones <= probe_ones + {5'd0, word_ones};
                    probe_low  <= probe_low + {5'd0, word_low};
                end
            end
            if (state == PROBE && probe_end) begin
                probed         <= 1'b1;
                estimate       <= estimate_now;
                estimate_index <= index_now;
            end

            // largest sample against the linear limit
            if ((state == GAIN || state == PEAK) && next_state == state) begin
                if (!measuring) begin
                    if (count >= {12'd0, settle_words}) begin
                        measuring <= 1'b1;
                        count     <= '0;
                        exceed    <= 1'b0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end else if (step_gain && state == GAIN) begin
                    gain      <= gain - 3'd1;
                    measuring <= 1'b0;
                    count     <= '0;
                end else if (step_ctle) begin
                    ctle_max     <= lms_ctle - 4'd1;
                    ctle_lowered <= 1'b1;
                    measuring    <= 1'b0;
                    count        <= '0;
                end else begin
                    count  <= count + 16'd1;
                    exceed <= exceed_now;
                end
            end
            if ((state == GAIN || state == PEAK) && window_end) begin
                if (exceed_now && gain == 3'd0 && !step_ctle && state == PEAK)
                    status[GAIN_FLOOR] <= 1'b1;
                if (step_gain && state == PEAK)
                    gain <= gain - 3'd1;

            end
        end
    end

    // ---- search and adaptation controls ----
    assign search_start      = launch;
    assign search_descending = (state == CAL_ERROR);
    assign search_bits       = (state == CAL_ERROR) ? error_word : data_word;
    assign lms_load          = load_pending;
    assign lms_restart       = restart_pending;
    assign lms_enable        = (state == ADAPT || state == ADAPT2) && !load_pending && !restart_pending;
    assign lms_ctle_enable   = (state == ADAPT);
    assign check_enable      = (state == LOCK || state == DONE);

    // ---- codes of each state ----
    always_comb begin
        ctle_code = ctle_start;
        gain_code = gain_start;
        tap1_w    = 6'd32;
        tap2_w    = 6'd32;
        trim_a    = data_trim_a;
        trim_b    = data_trim_b;
        err_a     = 8'd128;
        err_b     = 8'd128;
        cal_en    = 1'b0;
        err_en    = 1'b0;
        case (state)
            IDLE: begin
                trim_a = 8'd128;
                trim_b = 8'd128;
            end
            CAL_DATA: begin
                trim_a = search_a;
                trim_b = search_b;
                cal_en = 1'b1;
            end
            CAL_ERROR: begin
                err_a  = search_a;
                err_b  = search_b;
                cal_en = 1'b1;
                err_en = 1'b1;
            end
            GAIN: begin
                ctle_code = begin_ctle;
                gain_code = gain;
                err_a     = limit_err_a;
                err_b     = limit_err_b;
                err_en    = 1'b1;
            end
            PROBE: begin
                ctle_code = probe_ctle;
                gain_code = gain;
                err_a     = probe_err_a;
                err_b     = probe_err_b;
                err_en    = 1'b1;
            end
            PEAK: begin
                ctle_code = lms_ctle;
                gain_code = gain;
                err_a     = limit_err_a;
                err_b     = limit_err_b;
                err_en    = 1'b1;
            end
            default: begin
                ctle_code = lms_ctle;
                gain_code = gain;
                tap1_w    = lms_tap1;
                tap2_w    = lms_tap2;
                err_a     = level_err_a;
                err_b     = level_err_b;
                err_en    = (state == ADAPT || state == FREEZE || state == ADAPT2);
            end
        endcase
    end

endmodule
