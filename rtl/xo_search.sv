// ============================================================================
// xo_search.sv             amplitude search for the Pierce core
// ============================================================================

`timescale 1ns / 1ps

module xo_search (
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

    localparam logic [3:0] CODE_MAX   = 4'd15;
    localparam logic [3:0] CODE_FLOOR = 4'd3;

    // High readings at the floor before it is held
    localparam logic [3:0] FLOOR_READS      = 4'd3;
    localparam logic [3:0] FLOOR_READS_SLOW = 4'd12;

    // The detector may read good for up to 3.8 ms after each enable, while
    // its mean reference settles, so BLANK lasts at least 128 cycles (3.9 ms).
    // The first reading then comes 158 cycles (4.8 ms) after the enable at the
    // shortest wait.
    localparam logic [14:0] BLANK_MASK = 15'h007f;

    typedef enum logic [2:0] {
        BLANK   = 3'd0,
        START   = 3'd1,
        DESCEND = 3'd2,
        CLIMB   = 3'd3,
        HOLD    = 3'd4
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // reset_n_synced clears every state flop as soon as reset_n falls, but
    // rises only on the second clock edge after release, so the state flops
    // never see a release close to a clock edge.
    logic [1:0] reset_stage;
    logic       reset_n_synced;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            reset_stage <= 2'b00;
        else
            reset_stage <= {reset_stage[0], 1'b1};

    assign reset_n_synced = reset_stage[1];

    // ------------------------------------------------------------------------
    // Amplitude flag synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] ok_sync;
    logic       ok;

    always_ff @(posedge clock or negedge reset_n_synced)
        if (!reset_n_synced)
            ok_sync <= 2'b00;
        else
            ok_sync <= {ok_sync[0], amplitude_ok};

    assign ok = ok_sync[1];

    // ------------------------------------------------------------------------
    // Interval prescaler
    // ------------------------------------------------------------------------

    state_t      state;
    logic [14:0] count;
    logic [14:0] count_mask;
    logic [14:0] interval_mask;
    logic        interval_end;
    logic        searching;

    always_comb
        case (wait_select)
            2'd0:    count_mask = 15'h001f;
            2'd1:    count_mask = 15'h01ff;
            2'd2:    count_mask = 15'h1fff;
            default: count_mask = 15'h7fff;
        endcase

    assign interval_mask = state == BLANK ? count_mask | BLANK_MASK : count_mask;
    assign searching     = !manual && state != HOLD;
    assign interval_end  = searching && &(count | ~interval_mask);

    always_ff @(posedge clock or negedge reset_n_synced)
        if (!reset_n_synced)
            count <= '0;
        else if (!searching || interval_end)
            count <= '0;
        else
            count <= count + 15'd1;

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------

    logic [3:0] search_code;
    logic [3:0] code_up;
    logic [3:0] code_down;
    logic [3:0] floor_reads;
    logic [3:0] floor_reads_needed;
    logic       floor_held;

    assign code_up   = search_code == CODE_MAX   ? CODE_MAX   : search_code + 4'd1;
    assign code_down = search_code <= CODE_FLOOR ? CODE_FLOOR : search_code - 4'd1;

    // A descent reaches the floor while the amplitude is still falling, so
    // the floor is held only after several high readings there. At the 250 ms
    // wait 12 readings span 3 s and at the 1 s wait 3 readings do. The 32- and
    // 512-cycle waits, which serve tests, take 3 readings, about 3 ms and 47 ms.
    assign floor_reads_needed = wait_select == 2'd2 ? FLOOR_READS_SLOW : FLOOR_READS;
    assign floor_held         = floor_reads + 4'd1 >= floor_reads_needed;

    always_ff @(posedge clock or negedge reset_n_synced)
        if (!reset_n_synced) begin
            state       <= BLANK;
            search_code <= CODE_MAX;
            floor_reads <= '0;
        end else if (manual) begin
            state       <= BLANK;
            search_code <= CODE_MAX;
            floor_reads <= '0;
        end else if (interval_end)
            case (state)
                BLANK:
                    state <= START;

                START:
                    if (ok) begin
                        state       <= DESCEND;
                        search_code <= code_down;
                    end

                DESCEND:
                    if (!ok) begin
                        state       <= CLIMB;
                        search_code <= code_up;
                    end else if (search_code != CODE_FLOOR)
                        search_code <= code_down;
                    else if (floor_held)
                        state <= HOLD;
                    else
                        floor_reads <= floor_reads + 4'd1;

                CLIMB:
                    if (ok)
                        state <= HOLD;
                    else
                        search_code <= code_up;

                // HOLD never reaches an interval end, so only unused
                // encodings land here.
                default: begin
                    state       <= BLANK;
                    search_code <= CODE_MAX;
                    floor_reads <= '0;
                end
            endcase

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // The manual path stays combinational so that the code follows the pin
    // with no clock, which a stopped crystal cannot give.
    always_comb
        if (manual)
            code = manual_code < CODE_FLOOR ? CODE_FLOOR : manual_code;
        else
            code = search_code;

    assign detector_enable = reset_n_synced && searching;
    assign settled         = !manual && state == HOLD;

endmodule
