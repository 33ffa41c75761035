// ============================================================================
// DIV3_WN.v    functional model of the divide-by-3
// ============================================================================

`timescale 1ns/1ps
`celldefine

module DIV3_WN (Y, CLK);

    output Y;
    input  CLK;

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
    // a first stage can only rise (P11, P21 or P_WIR), its second stage
    // follows inverted, and an output stage can only rise.  An output rises
    // while CLK is still low, so the loop is settled twice.
    always @(CLK or q1b or q2b) begin
        if (CLK) begin
            x1  = 1'b0;
            x2  = 1'b0;
            q1b = ~z1;
            q2b = ~z2;
        end else begin
            repeat (2) begin
                if (!q2b)        x1 = 1'b1;
                if (!q2b || q1b) x2 = 1'b1;
                z1 = ~x1;
                z2 = ~x2;
                if (!z1) q1b = 1'b1;
                if (!z2) q2b = 1'b1;
            end
        end
    end

    // Output inverter on Q1b, high from the edge that enters state 10 until
    // Q1b rises in the CLK-low phase of state 00
    assign Y = ~q1b;

endmodule

`endcelldefine
