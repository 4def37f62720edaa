// ============================================================================
// sequencer_tb.sv   Self-checking sequencer testbench
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 12.5;
    localparam int  FRAMES = 6;

    logic        clk = 1'b0;
    logic        rst_n;          // x until the power-up reset, which the flops see as a falling edge
    logic [19:0] phases;

    int failures = 0;
    int unknown_outputs = 0;
    int checked = 0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .phases(phases));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Expected lines, written from the row timing table
    // ------------------------------------------------------------------------

    // Phase n of the run (n = 0 is the first phase after reset) of frame f,
    // row r, phase p.
    function automatic logic [19:0] expected(int n);
        int f = n / 64;
        int r = (n / 16) % 4;
        int p = n % 16;
        logic [3:0] sel = 4'b0001 << r;
        logic [3:0] clamp = (p >= 5 && p <= 9) ? sel : 4'b0000;
        logic [3:0] rst = (p == 5) ? sel : 4'b0000;
        logic prst = (f == 0 && r == 0 && p <= 2);
        logic az1 = (p <= 2 || p == 15);
        logic az2 = (p <= 3 || p == 15);
        logic thr = (p <= 4);
        logic latch = (p >= 9);
        logic valid = (f >= 2);
        return {sel, clamp, rst, prst, az1, az2, thr, latch, valid, 2'(r)};
    endfunction

    localparam logic [19:0] IDLE = 20'b0000_0000_1111_1_0_0_0_0_0_00;

    task automatic check(string what, logic [19:0] want);
        checked++;
        if ($isunknown(phases)) begin
            unknown_outputs++;
            $display("unknown output at %0t ns (%s): %b", $time, what, phases);
        end else if (phases !== want) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): got %b, want %b", $time, what, phases, want);
        end
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    // Outputs are sampled a quarter period after each rising edge.
    task automatic run_from_reset(int phases_to_run, string label);
        for (int n = 0; n < phases_to_run; n++) begin
            @(posedge clk);
            #(PERIOD / 4);
            check($sformatf("%s phase %0d", label, n), expected(n));
        end
    endtask

    task automatic hold_reset(int cycles, string label);
        rst_n = 1'b0;
        #1;
        for (int n = 0; n < cycles; n++) begin
            check($sformatf("%s reset cycle %0d", label, n), IDLE);
            @(posedge clk);
            #(PERIOD / 4);
        end
        check($sformatf("%s reset end", label), IDLE);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        // Power-up: reset held for several cycles, lines must be known and idle
        hold_reset(5, "power-up");
        run_from_reset(FRAMES * 64, "run 1");

        // Reset in the middle of a row, then a second full run
        @(negedge clk);
        #(PERIOD / 8);
        hold_reset(3, "mid-row");
        run_from_reset(3 * 64, "run 2");

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
