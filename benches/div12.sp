div12 bench: DIV3_WN and two TFF_R, every output into one INV_X1
* ============================================================================
* div12.sp    circuit of the divide-by-12 bench
* ============================================================================
* fulcrum/chain_bench.py adds the models, the cells, the clock and reset
* parameters, the initial state of DIV3_WN and the analysis for each run.

* supply
VDD   vdd 0 {vdd}

* clock, 20 ps edges, and the reset of both TFF_R
VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})
VRN   rn  0 PWL(0 0 {rn_release} 0 {rn_rise} {vdd})

* divide-by-3, then two divide-by-2
XDIV  clk y     vdd 0 DIV3_WN
XFF1  y   rn q1 vdd 0 TFF_R
XFF2  q1  rn q2 vdd 0 TFF_R

* one INV_X1 on every output
XLY   y   y_b   vdd 0 INV_X1
XLQ1  q1  q1_b  vdd 0 INV_X1
XLQ2  q2  q2_b  vdd 0 INV_X1

.end
