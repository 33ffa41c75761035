DIV23 constraint bench: one MC step against the sampling CLK edge, Y into a TFF_R clock pin
* ============================================================================
* constraint_div23.sp    circuit of the DIV23 constraint bench
* ============================================================================
* fulcrum/constraint_bench.py adds the models, the cells, the clock and MC
* parameters, the start state of the divider and the analysis for each run.
* Every ramp is straight, 0-100 % over slew / 0.6.  The load flip-flop holds
* its RN at its own supply, so it only adds the TFF_R clock pin to Y.

* supplies
VDUT  vdd_dut  0 {vdd}
VLOAD vdd_load 0 {vdd}

* clock, low first, 50 % duty
VCLK  clk 0 PULSE(0 {vdd} {clk_delay} {clk_ramp} {clk_ramp} {clk_width} {clk_period})

* modulus control: mc_v0, then one ramp to mc_v1 from mc_start
VMC   mc  0 PWL(0 {mc_v0} {mc_start} {mc_v0} {mc_start + mc_ramp} {mc_v1})

* divider, the load flip-flop and the wire
XDUT  clk mc y        vdd_dut  0 DIV23
XLOAD y   vdd_load yq vdd_load 0 TFF_R
CWIRE y   0 10f

.end
