DIV3_WN State Sequence
======================

The state equations follow the circuit of section 2 of "Low Power Divider
Design Using Pass Transistor Logic Circuit Schemes" (J.-F. Lin, Y.-C. Lee and
W.-C. Lin). The cycle listing is taken from section 1 of the same paper.

1. Design
---------

DIV3_WN divides CLK by 3 with two E-TSPC flip-flops, FF1 and FF2, and one
always-on pMOS transistor (P_WIR). The flip-flop outputs are the dynamic nodes
Q1b and Q2b, and an output inverter inside the cell buffers Q1b onto Y. The
reference document takes its output at Q2b. The choice of Q1b is explained in
the design study of DIV3_WN (``doc/cells/DIV3_WN_study.rst``).

The cell has the ports listed below.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
CLK     input      divider input
Y       output     inverse of Q1b, high for about 1.5 CLK periods in three
VDD     supply     1.2 V (not in the Verilog model)
VSS     supply     ground (not in the Verilog model)
======  =========  ===================================================

2. State Equations
------------------

Each E-TSPC flip-flop has three stages, named X, Z and Q in the schematic
(X1, Z1 and Q1b in FF1, X2, Z2 and Q2b in FF2). A transistor-level simulation
of the schematic shows the stages acting in the two CLK phases as listed
below.

==========  =======================  =================================
Stage       CLK high                 CLK low
==========  =======================  =================================
First (X)   discharged               can only rise (P11, P21 or P_WIR)
Second (Z)  holds                    follows X inverted
Output (Q)  drives the inverse of Z  can only rise
==========  =======================  =================================

Q1b and Q2b can therefore rise while CLK is still low, before the rising edge
at which the state table places the change. The state must be read at the end
of the CLK-high phase, when both output stages are driven. Read that way, the
state obeys the equations below, in which a primed value is read one clock
later.

FF1 is fed from Q2b, which gives

.. math::

   Q1b' = \overline{Q2b}

The first stage of FF2 is pulled up by P21, whose gate is Q2b, and its node X2
is tied to Q1b through P_WIR. While CLK is low, X2 rises when Q2b is 0
(through P21) or when Q1b is 1 (through P_WIR), which is the NAND of Q2b and
the inverse of Q1b:

.. math::

   X2 = \overline{Q2b} + Q1b = \overline{Q2b \cdot \overline{Q1b}}

The conventional divider of the paper builds the same NAND as a gate in the
first stage of FF2 and needs an inverter on Q1b. The wired form removes that
inverter. The two remaining stages of FF2 are an even number of inversions,
so FF2 stores X2 unchanged:

.. math::

   Q2b' = \overline{Q2b} + Q1b

The output inverter gives

.. math::

   Y = \overline{Q1b}

P_WIR passes a 1 from Q1b to X2 at full level but passes a 0 from X2 back to
Q1b only down to about the pMOS threshold. In state 11, Q1b loads X2 in both
CLK phases. While CLK is high, P13 holds Q1b up against N21 through P_WIR as
N21 discharges X2 (the output stage's own pull-down is off, because its
series nMOS is gated by Z1). While CLK is low, Q1b is held only on its own
capacitance and shares its charge with X2. The functional model does not
represent the degraded level of Q1b, which must be checked on the transistor
netlist.

3. State Table
--------------

Every state is written as the pair (Q2b, Q1b) in this document, in the cell
model and in the testbench, and is read at the end of the CLK-high phase. The
next states for all four present states are given below. X2 is shown for the
CLK-low phase that follows the present state, and Y for the present state.

============  ===  ==========  ===  ========
Present       X2   Next        Y    Class
============  ===  ==========  ===  ========
11            1    10          0    legal
10            0    00          1    legal
00            1    11          1    legal
01            1    11          0    illegal
============  ===  ==========  ===  ========

4. Normal Operation
-------------------

The legal states form the cycle 11, 10, 00 and back to 11. Q1b falls at the
rising edge that enters state 10, and Q2b at the rising edge that enters
state 00. Both bits then rise in the CLK-low phase that follows state 00,
before the rising edge that the table assigns to state 11.

Y goes high at the rising edge that enters state 10 and low again soon after
the falling edge of state 00, when Q1b rises. Y therefore has a period of
exactly three CLK periods and is high for about one and a half of them.

Read as (Q1b, Q2b), the same cycle is 11, 01, 00. Section 1 of the paper
lists the cycle as 11, 10, 00 and names the signals in the order Q1b, Q2b.
That listing agrees with the equations only when Q2b is taken as the left
bit. Taken literally with Q1b on the left, it would need Q1b to stay at 1
after state 11, but FF1 loads the inverse of Q2b and must go to 0. The
paper's listing describes the conventional divider of its Figure 1, which has
the same state function as DIV3_WN.

5. Illegal State and Power-Up
-----------------------------

State 01 goes to 11 in one clock, as Q2b rises in the CLK-low phase that
follows it, and then follows the normal cycle. No reset is therefore needed.

The functional model starts both state bits at 1 (state 11), because the
sign-off logic check starts the transistor netlist with Q1b and Q2b at VDD.
The stage nodes start at the values they take in the CLK-low phase of state
11. The model settles its loop twice in each CLK-low phase, because an output
that rises in that phase can raise a first stage in the same phase. It holds
the registers listed below.

========  ===========  ==============================
Register  Initial      Circuit node
========  ===========  ==============================
x1        0            X1, first stage of FF1
z1        1            Z1, second stage of FF1
q1b       1            Q1b, output of FF1
x2        1            X2, first stage of FF2
z2        0            Z2, second stage of FF2
q2b       1            Q2b, output of FF2
========  ===========  ==============================

6. Simulation Result
--------------------

The model ``cells/DIV3_WN/DIV3_WN.v`` was simulated with Icarus Verilog by the
testbench ``tests/div3_wn_tb.v``, run from the repository root with the
following commands::

   iverilog -g2012 -o /tmp/tb.vvp tests/div3_wn_tb.v cells/DIV3_WN/DIV3_WN.v && vvp /tmp/tb.vvp
   python3 -m pytest -q tests/test_models.py

The testbench reads the state at the end of each CLK-high phase. A present
state is forced at the end of a CLK-high phase, with the second stages set to
match. Y is read at the end of both phases over twelve clocks. The testbench
printed the following::

   state 0 11 Y=0
   state 1 10 Y=1
   state 2 00 Y=1
   state 3 11 Y=0
   state 4 10 Y=1
   state 5 00 Y=1
   state 6 11 Y=0
   next 00 -> 11
   next 01 -> 11
   next 10 -> 00
   next 11 -> 10
   Y 101101101101
   Y while CLK is low 001001001001
   PASS  power-up state 11
   PASS  cycle 11 -> 10 -> 00 -> 11 as (Q2b, Q1b)
   PASS  Y high at the end of 1 CLK-low phase of 3
   PASS  next of 11 is 10
   PASS  next of 10 is 00
   PASS  next of 00 is 11
   PASS  illegal 01 goes to 11 in one clock
   PASS  Y period 3 clocks
   PASS  Y high in 2 CLK-high phases of 3
   9 passed, 0 failed

The next states match the state table of section 3. Y is high at the end of
two CLK-high phases in three and at the end of the CLK-low phase of state 10
only. The pytest run printed the following::

   .............                                                            [100%]
   13 passed in 0.14s

7. Logic Check Against the Netlist
----------------------------------

The sign-off logic check, run with the command below, compared Y of the
model with Y of the extracted transistor netlist. Both started in state 11,
and CLK changed every 0.5 ns (1 GHz)::

   signoff run signoff/fulcrum.toml --only logic

The results at the two CI corners are given below.

================  ==============
Corner            Result
================  ==============
typ_1p20V_25C     24 steps agree
slow_1p08V_125C   24 steps agree
================  ==============
