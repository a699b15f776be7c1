// ------------------------------------------------------------------------------------------
// lrx_regs.sv   register block: settings, overrides and read-back
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_regs (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [7:0]      reg_addr,
    input  logic [15:0]     reg_wdata,
    input  logic            reg_we,
    output logic [15:0]     reg_rdata,

    // settings
    output logic            run,
    output logic            prbs7_enable,
    output logic            prbs15_enable,
    output logic            counters_clear,
    output logic [9:0]      override,
    output logic [3:0]      override_ctle,
    output logic [2:0]      override_gain,
    output logic [5:0]      override_tap1,
    output logic [5:0]      override_tap2,
    output logic [7:0]      override_trim_a,
    output logic [7:0]      override_trim_b,
    output logic [7:0]      override_err_a,
    output logic [7:0]      override_err_b,
    output logic            override_cal_en,
    output logic            override_err_en,
    output logic [7:0]      limit_code,
    output logic [3:0]      ctle_start,
    output logic [2:0]      gain_start,
    output logic            start_auto,
    output logic [3:0]      probe_ctle,
    output logic [2:0]      probe_level,
    output logic [2:0][7:0] estimate_edges,
    output logic [3:0][6:0] start_table,
    output logic [15:0]     timeout_probe,
    output logic [3:0]      settle_words,
    output logic [15:0]     window_words,
    output logic [11:0]     threshold,
    output logic [11:0]     ctle_threshold,
    output logic [2:0]      reversals,
    output logic [2:0]      ctle_reversals,
    output logic [15:0]     ctle_quiet,
    output logic [7:0][15:0] timeout,
    output logic [15:0]     lock_timeout,
    output logic            eyescan_start,
    output logic [15:0]     eyescan_window,

    // read-back
    input  logic [15:0]     status,
    input  logic [3:0]      state,
    input  logic [3:0]      ctle_code,
    input  logic [2:0]      gain_code,
    input  logic [5:0]      tap1_w,
    input  logic [5:0]      tap2_w,
    input  logic [7:0]      trim_a,
    input  logic [7:0]      trim_b,
    input  logic [7:0]      err_a,
    input  logic [7:0]      err_b,
    input  logic            cal_en,
    input  logic            err_en,
    input  logic [7:0]      dlev,
    input  logic [7:0]      data_trim_a,
    input  logic [7:0]      data_trim_b,
    input  logic [7:0]      zero_a,
    input  logic [7:0]      zero_b,
    input  logic [7:0]      estimate,
    input  logic [1:0]      estimate_index,
    input  logic [3:0]      begin_ctle,
    input  logic [2:0]      begin_gain,
    input  logic            eyescan_busy,
    input  logic            eyescan_done,
    input  logic [15:0]     eyescan_words,
    input  logic [23:0]     eyescan_differ_a,
    input  logic [23:0]     eyescan_differ_b,
    input  logic [2:0]      prbs7_flags,
    input  logic [23:0]     prbs7_errors,
    input  logic [23:0]     prbs7_words,
    input  logic [2:0]      prbs15_flags,
    input  logic [23:0]     prbs15_errors,
    input  logic [23:0]     prbs15_words
);

    // ---- addresses ----
    localparam logic [7:0] CONTROL        = 8'h00;
    localparam logic [7:0] OVERRIDE       = 8'h01;
    localparam logic [7:0] OVR_CTLE       = 8'h02;
    localparam logic [7:0] OVR_GAIN       = 8'h03;
    localparam logic [7:0] OVR_TAP1       = 8'h04;
    localparam logic [7:0] OVR_TAP2       = 8'h05;
    localparam logic [7:0] OVR_TRIM_A     = 8'h06;
    localparam logic [7:0] OVR_TRIM_B     = 8'h07;
    localparam logic [7:0] OVR_ERR_A      = 8'h08;
    localparam logic [7:0] OVR_ERR_B      = 8'h09;
    localparam logic [7:0] OVR_ENABLES    = 8'h0a;
    localparam logic [7:0] LIMIT          = 8'h0b;
    localparam logic [7:0] START          = 8'h0c;
    localparam logic [7:0] SETTLE         = 8'h0d;
    localparam logic [7:0] WINDOW         = 8'h0e;
    localparam logic [7:0] STEP           = 8'h0f;
    localparam logic [7:0] CTLE_STEP      = 8'h10;
    localparam logic [7:0] REVERSALS      = 8'h11;
    localparam logic [7:0] TIMEOUT_FIRST  = 8'h12;
    localparam logic [7:0] LOCK_TIMEOUT   = 8'h1a;
    localparam logic [7:0] TIMEOUT_PROBE  = 8'h1b;
    localparam logic [7:0] CTLE_QUIET     = 8'h1c;
    localparam logic [7:0] PROBE          = 8'h1d;
    localparam logic [7:0] EDGES_LO       = 8'h1e;
    localparam logic [7:0] EDGES_HI       = 8'h1f;

    localparam logic [7:0] STATUS         = 8'h20;
    localparam logic [7:0] STATE          = 8'h21;
    localparam logic [7:0] CODE_CTLE      = 8'h23;
    localparam logic [7:0] CODE_GAIN      = 8'h24;
    localparam logic [7:0] CODE_TAP1      = 8'h25;
    localparam logic [7:0] CODE_TAP2      = 8'h26;
    localparam logic [7:0] CODE_TRIM_A    = 8'h27;
    localparam logic [7:0] CODE_TRIM_B    = 8'h28;
    localparam logic [7:0] CODE_ERR_A     = 8'h29;
    localparam logic [7:0] CODE_ERR_B     = 8'h2a;
    localparam logic [7:0] CODE_ENABLES   = 8'h2b;
    localparam logic [7:0] DLEV           = 8'h2c;
    localparam logic [7:0] ZERO_A         = 8'h2d;
    localparam logic [7:0] ZERO_B         = 8'h2e;
    localparam logic [7:0] DATA_TRIMS     = 8'h2f;
    localparam logic [7:0] PRBS7_FLAGS    = 8'h30;
    localparam logic [7:0] PRBS7_ERR_LO   = 8'h31;
    localparam logic [7:0] PRBS7_ERR_HI   = 8'h32;
    localparam logic [7:0] PRBS7_WORD_LO  = 8'h33;
    localparam logic [7:0] PRBS7_WORD_HI  = 8'h34;
    localparam logic [7:0] PRBS15_FLAGS   = 8'h35;
    localparam logic [7:0] PRBS15_ERR_LO  = 8'h36;
    localparam logic [7:0] PRBS15_ERR_HI  = 8'h37;
    localparam logic [7:0] PRBS15_WORD_LO = 8'h38;
    localparam logic [7:0] PRBS15_WORD_HI = 8'h39;
    localparam logic [7:0] ESTIMATE       = 8'h3a;
    localparam logic [7:0] BEGIN_CODES    = 8'h3b;

    localparam logic [7:0] TABLE_FIRST    = 8'h40;
    localparam logic [7:0] TABLE_LAST     = 8'h43;
    localparam logic [7:0] ES_CONTROL     = 8'h48;
    localparam logic [7:0] ES_WINDOW      = 8'h49;
    localparam logic [7:0] ES_STATUS      = 8'h4a;
    localparam logic [7:0] ES_WORDS       = 8'h4b;
    localparam logic [7:0] ES_DIFF_A_LO   = 8'h4c;
    localparam logic [7:0] ES_DIFF_A_HI   = 8'h4d;
    localparam logic [7:0] ES_DIFF_B_LO   = 8'h4e;
    localparam logic [7:0] ES_DIFF_B_HI   = 8'h4f;

    // ---- writes ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run              <= 1'b1;
            prbs7_enable     <= 1'b0;
            prbs15_enable    <= 1'b0;
            counters_clear   <= 1'b0;
            override         <= '0;
            override_ctle    <= '0;
            override_gain    <= '0;
            override_tap1    <= 6'd32;
            override_tap2    <= 6'd32;
            override_trim_a  <= 8'd128;
            override_trim_b  <= 8'd128;
            override_err_a   <= 8'd128;
            override_err_b   <= 8'd128;
            override_cal_en  <= 1'b0;
            override_err_en  <= 1'b0;
            limit_code       <= 8'd80;
            ctle_start       <= 4'd7;
            gain_start       <= 3'd7;
            start_auto       <= 1'b1;
            probe_ctle       <= 4'd0;
            probe_level      <= 3'd3;
            estimate_edges[0] <= 8'd24;
            estimate_edges[1] <= 8'd60;
            estimate_edges[2] <= 8'd96;
            start_table[0]   <= 7'h2c;
            start_table[1]   <= 7'h3d;
            start_table[2]   <= 7'h5e;
            start_table[3]   <= 7'h6f;
            timeout_probe    <= 16'd512;
            eyescan_start    <= 1'b0;
            eyescan_window   <= 16'd4096;
            settle_words     <= 4'd4;
            window_words     <= 16'd64;
            threshold        <= 12'd64;
            ctle_threshold   <= 12'd1024;
            reversals        <= 3'd4;
            ctle_reversals   <= 3'd2;
            ctle_quiet       <= 16'd2048;
            // CAL_DATA and CAL_ERROR each run one search of eight steps of at most 32 words
            // (SETTLE at 15), so 512 words are twice the longest search.
            timeout[0]       <= 16'd512;
            timeout[1]       <= 16'd512;
            timeout[2]       <= 16'd1024;
            timeout[3]       <= 16'd16384;
            timeout[4]       <= 16'd256;
            timeout[5]       <= 16'd16;
            timeout[6]       <= 16'd8192;
            timeout[7]       <= 16'd2048;
            lock_timeout     <= 16'd512;
        end else begin
            counters_clear <= 1'b0;
            eyescan_start  <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        run            <= reg_wdata[0];
                        prbs15_enable  <= reg_wdata[1];
                        counters_clear <= reg_wdata[2];
                        prbs7_enable   <= reg_wdata[3];
                    end
                    OVERRIDE:    override        <= reg_wdata[9:0];
                    OVR_CTLE:    override_ctle   <= reg_wdata[3:0];
                    OVR_GAIN:    override_gain   <= reg_wdata[2:0];
                    OVR_TAP1:    override_tap1   <= reg_wdata[5:0];
                    OVR_TAP2:    override_tap2   <= reg_wdata[5:0];
                    OVR_TRIM_A:  override_trim_a <= reg_wdata[7:0];
                    OVR_TRIM_B:  override_trim_b <= reg_wdata[7:0];
                    OVR_ERR_A:   override_err_a  <= reg_wdata[7:0];
                    OVR_ERR_B:   override_err_b  <= reg_wdata[7:0];
                    OVR_ENABLES: begin
                        override_cal_en <= reg_wdata[0];
                        override_err_en <= reg_wdata[1];
                    end
                    LIMIT:       limit_code <= reg_wdata[7:0];
                    START: begin
                        ctle_start <= reg_wdata[3:0];
                        gain_start <= reg_wdata[6:4];
                        start_auto <= reg_wdata[7];
                    end
                    PROBE: begin
                        probe_ctle  <= reg_wdata[3:0];
                        probe_level <= reg_wdata[6:4];
                    end
                    EDGES_LO: begin
                        estimate_edges[0] <= reg_wdata[7:0];
                        estimate_edges[1] <= reg_wdata[15:8];
                    end
                    EDGES_HI:      estimate_edges[2] <= reg_wdata[7:0];
                    TIMEOUT_PROBE: timeout_probe     <= reg_wdata;
                    ES_CONTROL:    eyescan_start     <= reg_wdata[0];
                    ES_WINDOW:     eyescan_window    <= reg_wdata;
                    SETTLE:      settle_words   <= reg_wdata[3:0];
                    WINDOW:      window_words   <= reg_wdata;
                    STEP:        threshold      <= reg_wdata[11:0];
                    CTLE_STEP:   ctle_threshold <= reg_wdata[11:0];
                    REVERSALS: begin
                        reversals      <= reg_wdata[2:0];
                        ctle_reversals <= reg_wdata[6:4];
                    end
                    LOCK_TIMEOUT: lock_timeout <= reg_wdata;
                    CTLE_QUIET:   ctle_quiet   <= reg_wdata;
                    default: begin
                        if (reg_addr >= TIMEOUT_FIRST && reg_addr < LOCK_TIMEOUT)
                            timeout[reg_addr[2:0] - 3'd2] <= reg_wdata;
                        if (reg_addr >= TABLE_FIRST && reg_addr <= TABLE_LAST)
                            start_table[reg_addr[1:0]] <= reg_wdata[6:0];
                    end
                endcase
            end
        end
    end

    // ---- read-back ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL:        reg_rdata <= {12'd0, prbs7_enable, 1'b0, prbs15_enable, run};
                OVERRIDE:       reg_rdata <= {6'd0, override};
                OVR_CTLE:       reg_rdata <= {12'd0, override_ctle};
                OVR_GAIN:       reg_rdata <= {13'd0, override_gain};
                OVR_TAP1:       reg_rdata <= {10'd0, override_tap1};
                OVR_TAP2:       reg_rdata <= {10'd0, override_tap2};
                OVR_TRIM_A:     reg_rdata <= {8'd0, override_trim_a};
                OVR_TRIM_B:     reg_rdata <= {8'd0, override_trim_b};
                OVR_ERR_A:      reg_rdata <= {8'd0, override_err_a};
                OVR_ERR_B:      reg_rdata <= {8'd0, override_err_b};
                OVR_ENABLES:    reg_rdata <= {14'd0, override_err_en, override_cal_en};
                LIMIT:          reg_rdata <= {8'd0, limit_code};
                START:          reg_rdata <= {8'd0, start_auto, gain_start, ctle_start};
                PROBE:          reg_rdata <= {9'd0, probe_level, probe_ctle};
                EDGES_LO:       reg_rdata <= {estimate_edges[1], estimate_edges[0]};
                EDGES_HI:       reg_rdata <= {8'd0, estimate_edges[2]};
                TIMEOUT_PROBE:  reg_rdata <= timeout_probe;
                ES_WINDOW:      reg_rdata <= eyescan_window;
                SETTLE:         reg_rdata <= {12'd0, settle_words};
                WINDOW:         reg_rdata <= window_words;
                STEP:           reg_rdata <= {4'd0, threshold};
                CTLE_STEP:      reg_rdata <= {4'd0, ctle_threshold};
                REVERSALS:      reg_rdata <= {9'd0, ctle_reversals, 1'b0, reversals};
                LOCK_TIMEOUT:   reg_rdata <= lock_timeout;
                CTLE_QUIET:     reg_rdata <= ctle_quiet;
                STATUS:         reg_rdata <= status;
                STATE:          reg_rdata <= {12'd0, state};
                CODE_CTLE:      reg_rdata <= {12'd0, ctle_code};
                CODE_GAIN:      reg_rdata <= {13'd0, gain_code};
                CODE_TAP1:      reg_rdata <= {10'd0, tap1_w};
                CODE_TAP2:      reg_rdata <= {10'd0, tap2_w};
                CODE_TRIM_A:    reg_rdata <= {8'd0, trim_a};
                CODE_TRIM_B:    reg_rdata <= {8'd0, trim_b};
                CODE_ERR_A:     reg_rdata <= {8'd0, err_a};
                CODE_ERR_B:     reg_rdata <= {8'd0, err_b};
                CODE_ENABLES:   reg_rdata <= {14'd0, err_en, cal_en};
                DLEV:           reg_rdata <= {8'd0, dlev};
                ZERO_A:         reg_rdata <= {8'd0, zero_a};
                ZERO_B:         reg_rdata <= {8'd0, zero_b};
                DATA_TRIMS:     reg_rdata <= {data_trim_b, data_trim_a};
                PRBS7_FLAGS:    reg_rdata <= {13'd0, prbs7_flags};
                PRBS7_ERR_LO:   reg_rdata <= prbs7_errors[15:0];
                PRBS7_ERR_HI:   reg_rdata <= {8'd0, prbs7_errors[23:16]};
                PRBS7_WORD_LO:  reg_rdata <= prbs7_words[15:0];
                PRBS7_WORD_HI:  reg_rdata <= {8'd0, prbs7_words[23:16]};
                PRBS15_FLAGS:   reg_rdata <= {13'd0, prbs15_flags};
                PRBS15_ERR_LO:  reg_rdata <= prbs15_errors[15:0];
                PRBS15_ERR_HI:  reg_rdata <= {8'd0, prbs15_errors[23:16]};
                PRBS15_WORD_LO: reg_rdata <= prbs15_words[15:0];
                PRBS15_WORD_HI: reg_rdata <= {8'd0, prbs15_words[23:16]};
                ESTIMATE:       reg_rdata <= {6'd0, estimate_index, estimate};
                BEGIN_CODES:    reg_rdata <= {9'd0, begin_gain, begin_ctle};
                ES_STATUS:      reg_rdata <= {14'd0, eyescan_done, eyescan_busy};
                ES_WORDS:       reg_rdata <= eyescan_words;
                ES_DIFF_A_LO:   reg_rdata <= eyescan_differ_a[15:0];
                ES_DIFF_A_HI:   reg_rdata <= {8'd0, eyescan_differ_a[23:16]};
                ES_DIFF_B_LO:   reg_rdata <= eyescan_differ_b[15:0];
                ES_DIFF_B_HI:   reg_rdata <= {8'd0, eyescan_differ_b[23:16]};
                default: begin
                    if (reg_addr >= TIMEOUT_FIRST && reg_addr < LOCK_TIMEOUT)
                        reg_rdata <= timeout[reg_addr[2:0] - 3'd2];
                    else if (reg_addr >= TABLE_FIRST && reg_addr <= TABLE_LAST)
                        reg_rdata <= {9'd0, start_table[reg_addr[1:0]]};
                    else
                        reg_rdata <= '0;
                end
            endcase
        end
    end

endmodule
