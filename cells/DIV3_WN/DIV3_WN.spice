* DIV3_WN    E-TSPC divide-by-3 with the wired NAND, schematic
* ============================================================================
* DIV3_WN.spice    schematic of the hardened divide-by-3
* ============================================================================
* Two three-stage E-TSPC flip-flops, FF1 fed from Q2B.  P_WIR is always on
* (gate at VSS) and joins Q1B to FF2's first-stage node X2.  The output
* inverter buffers the dynamic node Q1B, so Y = !Q1B; Q2B drives only the
* P11 and P21 gates.
*
* Each output stage discharges only through the clocked nMOS and the nMOS
* gated by the second-stage node in series, so it never fights its pull-up.
* Widths and lengths follow the tables at the top of DIV3_WN.py; change both
* together.
.subckt DIV3_WN CLK Y VDD VSS
* FF1
XMP11  X1  Q2B VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMN11  X1  CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP12  Z1  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMN12  Z1  X1  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP13  Q1B Z1  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XMN13  Q1B CLK M1  VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XMN14  M1  Z1  VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
* FF2, first stage wired with P_WIR
XMP21  X2  Q2B VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMPWIR X2  VSS Q1B VDD sg13_lv_pmos w=0.30u l=0.31u ng=1
XMN21  X2  CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP22  Z2  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMN22  Z2  X2  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP23  Q2B Z2  VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XMN23  Q2B CLK M2  VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XMN24  M2  Z2  VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
* output inverter
XMP3   Y   Q1B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN3   Y   Q1B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends DIV3_WN
