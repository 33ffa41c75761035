// ============================================================================
// INV_X1.v    functional model of the inverter
// ============================================================================

`timescale 1ns/1ps
`celldefine

module INV_X1 (Y, A);

    output Y;
    input  A;

    not (Y, A);

endmodule

`endcelldefine
