// ------------------------------------------------------------------------------------------
// lrx_lms_filter.sv   vote integrator of one sign-sign loop
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_lms_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              enable,
    input  logic signed [7:0] vote,
    input  logic [11:0]       threshold,
    output logic              step_up,
    output logic              step_down
);

    logic signed [13:0] total;
    logic signed [13:0] sum;
    logic signed [13:0] limit;

    assign limit = $signed({2'b00, threshold});
    assign sum   = total + 14'(vote);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total     <= '0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else if (clear || !enable) begin
            total     <= '0;
            step_up   <= 1'b0;
            step_down <= 1'b0;
        end else begin
            step_up   <= sum >= limit;
            step_down <= sum <= -limit;
            if (sum >= limit || sum <= -limit)
                total <= '0;
            else
                total <= sum;
        end
    end

endmodule
