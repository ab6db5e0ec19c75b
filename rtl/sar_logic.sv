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

    // Code weights of decisions 1 to 10; decision 11 weighs 1
    localparam logic [9:0] WEIGHT [10] = '{10'd384, 10'd256, 10'd160, 10'd96, 10'd64,
                                           10'd32, 10'd16, 10'd8, 10'd4, 10'd2};

    localparam logic [3:0] LAST_TRACK_CYCLE = 4'd3;
    localparam logic [3:0] SAMPLE_CYCLE = 4'd4;
    localparam logic [3:0] LAST_CYCLE = 4'd15;

    logic [3:0] cycle;
    logic       primed;
    logic [9:0] decided;
    logic [9:0] higher;
    logic [9:0] code;
    logic       decision;

    // An unresolved latch (both outputs equal) reads as low
    assign decision = comp_p & ~comp_n;

    // Cycle counter, sampling switch and output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
                dout  <= code;
                valid <= primed;
            end else begin
                valid <= 1'b0;
            end
        end
    end

    // Decisions on the falling edge, half a cycle after CLKC rose
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track   <= 1'b1;
            conv    <= 1'b0;
            decided <= '0;
            higher  <= '0;
            code    <= '0;
        end else if (cycle == SAMPLE_CYCLE) begin
            track <= 1'b0;
            conv  <= 1'b1;
        end else if (cycle > SAMPLE_CYCLE && cycle < LAST_CYCLE) begin
            decided[cycle - 4'd5] <= 1'b1;
            higher[cycle - 4'd5]  <= decision;
        end else if (cycle == LAST_CYCLE) begin
            code    <= corrected(higher, decision);
            decided <= '0;
            higher  <= '0;
            conv    <= 1'b0;
            track   <= 1'b1;
        end
    end

    // Add the weights of the decisions that found VINP above VINN
    function automatic logic [9:0] corrected(input logic [9:0] bits, input logic last);
        logic [9:0] sum;
        sum = {9'd0, last};
        for (int step = 0; step < 10; step++)
            if (bits[step])
                sum = sum + WEIGHT[step];
        return sum;
    endfunction

    // DAC controls, 1 for VREF on the bottom plate
    // Half A rests at VREF and half B at VSS until the step is decided. Both halves of
    // the higher side then go to VSS and both of the lower side to VREF.
    always_comb begin
        for (int step = 0; step < 9; step++) begin
            dac_p[2*step]     = ~(decided[step] & higher[step]);
            dac_p[2*step + 1] = decided[step] & ~higher[step];
            dac_n[2*step]     = ~decided[step] | higher[step];
            dac_n[2*step + 1] = decided[step] & higher[step];
        end
        dac_p[18] = ~(decided[9] & higher[9]);
        dac_n[18] = ~decided[9] | higher[9];
    end

    // Comparator trim lines, low for units in inversion
    // TRIM0 moves one unit, and line s of two units moves to INTP while TRIM[5:1] >= s,
    // so a carry switches at most three units. Each side has its own line, so the
    // integration nodes see the same drive on both.
    always_comb begin
        trim_p[0] = ~trim[0];
        for (int line = 1; line < 32; line++)
            trim_p[line] = ~(trim[5:1] >= 5'(line));
        trim_n = ~trim_p;
    end

endmodule
