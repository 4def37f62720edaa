// ============================================================================
// sequencer_cosim.sv   Sequencer with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, most significant
// bit first.
module sequencer_cosim (
    input  logic [1:0]  controls,   // {clk, rst_n}
    output logic [19:0] phases
);

    sequencer core (
        .clk    (controls[1]),
        .rst_n  (controls[0]),
        .phases (phases)
    );

endmodule
