// SAR logic stand-in with three unknown outputs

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

    // Drive every output but VALID, with DOUT[9:8] floating
    assign trim_p = {26'd0, trim};
    assign trim_n = ~trim_p;
    assign sample = clk & rst_n;
    assign track  = 1'b1;
    assign conv   = comp_p & ~comp_n;
    assign dac_p  = '1;
    assign dac_n  = '0;
    assign dout   = 10'bzz_0000_0000;

endmodule
