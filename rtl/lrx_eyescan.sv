// ------------------------------------------------------------------------------------------
// lrx_eyescan.sv   error against data disagreement counters
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_eyescan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] window_words,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    output logic        busy,
    output logic        done,
    output logic [15:0] words,
    output logic [23:0] differ_a,
    output logic [23:0] differ_b
);

    // ---- disagreements of one word ----
    // Even bits of a word come from half A, odd bits from half B.
    logic [31:0] differ;
    logic [4:0]  count_a;
    logic [4:0]  count_b;

    assign differ = data_word ^ error_word;

    always_comb begin
        count_a = '0;
        count_b = '0;
        for (int i = 0; i < 16; i++) begin
            count_a = count_a + {4'd0, differ[2 * i]};
            count_b = count_b + {4'd0, differ[2 * i + 1]};
        end
    end

    // ---- counters ----
    logic [24:0] sum_a;
    logic [24:0] sum_b;

    assign sum_a = {1'b0, differ_a} + {20'd0, count_a};
    assign sum_b = {1'b0, differ_b} + {20'd0, count_b};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            done     <= 1'b0;
            words    <= '0;
            differ_a <= '0;
            differ_b <= '0;
        end else if (start) begin
            busy     <= window_words != 16'd0;
            done     <= window_words == 16'd0;
            words    <= '0;
            differ_a <= '0;
            differ_b <= '0;
        end else if (busy) begin
            words    <= words + 16'd1;
            differ_a <= sum_a[24] ? 24'hffffff : sum_a[23:0];
            differ_b <= sum_b[24] ? 24'hffffff : sum_b[23:0];
            if (words + 16'd1 >= window_words) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
