// ------------------------------------------------------------------------------------------
// lrx_trim_table.sv   data trims of every CTLE and gain setting
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_trim_table (
    input  logic        clk,
    input  logic        write,
    input  logic [6:0]  write_index,
    input  logic [7:0]  write_a,
    input  logic [7:0]  write_b,
    input  logic [6:0]  read_index,
    output logic [7:0]  read_a,
    output logic [7:0]  read_b,
    input  logic [6:0]  peek_index,
    output logic [7:0]  peek_a,
    output logic [7:0]  peek_b
);

    // entries carry no reset; the sequencer reads them only after calibration wrote them all
    logic [15:0] entry [0:127];

    always_ff @(posedge clk) begin
        if (write)
            entry[write_index] <= {write_b, write_a};
        {read_b, read_a} <= entry[read_index];
        {peek_b, peek_a} <= entry[peek_index];
    end

endmodule
