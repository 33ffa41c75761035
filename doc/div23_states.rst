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
every output period. On the extracted cell at f_rated, with 20 ps clock edges
at CLK and Y into one INV_X1 input, it is high for 0.73 (typical) and 0.72
(slow) of an input period, the shortest of both modes (``y_high_periods`` of
the div23 bench, ``signoff run signoff/fulcrum.toml``). Slower clock edges
shorten it.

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

11. Power-Delay Sizing
----------------------

The width search of ``make sizing-div23`` (``doc/cells/DIV23_sizing.rst``)
varied only the nMOS and output pull-up widths, and its end point was not
drawn. ``make pdp-sizing`` sizes DIV23 again as DIV3_WN is sized (section 9
of ``doc/cells/DIV3_WN_study.rst``): the lengths of P11 and P21, of P12 and
P22 and of P_WIR from 0.13 to 0.31 um, the widths of the divider core within
the bounds its stacks take, the objective the geometric mean of the typical
energies at f_floor and f_rated with MC low, and the constraints of that
search in both MC modes, division through the block's clock buffer
included. Its candidates hold the whole drawn output buffer, whose later
stages keep their drawn widths.

Three drawings before this one showed what the search must also hold:

- A first search modelled only the buffer's first stage. Its end point
  (P21 0.30 um, the first-stage nMOS 0.30 um, FF2's output pair 0.45 um and
  the output pull-ups 0.55 um) passed the buffered clock in the model but
  not on its own extraction at the typical corner, and the same model with
  the whole buffer failed it too. The candidates now hold the buffer.
- The second search kept the devices that drive Q2B's edges (P23 with P13,
  FF2's output pair and the first-stage nMOS) from shrinking below their
  drawn widths. Its end point (P21 0.30 um wide and 0.25 um long, P_WIR
  0.25 um, P12 and P22 0.22 um, PMC 0.22 um) passed the buffered clock, but
  the characteriser stopped at the slow corner: Y fell 487 to 522 ps after
  the falling CLK edge and did not finish within the 0.5 ns clock phase it
  is read in, because X2 rose more slowly through the narrow, long P21.
- The third search held one more constraint, below. Its end point (P21
  0.30 um, P12 and P22 0.25 um long, P_WIR 0.31 um, PMC 0.22 um long, PMC
  and P11 0.36 um wide) met it, but the characteriser stopped at the
  typical corner on MC's setup against the falling CLK edge: the setup came
  to -3.4 ps, and the cell still worked 30 % short of it, so the value could
  not be shown to bound a failure. PMC and P11 charge W1 and X1 while CLK
  is low and so set that setup, and the sizer does not run it, so they now
  keep their drawn sizes.

The added constraint: at the slow corner, with 0.5 ns clock phases and
128 ps clock edges (the max_transition of the first drawing's CLK), Y must
reach 80 % of VDD within the phase of the rising CLK edge before each of its
rises and 20 % within the phase of the falling edge before each of its
falls, as the characteriser reads its arcs. Run on the extractions, this
check passed the first drawing and failed the second one by 107 to 115 ps,
as the characteriser did.

The search, with PMC and P11 held, took 36 evaluations in 1338 s on six
cores. It narrowed P21 from 0.46 to 0.30 um, drew P12 and P22 0.25 um long
and P_WIR 0.31 um long (its bound), and kept every other device. The longer
P12 pushes Z1 right, so the cell takes a 27th site (12.96 um by 5.04 um,
65.32 um2), and a third tie on the n+ ring keeps the ring's middle within
the latch-up rule's distance of a tie. The characteriser and every sign-off
row of DIV23 pass on the redrawn cell. The tables below come from ``make
pdp-tables``. The drawn figures are measured on the extracted netlists at
all five corners with the bench of the search, the start point on the
extraction of commit 811326f and the end point on the redrawn cell; the
static currents are operating points with CLK held and MC low.

At the typical corner the energy per input cycle falls from 162.1 to
111.7 fJ at 0.5 GHz (0.69 times) and from 38.7 to 32.7 fJ at 3 GHz with MC
low, and from 115.1 to 80.9 fJ and 36.5 to 31.7 fJ with MC high. The current
with CLK held low falls from 124.7 to 68.3 uA. The highest frequency with MC
high falls from 5.81 to 4.31 GHz (typical) and from 3.58 to 2.72 GHz (slow),
still 1.44 and 1.81 times the rows' 3.0 and 1.5 GHz, while with MC low it
stays at 5.04 GHz (typical) and rises to 4.01 GHz (slow). The least hold
rises from 0.751 to 0.773 VDD. The area grows by one site, 3.8 %. The
model's figures at the end point lie within 0.3 fJ and 0.16 GHz of the
drawn cell's at both CI corners.

.. include:: cells/DIV23_pdp.rst
