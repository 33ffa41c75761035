DIV23 bench: divider with its modulus control, Y into one INV_X1
* ============================================================================
* div23.sp    circuit of the DIV23 bench
* ============================================================================
* fulcrum/div23_bench.py adds the models, the cells, the clock and MC
* parameters, the initial state and the analysis for each run.  The divider
* has a supply of its own, so its energy excludes the sources and the load.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* clock, 20 ps edges
VCLK  clk 0 PULSE({clk_v1} {clk_v2} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})

* modulus control: level mc_v0, then a step to mc_vk over one edge at each mc_tk
VMC   mc  0 PWL(0 {mc_v0} {mc_t1} {mc_v0} {mc_t1 + mc_edge} {mc_v1}
+               {mc_t2} {mc_v1} {mc_t2 + mc_edge} {mc_v2}
+               {mc_t3} {mc_v2} {mc_t3 + mc_edge} {mc_v3}
+               {mc_t4} {mc_v3} {mc_t4 + mc_edge} {mc_v4})

* divider and its load
XDUT  clk mc y   vdd_dut  0 DIV23
XLOAD y   y_b    vdd_load 0 INV_X1

.end
