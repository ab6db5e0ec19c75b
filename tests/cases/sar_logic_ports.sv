// SAR logic ports, outputs held at their reset levels

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp_p,
    input  logic        comp_n,
    input  logic [5:0]  trim,
    output logic [31:0] trim_p,
    output logic [31:0] trim_n,
    output logic        sample,
    output logic        track,
    output logic        conv,
    output logic [18:0] dac_p,
    output logic [18:0] dac_n,
    output logic [9:0]  dout,
    output logic        valid
);

    assign trim_p = '1;
    assign trim_n = '0;
    assign sample = 1'b0;
    assign track = 1'b1;
    assign conv = 1'b0;
    assign dac_p = 19'b1010101010101010101;
    assign dac_n = 19'b1010101010101010101;
    assign dout = '0;
    assign valid = 1'b0;

endmodule
