// ------------------------------------------------------------------------------------------
// datasheet_regs.sv   register block excerpt for the datasheet tests
// ------------------------------------------------------------------------------------------
`timescale 1ps/1ps

module lrx_regs (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [7:0]      reg_addr,
    input  logic [15:0]     reg_wdata,
    input  logic            reg_we,
    output logic [15:0]     reg_rdata,

    output logic            enable,
    output logic            clear,
    output logic [2:0]      mode,
    output logic [7:0]      level,
    output logic [1:0][15:0] limit,
    output logic [15:0]     margin,
    output logic [3:0][6:0] table_code,

    input  logic [15:0]     status,
    input  logic [23:0]     count
);

    // ---- addresses ----
    localparam logic [7:0] CONTROL     = 8'h00;
    localparam logic [7:0] LEVEL       = 8'h01;
    localparam logic [7:0] LIMIT_FIRST = 8'h04;
    localparam logic [7:0] MARGIN      = 8'h06;
    localparam logic [7:0] TABLE_FIRST = 8'h08;
    localparam logic [7:0] TABLE_LAST  = 8'h0b;
    localparam logic [7:0] STATUS      = 8'h10;
    localparam logic [7:0] COUNT_LO    = 8'h11;
    localparam logic [7:0] COUNT_HI    = 8'h12;

    // ---- writes ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable   <= 1'b1;
            clear    <= 1'b0;
            mode     <= 3'd5;
            level    <= 8'h9c;
            limit[0] <= 16'd1000;
            limit[1] <= 16'd2000;
            margin   <= 16'd300;
            for (int i = 0; i < 4; i++)
                table_code[i] <= 7'd5;
        end else begin
            clear <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        enable <= reg_wdata[0];
                        clear  <= reg_wdata[1];
                        mode   <= reg_wdata[6:4];
                    end
                    LEVEL:  level  <= reg_wdata[7:0];
                    MARGIN: margin <= reg_wdata;
                    default: begin
                        if (reg_addr >= LIMIT_FIRST && reg_addr < MARGIN)
                            limit[reg_addr[0]] <= reg_wdata;
                        else if (reg_addr >= TABLE_FIRST && reg_addr <= TABLE_LAST)
                            table_code[reg_addr[1:0]] <= reg_wdata[6:0];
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
                CONTROL:  reg_rdata <= {9'd0, mode, 3'd0, enable};
                LEVEL:    reg_rdata <= {8'd0, level};
                MARGIN:   reg_rdata <= margin;
                STATUS:   reg_rdata <= status;
                COUNT_LO: reg_rdata <= count[15:0];
                COUNT_HI: reg_rdata <= {8'd0, count[23:16]};
                default: begin
                    if (reg_addr >= LIMIT_FIRST && reg_addr < MARGIN)
                        reg_rdata <= limit[reg_addr[0]];
                    else if (reg_addr >= TABLE_FIRST && reg_addr <= TABLE_LAST)
                        reg_rdata <= {9'd0, table_code[reg_addr[1:0]]};
                    else
                        reg_rdata <= '0;
                end
            endcase
        end
    end

endmodule
