// ============================================================================
// sequencer.sv   Vouscan 16-phase row sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    // {sel[3:0], clamp[3:0], rst[3:0], prst, az1, az2, thr, latch, valid, row[1:0]}
    output logic [19:0] phases
);

    localparam int PRST_END    = 3;   // first phase after the start-up reset
    localparam int AZ1_END     = 3;
    localparam int AZ2_END     = 4;
    localparam int CLAMP_START = 5;
    localparam int CLAMP_END   = 10;
    localparam int RST_START   = 5;
    localparam int RST_END     = 6;
    localparam int THR_END     = 5;
    localparam int LATCH_START = 9;
    localparam int VALID_FRAME = 2;

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    logic [3:0] phase;
    logic [1:0] row;
    logic [1:0] frame;      // saturates at VALID_FRAME

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= '0;
            row     <= '0;
            frame   <= '0;
        end else begin
            phase <= phase + 4'd1;
            if (phase == 4'd15) begin
                row <= row + 2'd1;
                if (row == 2'd3 && frame != 2'(VALID_FRAME))
                    frame <= frame + 2'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Phase decode
    // ------------------------------------------------------------------------

    // The start-up presets stay asserted through reset and the first three
    // phases of frame 0 row 0. Their release must never share an edge with a
    // clamp, because the clamp would then miss the release's injection.
    // The first-stage clamps (AZ1) open one phase before the inner ones
    // (AZ2), and the phase after AZ2 falls carries no edge. The latch
    // decides in the last phase of the clamp window, while the clamp still
    // holds the pixel's clamp node at VCLAMP, because after the release the
    // column line follows the pixel again and a hit arriving then would be
    // subtracted from the reading in progress. The latch stays clocked to
    // the end of the row, so that its reset kick lands while the auto-zero
    // clamps conduct. Both auto-zero lines close in the last phase of the
    // row, so that the stages recover from a full-scale row before the next
    // read.
    logic       prst, az1, az2, thr, latch, valid;
    logic [3:0] sel, clamp, rst;

    always_comb begin
        sel   = 4'(1 << row);
        clamp = (phase >= CLAMP_START && phase < CLAMP_END) ? sel : 4'b0;
        rst   = (phase >= RST_START && phase < RST_END) ? sel : 4'b0;
        prst  = frame == 2'd0 && row == 2'd0 && phase < PRST_END;
        az1   = phase < AZ1_END || phase == 4'd15;
        az2   = phase < AZ2_END || phase == 4'd15;
        thr   = phase < THR_END;
        latch = phase >= LATCH_START;
        valid = frame == 2'(VALID_FRAME);
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------

    // Each phase is decoded ahead and registered, so the analog lines see
    // clean edges: phase k of a row is on the outputs for the clock period
    // after its edge. The asynchronous reset holds every line idle with the
    // start-up presets and every pixel's own reset asserted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phases <= 20'b0000_0000_1111_1_0_0_0_0_0_00;
        else
            phases <= {sel, clamp, rst, prst, az1, az2, thr, latch, valid, row};
    end

endmodule
