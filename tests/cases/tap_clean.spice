* TAP as Magic extracts it: one wiring capacitor between the rails
.subckt TAP VDD VSS
Cw0 VDD VSS 9.122e-17
.ends TAP
