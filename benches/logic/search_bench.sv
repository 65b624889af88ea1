// ============================================================================
// search_bench.sv          search logic around the crystal envelope model
// ============================================================================

`timescale 1ns / 1ps

module search_bench;

    localparam longint  PERIOD_LIMIT = 4_000_000;
    localparam realtime CHECK_DELAY  = 1000.0;     // ns after an edge or a change
    localparam int      FLOOR_CODE   = 3;

    logic       enable      = 1'b1;
    logic       awake;
    logic       reset_n;
    logic [1:0] wait_select = 2'd3;
    logic       manual      = 1'b0;
    logic [3:0] manual_code = 4'd0;
    logic       clock;
    logic       amplitude_ok;
    logic [3:0] code;
    logic       detector_enable;
    logic       settled;
    logic [3:0] reference_code;
    logic       reference_enable;
    logic       reference_settled;

    // The analog top gates the search's reset with both flags.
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

    search_reference reference (
        .clock           (clock),
        .reset_n         (reset_n),
        .wait_select     (wait_select),
        .amplitude_ok    (amplitude_ok),
        .manual          (manual),
        .manual_code     (manual_code),
        .code            (reference_code),
        .detector_enable (reference_enable),
        .settled         (reference_settled)
    );

    crystal_envelope crystal (
        .core_enable     (reset_n),
        .code            (code),
        .detector_enable (detector_enable),
        .clock           (clock),
        .amplitude_ok    (amplitude_ok)
    );

    // ------------------------------------------------------------------------
    // Case records
    // ------------------------------------------------------------------------

    string  case_name   = "normal search";
    string  case_reason;
    string  codes_seen;
    logic   case_failed = 1'b0;
    logic   recording   = 1'b0;
    logic   reset_seen  = 1'b0;
    int     failures    = 0;
    longint case_start  = 0;
    longint edges       = 0;
    longint code_edge   = 0;
    longint enable_edge = 0;
    longint settle_edge = 0;
    logic   floor_held  = 1'b0;

    task automatic fail(input string reason);
        if (!case_failed)
            case_reason = $sformatf("period %0d of the case, %s", crystal.periods - case_start, reason);
        case_failed = 1'b1;
    endtask

    task automatic end_case(input string summary);
        if (case_failed) begin
            failures++;
            $display("FAIL %s: %s", case_name, case_reason);
        end else
            $display("PASS %s: %s", case_name, summary);
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic compare();
        if (code !== reference_code || detector_enable !== reference_enable ||
            settled !== reference_settled)
            fail($sformatf("code %0d detector_enable %b settled %b, reference %0d %b %b",
                           code, detector_enable, settled,
                           reference_code, reference_enable, reference_settled));
    endtask

    task automatic expect_outputs(input logic [3:0] code_expected,
                                  input logic       enable_expected,
                                  input logic       settled_expected,
                                  input string      label);
        if (code !== code_expected || detector_enable !== enable_expected ||
            settled !== settled_expected)
            fail($sformatf("%s, code %0d detector_enable %b settled %b, expected %0d %b %b",
                           label, code, detector_enable, settled,
                           code_expected, enable_expected, settled_expected));
    endtask

    task automatic expect_codes(input string expected);
        if (codes_seen != expected)
            fail($sformatf("codes %s, expected %s", codes_seen, expected));
    endtask

    task automatic expect_ringing(input string label);
        if (!crystal.running)
            fail($sformatf("%s, the crystal has stopped", label));
    endtask

    always @(posedge clock) begin
        edges++;
        #(CHECK_DELAY) compare();
    end

    always @(code) begin
        code_edge = edges;
        if (recording)
            codes_seen = {codes_seen, $sformatf(" %0d", code)};
        if (reset_seen && (^code === 1'bx || code < FLOOR_CODE))
            fail($sformatf("code %0d left the range 3 to 15", code));
    end

    always @(posedge detector_enable)
        enable_edge = edges;

    always @(posedge settled) begin
        settle_edge = edges;
        floor_held  = code == 4'(FLOOR_CODE);
    end

    always @(crystal.period_end)
        if (crystal.periods > PERIOD_LIMIT) begin
            $display("search_bench: limit of %0d crystal periods reached in case %s",
                     PERIOD_LIMIT, case_name);
            $fatal(1, "search_bench did not finish");
        end

    // The held code of a search that settles between decisions is the lowest
    // code whose held amplitude lies above the threshold.
    function automatic int lowest_good_code();
        for (int value = FLOOR_CODE; value < 16; value++)
            if (crystal.held_mv(4'(value)) > crystal.threshold_mv())
                return value;
        return 15;
    endfunction

    function automatic int interval_periods(input logic [1:0] select);
        case (select)
            2'd0:    return 32;
            2'd1:    return 512;
            2'd2:    return 8192;
            default: return 32768;
        endcase
    endfunction

    function automatic int blank_periods(input logic [1:0] select);
        return interval_periods(select) > 128 ? interval_periods(select) : 128;
    endfunction

    // The first decision after an enable takes AMP_OK from two edges before
    // it, which must lie 1 ms past the detector's valid time.
    task automatic first_reading(input string label, output real reading_ms);
        reading_ms = 1e3 * (code_edge - enable_edge - 2) / 32768.0;
        if (!case_failed && reading_ms < crystal.SETTLE_MS + 1.0)
            fail($sformatf("first reading %.3f ms after the enable %s, under the detector's %.1f ms and 1 ms",
                           reading_ms, label, crystal.SETTLE_MS));
    endtask

    // ------------------------------------------------------------------------
    // Sequencing
    // ------------------------------------------------------------------------

    // Bench actions fall on the crystal's falling edge, half a period away
    // from the edges on which the search acts.
    task automatic periods(input longint count);
        repeat (count) @(crystal.period_end);
    endtask

    task automatic settle_and_compare();
        #(CHECK_DELAY);
        compare();
    endtask

    task automatic wait_code(input logic [3:0] value, input longint limit);
        longint waited = 0;

        while (!case_failed && code !== value && waited < limit) begin
            periods(1);
            waited++;
        end
        if (code !== value)
            fail($sformatf("code %0d not reached within %0d periods", value, limit));
    endtask

    task automatic wait_settled(input longint limit);
        longint waited = 0;

        while (!case_failed && settled !== 1'b1 && waited < limit) begin
            periods(1);
            waited++;
        end
        if (settled !== 1'b1)
            fail($sformatf("not settled within %0d periods", limit));
    endtask

    task automatic start_recording();
        codes_seen = $sformatf("%0d", code);
        recording  = 1'b1;
    endtask

    task automatic start_case(input string name, input logic [1:0] select, input real start_mv);
        periods(1);
        enable      = 1'b0;
        awake       = 1'b1;
        manual      = 1'b0;
        manual_code = 4'd0;
        wait_select = select;
        crystal.free_detector();
        crystal.kick(start_mv);
        case_name   = name;
        case_failed = 1'b0;
        case_reason = "";
        recording   = 1'b0;
        case_start  = crystal.periods;
        settle_and_compare();
        periods(3);
    endtask

    task automatic release_reset();
        enable = 1'b1;
        awake  = 1'b1;
        settle_and_compare();
    endtask

    task automatic set_manual(input logic [3:0] value);
        manual      = 1'b1;
        manual_code = value;
        settle_and_compare();
        expect_outputs(value < FLOOR_CODE ? 4'(FLOOR_CODE) : value, 1'b0, 1'b0,
                       $sformatf("manual code %0d", value));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        string  summary;
        longint release_edge;
        longint first_step;
        longint crossing;
        longint release_period;
        int     length;
        int     blank;
        real    after_reset;
        real    after_release;

        // Normal search from power-up with EN high and the reference asleep.
        // AWAKE starts unknown and falls, since the flops' asynchronous reset
        // acts on that edge in simulation.
        awake = 1'bx;
        #(CHECK_DELAY) awake = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b0, 1'b0, "power-up, AWAKE low, no clock");
        reset_seen = 1'b1;
        crystal.kick(10.0);
        periods(4);
        expect_outputs(4'd15, 1'b0, 1'b0, "AWAKE low, clock running");
        start_recording();
        release_reset();
        wait_settled(20 * 32768);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 5");
        expect_outputs(4'(lowest_good_code()), 1'b0, 1'b1, "settled");
        periods(2 * 32768);
        expect_outputs(4'd5, 1'b0, 1'b1, "two intervals after settling");
        end_case($sformatf("codes %s, held at %0d", codes_seen, code));

        // Overshoot then climb at the 250 ms wait
        start_case("overshoot then climb", 2'd2, 490.0);
        start_recording();
        release_reset();
        wait_settled(30 * 8192);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3 4 5 6");
        expect_outputs(4'd6, 1'b0, 1'b1, "settled");
        end_case($sformatf("codes %s, held at %0d", codes_seen, code));

        // Slow start, with the detector reading high while its bias settles
        start_case("slow start", 2'd1, 5.0);
        crystal.stick_detector(1'b1);
        start_recording();
        release_reset();
        release_period = crystal.periods;
        periods(2 + 512 + 256);
        expect_outputs(4'd15, 1'b1, 1'b0, "after a blank interval read high");
        crystal.free_detector();
        crossing = -1;
        while (!case_failed && code == 4'd15 && crystal.periods - release_period < 100 * 512) begin
            periods(1);
            if (crossing < 0 && crystal.above)
                crossing = crystal.periods;
        end
        first_step = crystal.periods;
        if (code == 4'd15)
            fail("still at code 15 after 100 intervals");
        else if (crossing < 0)
            fail("left code 15 before the amplitude reached the threshold");
        else if (first_step - crossing > 512 + 2)
            fail($sformatf("first step %0d periods after the threshold, longer than one interval",
                           first_step - crossing));
        wait_settled(40 * 512);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3");
        expect_outputs(4'd3, 1'b0, 1'b1, "settled");
        end_case($sformatf("threshold after %0d periods, first step %0d periods later, codes %s, held at %0d",
                           crossing - release_period, first_step - crossing, codes_seen, code));

        // AMP_OK stuck high
        start_case("stuck high", 2'd0, 490.0);
        crystal.stick_detector(1'b1);
        start_recording();
        release_reset();
        wait_settled(20 * 32);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3");
        expect_outputs(4'd3, 1'b0, 1'b1, "settled");
        periods(5 * 32);
        expect_outputs(4'd3, 1'b0, 1'b1, "five intervals after settling");
        end_case($sformatf("codes %s, held at the floor", codes_seen));

        // AMP_OK stuck low
        start_case("stuck low", 2'd1, 490.0);
        crystal.stick_detector(1'b0);
        start_recording();
        release_reset();
        for (int interval = 0; interval < 20 && !case_failed; interval++) begin
            periods(512);
            expect_outputs(4'd15, 1'b1, 1'b0, $sformatf("interval %0d", interval));
        end
        expect_codes("15");
        end_case("20 intervals at 15, never settled");

        // Climb saturates at 15
        start_case("saturation at 15", 2'd0, 490.0);
        crystal.stick_detector(1'b1);
        start_recording();
        release_reset();
        wait_code(4'd14, blank_periods(2'd0) + 2 * 32);
        periods(16);
        crystal.stick_detector(1'b0);
        periods(3 * 32);
        expect_outputs(4'd15, 1'b1, 1'b0, "three low intervals");
        crystal.stick_detector(1'b1);
        wait_settled(2 * 32);
        expect_codes("15 14 15");
        expect_outputs(4'd15, 1'b0, 1'b1, "settled");
        end_case($sformatf("codes %s, held at %0d", codes_seen, code));

        // Descent stops at the floor, and the climb leaves it
        start_case("climb from the floor", 2'd0, 490.0);
        crystal.stick_detector(1'b1);
        start_recording();
        release_reset();
        wait_code(4'd3, 20 * 32);
        periods(16);
        crystal.stick_detector(1'b0);
        wait_code(4'd4, 2 * 32);
        periods(16);
        crystal.stick_detector(1'b1);
        wait_settled(2 * 32);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3 4");
        expect_outputs(4'd4, 1'b0, 1'b1, "settled");
        end_case($sformatf("codes %s, held at %0d", codes_seen, code));

        // Floor reached on a falling amplitude. With the threshold at 240 mV
        // code 3 holds 213 mV and code 4 holds 277 mV, and the descent reaches
        // the floor with the amplitude still above the threshold.
        start_case("floor reached on a falling amplitude", 2'd2, 490.0);
        crystal.set_threshold(240.0);
        start_recording();
        release_reset();
        wait_code(4'd3, 20 * 8192);
        first_step = code_edge;
        wait_settled(20 * 8192);
        if (floor_held)
            fail("held the floor, whose amplitude lies under the threshold");
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3 4");
        expect_outputs(4'(lowest_good_code()), 1'b0, 1'b1, "settled");
        end_case($sformatf("left the floor after %0d intervals, codes %s, held at %0d",
                           (code_edge - first_step) / 8192, codes_seen, code));
        crystal.set_threshold(crystal.THRESHOLD_MV);

        // Floor held once its high readings span 3 s
        start_case("floor held after 3 s of high readings", 2'd2, 490.0);
        crystal.set_threshold(200.0);
        start_recording();
        release_reset();
        wait_code(4'd3, 20 * 8192);
        first_step = code_edge;
        wait_settled(20 * 8192);
        if (!case_failed && settle_edge - first_step != 12 * 8192)
            fail($sformatf("held %0d edges after reaching the floor, expected %0d",
                           settle_edge - first_step, 12 * 8192));
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3");
        expect_outputs(4'd3, 1'b0, 1'b1, "settled");
        end_case($sformatf("held the floor %0d intervals after reaching it",
                           (settle_edge - first_step) / 8192));
        crystal.set_threshold(crystal.THRESHOLD_MV);

        // EN toggled while the crystal rings
        start_case("EN toggled while ringing", 2'd2, 490.0);
        release_reset();
        wait_code(4'd10, 10 * 8192);
        periods(4096);
        enable = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b0, 1'b0, "EN low mid-descent");
        periods(100);
        expect_ringing("EN low mid-descent");
        start_recording();
        enable = 1'b1;
        wait_settled(30 * 8192);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3 4 5 6");
        expect_outputs(4'd6, 1'b0, 1'b1, "settled after the first toggle");
        summary = codes_seen;
        periods(100);
        enable = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b0, 1'b0, "EN low when settled");
        periods(100);
        expect_ringing("EN low when settled");
        start_recording();
        enable = 1'b1;
        wait_settled(30 * 8192);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3 4 5 6");
        expect_outputs(4'd6, 1'b0, 1'b1, "settled after the second toggle");
        end_case($sformatf("codes %s twice, held at %0d", summary, code));

        // AWAKE lost mid-search
        start_case("AWAKE lost mid-search", 2'd1, 490.0);
        release_reset();
        wait_code(4'd9, 10 * 512);
        periods(256);
        awake = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b0, 1'b0, "AWAKE low");
        periods(1000);
        expect_outputs(4'd15, 1'b0, 1'b0, "AWAKE low for 1000 periods");
        expect_ringing("AWAKE low");
        start_recording();
        awake = 1'b1;
        wait_settled(30 * 512);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3");
        expect_outputs(4'd3, 1'b0, 1'b1, "settled");
        end_case($sformatf("codes %s after AWAKE returned, held at %0d", codes_seen, code));

        // Manual codes with the crystal stopped
        start_case("manual with no clock", 2'd3, 0.0);
        release_reset();
        release_edge = edges;
        set_manual(4'd0);
        set_manual(4'd1);
        set_manual(4'd2);
        set_manual(4'd15);
        set_manual(4'd9);
        set_manual(4'd3);
        manual = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b0, 1'b0, "manual released");
        if (edges != release_edge || crystal.running)
            fail("the crystal ran during the case");
        end_case("codes 0 1 2 15 9 3 gave 3 3 3 15 9 3 with no clock edge");

        // Manual asserted and released mid-search
        start_case("manual released mid-search", 2'd1, 490.0);
        release_reset();
        wait_code(4'd11, 10 * 512);
        periods(256);
        set_manual(4'd0);
        set_manual(4'd1);
        set_manual(4'd15);
        set_manual(4'd9);
        periods(100);
        expect_outputs(4'd9, 1'b0, 1'b0, "manual code 9 for 100 periods");
        manual = 1'b0;
        settle_and_compare();
        expect_outputs(4'd15, 1'b1, 1'b0, "manual released");
        start_recording();
        wait_settled(30 * 512);
        expect_codes("15 14 13 12 11 10 9 8 7 6 5 4 3");
        expect_outputs(4'd3, 1'b0, 1'b1, "settled");
        end_case($sformatf("codes %s after release, held at %0d", codes_seen, code));

        // Interval lengths and the first reading after each enable, after
        // reset and after a manual release
        for (int select = 0; select < 4; select++) begin
            length = interval_periods(2'(select));
            blank  = blank_periods(2'(select));
            start_case($sformatf("wait_select %0d", select), 2'(select), 490.0);
            release_edge = edges;
            release_reset();
            periods(4);
            if (detector_enable !== 1'b1 || enable_edge - release_edge != 2)
                fail("detector not enabled at the second edge after release");
            wait_code(4'd14, blank + 2 * length);
            if (!case_failed && code_edge - enable_edge != blank + length)
                fail($sformatf("first step %0d edges after the detector came on, expected %0d",
                               code_edge - enable_edge, blank + length));
            first_reading("after reset", after_reset);
            wait_code(4'd13, 2 * length);
            if (!case_failed && code_edge - enable_edge != blank + 2 * length)
                fail($sformatf("second step %0d edges after the detector came on, expected %0d",
                               code_edge - enable_edge, blank + 2 * length));
            set_manual(4'd9);
            periods(10);
            manual = 1'b0;
            settle_and_compare();
            expect_outputs(4'd15, 1'b1, 1'b0, "manual released");
            wait_code(4'd14, blank + 2 * length);
            first_reading("after a manual release", after_release);
            end_case($sformatf("interval of %0d periods, first reading %.3f ms after the enable after reset and %.3f ms after a manual release",
                               length, after_reset, after_release));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
