// ------------------------------------------------------------------------------------------
// lrx_lms.sv   sign-sign LMS of dLev, taps and CTLE code
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        enable,
    input  logic        ctle_enable,
    input  logic        restart,
    input  logic [7:0]  dlev_init,
    input  logic [3:0]  ctle_init,
    input  logic [3:0]  ctle_max,
    input  logic [7:0]  dlev_max,
    input  logic [11:0] threshold,
    input  logic [11:0] ctle_threshold,
    input  logic [2:0]  reversals,
    input  logic [2:0]  ctle_reversals,
    input  logic [15:0] ctle_quiet,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    output logic [7:0]  dlev,
    output logic [5:0]  tap1,
    output logic [5:0]  tap2,
    output logic [3:0]  ctle,
    output logic        settled
);

    // ---- correlation window ----
    // The word in the middle is scored, so that d[n+1] of its last bit and d[n-2] of its
    // first are known.
    logic [31:0] data_mid;
    logic [31:0] error_mid;
    logic [1:0]  data_old;
    logic [34:0] window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_mid  <= '0;
            error_mid <= '0;
            data_old  <= '0;
        end else begin
            data_mid  <= data_word;
            error_mid <= error_word;
            data_old  <= data_mid[31:30];
        end
    end

    assign window = {data_word[0], data_mid, data_old};

    // ---- votes of the bits with d[n] = 1 ----
    logic [5:0] ones;
    logic [5:0] above;
    logic [5:0] agree_post1;
    logic [5:0] agree_post2;
    logic [5:0] agree_pre;

    always_comb begin
        ones        = '0;
        above       = '0;
        agree_post1 = '0;
        agree_post2 = '0;
        agree_pre   = '0;
        for (int i = 0; i < 32; i++) begin
            if (window[i + 2]) begin
                ones        = ones + 6'd1;
                above       = above + {5'd0, error_mid[i]};
                agree_post1 = agree_post1 + {5'd0, error_mid[i] ~^ window[i + 1]};
                agree_post2 = agree_post2 + {5'd0, error_mid[i] ~^ window[i]};
                agree_pre   = agree_pre + {5'd0, error_mid[i] ~^ window[i + 3]};
            end
        end
    end

    logic signed [7:0] vote_dlev;
    logic signed [7:0] vote_tap1;
    logic signed [7:0] vote_tap2;
    logic signed [7:0] vote_ctle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_dlev <= '0;
            vote_tap1 <= '0;
            vote_tap2 <= '0;
            vote_ctle <= '0;
        end else begin
            vote_dlev <= $signed({1'b0, above, 1'b0})       - $signed({2'b0, ones});
            vote_tap1 <= $signed({1'b0, agree_post1, 1'b0}) - $signed({2'b0, ones});
            vote_tap2 <= $signed({1'b0, agree_post2, 1'b0}) - $signed({2'b0, ones});
            vote_ctle <= $signed({1'b0, agree_pre, 1'b0})   - $signed({2'b0, ones});
        end
    end

    // ---- loops ----
    logic [3:0] step_up;
    logic [3:0] step_down;
    logic [3:0] at_top;
    logic [3:0] at_bottom;
    logic [3:0] loop_on;
    logic [3:0] pinned;
    logic [3:0] done_loop;
    logic [3:0][2:0] turns;

    assign at_top    = {ctle >= ctle_max, tap2 == 6'd63, tap1 == 6'd63, dlev >= dlev_max};
    assign at_bottom = {ctle == 4'd0, tap2 == 6'd0, tap1 == 6'd0, dlev == 8'd0};
    assign loop_on   = {enable && ctle_enable, enable, enable, enable};

    lrx_lms_filter filter_dlev (
        .clk(clk), .rst_n(rst_n), .clear(load || restart), .enable(loop_on[0]),
        .vote(vote_dlev), .threshold(threshold), .step_up(step_up[0]), .step_down(step_down[0]));
    lrx_lms_filter filter_tap1 (
        .clk(clk), .rst_n(rst_n), .clear(load || restart), .enable(loop_on[1]),
        .vote(vote_tap1), .threshold(threshold), .step_up(step_up[1]), .step_down(step_down[1]));
    lrx_lms_filter filter_tap2 (
        .clk(clk), .rst_n(rst_n), .clear(load || restart), .enable(loop_on[2]),
        .vote(vote_tap2), .threshold(threshold), .step_up(step_up[2]), .step_down(step_down[2]));
    lrx_lms_filter filter_ctle (
        .clk(clk), .rst_n(rst_n), .clear(load || restart), .enable(loop_on[3]),
        .vote(vote_ctle), .threshold(ctle_threshold), .step_up(step_up[3]), .step_down(step_down[3]));

    // ---- codes ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dlev <= '0;
            tap1 <= 6'd32;
            tap2 <= 6'd32;
            ctle <= '0;
        end else if (load) begin
            dlev <= dlev_init;
            tap1 <= 6'd32;
            tap2 <= 6'd32;
            ctle <= ctle_init;
        end else begin
            if (step_up[0] && !at_top[0])         dlev <= dlev + 8'd1;
            else if (step_down[0] && !at_bottom[0]) dlev <= dlev - 8'd1;
            if (step_up[1] && !at_top[1])         tap1 <= tap1 + 6'd1;
            else if (step_down[1] && !at_bottom[1]) tap1 <= tap1 - 6'd1;
            if (step_up[2] && !at_top[2])         tap2 <= tap2 + 6'd1;
            else if (step_down[2] && !at_bottom[2]) tap2 <= tap2 - 6'd1;
            if (ctle > ctle_max)                  ctle <= ctle_max;
            else if (step_up[3] && !at_top[3])    ctle <= ctle + 4'd1;
            else if (step_down[3] && !at_bottom[3]) ctle <= ctle - 4'd1;
        end
    end

    // ---- settling ----
    // A loop has settled once it has turned back often enough, or is held at a rail. A CTLE
    // step moves every level, so it restarts the count of the other loops. Near its best code
    // a loop's vote is weak, so a loop has also settled after ctle_quiet words without a step:
    // with tap 1 held at a rail, tap 2 and dLev can creep a code every few thousand words and
    // never turn back.
    logic        ctle_moved;
    logic [15:0] since_ctle;
    logic [2:0][15:0] since_step;
    logic [3:0] last_up;
    logic [3:0] has_stepped;

    assign ctle_moved = (step_up[3] && !at_top[3]) || (step_down[3] && !at_bottom[3]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_up     <= '0;
            has_stepped <= '0;
            pinned      <= '0;
            for (int k = 0; k < 4; k++)
                turns[k] <= '0;
        end else if (load || restart) begin
            last_up     <= '0;
            has_stepped <= '0;
            pinned      <= '0;
            for (int k = 0; k < 4; k++)
                turns[k] <= '0;
        end else begin
            for (int k = 0; k < 4; k++) begin
                if (k < 3 && ctle_moved) begin
                    turns[k]       <= '0;
                    has_stepped[k] <= 1'b0;
                    pinned[k]      <= 1'b0;
                end else if (step_up[k] || step_down[k]) begin
                    has_stepped[k] <= 1'b1;
                    last_up[k]     <= step_up[k];
                    if (has_stepped[k] && last_up[k] != step_up[k] && turns[k] != 3'd7)
                        turns[k] <= turns[k] + 3'd1;
                    pinned[k] <= (step_up[k] && at_top[k]) || (step_down[k] && at_bottom[k]);
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            since_ctle <= '0;
        else if (load || restart || ctle_moved || !enable)
            since_ctle <= '0;
        else if (since_ctle != 16'hffff)
            since_ctle <= since_ctle + 16'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 3; k++)
                since_step[k] <= '0;
        end else begin
            for (int k = 0; k < 3; k++) begin
                if (load || restart || ctle_moved || !enable || step_up[k] || step_down[k])
                    since_step[k] <= '0;
                else if (since_step[k] != 16'hffff)
                    since_step[k] <= since_step[k] + 16'd1;
            end
        end
    end

    always_comb begin
        for (int k = 0; k < 3; k++)
            done_loop[k] = (turns[k] >= reversals) || pinned[k] || (since_step[k] >= ctle_quiet);
        done_loop[3] = !ctle_enable || (turns[3] >= ctle_reversals) || pinned[3]
                       || (since_ctle >= ctle_quiet);
    end

    assign settled = enable && (&done_loop);

endmodule
