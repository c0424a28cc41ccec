errff_1
=======

errff_1 is the monitor's capture cell. It holds a main flip-flop, a shadow latch on a delayed copy of the clock
and an XOR, so that ERR rises when D changes after the main flop has sampled it but before the shadow latch
closes. The plan is in the architecture's errff_1 section, and the rules that its window must follow are design
review rows R2, R3, R7, W1 and X2.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - function
   * - main flop
     - dff_1's 24 devices, unchanged
     - Q takes D at CLK rising
   * - delayed clock
     - three inverters from the flop's clkn, each of two nfets 0.42/0.5 and two pfets 0.90/0.5 in series
     - ``delayed`` follows CLK, about 2.0 ns later at tt and 3.0 ns at ss (First transient)
   * - shadow clock inverters
     - nfet 0.42/0.15, pfet 0.63/0.15, twice
     - dclkn = !delayed and dclkp = delayed, which is DCLK
   * - shadow latch
     - a clocked inverter from D, a latch inverter and a clocked hold inverter, all 0.42/0.15
     - transparent while DCLK is low, holds from DCLK rising; its output S follows D
   * - XOR
     - NOR2 into AOI21, nfets 0.42/0.15, pfets 0.63/0.15
     - ERR = !(Q S + !(Q + S)) = Q xor S

The 60 devices are listed in ``cells/errff/errff_1.spice``. The main flop is dff_1's circuit, so Q behaves as
dff_1's Q apart from the XOR's input load. The XOR takes Q itself rather than an inner node of the slave, because Q
and S reach it on two met1 runs from opposite ends of the cell (see Layout).

For a D transition at t after CLK rises, the main flop keeps the old value unless t < -t_setup, and the shadow
latch takes the new value unless t > t_close, the last arrival that still passes the latch before DCLK rises.
ERR is high for -t_setup < t < t_close and low outside, and it is valid only in the read slice from t_d + t_xor to
the earlier of T/2 + t_d and T + t_cq (design review R2).

Sizing the delayed clock
------------------------

The delayed clock sets the close edge of the window, and the monitor's timing budget asks that every late tap of the
ruler arrive before that edge with 100 ps of margin at every corner of the monitor (doc/monitor.rst, Timing budget).
The margin holds only if the delayed clock slows as the ruler does over process, supply and temperature. Each of its
three inverters is therefore a series pair of nfets 0.42/0.5 and a series pair of pfets 0.90/0.5, at dlyinv_2's
channel length. In each pair the source of the device next to the output sits away from its rail while the pair
conducts, which raises that device's threshold, so at 1.6 V the delayed clock slows down going cold as the ruler
does. Inverters of single long-channel devices (L = 1.1 um) sped up going cold instead.

In the ruler rows of doc/datasheets/errff_1.csv, at the row's 3750 ps period, t_d is 2759.7 ps at ss and 2825.5 ps
at ss_cold, 2.4 % more, and in doc/datasheets/monitor_budget.csv the row's tap 8 arrives 0.8 to 1.2 % later at
ss_cold than at ss. The L = 1.1 um inverters of commit 470c170 gave t_d of 2945.1 ps at ss and 2862.5 ps at
ss_cold, 2.8 % less, at that commit's 3800 ps period. From tt to ss t_d grows by a factor of 1.46 at the row's
period (1884.4 to 2759.7 ps), a little less than the 1.48 of the ruler's tap delay (doc/cells.rst, Tap delay). The
budget's least close margins are those of ss and ss_cold, 189.0 ps and 134.2 ps.

First window searches
---------------------

Two scratch searches on the extracted netlist at commit 7a0d539, whose delayed clock had inverters of single
long-channel devices (L = 1.1 um), found the edges of that cell's window, each with many copies of errff_1 in one
transient and a D source of its own per copy. One swept D in 20 to 25 ps steps and then in 5 to 10 ps steps with an
8 ns period, the other bisected the close edge in four rounds of four copies with a 10 ns period. Neither deck was
kept, and neither loaded the kit's ngspice initialisation. The stated window below replaces these figures, at a 4 ns
period. Times are from CLK at 50 % to D at 50 %.

.. list-table::
   :header-rows: 1

   * - corner, D
     - t_setup (ps), sweep
     - t_close (ps), sweep
     - t_close (ps), bisection
     - t_close in tap delays
   * - tt, rising
     - 0 to 10
     - 1880 to 1885
     - 1878 to 1883
     - 7.45
   * - tt, falling
     - 40 to 50
     - 1855 to 1860
     - 1855 to 1861
     - 7.35
   * - ss, rising
     - 30 to 40
     - 2890 to 2895
     - 2886 to 2891
     - 7.73
   * - ss, falling
     - 50 to 60
     - 2890 to 2895
     - 2880 to 2886
     - 7.71

The tap delays are the dlyinv_chain bench's 252.4 ps and 373.5 ps. At these long periods that window closed at
least 7.35 tap delays after CLK at both corners. On the schematic the sweep found t_close of 1460 to 1510 ps at tt
and 2260 to 2290 ps at ss, so every figure of this cell is taken on the extracted netlist. The two searches agreed
within 9 ps.

The sweep also took the delays that the read slice needs, from the bench's inside copies of that cell:

.. list-table::
   :header-rows: 1

   * - corner
     - t_DS rise / fall (ps)
     - t_xor rise / fall (ps)
     - CLK falling to DCLK falling (ps)
     - t_cq (ps)
   * - tt
     - 177 / 244
     - 124 / 86
     - 1961
     - 376
   * - ss
     - 275 / 376
     - 206 / 130
     - 3029
     - 597

Two things follow for the monitor's timing budget, which doc/design_review.rst keeps as rows E1 and E2. The
figures are those of the present cell.

- The read slice ends when DCLK falls, T/2 plus the falling delay of the delayed clock. The datasheet's ramp rows
  put that end 94.7 ps (tt) and 203.1 ps (ss) earlier than the T/2 + t_d of the plan.
- t_d depends on the period, because the delayed clock has not settled from CLK's falling edge when CLK rises
  again. At ss it is 2978.6 ps after an 8 ns period (First transient), 2796.2 ps after a 4 ns one and 2759.7 ps
  after the row's 3750 ps (the datasheet). The stated window must be measured at the period the monitor runs at.

First transient
---------------

``benches/errff_transient.sp`` runs four copies of errff_1 in one transient on the extracted netlist: rising and
falling D 200 ps after the capture edge, inside the window, and rising and falling D after the window closes,
2.2 ns after the edge at tt and 3.2 ns at ss. CLK has an 8 ns period and 80 ps ramps. ERR is read 2.7 ns after the
capture edge at tt and 3.9 ns at ss, at least 100 ps past t_close + t_DS + t_xor and inside the read slice. A deck is
not told its corner, so the deck picks its times from vdd. The figures below are those that
``signoff sim signoff/orcanary.toml errff_transient --corner tt`` (and ``ss``) printed on the working tree of this
change:

.. list-table::
   :header-rows: 1

   * - corner
     - t_d (ps)
     - ERR / VDD, rising D inside
     - rising D after
     - falling D inside
     - falling D after
   * - tt
     - 1953.3
     - 0.99995
     - 0.0000001
     - 1.00000
     - 0.00002
   * - ss
     - 2978.6
     - 0.99994
     - 0.000002
     - 1.00000
     - 0.00004

No limit uses the bench, so ``signoff run`` does not run it. In a scratch run with the earlier delayed clock
(L = 1.1 um), the static case of design review R3 (CLK rises with D = 0, CLK falls, D rises and holds) gave Q = 0,
S = VDD and ERR = VDD on the schematic and the extracted netlist at both corners.

How ERR is modelled
-------------------

In any static vector DCLK equals CLK, so the shadow latch is transparent while CLK is low and ERR = Q xor D there
(design review R3). The Liberty cell has an ``ff`` group (IQ, clocked on CLK, next state D) and a ``latch`` group
(IS, enable !CLK, data D), with ERR = IQ ^ IS and Q = IQ. The Verilog model has the same flop, a latch open while
CLK is low and ``assign ERR = Q ^ shadow``. OpenSTA and Yosys read both forms with no warning.

signoff's logic check drives each vector for 8 ns on this cell (``step_ns`` in signoff/orcanary.toml), because ERR
follows a change only after the delayed clock. With that, all 26 steps agreed for Q and ERR against both models at
tt and ss in the sign-off of the earlier delayed clock (L = 1.1 um). A probe of the check with two wrong models on a
stand-in cell showed that it judges ERR: a shadow that samples on CLK rising differed in 5 of 23 steps, and a latch
open while CLK is high in 16 of 46.

The window itself is not judged by the Liberty but by the errff_window bench (below). The Liberty's timing
tables, setup and hold are in doc/characterisation.rst. Its hold is the window's close edge, because the model
closes the shadow latch at CLK rising.

Layout
------

errff_1 is 47 sites wide (22.56 um by 3.33 um, 75.1248 um2). From left to right it holds:

- the main flop, drawn by the same code as dff_1 with 0.48 um of extra room before the master's ground contact,
  so that D can drop to a met1 run at y = 0.70;
- the delayed clock in 11 columns, three pairs of gates in series and their five diffusion contact columns, with
  one poly contact between the two gates of each pair, on the lower two channel rows;
- the shadow clock inverters and the shadow latch, drawn by the same code as the flop's clock inverters and master;
- the XOR, NOR2 and AOI21 on shared gate columns.

Two met1 runs cross the cell under and over everything else: D at y = 0.70, from the flop's D pin to the shadow
latch's data gate, and Q at y = 2.62, from the flop's Q strap to the XOR's two Q gates. The flop's clkn met1 line
continues at y = 1.08 to the poly contact of the first gate pair. ``delayed`` reaches the shadow clock inverter over
the dclkp strap on a short met1 hop. In the XOR, S reaches its second gate on a met1 hop over the ERR strap, and the
NOR2 output crosses under the ERR strap on poly to a contact beside its pfet drain.

.. list-table::
   :header-rows: 1

   * - pin
     - track point that its via uses
   * - CLK
     - (0.72, 1.665)
   * - D
     - (1.68, 1.665)
   * - Q
     - (8.40, 1.665)
   * - ERR
     - (20.88, 0.555)

ERR's point lies on the lowest pin row, because the met1 hop of S passes over its strap at y = 1.50.

Stated window
-------------

``orcanary datasheet`` (``make datasheet``) finds the window of the extracted errff_1 and writes
``doc/datasheets/errff_1.csv``, one row per corner, D driver and D direction. The rows with driver ``ramp`` are
described here. The rows with driver ``dlyinv_2`` state the window again with D driven by a loaded ruler stage at
the monitor row's period, at tt, ss, ff and ss_cold, for the monitor's timing budget (doc/monitor.rst). Each corner
runs as follows, at a 4 ns period with 80 ps ramps on CLK and D, the launch edge one period before the capture edge:

1. A D that arrives 1 ns before the capture edge gives t_d (CLK rising to DCLK rising), the falling delay of DCLK
   and t_cq. The read slice ends at the earlier of T/2 plus DCLK's falling delay (design review E1) and T + t_cq.
2. A first search bisects the open edge between -300 and 300 ps and the close edge from 300 ps to 100 ps before the
   end of the slice, with ERR read there.
3. A D a quarter of the window before the close edge gives t_DS (D to S) and t_xor (S to ERR). The slice starts at
   t_d + t_xor.
4. The read time is the later close edge plus the slower t_DS and t_xor, plus a fifth of the wider window (at least
   100 ps), rounded up to 10 ps. It must lie in the slice and 100 ps before its end, or the command fails.
5. The bench's own procedure, below, runs at that read time from the first search's edges, and its edges are the
   ones stated.

A shadow latch on an inverted clock passes D until the read time less t_DS and t_xor, so its window reads at least
a fifth too wide, twice the 10 % that errff_window_stated allows (design review X2). The timing of step 3 matters
at ss. With a 4 ns period DCLK stays high from the previous cycle until 593 ps after the capture edge, so a D at
+200 ps would wait for the latch and its t_DS would include the wait (design review E4).

Every window and read time of the datasheet is stated with ERR unloaded but for its own wire. A load on ERR
delays its edge, so a loaded ERR must be read later by that delay, still inside the read slice. The Liberty lets
ERR drive up to 50 fF (max_capacitance 0.05 pF), and into 50 fF its rising edge comes 1.23 ns later than into
0.5 fF at ss and 0.91 ns later at tt (the CLK-falling arcs of lib/orcanary__ss.lib and lib/orcanary__tt.lib at a
10 ps clock slew). That is more than the margin by which the read time follows the close edge (step 4), so with
ERR at 50 fF the reading at ss fails at the stated read time.

The ramp rows of doc/datasheets/errff_1.csv on the working tree of this change are below. Times in ps:

.. list-table::
   :header-rows: 1

   * - corner, D
     - open
     - close
     - window
     - t_d
     - DCLK fall
     - t_cq
     - t_DS
     - t_xor
     - read slice
     - read time
   * - tt, rising
     - -11.7
     - 1711.5
     - 1723.3
     - 1896.1
     - 1801.4
     - 368.0
     - 177.0
     - 124.4
     - 2020.4 to 3801.4
     - 2430
   * - tt, falling
     - -48.1
     - 1691.1
     - 1739.2
     - 1896.1
     - 1801.4
     - 396.8
     - 243.8
     - 85.6
     - 2020.4 to 3801.4
     - 2430
   * - ss, rising
     - -38.1
     - 2490.3
     - 2528.4
     - 2796.2
     - 2593.1
     - 585.3
     - 275.7
     - 206.2
     - 3002.5 to 4585.3
     - 3590
   * - ss, falling
     - -62.7
     - 2481.0
     - 2543.7
     - 2796.2
     - 2593.1
     - 623.5
     - 375.6
     - 129.4
     - 3002.5 to 4585.3
     - 3590

At the 4 ns period t_d is 57.2 ps shorter at tt and 182.4 ps shorter at ss than after the 8 ns period of the first
transient, because the delayed clock has not settled from CLK's falling edge (design review E2). Counted in the
dlyinv_chain bench's tap delays of 252.4 and 373.5 ps (doc/cells.rst, Tap delay), the earlier close edge (falling D)
comes 6.70 tap delays after CLK at tt and 6.64 at ss. The condition that the monitor needs is the timing budget's
close margin, which is at least 134.2 ps (ss_cold) against the 100 ps asked. The ruler rows state the window again
at the monitor row's period of 3750 ps (doc/monitor.rst, Window at the ruler's slew).

The errff_window bench
----------------------

``benches/`` holds no deck for this bench: it is the command ``orcanary errff-window``, which signoff runs at each
corner on its own extracted netlist and model header. It reads the stated open edges and read time from the
datasheet and runs four searches at once, one ngspice session each with one copy of errff_1:

- the open edge of each D direction, bisected within 40 ps of its stated value to 1 ps (7 steps);
- the close edge of each direction, bisected from the top of that bracket to the read time, the whole of the read
  slice that a D arrival can reach, to 1 ps (12 steps).

ERR is read at the stated read time and counts as high above VDD/2. A search whose probes all fall on one side
prints its bound as the edge, which fails the rows. After the bisection the same session reads ERR / VDD with D
10 ps inside and 10 ps outside the edge it found. Python replays every probe that ngspice printed, and fails on a
missing, garbled or out-of-order line or on an edge that disagrees with its probes. The six figures of the locked
rows are each the worse of the two directions: the lower ERR inside an edge, the higher outside, the narrower
window, and the window error of larger magnitude with its sign (design review X5).

One copy per session is the cheapest way to run the searches, because ngspice's cost per copy grows with the
copies in a netlist (design review K4). The sessions include the model files of the kit's section directly, which
loads in under a second where ``.lib`` took about 11 s (design review K3). In a scratch run at tt a step limit of 10 ps gave
the same edges as 2 ps, to 0.01 ps.

Every step of a search repeats the launch cycle before D moves, so one settling session per D direction simulates
it once, up to 100 ps before the earliest D move of any search (on a 10 ps grid, 3.81 ns at tt and ss with the ramp
driver), and writes every node voltage there. Each search and latch-delay session holds those voltages as ``.ic``
lines and starts at that time with its sources shifted back, so that ngspice solves only the models' inner nodes
before the transient. DCLK is still falling from the launch cycle at the restart. The node voltages carry that state,
so the restart only needs the clock steady low and D not yet moving. The clock-delay sessions count clock edges
from the launch cycle and keep the whole history. On the same netlist the delays agreed with the full history to
0.0001 ps and the edges to one final bracket. The close edge at tt for rising D moved by 0.63 ps, because its last
probe stood on the edge itself (ERR read 0.0003 V before and 1.69 V after). ``make datasheet`` took 731 CPU seconds
on two cores instead of 1282, and the bench 17 instead of 31 CPU seconds a corner.

With the earlier delayed clock (L = 1.1 um), ``signoff run signoff/orcanary.toml`` at commit 521b5ce printed the
figures below, and ``bash .ci/run`` in a clean clone of commit 2144111 printed the same to the last digit:

.. list-table::
   :header-rows: 1

   * - corner
     - open, rising / falling (ps)
     - close, rising / falling (ps)
     - window_ps
     - window_error_pct
     - ERR inside, least
     - ERR outside, greatest
   * - tt
     - -9.7 / -40.7
     - 1833.9 / 1809.9
     - 1843.5
     - -0.013
     - 0.99954
     - 0.00012
   * - ss
     - -35.4 / -50.7
     - 2680.8 / 2665.1
     - 2715.8
     - 0.016
     - 0.99941
     - 0.00030

At those commits all six errff_window rows passed at both corners. The bench took about 35 CPU seconds a corner
and 13 s of wall time under ``signoff sim``.

The inverted shadow clock
-------------------------

``tests/faults/shadow_clock_inverted.patch`` chains the two shadow clock inverters the other way round in the layout
generator and swaps dclkp and dclkn on the latch's four clocked gates in the schematic, so that LVS still passes and
the latch is transparent while DCLK is high. Two fault entries apply it, with only the cells rebuilt, so the bench
holds the faulty cell to the committed datasheet. With the earlier delayed clock (L = 1.1 um) both were caught in
the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - close, rising / falling (ps)
     - window_error_pct
     - ERR 10 ps inside / outside the close edge
   * - tt
     - 2278.4 / 2252.1
     - 24.1
     - 0.625 / 0.370
   * - ss
     - 3328.3 / 3309.6
     - 23.9
     - 0.588 / 0.409

The close edge moved to about 300 ps before the read time at tt, and ERR had no full level either side of it,
because nothing regenerates at that edge. D simply races the read time through the latch and the XOR. So the fault
failed errff_window_stated and errff_close_outside (and errff_close_inside) at both corners. The open edge is
the main flop's and does not move.

Second simulation of the stated window
--------------------------------------

The datasheet and the errff_window bench share orcanary/characterise/window.py, so a wrong stimulus there would move
the stated window and the bench's figures alike. ``orcanary/characterise/levels.py`` simulates the stated window
again from a deck of its own, which shares only the model preamble and the ngspice runner with the characteriser.
It loads the extracted errff_1 at tt on the kit's combined models through ``.lib``, drives CLK and D with the
datasheet's period and ramp, and reads ERR at the stated read time with D 10 ps inside and 10 ps outside each stated
edge, for both D directions. Each of the eight levels must meet the locked errff_window row of its edge and side.

tests/test_levels.py runs it in every CI run, on build/extracted/errff_1.spice and the committed datasheet, together
with three mistakes planted in a copy of the stated edges. All of them share one ngspice session of about 20 CPU
seconds. The tests hold the committed rows to no probe out of bounds and each planted mistake to at least one. A
scratch run of levels.py as committed in 23e1dcf printed these counts:

.. list-table::
   :header-rows: 1

   * - stated edges
     - probes out of bounds (of 8)
   * - committed tt rows
     - 0 (ERR at least 0.9996 VDD inside, at most 0.0001 VDD outside)
   * - rising and falling D rows exchanged
     - 4
   * - open and close edges exchanged
     - 8
   * - close edge moved out to twice the window
     - 2

The exchange of directions is caught because the two directions' edges lie 36.4 ps (open) and 20.4 ps (close)
apart at tt in the datasheet, more than the 10 ps offset of the probes. At ss they lie 24.6 and 9.3 ps apart, and
the test runs at tt only.

We also planted the exchange once as a patch applied to a copy of the repository, which swapped the direction
column of the two tt rows in doc/datasheets/errff_1.csv. ``test_err_is_where_the_datasheet_says_at_tt`` then failed
with four probes out of bounds, the first being falling D 10 ps outside the open edge, at -20 ps, with ERR at
1.000 VDD. A patch that swapped the D levels in window.py instead never reached a datasheet, because ``orcanary
datasheet`` failed at tt when its clock-to-Q measure waited for a Q edge in the direction it meant to drive.

Tests of the window code
------------------------

A review drew 40 single-site mutations of window.py (seed 20261221) and ran each against tests/test_window.py
alone. It found that 22 were caught, 3 could not change a result, and 15 changed a stated or judged figure with
no test failing. The draw itself was not kept, so we applied those 15 again as the review describes them, with a
scratch script that copies the repository, changes one site and runs tests/test_window.py. The 22 mutants that
the review caught were not drawn again.

.. list-table::
   :header-rows: 1

   * - mutation of window.py
     - tests of commit bf74ced
     - tests of commit 1fc8b15, failing tests
   * - PERIOD_PS 4000 to 8000
     - survived
     - state() on canned figures, the committed datasheet's stimulus
   * - EARLY_PS -1000 to +1000
     - survived
     - the clock delays' early D, state() on canned figures
   * - CLK delayed by half a ramp more
     - survived
     - the clock's launch edge, the clocked stand-in in ngspice
   * - D levels swapped, or their condition negated (two mutants)
     - survived
     - the D levels, the clocked stand-in in ngspice
   * - D start in copy() by half a ramp more
     - survived
     - D's arrival in a delays deck
   * - Q edge condition negated
     - survived
     - the clock delays' Q edge
   * - compare() adds the edges
     - survived
     - compare()
   * - read slice ending at T/2 less DCLK's fall
     - survived
     - state() on canned figures
   * - first close search from -300 ps
     - survived
     - state()'s searches
   * - read time from the earlier close edge
     - survived
     - state() on canned figures
   * - close_ps, window_ps and slice_end_ps rounded to 0.01 ps (three mutants)
     - survived
     - state() on canned figures
   * - model header includes ".include" in place of the path
     - survived
     - the model header's includes

All 15 are caught by the tests of commit 1fc8b15. The review's three that cannot change a result (the level probes'
transient stopping 1 ps sooner, 1e12 + 1 in place of 1e12, and the last row's columns read in place of the first's)
survive, as expected.

Because the review's draw could not be replayed, we drew 40 single-site mutations afresh with a scratch generator,
also with seed 20261221, from 244 sites (arithmetic operators, comparisons, numbers, min and max, ``and`` and
``or``, unary minus and ``not``, and the words rise, fall, open and close). The tests of commit 1fc8b15 caught 31.
Four of the nine survivors would change a stated figure or stop the datasheet run: a bisection resolution of 2 ps, delays divided by 1e12 where they are
multiplied, and the latch delays' transient ending before D moves (two mutants). The tests of commit 41e2901 catch
these, 35 of 40 in all. The other five cannot change a stated figure. Two take t_d and DCLK's fall from the
falling-D clock run, which has the same CLK and an early D. Two lengthen a transient, and one changes the default
number of parallel sessions.

The clocked stand-in (tests/cases/errff_standin_clocked.spice) samples D at CLK's rising edge and again at its
falling edge half a period later, and its ERR sees a rising D only. ngspice puts its rising-D edges 0.9 ps early,
because its switches act at the simulator's time points, so that test allows 2 ps. The falling-D searches must
return their bounds.
