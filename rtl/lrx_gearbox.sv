// ------------------------------------------------------------------------------------------
// lrx_gearbox.sv   1:4 gearbox and word clock divider
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_gearbox (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,
    output logic        clk_word,
    output logic [31:0] data_word,
    output logic [31:0] error_word
);

    logic [1:0]  slot;
    logic [23:0] data_hold;
    logic [23:0] error_hold;

    // The word register loads on the edge where clk_word falls, so the word clock domain
    // captures it two clk_1g5 cycles after it changes and two cycles before the next change.
    always_ff @(posedge clk_1g5 or negedge rst_n) begin
        if (!rst_n) begin
            slot       <= 2'd0;
            clk_word   <= 1'b0;
            data_hold  <= '0;
            error_hold <= '0;
            data_word  <= '0;
            error_word <= '0;
        end else begin
            slot     <= slot + 2'd1;
            clk_word <= (slot == 2'd1) || (slot == 2'd2);

            case (slot)
                2'd0: begin data_hold[7:0]   <= dq; error_hold[7:0]   <= eq; end
                2'd1: begin data_hold[15:8]  <= dq; error_hold[15:8]  <= eq; end
                2'd2: begin data_hold[23:16] <= dq; error_hold[23:16] <= eq; end
                default: begin
                    data_word  <= {dq, data_hold};
                    error_word <= {eq, error_hold};
                end
            endcase
        end
    end

endmodule
