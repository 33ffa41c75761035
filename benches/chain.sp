chain bench: DIV23 and two TFF_R, every output into one INV_X1
* ============================================================================
* chain.sp    circuit of the divide-by-8/12 chain bench
* ============================================================================
* fulcrum/chain_bench.py adds the models, the cells, the clock, reset and
* MC parameters, the initial state of DIV23 and the analysis for each run.
* MC holds mc_first until mc_step and mc_second after a 20 ps ramp.

* supply
VDD   vdd 0 {vdd}

* clock, 20 ps edges, reset of both TFF_R, and the modulus control
VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})
VRN   rn  0 PWL(0 0 {rn_release} 0 {rn_rise} {vdd})
VMC   mc  0 PWL(0 {mc_first} {mc_step} {mc_first} {mc_ramp} {mc_second})

* divide-by-2/3, then two divide-by-2
XDIV  clk mc y  vdd 0 DIV23
XFF1  y   rn q1 vdd 0 TFF_R
XFF2  q1  rn q2 vdd 0 TFF_R

* one INV_X1 on every output
XLY   y   y_b   vdd 0 INV_X1
XLQ1  q1  q1_b  vdd 0 INV_X1
XLQ2  q2  q2_b  vdd 0 INV_X1

.end
