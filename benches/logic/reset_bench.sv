// ============================================================================
// reset_bench.sv           search outputs from unknown flops through reset
// ============================================================================

`timescale 1ns / 1ps

module reset_bench;

    localparam realtime HALF_PERIOD = 15258.789;
    localparam realtime CHECK_DELAY = 1000.0;

    logic       clock         = 1'b0;
    logic       clock_running = 1'b1;
    logic       enable        = 1'b1;
    logic       awake         = 1'b1;
    logic       reset_n;
    logic [1:0] wait_select   = 2'd0;
    logic       amplitude_ok  = 1'b0;
    logic       manual        = 1'b0;
    logic [3:0] manual_code   = 4'd0;
    logic [3:0] code;
    logic       detector_enable;
    logic       settled;

    assign reset_n = enable && awake;

    xo_search dut (
        .clock           (clock),
        .reset_n         (reset_n),
        .wait_select     (wait_select),
        .amplitude_ok    (amplitude_ok),
        .manual          (manual),
        .manual_code     (manual_code),
        .code            (code),
        .detector_enable (detector_enable),
        .settled         (settled)
    );

    always #(HALF_PERIOD)
        if (clock_running)
            clock = !clock;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // Each output counts once, at the first check that finds it unknown.
    logic watching       = 1'b0;
    logic code_unknown   = 1'b0;
    logic enable_unknown = 1'b0;
    logic settle_unknown = 1'b0;
    int   checks         = 0;

    task automatic check(input string label);
        checks++;
        if ($isunknown(code) && !code_unknown) begin
            code_unknown = 1'b1;
            $display("unknown code %b at %0t ns, %s", code, $time, label);
        end
        if ($isunknown(detector_enable) && !enable_unknown) begin
            enable_unknown = 1'b1;
            $display("unknown detector_enable %b at %0t ns, %s", detector_enable, $time, label);
        end
        if ($isunknown(settled) && !settle_unknown) begin
            settle_unknown = 1'b1;
            $display("unknown settled %b at %0t ns, %s", settled, $time, label);
        end
    endtask

    // Check 1 ns after a change, since the reset reaches the state flops
    // through the synchroniser and the outputs pass through unknown within
    // the time step.
    always @(code or detector_enable or settled)
        if (watching) begin
            #1;
            check("output change");
        end

    always @(posedge clock or negedge clock)
        if (watching) begin
            #(CHECK_DELAY);
            check("clock edge");
        end

    task automatic edges(input int count);
        repeat (count) @(posedge clock);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-up with EN and AWAKE high, every flop unknown
        edges(5);
        #(CHECK_DELAY);
        if (!$isunknown({code, detector_enable, settled}))
            $fatal(1, "reset_bench: outputs known before reset, so the flops did not start unknown");

        // Reset asserted between edges, released on a falling edge
        #(HALF_PERIOD / 2) awake = 1'b0;
        watching = 1'b1;
        #1;
        check("reset asserted");
        edges(4);
        @(negedge clock) awake = 1'b1;
        check("reset released");

        // Descent, climb and hold at the 1 ms wait
        amplitude_ok = 1'b1;
        edges(200);
        @(negedge clock) amplitude_ok = 1'b0;
        edges(40);
        @(negedge clock) amplitude_ok = 1'b1;
        edges(200);

        // Manual codes, then reset through EN with the clock stopped
        @(negedge clock);
        for (int value = 0; value < 16; value++) begin
            manual      = 1'b1;
            manual_code = 4'(value);
            edges(2);
            @(negedge clock);
        end
        manual = 1'b0;
        edges(4);
        clock_running = 1'b0;
        #(4 * HALF_PERIOD) enable = 1'b0;
        #(4 * HALF_PERIOD) enable = 1'b1;
        #(4 * HALF_PERIOD);
        check("released with the clock stopped");
        clock_running = 1'b1;
        edges(100);
        #(CHECK_DELAY);
        check("end");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", int'(code_unknown) + int'(enable_unknown) + int'(settle_unknown));
        $finish;
    end

endmodule
