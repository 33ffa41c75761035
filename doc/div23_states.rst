DIV23 State Sequence
====================

The circuit follows Design-II of section II.A of "A Low Power High Speed
32/33 Prescaler Based on Divide by 2/3 with True Single Phase Clock Logic"
(N. Sharma and U. Nirmal). The flip-flops take the form chosen for DIV3_WN,
whose state sequence is derived in DIV3_WN State Sequence.

1. Design
---------

DIV23 divides CLK by 2 when MC is high and by 3 when MC is low. It holds two
E-TSPC flip-flops, FF1 and FF2, with the non-ratioed output stages of
DIV3_WN, and the always-on pMOS P_WIR that joins Q1b to the first-stage node
X2 of FF2. MC gates a pMOS (PMC) in series with the first-stage pull-up P11 of
FF1. A buffer of three inverters inside the cell drives Y from Q2b
(section 10). The cell has 24 transistors.

The cell has the ports listed below.

======  =========  ======================================================
Port    Direction  Function
======  =========  ======================================================
CLK     input      divider input
MC      input      modulus control: high divides by 2, low divides by 3
Y       output     inverse of Q2b, high for one CLK-high phase per period
VDD     supply     1.2 V (not in the Verilog model)
VSS     supply     ground (not in the Verilog model)
======  =========  ======================================================

2. Choices Left Open by the Reference
-------------------------------------

The reference document gives the behaviour of Design-II in words, without a
schematic. It states that the output of FF1 is stopped when MC is high, to
divide by 2, that the cell divides by 3 when MC is low, and that in the
divide-by-2 mode the second and third stages of FF1 carry no short-circuit
current. The choices below fill in what it leaves open.

.. list-table:: Choices made where the reference is silent
   :header-rows: 1
   :widths: 30 70

   * - Question
     - Choice and reason
   * - Sense of MC
     - MC high divides by 2. The reference says so once and writes "MC=0 in
       divide-by-2 mode" in the next sentence. The library follows the first
       statement, which the plan also takes.
   * - Where MC enters FF1
     - In series with the first-stage pull-up of FF1. With MC high, X1 is only
       ever discharged by the clocked nMOS, so Z1 stays at its precharge, Q1b
       stays low at every read and neither later stage of FF1 conducts from
       VDD to VSS, as the reference requires.
   * - Gate between the flip-flops
     - The wired NAND of DIV3_WN through P_WIR. With MC low, DIV23 then has
       exactly the state equations of DIV3_WN, and both dividers share one
       characterised core.
   * - Output node
     - Q2b, through an inverting buffer. Q1b is held low in the divide-by-2
       mode and cannot carry the output there.
   * - Flip-flop form
     - The non-ratioed output stage of DIV3_WN (a clocked nMOS in series with
       an nMOS gated by the second-stage node). The reference counts 16
       transistors for its ratioed form. The series form adds two.

3. State Equations
------------------

The stages act in the two CLK phases as in DIV3_WN: each first stage is
discharged while CLK is high and can only rise while CLK is low, and each
output stage can rise while CLK is low. The state is therefore read at the
end of the CLK-high phase. A primed value is read one clock later.

While CLK is low, X1 rises only when both pull-ups conduct, that is when Q2b
is 0 and MC is 0. The two further stages of FF1 store X1 unchanged:

.. math::

   Q1b' = \overline{Q2b} \cdot \overline{MC}

FF2 is the FF2 of DIV3_WN:

.. math::

   Q2b' = \overline{Q2b} + Q1b

and the inverting output buffer gives

.. math::

   Y = \overline{Q2b}

With MC high, Q1b' = 0 and Q2b' = not Q2b, so FF2 toggles alone and Y
divides by 2. MC in these equations is the level sampled at the falling edge
before the rising edge (section 6). With MC low, the equations are those of DIV3_WN and the pair
(Q2b, Q1b) steps through 11, 10 and 00.

4. State Table
--------------

Every state is written as the pair (Q2b, Q1b) and read at the end of the
CLK-high phase. The next states for every present state and MC level are
given below.

============  ===========  ===========  ===
Present       Next, MC=0   Next, MC=1   Y
============  ===========  ===========  ===
11            10           10           0
10            00           00           0
00            11           10           1
01            11           10           1
============  ===========  ===========  ===

With MC low, the legal cycle is 11, 10, 00, and 01 is illegal. With MC high,
the legal cycle is 10, 00, and 11 and 01 are illegal. Every illegal state
enters the legal cycle of its mode in one clock.

5. Normal Operation
-------------------

Q2b falls at the rising edge that enters a state whose left bit is 0, and
always rises again in the CLK-low phase that follows, because P21 then pulls
X2 up. Y is therefore high from that rising edge until soon after the next
falling edge, for about half an input period plus the stage delays, once in
every output period. On the extracted cell at f_rated it is high for 0.73
(typical) and 0.70 (slow) of an input period, the shortest of both modes
(``y_high_periods`` of the div23 bench, ``signoff run signoff/fulcrum.toml``).

In the divide-by-2 mode, Q1b reads 0 at every CLK-high phase. In the CLK-low
phase after Q2b falls, X2 rises through P21 and P_WIR charges Q1b, which
floats there, towards VDD. The clocked pull-down of FF1 discharges it again
at the next rising edge. This costs energy but does not change a read,
because FF2 reads X2, which is high in that phase anyway.

6. Modulus Change
-----------------

MC acts only through X1, and only in state 00, where Q2b is low. X1 then
rises in the first tens of picoseconds of the CLK-low phase, before Q2b rises
and cuts the pull-up off, and holds its level until the next rising edge. MC
is therefore sampled at the falling edge that ends the CLK-high phase of
state 00, and its setup and hold times are taken against that falling edge.
A change of MC later in the CLK-low phase has no effect until the next time
the cell passes through state 00. The Liberty state table holds MC as sampled
at the falling edge in an internal node (M), from which the next state is
taken at the rising edge.

The output period in which MC changes is 2 or 3 input periods, and the
periods after it follow the new mode.

7. Power-Up
-----------

The functional model starts in state 11 with the stage nodes of the CLK-low
phase of state 11, as the sign-off logic check starts the transistor netlist
(the ``start`` of DIV23 in ``signoff/fulcrum.toml``). No reset is needed,
because every state enters the legal cycle of either mode within one clock.

8. Simulation Result
--------------------

The model ``cells/DIV23/DIV23.v`` was simulated with Icarus Verilog by the
testbench ``tests/div23_tb.v``, which ``tests/test_models.py`` runs, with the
commands below::

   iverilog -g2012 -o /tmp/div23tb.vvp tests/div23_tb.v cells/DIV23/DIV23.v && vvp /tmp/div23tb.vvp
   python3 -m pytest -q tests/test_models.py

The testbench reads the state at the end of each CLK-high phase, forces each
of the four states in both modes at the end of a CLK-high phase, and changes
MC in six half-periods from low to high and in four from high to low. The
states it printed in the two steady modes are given below.

========  ==========================  ======================
MC        States (Q2b, Q1b)           Y at CLK-high ends
========  ==========================  ======================
0         11, 10, 00, 11, 10, 00, 11  010010010010
1         10, 00, 10, 00, 10, 00, 10  101010101010
========  ==========================  ======================

Every forced state went to the next state of the table in section 4, and
every MC change gave the new ratio within one output period, with every
period 2 or 3 clocks long. The run ended with 27 checks passed and none
failed.

9. Logic Check Against the Netlist
----------------------------------

The sign-off logic check (``signoff run signoff/fulcrum.toml --only logic``)
compared Y of the model and of the Liberty state table with Y of the
extracted netlist, starting in state 11 and changing CLK every 0.5 ns. It
passed at both CI corners.

10. Output Buffer
-----------------

In the block, Y clocks a TFF_R through a routed wire, so Y must drive
TFF_R's clock pin plus 10 fF of wire within its Liberty max_capacitance at
both corners. That limit is the largest load, in steps of one INV_X1 input,
at which Y still swings within 10 % of both rails at f_rated with the clock
edge at either end of its slew axis. The first drawing buffered Q2b with one
0.80/0.50 um inverter, and its limit (9.6 fF typical, 12.4 fF slow) lay
below the clock pin alone (10.5 fF).

Y is now driven by three inverters, listed below. The first sees Q2b with
about the gate load of the former inverter, so the clock edges that DIV23
divides with are unchanged. Its pull-up and the second stage's pull-down are
the wider devices, because the characteriser needs Y to finish a rising edge
within one 0.5 ns clock phase at the first load, and at the slow corner with
160 ps clock edges the buffer of equal ratios missed that by 2 ps.

=======  =========  ==========  =============  ==========
Stage    Input      Output      pMOS (um)      nMOS (um)
=======  =========  ==========  =============  ==========
1        Q2B        YB1         0.85           0.40
2        YB1        YB2         0.85           0.60
3        YB2        Y           2 x 0.85       2 x 0.60
=======  =========  ==========  =============  ==========

Two other forms were simulated on the extracted netlist before this one was
drawn. A single inverter of twice the width reached six unit loads (19.2 fF)
but not eight, and the heavier Q2b cut the slowest clock edge proven in one
mode from 100 ps to 80 ps at the typical corner, which would lower CLK's
max_transition below the 66 ps edge of the block's clock buffer. A lighter
TFF_R clock pin does not help alone, because a single 0.80/0.50 inverter
stops at three or four unit loads and the next step of the load axis is six.

The buffer costs the figures below. Liberty figures are those of
``make lib`` at the datasheet's stated point (the second clock slew and the
first load). The energy per input period and the highest frequency are
printed by the div23 bench, for the first drawing in the ``signoff run`` of
commit dbf846f and for this one by ``signoff sim signoff/fulcrum.toml
div23``.

============================================  ===============  ===============
Figure                                        Before           After
============================================  ===============  ===============
Area (um2), sites, transistors                50.80, 21, 18    62.90, 26, 24
Y max_capacitance, typical / slow (fF)        9.6 / 12.4       25.6 / 37.2
CLK to Y rise, typical / slow (ps)            101 / 164        168 / 274
CLK to Y fall, typical / slow (ps)            177 / 295        259 / 429
Y transition, typical / slow (ps)             39 / 61          22 / 34
Energy at f_rated, divide by 3 (fJ)           31.4 / 30.0      38.7 / 35.9
Energy at f_rated, divide by 2 (fJ)           25.6 / 23.9      36.5 / 32.7
Energy at f_floor, divide by 3 (fJ)           154.7 / 79.1     162.1 / 85.0
Highest frequency, typical / slow (GHz)       4.95 / 3.03      4.95 / 3.19
============================================  ===============  ===============

The energies are given as typical / slow. The highest frequency does not
fall, because Q2b carries the same load. The clock-to-Y delays grow by two
inverter delays and the wider last stage's self-load. The clock pin
capacitance is unchanged (7.4 fF typical).

Every net of the first block that clocks a TFF_R is listed below against its
driver's max_capacitance, from the Liberty of ``make lib``.
``fulcrum/drive.py`` writes the table and fails when a net is over its
limit, and ``tests/test_drive_hand.py`` simulates DIV23's schematic into
TFF_R's clock pin and the wire in a deck of its own.

.. include:: cells/drive.rst
