Routed Block
============

The first routed block holds paths A and B: CLK through two INV_X1 into
DIV3_WN and DIV23, each followed by two TFF_R. MC and RN come from block
pins, and the outputs are the pins REF (path A, divide by 12) and FB (path B,
divide by 8 with MC high and 12 with MC low). ``flow/block.v`` is the
netlist, ``flow/block.tcl`` places and routes it in OpenROAD,
``flow/stream.py`` writes its GDS, and ``fulcrum/wires.py`` tabulates the
extracted wire capacitance. Nothing routed is committed.

1. Runs
-------

The figures below come from these runs.

====  ==========================================================  ========
Run   Command                                                     Commit
====  ==========================================================  ========
B1    ``taskset -c 4,5 make block``, after ``make check`` had     189ebc8
      built the cells' GDS and LEF
B2    ``taskset -c 4-7 signoff run signoff/fulcrum.toml --only    189ebc8
      routed``, on the output of B1
C1    ``taskset -c 4-7 make check`` from an empty ``build/``      235a9c4
====  ==========================================================  ========

Commit 189ebc8 differs from 235a9c4 only in the line that ``make block``
prints. Run C1, run B1 and a two-core ``make block`` at 235a9c4 wrote the
same DEF (sha256 bf8e8b05...f4d3f).

2. Floorplan
------------

==========================  ====================================================
Item                        Value (run B1)
==========================  ====================================================
Die                         39.36 by 30.24 um
Core                        28.80 by 20.16 um, lower left corner at (5.28, 5.04)
Rows                        4 rows of 60 FulcrumSite, alternately N and FS
Cell area                   314.5 um2 of 580.6 um2 of core (54 %), TAP aside
Signal pins                 Metal2, on the lower die edge
Supply pins                 VDD and VSS on the Metal3 sides of the ring
Rails                       Metal1, 0.62 um, on every row edge, out to the ring
Ring                        Metal2 and Metal3 straps, 1.0 um wide, 0.6 um
                            apart, 0.8 um outside the core, VDD outside
==========================  ====================================================

The Metal2 and Metal3 straps run round the core instead of across it,
because the cells draw their own Metal2 over most of each row.

3. Cells
--------

=======  =====  ==============================================
Cell     Count  Use (run B1)
=======  =====  ==============================================
DIV3_WN  1      path A
DIV23    1      path B
TFF_R    4      two in each path
INV_X1   2      clock buffer
TAP      49     8 at the row ends, 41 in gaps between cells
Total    57
=======  =====  ==============================================

FILL is not drawn, and TAP is two sites wide. The detailed placer leaves no
gap of one site, because the library has no one-site cell. Each gap of an
even number of sites is filled with TAP; a gap of an odd number of sites is
filled from its left end and keeps three empty sites at its right end. Run
B1 left four such holes, two in the second row and one each in the third
and fourth. Over a hole the Metal1 rails continue and the NWell of the two
neighbours stays 0.96 um apart.

4. Routing and sign-off
-----------------------

Run B1 routed on Metal2 to Metal4 with 174 um of wire and 55 vias. The
detailed router ended with no violation, and its pin access found an access
point on every pin, DIV23 MC and TFF_R CLK and RN included. ``block.tcl``
timed the routing at 11.6 s, and the whole of ``make block`` took 12.6 s on
the two cores. In run C1 the stage "block place, route and stream" of
``make check`` took 13 s on four cores.

Run B2 passed the check ``routed``: the block uses DIV3_WN, DIV23, TFF_R,
INV_X1 and TAP as now drawn, LVS matches 149 devices, and the kit's KLayout
deck finds no violation. In run C1 the same check passed inside the whole
sign-off, whose verdict was SIGNOFF OPEN on the rows of the pending list.
The check leaves out the block's timing, antennas and density.

5. Wire capacitance
-------------------

OpenRCX extracts the routed wires with the kit's rules
(``IHP_rcx_patterns.rules``), which see each cell as its LEF abstract.
``fulcrum/wires.py`` reads the total capacitance of each net from the SPEF,
pins excluded, into ``build/block/wires.csv``. Run B1 gave the figures
below.

=======  ========  ===================  =========
Net      Driver    Loads                Wire (fF)
=======  ========  ===================  =========
clk_n    buf1/Y    buf2/A               0.073
clk_buf  buf2/Y    div3/CLK, div23/CLK  0.735
y3       div3/Y    tff_a1/CLK           0.885
q3       tff_a1/Q  tff_a2/CLK           1.170
REF      tff_a2/Q  pin REF              3.534
y23      div23/Y   tff_b1/CLK           2.373
q23      tff_b1/Q  tff_b2/CLK           0.203
FB       tff_b2/Q  pin FB               1.627
=======  ========  ===================  =========

Every net that clocks a TFF_R carries less than a quarter of the 10 fF of wire
that the drive table allows it; y23 is the largest at 2.37 fF. The clock-edge
bench loads the buffer with the two CLK pins alone, without the 0.74 fF of
clk_buf.

Hand check on clk_buf: run B1 routed it as 7.44 um of Metal2, 0.20 um wide
(segments of 0.84, 1.92, 4.20 and 0.48 um in the DEF). The kit's technology
LEF gives Metal2 1.81e-5 pF/um2 of area and 4.47e-5 pF/um of edge
capacitance, so 0.20 x 1.81e-5 + 2 x 4.47e-5 = 9.30e-5 pF/um, and the wire
comes to 7.44 x 0.0930 = 0.69 fF. The extraction gives 0.735 fF, 6 % more,
the difference being coupling and vias.

6. QA deck
----------

``python3 -m fulcrum.qa block`` runs ``rules/qa.drc`` on ``build/block/block.gds``,
as the bench qa_block of ``signoff run`` does. Run Q1, on commit d7deb9a with the
block of ``make block`` at that commit, judged the six hardened instances
(DIV3_WN, DIV23 and four TFF_R): no ring is open and no state-node drain pair is
under 1.00 um. The smallest spacing inside a cell is 1.02 um, as in each cell
alone (``doc/cells/qa.rst``), and the smallest between two placed cells is
1.51 um, PMOS drains of Q2B in a divider and B in the TFF_R beside it.
