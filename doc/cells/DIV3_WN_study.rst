DIV3_WN Hardened Divide-by-3: Design Study
============================================

DIV3_WN divides its clock by 3 with two E-TSPC flip-flops and the wired NAND
of "Low Power Divider Design Using Pass Transistor Logic Circuit Schemes"
(section 2). It is a hardened cell: guard rings enclose both device types,
and the drains of different state nodes are at least 1.00 um apart.

1. Design
---------

Each flip-flop has three stages: a first stage (X) discharged while CLK is
high, a second stage (Z) that follows X inverted while CLK is low, and an
output stage (Q1b, Q2b). FF1 is fed from Q2b. The always-on pMOS P_WIR joins
Q1b to FF2's first-stage node X2, which makes X2 the NAND of Q2b and the
inverse of Q1b. The output inverter is driven from Q1b, so Y is the inverse
of Q1b.

The output stage of each flip-flop is non-ratioed. Its pull-down is the
clocked nMOS in series with an nMOS gated by the second-stage node, so it
never fights its pull-up. This departs from the reference document, whose
E-TSPC flip-flops avoid stacked transistors (its section 1), and section 4
below gives the figures that chose it. The cell holds 17 transistors on 22
sites (10.56 um by 5.04 um, 53.22 um2).

The cell has the ports listed below.

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
CLK     input      divider input, 0.5 GHz to the highest frequency of section 3
Y       output     CLK divided by 3, high for about 1.6 input periods in 3
VDD     supply     1.2 V
VSS     supply     ground
======  =========  ==========================================================

The devices are listed below, as in ``cells/DIV3_WN/DIV3_WN.spice``, at the
sizes of the power-delay search (section 9).

=======  ====  ==========================  ==========  ===========  ==========
Device   Type  Drain, gate, source         Width (um)  Length (um)  Stage
=======  ====  ==========================  ==========  ===========  ==========
MP11     p     X1, Q2B, VDD                0.30        0.25         FF1 first
MN11     n     X1, CLK, VSS                0.30        0.13         FF1 first
MP12     p     Z1, CLK, VDD                0.30        0.25         FF1 second
MN12     n     Z1, X1, VSS                 0.30        0.13         FF1 second
MP13     p     Q1B, Z1, VDD                0.40        0.13         FF1 output
MN13     n     Q1B, CLK, M1                0.35        0.13         FF1 output
MN14     n     M1, Z1, VSS                 0.35        0.13         FF1 output
MP21     p     X2, Q2B, VDD                0.30        0.25         FF2 first
MPWIR    p     X2, VSS, Q1B                0.30        0.31         P_WIR
MN21     n     X2, CLK, VSS                0.30        0.13         FF2 first
MP22     p     Z2, CLK, VDD                0.30        0.25         FF2 second
MN22     n     Z2, X2, VSS                 0.30        0.13         FF2 second
MP23     p     Q2B, Z2, VDD                0.40        0.13         FF2 output
MN23     n     Q2B, CLK, M2                0.35        0.13         FF2 output
MN24     n     M2, Z2, VSS                 0.35        0.13         FF2 output
MP3      p     Y, Q1B, VDD                 0.80        0.13         output
MN3      n     Y, Q1B, VSS                 0.50        0.13         output
=======  ====  ==========================  ==========  ===========  ==========

The state sequence is derived in ``doc/div3_wn_states.rst``. Read as
(Q2b, Q1b) 0.4 input periods after each rising CLK edge, the state steps 11,
10, 00, and the illegal state 01 reaches 11 in one clock.

2. Bench
--------

The bench ``benches/div3_wn.sp`` holds the extracted DIV3_WN with Y into one
extracted INV_X1. The divider has a supply of its own, so its energy leaves
out the clock source and the load. ``fulcrum/bench.py`` adds the models,
the clock and the initial state of each run, and prints the figures listed
below. Each run has a folder of its own with its batch deck, and runs with
one thread on an ngspice session that keeps the circuit loaded and sets the
run's parameters, which gives the batch deck's waveforms; two runs go side by
side. signoff runs it as the bench ``div3_wn`` at each corner. The clock has
20 ps edges and a 50 % duty, and the largest time step is 5 ps.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
sequence_ok         1 when, at f_floor and at f_rated and over 12 output
                    cycles after 2 to settle, every period of Y is 3 input
                    periods (within 0.2 of one), Y swings past 20 % and 80 %
                    of VDD in each, and the state pair read against VDD/2
                    steps 11, 10, 00
q1b_hold_frac       least V(Q1b) over every state-11 period at f_floor, from
                    the end of the rising edge that enters it to the start of
                    the next, as a share of VDD; a state-11 period is the one
                    after a read with Q2b low, so the figure does not depend
                    on Q1b's own read
q1b_hold_high_frac  the same over the CLK-high half of each period only
fmax_ghz            highest frequency with exact division (8 output cycles to
                    settle, then 12 judged): a bisection of 8 steps from 1 to
                    12 GHz, checked at 16 points below its result, with a
                    second bisection at the first failure
start_cycles        output cycles at f_rated until the legal cycle begins and
                    holds, from each of the four states and from Q1b, Q2b, Z1
                    and Z2 at VDD/2, the worst of the five; the start from
                    state 11 is read from the first 31 reads of the steady
                    run at f_rated, and a start that never reaches the cycle
                    ends the sweep at 10
energy_floor_fj,    energy drawn from the divider's supply per input cycle,
energy_rated_fj     over the 36 judged input periods
y_high_periods      shortest high pulse of Y at f_rated, in input periods
==================  ==========================================================

Near its highest frequency the divider can take more than 2 output cycles to
settle from the start state, and at the slow corner it locks into division
by 4 between about 3.2 and 3.3 GHz while it divides by 3 again from 3.4 to
3.9 GHz (a sweep in 0.1 GHz steps, ``fulcrum.bench.divides_at``). The
highest frequency is therefore searched with 8 settling cycles and reported
below the first failure that the scan finds. A band narrower than the scan's
spacing can still be missed.

3. Results
----------

The five specification rows of DIV3_WN pass at both CI corners in
``signoff run signoff/fulcrum.toml`` on the drawing of section 9, as listed
below. The lowest working frequency stays 15.6 MHz at both corners.

=================  ===================  ===============  ================
Row                Limit                typ_1p20V_25C    slow_1p08V_125C
=================  ===================  ===============  ================
div3_wn_sequence   1                    1                1
div3_wn_q1b_hold   at least 0.70        0.811            0.796
div3_wn_fmax_*     3.0 / 1.5 GHz        4.65 GHz         2.63 GHz
div3_wn_start      at most 2            1                1
=================  ===================  ===============  ================

``make corners`` runs the same bench at all five corners with
``signoff sim signoff/corners.toml div3_wn``. It gave the table below. The
cross and fast corners take f_rated = 3.0 GHz.

.. include:: DIV3_WN_corners.rst

The hold is lowest in the CLK-low half of state 11, where Q1b floats and
shares its charge with X2 through P_WIR. In the CLK-high half, P13 holds
Q1b at about 0.9 VDD against N21 through P_WIR at every corner
(``q1b_hold_high_frac``).

4. Flip-Flop Form
-----------------

Three forms of the output stage were sized and compared: the ratioed stage of
the reference document, the same with a keeper on Q1b (a weak pMOS, 0.50 um
long, driven by a minimum inverter on Q1b), and the non-ratioed series stage.
``fulcrum/sizing.py`` searches each form for the lowest energy per input
cycle at f_rated into one INV_X1 at the typical corner. A candidate must hold
Q1b at 0.72 VDD or more at all five corners (the 0.70 limit and 0.02 for the
redraw), keep the sequence at f_floor everywhere and at f_rated at both CI
corners, and divide at 1.2 times f_rated at both CI corners. The search
changes one width group at a time by 0.05 um up and down, in two passes,
within the widths that the drawn stacks take. Devices that share a finger
stack move together (MN11 with MN12, MN13 with MN14).

Each candidate is simulated as the drawn cell's wiring capacitance (the
extracted netlist's wiring elements) around devices of the candidate's sizes,
with junctions estimated from the stack pitch. On the first drawing (commit
fe06180), this model gave the ratioed cell a hold of 0.722 VDD (typical) and
0.683 VDD (fs) against 0.722 and 0.685 from the same bench on its own
extraction (``signoff sim``), and 294 fJ against 293 fJ at f_floor. The
output nMOS pair stays at 0.35 um or more, the least width that holds one
drain contact inside the drawn NMOS window.

``make sizing`` runs the three forms with Y from Q2b, as the reference
document takes it, and then the chosen form again from its result with Y
from Q1b. It gave the tables below.

.. include:: DIV3_WN_forms.rst

The series stage was chosen. With Y from Q2b it draws 30.9 fJ an input
cycle at 3 GHz and 152.9 fJ at 0.5 GHz at the typical corner, against 57.0 fJ
and 297.0 fJ for the ratioed stage and 60.6 fJ and 303.0 fJ with the keeper,
because no output stage conducts from VDD to VSS any longer. Its least hold,
0.794 VDD at fs, is also the highest of the three. The ratioed stage reaches
only 0.686 VDD at fs, below the 0.70 limit, with its pull-up at the 0.90 um
that the drawn stack takes. The keeper lifts that to 0.720 VDD for three
more transistors and the highest energy of the three. The series stage costs
two transistors and speed: with Y from Q2b its highest frequency is 3.62 GHz
(typical) and 2.16 GHz (slow), against 4.95 and 2.82 GHz for the ratioed
stage.

The ratioed form was drawn first (commit fe06180) and the series form is
drawn now, both on 22 sites (53.22 um2). The keeper form was not drawn. Its
keeper pMOS, its inverter and the 1.00 um spacing of the Q1b drain that it
adds come to about three to five more sites by their stack lengths.

5. Output Node
--------------

Y is taken from Q1b. With the series stage at the same widths, this raises
the highest frequency from 3.62 to 4.95 GHz (typical) and from 2.16 to
3.92 GHz (slow), and the least hold from 0.794 to 0.818 VDD, for 10 % more
energy at 3 GHz (34.0 against 30.9 fJ, section 4). Q2b no longer drives the
output inverter, so the node that closes the loop carries only the two
first-stage gates, while the inverter's gate adds capacitance to Q1b and so
damps its charge share with X2.

Searched again from there with Y from Q1b, the series stage ended at the
widths of the first drawing (commit 811326f). The model then gave 31.7 fJ at
3 GHz, 152.1 fJ at 0.5 GHz, a hold of 0.828 VDD and 4.61 GHz at the typical
corner, against 30.7 fJ, 150.5 fJ, 0.820 VDD and 5.04 GHz from that
drawing's own extraction. Section 9 sizes the cell again with every device
and the ratioed lengths free.

Y was then high for 1.58 to 1.65 input periods in each output period instead
of 0.62 to 0.79 (``make corners`` on the first drawing, and section 4); on
the drawing of section 9 it is high for 1.70 to 1.81. The TFF_R of the
divide-by-12 thus gets a clock pulse of about 550 ps at 3 GHz instead of
about 250 ps. The reference document takes its output at Q2b (its section
3), so this is a second departure from it.

6. Comparison with the Kit
--------------------------

A divide-by-3 from the kit's own cells (two ``sg13g2_dfrbpq_1`` and one
``sg13g2_nor2_1``, Y into one ``sg13g2_inv_1``) was measured with the same
clock, windows and frequency search, on the kit cells extracted by signoff as
DIV3_WN is. ``make kit-compare`` gave the table below.

.. include:: DIV3_WN_kit.rst

``make kit-compare`` was run again for the drawing of section 9 and gave the
same table. At the typical corner DIV3_WN now draws 86.7 fJ an input cycle
at 0.5 GHz, 0.94 times the kit divider's 92.1 fJ (the first drawing drew
150.5 fJ, 1.63 times), and 21.4 fJ at 3 GHz (30.7 fJ before), where the kit
divider no longer divides by 3 (its highest frequency is 2.76 GHz). The
E-TSPC first and second stages still draw current whenever CLK fights their
data devices, whatever the clock frequency; the longer pull-ups of section 9
cut that current enough to bring DIV3_WN below the kit's static flip-flops
at 0.5 GHz as well. Its highest frequency is 4.65 GHz against 2.76 GHz
(typical) and 2.63 GHz against 1.69 GHz (slow), and it takes 53.22 um2
against 105.24 um2 for the three kit cells. The DIV3_WN figures are those of
``make corners`` (section 3). These figures are reported and gate nothing.

7. Checks Against Independent Calculations
------------------------------------------

``tests/test_hand_checks.py`` runs the bench on the schematic at the typical
corner and compares its figures with the calculations listed below.

=========================  ===========================================  =========
Figure                     Compared with                                Bound
=========================  ===========================================  =========
energy per input cycle     ngspice's own integral of the supply         2 %
                           current over the same window
q1b_hold_high_frac         a DC run of P13, P_WIR and N21 alone         10 %
q1b_hold_frac              ngspice's own minimum of V(Q1b) over the     0.005 VDD
                           state-11 periods counted from the start
q1b_hold_frac              a static charge share of Q1b with X2, with   10 %
                           capacitances from an .ac run
=========================  ===========================================  =========

The last comparison fails and is kept as an expected failure (pending row
``own:hold_charge_share``). It gives 0.62 VDD against 0.87 VDD simulated
(DC level 0.896 VDD, C(Q1b) 3.05 fF, C(X2) 1.50 fF), because P13 still conducts while Z1 rises at the falling edge and
replaces much of the charge that X2 takes.

8. Planted Faults
-----------------

The planted fault ``tests/faults/pwir_short.patch`` erases P_WIR's gate in
the layout source, so Q1b and X2 merge into one net that keeps the name Q1B.
It is judged four ways. On the drawing of section 9 (``signoff run
signoff/fulcrum.toml``), LVS finds the missing pMOS, and the hold row reads
0.482 VDD (typical) and 0.524 VDD (slow). The sequence row now catches it at
the slow corner, where the shorted cell leaves the legal cycle; at the
typical corner it still steps 11, 10, 00. The speed row misses it, because
the shorted cell still divides up to 3.45 GHz at the typical corner, above
the 3.0 GHz row; that miss stands in ``signoff/pending``. On the first
drawing the hold row read 0.557 and 0.606 VDD, and the sequence row missed
the short as well, because the merged net still read 0.56 and 0.64 VDD in
state 11, above the VDD/2 read.

9. Power-Delay Sizing
---------------------

The sizing of section 4 varied only the nMOS and output pull-up widths. The
ratioed pull-ups (P11, P12, P21 and P22), P_WIR and every length stayed at
their first values, and those pull-ups set the current that the first and
second stages draw whenever CLK fights their data devices. ``make
pdp-sizing`` sizes the cell again with ``fulcrum/sizing.py --pdp``, from the
first drawing's schematic and on its extracted wiring, with every device
free:

- the lengths of P11 and P21, of P12 and P22, and of P_WIR, each from
  0.13 to 0.31 um in 0.03 um steps. P11 and P12 share one VDD diffusion
  between the X1 and Z1 drains; it shrinks to its least contacted width
  (0.38 um) as the gates grow, so the drains keep their columns and their
  1.02 um spacing, which leaves 0.32 um for each gate. The nMOS stay 0.13 um
  long, because a ratioed stage's current is set by its pull-up in
  saturation;
- the widths in 0.05 um steps: the four ratioed pull-ups and P_WIR together
  (they share two stacks) from 0.30 um, one contacted diffusion, to 0.46 um;
  the first-stage nMOS from 0.30 to 0.76 um; the output pull-ups up to the
  PMOS band's 0.90 um; the output series pairs from 0.35 um, one drain
  contact in the NMOS window, to 0.66 um; and the output inverter from its
  drawn 0.80/0.50 um upwards, because the drive table of Y into a TFF_R
  clock pin sets it and the sizer does not run that table.

The objective is the geometric mean of the energies per input cycle at
f_floor and at f_rated at the typical corner, so that a share saved at
either frequency counts alike. The constraints are those of section 4: the
hold at all five corners, the sequence at f_floor everywhere and at
f_rated at both CI corners, and division at 1.2 times f_rated at both CI
corners. They gain one more, division at f_rated at both CI corners with
CLK through the block's clock buffer (two INV_X1) that also drives DIV23's
clock pin. Each group moves one step up, repeated while each step
improves, up to three steps, and otherwise down, in two passes; a walk
takes at most 72 steps beside its start and end. The candidates take
pre_layout=0, as the extraction does: a first search with the kit's default
(pre_layout=1, which counts the fringe and overlap capacitance twice beside
the wiring) stopped at 0.22 and 0.16 um for the two pull-up lengths, where
it lost the division at 3.6 GHz.

The search took 40 evaluations in 842 s on four cores. It ended with the
ratioed pull-ups 0.25 um long, P_WIR at its 0.31 um bound, the first-stage
nMOS at 0.30 um and the output pull-ups at 0.40 um, and the cell was drawn
again at those sizes on its 22 sites (section 1). The tables below come
from ``make pdp-tables``. The drawn figures are measured on the extracted
netlists at all five corners with the bench of section 2, the start point
on the extraction of commit 811326f and the end point on the redrawn cell;
the static currents are operating points with CLK held
(``fulcrum/static.py``), as the Liberty's leakage is.

.. include:: DIV3_WN_pdp.rst

At the typical corner the energy per input cycle falls from 150.5 to 86.7 fJ
at 0.5 GHz (0.58 times) and from 30.7 to 21.4 fJ at 3 GHz (0.70 times). The
current with CLK held low falls from 102.6 to 38.3 uA. The highest
frequency falls from 5.04 to 4.65 GHz (typical) and from 3.17 to 2.63 GHz
(slow), still 1.55 and 1.75 times the rows' 3.0 and 1.5 GHz, and the least
hold from 0.807 to 0.796 VDD, at the slow corner now. The model's figures at
the end point lie within 0.2 fJ of the drawn cell's energies and 0.22 GHz
of its highest frequencies.

With CLK held high the slow corner draws more than the typical one (26.3
against 14.8 uA). Without a clock the state is not held, and the operating
point settles with Q2B at 0.17 V at the slow corner, so both first stages
conduct, against 0.77 V at the typical corner, where P11 and P21 are almost
off. The search ended at the bound
of P_WIR's length, whose last step saved 0.8 fJ at 0.5 GHz. A longer P_WIR
needs its stack redrawn past the first stack's spacing, which was not done.

One sign-off item fails on the redrawn cell and stands in ``signoff/pending``:
at the slow corner and the largest load of Y (37.2 fF), Y falls 532 ps
after the clock edge, past the 0.5 ns phase in which the characteriser reads
it, and the Liberty's fall transition there (331.5 ps) is 8.7 % above
signoff's own run (305.1 ps), against 5 % allowed.

