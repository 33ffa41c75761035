* TAP    well and substrate tie, schematic
.subckt TAP VDD VSS
.ends TAP
