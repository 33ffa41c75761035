inverter bench of the session runs
* ============================================================================
* inverter_bench.sp    one INV_X1 on a clock, for tests/test_runs.py
* ============================================================================
* heavy = 1 adds a second load, so that the circuit itself changes.

VDD   vdd 0 {vdd}
VIN   a   0 PULSE(0 {vdd} {delay} 20p 20p {width} {period})
XINV  a   y vdd 0 INV_X1
CLOAD y   0 {load}
.if (heavy == 1)
CMORE y   0 20f
.endif

.end
