* DIV3_WN    E-TSPC divide-by-3 with the wired NAND, schematic
*
* Two three-stage E-TSPC flip-flops, FF1 fed from Q2B.  P_WIR is always on
* (gate at VSS) and joins Q1B to FF2's first-stage node X2.  The output
* inverter buffers the dynamic node Q2B, so Y = !Q2B.
.subckt DIV3_WN CLK Y VDD VSS
* FF1
XMP11 X1  Q2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN11 X1  CLK VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMP12 Z1  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN12 Z1  X1  VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMP13 Q1B Z1  VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XMN13 Q1B CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
* FF2, first stage wired with P_WIR
XMP21 X2  Q2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPWIR X2 VSS Q1B VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN21 X2  CLK VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMP22 Z2  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMN22 Z2  X2  VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMP23 Q2B Z2  VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XMN23 Q2B CLK VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
* output inverter
XMP3  Y   Q2B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN3  Y   Q2B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends DIV3_WN
