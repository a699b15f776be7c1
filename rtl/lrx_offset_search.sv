// ------------------------------------------------------------------------------------------
// lrx_offset_search.sv   successive search on the ones density of both halves
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_offset_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        descending,
    input  logic [3:0]  settle_words,
    input  logic [31:0] bits,
    output logic        done,
    output logic [7:0]  code_a,
    output logic [7:0]  code_b,
    output logic        limit_a,
    output logic        limit_b
);

    // 16 words give 256 decisions of each half
    localparam logic [3:0] MEASURE_WORDS = 4'd15;

    logic        busy;
    logic [2:0]  bit_index;
    logic        measuring;
    logic [3:0]  word_count;
    logic [8:0]  ones_a;
    logic [8:0]  ones_b;
    logic [7:0]  result_a;
    logic [7:0]  result_b;
    logic [1:0]  seen_a;
    logic [1:0]  seen_b;
    logic [4:0]  count_a;
    logic [4:0]  count_b;
    logic [7:0]  trial_bit;
    logic [8:0]  total_a;
    logic [8:0]  total_b;
    logic        keep_a;
    logic        keep_b;

    // even bits of a word come from half A
    always_comb begin
        count_a = '0;
        count_b = '0;
        for (int i = 0; i < 16; i++) begin
            count_a = count_a + {4'd0, bits[2 * i]};
            count_b = count_b + {4'd0, bits[2 * i + 1]};
        end
    end

    assign trial_bit = 8'd1 << bit_index;
    assign total_a   = ones_a + {4'd0, count_a};
    assign total_b   = ones_b + {4'd0, count_b};

    // more than half ones: the code is above the crossing when the density rises with it
    assign keep_a = (total_a > 9'd128) ? descending : !descending;
    assign keep_b = (total_b > 9'd128) ? descending : !descending;

    always_comb begin
        if (busy) begin
            code_a = result_a | trial_bit;
            code_b = result_b | trial_bit;
        end else begin
            code_a = result_a;
            code_b = result_b;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            done       <= 1'b0;
            bit_index  <= 3'd7;
            measuring  <= 1'b0;
            word_count <= '0;
            ones_a     <= '0;
            ones_b     <= '0;
            result_a   <= 8'd128;
            result_b   <= 8'd128;
            seen_a     <= '0;
            seen_b     <= '0;
            limit_a    <= 1'b0;
            limit_b    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                bit_index  <= 3'd7;
                measuring  <= 1'b0;
                word_count <= '0;
                ones_a     <= '0;
                ones_b     <= '0;
                result_a   <= '0;
                result_b   <= '0;
                seen_a     <= '0;
                seen_b     <= '0;
                limit_a    <= 1'b0;
                limit_b    <= 1'b0;
            end else if (busy && !measuring) begin
                if (word_count >= settle_words) begin
                    measuring  <= 1'b1;
                    word_count <= '0;
                end else begin
                    word_count <= word_count + 4'd1;
                end
            end else if (busy) begin
                if (word_count == MEASURE_WORDS) begin
                    // seen_x[1] records a kept bit, seen_x[0] a cleared one
                    if (keep_a) begin
                        result_a  <= result_a | trial_bit;
                        seen_a[1] <= 1'b1;
                    end else begin
                        seen_a[0] <= 1'b1;
                    end
                    if (keep_b) begin
                        result_b  <= result_b | trial_bit;
                        seen_b[1] <= 1'b1;
                    end else begin
                        seen_b[0] <= 1'b1;
                    end
                    measuring  <= 1'b0;
                    word_count <= '0;
                    ones_a     <= '0;
                    ones_b     <= '0;
                    if (bit_index == 3'd0) begin
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        limit_a <= !((seen_a[1] || keep_a) && (seen_a[0] || !keep_a));
                        limit_b <= !((seen_b[1] || keep_b) && (seen_b[0] || !keep_b));
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end else begin
                    word_count <= word_count + 4'd1;
                    ones_a     <= total_a;
                    ones_b     <= total_b;
                end
            end
        end
    end

endmodule
