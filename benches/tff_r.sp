TFF_R bench: toggle flip-flop with its reset, Q into one INV_X1
* ============================================================================
* tff_r.sp    circuit of the TFF_R bench
* ============================================================================
* fulcrum/tff_r_bench.py adds the models, the cells, the clock and RN
* parameters and the analysis for each run.  RN starts low, so the
* operating point is the reset state.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* clock, 20 ps edges
VCLK  clk 0 PULSE({clk_v1} {clk_v2} {clk_delay} {clk_edge} {clk_edge} {clk_width} {clk_period})

* reset: level rn_v0, then a step to rn_vk over one edge at each rn_tk
VRN   rn  0 PWL(0 {rn_v0} {rn_t1} {rn_v0} {rn_t1 + rn_edge} {rn_v1}
+               {rn_t2} {rn_v1} {rn_t2 + rn_edge} {rn_v2}
+               {rn_t3} {rn_v2} {rn_t3 + rn_edge} {rn_v3}
+               {rn_t4} {rn_v3} {rn_t4 + rn_edge} {rn_v4}
+               {rn_t5} {rn_v4} {rn_t5 + rn_edge} {rn_v5})

* flip-flop and its load
XDUT  clk rn q   vdd_dut  0 TFF_R
XLOAD q   q_b    vdd_load 0 INV_X1

.end
