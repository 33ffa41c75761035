# fulcrum_rh

fulcrum_rh is a radiation-hardened standard-cell library for the feedback path
of a clock-synthesis PLL in IHP SG13G2, on a 1.2 V rail with `sg13_lv_nmos`
and `sg13_lv_pmos` devices only. It holds guard-ringed E-TSPC dividers, a
static toggle flip-flop and a three-state phase-frequency detector, with the
plain row cells that a routed block needs around them. The cells sit in rows
of their own, 5.04 um high on a 0.48 um site (`FulcrumSite`), and do not abut
the kit's `sg13g2_stdcell`. The row template is described in
`doc/template.rst`.

## 1. Cells

The cells drawn so far are listed below. Every other cell of the library is a
row of `signoff/pending`.

| Cell    | Function                                               | Ports  | Hardened |
|---------|--------------------------------------------------------|--------|----------|
| DIV3_WN | E-TSPC divide-by-3 with the wired NAND through P_WIR   | CLK, Y | yes      |
| DIV23   | E-TSPC divide-by-2/3, by 2 with MC high, by 3 with MC low | CLK, MC, Y | yes  |
| TFF_R   | static toggle flip-flop with active-low reset          | CLK, RN, Q | yes  |
| INV_X1  | inverter, the sizing load of every circuit             | A, Y   | no       |
| TAP     | well and substrate tie, also the row end cap           | none   | no       |

Every cell also has VDD and VSS. Each cell folder `cells/CELL/` holds the
hand-written schematic (`CELL.spice`), description (`CELL.toml`: ports,
functions, state nodes, timing arcs), layout source (`CELL.py`, on
klayout.db) and functional model (`CELL.v`). Each cell has a generated
datasheet, `doc/cells/CELL.rst`, with a picture of its layout. The state
sequences of DIV3_WN and DIV23 are derived in `doc/div3_wn_states.rst` and
`doc/div23_states.rst`, and the circuit of TFF_R is described in
`doc/tff_r_design.rst`. The design, flip-flop form study, figures at five
corners, comparison with the kit and power-delay sizing of DIV3_WN are in
`doc/cells/DIV3_WN_study.rst`, and DIV23's power-delay sizing is in section
11 of `doc/div23_states.rst`.

## 2. Building and checking

Two commands build and check the library on a fresh machine of the project's
kind, from the repository's root:

    make          # every view from source: GDS, LEF, extracted netlists,
                  # Liberty, Verilog and datasheets
    make check    # unit tests, the build, the routed block,
                  # signoff run signoff/fulcrum.toml, then the stamp check
                  # of the committed results

`.ci/run` installs what the checks use and calls `make check`, printing the
time of each stage. The build writes every generated file under `build/`.
`make views` copies the LEF, Liberty and Verilog views to `views/` and the
datasheets to `doc/cells/` for commit, and the sign-off compares each
committed view with its rebuilt twin. `make spec-record` copies the
specification figures of the last `signoff run` into `views/spec/values.csv`,
from which the datasheets take them.

Each committed results file names the sha256 of every extracted netlist that
its run simulated: `views/spec/values.csv` those of all library cells, and
`doc/cells/DIV3_WN_corners.rst` those of DIV3_WN and INV_X1. The last stage of
`make check`, also run alone as `make stamp`, fails when a named hash differs
from the netlist in `build/extracted/` or that netlist is missing, when a
results file is missing or garbled, and when a figure of the run just made
differs from the committed one by more than the row's search step. The steps
are listed with their reasons in `signoff/steps.toml`, and a row without a
step fails. A netlist that changes therefore needs a new `signoff run` and
`make spec-record`, and `make corners` for DIV3_WN or INV_X1.

The Liberty files `views/lib/fulcrum_rh_typ_1p20V_25C.lib` and
`fulcrum_rh_slow_1p08V_125C.lib` are written by `fulcrum/characterise.py`
from the netlists that `signoff extract` writes. It runs one ngspice process
for each corner, side by side, with the circuit of every cell loaded once.
Delays are taken at 50 % and transitions from 20 % to 80 %, with straight
input ramps, on 5 by 5 tables whose load axis starts at one INV_X1 input.
Setup, hold, recovery and removal are tables over the transition of the clock
(the five points of its delay tables) and that of the constrained pin (the
library's slews up to its max_transition): 5 by 2 for MC of DIV23 and 5 by 5
for RN of TFF_R, because the point at which a clocked stage decides moves with
both edges and not in proportion to them. Each entry is bisected to 1 ps. The
value written lies as far past the limit as its 30 %-short point lies short of
it, and that point must fail. Where the limit lies within 6.67 ps of zero that
point cannot be resolved, so the value is written 1 ps past the limit instead.
Each minimum pulse width is a table over the pulsed pin's own transition (the
library's slews up to its max_transition), with both edges of the pulse at
that transition. A pulse shorter than its ramps turns back at the height it
reached, so its width is still read between its 50 % points. The OpenSTA on
this machine reads such a table at the slew that reaches the pin, that of a
propagated clock or the set_clock_transition of an ideal one, as
`tests/test_sta_pulse.py` shows at two slews. An ideal clock without a
transition is read at 0 ps, below the table's first entry. The Verilog views
add to each functional model a `specify` block with the typical delays and
with each constraint and pulse width at its table's second transition on each
of its pins.

`fulcrum/drive.py` writes `doc/cells/drive.rst` from the same Liberty: every
net of the first block that clocks a TFF_R, with its driver's
max_capacitance against the clock pin plus 10 fF of wire at both corners. It
fails the Verilog and datasheets stage of `make check` when a net is over its
limit.

The bench `constraint` of `signoff run` (`fulcrum/constraint_bench.py`)
checks the published constraints of MC and RN at the ends of their slew
ranges. It reads the Liberty of each corner and looks every value up at a
CLK slew of 10 ps and at CLK's max_transition (also at 100 ps for TFF_R),
and at a pin slew of 10 ps and at the pin's max_transition, interpolated
where the table has an index. The change is placed one tolerance on the side of
the value that favours the cell, 2 ps or 5 % of the value, whichever is larger,
so a Liberty value within that tolerance of the cell passes. MC of DIV23, rising
and falling, is judged against the falling CLK edge that samples it at
1 GHz, and the Y period that this edge starts must show the new ratio inside
setup_falling and the old one past hold_falling. RN of TFF_R is released
against one rising CLK edge, and Q must be set inside recovery_rising and
must stay below VDD/2 past removal_rising. The same bench applies each pulse
of TFF_R one tolerance longer than its min_pulse_width, looked up at pin
transitions of 10 ps, 100 ps and the pin's max_transition, both edges of a
pulse at that transition. Each of six CLK high or low pulses must toggle Q,
and one RN low pulse, with CLK held high and held low, must hold Q below 10 %
of VDD until the next CLK rise sets it again. Every case is printed with its
outcome, and the rows `constraint_div23_mc`, `constraint_tff_r_rn` and
`constraint_tff_r_pulse` hold the number of failing cases to zero.

The library's own hardening rules are checked by the QA deck `rules/qa.drc`, a
KLayout DRC script that `fulcrum/qa.py` runs and judges (`make qa`). In each
hardened cell the p+ ring must hold every NMOS diffusion and the n+ ring every
PMOS diffusion inside one of its holes, clipped to the cell, so each ring is
closed inside its own cell; poly across a ring strip opens it. Drains of two
different state nodes of one device type must be at least 1.00 um apart, edge
to edge; only the two terminals of one transistor that joins a pair listed
under `exempt` in the cell's description are excused. The deck finds the state
nodes by their Metal1 labels, and `fulcrum/qa.py` checks each one's device
types against the extracted netlist. It runs once over a test layout that holds
each hardened cell alone and every ordered pair of them abutted side by side in
four flips and row on flipped row at both rails, and writes
`doc/cells/qa.rst`, the smallest spacing of each pair of state nodes. In
`signoff run` the bench `qa` prints the ring breaks and spacing violations,
which the project's rows `qa_ring_breaks` and `qa_spacing_violations` hold to
zero.

`make block` places and routes the first block, paths A and B of the
architecture, in OpenROAD and writes `build/block/block.def`, `block.odb` and
`block.gds`. The netlist `flow/block.v` is written by hand; `flow/block.tcl`
builds four rows of `FulcrumSite` with TAP at both ends, fills the gaps with
TAP and rings the core with Metal2 and Metal3 straps; `flow/stream.py` merges
the routed DEF with the cell GDS in KLayout. OpenRCX extracts the routed
wires with the kit's rules, and `fulcrum/wires.py` writes the wire
capacitance of the clock nets and of every divider and TFF_R output to
`build/block/wires.csv`. The check `routed` of `signoff run` judges the
block's DRC and LVS, and `doc/block.rst` records its figures.

These studies run outside CI and write generated tables into `doc/cells/`:

    make corners       # the DIV3_WN bench at tt, ss, ff, sf and fs (about 7 min)
    make sizing        # flip-flop forms of DIV3_WN, sized at five corners (about 50 min)
    make sizing-div23  # DIV23 sized from its drawn widths at five corners (about 25 min)
    make pdp-sizing    # DIV3_WN and DIV23 sized by power-delay product from their first
                       # drawings, every device and the ratioed lengths free (about 40 min
                       # on four cores; WORKERS=8 halves it)
    make pdp-measure   # the drawn dividers' figures at five corners (LABEL=start or end)
    make pdp-tables    # the start and end tables of both searches
    make kit-compare   # a divide-by-3 of kit cells, measured as DIV3_WN (about 15 min)

The project needs the sign-off command `signoff`, which is installed on the
machine. It judges DRC, abutment, LVS, extraction, LEF, originality, logic,
Liberty, the specification rows and the planted faults, and its last line is
the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is a row of `signoff/pending`, which CI prints.

The kit must be under `$PDK_ROOT/ihp-sg13g2`. ngspice needs `PDK=ihp-sg13g2`,
which the Makefile and `.ci/run` set, because the machine's default names
another kit.

## 3. Layout generator

The layout sources draw on klayout.db with the kit's layer names. The c4m
flexcell generator (PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2
0.1.3) was tried first with `make c4m-trial`, which draws its inverter and
runs the kit's KLayout DRC without the density rules. Its results are below.

| Canvas          | Pitch (um) | Rails (um) | Size (um)   | Kit DRC                                                  |
|-----------------|------------|------------|-------------|----------------------------------------------------------|
| native          | 0.80       | 1.12       | 1.60 x 5.31 | clean                                                    |
| row, kit rails  | 0.48       | 1.12       | 1.44 x 5.04 | clean                                                    |
| row, 0.86 rails | 0.48       | 0.86       | 1.44 x 5.04 | Cnt.g1, Cnt.g2, Gat.d, pSD.d, pSD.e, pSD.f, pSD.j        |
| row, 0.62 rails | 0.48       | 0.62       | 1.44 x 5.04 | Act.c, Cnt.b, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, LU.a, pSD.c, pSD.i |

The trial disagrees in part with the plan, which expected the 0.48 um canvas to
fail in every setting. The inverter is clean on the row with the kit's 1.12 um
rails, but those rails cover pin tracks 2 and 10 by Metal1 spacing. It fails
on the library's 0.62 um rails, because the generator then stretches the
transistors into the rail tap strips, and the canvas offers no setting for
contact placement. The generator also draws no guard ring and keeps no spacing
between state nodes, so klayout.db is used for every cell.

## 4. Repository

The folders below hold the project.

| Folder     | Contents                                                           |
|------------|--------------------------------------------------------------------|
| `cells/`   | one folder a cell, with the hand-written sources                   |
| `fulcrum/` | Python package: template, layout, LEF, characteriser, Verilog and datasheet writers, bench drivers, sizer |
| `benches/` | ngspice decks of the specification rows and the kit comparison     |
| `signoff/` | sign-off configuration, locked limits, the pending list and the spec rows' search steps |
| `views/`   | committed LEF, Liberty, Verilog and spec figures, written by `make views` and `make spec-record` |
| `doc/`     | template, state derivation, datasheets, design study, design review |
| `rules/`   | the QA deck of the hardening rules                                 |
| `flow/`    | block netlist, OpenROAD script, GDS streaming and the c4m generator trial |
| `tests/`   | unit tests, the Icarus testbench and the planted faults            |

`signoff/fulcrum.limits.toml` is the locked specification. It is copied from
the project's lock and never edited.
