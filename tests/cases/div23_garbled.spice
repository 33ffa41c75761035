* DIV23 extraction cut short: the last capacitor line lost its value
.subckt DIV23 CLK MC Y VDD VSS
X0 q2b CLK m2 VSS sg13_lv_nmos ad=0.119p pd=1.38u as=31.5f ps=0.53u w=0.35u l=0.13u pre_layout=0
Cw0 CLK VDD 8.9893e-16
Cw1 MC VSS
.ends DIV23
