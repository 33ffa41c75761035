Design Review
=============

The findings below come from the design review of the architecture plan (R1 to R10), from a second
review of the plan (S1 and S2), from the review of the changed plan after the first drawing (R11 to
R15), from the third review of the landed library (R16, R17 and R19), from the constraint bench
(C1 and C2) and from a read of the datasheets (D1). Each row names the test or run that covers the
finding or, where that part is not built yet, the row of ``signoff/pending`` that stands for it.

1. Findings
-----------

The cells drawn so far are INV_X1, TAP, DIV3_WN, DIV23 and TFF_R, with the P_WIR short and the
MC and CLK swap planted. ``signoff run signoff/fulcrum.toml`` judges their DRC, LVS, extraction, LEF,
abutment, logic, Liberty and arcs, the committed views and the specification rows.

.. list-table:: Findings and their tests
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - In state 11 with CLK high, FF2's first-stage nMOS drains Q1b through P_WIR. At minimum length Q1b
       falls below 0.7 VDD in about 50 ps (tt), and a P_WIR long enough to hold it charges FF2's
       first-stage node too slowly for 3 GHz. The hold is worst at ff and sf, which CI does not run.
     - High
     - P_WIR is swept on the extracted cell at all five process corners first, and Q1b gets a keeper
       unless one size meets the hold and speed rows everywhere. ``make corners`` adds ff, sf and fs.
     - Replaced by the form study of R12, which settles the hold with the output stage rather than with
       P_WIR. P_WIR stays at 0.30 um by 0.13 um and was not swept. Covered by the spec rows
       div3_wn_q1b_hold (0.820 typical, 0.811 slow), div3_wn_fmax_* and div3_wn_sequence in ``signoff
       run signoff/fulcrum.toml``, and by ``make corners`` (least hold 0.807 VDD at fs).
   * - R2
     - The logic check holds each vector 6 ns by default, and in 6 ns of CLK high Q1b decays to about
       0.6 V, which fails a correct cell. A 2.5 ns clock slew in the characteriser does the same.
     - High
     - The E-TSPC dividers are checked with ``step_ns = 0.5`` and ``start``. Their clock slew axis stops
       at 0.3 ns and no clock phase lasts over 0.5 ns. The start rows also begin from state nodes at VDD/2.
     - The ``[[cell]]`` entry of DIV3_WN sets both, and its start fixes every stage node, because a
       floating first stage settled either way and shifted the cycle once the widths shrank. The logic
       check of ``signoff run signoff/fulcrum.toml`` passes at both CI corners against the Verilog
       model and the Liberty state table. The characteriser never holds a clock phase longer than
       0.5 ns (``CLOCK_PHASE``), and the CLK slew axis of DIV3_WN stops at the slowest edge at which
       the cell divides at f_rated, 100 ps typical and 200 ps slow (``make lib``), which is also the
       max_transition of CLK. ``tests/test_characterise.py`` covers the clock that the runs are
       built from. The start row passes (1 output cycle at both CI corners) from the four states and
       from the state nodes at VDD/2. DIV23 has the same ``[[cell]]`` settings, and its logic check
       and its start row (1 output cycle in both modes at both CI corners) pass. The CLK slew axis of
       each divider now ends at its max_transition, 0.8 times the slowest proven edge (S2).
   * - R3
     - Full 5 by 5 constraint tables with 10-step bisections and the critical-charge run brought CI to
       73.5 min on two cores against 60 min. A QA deck run for each pair would add 24 min.
     - High
     - Constraint searches are bisections of at most 7 steps to 1 ps, and the two constraints of a
       pin share their runs. CI runs one critical-charge case a hardened cell and variant and one QA
       run over all pairs, and each stage prints its time.
     - Constraint searches are bisections of at most 7 steps with a 1 ps stop
       (``bisect_constraint`` in ``fulcrum/characterise.py``, tested in
       ``tests/test_characterise.py``). The MC setup and hold of DIV23 are 5 by 2 tables and the RN
       recovery and removal of TFF_R 5 by 5 tables (C1), and the minimum pulse widths are tables
       over the pin's own transition (C2).
       The QA deck checks each hardened cell and all 54 abutted pairs in one KLayout run, which took
       7 s as a stage of ``.ci/run`` on a fresh clone of commit 9dcca18 on two cores, where the first
       block took 13 s to place, route and stream. The stage times are in the pending row
       ``own:ci_budget``, where the critical-charge stage and the cells not drawn yet are listed as
       missing.
   * - R4
     - With the short in both schematic and layout, LVS matched. With no build the old GDS was judged,
       and a full ``make`` crashed in the characteriser, which is no catch.
     - High
     - Only the layout source is patched, and the build remakes only the GDS and LEF of DIV3_WN.
     - Covered by the sign-off fault check on ``tests/faults/pwir_short.patch``, which patches
       ``cells/DIV3_WN/DIV3_WN.py`` alone. Its entries fail lvs and spec:div3_wn_q1b_hold as required.
       The entry on spec:div3_wn_sequence catches it at the slow corner since the power-delay
       redraw (R21); the entry on spec:div3_wn_fmax_typ misses it (R13), pending row
       ``fulcrum:faults:pwir_short_fmax``.
   * - R5
     - The generators wrote into ``views/``, and the rebuilt check then compared a view with itself, or
       with a ``build/`` file that nothing wrote. A stale view passed.
     - Medium
     - Generated views are written under ``build/views/`` and copied for commit by ``make views``.
       ``[[rebuilt]]`` pairs each committed view with its built twin.
     - Covered by the sign-off rebuilt check, which pairs the committed LEF, Liberty, Verilog,
       datasheets and layout pictures with their twins in ``build/views/``. One value of the committed
       typical Liberty (the first cell_rise entry of INV_X1, 30.5 ps) was changed by hand to 33.5 ps
       once, and ``signoff run signoff/fulcrum.toml --only rebuilt`` failed on exactly that entry.
   * - R6
     - Q1b and FF2's first-stage node are both state nodes and are the source and drain of P_WIR,
       0.13 um apart against the 1.00 um rule. A pass gate fails the same way.
     - Medium
     - The rule applies between diffusions of different transistors. Both terminals of one transistor
       joining two state nodes are exempt, and the QA deck lists each exemption.
     - The exemption of P_WIR is written under ``exempt`` in ``cells/DIV3_WN/DIV3_WN.toml`` and
       ``cells/DIV23/DIV23.toml``, and that of TG2 (B and C) in ``cells/TFF_R/TFF_R.toml``. The QA deck
       ``rules/qa.drc`` excuses only the two terminals of one gate whose nets are a listed pair, and
       lists each beside its spacing in ``doc/cells/qa.rst`` (0.13 um, one gate length, for P_WIR and
       both devices of TG2). Covered by the rows qa_ring_breaks and qa_spacing_violations of ``signoff
       run signoff/fulcrum.toml`` on each hardened cell and every abutted pair (smallest spacing
       1.02 um), by the fault entry ring_segment, and by ``tests/test_qa.py`` (the same joined pair
       unlisted fails) and ``tests/test_qa_hand.py``, and on the routed block by the rows
       qa_block_ring_breaks and qa_block_spacing_violations.
   * - R7
     - The PFD dead-zone row read near 0 ps for any PFD meeting the reset-pulse row and missed mismatched
       REF and FB paths. The TAP and FILL leakage row read 0 A for any layout.
     - Medium
     - pfd_transfer bounds UP width minus DN width against phase errors of 5, 10, 20 and 50 ps of both
       signs. The TAP and FILL row becomes tap_fill_short and claims only to find a rail short.
     - Not built yet. Pending rows ``fulcrum:spec:pfd_transfer`` and ``fulcrum:spec:tap_fill_short``.
   * - R8
     - Y of DIV3_WN is high for one input period in three (333 ps at 3 GHz), the half-period of a 1.5 GHz
       TFF_R. Any skew on Y breaks the divide-by-12 at f_rated, and no row checked it.
     - Medium
     - tff_r_fmax rises to 1.9 GHz typical and 0.95 GHz slow. The new row div12_ratio checks the
       divide-by-12 at f_floor and f_rated.
     - Covered by the spec rows tff_r_fmax_typ and tff_r_fmax_slow (2.89 GHz typical, 1.78 GHz slow)
       and div12_ratio (exactly 12 at f_floor and f_rated at both CI corners) in ``signoff run
       signoff/fulcrum.toml``. Y of DIV3_WN now comes from Q1b and is high for 1.58 to 1.65 input
       periods at f_rated (``make corners``).
   * - R9
     - Because the capacitors of an extracted netlist leave out device capacitance (1.58 fF against
       7.10 fF on a kit flip-flop), the hand estimate of critical charge came out two to six times low.
     - Medium
     - C is taken from an ``.ac`` run of the extracted netlist at the hold point and the margin from a
       DC sweep of the reading stage. Estimate and bisection must agree within 30%.
     - Not built yet. Pending row ``own:qcrit``.
   * - R10
     - Each E-TSPC flip-flop inverts, so the next state is Q1b = not Q2b and Q2b = (not Q2b) or Q1b.
       Read as (Q1b, Q2b) the cycle is 11, 01, 00, and a bench asking for 10 fails a correct cell.
     - Medium
     - The sequence row asks for the three states of the reference cycle, and the bench and datasheet
       state the order of the pair. The equations are run in Icarus before sizing.
     - Covered by the Icarus testbench ``tests/div3_wn_tb.v`` (run by ``tests/test_models.py``) of the
       equations in DIV3_WN State Sequence, section 2, and by the spec row div3_wn_sequence, whose bench
       reads the pair as (Q2b, Q1b) and passes at both CI corners.
   * - S1
     - Three DIV23 set to 2, 2 and 3 see 0.25 GHz and 0.125 GHz at their second and third stages
       with the input at f_floor. DIV23 holds state on dynamic nodes and is specified only from
       f_floor, and no row simulated the chain.
     - High
     - The divide-by-2/3 chain is one DIV23 at the clock input followed by two static TFF_R, so only
       the first stage runs at the input frequency. The own row chain_ratio checks it at f_floor and
       f_rated, and the lowest working frequency of each divider is reported.
     - Covered by the chain bench (``fulcrum/chain_bench.py``, row chain_ratio), which passes at
       both CI corners in ``signoff run signoff/fulcrum.toml``: exactly 8 with MC high and 12 with MC
       low at f_floor and f_rated. The lowest working frequency, halving from f_floor, is 15.6 MHz
       (the last step above 10 MHz) for DIV3_WN, DIV23 and TFF_R at both CI corners, in section 7 of
       each datasheet.
   * - S2
     - The divider rows drive CLK with 20 ps edges, while in the block a buffer drives several clock
       pins and their wires, most slowly at the slow corner. Liberty allowed 0.3 ns clock slews against
       a 167 ps half-period at 3 GHz.
     - High
     - Each divider bench also runs with CLK through the block's clock buffer into its real load, and
       the slowest edge proven at f_rated, with a margin, becomes the max_transition of each CLK pin.
     - The clock_edge bench (``fulcrum/clock_edge.py``) drives DIV3_WN, DIV23 and TFF_R through two
       INV_X1 into the CLK pins of DIV3_WN and DIV23. All three rows clock_edge_* pass at both CI
       corners, with a 66 ps edge (typical) and a 99 ps edge (slow) at the pins. The first DIV23
       failed the typical run in the divide-by-2 mode. Its X2 pull-up P21 (0.30 to 0.46 um) and the
       output nMOS pair of FF2 (0.35 to 0.60 um) were widened after single-width probe runs on the
       extracted netlist, which raised its slowest proven edge from none to 109 ps (typical). The
       sizer (``make sizing-div23``, ``doc/cells/DIV23_sizing.rst``) ends 10 % lower in energy from
       those widths, but it does not run the buffered clock, so its end point is not drawn. The
       max_transition of each divider's CLK is 0.8 times
       the slowest ideal edge at which it divides at f_rated (80 ps typical and 160 ps slow for both
       dividers, ``make lib``). The routed wire of the clock net waits for the block, pending row
       ``own:clock_edge``.
   * - R11
     - The two-transistor output stage rises while CLK is low, so Y of the first DIV3_WN was high for
       only 0.54 to 0.72 of an input period, shorter than the half-period of the 1.9 GHz TFF_R row.
     - High
     - The own row tff_r_min_pulse bounds TFF_R's shortest clock pulse, and div12_ratio checks the pair.
     - Covered by the rows tff_r_min_pulse_typ and tff_r_min_pulse_slow (93.6 ps against 150 ps
       typical, 153.7 ps against 300 ps slow) and div12_ratio in ``signoff run
       signoff/fulcrum.toml``. ``tests/test_tff_r_bench.py`` checks the bench's pulse with a second
       deck, in which a pulse 10 ps shorter fails to toggle and one 10 ps longer toggles. Y of DIV3_WN
       now comes from Q1b. The high times of Y are given in "DIV3_WN Hardened Divide-by-3: Design
       Study", section 3, and "DIV23 State Sequence", section 5.
   * - R12
     - In state 11 with CLK high, FF1's ratioed output stage fights itself, so Q1b fell to 0.695 VDD at
       fs whatever P_WIR was, and the ratioed stages drew about 120 uA at any clock.
     - High
     - Three forms of the output stage are sized for energy under the hold and speed rows at five
       corners, and one is chosen on the figures.
     - Covered by ``make sizing`` (the tables in ``doc/cells/DIV3_WN_study.rst``, section 4), which chose the
       non-ratioed series stage. On the extracted cell, ``make corners`` gives a hold of 0.807 to
       0.840 VDD and 30.7 fJ an input cycle at 3 GHz typical, against 53.9 fJ for the first drawing
       (commit fe06180) in the same bench, run with ``signoff sim`` before the redraw.
   * - R13
     - With P_WIR shorted, the first DIV3_WN still divided by exactly 3. Only the state pair and the
       level of Q1b showed the short.
     - High
     - The bench reads the state pair and Q1b's level, and two more fault entries judge the short by
       spec:div3_wn_sequence and spec:div3_wn_q1b_hold. The merged net keeps the name Q1B.
     - The hold entry catches it (0.482 VDD typical, 0.524 VDD slow, ``signoff run`` on the
       power-delay redraw), and the merged net is named q1b in the fault's netlist. The sequence
       entry catches it at the slow corner since that redraw; on the drawing before it the merged
       net read 0.56 VDD (typical) in state 11, above VDD/2, and the entry missed it. A speed entry
       still misses it (3.45 GHz typical with the short), pending row
       ``fulcrum:faults:pwir_short_fmax``.
   * - R14
     - The two TFF_R sum four DIV23 periods, so an output period is 2a + 3b input periods with
       a + b = 4. If MC changes after one, two or three of them, that period is 9, 10 or 11 input
       periods, and a row demanding exactly 8 or 12 fails a correct chain.
     - Medium
     - The row demands 8 or 12 in steady state and, in the one output period in which MC changes, a
       whole number from 8 to 12 with both phases longer than the tff_r_min_pulse limit. MC is
       stepped at four phases in both directions.
     - Covered by the chain bench and row chain_ratio, which pass at both CI corners in ``signoff run
       signoff/fulcrum.toml`` (the changing periods read 9, 10, 11 and 12 with MC rising and 11, 10,
       9 and 8 with MC falling, at both corners), and by
       ``tests/test_ratio.py``, in which a period of 10 across the change passes and 7, 13 and 10.3
       fail.
   * - R15
     - DIV3_WN and DIV23 have no reset and path A's TFF_R take RN from TIEHI, so REF and FB start k
       input periods apart, k from 0 to 11, and UP or DN can stay high for most of each period.
     - Low
     - Section 11 states the offset, and a block bench judges that the difference of the UP and DN
       widths stays the same from period to period.
     - Not built yet. The block bench waits for the PFD and the block, pending rows
       ``own:cell:PFD`` and ``fulcrum:routed``.

   * - R16
     - DIV23's Y max_capacitance (9.6 fF typical, 12.4 fF slow) lay below TFF_R's clock pin alone
       (10.5 fF), so the net DIV23.Y to TFF_R.CLK of the first block was illegal in Liberty terms
       before any wire.
     - High
     - Y is driven by three inverters, the last of two fingers (section 10 of
       ``doc/div23_states.rst``). Y max_capacitance is now 25.6 fF typical and 37.2 fF slow, against
       20.5 fF and 20.3 fF of pin plus 10 fF of wire.
     - Covered by ``fulcrum/drive.py`` in the Verilog and datasheets stage of ``make check``, which
       fails when a net that clocks a TFF_R is over its driver's limit, with its table
       ``doc/cells/drive.rst`` under ``[[rebuilt]]``, by ``tests/test_drive.py`` (a limit just past
       the load fails, an equal one passes) and by ``tests/test_drive_hand.py``, in which DIV23's
       schematic swings within 10 % of the rails into the pin and the wire and falls short at twice
       its max_capacitance.
   * - R17
     - With five cells ``signoff run`` took 22.5 of its 28 minutes on two cores, the spec benches
       902 s of check time, and the fault entries ran those benches again. Abutment grows with
       pairs of cells, so the sign-off projected to 50 to 55 minutes at twelve cells.
     - High
     - Each bench keeps its circuit loaded in one ngspice session and runs two transients side by
       side (``fulcrum/runs.py``). DIV3_WN and DIV23 read the start from state 11 from their runs at
       f_rated, and the chain's MC-step runs end after the last edge that the judge reads. The fault
       entries name ``fails = "spec:ROW"``, which already limits a run to that row's bench and
       corners; ``signoff help`` documents no narrower key. Every figure that a bench prints was the
       same before and after.
     - Covered by ``tests/test_runs.py`` (a session run equals the batch run), the bench tests of the
       shared starts and the chain's stop, and the stage times of ``.ci/run`` on a fresh clone with
       ``taskset -c 0,1``: ``signoff run`` took 774 s on commit 3252b3c (spec 561 s, faults 204 s)
       against 865 s on commit 96cd481 (spec 568 s, faults 296 s). The projection for twelve cells
       is in pending row ``own:ci_budget``, which stays until the full library is measured.
   * - R19
     - The datasheets read their spec values and DIV3_WN's study its corner figures from runs
       outside the build, so after a redrawing the rebuilt check passed with the old figures.
     - Medium
     - ``views/spec/values.csv`` and ``doc/cells/DIV3_WN_corners.rst`` name the sha256 of every
       netlist their run simulated, and ``signoff/steps.toml`` gives each spec row's search step.
     - Covered by the stamp stage of ``make check`` (``fulcrum/stamp.py``), which fails when a
       committed hash differs from this build's extraction or a figure of this build's ``signoff
       run`` differs from the committed one by more than its step, and by ``tests/test_stamp.py``
       (a changed netlist fails, one step off passes, two steps off fails, a missing or garbled
       file fails). The critical-charge results have no stamp yet, pending row ``own:qcrit``.
   * - R21
     - The sizer varied only nMOS and output pull-up widths. The ratioed pull-ups of the first and
       second stages (P11, P12, P21, P22), P_WIR and every length stayed at their first values,
       and those pull-ups set the current that made DIV3_WN draw 1.63 times the kit divider's
       energy at 0.5 GHz.
     - High
     - ``fulcrum/sizing.py --pdp`` varies every device of DIV3_WN and DIV23 with the lengths of the
       ratioed pull-ups, P_WIR and PMC, within the bounds the drawn stacks take. Its objective is
       the geometric mean of the typical energies at f_floor and f_rated; its constraints are the
       hold at five corners, the sequence, division at 1.2 times f_rated and division through the
       block's clock buffer at both CI corners, in both MC modes for DIV23. Its candidates take
       the drawn device parameters and, for DIV23, the whole output buffer. Both cells are drawn
       again at its end points; DIV23 takes a 27th site.
     - Covered by ``tests/test_sizing_pdp.py`` (a length bound just past the drawn stack refused,
       two scores in both orders, a candidate failing one constraint at one corner rejected, a
       fixed search length), ``tests/test_static_hand.py`` (the static current with CLK held low
       against the second stages' pull-ups run alone), the start and end tables of
       ``doc/cells/DIV3_WN_study.rst`` section 9 and ``doc/div23_states.rst`` section 11, and the
       spec rows of both cells in ``signoff run signoff/fulcrum.toml``.

   * - C1
     - Scalar setup, hold, recovery and removal, taken at 30 ps on both pins, were optimistic at
       other allowed slews.
     - High
     - Tables over both pins' transitions, 5 by 2 for MC and 5 by 5 for RN.
     - Rows constraint_div23_mc and constraint_tff_r_rn.
   * - C2
     - TFF_R's scalar minimum pulse widths, taken with 30 ps edges, were short at slower CLK and
       RN edges that its Liberty allows.
     - High
     - Tables over the pin's own transition, read by OpenSTA at that slew.
     - Row constraint_tff_r_pulse and ``tests/test_sta_pulse.py``.
   * - D1
     - Divider fmax in the datasheets and DIV23's Y-high time in its study lacked their bench
       conditions, and the leakage was called a bound.
     - Medium
     - Both conditions are stated, and the leakage is one state's operating point.
     - ``tests/test_datasheet.py``.

R1, R2, R5, R8, R10, R11, R12, S1, R14, R16, R17, R19, R21, C1, C2 and D1 are covered now, and R4 and
R13 are covered but for the speed fault entry that misses. R3 and S2 are covered for the cells drawn
so far. R6 is covered on the cells, their abutted pairs and the first routed block, and R7, R9 and
R15 are not built yet.
