* DIV3_WN, a test netlist of the stamp check
.subckt DIV3_WN CLK Y VDD VSS
X0 Y CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 Y CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 CLK VSS 2e-15
.ends DIV3_WN
