// ============================================================================
// TAP.v    functional model of the well tie and end cap
// ============================================================================

`timescale 1ns/1ps
`celldefine

// The module has no ports, as with the kit's fill and decap cells, because
// the supply pins VDD and VSS are left out of every Verilog model.
module TAP ();
endmodule

`endcelldefine
