CI time
=======

CI must end within 60 minutes on a machine with only 2 cores, so we keep its budget in CPU minutes (user plus
system time) and measure every stage on all cores and on 2 cores (``taskset -c 0,1``). A stage that grows past
its budget is sped up before more work lands.

Measured times
--------------

The figures below come from runs on 2026-12-20, on an 8-core machine of the kind CI uses, each in a clean clone of
commit 7a0d539 (inv_1, dlyinv_2, xor2_1, dff_1, errff_1, tap_1 and fill_1; the three logic cells characterised at
tt and ss, the two flops drawn and extracted but not yet characterised) with an empty HOME. Helpers' ngspice runs
shared the machine during both, on up to four of its cores. Each stage was run on its own with ``make`` or the
command named, first on all cores and then under ``taskset -c 0,1``. The characterisation stage is ``make lib verilog``, which also draws the cells again and runs
``signoff extract``.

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
     - 0.53
     - 33 s
     - 0.47
     - 29 s
   * - cells, LEF, Magic views
     - 4
     - 0.11
     - 6 s
     - 0.11
     - 6 s
   * - characterisation, 2 corners
     - 26
     - 4.41
     - 107 s
     - 4.34
     - 147 s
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
     - 1.39
     - 25 s
     - 1.26
     - 40 s
   * - signoff run, monitor
     - 10
     - not built yet
     -
     -
     -
   * - pytest
     - 3
     - 0.64
     - 39 s
     - 0.49
     - 29 s

The whole of ``bash .ci/run`` took 222 s of wall time (7.23 CPU minutes) on all cores and 266 s (6.97 CPU
minutes) on 2 cores, in clean clones of commit dbe6a0f, which adds only documents to the commit above. Both ended
with exit 0. At b99618a, before the flops, it took 163 s (5.76 CPU minutes) and 226 s (5.73 CPU minutes).

The flops add little outside the sign-off stage, which nearly doubled: the abutment check pairs seven row cells
instead of five, the drc check runs on two more cells, and the logic check drives errff_1 with 8 ns vectors
(doc/errff.rst). Characterisation grew only by the extraction of the two flops, which are not characterised yet.

Characterisation is one ngspice session for each cell and corner. xor2_1 costs about 71 CPU seconds a corner and
each inverter about 14, most of that the 9 s model load (doc/characterisation.rst). On all cores the stage waits on
the two xor2_1 sessions. The sequential cells come next and are budgeted within the same 26 CPU minutes. Their
constraint searches are measured on dff_1 before errff_1's are added.

pytest runs ngspice three times (the hand check at tt and ss and the VM sensitivities of the dlyinv_2 sizing),
which is most of its time.
