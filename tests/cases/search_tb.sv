// ============================================================================
// search_tb.sv             self-checking testbench of xo_search
// ============================================================================

`timescale 1ns / 1ps

module search_tb;

    localparam realtime HALF_PERIOD = 15258.789;
    localparam realtime TIME_LIMIT  = 20.0e9;

    logic       clock         = 1'b0;
    logic       clock_running = 1'b1;
    logic       reset_n;
    logic [1:0] wait_select   = 2'd0;
    logic       amplitude_ok  = 1'b0;
    logic       manual        = 1'b0;
    logic [3:0] manual_code   = 4'd0;
    logic [3:0] code;
    logic       detector_enable;
    logic       settled;

    int checks   = 0;
    int failures = 0;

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
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic expect_outputs(input logic [3:0] code_expected,
                                  input logic       enable_expected,
                                  input logic       settled_expected,
                                  input string      label);
        checks++;
        if (code !== code_expected || detector_enable !== enable_expected ||
            settled !== settled_expected)
            fail($sformatf("%s: code %0d detector_enable %b settled %b, expected %0d %b %b",
                           label, code, detector_enable, settled,
                           code_expected, enable_expected, settled_expected));
    endtask

    // The code must never leave 3 to 15 once reset has been applied, whatever
    // the mode, since a lower code can stop the crystal.
    logic reset_seen = 1'b0;

    always @(negedge reset_n)
        reset_seen = 1'b1;

    always @(code)
        if (reset_seen && (^code === 1'bx || code < 4'd3))
            fail($sformatf("code left its range: %b", code));

    initial begin
        #(TIME_LIMIT);
        fail("time limit reached");
        $fatal(1, "failures = %0d", failures);
    end

    // ------------------------------------------------------------------------
    // Sequencing
    // ------------------------------------------------------------------------

    function automatic int interval_length();
        case (wait_select)
            2'd0:    return 32;
            2'd1:    return 512;
            2'd2:    return 8192;
            default: return 32768;
        endcase
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clock);
        #1;
    endtask

    // Reset is asserted between clock edges and released on a falling edge.
    // The detector must come on at the second rising edge after release.
    task automatic start_search(input string label);
        #1000 reset_n = 1'b0;
        #1;
        expect_outputs(4'd15, 1'b0, 1'b0, {label, ", reset asserted"});
        cycles(3);
        expect_outputs(4'd15, 1'b0, 1'b0, {label, ", in reset"});
        @(negedge clock);
        reset_n = 1'b1;
        cycles(1);
        expect_outputs(4'd15, 1'b0, 1'b0, {label, ", one edge after release"});
        cycles(1);
        expect_outputs(4'd15, 1'b1, 1'b0, {label, ", armed"});
    endtask

    // The blank interval lasts at least 128 cycles, for the detector's
    // settling after its enable.
    function automatic int blank_length();
        return interval_length() > 128 ? interval_length() : 128;
    endfunction

    // An interval of some length with amplitude_ok set at its start. Nothing
    // may change until its last edge.
    task automatic span(input int         length,
                        input logic       ok,
                        input logic [3:0] code_expected,
                        input logic       settled_expected,
                        input string      label);
        logic [3:0] code_before;
        logic       enable_before;
        logic       settled_before;

        code_before    = code;
        enable_before  = detector_enable;
        settled_before = settled;
        amplitude_ok   = ok;
        cycles(length - 1);
        expect_outputs(code_before, enable_before, settled_before, {label, ", before the interval end"});
        cycles(1);
        expect_outputs(code_expected, !settled_expected, settled_expected, label);
    endtask

    task automatic interval(input logic       ok,
                            input logic [3:0] code_expected,
                            input logic       settled_expected,
                            input string      label);
        span(interval_length(), ok, code_expected, settled_expected, label);
    endtask

    task automatic blank(input logic ok, input string label);
        span(blank_length(), ok, 4'd15, 1'b0, label);
    endtask

    task automatic descend(input logic [3:0] from, input logic [3:0] to, input string label);
        for (int step = from - 1; step >= to; step--)
            interval(1'b1, 4'(step), 1'b0, $sformatf("%s, descent to %0d", label, step));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        string label;

        // Power-up reset, slow start
        label = "slow start";
        #1 reset_n = 1'b0;
        #1;
        expect_outputs(4'd15, 1'b0, 1'b0, "power-up reset, before any clock");
        start_search(label);
        blank(1'b1, {label, ", blank interval ignores amplitude_ok"});
        for (int n = 0; n < 6; n++)
            interval(1'b0, 4'd15, 1'b0, $sformatf("%s, low interval %0d", label, n));
        descend(4'd15, 4'd13, label);

        // Overshoot then climb
        label = "overshoot";
        start_search(label);
        blank(1'b0, {label, ", blank"});
        descend(4'd15, 4'd11, label);
        interval(1'b0, 4'd12, 1'b0, {label, ", climb to 12"});
        interval(1'b0, 4'd13, 1'b0, {label, ", climb to 13"});
        interval(1'b1, 4'd13, 1'b1, {label, ", hold at 13"});
        for (int n = 0; n < 3; n++)
            interval(n[0], 4'd13, 1'b1, $sformatf("%s, held %0d", label, n));

        // Climb saturates at 15
        label = "climb at 15";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd14, label);
        interval(1'b0, 4'd15, 1'b0, {label, ", climb to 15"});
        interval(1'b0, 4'd15, 1'b0, {label, ", stays at 15"});
        interval(1'b0, 4'd15, 1'b0, {label, ", stays at 15 again"});
        interval(1'b1, 4'd15, 1'b1, {label, ", hold at 15"});

        // amplitude_ok stuck high
        label = "stuck high";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd3, label);
        for (int n = 1; n < 3; n++)
            interval(1'b1, 4'd3, 1'b0, $sformatf("%s, floor reading %0d", label, n));
        interval(1'b1, 4'd3, 1'b1, {label, ", settles at the floor after three readings"});
        for (int n = 0; n < 3; n++)
            interval(1'b1, 4'd3, 1'b1, $sformatf("%s, held %0d", label, n));

        // A low reading at the floor starts the climb
        label = "low reading at the floor";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd3, label);
        interval(1'b1, 4'd3, 1'b0, {label, ", floor reading 1"});
        interval(1'b1, 4'd3, 1'b0, {label, ", floor reading 2"});
        interval(1'b0, 4'd4, 1'b0, {label, ", climb to 4"});
        interval(1'b1, 4'd4, 1'b1, {label, ", hold at 4"});

        // amplitude_ok stuck low
        label = "stuck low";
        start_search(label);
        for (int n = 0; n < 20; n++)
            interval(1'b0, 4'd15, 1'b0, $sformatf("%s, interval %0d", label, n));

        // Reset while running
        label = "reset mid-descent";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd12, label);
        cycles(5);
        #7000 reset_n = 1'b0;
        #1;
        expect_outputs(4'd15, 1'b0, 1'b0, {label, ", at once"});
        cycles(2);
        @(negedge clock);
        reset_n = 1'b1;
        cycles(2);
        expect_outputs(4'd15, 1'b1, 1'b0, {label, ", armed again"});
        blank(1'b1, {label, ", blank again"});
        interval(1'b1, 4'd14, 1'b0, {label, ", fresh descent"});

        label = "reset when settled";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd14, label);
        interval(1'b0, 4'd15, 1'b0, {label, ", climb"});
        interval(1'b1, 4'd15, 1'b1, {label, ", hold"});
        cycles(3);
        #3000 reset_n = 1'b0;
        #1;
        expect_outputs(4'd15, 1'b0, 1'b0, {label, ", at once"});

        // Manual codes with the clock stopped
        label = "manual";
        clock_running = 1'b0;
        #100;
        manual = 1'b1;
        for (int value = 0; value < 16; value++) begin
            manual_code = 4'(value);
            #1;
            expect_outputs(value < 3 ? 4'd3 : 4'(value), 1'b0, 1'b0,
                           $sformatf("%s code %0d, clock stopped", label, value));
        end
        manual      = 1'b0;
        manual_code = 4'd0;
        #1;
        expect_outputs(4'd15, 1'b0, 1'b0, {label, " released in reset"});
        clock_running = 1'b1;

        // Manual released mid-search
        label = "manual mid-search";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd12, label);
        cycles(4);
        #2000 manual = 1'b1;
        manual_code  = 4'd0;
        #1;
        expect_outputs(4'd3, 1'b0, 1'b0, {label, ", manual code 0"});
        manual_code = 4'd9;
        #1;
        expect_outputs(4'd9, 1'b0, 1'b0, {label, ", manual code 9"});
        cycles(40);
        expect_outputs(4'd9, 1'b0, 1'b0, {label, ", manual held"});
        @(negedge clock);
        manual = 1'b0;
        #1;
        expect_outputs(4'd15, 1'b1, 1'b0, {label, ", released"});
        blank(1'b1, {label, ", blank after release"});
        interval(1'b1, 4'd14, 1'b0, {label, ", fresh descent"});

        // Twelve floor readings at the 250 ms wait
        wait_select = 2'd2;
        label = "floor at the 250 ms wait";
        start_search(label);
        blank(1'b1, {label, ", blank"});
        descend(4'd15, 4'd3, label);
        for (int n = 1; n < 12; n++)
            interval(1'b1, 4'd3, 1'b0, $sformatf("%s, floor reading %0d", label, n));
        interval(1'b1, 4'd3, 1'b1, {label, ", settles after twelve readings"});
        wait_select = 2'd0;

        // Interval lengths
        for (int select = 0; select < 4; select++) begin
            wait_select = 2'(select);
            label = $sformatf("wait_select %0d", select);
            start_search(label);
            blank(1'b1, {label, ", blank"});
            interval(1'b1, 4'd14, 1'b0, {label, ", first step"});
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "xo_search bench failed");
        $finish;
    end

endmodule
