* TFF_R    static toggle flip-flop with active-low reset, schematic
* ============================================================================
* TFF_R.spice    schematic of the hardened toggle flip-flop
* ============================================================================
* Master-slave, rising edge.  The master (A, B) is transparent while CLK is
* low and takes A = !E = C from the slave through a clocked inverter, so each
* rising edge writes C = !C.  A transmission gate from C would share A's
* charge with C at the falling edge and undo a short high pulse.
* RN low forces B and C high through the master NAND and the slave's
* clocked feedback NAND, so Q = !C is low in either clock phase and both
* latches hold a consistent state when RN is released.
*
* Widths follow the table at the top of TFF_R.py; change both together.
.subckt TFF_R CLK RN Q VDD VSS
* clock inverter
XMPCK  CLKB CLK VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNCK  CLKB CLK VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* master input, A = !E while CLK is low
XMPI1  IA   E    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPI2  A    CLK  IA   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMNI2  A    CLKB IB   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNI1  IB   E    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* master NAND, B = !(A & RN)
XMPA1  B    A    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMPA2  B    RN   VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNA1  B    A    NA   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMNA2  NA   RN   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* master feedback, A = !B while CLK is high
XMPF1  FA   B    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPF2  A    CLKB FA   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNF2  A    CLK  FB   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMNF1  FB   B    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* TG2, B into the slave while CLK is high
XMPT2  C    CLKB B    VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNT2  C    CLK  B    VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* slave inverter, E = !C
XMPE   E    C    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNE   E    C    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* slave feedback, C = !(E & RN) while CLK is low
XMPS1  SP   E    VDD  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPS2  SP   RN   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPS3  C    CLK  SP   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMNS3  C    CLKB SN1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMNS1  SN1  E    SN2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMNS2  SN2  RN   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* output inverter
XMPQ   Q    C    VDD  VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNQ   Q    C    VSS  VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends TFF_R
