* QA test cell CELL: A and B on NMOS drains, C on a PMOS drain and an NMOS source
.subckt CELL A B C VDD VSS
X0 A C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 B C
+ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 C A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X3 VSS A C VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A VSS 1f
.ends
