DIV3_WN State Sequence
======================

The state equations follow the circuit of section 2 of "Low Power Divider
Design Using Pass Transistor Logic Circuit Schemes" (J.-F. Lin, Y.-C. Lee and
W.-C. Lin). The cycle listing is taken from section 1 of the same paper.

1. Design
---------

DIV3_WN divides CLK by 3 with two E-TSPC flip-flops, FF1 and FF2, and one
always-on pMOS transistor (P_WIR). The flip-flop outputs are the dynamic nodes
Q1b and Q2b, and an output inverter inside the cell buffers Q2b onto Y.

The cell has the ports listed below.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
CLK     input      divider input, sampled on the rising edge
Y       output     inverse of Q2b, high for one CLK period in three
VDD     supply     1.2 V (not in the Verilog model)
VSS     supply     ground (not in the Verilog model)
======  =========  ===================================================

2. State Equations
------------------

Each E-TSPC flip-flop has three inverting stages. At a rising CLK edge it
therefore stores the inverse of the value at its input.

FF1 is fed from Q2b, which gives

.. math::

   Q1b' = \overline{Q2b}

The first stage of FF2 is an inverter driven by Q2b. Its output node X is tied
to Q1b through P_WIR. X is pulled high when Q2b is 0 (through the inverter)
or when Q1b is 1 (through P_WIR), which is the NAND of Q2b and the inverse of
Q1b:

.. math::

   X = \overline{Q2b} + Q1b = \overline{Q2b \cdot \overline{Q1b}}

The conventional divider of the paper builds the same NAND as a gate in the
first stage of FF2 and needs an inverter on Q1b. The wired form removes that
inverter. The two remaining stages of FF2 are an even number of inversions,
so FF2 stores X unchanged:

.. math::

   Q2b' = \overline{Q2b} + Q1b

The output inverter gives

.. math::

   Y = \overline{Q2b}

P_WIR passes a 1 from Q1b to X at full level but passes a 0 from X back to
Q1b only down to about the pMOS threshold. When Q1b and Q2b are both 1, Q1b is
held only on its own capacitance while the clocked transistor N1 pulls X low.
P_WIR keeps this discharge from erasing the stored 1 on Q1b. The functional
model does not represent this degraded level, which must be checked on the
transistor netlist.

3. State Table
--------------

Every state is written as the pair (Q2b, Q1b) in this document, in the cell
model and in the testbench. The next states for all four present states are
given below. Y is shown for the present state.

============  ===  ==========  ===  ========
Present       X    Next        Y    Class
============  ===  ==========  ===  ========
11            1    10          0    legal
10            0    00          0    legal
00            1    11          1    legal
01            1    11          1    illegal
============  ===  ==========  ===  ========

4. Normal Operation
-------------------

The legal states form the cycle 11, 10, 00 and back to 11. Y is high only in
state 00, so Y has a period of exactly three CLK periods and is high for one
of them.

Read as (Q1b, Q2b), the same cycle is 11, 01, 00. Section 1 of the paper
lists the cycle as 11, 10, 00 and names the signals in the order Q1b, Q2b.
That listing agrees with the equations only when Q2b is taken as the left
bit. Taken literally with Q1b on the left, it would need Q1b to stay at 1
after state 11, but FF1 loads the inverse of Q2b and must go to 0. The
paper's listing describes the conventional divider of its Figure 1, which has
the same state function as DIV3_WN.

5. Illegal State and Power-Up
-----------------------------

State 01 goes to 11 in one clock and then follows the normal cycle. No reset
is therefore needed.

The functional model starts both state bits at 1 (state 11), because the
sign-off logic check starts the transistor netlist with Q1b and Q2b at VDD.
The model holds the registers listed below.

========  ===========  ==============================
Register  Initial      Circuit node
========  ===========  ==============================
q1b       1            Q1b, output of FF1
q2b       1            Q2b, output of FF2
========  ===========  ==============================

6. Simulation Result
--------------------

The model ``cells/DIV3_WN/DIV3_WN.v`` was simulated with Icarus Verilog by the
testbench ``tests/div3_wn_tb.v``, run from the repository root with the
following command::

   python3 -m pytest tests/test_models.py

From power-up the testbench printed the state sequence 11, 10, 00, 11, 10,
00, 11 over six clocks, with Y at 0, 0, 1, 0, 0, 1, 0. With each present
state forced in turn, it printed the next states listed below, which match
the state table of section 3.

============  ==========
Present       Next
============  ==========
00            11
01            11
10            00
11            10
============  ==========

Over twelve clocks from state 11, Y read 010010010010. All eight testbench
checks passed (8 passed, 0 failed), and all 13 pytest tests passed.
