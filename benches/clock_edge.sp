clock-edge bench: CLK through the block's clock buffer into its clock pins
* ============================================================================
* clock_edge.sp    circuit of the buffered clock-edge runs
* ============================================================================
* fulcrum/clock_edge.py adds the models, the cells, the clock, MC, reset and
* load parameters, the initial state of both dividers and the analysis.
* The buffer's load is the CLK pins of DIV3_WN (path A) and DIV23 (path B)
* and nothing else, plus c_extra in the slowest-edge search.  TFF_R joins
* the buffer only in its own runs (tff_on = 1), which adds its CLK pin.

* supply
VDD    vdd 0 {vdd}

* ideal clock with 20 ps edges, modulus control and reset
VCLK   clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})
VMC    mc  0 {mc}
VRN    rn  0 PWL(0 0 {rn_release} 0 {rn_rise} {vdd})

* clock buffer of the first block: two INV_X1
XBUF1  clk     clk_n   vdd 0 INV_X1
XBUF2  clk_n   clk_buf vdd 0 INV_X1
CEXTRA clk_buf 0 {c_extra}

* clock pins of paths A and B, each output into one INV_X1
XDIV3  clk_buf y3      vdd 0 DIV3_WN
XDIV23 clk_buf mc y23  vdd 0 DIV23
XLY3   y3      y3_b    vdd 0 INV_X1
XLY23  y23     y23_b   vdd 0 INV_X1

* TFF_R under test, in its own runs
.if (tff_on == 1)
XTFF   clk_buf rn q    vdd 0 TFF_R
XLQ    q       q_b     vdd 0 INV_X1
.endif

.end
