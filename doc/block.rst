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

We set N = 9, the offset that the review's row transient gave (design review Y1). The timing budget of the monitor
will compute N again from our own cells, and the row follows it.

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

The figures below come from ``bash .ci/run`` in a clean clone of commit 1a9a81a on 2026-12-21, with an empty HOME.
OpenROAD 26Q2 placed and routed the row, and the detailed router ended with no violation.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 47.675 um by 47.675 um (core margin 2 um, utilisation set to 45 %)
   * - core area
     - 1726.27 um2
   * - cell area, tap_1 included, fill_1 left out
     - 891.91 um2
   * - utilisation
     - 51.7 %
   * - signal wire, detailed route
     - 424.3 um
   * - tap nets (tap_1 to tap_8, each to the next stage and its errff_1)
     - 3.62 to 21.43 um
   * - instances
     - 1 dff_1, 1 inv_1, 17 dlyinv_2, 8 errff_1, 7 xor2_1, 21 tap_1, 522 fill_1
   * - signoff ``routed``
     - every row cell used as now drawn; Magic and KLayout DRC with no violation; LVS with 579 devices matched

The tap nets differ by a factor of six, because the global placer knows nothing of equal lengths. The monitor's
own placer holds them equal within one track.

Timing
------

``make block`` ends with flow/design/report.tcl, which extracts the routed wires with OpenRCX on the flow's sky130
rules (read in place from $FLOW_HOME/platforms/sky130hd) and runs OpenSTA at tt on our Liberty. The SDC clocks CLK
at 4.0 ns, the period at which doc/datasheets/errff_1.csv states the window. The monitor's timing budget has not
been computed yet, and the SDC will take its period when it is.

With the flops' clock-to-Q, setup and hold arcs in the Liberty, the clean-clone CI run of commit dc4967c timed 9
setup and 9 hold paths in the routed row at 4.0 ns. The worst setup slack is +0.25 ns, at errff_8, whose tap
arrives 3.72 ns after the launching edge against a setup of 30 ps. The worst hold slack is +0.22 ns, at errff_1:
tap 1 arrives 2.10 ns after the launching edge, and errff_1's hold is its window's close edge, 1.88 ns. That hold
check is the first condition of the monitor's timing budget (design review Y1) at tt, from the Liberty alone. The
review's row transient put tap 1 at 2118 to 2135 ps with the same offset of nine stages.
