// ============================================================================
// DIV23.v    functional model of the divide-by-2/3
// ============================================================================

`timescale 1ns/1ps
`celldefine

module DIV23 (Y, CLK, MC);

    output Y;
    input  CLK;
    input  MC;

    // Stage nodes of the two E-TSPC flip-flops, named as in the schematic.
    // Q1b and Q2b start at 1 because the sign-off logic check starts the
    // transistor netlist with both at VDD.
    reg x1  = 1'b0;
    reg x2  = 1'b1;
    reg z1  = 1'b1;
    reg z2  = 1'b0;
    reg q1b = 1'b1;
    reg q2b = 1'b1;

    // CLK high: the first stages are discharged, the second stages hold and
    // the output stages drive the inverse of the second stages.  CLK low:
    // a first stage can only rise (P11 with PMC, P21 or P_WIR), its second
    // stage follows inverted, and an output stage can only rise.  X1 rises
    // from Q2b before Q2b itself rises in the same phase, so the loop is
    // settled twice with X1 taken first.
    always @(CLK or MC or q1b or q2b) begin
        if (CLK) begin
            x1  = 1'b0;
            x2  = 1'b0;
            q1b = ~z1;
            q2b = ~z2;
        end else begin
            repeat (2) begin
                if (!q2b && !MC) x1 = 1'b1;
                if (!q2b || q1b) x2 = 1'b1;
                z1 = ~x1;
                z2 = ~x2;
                if (!z1) q1b = 1'b1;
                if (!z2) q2b = 1'b1;
            end
        end
    end

    // Inverting output buffer on Q2b, high from the rising edge that clears Q2b
    // until Q2b rises again in the CLK-low phase that follows
    assign Y = ~q2b;

endmodule

`endcelldefine
