* DIV23    E-TSPC divide-by-2/3 with modulus control, schematic
* ============================================================================
* DIV23.spice    schematic of the hardened divide-by-2/3
* ============================================================================
* The divide-by-3 core of DIV3_WN with MC in series with FF1's first-stage
* pull-up.  MC high holds X1 low, so Z1 stays at its precharge, Q1B stays
* low and FF2 toggles alone (divide by 2), with no stage of FF1 conducting
* from VDD to VSS.  Three inverters buffer Q2B, so Y = !Q2B, and Q2B
* carries only the first one's small gate.
*
* Widths and lengths follow the tables at the top of DIV23.py; change both
* together.
.subckt DIV23 CLK MC Y VDD VSS
* FF1, first stage gated by MC
XMPMC  W1  MC  VDD VDD sg13_lv_pmos w=0.46u l=0.13u ng=1
XMP11  X1  Q2B W1  VDD sg13_lv_pmos w=0.46u l=0.13u ng=1
XMN11  X1  CLK VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
XMP12  Z1  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMN12  Z1  X1  VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
XMP13  Q1B Z1  VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMN13  Q1B CLK M1  VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
XMN14  M1  Z1  VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
* FF2, first stage wired with P_WIR
XMP21  X2  Q2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPWIR X2  VSS Q1B VDD sg13_lv_pmos w=0.30u l=0.31u ng=1
XMN21  X2  CLK VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
XMP22  Z2  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.25u ng=1
XMN22  Z2  X2  VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1
XMP23  Q2B Z2  VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMN23  Q2B CLK M2  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMN24  M2  Z2  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* output buffer, three inverters, the last in two fingers
XMPB1  YB1 Q2B VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XMNB1  YB1 Q2B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMPB2  YB2 YB1 VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XMNB2  YB2 YB1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMPB3A Y   YB2 VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XMPB3B Y   YB2 VDD VDD sg13_lv_pmos w=0.85u l=0.13u ng=1
XMNB3A Y   YB2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMNB3B Y   YB2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends DIV23
