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
     - 4120
     - the timing budget
   * - tap_met2_um, tap_met3_um
     - 2.22, 24.96
     - the placed macro: a rise through the flop row, and a run of about one errff_1 pitch
   * - link_met2_um, link_met3_um
     - 0.74, 22.01
     - the placed macro: between tapped stages, one errff_1 pitch less the pins' offsets

Wires
-----

The budget lumps each tapped stage's wires as one capacitance. The figure per um is that of a minimum-width wire
over the layer below, from the extraction section of the kit's Magic technology file,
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

A tap net is then 4.47 fF and a link 3.76 fF, 8.23 fF on every tapped stage but the last, which has no link. The
wire to a neighbour on the same layer is left out. The untapped stages are packed, with no wire between them or into
tapped stage 1, and the macro places them so.

The first budget (commit 05f9718) took the lengths from the plan: a tapped stage under its errff_1, with a tap net
of 3.33 um on met2 and 2.40 um on met3 (0.91 fF). The placer could not keep that. The untapped stages and the launch
flop fill 61 sites ahead of tapped stage 1, so with the line running left to right every tapped stage lies about
one errff_1 pitch along from its flop, and every tap net runs 25 um (design review P1). The lengths in the table
above are the placed ones, and a test holds each to the mean that the placer gives within one track.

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
``make datasheet``. Times in ps, CLK ramp 80 ps, period 4120 ps:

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
     - 316.8
     - -68.5
     - 1787.3
     - -10.0
     - 1833.3
     - 2147.8 to 4004.2
     - 2580
   * - tt, falling
     - 192.0
     - -88.5
     - 1763.5
     - -40.4
     - 1810.4
     -
     -
   * - ss, rising
     - 434.2
     - -167.0
     - 2581.3
     - -35.1
     - 2680.7
     - 3209.8 to 4788.8
     - 3830
   * - ss, falling
     - 299.3
     - -136.0
     - 2596.1
     - -50.4
     - 2665.0
     -
     -
   * - ff, rising
     - 235.0
     - -28.1
     - 1254.0
     - not stated
     - not stated
     - 1480.5 to 3394.9
     - 1790
   * - ff, falling
     - 131.6
     - -55.6
     - 1222.6
     -
     -
     -
     -

At the ruler's slew both edges move earlier, the open edge by 48 to 132 ps and the close edge by 46 to 99 ps.
The D edges agree with the tap edges of the budget's row transient within 3 % (312.6 to 326.2 ps rising and 193.5
to 193.6 ps falling at tt), and tests/test_budget.py holds them within 5 %.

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
     - every tap at least 20 ps from its open edge, at T, at the shortest period and at the quiet period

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
too. With the placed wires it went from 3670 to 4120 ps, then to 3970 and back to 4120 as the rows were stated at
each (design review P2). The command therefore holds the row's period to the conditions and writes the best one
beside it, rather than requiring the two to be equal.

``make budget`` wrote doc/datasheets/monitor_budget.csv as below. CI builds it again and signoff's ``rebuilt``
check holds the committed copy equal to it. N = 8, T = 4120 ps, best period 3980 ps, shortest period 3940 ps, quiet
period 6700 ps. Arrivals after the launching edge and margins in ps:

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
     - 1939.4
     - 4257.9
     - 1
     - 152.1
     - 1625.6
     - 432.2
     - 206.4
     - 54.2
     - 76.7
   * - tt, falling
     - 2077.8
     - 4313.3
     - 2
     - 290.5
     - 1570.2
     - 432.2
     - 281.8
     - 67.5
     - 12.6
   * - ss, rising
     - 2900.4
     - 6322.8
     - 5
     - 304.3
     - 378.5
     - 620.2
     - 1083.6
     - 80.0
     - 157.6
   * - ss, falling
     - 3069.5
     - 6414.4
     - 6
     - 473.4
     - 286.9
     - 620.2
     - 883.5
     - 125.8
     - 96.8
   * - ff, rising
     - 1378.6
     - 3004.3
     - 0
     - 124.6
     - 2338.3
     - 309.5
     - not read
     - 907.6
     - 83.6
   * - ff, falling
     - 1473.5
     - 3037.6
     - 0
     - 219.5
     - 2305.0
     - 309.5
     - not read
     - 846.8
     - 12.1

Every margin is at least 100 ps, and every tap stays at least 54 ps from its open edge at the three periods. The
open distance is held to 20 ps, not 100. With 7 stages the race falls short at every corner, for one launched
edge or both, so N = 8 is the least.

The review's probe gave N = 9 against the ramp rows' close edges (design review Y1). The ruler rows close 46 to
99 ps earlier, so tap 1 clears them with one stage fewer. The tightest margin is the race at ff with a rising Q,
124.6 ps. Mismatch is not applied to the budget, so that margin is not yet held over mismatch samples (design
review B2).

Between taps 1 and 7 a tapped stage takes 340 ps on average at tt and 505 ps at ss, with its link and errff_1.
Tap 8 has no link and no next stage, so its stage is shorter (194 to 281 ps at tt). At T the row reads tap 8, or
taps 7 and 8, as late at tt, and taps 3 or 4 to 8 at ss.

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
     - 1939.4
     - 1851.6
   * - falling
     - 2077.8
     - 1987.2

The sum runs 4.5 % early, and more along the line (6 to 7 % at tap 8), because the Liberty puts a dlyinv_2 with a
rising output about 11 % faster than a chain of them runs (design review B1). The test holds each arrival within
10 % and the gap between the two launches (138 ps in the transient, 136 ps in the sum) within 30 % and of the same
sign. A factor of 2 fails the first, and swapped launches fail the second.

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

``make monitor`` in the working tree of this change gave:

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
     - met2 from each clock pin to a met3 spine at 6.29 um, and a met2 trunk at x = 0.24 um from the macro's lower
       edge through every spine
   * - ERR
     - met2 from ERR at 6.105 um straight to the nearer of the macro's lower and upper edges; the two rows nearest
       an edge use the ERR pin's two columns
   * - VPWR, VGND
     - a met4 strap each over the reserved taps at the right end, with via1, via2 and via3 stacks on every rail of
       its supply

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
and 0.145 um (clean), met3 at 0.295 (fault) and 0.305 um (clean), and met1 and met4 just under their rules; an rlimit of 1 (unknown, fails); a missing, a
truncated and a cut GDS; a shape with no net; and a path or polygon in place of a rectangle. Rectangles are grown
as squares, so two corners 0.10 um apart each way (0.141 um on the diagonal) read as a fault that the kit's deck
passes. That case is written as a test of the check's own rule.

Views and sign-off
------------------

``orcanary monitor build`` also writes build/monitor/monitor_8x4.spice from the row description, never from the
layout: the leaf cells' schematics and a subcircuit with the plan's ports, CLK, ERR[31] down to ERR[0] (tap t of
row r on bit 8r + t - 1, with taps counted from 1) and VPWR and VGND. The routed block's xor2_1 parity cells are
not in the macro.

``signoff run signoff/monitor.toml`` in the working tree of this change:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in Magic or KLayout
   * - lvs
     - 2024 devices and 35 ports match
   * - pex
     - 1446 fF of wiring
   * - monitor_tap_length_spread
     - 0 um (at most 0.48), at tt, ss and ff
   * - length_match_dropped
     - caught: the copy's placer packs the ruler, the width falls to 389 sites, the tap nets spread by 40 um, and
       the check prints a length fault
   * - monitor_reading rows
     - open in signoff/pending, for the reading bench
   * - area
     - 5286.3 um2, with no bound

What is not done
----------------

- Mismatch is not applied to the budget. The architecture asks for the conditions over every mismatch sample.
- The budget lumps 8.23 fF on each tapped stage from the per-um figures, and signoff's extraction of the placed
  macro gives 11.8 to 12.4 fF on those nets including the cells' own pin wiring. The two have not been set against
  each other. The reading bench's second simulation is to do that.
- The window is stated at T only. At the shortest and quiet periods its edges are taken to be those at T.
- The macro has no LEF yet, so signoff's lef check has nothing to judge.
- The routed block is clocked at T. OpenSTA on the Liberty sees fewer late taps than the transient, because of B1.
