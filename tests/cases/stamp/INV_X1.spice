* INV_X1, a test netlist of the stamp check
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
Cw0 A VSS 1e-15
.ends INV_X1
