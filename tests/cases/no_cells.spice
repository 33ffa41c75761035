* no_cells.spice    a cell netlist that defines none of the bench's cells
.subckt UNUSED A Y VDD VSS
R1 A Y 1k
.ends UNUSED
