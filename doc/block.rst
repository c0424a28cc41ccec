Routed block
============

The routed block is one monitor row placed and routed by OpenROAD-flow-scripts on a platform of our own. It shows
that every row cell places, routes and passes DRC and LVS in a real block, and it is the platform that an ORFS user
can point a design at. signoff's ``routed`` check judges it.

The row
-------

``orcanary row`` writes the row as structural Verilog from a small description, flow/design/row.toml. The macro
generator will use the same description (``orcanary.monitor.row``).

.. list-table::
   :header-rows: 1

   * - instances
     - cell
     - wiring
   * - launch
     - dff_1
     - CLK from the port, D from the feedback inverter, so it toggles every cycle
   * - feedback
     - inv_1
     - launch Q to launch D
   * - offset_1 to offset_N
     - dlyinv_2
     - the untapped offset, a chain from launch Q
   * - stage_1 to stage_8
     - dlyinv_2
     - the ruler, tap k on stage k's output
   * - errff_1 to errff_8
     - errff_1
     - D from tap k, ERR to port ERR[k-1]
   * - parity_1 to parity_7
     - xor2_1
     - ERR[k-1] xor ERR[k] to port EDGE[k-1]

The flow adds tap_1 (tapcell) and fill_1 (filler placement), so the routed row uses every cell of the library. A
test holds the row's cells equal to the library's list in signoff/orcanary.limits.toml, so a new cell must join the
row when it joins the library. The description refuses a row with no tap, a negative offset or a cell that the
library lacks.

N = 8 and the clock period come from the monitor's timing budget (doc/monitor.rst), which simulates one row of our
extracted cells at tt, ss and ff and fails unless the row description holds the offset and period it finds. The
review's row transient had given N = 9 against the window stated for 80 ps ramps (design review Y1).

Platform
--------

``make platform`` assembles build/platform from flow/platform and the views just built:

- the kit's technology LEF, sky130_fd_sc_hd__nom.tlef under $PDK_ROOT, linked in place;
- one LEF of our site and every cell, merged from build/lef;
- the tt Liberty from build/lib, and the GDS from build/gds;
- the kit's KLayout technology (sky130A.lyt) with its LEF/DEF layer map (sky130A.map) named in place;
- template.tcl and template.mk, written from ``orcanary/template.py``.

Tracks, site, rail width and the tap cell and distance come from ``orcanary/template.py``. The li1 and met1 tracks
are the template's pin grid (x = 0.24 + 0.48k, y = 0.185 + 0.37j). met2, met3 and met4 take the template's pitches.
tapcell places tap_1 with a distance of 14 um, which puts every cell within 15 um of a tap. The PDN runs met1 rails
on the cells' rails and met4 straps, and wire RC comes from the technology LEF's own figures.

Steps switched off
------------------

The flow must place the row exactly as written. With no buffer, tie or diode cell in the library, several ORFS
steps stop, and with a buffer the resizer swaps ruler stages for faster cells to "repair" taps that are late by
design (design review X1).

.. list-table::
   :header-rows: 1

   * - setting
     - step
     - why
   * - ``SYNTH_NETLIST_FILES``
     - synthesis
     - the row is written as structural Verilog and is taken unchanged
   * - ``REMOVE_ABC_BUFFERS=1``
     - floorplan repair_timing
     - it would resize ruler stages, and ``remove_buffers`` finds nothing to remove in our netlist
   * - ``SKIP_REPAIR_TIE_FANOUT=1``
     - tie-cell repair
     - the library has no tie cell and the row has no constant
   * - ``GPL_TIMING_DRIVEN=0``
     - timing-driven global placement
     - it calls the resizer
   * - ``DONT_BUFFER_PORTS=1``
     - port buffering
     - no buffer cell
   * - ``PRE_RESIZE_TCL`` (flow/design/skip_resize.tcl)
     - repair_design after placement
     - no switch turns it off, so the hook writes the placed design and ends the step
   * - ``PRE_CTS_TCL`` (flow/design/skip_cts.tcl)
     - clock-tree synthesis and its repair
     - one row has nine clock sinks, routed as a signal net; no buffer to build a tree
   * - ``SKIP_INCREMENTAL_REPAIR=1``, ``SKIP_CTS_REPAIR_TIMING=1``
     - repair after global routing and after CTS
     - they would resize the ruler
   * - ``SKIP_ANTENNA_REPAIR=1``, ``SKIP_ANTENNA_REPAIR_POST_DRT=1``
     - antenna repair
     - no diode cell; the detailed router's own check found no antenna violation

After the flow, ``orcanary row --placed`` reads 6_final.def and fails when any instance has a master other than the
one the netlist gave it, or when the flow added an instance that is not tap_1 or fill_1. A test swaps one ruler
stage for inv_1 in a copy of the routed DEF and expects the failure.

The Liberty gains ``default_max_transition`` (1.5 ns, the largest characterised input slew). Without it OpenSTA
had no slew limit and the flow's final report stopped on a division.

Results
-------

The figures below come from ``make block`` and signoff's ``routed`` check in the clean-clone CI run of commit
cc0f441 on 8 cores, on the row with N = 7. OpenROAD 26Q2 placed and routed the row, and the detailed router ended with no violation.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 47.265 um by 47.265 um (core margin 2 um, utilisation set to 45 %)
   * - core area
     - 1707.09 um2
   * - cell area, tap_1 included, fill_1 left out
     - 875.92 um2
   * - utilisation
     - 51.3 %
   * - signal wire, detailed route
     - 396.5 um
   * - tap nets (tap_1 to tap_8, each to the next stage and its errff_1)
     - 2.22 to 16.12 um
   * - instances
     - 1 dff_1, 1 inv_1, 15 dlyinv_2, 8 errff_1, 7 xor2_1, 21 tap_1, 520 fill_1
   * - signoff ``routed``
     - every row cell used as now drawn; Magic and KLayout DRC with no violation; LVS with 621 devices matched

The tap nets differ by a factor of seven, because the global placer knows nothing of equal lengths. The monitor's
own placer holds them equal within one track.

Timing
------

``make block`` ends with flow/design/report.tcl, which extracts the routed wires with OpenRCX on the flow's sky130
rules (read in place from $FLOW_HOME/platforms/sky130hd) and runs OpenSTA at tt on our Liberty. The SDC clocks CLK
at the timing budget's period, 3.75 ns, and a test holds it equal to period_ps in flow/design/row.toml.

In the CI run of cc0f441 at 3.75 ns OpenSTA timed 9 setup and 9 hold paths, with a worst setup slack of +0.35 ns and
a worst hold slack of -0.002 ns, at errff_1: tap 1 arrives 1.75 ns after the launching edge against errff_1's
Liberty hold of 1.75 ns, its window's close edge for an 80 ps ramp. The budget's transient puts tap 1 232.4 ps past
the ruler rows' later close edge at tt, for the reasons below. The paths below were read in the CI run of commit 28f4549 at 4.02 ns, on the row
with 8 untapped stages. The worst setup slack is
+0.40 ns, at errff_8, whose tap arrives 3.57 ns after the launching edge against a setup of 40 ps. The worst hold
slack is +0.03 ns, at errff_1: tap 1 arrives 1.87 ns after the launching edge, and errff_1's hold is its window's
close edge for an 80 ps ramp, 1.84 ns. Read this way no tap is late at tt, while the budget's transient reads taps
7 and 8 as late and tap 1 195 ps past the close edge. The Liberty's ruler stages run 4 to 7 % fast in a chain
(design review B1), its window is the one stated for 80 ps ramps, which opens and closes later than the ruler's
(design review Y2), and the routed wires are not the macro's. The budget, not OpenSTA, sets the monitor's timing.
