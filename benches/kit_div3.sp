Kit DIV3 comparison: two sg13g2_dfrbpq_1 and one sg13g2_nor2_1, Y into one sg13g2_inv_1
* ============================================================================
* kit_div3.sp    circuit of the kit divide-by-3 comparison
* ============================================================================
* fulcrum/kit_compare.py adds the models, the kit cells, the clock parameters
* and the analysis for each run.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* reset, released before CLK first falls
* VRST sits in series with VDUT, so RESET_B is held low through the operating
* point and then tied to the divider's supply; its charge is the divider's.
VRST  rst_b vdd_dut PWL(0 {-vdd} {clk_edge} 0)

* clock, 20 ps edges
VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})

* divider: D1 = NOR(Q1, Q2), D2 = Q1, Y = Q2
XFF1  q1  clk d1 rst_b vdd_dut  0 sg13g2_dfrbpq_1
XFF2  y   clk q1 rst_b vdd_dut  0 sg13g2_dfrbpq_1
XNOR  d1  q1  y  vdd_dut  0     sg13g2_nor2_1

* load
XLOAD y_b y   vdd_load 0        sg13g2_inv_1

.end
