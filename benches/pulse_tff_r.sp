TFF_R pulse bench: pulses on CLK or RN, Q into a TFF_R clock pin
* ============================================================================
* pulse_tff_r.sp    circuit of the TFF_R pulse-width bench
* ============================================================================
* fulcrum/constraint_bench.py adds the models, the cells, the analysis and
* the points of both waveforms for each run: CLK and RN are each a straight
* line through a fixed count of (time, volts) points, the points that a run
* does not need set past its end.  RN is low from the start, so the
* operating point is the cleared state.  The load flip-flop holds its RN at
* its own supply.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* clock
VCLK  clk 0 PWL(
+ {ct0} {cv0} {ct1} {cv1} {ct2} {cv2} {ct3} {cv3} {ct4} {cv4} {ct5} {cv5}
+ {ct6} {cv6} {ct7} {cv7} {ct8} {cv8} {ct9} {cv9} {ct10} {cv10} {ct11} {cv11}
+ {ct12} {cv12} {ct13} {cv13} {ct14} {cv14} {ct15} {cv15} {ct16} {cv16} {ct17} {cv17}
+ {ct18} {cv18} {ct19} {cv19} {ct20} {cv20} {ct21} {cv21} {ct22} {cv22} {ct23} {cv23}
+ {ct24} {cv24} {ct25} {cv25} {ct26} {cv26} {ct27} {cv27} )

* clear
VRN   rn  0 PWL(
+ {rt0} {rv0} {rt1} {rv1} {rt2} {rv2} {rt3} {rv3} {rt4} {rv4} {rt5} {rv5}
+ {rt6} {rv6} {rt7} {rv7} )

* flip-flop, the load flip-flop and the wire
XDUT  clk rn       q  vdd_dut  0 TFF_R
XLOAD q   vdd_load qq vdd_load 0 TFF_R
CWIRE q   0 10f

.end
