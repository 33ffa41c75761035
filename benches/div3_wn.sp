DIV3_WN bench: extracted divider, Y into one INV_X1
* ============================================================================
* div3_wn.sp    circuit of the DIV3_WN bench
* ============================================================================
* fulcrum/bench.py adds the models, the cells, the clock parameters, the
* initial state and the analysis for each run.  The divider has a supply of
* its own, so its energy excludes the clock source and the load.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* clock, 20 ps edges
VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})

* divider and its load
XDUT  clk y   vdd_dut  0 DIV3_WN
XLOAD y   y_b vdd_load 0 INV_X1

.end
