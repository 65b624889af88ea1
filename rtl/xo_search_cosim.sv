// ============================================================================
// xo_search_cosim.sv       xo_search with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen takes the ports in the order of Verilator's header, not as they
// are declared, so every signal travels in one of two vectors. d_cosim hands
// the first bridge bit to the most significant bit.

module xo_search_cosim (
    input  logic [9:0] inputs,
    output logic [5:0] outputs
);

    logic       clock;
    logic       reset_n;
    logic [1:0] wait_select;
    logic       amplitude_ok;
    logic       manual;
    logic [3:0] manual_code;
    logic [3:0] code;
    logic       detector_enable;
    logic       settled;

    assign {clock, reset_n, wait_select, amplitude_ok, manual, manual_code} = inputs;
    assign outputs = {code, detector_enable, settled};

    xo_search search (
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

endmodule
