// ============================================================================
// search_reference.sv      behavioural reference of the amplitude search
// ============================================================================

`timescale 1ns / 1ps

module search_reference (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [1:0] wait_select,
    input  logic       amplitude_ok,
    input  logic       manual,
    input  logic [3:0] manual_code,
    output logic [3:0] code,
    output logic       detector_enable,
    output logic       settled
);

    localparam int TOP_CODE     = 15;
    localparam int FLOOR_CODE   = 3;
    localparam int ARMING_EDGES = 2;

    typedef enum int {IGNORE, AWAIT, LOWER, RAISE, DONE} phase_t;

    phase_t phase        = IGNORE;
    int     level        = TOP_CODE;
    int     arming       = 0;
    int     elapsed      = 0;
    int     floor_reads  = 0;
    logic   reading_new  = 1'b0;
    logic   reading_old  = 1'b0;
    logic   armed;
    logic   running;

    function automatic int interval_edges(input logic [1:0] select);
        case (select)
            2'd0:    return 32;
            2'd1:    return 512;
            2'd2:    return 8192;
            default: return 32768;
        endcase
    endfunction

    // The blank after each enable covers the detector's settling
    function automatic int blank_edges(input logic [1:0] select);
        return interval_edges(select) > 128 ? interval_edges(select) : 128;
    endfunction

    // High readings at the floor that hold it, 3 s at the 250 ms and 1 s waits
    function automatic int floor_reads_needed(input logic [1:0] select);
        return select == 2'd2 ? 12 : 3;
    endfunction

    function automatic int clamped(input logic [3:0] value);
        return value < FLOOR_CODE ? FLOOR_CODE : int'(value);
    endfunction

    assign armed   = arming == ARMING_EDGES;
    assign running = armed && !manual && phase != DONE;

    // ------------------------------------------------------------------------
    // Decisions at interval ends
    // ------------------------------------------------------------------------

    task automatic decide(input logic good);
        case (phase)
            IGNORE:
                phase = AWAIT;

            AWAIT:
                if (good) begin
                    phase = LOWER;
                    level = level - 1;
                end

            LOWER:
                if (!good) begin
                    phase = RAISE;
                    level = level + 1 > TOP_CODE ? TOP_CODE : level + 1;
                end else if (level != FLOOR_CODE)
                    level = level - 1;
                else begin
                    floor_reads = floor_reads + 1;
                    if (floor_reads == floor_reads_needed(wait_select))
                        phase = DONE;
                end

            RAISE:
                if (good)
                    phase = DONE;
                else
                    level = level + 1 > TOP_CODE ? TOP_CODE : level + 1;

            default: ;
        endcase
    endtask

    // ------------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------------

    // The detector comes on at the second rising edge after reset is released,
    // as tests/cases/search_tb.sv expects. AMP_OK reaches each decision through
    // two synchroniser stages, as in rtl/xo_search.sv, so the decision at an
    // interval end takes the flag from two edges before.

    always @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase       = IGNORE;
            level       = TOP_CODE;
            arming      = 0;
            elapsed     = 0;
            floor_reads = 0;
            reading_new = 1'b0;
            reading_old = 1'b0;
        end else begin
            logic good;
            logic was_armed;
            logic was_running;

            good        = reading_old;
            was_armed   = armed;
            was_running = running;

            if (was_armed) begin
                reading_old = reading_new;
                reading_new = amplitude_ok;
            end else
                arming = arming + 1;

            if (manual) begin
                phase       = IGNORE;
                level       = TOP_CODE;
                elapsed     = 0;
                floor_reads = 0;
            end else if (was_running) begin
                elapsed = elapsed + 1;
                if (elapsed == (phase == IGNORE ? blank_edges(wait_select)
                                                : interval_edges(wait_select))) begin
                    elapsed = 0;
                    decide(good);
                end
            end
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign code            = manual ? 4'(clamped(manual_code)) : 4'(level);
    assign detector_enable = running;
    assign settled         = !manual && phase == DONE;

endmodule
