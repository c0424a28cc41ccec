Timing monitor
==============

The monitor macro has rows of one launch flop, a line of dlyinv_2 stages and one errff_1 per tap. The launch flop
is a dff_1 whose Q drives an inv_1 back into D, so it toggles on every clock edge and launches a rising and a falling
edge in turn. The edge passes N untapped stages and then 8 tapped stages. Tap k is the output of tapped stage k and
drives the D of errff_1 k. A tap is late when its edge arrives after the open edge of errff_1's window, and it is
flagged when ERR is high at the read time. The reading is the count of flagged taps, and it must equal the count of
late taps.

The row is described once, in flow/design/row.toml, and the routed block (doc/block.rst), errff_1's ruler rows and
the timing budget read it:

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
     - 3670
     - the timing budget
   * - tap_met2_um, tap_met3_um
     - 3.33, 2.40
     - a tapped stage under its errff_1: one row height on met2, one dlyinv_2 width on met3
   * - link_met3_um
     - 22.56
     - one errff_1 pitch on met3 between tapped stages

Planned wires
-------------

Until the macro is placed, the wires are lumped capacitances from their planned lengths. The figure per um is that
of a minimum-width wire over the layer below, from the extraction section of the kit's Magic technology file,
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

A tap net is then 0.906 fF and a link 3.735 fF. The wire to a neighbour on the same layer is left out. The untapped
stages are taken as packed, with no wire between them or into tapped stage 1. The placer of the macro will give the
real lengths (design review Y4), and the budget is run again on them.

Window at the ruler's slew
--------------------------

The tap edges are three to five times slower than the 80 ps ramp at which errff_1's window is first stated, and
the flop flags a slow edge earlier (design review Y2). ``orcanary datasheet`` therefore also states the window with
D driven as a row drives it: an 80 ps source feeds a dlyinv_2 whose tap holds an errff_1, which drives a second
dlyinv_2, and that one drives the errff_1 under test and the next stage. Each stage carries a tap net and a link.
The source is moved so that D crosses half VDD at the wanted time, by the source-to-D delay measured first. The
search is the same as the ramp rows' (doc/errff.rst), at the row's period and at tt, ss and ff, where ff is process
ff at 1.95 V and -40 C as in signoff/monitor.limits.toml.

These rows are in doc/datasheets/errff_1.csv with driver ``dlyinv_2``, beside the ramp rows, and come from
``make datasheet``. Times in ps, CLK ramp 80 ps, period 3670 ps:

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
     - 276.7
     - -64.5
     - 1767.9
     - -10.0
     - 1833.3
     - 2123.0 to 3758.7
     - 2550
   * - tt, falling
     - 165.2
     - -80.3
     - 1746.5
     - -40.4
     - 1810.4
     -
     -
   * - ss, rising
     - 378.7
     - -153.5
     - 2515.4
     - -35.1
     - 2680.7
     - 3128.8 to 4277.3
     - 3730
   * - ss, falling
     - 257.2
     - -125.4
     - 2527.8
     - -50.4
     - 2665.0
     -
     -
   * - ff, rising
     - 205.3
     - -25.2
     - 1253.1
     - not stated
     - not stated
     - 1477.2 to 3169.0
     - 1790
   * - ff, falling
     - 113.1
     - -51.5
     - 1223.0
     -
     -
     -
     -

At the ruler's slew both edges move earlier, the open edge by 40 to 120 ps and the close edge by 60 to 165 ps. The D
edges agree with the tap edges of the budget's row transient within 3 % (271.5 to 278.1 ps rising and 166.1 to
166.2 ps falling at tt), and tests/test_budget.py holds them within 5 %.

Timing budget
-------------

``orcanary monitor budget`` (``make budget``, orcanary/monitor/budget.py) simulates one row of the extracted cells,
as flow/design/row.toml gives it, with the planned wires, at tt, ss and ff. It runs one ngspice session per corner,
on one thread, side by side. The clock has 80 ps ramps at the row's period. The first launch is a settling cycle and
the next two give both launched edges, told apart by Q's level after each. Every node's arrival is its n-th crossing
of half VDD after the n-th launching edge. The conditions are checked for each corner and launched edge against the
ruler rows of that corner, and each must hold with 100 ps of margin:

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
same launch or the other one. At a 3810 ps period, a row simulated with 8 stages matched these figures from the
9-stage row within 4.5 ps at tap 1 and 5.7 ps at tap 8, at every corner and launched edge. The command fails when
the row's N misses the race, or when N - 1 stages would still meet it.

T is then searched on a 10 ps grid from 1 to 20 ns. The pick keeps the least margin of the other conditions, less
what each needs, largest. The shortest period that meets every condition and the shortest at which no tap is late
by 100 ps (the quiet period) are written too, for the monitor_reading bench. The command fails when no period meets
every condition, naming the one that falls furthest short, and when its period is not the row's, because errff_1's
ruler rows are stated at the row's period. The budget is a fixed point: with the ruler rows stated at 3810 ps it
picked 3670 ps, and with them stated at 3670 ps it picked 3670 ps again.

``make budget`` wrote doc/datasheets/monitor_budget.csv as below. CI builds it again and signoff's ``rebuilt``
check holds the committed copy equal to it. N = 8, T = 3670 ps, shortest period 3580 ps, quiet period 6200 ps.
Arrivals after the launching edge and margins in ps:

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
     - 1922.9
     - 3935.5
     - 2
     - 155.0
     - 1481.0
     - 427.0
     - 330.0
     - 40.6
     - 54.3
   * - tt, falling
     - 2036.0
     - 3994.4
     - 2
     - 268.0
     - 1422.1
     - 427.0
     - 404.7
     - 27.3
     - 16.3
   * - ss, rising
     - 2870.3
     - 5850.5
     - 6
     - 342.5
     - 334.9
     - 547.3
     - 674.3
     - 44.4
     - 181.2
   * - ss, falling
     - 3024.9
     - 5932.1
     - 6
     - 497.1
     - 253.3
     - 547.3
     - 491.6
     - 60.8
     - 136.7
   * - ff, rising
     - 1366.1
     - 2780.6
     - 0
     - 113.0
     - 2112.4
     - 312.8
     - not read
     - 774.2
     - 60.2
   * - ff, falling
     - 1449.0
     - 2814.4
     - 0
     - 196.0
     - 2078.6
     - 312.8
     - not read
     - 714.1
     - 1.1

Every margin is at least 100 ps, and every tap stays at least 27 ps from its open edge. The open distance is
held to 20 ps, not 100, and its least value comes from the shortest period, where it binds. With 7 stages the race
fails at tt and ff, so N = 8 is the least.

The review's probe gave N = 9 against the ramp rows' close edges (design review Y1). The ruler rows close 60 to
165 ps earlier, so tap 1 clears them with one stage fewer. The tightest margin is the race at ff with a rising Q,
113.0 ps. Mismatch is not applied to the budget, so that margin is not yet held over mismatch samples (design
review B2).

Between taps 1 and 7 a tapped stage takes 298 ps on average at tt, with the link and the errff_1 load. Tap 8 has
no link and no next stage, so its stage is shorter (158 to 226 ps). At tt the row reads taps 7 and 8 as late at
T, and at ss taps 3 to 8.

Hand check
----------

tests/test_budget_hand.py sums tap 1's arrival stage by stage from lib/orcanary__tt.lib (orcanary/monitor/hand.py):
dff_1's clock to Q at a 48 ps clock slew, then each dlyinv_2 with the slew of the stage before, at loads of the
next input's capacitance, plus errff_1's D and the planned wires on the tapped stages. Against the transient:

.. list-table::
   :header-rows: 1

   * - Q
     - transient
     - Liberty sum
   * - rising
     - 1922.9
     - 1835
   * - falling
     - 2036.0
     - 1956

The sum runs 4 to 5 % early, and more along the line (6.6 % at tap 8), because the Liberty puts a dlyinv_2 with a
rising output about 11 % faster than a chain of them runs (design review B1). The test holds each arrival within
10 % and the gap between the two launches (113 ps in the transient, 121 ps in the sum) within 30 % and of the same
sign. A factor of 2 fails the first, and swapped launches fail the second.

What is not done
----------------

- Mismatch is not applied to the budget. The architecture asks for the conditions over every mismatch sample.
- The wires are planned lengths, not placed ones, and the link into tapped stage 1 is taken as zero.
- The window is stated at T only. At the shortest and quiet periods its edges are taken to be those at T.
- The routed block is clocked at T now. OpenSTA on the Liberty sees fewer late taps than the transient, because of
  B1.
