Timing monitor
==============

The monitor macro has rows of one launch flop, a line of dlyinv_2 stages and one errff_1 per tap. The launch flop
is a dff_1 whose Q drives an inv_1 back into D, so it toggles on every clock edge and launches a rising and a falling
edge in turn. The edge passes N untapped stages and then 8 tapped stages. Tap k is the output of tapped stage k and
drives the D of errff_1 k. A tap is late when its edge arrives after the open edge of errff_1's window, and it is
flagged when ERR is high at the read time. The reading is the count of flagged taps, and it must equal the count of
late taps.

The row is described once, in flow/design/row.toml. The routed block (doc/block.rst), errff_1's ruler rows, the
timing budget and the macro all read it:

.. list-table::
   :header-rows: 1

   * - key
     - value
     - set by
   * - taps
     - 8
     - the specification
   * - offset (N)
     - 8 untapped stages
     - the timing budget, the least that holds tap 1 past the close edge
   * - period_ps (T)
     - 4020
     - the timing budget
   * - tap_met2_um, tap_met3_um
     - 2.22, 24.96
     - the placed macro: a rise through the flop row, and a run of about one errff_1 pitch
   * - link_met2_um, link_met3_um
     - 0.74, 22.01
     - the placed macro: between tapped stages, one errff_1 pitch less the pins' offsets
   * - untapped_met2_um, untapped_met3_um
     - 0.74, 1.44
     - the placed macro: between packed untapped stages, and into tapped stage 1
   * - launched_met2_um, launched_met3_um
     - 1.295, 2.40
     - the placed macro: the launch flop's Q to the inverter and the first stage

Wires
-----

The budget lumps the wires on each stage's output as one capacitance. The figure per um is that of a minimum-width
wire over the layer below, from the extraction section of the kit's Magic technology file,
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, in its nominal variant (extract style ngspice()):

.. list-table::
   :header-rows: 1

   * - layer
     - width (rule)
     - overlap, side overlap
     - per um
   * - met2 over met1
     - 0.14 um (m2.1)
     - 133.86 aF/um2, 67.05 aF/um
     - 152.8 aF
   * - met3 over met2
     - 0.30 um (m3.1)
     - 86.19 aF/um2, 69.85 aF/um
     - 165.6 aF

A tap net is then 4.47 fF and a link 3.76 fF, 8.23 fF on every tapped stage but the last, which has no link. An
untapped stage's link is 0.35 fF and the launch net 0.60 fF. The wire to a neighbour on the same layer is left out.

The first budget (commit 05f9718) took the lengths from the plan: a tapped stage under its errff_1, with a tap net
of 3.33 um on met2 and 2.40 um on met3 (0.91 fF). The placer could not keep that. The untapped stages and the launch
flop fill 61 sites ahead of tapped stage 1, so with the line running left to right every tapped stage lies about
one errff_1 pitch along from its flop, and every tap net runs 25 um (design review P1). The lengths in the table
above are the placed ones, and a test holds each to the mean that the placer gives within one track. The untapped
links and the launch net were left out at first, and the reading bench's row then ran 79 ps behind the budget's at
tap 1 at tt (design review P5).

Window at the ruler's slew
--------------------------

The tap edges are three to nine times slower than the 80 ps ramp at which errff_1's window is first stated, and
the flop flags a slow edge earlier (design review Y2). ``orcanary datasheet`` therefore also states the window with
D driven as a row drives it: an 80 ps source feeds a dlyinv_2 whose tap holds an errff_1, which drives a second
dlyinv_2, and that one drives the errff_1 under test and the next stage. Each stage carries a tap net and a link.
The source is moved so that D crosses half VDD at the wanted time, by the source-to-D delay measured first. The
search is the same as the ramp rows' (doc/errff.rst), at the row's period and at tt, ss and ff, where ff is process
ff at 1.95 V and -40 C as in signoff/monitor.limits.toml.

These rows are in doc/datasheets/errff_1.csv with driver ``dlyinv_2``, beside the ramp rows, and come from
``make datasheet``. Times in ps, CLK ramp 80 ps, period 4020 ps:

.. list-table::
   :header-rows: 1

   * - corner, D
     - D edge, 20 to 80 %
     - open
     - close
     - open, 80 ps ramp
     - close, 80 ps ramp
     - read slice
     - read time
   * - tt, rising
     - 316.5
     - -69.2
     - 1781.7
     - -10.0
     - 1833.3
     - 2142.8 to 3951.0
     - 2570
   * - tt, falling
     - 192.1
     - -88.5
     - 1757.9
     - -40.4
     - 1810.4
     -
     -
   * - ss, rising
     - 434.1
     - -167.0
     - 2563.7
     - -35.1
     - 2680.7
     - 3192.1 to 4686.5
     - 3810
   * - ss, falling
     - 299.4
     - -135.3
     - 2579.5
     - -50.4
     - 2665.0
     -
     -
   * - ff, rising
     - 235.6
     - -28.1
     - 1253.1
     - not stated
     - not stated
     - 1480.0 to 3344.7
     - 1790
   * - ff, falling
     - 132.0
     - -55.6
     - 1221.7
     -
     -
     -
     -

At the ruler's slew both edges move earlier, the open edge by 48 to 132 ps and the close edge by 52 to 117 ps.
The D edges agree with the tap edges of the budget's row transient within 3 % (313.1 to 319.1 ps rising and 193.3
to 193.8 ps falling at tt), and tests/test_budget.py holds them within 5 %.

Timing budget
-------------

``orcanary monitor budget`` (``make budget``, orcanary/monitor/budget.py) simulates one row of the extracted cells,
as flow/design/row.toml gives it, with the wires lumped on the tapped stages, at tt, ss and ff. It runs one ngspice
session per corner, on one thread, side by side. The clock has 80 ps ramps at the row's period. The first launch is
a settling cycle and the next two give both launched edges, told apart by Q's level after each. Every node's
arrival is its n-th crossing of half VDD after the n-th launching edge. The conditions are checked for each corner
and launched edge against the ruler rows of that corner, and each must hold with 100 ps of margin:

.. list-table::
   :header-rows: 1

   * - column
     - condition
   * - race_margin_ps
     - tap 1's next edge arrives after the later close edge (Y1)
   * - close_margin_ps
     - every late tap arrives before the earlier close edge, so the reading counts each late tap
   * - read_margin_ps
     - the read time lies inside the read slice, whose end moves with T
   * - count_margin_ps
     - at tt and ss, tap 8 is late and tap 1 is not, so the row flags 1 to 7 taps
   * - open_distance_ps
     - every tap at least 60 ps from its open edge, at T, at the shortest period and at the quiet period

The race does not depend on T, and sets N. The row's own transient gives the arrivals with fewer untapped stages,
because the tapped line would then start from an earlier untapped node whose edge has the same direction, for the
same launch or the other one. At a 3810 ps period and with the plan's wires, a row simulated with 8 stages matched
these figures from the 9-stage row within 4.5 ps at tap 1 and 5.7 ps at tap 8, at every corner and launched edge.
The command fails when the row's N misses the race, or when N - 1 stages would still meet it.

T is searched on a 10 ps grid from 1 to 20 ns for the period that keeps the least margin of the other conditions,
less what each needs, largest, for the shortest period that meets them all, and for the shortest at which no tap is
late by 100 ps (the quiet period). The last two are the monitor_reading bench's other periods. The row's own period
must meet every condition, or the command fails, naming the condition that falls furthest short and the best
period. errff_1's ruler rows are stated at the row's period, and their edges move with it, so the best period moves
too. With the placed tap nets it went from 3670 to 4120 ps, then to 3970 and back to 4120 as the rows were stated at
each (design review P2). The command therefore holds the row's period to the conditions and writes the best one
beside it, rather than requiring the two to be equal.

The specification asks for 20 ps between a tap and its open edge. The budget asks for 60, because it simulates one
row with lumped wires while the bench reads the extracted macro: the macro's rows ran up to 44 ps behind the
budget's near taps 7 and 8 at tt, and its errff_1 cells took a D that the ruler rows put 24 ps past the open edge at
tt and 33 ps at ss (design review P6). At 20 ps the bench read one tap short at tt and ss.

``make budget`` wrote doc/datasheets/monitor_budget.csv as below. CI builds it again and signoff's ``rebuilt``
check holds the committed copy equal to it. N = 8, T = 4020 ps, which is also the best period, shortest period
4010 ps, quiet period 6700 ps. Arrivals after the launching edge and margins in ps:

.. list-table::
   :header-rows: 1

   * - corner, Q
     - tap 1
     - tap 8
     - late taps at T
     - race
     - close
     - read
     - count
     - open distance
     - race with N - 1
   * - tt, rising
     - 1977.1
     - 4292.8
     - 2
     - 195.4
     - 1485.1
     - 427.2
     - 342.0
     - 82.9
     - 110.5
   * - tt, falling
     - 2109.2
     - 4352.2
     - 2
     - 327.5
     - 1425.7
     - 427.2
     - 420.7
     - 176.9
     - 51.2
   * - ss, rising
     - 2956.5
     - 6380.1
     - 6
     - 377.0
     - 203.6
     - 617.9
     - 928.2
     - 75.3
     - 223.7
   * - ss, falling
     - 3124.6
     - 6464.6
     - 6
     - 545.1
     - 119.1
     - 617.9
     - 728.4
     - 100.1
     - 163.2
   * - ff, rising
     - 1406.8
     - 3031.9
     - 0
     - 153.7
     - 2209.8
     - 310.0
     - not read
     - 950.0
     - 108.8
   * - ff, falling
     - 1499.5
     - 3065.6
     - 0
     - 246.4
     - 2176.1
     - 310.0
     - not read
     - 888.8
     - 37.2

Every margin is at least 100 ps, and every tap stays at least 75 ps from its open edge at the three periods. With
7 stages the race falls short at tt and ff, so N = 8 is the least.

The review's probe gave N = 9 against the ramp rows' close edges (design review Y1). The ruler rows close 52 to
117 ps earlier, so tap 1 clears them with one stage fewer. The tightest margins are the race at ff with a rising Q,
153.7 ps, and the close margin at ss with a falling Q, 119.1 ps. Mismatch is not applied to the budget, so those
margins are not yet held over mismatch samples (design review B2).

Between taps 1 and 7 a tapped stage takes 340 ps on average at tt and 505 ps at ss, with its link and errff_1.
Tap 8 has no link and no next stage, so its stage is shorter (186 to 278 ps at tt). At T the row reads taps 7 and
8 as late at tt, and taps 3 to 8 at ss.

Hand check
----------

tests/test_budget_hand.py sums tap 1's arrival stage by stage from lib/orcanary__tt.lib (orcanary/monitor/hand.py):
dff_1's clock to Q at a 48 ps clock slew, then each dlyinv_2 with the slew of the stage before, at loads of the
next input's capacitance, plus errff_1's D and the lumped wires on the tapped stages. Against the transient:

.. list-table::
   :header-rows: 1

   * - Q
     - transient
     - Liberty sum
   * - rising
     - 1977.1
     - 1886.2
   * - falling
     - 2109.2
     - 2020.2

The sum runs 4.2 to 4.6 % early, and more along the line (6 to 7 % at tap 8), because the Liberty puts a dlyinv_2
with a rising output about 11 % faster than a chain of them runs (design review B1). The test holds each arrival
within 10 % and the gap between the two launches (132 ps in the transient, 134 ps in the sum) within 30 % and of the
same sign. A factor of 2 fails the first, and swapped launches fail the second.

Placement
---------

``orcanary monitor build --taps 8 --rows 4`` (``make monitor``, orcanary/monitor/place.py) places one row pair with
CP-SAT and repeats it, since the rows of the macro share only CLK and the supplies. A row pair is a line row and,
above it and flipped about the shared VPWR rail, a flop row. The model holds:

.. list-table::
   :header-rows: 1

   * - group
     - constraint
   * - sites, no overlap
     - every instance on the site grid of its row, none overlapping, inside the row's width less the reserved sites
   * - order
     - the line runs left to right, from the launch flop through the untapped stages to stage 8, with one free site
       after the launch flop; the errff_1 cells and the taps keep their order
   * - tap distance
     - every point of every cell within 15 um of a tap_1 centre in its row: one tap reaches the whole cell, or the
       cell lies between two taps no more than 30 um apart
   * - tap-net length
     - every tap net's met3 run the same length, and at least 0.96 um, so that its met3 meets the minimum area
   * - tap-net tracks
     - tap nets on one met3 track keep the met3 spacing between their pads; on the upper track, two met2 tracks from
       every errff_1 clock and D column but their own
   * - link length
     - the links between tapped stages equal within one track (0.48 um) on the reserved link track
   * - ERR columns, clock column
     - no line-row pin on the met2 columns that ERR wires run down, and the launch flop's clock rise off every
       errff_1 pin column

Site 0 of every row holds a tap_1 under the clock trunk, and the last three hold tap_1 under the power straps. The
objective is lexicographic, as three solves: the width, then the ruler's wire (the sum of the links of the line),
then the tap nets' wire, each with the one before held. The solver runs one worker with a fixed seed and stops
at 20 deterministic units per stage, never at a time. A stage that ends feasible but not optimal is reported with
its bound. An infeasible model fails with the constraint groups that the solver's assumptions name, and no layout
is written. The CLI prints each better solution as it comes.

The specification allows one track of difference between tap nets. The placer draws them equal: at a spread of one
track the ruler was one link a site shorter and the length check sat exactly on its limit.

``make monitor`` in the working tree of commit c51cc58 gave, and commit 28f4549 places the same macro:

.. list-table::
   :header-rows: 1

   * - stage
     - status
     - objective
     - bound
   * - width
     - optimal
     - 405 sites
     - 405
   * - ruler wire
     - optimal
     - 165.60 um
     - 165.60
   * - tap-net wire
     - optimal
     - 199.68 um
     - 199.68

The row pair is 194.40 um wide, against 186.72 um (389 sites) for the flop row alone. The macro is 194.40 um by
26.64 um. Every tap net is 27.18 um long, 2.22 um of met2 and 24.96 um of met3, and the links are 21.60 and
22.08 um of met3.

Layout
------

orcanary/monitor/macro.py writes build/monitor/monitor_8x4.gds with instances of the leaf cells read from
build/gds, fill_1 in every free site, and the wires as rectangles in the top cell. Each wire rectangle carries its
net's name as GDS property 1, which the wiring check reads. Pins are reached at track points that the template
keeps free for a via, and the macro checks each against the drawn cell before it draws. Met2 and met3 landing pads
are square, so that a net's length is the sum of its rectangles' long sides less their short sides.

.. list-table::
   :header-rows: 1

   * - net
     - route (y in a row pair)
   * - launched, toggle
     - the launch flop's Q to the inverter's A and the first stage on the met3 link track (1.11 um), the inverter's Y
       back to D on met3 at 1.85 um
   * - ruler links
     - each stage's Y at 0.555 um to the next stage's A at 0.925 um, on the met3 link track
   * - tap nets
     - from the stage's Y at 2.775 um up on met2 to met3 at 4.07 or 4.81 um, along to the errff_1's D column and up
       to D at 4.995 um
   * - CLK
     - met2 from each clock pin to a met3 spine at 6.29 um, and a met2 trunk at x = 0.24 um from the outline's lower
       edge through every spine
   * - ERR
     - met2 from ERR at 6.105 um straight to the nearer of the outline's lower and upper edges; the two rows nearest
       an edge use the ERR pin's two columns
   * - VPWR, VGND
     - a met4 strap each over the reserved taps at the right end, with via1, via2 and via3 stacks on every rail of
       its supply

The leaf cells' met1 rails are centred on the row boundaries, so the bottom and top rails of the macro (both VGND)
lie half outside its rows. The outline therefore runs along their outer edges, 0.24 um past the rows at the bottom
and at the top, and the macro is written 0.24 um up so that the outline starts at the origin: 194.40 by 27.12 um
for the 8x4 macro. Every wire of the macro's own stays inside it. The ERR and CLK wires run on met2 to the
outline's edge, where their pins lie, and the met3 pads of the power straps on the end rails are 0.48 by 0.52 um
and moved inward, where a square 0.50 um pad had reached 0.01 um past the right edge and 0.01 um past the rails.
tests/test_monitor_outline.py reads the GDS and the LEF and finds no drawn li1 or metal past the outline, on the
built macro and on a 2x2 macro. The deliberate test bug tests/faults/power_pad_overhang.patch centres the power
pads on their rails again, and the same test, applied to a copy of the package, finds them 0.02 um past the bottom
and the top.

A neighbouring row that abuts the outline puts its own rail, 0.48 um wide and centred on its row boundary, over
the outer half of the macro's end rail. That joins the two where the neighbour's rail there is VGND. Where it is
VPWR it is a short, so such a row is flipped to bring VGND to the macro, or kept one rail (0.24 um) and the met1
spacing (0.14 um) away. The LEF's met1 obstruction covers the whole outline, and a router therefore keeps its own
met1 off the rails as well. This is the geometry; no block with the macro and its neighbours was drawn or checked.

Wiring check
------------

``orcanary monitor check`` (orcanary/monitor/check.py) reads the top cell's wires back from the GDS, never from
the placer's data, and builds z3 models. On each of met1 to met4, a point inside two different nets' rectangles,
each grown by half the kit's spacing (m1.2 and m2.2 0.14 um, m3.2 and m4.2 0.30 um, read again from the kit's
KLayout deck by a test), is a short or spacing fault. Two tap nets whose lengths differ by more than one track
(0.48 um) are a length fault. Unsat is clean, sat prints the witness with its coordinates, and unknown fails. Each
query has its own z3 context and a resource limit (rlimit 20,000,000), never a time-out. The link of tap k carries
the name r.link_k, because it meets the tap net only through stage k's li1 pin, and the check counts only the tap
net's own wire.

When signoff runs the check as its monitor_wiring bench, it also reads signoff's extracted netlist of the macro and
sums the capacitors on each tap net. On the macro above:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - shapes in the top cell
     - 1429
   * - tap nets
     - 32
   * - length_spread_um
     - 0
   * - tap net wiring, taps 1 to 7
     - 11.8 to 12.4 fF (with the cells' own pin wiring)
   * - tap net wiring, tap 8 (no link)
     - 7.9 to 8.0 fF

tests/test_monitor_check.py holds the check to GDS cases that it writes from tests/cases/monitor_check.toml: a
spread of 0.47 um (clean) and 0.49 um (fault), in both orders; a short; met2 at 0.135 and 0.139 um (faults), 0.140
and 0.145 um (clean), met3 at 0.295 (fault) and 0.305 um (clean), and met1 and met4 just under their rules; an
rlimit of 1 (unknown, fails); a missing, a truncated and a cut GDS; a shape with no net; and a path or polygon in
place of a rectangle. Rectangles are grown as squares, so two corners 0.10 um apart each way (0.141 um on the diagonal) read as a fault that the kit's deck
passes. That case is written as a test of the check's own rule.

Views
-----

``make monitor`` writes every view of the macro:

.. list-table::
   :header-rows: 1

   * - view
     - written by
   * - build/monitor/monitor_8x4.gds
     - orcanary/monitor/macro.py, from the placement
   * - build/monitor/mag/monitor_8x4.mag
     - Magic (cells/macro2mag.tcl), which reads that GDS over the library's own leaf cells in build/mag, so the
       Magic cell instantiates them and carries only the wires; Magic also writes build/monitor/monitor_8x4_magic.gds
       from it
   * - build/monitor/monitor_8x4.spice
     - orcanary/monitor/schematic.py, from the row description and the leaf cells' schematics, never from the
       layout: a subcircuit with the ports CLK, ERR[31] down to ERR[0] (tap t of row r on bit 8r + t - 1, taps
       counted from 1), VPWR and VGND; the routed block's xor2_1 parity cells are not in the macro
   * - lef/monitor/monitor_8x4.lef
     - orcanary/monitor/views.py: CLASS BLOCK, CLK and ERR pins on met2 at the macro's edges, VPWR and VGND on the
       met4 straps, and an obstruction over the rest of li1 and met1 to met4; committed, and held to the rebuilt copy
   * - build/extracted/monitor_8x4.spice
     - ``signoff extract``, for the second simulation

signoff judges the Magic cell, as the GDS that Magic writes from it. The z3 check reads the GDS that the macro
writer drew, whose rectangles carry their nets.

Reading bench
-------------

``orcanary monitor reading --bench`` (orcanary/monitor/reading.py) is signoff's monitor_reading bench. It reads
signoff's extracted netlist of the macro and splits it into rows by connectivity through the devices, since the
rows share only CLK and the supplies. A capacitor between two rows (4.5 to 8.9 fF per row) is tied to ground at its
full value in each. A device that joins two rows' ERR bits, or a row that is missing, fails the split. Each row runs
in its own ngspice session, on one thread, at each of three periods from doc/datasheets/monitor_budget.csv: the
budget's (4020 ps), the quiet one (6700 ps) and the shortest (4010 ps). The sessions of a corner run side by side
on a third of the cores, since signoff runs the corners together.

Each session has a settling launch and then one launch of each edge. In the same transient as the flags, every
tap's arrival is its n-th crossing of half VDD after the n-th launching edge, and ERR is read at the stated read
time after the next capture edge. A tap is late when it arrives after its open edge at the ruler's slew, for its
direction at that launch, and flagged when ERR is above VDD/2. The bench prints, over rows, periods and launched
edges, reading_error (flagged less late, the largest magnitude, the negative of two equal ones), flagged_least and
flagged_most at the budget's period, flagged_long_period, and the least distance of a tap from its open edge.

``signoff run signoff/monitor.toml`` in the clean-clone CI run of commit 28f4549 on 2 cores, which gave the same
figures as the working tree:

.. list-table::
   :header-rows: 1

   * - corner
     - reading error
     - flagged at 4020 ps, least and most
     - flagged at 6700 ps
     - nearest open edge, any period
   * - tt
     - 0
     - 2, 2
     - 0
     - 100.7 ps
   * - ss
     - 0
     - 6, 6
     - 0
     - 38.4 ps
   * - ff
     - 0
     - 0, 0
     - 0
     - 860.6 ps

Before the budget lumped the untapped wires and asked for 60 ps from the open edges, T was 4120 ps and the bench
read one tap short at tt and ss: tap 7's falling D in three rows arrived 16 to 24 ps after its stated open edge at
tt, and the main flop still took it (design review P6).

tests/test_monitor_reading.py holds the split to a netlist of two one-tap rows written for it (tests/cases/
monitor_reading/two_rows.spice), with a joining device and a missing row that fail; the counts to taps 1 ps either
side of the open edge and ERR at and just above VDD/2; the reading error's pick to (-1, +2), (+2, -1), (-2, +2) and
(+2, -2); and damaged ngspice output to failures.

Second simulation
-----------------

tests/test_monitor_second.py runs row 0 of the extracted macro at tt at the budget's period and holds every tap's
arrival to the budget's row transient within 5 %. A factor of 2, swapped launches, and tapped stages a sixth faster,
as Y4's probe puts a stage without its link, each fail it. In the bench's run above, row 0 lay 0.2 to 2.5 % behind
the budget, and rows 1 to 3, which the ERR wires of the other rows cross, 0.6 to 3.8 % (up to 48 ps).

Tests of the judging code
-------------------------

A seeded draw of 45 single-site mutations of orcanary/monitor/check.py and reading.py at commit c2beb15 (seed
20261222), run against tests/test_monitor_check.py, test_monitor_place.py, test_monitor_reading.py and
test_monitor_second.py, left twelve real survivors, ten of them in functions that only signoff's benches called
(design review J1). The tests now give ``check.tap_capacitance`` small netlists of its own (one tap capacitor, read
as 1.0 fF, a capacitor on CLK only, a garbled line, a capacitor continued on the next line), read a tap net drawn
as a four-point polygon in OASIS, and give ``reading.figures``, ``reading.simulate`` and ``reading.periods``
canned results, with the least, the most and the nearest each given unequal values in both orders. The twelve
survivors were applied again one at a time, each to a copy of the tree, and all twelve are caught; with the tests
of c2beb15 all twelve survive. Five more mutants of the picks in ``figures`` are caught as well. The other 33
mutants of the draw, 30 that the old tests caught and three that cannot change a result (the two raises after
z3's length answer and the path shortcut in ``find``), are not listed in the project and were not run again.

Sign-off
--------

``signoff run signoff/monitor.toml`` ended SIGNOFF PASS in the same CI run:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in Magic or KLayout
   * - lvs
     - 2024 devices and 35 ports match
   * - pex
     - 1449 fF of wiring
   * - lef
     - 35 pins, 194.4 by 26.64 um, no metal outside a pin or an obstruction (194.4 by 27.12 um since the outline
       covers the end rails, design review J2)
   * - monitor_reading rows
     - every row at tt, ss and ff, as above
   * - monitor_tap_length_spread
     - 0 um (at most 0.48), at tt, ss and ff
   * - length_match_dropped
     - caught: the copy's placer packs the ruler, the width falls to 389 sites, the tap nets spread by 40 um, and
       the check prints a length fault
   * - area
     - 5286.3 um2, with no bound then; 5282.4 um2 with the outline over the end rails, against the locked goal of at
       most 3,900 um2, which stays open until the dense floorplan (signoff/pending)

Beside the routed block (doc/block.rst), which holds one row of the same cells, the global placer's tap nets run
2.22 to 15.60 um, a spread of 13.4 um, where the CP-SAT placer draws every tap net 27.18 um long.

Weekly reading
--------------

``orcanary margin`` (``make margin``, orcanary/monitor/margin.py) is the reading that the macro is built for. It
splits the extracted macro into rows as the reading bench does, and runs every row, or the one that ``--row``
names, at tt and ss at the timing budget's period (4020 ps) or at ``--period``. Each row is the reading bench's
deck in its own ngspice session: a settling launch, then one launch of each edge, with every tap's arrival and its
ERR at the read time in the same transient. The command prints, per row, launched edge and corner, the late and
the flagged taps and what the corner has eaten against tt:

- in taps, the flagged taps less tt's;
- in ps, the time between the first flagged taps of the two readings, on tt's arrivals of the same launched edge.
  A row that flags taps 7 and 8 at tt and taps 3 to 8 at ss has lost tap 7's arrival less tap 3's. Where a
  reading flags no tap the edge lies past the ruler and there is no ps figure. Where one flags every tap the
  figure is a least value.

Mismatch is read more finely than a tap. In each sample the command bisects the clock period at which one tap's
ERR flips, to 1 ps: the tap is flagged below that period and clear above it, so a longer flip period is a slower
path. The tap and launched edge are the ones whose flip period at tt, estimated from the tap's arrival and its
open edge, lies nearest the reading's period (tap 7 with a rising Q on row 0), unless ``--tap`` and ``--edge``
name others. The samples run on row 0, or on the row of ``--row``.

- The session loads the kit's ``tt_mm`` section, and the command fails unless it sets MC_MM_SWITCH to 1.
- Sample k is drawn by ``setseed`` with the seed plus k and ``mc_source``, so every sample is the same whatever
  the number of sessions. The samples of a session run one after another on one row. A netlist of two rows cost
  2.1 times one row in a probe here (45.1 against 21.2 CPU s for one 7 ns step, load included, with a build
  running beside it), and ``mc_source`` draws a sample
  again in a few seconds against 7 to 10 s for a new session, so no sample gets a session of its own.
- The launch flop can start either way, and in one sample of the run below its operating point left Q at 0.85 V.
  The operating point sets how far each transient runs (the second or third launch), and Q after the second
  launch picks the one that carries the chosen edge. Python checks Q after that launch in every step.
- The bracket is 128 ps either side of the estimate, eight steps. Python replays every probe against the
  bisection, and a probe on the wrong side or a flip outside the bracket fails.
- The same bisection on the plain ``tt`` section gives the nominal flip period.

It prints the mean, sigma, spread and worst sample of the flip periods and how far the worst lies past the nominal
one, and fails when the spread is zero. Every line node's arrival after Q's edge in each sample's first step is
kept too, and the spread of the chosen tap's arrival is printed.

The output is build/margin/report.csv, one figure a line (section, row, corner, edge, tap, sample, figure, value,
unit, note), so that one week's file can be read beside another's, and two plots: build/margin/flagged.png, the
flagged and late taps per row, edge and corner, and build/margin/spread.png, a histogram of the flip periods with
the nominal and the worst one. A line on standard error counts the sessions and samples as they finish.

``make margin`` in a clean clone of commit c38b7c6, with an empty HOME on 8 cores, printed the reading below. Every
row reads the same at tt (taps 7 and 8 flagged and late, for both edges) and at ss (taps 3 to 8), so ss has eaten
four taps on every row:

.. list-table::
   :header-rows: 1

   * - row
     - flagged at tt, both edges
     - flagged at ss, both edges
     - eaten at ss, rising Q
     - eaten at ss, falling Q
   * - 0
     - 2
     - 6
     - 4 taps, 1353.3 ps
     - 4 taps, 1341.0 ps
   * - 1
     - 2
     - 6
     - 4 taps, 1362.2 ps
     - 4 taps, 1355.6 ps
   * - 2
     - 2
     - 6
     - 4 taps, 1359.0 ps
     - 4 taps, 1352.7 ps
   * - 3
     - 2
     - 6
     - 4 taps, 1362.1 ps
     - 4 taps, 1355.6 ps

Late and flagged taps were equal in every row, edge and corner. Over 24 samples at tt (seed 20261221), tap 7 of
row 0 with a rising Q gave:

.. list-table::
   :header-rows: 1

   * - figure
     - ps
   * - nominal flip period (plain tt)
     - 4082.5
   * - mean, sigma
     - 4085.1, 31.8
   * - spread (least to worst)
     - 147.0 (4041.5 to 4188.5)
   * - worst sample (12) against nominal
     - +106.0
   * - sigma of tap 7's arrival after Q's edge
     - 14.4
   * - sigma of the flip period less that arrival
     - 25.8

Most of the spread is not the line. The flip period less the tap's arrival holds the launch flop's clock to Q and
tap 7's errff_1 setup at the ruler's slew, and its sigma is nearly twice the arrival's. Sample 12 is 3.5 of those
sigmas out: its tap arrives 14 ps later than nominal, but its flip period less that arrival is 499 ps against a
mean of 409 ps, so its launch flop's clock to Q and its flop's setup together take 90 ps more. The two were not
measured apart, and no probe of that flop alone was run. The samples follow the
order of the devices in the extracted netlist, so a macro extracted again with its devices in another order draws
other samples from the same seeds.

Method checks
~~~~~~~~~~~~~

- Step limit. Row 0's tap 7 at tt, rising Q, bisected on the plain section with a bracket of 4066 to 4098 ps, flips
  at 4082.5 ps with a largest time step of 2, 5 and 10 ps, and at 4085.5 ps with 20 ps. The reading keeps the
  bench's 10 ps. The 2 ps run took 534 CPU s against 124 s.
- Settling launch. Tap 7's arrival after Q in the first launch after power-up lay 1.4 ps later than in the third
  launch of the same edge (3818.35 against 3816.93 ps at tt), so the bisection reads a launch after a settling
  one, as the bench does, although that costs about a third more per step.
- Bisection. tests/test_margin.py bisects a stand-in whose flip period is known. In Python the replay finds flips
  of 4123.4, 3996.01 and 4249.6 ps in a bracket of 3995 to 4251 ps within 0.5 ps, and a flip in the bracket's last
  ps reads as a miss, because it cannot be told from one past the bracket. In ngspice the same deck runs on a row
  of XSPICE digital models (tests/cases/margin/digital_row.spice), with Q started low and high and both edges,
  and finds taps 2 and 3 within 1 ps of 1402 and 1802 ps, with every arrival exact. XSPICE models stop after a
  plot is destroyed, so the deck keeps every plot and saves only the nodes that it measures.
- Zero spread. The stand-in row drawn by ``mc_source`` under three seeds gives one flip period three times, and
  the spread fails. The plain section in place of the mismatch one fails on MC_MM_SWITCH.

Hand check
~~~~~~~~~~

tests/test_margin_hand.py draws 16 samples of row 0 at tt (seeds 4321 to 4336, in two sessions) and takes the
sigma of tap 7's arrival after Q's rising edge, in the first launch that carries it, since only the spread is
wanted. The mismatch study reports a sigma over mean of 0.884 % for dlyinv_2's tap delay at 1x and tt (doc/
mismatch.rst, at ac85d12). That delay is the mean of two stages', so one stage's is 1.25 %, and the root sum of
squares of 1.25 % of each of the line's 15 stage delays up to tap 7 (139 to 408 ps, the mean over the samples)
is the hand figure. In a run of the test at c38b7c6 the samples gave 13.33 ps against 12.73 ps. The test holds the
two within 40 %, which a factor of 2 either way fails, and 16 samples put about 18 % on the measured sigma. The
study's stages carry 6.8 fF and the untapped stages of a row about a third of that; the hand figure takes the same
relative sigma for both.

Cost
~~~~

The clean-clone ``make margin`` above took 20 min 23 s of wall time and 108.5 CPU minutes (user plus system) on 8
cores, the build of the cells and the macro included, of which the reading used nearly all. Each bisection is
eight transients of 11 or 15 ns and costs about 4 CPU minutes, so the 24 samples and the nominal bisection come to
about 100. On 2 cores it was not run; by its CPU time it would take close to an hour. CI therefore does not run
``orcanary margin``. It runs tests/test_margin.py (a few seconds, the stand-in row included) and the hand check,
about 4 CPU minutes.

What is not done
----------------

- Mismatch is not applied to the budget. The architecture asks for the conditions over every mismatch sample.
- The window is stated at T only. At the shortest and quiet periods its edges are taken to be those at T.
- The budget's 60 ps from the open edges covers the gap between the lumped row and the extracted macro that was
  measured here, at T = 4020 ps. It is not derived, and a change of cells or layout can outgrow it; the reading
  bench is what holds it.
- The routed block is clocked at T. OpenSTA on the Liberty sees fewer late taps than the transient, because of B1.
- The weekly reading samples mismatch at tt only, unless ``--mismatch-corners`` asks for ss as well, and on one row.
  ``make margin-full``, with more samples and every corner, is a later release's and stands in signoff/pending.
- At a period other than T the reading takes errff_1's open edges at T, as the bench does, so its late counts and
  its flip estimates carry that error; the bisected flip periods do not.
- The spread of the flip period was not split into the launch flop's clock to Q and the flop's setup.
