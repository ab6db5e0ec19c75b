// SAR and correction logic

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

    localparam int DECISIONS = 11;
    localparam int STEPS = 10;

    // Code weights, decision 1 in the lowest ten bits
    // One flat vector, because Icarus takes neither unpacked nor packed array parameters.
    localparam logic [10*DECISIONS-1:0] WEIGHT = {
        10'd1, 10'd2, 10'd4, 10'd8, 10'd16, 10'd32, 10'd64, 10'd96, 10'd160, 10'd256, 10'd384
    };

    localparam logic [3:0] LAST_TRACK_CYCLE = 4'd3;
    localparam logic [3:0] SAMPLE_CYCLE = 4'd4;
    localparam logic [3:0] FIRST_DECISION_CYCLE = 4'd5;
    localparam logic [3:0] LAST_CYCLE = 4'd15;

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic                 clk_inv;
    logic [3:0]           cycle;
    logic                 primed;
    logic                 decision;
    logic [DECISIONS-1:0] capture;
    logic [DECISIONS-1:0] higher;
    logic [STEPS-1:0]     step;

    // Synchronize the reset release
    // RST_N clears the logic at once, and its release reaches the logic two rising edges
    // later, which delays the first SAMPLE by two cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Cycle counter, sampling switch and output register
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle  <= LAST_CYCLE;
            sample <= 1'b0;
            primed <= 1'b0;
            dout   <= '0;
            valid  <= 1'b0;
        end else begin
            cycle  <= cycle + 4'd1;
            sample <= (cycle == LAST_CYCLE) || (cycle < LAST_TRACK_CYCLE);
            if (cycle == LAST_TRACK_CYCLE)
                primed <= 1'b1;
            if (cycle == LAST_CYCLE) begin
                dout  <= corrected(higher);
                valid <= primed;
            end else begin
                valid <= 1'b0;
            end
        end
    end

    // Falling-edge flops run on the inverted clock
    // The kit has no falling-edge flop. CLKC and this clock come from one net.
    assign clk_inv = ~clk;

    // Tracking, conversion and step enables, half a cycle after CLKC rose
    // Each step enable is registered on the edge that captures its decision. The
    // netlist follows it with a delay cell, so the enable arrives after the decision
    // flop's Q and a control never sees both change; the flow checks that minimum delay.
    always_ff @(posedge clk_inv or negedge reset_n) begin
        if (!reset_n) begin
            track <= 1'b1;
            conv  <= 1'b0;
            step  <= '0;
        end else if (cycle == SAMPLE_CYCLE) begin
            track <= 1'b0;
            conv  <= 1'b1;
        end else if (cycle == LAST_CYCLE) begin
            track <= 1'b1;
            conv  <= 1'b0;
            step  <= '0;
        end else begin
            for (int index = 0; index < STEPS; index++)
                if (cycle == FIRST_DECISION_CYCLE + 4'(index))
                    step[index] <= 1'b1;
        end
    end

    // An unresolved latch (both outputs equal) reads as low
    assign decision = comp_p & ~comp_n;

    // Open one capture clock per decision, in cycles 5 to 15
    // primed keeps the gates closed between the reset release and the first conversion,
    // while the counter still reads cycle 15.
    always_comb begin
        for (int index = 0; index < DECISIONS; index++)
            capture[index] = primed && cycle == FIRST_DECISION_CYCLE + 4'(index);
    end

    // Capture each decision in exactly one flop
    // The flop holds its decision until the next conversion captures it again, and the
    // DAC controls and the code are both taken from it.
    for (genvar index = 0; index < DECISIONS; index++) begin : decisions
        logic capture_clk;
        logic captured;

        sar_clock_gate gate (
            .clk    (clk_inv),
            .enable (capture[index]),
            .gated  (capture_clk)
        );

        always_ff @(posedge capture_clk or negedge reset_n) begin
            if (!reset_n)
                captured <= 1'b0;
            else
                captured <= decision;
        end

        assign higher[index] = captured;
    end

    // Add the weights of the decisions that found VINP above VINN
    function automatic logic [9:0] corrected(input logic [DECISIONS-1:0] bits);
        logic [9:0] sum;
        sum = '0;
        for (int index = 0; index < DECISIONS; index++)
            if (bits[index])
                sum = sum + WEIGHT[10*index +: 10];
        return sum;
    endfunction

    // DAC controls, 1 for VREF on the bottom plate
    // Half A rests at VREF and half B at VSS until the step is enabled. Both halves of
    // the higher side then go to VSS and both of the lower side to VREF.
    for (genvar index = 0; index < STEPS - 1; index++) begin : halves
        assign dac_p[2*index]     = ~(step[index] & higher[index]);
        assign dac_p[2*index + 1] = step[index] & ~higher[index];
        assign dac_n[2*index]     = ~step[index] | higher[index];
        assign dac_n[2*index + 1] = step[index] & higher[index];
    end

    // Last step, one unit a side, switched down on the higher side only
    assign dac_p[18] = ~(step[STEPS-1] & higher[STEPS-1]);
    assign dac_n[18] = ~step[STEPS-1] | higher[STEPS-1];

    // Comparator trim lines, low for units in inversion
    // TRIM0 moves one unit, and line s of two units moves to INTP while TRIM[5:1] >= s,
    // so a carry switches at most three units. Each side has its own line, so the
    // integration nodes see the same drive on both. Icarus reports that this block is
    // sensitive to every bit of trim, which is harmless for a static input.
    always_comb begin
        trim_p[0] = ~trim[0];
        for (int line = 1; line < 32; line++)
            trim_p[line] = ~(trim[5:1] >= 5'(line));
        trim_n = ~trim_p;
    end

endmodule

// Clock gate of one decision flop
// Kept in this file so that every build of sar_logic reads one source.
/* verilator lint_off DECLFILENAME */
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
/* verilator lint_on DECLFILENAME */

    logic enable_latched;

    // Hold the enable while the clock is high, so the gated clock cannot glitch
    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk & enable_latched;

endmodule
