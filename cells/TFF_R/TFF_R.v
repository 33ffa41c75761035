// ============================================================================
// TFF_R.v    functional model of the toggle flip-flop with reset
// ============================================================================

`timescale 1ns/1ps
`celldefine

module TFF_R (Q, CLK, RN);

    output Q;
    input  CLK;
    input  RN;

    reg iq = 1'b0;

    always @(posedge CLK or negedge RN)
        if (!RN)
            iq <= 1'b0;
        else
            iq <= ~iq;

    assign Q = iq;

endmodule

`endcelldefine
