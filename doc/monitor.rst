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
     - 7 untapped stages
     - the timing budget, the least that holds tap 1 past the close edge
   * - period_ps (T)
     - 3750
     - the timing budget
   * - tap_met2_um, tap_met3_um
     - 3.51, 8.88
     - the placed macro: the errff_1's D dropping across the shared rail from the other row, and a run of 18 or
       19 sites on the stage's row
   * - link_met2_um, link_met3_um
     - 2.77, 11.73
     - the placed macro: between tapped stages, on the line track over the shared rail, half the two-tap pitch
   * - untapped_met2_um, untapped_met3_um
     - 2.77, 1.44
     - the placed macro: between packed untapped stages, and into tapped stage 1
   * - launched_met2_um, launched_met3_um
     - 5.635, 2.40
     - the placed macro: the launch flop's Q to the inverter and the first stage
   * - tap_wire_ff, link_wire_ff, untapped_wire_ff, launched_wire_ff
     - 2.04, 2.51, 0.93, 1.26
     - the extracted macro: the same wires as capacitance, which the budget lumps (design review V6)
   * - tap_coupling_ff, untapped_coupling_ff, link_clock_coupling_ff
     - 0.69, 0.18, 0.95
     - the extracted macro: the parts of them between neighbouring nets of the line, and to CLK

Wires
-----

The budget lumps the wires on each stage's output as one capacitance. A first figure comes from the placed lengths:
per um, that of a minimum-width wire over the layer below, from the extraction section of the kit's Magic technology file,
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

A tap net is then 2.01 fF and a link 2.37 fF, 4.37 fF on every tapped stage but the last, which has no link. An
untapped stage's link is 0.66 fF and the launch net 1.26 fF.

These lengths leave out what the layout adds around them, and two of their nets lie against a neighbour that switches
the other way. The dense floorplan puts each tap net's D drop and run over the errff_1 of the tap before, whose own D
wiring is that tap's net, and every link over the clock wiring of the two errff_1 cells beside the shared rail. On
the extracted macro, neighbouring tap nets couple by 0.75 to 0.88 fF (0.69 fF on the mean, less dlyinv_2's own
0.16 fF from A to Y), a tap net with its link couples to CLK by about 1.0 fF (0.95 fF less errff_1's own), and
neighbouring nets ahead of tap 1 couple by 0.18 fF. With the lengths lumped to ground, the macro's rows ran 5 to 7 %
behind the budget's row (117 to 207 ps at tap 8 at tt and ss), and the reading bench read a late tap as clear at tt
and flagged one at the quiet period at ss (design review V6). With the coupling between the nets and the rest lumped,
the rows still ran 1.5 to 2.6 % behind (up to 67 ps), mostly ahead of tap 1: an untapped link holds 0.93 fF in the
extraction against 0.66 fF from its length, and tap 1 switches while CLK falls.

The row description therefore carries the extracted wires as well (``*_wire_ff`` and ``*_coupling_ff``), read
from the extracted macro by ``check.line_parasitics``: each line net's capacitance less what the leaf cells' own
pins on it hold (their extracted netlists), the mean over the four rows. The budget's row and errff_1's ruler rows
lump these, with the couplings placed between the nets (to the next net, and from a tap net with its link to CLK)
and taken out of each net's wire, so that every net keeps its total; the lengths and the per-um figures stand in
for a row that has no extracted macro yet. tests/test_monitor_place.py holds every figure to the extracted macro
within 0.02 fF. In fF:

.. list-table::
   :header-rows: 1

   * - wire
     - from the length
     - extracted
   * - tap net (tap 8, which has no link)
     - 2.01
     - 2.04
   * - link of a tap net
     - 2.37
     - 2.51
   * - untapped link
     - 0.66
     - 0.93
   * - launch net
     - 1.26
     - 1.26
   * - of these: neighbouring tap nets, neighbouring nets ahead of tap 1, a tap net with its link to CLK
     - not modelled
     - 0.69, 0.18, 0.95

The first budget (commit 05f9718) took the lengths from the plan: a tapped stage under its errff_1, with a tap net
of 3.33 um on met2 and 2.40 um on met3 (0.91 fF). The first placement could not keep that: with a line row and a
flop row, every tapped stage lay about one errff_1 pitch along from its flop, and every tap net ran 27.18 um
(design review P1). The lengths in the table above are the dense floorplan's, and a test holds each to the mean
that the placer gives within one track. The untapped
links and the launch net were left out at first, and the reading bench's row then ran 79 ps behind the budget's at
tap 1 at tt (design review P5).

Window at the ruler's slew
--------------------------

The tap edges are three to nine times slower than the 80 ps ramp at which errff_1's window is first stated, and
the flop flags a slow edge earlier (design review Y2). ``orcanary datasheet`` therefore also states the window with
D driven as a row drives it: an 80 ps source feeds a dlyinv_2 whose tap holds an errff_1, which drives a second
dlyinv_2, and that one drives the errff_1 under test and the next stage, whose tap holds an errff_1 too. Each
stage carries a tap net and a link as the row description gives them, with the coupling between neighbouring taps
and to CLK (Wires, above).
The source is moved so that D crosses half VDD at the wanted time, by the source-to-D delay measured first. The
search is the same as the ramp rows' (doc/errff.rst), at the row's period and at every corner of signoff/monitor.toml
(tt, ss, ss_cold and ff). Process ff is taken at 1.95 V and -40 C as in signoff/monitor.limits.toml, and ss_cold is
process ss at 1.6 V and -40 C as in signoff/monitor.toml.

These rows are in doc/datasheets/errff_1.csv with driver ``dlyinv_2``, beside the ramp rows, and come from
``make datasheet``. Times in ps, CLK ramp 80 ps, period 3750 ps (the ramp rows' 4000 ps):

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
     - 281.9
     - -57.4
     - 1651.0
     - -11.7
     - 1711.5
     - 2008.9 to 3667.0
     - 2410
   * - tt, falling
     - 166.1
     - -92.6
     - 1633.4
     - -48.1
     - 1691.1
     -
     -
   * - ss, rising
     - 384.2
     - -149.4
     - 2340.3
     - -38.1
     - 2490.3
     - 2966.0 to 4350.5
     - 3520
   * - ss, falling
     - 258.5
     - -143.6
     - 2352.8
     - -62.7
     - 2481.0
     -
     -
   * - ff, rising
     - 208.9
     - -20.5
     - 1182.6
     - not stated
     - not stated
     - 1408.5 to 3119.2
     - 1700
   * - ff, falling
     - 113.1
     - -59.2
     - 1156.6
     -
     -
     -
     -
   * - ss_cold, rising
     - 441.6
     - -184.0
     - 2372.1
     - not stated
     - not stated
     - 3069.1 to 4372.0
     - 3650
   * - ss_cold, falling
     - 182.6
     - -199.8
     - 2354.7
     -
     -
     -
     -

At tt and ss, where both are stated, the ruler's slew moves both edges earlier, the open edge by 44.5 to 111.3 ps and
the close edge by 57.7 to 150.0 ps (the close edge partly because the period is shorter). The D edges agree with the
tap edges of the budget's row transient within 2.4 % (275.6 to 283.3 ps rising and 167.9 to 168.9 ps falling at tt,
against 281.9 and 166.1), except the falling tap edge at ff with a rising Q launched, which is 119.0 ps against
113.1 ps (5.2 %). tests/test_budget.py holds them within 5 % and lists that case as a known miss. Before the next
stage's tap held an errff_1, that tap switched faster than a row's and its coupling slowed D's rising edge 4 to 9 %
past the row's.

The windows and read times are stated with ERR unloaded but for its wire. A load on ERR delays its edge, so a loaded
ERR must be read later by that delay, still inside the read slice. With ERR at the Liberty's 50 fF (its
max_capacitance), the reading at ss fails at the stated read time (doc/errff.rst, Stated window).

Timing budget
-------------

``orcanary monitor budget`` (``make budget``, orcanary/monitor/budget.py) simulates one row of the extracted cells,
as flow/design/row.toml gives it, with the wires lumped on the tapped stages, at every corner of signoff/monitor.toml
(tt, ss, ss_cold and ff). It runs at ss_cold because the ruler and errff_1's delayed clock part most there. It runs
one ngspice session per corner, on one thread, side by side. The clock has 80 ps ramps at the row's period. The first
launch is a settling cycle and the next two give both launched edges, told apart by Q's level after each. Every
node's arrival is its n-th crossing of half VDD after the n-th launching edge. The conditions are checked for each
corner and launched edge against the ruler rows of that corner, and each must hold with 100 ps of margin:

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

``orcanary monitor budget`` wrote doc/datasheets/monitor_budget.csv as below on the working tree of this change. CI
builds it again and signoff's ``rebuilt`` check holds the committed copy equal to it. N = 7, T = 3750 ps, best
period 3740 ps, shortest period 3720 ps, quiet period 6300 ps. Arrivals after the launching edge and margins in ps:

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
     - 1951.1
     - 3957.9
     - 2
     - 300.1
     - 1425.5
     - 401.1
     - 300.5
     - 85.2
     - 4.2
   * - tt, falling
     - 1883.4
     - 3989.5
     - 2
     - 232.4
     - 1393.9
     - 401.1
     - 296.9
     - 82.5
     - 149.6
   * - ss, rising
     - 2864.7
     - 5901.3
     - 6
     - 511.9
     - 189.0
     - 554.0
     - 735.9
     - 156.9
     - 136.0
   * - ss, falling
     - 2827.1
     - 5896.4
     - 6
     - 474.3
     - 193.9
     - 554.0
     - 779.3
     - 134.6
     - 289.1
   * - ff, rising
     - 1387.8
     - 2804.0
     - 0
     - 205.2
     - 2102.6
     - 291.5
     - not read
     - 856.8
     - 3.6
   * - ff, falling
     - 1330.7
     - 2804.0
     - 0
     - 148.1
     - 2102.6
     - 291.5
     - not read
     - 895.5
     - 83.6
   * - ss_cold, rising
     - 2927.0
     - 5970.5
     - 6
     - 554.9
     - 134.2
     - 580.9
     - not read
     - 129.7
     - 94.9
   * - ss_cold, falling
     - 2828.9
     - 5941.4
     - 6
     - 456.8
     - 163.3
     - 580.9
     - not read
     - 137.2
     - 362.9

Every margin is at least 100 ps, and every tap stays at least 82.5 ps from its open edge at the three periods. With
6 stages the race falls short at tt and ff with a rising Q (4.2 and 3.6 ps), at ff with a falling Q (83.6 ps) and
at ss_cold with a rising Q (94.9 ps), so N = 7 is the least.

The review's probe gave N = 9 against the ramp rows' close edges (design review Y1). The ruler rows close 57.7 to
150.0 ps earlier than the ramp rows at tt and ss (above), and tap 1 clears them with two stages fewer. The tightest
margins are the close margin at ss_cold with a rising Q, 134.2 ps, and the race at ff with a falling Q, 148.1 ps.
Mismatch is not applied to the budget, so those margins are not yet held over mismatch samples (design review B2).

Between taps 1 and 7 a tapped stage takes 306.9 ps on average at tt, 457.2 ps at ss and 460.9 ps at ss_cold, with
its link and errff_1 (341.2 and 504.8 ps at tt and ss in the first placement). Tap 8 has no link and no next stage,
so its stage is shorter (180.1 to 249.6 ps at tt). At T taps 7 and 8 are late at tt, taps 3 to 8 at ss and ss_cold,
and none at ff.

Hand check
----------

tests/test_budget_hand.py sums tap 1's arrival stage by stage from lib/orcanary__tt.lib (orcanary/monitor/hand.py):
dff_1's clock to Q at a 48 ps clock slew, then each dlyinv_2 with the slew of the stage before, at loads of the
next input's capacitance, plus errff_1's D and the lumped wires on the tapped stages. Against the transient in
doc/datasheets/monitor_budget.csv, on the working tree of this change:

.. list-table::
   :header-rows: 1

   * - Q
     - transient
     - Liberty sum
   * - rising
     - 1951.1
     - 1817.4
   * - falling
     - 1883.4
     - 1798.4

The sum runs 4.5 to 6.9 % early, and more along the line (8.4 to 8.6 % at tap 8), because the Liberty puts a
dlyinv_2 with a rising output about 11 % faster than a chain of them runs (design review B1). The test asks for each
arrival within 10 % and for the gap between the two launches within 30 % and of the same sign. Both arrivals are
within 10 % and a falling Q reaches tap 1 first in both, but the gap is 67.7 ps in the transient and 19.0 ps in the
sum, so the test lists the comparison as an expected failure. A factor of 2 and swapped launches still fail their
own tests.

Placement
---------

``orcanary monitor build --taps 8 --rows 4`` (``make monitor``, orcanary/monitor/place.py) places one row pair with
CP-SAT and repeats it, since the rows of the macro share only CLK and the supplies. A row pair is a lower row and,
above it and flipped about the shared VPWR rail, an upper row, and every instance takes either (the dense
floorplan). Every net but ERR keeps its met2 inside its own row's band: the line (the launch net and every link)
runs on the met3 track over the shared rail (3.33 um), which both rows reach without crossing, each row has its
own clock spine at its outer edge, and a tap net runs on a met3 track of its stage's row (1.11 or 1.85 um from the
row's rail). Where the errff_1 lies in the other row, its D drops across the rail to that track. The model holds:

.. list-table::
   :header-rows: 1

   * - group
     - constraint
   * - sites, no overlap
     - every instance in one of the two rows on the site grid, none overlapping in its row, inside the width less
       the reserved sites, and within ``--max-width`` where one is given
   * - order
     - the line runs left to right whichever rows its cells take, from the launch flop through the untapped stages
       to stage 8, with one free site after the launch flop; the inverter shares the launch flop's row; the
       errff_1 cells and each row's spare taps keep their order
   * - tap distance
     - neighbouring tap_1 centres of a row, the reserved ones counted, at most 30 um apart, so that every point of
       the row lies within 15 um of one
   * - tap-net length
     - every tap net's length (met2 with the via2 pads, and met3) within one track (0.48 um) of every other's
   * - tap-net tracks
     - every met3 run at least two columns long (m3.6), and runs on one track, the toggle and the ERR jogs among
       them, two columns apart at their ends (m3.2 between via2 pads)
   * - met2 columns
     - in each row's band, every met2 column used once: the pin columns of that row's cells, a D column that
       crosses into it, and the ERR columns of every errff_1 in either row, which the ERR wires of the other pairs
       take over the whole pair (design review V1)
   * - link length
     - the links between tapped stages equal within one track, and every link at least two columns long
   * - pattern
     - past 8 taps, taps 3 on repeat taps 1 and 2 one pitch along, in the same rows and on the same tracks

Site 0 of every row holds a tap_1 under the clock trunk, and the last three hold tap_1 under the power straps. The
objective is lexicographic, as three solves: the width, then the tap nets' total length, then the ruler's wire
(the launch net and every link) with the count of spare tap_1 cells as the last tie. Tap-net wire loads every
tapped stage, while a long link only moves the offset, which the budget absorbs. Each solve starts from the one
before. The solver runs one worker with a fixed seed and stops at 20 deterministic units per stage, never at a
time. A stage that ends feasible but not optimal is reported with its bound. An infeasible model fails with the
constraint groups that the solver's assumptions name, and no layout is written; a cell wider than the tap distance
allows between two taps fails before the solve, naming the tap distance.

A via2's met2 pad is drawn 0.28 um across its column and 0.37 um along it (the kit's enclosures, 0.04 and
0.085 um), so that pads in neighbouring columns keep m2.2 whatever their heights, and met2 conflicts reduce to the
column groups above.

``make monitor`` on the working tree of this change gave:

.. list-table::
   :header-rows: 1

   * - stage
     - status
     - objective
     - bound
   * - width
     - optimal
     - 272 sites
     - 272
   * - tap-net wire
     - optimal
     - 99.12 um
     - 99.12
   * - ruler wire
     - optimal
     - 94.56 um and 9 spare tap_1
     - the same

The build with its z3 check took 17 s of wall time on this tree (``orcanary monitor build --check``, one core).

The row pair is 130.56 um wide. Odd taps have their stage in the lower row and even taps in the upper one, and each
errff_1 lies in the other row from its stage, starting 20 or 21 sites to its left, so that it overlaps the untapped
stages or the errff_1 of the tap before. The pattern repeats every 53 sites (two taps). Every tap net is 3.51 um of
met2 (3.15 um of it the D drop across the rail) and 8.64 or 9.12 um of met3, 12.15 to 12.63 um in all, and the links
are 11.52 and 12.00 um of met3.

The deliberate test bug tests/faults/length_match_dropped.patch drops the length constraint.

Without it the optimum is 14 sites narrower, 258 sites, and its tap nets run 21.60 um of met3 and one 29.28 um: a
spread of 7.68 um (signoff's length_match_dropped fault on this tree).

The constraint binds in the dense floorplan, so the fault is caught by the design's own need, not by the objective
(design review V2).

Side by side
~~~~~~~~~~~~

The first placement kept a line row and a flop row (commit 66f64cb; figures from doc/monitor.rst at that commit,
made by ``make monitor`` and ``signoff run signoff/monitor.toml`` in the CI runs it names). The dense floorplan's
come from ``make monitor``, the budget and ``signoff run signoff/monitor.toml`` on the working tree of this change:

.. list-table::
   :header-rows: 1

   * - figure
     - first placement
     - dense floorplan
   * - row pair width
     - 405 sites, 194.40 um
     - 272 sites, 130.56 um
   * - macro area (outline over the end rails)
     - 5,282.4 um2
     - 3,551.1 um2 (goal at most 3,900)
   * - fill_1 per row pair
     - 1,232 in the macro, 308 a pair
     - 224 in the macro, 56 a pair
   * - tap net, met2 and met3
     - 27.18 um (2.22 and 24.96)
     - 12.15 to 12.63 um (3.51 and 8.64 or 9.12)
   * - link between tapped stages
     - 22.75 um (0.74 and 22.01 mean)
     - 14.29 to 14.77 um (2.77 and 11.52 or 12.00)
   * - wiring capacitance (pex)
     - 1449 fF
     - 1290 fF
   * - tapped stage at tt, taps 1 to 7 in the budget's row, mean of both edges
     - 341.2 ps
     - 306.9 ps
   * - timing budget N, T
     - 8, 4020 ps
     - 7, 3750 ps (extracted wires, design review V6)
   * - reading at tt, ss and ff at T (flagged taps, reading error)
     - 2, 6 and 0; error 0
     - 2, 6 and 0; error 0 (and 6 at ss_cold)
   * - nearest tap to its open edge in the reading bench, tt, ss and ff
     - 100.7, 38.4 and 860.6 ps
     - 86.5, 148.9 and 850.0 ps (121.0 at ss_cold)

Other sizes
~~~~~~~~~~~

A user tiles the macro to the paths they test, with ``--taps`` and ``--rows``. The placement depends on the rows,
because every errff_1 keeps one ERR column for each row of its side (design review V3). Past 8 taps the model places
the pattern of two taps and its pitch (group "pattern"), which the 8x4 optimum already is. Each size below was
built with ``orcanary monitor build ... --check`` on the working tree of this change, one core, and passed the z3
check; their full sign-off is not run:

.. list-table::
   :header-rows: 1

   * - size
     - row pair
     - solves
     - wall time, build and check
     - shapes checked
   * - 8x4
     - 272 sites, 3,540.8 um2
     - all three optimal
     - 17 s
     - 1541
   * - 8x8
     - 272 sites, 7,018.9 um2
     - all three optimal
     - 24 s
     - 3125
   * - 32x2
     - 908 sites, 6,014.6 um2
     - all three optimal
     - 63 s
     - 2333

The areas here are the outline's, which signoff's monitor_8x4.area_um2 exceeds by the 0.19 um that the leaf cells'
wells reach past each end.

An errff_1 has room for 39 ERR columns between its D and ERR pins, so a macro of more than 39 rows fails before
the solve, naming that cause. A review probe built 8x12, 8x16, 8x24 and 8x38 as well, all clean in z3 and in the
kit's KLayout deck. From 8x16 on the ERR columns push the tap nets apart: 8x16 stopped feasible at 379 sites
(bound 273) in 483 s, with tap nets of 20.16 to 24 um of met3. 8x38 needs ``--rlimit 100000000`` for the check's
met2 query (8 min 46 s on one core). A one-pair macro (``--rows 1``) has a single VPWR rail, so its strap is a
met4 pad of 0.48 by 0.52 um (design review V7); a 2x1 macro is clean in the kit's KLayout deck.

Only the 8-tap row has a timing budget. ``--taps`` other than the row description's builds and checks the layout,
and the command says that the row description was budgeted for its own taps: the reading of such a macro means
nothing until a row description of its taps has its own budget. In the review's probe ``orcanary monitor budget``
found no period from 1 to 20 ns that meets every condition for 10 taps (the best, 4720 ps, leaves 70.5 ps of count
margin at tt against 100), and at 3800 ps taps 9 and 10 arrive after the shadow latch closes at ss, late but never
flagged (design review V8). The placement also moves with the rows, so a macro of another size has other wires
than flow/design/row.toml's.

``orcanary monitor wires`` prints the extracted-wire lines of the row description from an extracted macro and says
whether flow/design/row.toml holds them within 0.02 fF; after the layout changes, its lines go into the row
description and ``make budget`` runs again (design review V9). Before the dense floorplan, 8x8 stopped at "each errff_1 has 2 ERR columns, which
serve at most 4 rows", and 32x2 ran 497 s and stopped at "width: no placement within 20.0 deterministic units
(UNKNOWN)"; without the pattern the dense model of 32x2 stops the same way.

Layout
------

orcanary/monitor/macro.py writes build/monitor/monitor_8x4.gds with instances of the leaf cells read from
build/gds, fill_1 in every free site of both rows, and the wires as rectangles in the top cell. Each wire rectangle
carries its net's name as GDS property 1, which the wiring check reads. Pins are reached at track points that the
template keeps free for a via, and the macro checks each against the drawn cell before it draws. Met3 pads and the
met2 pads under a via1 are square, and a via2's met2 pad is 0.28 by 0.37 um, long along its column, so that a
net's length is the sum of its rectangles' long sides less their short sides (0.09 um for each via2).

.. list-table::
   :header-rows: 1

   * - net
     - route (y from the row's own rail, or in the pair)
   * - launched, toggle
     - the launch flop's Q and the inverter's A at 1.665 um and the first stage's A at 1.295 um to the line track
       over the shared rail (3.33 um in the pair); the inverter's Y back to D on the launch flop's row at 1.85 um
   * - ruler links
     - each stage's Y at 2.775 um to the next stage's A at 1.295 um, on the line track
   * - tap nets
     - from the stage's Y at 0.925 or 1.665 um up on met2 to met3 at 1.11 or 1.85 um in the stage's row, along to
       the errff_1's D column, and on met2 to D at 1.665 um in the errff_1's row, across the shared rail where that
       is the other row
   * - CLK
     - met2 from each clock pin down to its row's spine at 0.37 um, and a met2 trunk at x = 0.24 um from the
       outline's lower edge through every spine
   * - ERR
     - a lower row's ERR at 0.555 um to the outline's lower edge, an upper row's to its upper edge, on met2; the
       pair j rows from that edge jogs j columns to the left on met3 at 1.11 um first (design review V3)
   * - VPWR, VGND
     - a met4 strap each over the reserved taps at the right end, with via1, via2 and via3 stacks on every rail of
       its supply

The leaf cells' met1 rails are centred on the row boundaries, so the bottom and top rails of the macro (both VGND)
lie half outside its rows. The outline therefore runs along their outer edges, 0.24 um past the rows at the bottom
and at the top, and the macro is written 0.24 um up so that the outline starts at the origin: 130.56 by 27.12 um
for the 8x4 macro (194.40 by 27.12 um in the first placement). Every wire of the macro's own stays inside it. The ERR and CLK wires run on met2 to the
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
query has its own z3 context and a resource limit (rlimit 20,000,000 unless ``--rlimit`` gives another), never a
time-out. The link of tap k carries
the name r.link_k, because it meets the tap net only through stage k's li1 pin, and the check counts only the tap
net's own wire.

When signoff runs the check as its monitor_wiring bench, it also reads signoff's extracted netlist of the macro and
sums the capacitors on each tap net. On the dense macro, from ``make monitor`` on the working tree of this change and
signoff's extraction of its macro, build/extracted/monitor_8x4.spice (the first placement's figures in brackets):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - shapes in the top cell
     - 1541 (1429)
   * - tap nets
     - 32
   * - length_spread_um
     - 0.48 (0)
   * - tap net wiring, taps 1 to 7
     - 9.66 to 9.90 fF, with the cells' own pin wiring (11.8 to 12.4 fF)
   * - tap net wiring, tap 8 (no link)
     - 6.40 to 6.48 fF (7.9 to 8.0 fF)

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
budget's (3750 ps), the quiet one (6300 ps) and the shortest (3720 ps). The sessions of a corner run side by side
on a third of the cores, since signoff runs the corners together.

Each session has a settling launch and then one launch of each edge. In the same transient as the flags, every
tap's arrival is its n-th crossing of half VDD after the n-th launching edge, and ERR is read at the stated read
time after the next capture edge. A tap is late when it arrives after its open edge at the ruler's slew, for its
direction at that launch, and flagged when ERR is above VDD/2. The bench prints, over rows, periods and launched
edges, reading_error (flagged less late, the largest magnitude, the negative of two equal ones), flagged_least and
flagged_most at the budget's period, flagged_long_period, and the least distance of a tap from its open edge.

``signoff run signoff/monitor.toml`` on the working tree of this change:

.. list-table::
   :header-rows: 1

   * - corner
     - reading error
     - flagged at 3750 ps, least and most
     - flagged at 6300 ps
     - nearest tap to its open edge
   * - tt
     - 0
     - 2, 2
     - 0
     - 86.5 ps
   * - ss
     - 0
     - 6, 6
     - 0
     - 148.9 ps
   * - ss_cold
     - 0
     - 6, 6
     - 0
     - 121.0 ps
   * - ff
     - 0
     - 0, 0
     - 0
     - 850.0 ps

The same bench's code was also run once, outside CI, at every crossing of tt, ss and ff with 1.6 and 1.95 V and -40
and 100 C, each at its own ruler rows and read time (errff_1's window found there at 3750 ps). Nine of the twelve
read every row right at all three periods. At tt, 1.95 V and 100 C and at ff, 1.6 V and -40 C (shortest period)
and at ff, 1.6 V and 100 C (the budget's period), every row flags one tap fewer than it counts late, and each such tap lies 0.2 to 25 ps past the ruler rows'
open edge with ERR low, so the main flop took it (design review P6). None of them lies near a close edge.

With the coupling lumped to ground, the dense macro read -1 at tt (a late tap clear, 4.4 ps past its open edge at
the shortest period) and flagged one tap at the quiet period at ss, and with only the coupling placed between the
nets it read 0 everywhere with the nearest tap 10.5 ps from its open edge at ss, short of the plan's 20 ps (design
review V6). In the first placement (commit 28f4549, clean-clone CI run on 2 cores) the bench read 0 at every corner
with the nearest tap 100.7, 38.4 and 860.6 ps from its open edge at tt, ss and ff.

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
as Y4's probe puts a stage without its link, each fail it. In the first placement row 0 lay 0.2 to 2.5 % behind,
and rows 1 to 3, which the ERR wires of the other rows cross, 0.6 to 3.8 % (up to 48 ps).

On this tree row 0 at tt lies within 5 % of the budget's transient at every tap, and the two launches reach tap 1
only 3.6 to 3.7 % apart, so the test also asks that the same launch be the later one at every tap. The other rows
and corners were not compared again.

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

``signoff run signoff/monitor.toml`` on the working tree of this change:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation
   * - lvs
     - 2204 devices and 35 ports match
   * - pex
     - 1290 fF of wiring (1449 fF in the first placement)
   * - lef
     -
       35 pins, 130.56 by 27.12 um, no metal outside a pin or an obstruction
   * - monitor_reading rows
     - every row at tt, ss, ss_cold and ff, as above
   * - monitor_tap_length_spread
     - 0.48 um (at most 0.48)
   * - length_match_dropped
     - caught: the copy is 258 sites wide, and the check names r0.tap_1 (29.83 um) and r0.tap_2 (22.15 um),
       7.68 um apart
   * - area
     - 3,551.1 um2, against the goal of at most 3,900 um2 (5,282.4 um2 in the first placement)

Beside the routed block (doc/block.rst), which holds one row of the same cells, the global placer's tap nets run
2.22 to 15.60 um, a spread of 13.4 um, where the CP-SAT placer draws them 12.15 to 12.63 um long (27.18 um in the
first placement).

Weekly reading
--------------

``orcanary margin`` (``make margin``, orcanary/monitor/margin.py) is the reading that the macro is built for. It
splits the extracted macro into rows as the reading bench does, and runs every row, or the one that ``--row``
names, at tt and ss at the timing budget's period (3750 ps) or at ``--period``. Each row is the reading bench's
deck in its own ngspice session: a settling launch, then one launch of each edge, with every tap's arrival and its
ERR at the read time in the same transient. The command prints, per row, launched edge and corner, the late and
the flagged taps and what the corner has eaten against tt:

- in taps, the flagged taps less tt's;
- in ps, the time between the first flagged taps of the two readings, on tt's arrivals of the same launched edge.
  A row that flags taps 7 and 8 at tt and taps 3 to 8 at ss has lost tap 7's arrival less tap 3's. Where a
  reading flags no tap the edge lies past the ruler and there is no ps figure. Where one flags every tap the
  figure is a least value.

Mismatch is read more finely than a tap. In each sample the command bisects the clock period at which one tap's ERR
flips, to 1 ps: the tap is flagged below that period and clear above it, so a longer flip period is a slower path.
The tap and launched edge are the ones whose flip period at tt, estimated from the tap's arrival and its open edge,
lies nearest the reading's period (tap 7 with a rising Q on row 0 in the run below), unless ``--tap`` and ``--edge``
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

``make margin`` in a clean clone of commit c38b7c6, with an empty HOME on 8 cores, printed the reading below. That
was the first placement at its period of 4020 ps; the weekly reading was not run again on the dense floorplan. Every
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
