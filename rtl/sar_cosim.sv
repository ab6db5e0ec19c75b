// SAR logic for d_cosim

// d_cosim maps the first node of each vector to its MSB. The generated header orders
// ports by width class, so the two output halves share one class (17 to 32 bits) and
// keep their declaration order. One 52-bit vector would break the ngspice shim, which
// tests its bits with a 32-bit shift. The two sides' trim lines are two more vectors of
// the same class.
module sar_cosim (
    input  logic [9:0]  inputs,
    output logic [25:0] outputs_high,
    output logic [25:0] outputs_low,
    output logic [31:0] outputs_trim_p,
    output logic [31:0] outputs_trim_n
);

    logic [51:0] outputs;

    assign outputs_high = outputs[51:26];
    assign outputs_low  = outputs[25:0];

    sar_logic logic_core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .comp_p (inputs[2]),
        .comp_n (inputs[3]),
        .trim   (inputs[9:4]),
        .trim_p (outputs_trim_p),
        .trim_n (outputs_trim_n),
        .sample (outputs[0]),
        .track  (outputs[1]),
        .conv   (outputs[2]),
        .dac_p  (outputs[21:3]),
        .dac_n  (outputs[40:22]),
        .dout   (outputs[50:41]),
        .valid  (outputs[51])
    );

endmodule
