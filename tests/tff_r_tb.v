// ============================================================================
// tff_r_tb.v    testbench of the TFF_R functional model
// ============================================================================

`timescale 1ns/1ps

module tff_r_tb;

    localparam HALF_PERIOD = 1.0;
    localparam TOGGLES     = 8;
    localparam HELD        = 3;
    localparam RELEASED    = 4;

    reg                 clk     = 1'b0;
    reg                 rn      = 1'b0;
    wire                q;

    reg  [TOGGLES-1:0]  toggled;
    reg  [TOGGLES-1:0]  at_fall;
    reg  [HELD-1:0]     held;
    reg  [RELEASED-1:0] released;
    reg                 q_then;
    reg                 q_now;

    integer             phase;
    integer             step;
    integer             passed  = 0;
    integer             failed  = 0;

    TFF_R dut (.Q(q), .CLK(clk), .RN(rn));

    // ------------------------------------------------------------------------
    // Clock and checks
    // ------------------------------------------------------------------------

    // Q is read at the end of each phase, away from both clock edges.
    task tick;
        begin
            clk = 1'b1;
            #HALF_PERIOD;
            clk = 1'b0;
            #HALF_PERIOD;
        end
    endtask

    task check(input ok, input string name);
        begin
            if (ok) begin
                passed = passed + 1;
                $display("PASS  %0s", name);
            end else begin
                failed = failed + 1;
                $display("FAIL  %0s", name);
            end
        end
    endtask

    // Runs to the middle of the given clock phase (1 high, 0 low).
    task middle_of(input level);
        begin
            if (level) begin
                clk = 1'b1;
                #(HALF_PERIOD / 2);
            end else begin
                clk = 1'b1;
                #HALF_PERIOD;
                clk = 1'b0;
                #(HALF_PERIOD / 2);
            end
        end
    endtask

    // Ends the phase that middle_of entered, leaving CLK low.
    task end_of(input level);
        begin
            #(HALF_PERIOD / 2);
            if (level) begin
                clk = 1'b0;
                #HALF_PERIOD;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin

        // Held in reset from power-up
        for (step = 0; step < HELD; step = step + 1) begin
            tick;
            held[step] = q;
        end
        $display("power-up held %b", held);
        check(held == 0, "Q low while RN is low from power-up");

        // Toggle after release
        #(HALF_PERIOD / 2);
        rn = 1'b1;
        #(HALF_PERIOD / 2);
        for (step = TOGGLES - 1; step >= 0; step = step - 1) begin
            clk = 1'b1;
            #HALF_PERIOD;
            toggled[step] = q;
            clk = 1'b0;
            #HALF_PERIOD;
            at_fall[step] = q;
        end
        $display("toggle %b", toggled);
        $display("toggle while CLK is low %b", at_fall);
        check(toggled == {TOGGLES/2{2'b10}}, "Q toggles at each rising edge, first to 1");
        check(at_fall == toggled, "Q holds through each falling edge");

        // Reset and release in either clock phase
        for (phase = 1; phase >= 0; phase = phase - 1) begin

            // Enter the phase with Q at 1.  Each entry passes one rising
            // edge, so the second try finds Q at 1 if the first did not.
            middle_of(phase);
            if (q == 1'b0) begin
                end_of(phase);
                middle_of(phase);
            end
            q_then = q;
            rn = 1'b0;
            #(HALF_PERIOD / 4);
            q_now = q;
            #(HALF_PERIOD / 4);
            end_of(phase);
            for (step = 0; step < HELD; step = step + 1) begin
                tick;
                held[step] = q;
            end
            $display("reset CLK=%0d Q %b -> %b held %b", phase, q_then, q_now, held);
            check(q_then == 1'b1 && q_now == 1'b0,
                  $sformatf("RN low clears Q at once with CLK %0s", phase ? "high" : "low"));
            check(held == 0, $sformatf("Q stays low through rising edges, reset with CLK %0s",
                                       phase ? "high" : "low"));

            middle_of(phase);
            rn = 1'b1;
            #(HALF_PERIOD / 4);
            q_now = q;
            #(HALF_PERIOD / 4);
            end_of(phase);
            for (step = RELEASED - 1; step >= 0; step = step - 1) begin
                tick;
                released[step] = q;
            end
            $display("release CLK=%0d Q %b then %b", phase, q_now, released);
            check(q_now == 1'b0, $sformatf("release with CLK %0s leaves Q low until an edge",
                                           phase ? "high" : "low"));
            check(released == {RELEASED/2{2'b10}},
                  $sformatf("first rising edge after a release with CLK %0s sets Q",
                            phase ? "high" : "low"));
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "TFF_R model failed");
        $finish(0);
    end

endmodule
