// ============================================================================
// div3_wn_tb.v    testbench of the DIV3_WN functional model
// ============================================================================

`timescale 1ns/1ps

module div3_wn_tb;

    localparam HALF_PERIOD = 1;
    localparam CYCLE_STEPS = 6;
    localparam Y_CLOCKS    = 12;

    reg                 clk     = 1'b0;
    wire                y;
    wire [1:0]          state   = {dut.q2b, dut.q1b};

    reg  [1:0]          trace   [0:CYCLE_STEPS];
    reg  [1:0]          next_of [0:3];
    reg  [Y_CLOCKS-1:0] y_trace = 0;
    reg  [Y_CLOCKS-1:0] y_low   = 0;
    reg  [1:0]          sampled;
    reg  [2:0]          code;

    integer             step;
    integer             passed  = 0;
    integer             failed  = 0;

    DIV3_WN dut (.Y(y), .CLK(clk));

    // ------------------------------------------------------------------------
    // Clock and checks
    // ------------------------------------------------------------------------

    // The state is read at the end of the CLK-high phase, because an output
    // stage may already rise while CLK is low.
    task tick;
        begin
            clk = 1'b1;
            #HALF_PERIOD;
            sampled = state;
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

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin

        // Free run from power-up
        trace[0] = state;
        $display("state %0d %b Y=%b", 0, state, y);
        #HALF_PERIOD;
        for (step = 1; step <= CYCLE_STEPS; step = step + 1) begin
            tick;
            trace[step] = sampled;
            $display("state %0d %b Y=%b", step, sampled, ~sampled[0]);
        end

        // Forced present states
        // Each state is written at the end of a CLK-high phase, with the
        // second stages set to match, as the circuit holds them then.
        for (code = 0; code < 4; code = code + 1) begin
            clk = 1'b1;
            #HALF_PERIOD;
            dut.z2  = ~code[1];
            dut.z1  = ~code[0];
            dut.q2b = code[1];
            dut.q1b = code[0];
            #HALF_PERIOD;
            clk = 1'b0;
            #HALF_PERIOD;
            tick;
            next_of[code] = sampled;
            $display("next %b -> %b", code[1:0], sampled);
        end

        // Output over four output periods, read at the end of each phase
        for (step = 0; step < Y_CLOCKS; step = step + 1) begin
            clk = 1'b1;
            #HALF_PERIOD;
            y_trace = {y_trace[Y_CLOCKS-2:0], y};
            clk = 1'b0;
            #HALF_PERIOD;
            y_low = {y_low[Y_CLOCKS-2:0], y};
        end
        $display("Y %b", y_trace);
        $display("Y while CLK is low %b", y_low);

        // Checks
        check(trace[0] == 2'b11, "power-up state 11");
        check(trace[1] == 2'b10 && trace[2] == 2'b00 && trace[3] == 2'b11
              && trace[4] == 2'b10 && trace[5] == 2'b00 && trace[6] == 2'b11,
              "cycle 11 -> 10 -> 00 -> 11 as (Q2b, Q1b)");
        check($countones(y_low) == Y_CLOCKS / 3, "Y high at the end of 1 CLK-low phase of 3");
        check(next_of[3] == 2'b10, "next of 11 is 10");
        check(next_of[2] == 2'b00, "next of 10 is 00");
        check(next_of[0] == 2'b11, "next of 00 is 11");
        check(next_of[1] == 2'b11, "illegal 01 goes to 11 in one clock");
        check(y_trace[Y_CLOCKS-1:3] == y_trace[Y_CLOCKS-4:0]
              && y_trace[Y_CLOCKS-1:1] != y_trace[Y_CLOCKS-2:0],
              "Y period 3 clocks");
        check($countones(y_trace) == 2 * Y_CLOCKS / 3, "Y high in 2 CLK-high phases of 3");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "DIV3_WN model failed");
        $finish(0);
    end

endmodule
