TFF_R Design
============

TFF_R is the static toggle flip-flop of the divide-by-12 in section 3 of "Low
Power Divider Design Using Pass Transistor Logic Circuit Schemes" (J.-F. Lin,
Y.-C. Lee and W.-C. Lin), where two such stages follow the divide-by-3. The
reference names only their function, so the circuit below is the library's
own.

1. Design
---------

TFF_R is a master-slave flip-flop that stores on the rising CLK edge and
takes its data from its own slave, so each rising edge inverts the stored
value. An active-low asynchronous reset RN clears it. The cell has 26
transistors.

The cell has the ports listed below.

======  =========  ==================================================
Port    Direction  Function
======  =========  ==================================================
CLK     input      clock, rising edge
RN      input      asynchronous reset, active low, clears Q
Q       output     stored value, inverted at each rising CLK edge
VDD     supply     1.2 V (not in the Verilog model)
VSS     supply     ground (not in the Verilog model)
======  =========  ==================================================

The nodes of the circuit are listed below. A, B, C and E are the state nodes
of the spacing rule, and TG2 joins B and C, which are exempt as a pair.

======  ===================================================================
Node    Driven by
======  ===================================================================
CLKB    clock inverter
A       clocked inverter from E while CLK is low; clocked inverter from B
        while CLK is high (master feedback)
B       NAND of A and RN (master output)
C       TG2 from B while CLK is high; clocked NAND of E and RN while CLK
        is low (slave feedback)
E       inverter from C
Q       output inverter from C
======  ===================================================================

2. Operation
------------

While CLK is low the master is transparent and the slave holds. A follows E,
which equals the inverse of C, so B settles to the inverse of C. At the
rising edge TG2 opens and C takes B, which inverts the stored value, while
the master closes on its own feedback and holds B. Q is the inverse of C.

The master takes its data through a clocked inverter from E, not through a
transmission gate from C. With a transmission gate, A and C meet at the
falling edge holding opposite values, and their charge sharing undid the
write of a short high pulse in schematic runs (an 80 ps pulse at the typical
corner failed). The high clock pulse must be short, because TFF_R is clocked
by the output of DIV3_WN, which is high for only part of an input period
(section 2 of the plan).

3. Reset
--------

RN low forces B high through the master NAND and C high through the slave
feedback NAND, so Q is low in either clock phase. With CLK high, C is driven
high through TG2 from B. Both latches then hold a consistent state, A low
and B high in the master and C high and E low in the slave, so releasing RN
in either clock phase changes no node, and the first rising edge after the
release sets Q high.

4. Results
----------

The cell is 19 sites wide (9.12 um, 45.97 um2). The figures below were
measured on the extracted cell by the tff_r bench of ``signoff run
signoff/fulcrum.toml``, with Q into one INV_X1.

==================================  ===========  ========  =========
Figure                              Limit        typical   slow
==================================  ===========  ========  =========
highest toggle frequency (GHz)      1.9 / 0.95   2.89      1.78
shortest high clock pulse (ps)      150 / 300    93.6      153.7
reset in either clock phase         1            1         1
==================================  ===========  ========  =========

The same bench on the schematic (``signoff sim signoff/fulcrum.toml tff_r
--schematic``) gave a shortest high pulse of 78 ps (typical) and 123 ps
(slow), so the wiring of the drawn cell adds about 16 ps and 31 ps.
