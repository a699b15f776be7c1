// ------------------------------------------------------------------------------------------
// datasheet_logic.sv   training logic ports, excerpt for the datasheet tests
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_logic (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [7:0]  dq,

    output logic [15:0] reg_rdata,
    output logic [3:0]  ctle_code,
    output logic        cal_en
);

    assign reg_rdata = '0;
    assign ctle_code = 4'd0;
    assign cal_en    = 1'b0;

endmodule
