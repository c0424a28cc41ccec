CI time
=======

CI must end within 60 minutes on a machine with only 2 cores, so we keep its budget in CPU minutes (user plus
system time) and measure every stage on all cores and on 2 cores (``taskset -c 0,1``). A stage that grows past
its budget is sped up before more work lands.

Measured times
--------------

The figures below come from runs on 2026-12-20 and 2026-12-21, on an 8-core machine of the kind CI uses, each in
a clean clone of commit 2144111 (inv_1, dlyinv_2, xor2_1, dff_1, errff_1, tap_1 and fill_1; the three logic cells
characterised at tt and ss, errff_1's window stated at tt and ss, the flops not yet characterised for Liberty) with
an empty HOME. No other heavy job shared the machine. Each stage was run on its own with ``make`` or the command
named, first on all cores and then under ``taskset -c 0,1``. The characterisation stage is ``make lib verilog``,
which also draws the cells again and runs ``signoff extract``. The window datasheet is ``orcanary datasheet`` with
as many jobs as cores, and counts against the characterisation budget.

.. list-table::
   :header-rows: 1

   * - stage
     - budget (CPU min)
     - CPU min, all cores
     - wall, all cores
     - CPU min, 2 cores
     - wall, 2 cores
   * - install (venv, numpy, klayout, pytest)
     - 3
     - 0.48
     - 29 s
     - 0.37
     - 23 s
   * - cells, LEF, Magic views
     - 4
     - 0.10
     - 6 s
     - 0.09
     - 5 s
   * - characterisation, 2 corners: Liberty cells
     - 26 (both rows)
     - 4.23
     - 94 s
     - 3.28
     - 114 s
   * - characterisation, 2 corners: errff_1 window datasheet
     -
     - 2.47
     - 24 s
     - 1.91
     - 63 s
   * - routed block
     - 8
     - not built yet
     -
     -
     -
   * - monitor build, z3 check
     - 6
     - not built yet
     -
     -
     -
   * - signoff run, cells
     - 40
     - 4.63
     - 49 s
     - 4.30
     - 133 s
   * - of which the errff_window bench, tt and ss (``--only spec``)
     -
     - 1.08
     - 12 s
     - 1.01
     - 32 s
   * - of which the two shadow_clock_inverted faults (``--only faults``)
     -
     - 3.40
     - 34 s
     - 3.31
     - 102 s
   * - signoff run, monitor
     - 10
     - not built yet
     -
     -
     -
   * - pytest
     - 3
     - 0.50
     - 29 s
     - 0.43
     - 26 s

The whole of ``bash .ci/run`` took 223 s of wall time (13.17 CPU minutes) on all cores in a clean clone of commit
2144111, and 396 s (11.72 CPU minutes) on 2 cores in a clean clone of commit df46669, which adds only tests and
documents. Both ended with exit 0. At dbe6a0f, before the window bench, the run took 222 s (7.23 CPU minutes) and
266 s (6.97 CPU minutes).

The window adds about 6 CPU minutes. The datasheet runs twelve ngspice sessions a corner, one copy of errff_1 each,
and the bench four a corner (doc/errff.rst). Each fault entry draws the cells again in a patched copy, extracts
errff_1 and runs the bench at both corners, so the two entries cost about three times the bench alone. The CPU
time on all cores is higher than on 2 for the same work, because ngspice runs slower when all eight cores are busy.

Characterisation is one ngspice session for each cell and corner. xor2_1 costs about 71 CPU seconds a corner and
each inverter about 14, most of that the model load. Design review K3 traces the load to ``.lib``: with one
errff_1 it took about 11 s a session more than including the section's files directly, which the window's sessions
do. On all cores the stage
waits on the two xor2_1 sessions. The sequential cells come next and are budgeted within the same 26 CPU minutes.
Their constraint searches are measured on dff_1 before errff_1's are added.

pytest runs ngspice three times on the kit's models (the hand check at tt and ss and the VM sensitivities of the
dlyinv_2 sizing), which is most of its time, and a few times on a stand-in errff_1 with no models.
