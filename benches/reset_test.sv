// SAR logic reset test

`timescale 1ps / 1ps

module reset_test;

    localparam int PERIOD = 3906;
    localparam int HALF = PERIOD / 2;
    localparam int HOLD_CYCLES = 3;
    localparam int RUN_CYCLES = 3 * 16 + 4;
    localparam logic [15:0] COMPARATOR_SEED = 16'hACE1;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        comp_p = 1'b0;
    logic        comp_n = 1'b1;
    logic [5:0]  trim = 6'b100000;
    logic [31:0] trim_p;
    logic [31:0] trim_n;
    logic        sample;
    logic        track;
    logic        conv;
    logic [18:0] dac_p;
    logic [18:0] dac_n;
    logic [9:0]  dout;
    logic        valid;

    logic [15:0] pattern = COMPARATOR_SEED;
    logic        checking = 1'b0;
    int          checks = 0;
    int          scenario = 0;

    sar_logic dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp_p (comp_p),
        .comp_n (comp_n),
        .trim   (trim),
        .trim_p (trim_p),
        .trim_n (trim_n),
        .sample (sample),
        .track  (track),
        .conv   (conv),
        .dac_p  (dac_p),
        .dac_n  (dac_n),
        .dout   (dout),
        .valid  (valid)
    );

    always #HALF clk = ~clk;

    // Latched comparator, a new pseudo-random decision each cycle
    always @(posedge clk) begin
        #(HALF / 2);
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        comp_p = pattern[0];
        comp_n = ~pattern[0];
    end

    // Print every output shortly after each clock edge and shortly before the next
    always @(clk) begin
        #500;
        if (checking)
            check();
        #(HALF - 600);
        if (checking)
            check();
    end

    task automatic check();
        checks++;
        $display("check %0t %b", $time,
                 {sample, track, conv, dac_p, dac_n, dout, valid, trim_p, trim_n});
    endtask

    // Assert reset now and release it offset ps from a later clock edge
    task automatic reset_and_release(input bit rising, input int offset);
        longint now;
        longint edge_time;
        int     edges;

        rst_n = 1'b0;
        #100;
        checking = 1'b1;
        check();
        repeat (HOLD_CYCLES) @(posedge clk);

        // Rising edges lie at HALF + k PERIOD and falling edges at k PERIOD
        // $time is unsigned, so the arithmetic is done in longint to keep the offset's sign.
        now = longint'($time);
        edge_time = (now / PERIOD + 2) * PERIOD + (rising ? HALF : 0);
        #(edge_time + offset - now);
        rst_n = 1'b1;

        // Count rising edges up to the first tracking phase
        edges = 0;
        while (sample !== 1'b1 && edges < 8) begin
            @(posedge clk);
            edges++;
            #1;
        end
        if (rising)
            $display("note release %0d ps from a rising edge: SAMPLE high %0d rising edges later", offset, edges);
        else
            $display("note release %0d ps from a falling edge: SAMPLE high %0d rising edges later", offset, edges);
        repeat (RUN_CYCLES - edges) @(posedge clk);

        // Move the next assertion to another cycle of the conversion
        scenario++;
        repeat (scenario % 16) @(posedge clk);
        #(HALF / 3);
    endtask

    initial begin
        $display("fields sample:1 track:1 conv:1 dac_p:19 dac_n:19 dout:10 valid:1 trim_p:32 trim_n:32");

        // Power up with reset asserted, then release near each kind of edge
        #1;
        for (int kind = 0; kind < 2; kind++) begin
            reset_and_release(kind == 0, -300);
            reset_and_release(kind == 0, -50);
            reset_and_release(kind == 0, -1);
            reset_and_release(kind == 0, 0);
            reset_and_release(kind == 0, 1);
            reset_and_release(kind == 0, 50);
            reset_and_release(kind == 0, 300);
        end

        checking = 1'b0;
        $display("done %0d", checks);
        $finish(0);
    end

endmodule
