CI time
=======

CI must end within 60 minutes on a machine with only 2 cores, so we keep its budget in CPU minutes (user plus
system time) and measure every stage on all cores and on 2 cores (``taskset -c 0,1``). A stage that grows past
its budget is sped up before more work lands.

Measured times
--------------

The figures below come from one run on 2026-12-20, on an 8-core machine of the kind CI uses, in a clean clone
of commit 555ee4d (the inv_1, tap_1 and fill_1 cells), with an empty HOME. Each stage was run on its own, first
on all cores and then under ``taskset -c 0,1``.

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
     - 0.39
     - 24 s
     - 0.37
     - 23 s
   * - cells, LEF, Liberty, Magic views
     - 4
     - 0.05
     - 3 s
     - 0.05
     - 2 s
   * - characterisation, 2 corners
     - 20
     - not built yet
     -
     -
     -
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
     - 0.44
     - 12 s
     - 0.44
     - 14 s
   * - signoff run, monitor
     - 12
     - not built yet
     -
     -
     -
   * - pytest
     - 3
     - 0.02
     - 1 s
     - 0.02
     - 1 s

The whole of ``bash .ci/run`` took 42 s of wall time (0.98 CPU minutes) on all cores and 50 s (1.05 CPU
minutes) on 2 cores, in the same clone.
