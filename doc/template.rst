Row Template
============

1. Design
---------

Every fulcrum_rh cell is drawn on a row 5.04 um high (12 Metal1 tracks of
0.42 um), is a whole number of sites wide and has its origin at the lower left
corner of its boundary. Lengths are in micrometres on the 5 nm grid of the
PDK. The site and the routing grid are given below.

=================  =========================================================
Item               Value
=================  =========================================================
Site               FulcrumSite, 0.48 by 5.04, class CORE, symmetry X Y
Metal1 pin tracks  y = 0.42 k for k = 2 to 10 (1 and 11 lie under the rails)
Metal2 tracks      x = 0.24 + 0.48 i, on the site centres
=================  =========================================================

2. Rails and Wells
------------------

Every cell draws the rails, rail tap strips and NWell below. The rails and
strips run the full cell width, with one strip contact on each site centre.

==============  ======  ====================================================
Shape           Layer   Extent
==============  ======  ====================================================
Rails           Metal1  0.62 wide, centred on y = 0 (VSS) and 5.04 (VDD)
VSS tap strip   Activ   p+, 0.30 wide, centred on y = 0
VSS tap strip   pSD     y = -0.18 to 0.18, 0.03 past both sides (pSD.c1)
VDD tap strip   Activ   n+, 0.30 wide, centred on y = 5.04
NWell           NWell   y = 2.52 to 5.43, 0.24 past both sides (NW.e)
==============  ======  ====================================================

3. Signal Pins
--------------

A signal pin is drawn on Metal1 and must contain at least one access bar. An
access bar is centred on a pin track, is at least 0.21 high and reaches at
least 0.145 to each side of a Metal2 track, so that it holds a Via1 landing.
The layout source refuses to write a cell with a signal pin that has none.

4. Keep-Outs and Device Bands
-----------------------------

Except for the rails and rail tap strips, shapes keep the distances below
(SIDE_KEEP, half of each spacing rule rounded up) from each cell side, so any
two cells can abut.

=====  =======  ====  ======  ====  ======
Activ  GatPoly  Cont  Metal1  Via1  Metal2
=====  =======  ====  ======  ====  ======
0.105  0.09     0.09  0.09    0.11  0.105
=====  =======  ====  ======  ====  ======

N+ Activ in the PWell keeps 0.18 from a side (NACT_SIDE_KEEP, pSD.d) because
the pSD of a neighbour can reach the shared side.

A PMOS gate must lie 0.30 inside pSD (pSD.i) and an NMOS gate 0.30 clear of
it (pSD.j). The Activ edges under a gate must therefore lie within y = 0.48 to
1.65 (NMOS) and 3.39 to 4.56 (PMOS) in a hardened cell, and within 0.48 to
2.21 and 2.83 to 4.56 in a plain cell.

5. Guard Rings
--------------

A hardened cell surrounds its NMOS with a p+ ring and its PMOS with an n+
ring. Each ring is a strip joined to its rail tap strip by a bar at each
side, drawn with the shapes below.

=========  ======  ============  ================================
Shape      Layer   y             x
=========  ======  ============  ================================
p+ strip   Activ   1.98 to 2.28  0.105 inside both sides
p+ strip   pSD     1.95 to 2.31  side to side
p+ bars    Activ   0 to 1.98     0.105 to 0.405 from each side
p+ bars    pSD     0 to 1.98     0 to 0.435 from each side
n+ strip   Activ   2.76 to 3.06  0.105 inside both sides
n+ bars    Activ   3.06 to 5.04  0.105 to 0.405 from each side
PMOS area  pSD     3.09 to 4.86  0.435 inside both sides
=========  ======  ============  ================================

Contacts run up each bar and are strapped to the rail on Metal1, because
the latch-up rules LU.d and LU.d1 of the PDK allow tie Activ to extend at most
6 um beyond a contact. Every point of a ring strip must lie within 6 um of one.

6. Well Taps
------------

Every cell ties its wells through its own rail tap strips. TAP closes each
row end and carries both ring strips with one bar each on its centre line.
Its pSD covers the whole NMOS band (y = 0 to 2.31) to merge with the bar
implant of a hardened neighbour. The PMOS pSD of a plain cell runs from side
to side to merge with that of its neighbours.

7. Verification
---------------

The values above were checked at the commit that adds this document by the
drc and abutment checks of ``signoff run signoff/fulcrum.toml``, which run
the KLayout main and maximal decks of the PDK. The results are given below.

========  =========================================  ============
Check     Layout                                     Result
========  =========================================  ============
drc       INV_X1, TAP and DIV3_WN                    no violation
abutment  every pair side by side, in every flip     no violation
========  =========================================  ============

Above and below, the abutment check places each cell against itself and a
sample of the others. Note that the density rules of the PDK were not run on
these cells, because sign-off runs them only on cells marked density = true.
Antenna rules are not run.
