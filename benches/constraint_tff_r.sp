TFF_R constraint bench: RN released against one rising CLK edge, Q into a TFF_R clock pin
* ============================================================================
* constraint_tff_r.sp    circuit of the TFF_R constraint bench
* ============================================================================
* fulcrum/constraint_bench.py adds the models, the cells, the clock and RN
* parameters and the analysis for each run.  RN is low from the start, so
* the operating point is the cleared state.  Every ramp is straight, 0-100 %
* over slew / 0.6.  The load flip-flop holds its RN at its own supply.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* one rising clock edge and one release of RN
VCLK  clk 0 PWL(0 0 {clk_start} 0 {clk_start + clk_ramp} {vdd})
VRN   rn  0 PWL(0 0 {rn_start} 0 {rn_start + rn_ramp} {vdd})

* flip-flop, the load flip-flop and the wire
XDUT  clk rn       q  vdd_dut  0 TFF_R
XLOAD q   vdd_load qq vdd_load 0 TFF_R
CWIRE q   0 10f

.end
