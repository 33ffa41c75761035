// ============================================================================
// div23_tb.v    testbench of the DIV23 functional model
// ============================================================================

`timescale 1ns/1ps

module div23_tb;

    localparam HALF_PERIOD = 1.0;
    localparam CYCLE_STEPS = 6;
    localparam Y_CLOCKS    = 12;
    localparam SETTLE      = 6;
    localparam AFTER       = 12;
    localparam MAX_RISES   = 16;

    reg                 clk     = 1'b0;
    reg                 mc      = 1'b0;
    wire                y;
    wire [1:0]          state   = {dut.q2b, dut.q1b};

    reg  [1:0]          trace   [0:CYCLE_STEPS];
    reg  [1:0]          next_of [0:1][0:3];
    reg  [Y_CLOCKS-1:0] y_trace;
    reg  [Y_CLOCKS-1:0] y_low;
    reg  [1:0]          sampled;
    reg  [1:0]          expected;
    reg  [2:0]          code;

    real                rise_time [0:MAX_RISES-1];
    real                changed_at;
    integer             rise_count = 0;
    reg                 recording  = 1'b0;

    integer             mode;
    integer             step;
    integer             offset;
    integer             half;
    integer             change_half;
    integer             clocks;
    integer             k;
    integer             old_ratio;
    integer             new_ratio;
    reg                 steady_ok;
    integer             passed     = 0;
    integer             failed     = 0;

    DIV23 dut (.Y(y), .CLK(clk), .MC(mc));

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

    // The rising edge into state 00 is the only one that raises Y.
    always @(posedge y)
        if (recording && rise_count < MAX_RISES) begin
            rise_time[rise_count] = $realtime;
            rise_count = rise_count + 1;
        end

    // Steady runs at one MC level, from the state the model is in
    task steady(input level, input [1:0] first);
        begin
            mc = level;
            for (step = 0; step < SETTLE; step = step + 1)
                tick;
            for (step = 0; step < 3 && sampled != first; step = step + 1)
                tick;
            trace[0] = sampled;
            $display("state MC=%0d %0d %b Y=%b", level, 0, sampled, ~sampled[1]);
            for (step = 1; step <= CYCLE_STEPS; step = step + 1) begin
                tick;
                trace[step] = sampled;
                $display("state MC=%0d %0d %b Y=%b", level, step, sampled, ~sampled[1]);
            end

            // Y at the end of each phase
            y_trace = 0;
            y_low   = 0;
            for (step = 0; step < Y_CLOCKS; step = step + 1) begin
                clk = 1'b1;
                #HALF_PERIOD;
                y_trace = {y_trace[Y_CLOCKS-2:0], y};
                clk = 1'b0;
                #HALF_PERIOD;
                y_low = {y_low[Y_CLOCKS-2:0], y};
            end
            $display("Y MC=%0d %b", level, y_trace);
            $display("Y while CLK is low MC=%0d %b", level, y_low);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        $display("clock period %0.3f", 2 * HALF_PERIOD);

        // Power-up state, MC low
        check(state == 2'b11, "power-up state 11");

        // Divide by 3
        steady(1'b0, 2'b11);
        check(trace[0] == 2'b11 && trace[1] == 2'b10 && trace[2] == 2'b00
              && trace[3] == 2'b11 && trace[4] == 2'b10 && trace[5] == 2'b00
              && trace[6] == 2'b11,
              "MC low: cycle 11 -> 10 -> 00 -> 11 as (Q2b, Q1b)");
        check(y_trace[Y_CLOCKS-1:3] == y_trace[Y_CLOCKS-4:0]
              && $countones(y_trace) == Y_CLOCKS / 3, "MC low: Y period 3 clocks");
        check(y_low == 0, "MC low: Y low at the end of every CLK-low phase");

        // Divide by 2
        steady(1'b1, 2'b10);
        check(trace[0] == 2'b10 && trace[1] == 2'b00 && trace[2] == 2'b10
              && trace[3] == 2'b00 && trace[4] == 2'b10 && trace[5] == 2'b00
              && trace[6] == 2'b10,
              "MC high: cycle 10 -> 00 -> 10 as (Q2b, Q1b)");
        check(y_trace[Y_CLOCKS-1:2] == y_trace[Y_CLOCKS-3:0]
              && $countones(y_trace) == Y_CLOCKS / 2, "MC high: Y period 2 clocks");
        check(y_low == 0, "MC high: Y low at the end of every CLK-low phase");

        // Forced present states in both modes
        // Each state is written at the end of a CLK-high phase, with the
        // second stages set to match, as the circuit holds them then.
        for (mode = 0; mode < 2; mode = mode + 1) begin
            for (code = 0; code < 4; code = code + 1) begin
                mc = mode;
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
                next_of[mode][code] = sampled;
                $display("next MC=%0d %b -> %b", mode, code[1:0], sampled);

                // Q1b <= !Q2b & !MC, Q2b <= !Q2b | Q1b
                expected = {~code[1] | code[0], ~code[1] & ~mode[0]};
                check(sampled == expected, $sformatf("MC=%0d: next of %b is %b", mode,
                                                     code[1:0], expected));
            end
        end
        check(next_of[0][1] == 2'b11, "MC low: illegal 01 goes to 11 in one clock");
        check(next_of[1][3] == 2'b10 && next_of[1][1] == 2'b10,
              "MC high: illegal 11 and 01 go to 10 in one clock");

        // MC changes while the clock runs
        // Each change falls in the middle of one half period of the old
        // output period that begins with a Y rise, in every half period in
        // turn.  The periods that begin after the change must have the new
        // ratio; the one in which MC changes may have either.
        for (mode = 0; mode < 2; mode = mode + 1) begin
            old_ratio = mode ? 2 : 3;
            new_ratio = mode ? 3 : 2;
            for (offset = 0; offset < 2 * old_ratio; offset = offset + 1) begin
                mc = mode;
                for (step = 0; step < SETTLE; step = step + 1)
                    tick;
                for (step = 0; step < 3 && sampled != 2'b00; step = step + 1)
                    tick;

                rise_count  = 0;
                recording   = 1'b1;
                change_half = 4 * old_ratio + offset;
                for (half = 0; half < change_half + 2 * AFTER; half = half + 1) begin
                    clk = (half % 2 == 0);
                    if (half == change_half) begin
                        #(HALF_PERIOD / 2);
                        mc = !mode;
                        changed_at = $realtime;
                        #(HALF_PERIOD / 2);
                    end else
                        #HALF_PERIOD;
                end
                recording = 1'b0;
                clk = 1'b0;

                $write("change MC=%0d half %0d at %0.3f rises", !mode, offset, changed_at);
                for (k = 0; k < rise_count; k = k + 1)
                    $write(" %0.3f", rise_time[k]);
                $write("\n");

                steady_ok = rise_count >= 4;
                for (k = 0; k + 1 < rise_count; k = k + 1) begin
                    clocks = $rtoi((rise_time[k+1] - rise_time[k]) / (2 * HALF_PERIOD) + 0.5);
                    if (clocks != 2 && clocks != 3)
                        steady_ok = 1'b0;
                    else if (rise_time[k+1] <= changed_at && clocks != old_ratio)
                        steady_ok = 1'b0;
                    else if (rise_time[k] >= changed_at && clocks != new_ratio)
                        steady_ok = 1'b0;
                end
                check(steady_ok, $sformatf("MC %0d -> %0d in half period %0d: %0s", mode,
                                           !mode, offset, "new ratio within one period"));
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "DIV23 model failed");
        $finish(0);
    end

endmodule
