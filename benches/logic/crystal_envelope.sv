// ============================================================================
// crystal_envelope.sv      first-order crystal envelope and detector
// ============================================================================

`timescale 1ns / 1ps

module crystal_envelope (
    input  logic       core_enable,
    input  logic [3:0] code,
    input  logic       detector_enable,
    output logic       clock,
    output logic       amplitude_ok
);

    localparam realtime HALF_PERIOD   = 15258.789;   // ns
    localparam real     TIME_CONSTANT = 0.49;        // s
    localparam real     FREQUENCY     = 32768.0;     // Hz
    localparam real     THRESHOLD_MV  = 308.0;
    localparam real     STOP_MV       = 3.0;

    // The detector reads good after each enable until its mean reference has
    // settled, for up to the limit of its valid-time row.
    localparam real     SETTLE_MS      = 3.8;
    localparam longint  SETTLE_PERIODS = longint'($ceil(SETTLE_MS * 1e-3 * FREQUENCY));

    real    threshold    = THRESHOLD_MV;
    real    amplitude_mv = 0.0;
    real    step;
    logic   running      = 1'b0;
    logic   above        = 1'b0;
    logic   stuck        = 1'b0;
    logic   stuck_value  = 1'b0;
    longint periods      = 0;
    longint enabled      = 0;
    event   period_end;

    // ------------------------------------------------------------------------
    // Held amplitudes at tt
    // ------------------------------------------------------------------------

    // Gate amplitude each code holds on the extracted core (make amplitude).
    // Codes 11 to 15 read above 478 mV there and are set to 490 mV. Codes 0
    // and 1 do not sustain the crystal.
    function automatic real held_mv(input logic [3:0] value);
        case (value)
            4'd2:    return 134.0;
            4'd3:    return 213.0;
            4'd4:    return 277.0;
            4'd5:    return 327.0;
            4'd6:    return 362.0;
            4'd7:    return 390.0;
            4'd8:    return 428.0;
            4'd9:    return 457.0;
            4'd10:   return 480.0;
            4'd11, 4'd12, 4'd13, 4'd14, 4'd15:
                     return 490.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic real threshold_mv();
        return threshold;
    endfunction

    // ------------------------------------------------------------------------
    // Bench controls
    // ------------------------------------------------------------------------

    task automatic kick(input real start_mv);
        amplitude_mv = start_mv;
        running      = start_mv >= STOP_MV;
        above        = amplitude_mv > threshold;
    endtask

    // Moves the detector's threshold, as its offset does
    task automatic set_threshold(input real value_mv);
        threshold = value_mv;
        above     = amplitude_mv > threshold;
    endtask

    task automatic stop();
        amplitude_mv = 0.0;
        running      = 1'b0;
        above        = 1'b0;
    endtask

    task automatic stick_detector(input logic value);
        stuck       = 1'b1;
        stuck_value = value;
    endtask

    task automatic free_detector();
        stuck = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Envelope, one step per crystal period
    // ------------------------------------------------------------------------

    // The period events go on while the crystal is stopped, so that the
    // bench's limits, which count periods, still run out. A stopped crystal
    // stays still until the bench kicks it again, since the model has no
    // start from noise.
    initial begin
        step  = 1.0 - $exp(-1.0 / (TIME_CONSTANT * FREQUENCY));
        clock = 1'b0;
        forever begin
            #(HALF_PERIOD);
            clock = running;

            #(HALF_PERIOD);
            clock = 1'b0;
            if (running) begin
                amplitude_mv = amplitude_mv +
                               ((core_enable ? held_mv(code) : 0.0) - amplitude_mv) * step;
                if (amplitude_mv < STOP_MV)
                    stop();
                above = amplitude_mv > threshold;
            end
            if (detector_enable)
                enabled++;
            periods++;
            -> period_end;
        end
    end

    // ------------------------------------------------------------------------
    // Detector
    // ------------------------------------------------------------------------

    always @(posedge detector_enable)
        enabled = 0;

    // The detector's output is low while it is unbiased.
    assign amplitude_ok = stuck ? stuck_value
                                : detector_enable && (above || enabled < SETTLE_PERIODS);

endmodule
