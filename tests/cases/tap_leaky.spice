* TAP with a 1 Mohm rail short, a test case for the tap bench
.subckt TAP VDD VSS
Cw0 VDD VSS 9.122e-17
Rshort VDD VSS 1meg
.ends TAP
