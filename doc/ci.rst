CI time
=======

CI must end within 60 minutes on a machine with only 2 cores, so we keep its budget in CPU minutes (user plus
system time) and measure every stage on all cores and on 2 cores (``taskset -c 0,1``). A stage that grows past
its budget is sped up before more work lands.

Measured times
--------------

The figures below come from runs on 2026-12-21, on an 8-core machine of the kind CI uses. A row that names a commit
was measured at that commit, as the paragraphs below the table say. The other rows come from clean clones of commit
4b8bc14 (inv_1, dlyinv_2, xor2_1, dff_1, errff_1, tap_1 and fill_1; the three logic cells characterised at tt and
ss, errff_1's window stated at tt and ss, the flops not yet characterised for Liberty), with an empty HOME.
No other heavy job shared the machine. Each stage was run on its own with ``make`` or the command named, first on
all cores and then under ``taskset -c 0,1``. The characterisation stage is ``make lib verilog``, which also draws
the cells again and runs ``signoff extract``. The window datasheet is ``orcanary datasheet`` with as many jobs as
cores, and counts against the characterisation budget.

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
     - 0.30
     - 19 s
     - 0.23
     - 14 s
   * - cells, LEF, Magic views
     - 4
     - 0.07
     - 4 s
     - 0.06
     - 3 s
   * - characterisation, 2 corners: Liberty cells, flops included (measured at 43f54c3)
     - 26 (all four rows)
     - 11.60
     - 149 s
     - 12.57
     - 399 s
   * - errff_1 window datasheet: ramp rows at tt and ss, ruler rows at tt, ss and ff (measured on the working tree
       of the timing budget)
     -
     - 5.58
     - 56 s
     - 4.97
     - 150 s
   * - monitor timing budget, ``orcanary monitor budget``, tt, ss and ff (the same)
     -
     - 0.95
     - 21 s
     - 0.78
     - 24 s
   * - side-by-side with sky130_fd_sc_hd, ``orcanary compare`` (measured at f7ed9aa)
     -
     - 1.71
     - 28 s
     - 1.60
     - 49 s
   * - routed block (ORFS and the timing report, measured at 6927ce4)
     - 8
     - 0.64
     - 31 s
     - 0.68
     - 36 s
   * - monitor build, z3 check, Magic cell, extraction, ``make monitor`` (measured at 28f4549 on all cores, and on
       2 cores at c51cc58, before the Magic cell and the extraction)
     - 6
     - 0.54
     - 30 s
     - 0.16
     - 10 s
   * - signoff run, cells and block, with the mismatch study (measured at ac85d12 on all cores, 924073d on 2)
     - 30
     - 17.46
     - 170 s
     - 29.75
     - 899 s
   * - of which the spec check: the errff_window and mismatch benches, tt and ss (``--only spec``)
     -
     - 15.3
     - 159 s
     - not measured
     -
   * - signoff run, monitor: drc, lvs, pex, lef, the reading and wiring benches and the fault (measured at
       28f4549)
     - 20
     - 14.33
     - 201 s
     - 11.55
     - 459 s
   * - pytest
     - 3
     - 0.59
     - 35 s
     - 0.57
     - 34 s

With errff_1's ruler rows and the timing budget, the whole of ``bash .ci/run`` took 1426 s of wall time (45.26 CPU
minutes) on 2 cores in a clean clone of commit 05f9718, and 678 s (52.31 CPU minutes) on all cores in another
clean clone of the same commit. Both ended SIGNOFF PASS, with 424 tests passed and the listed miss of design review
K5. The all-core run shared the machine with ngspice runs of the budget's working tree, which is likely why it used
more CPU time than the 2-core run, and its wall time is not a fair figure.

With the macro's views and its reading bench, the whole of ``bash .ci/run`` took 2118 s of wall time (63.45 CPU
minutes) on 2 cores in a clean clone of commit 28f4549, with nothing else running, and ended with both
configurations at SIGNOFF PASS and 540 tests passed. The monitor's sign-off took 373 s for its spec check and 37 s
for its fault there.

With the weekly reading's tests, the macro's outline over its end rails and the lock's release 2 rows, the whole of
``bash .ci/run`` took 39 min 25 s of wall time (174.72 CPU minutes) on all cores in a clean clone of commit db5fdd9,
with an empty HOME and CI=true, and 59 min 35 s (108.40 CPU minutes) on 2 cores (``taskset -c 0,1``) in a clean
clone of commit f5b42c3, which adds documents and one refactor of the plot code. Both exited 0 with signoff/orcanary.toml and signoff/monitor.toml at
SIGNOFF OPEN, every open item on the pending list: the release 2 cells and rows that the lock gained, and the
monitor's area goal. In the all-core run pytest took 344 s (657 passed, and the listed miss of design review K5
passed), of which the weekly reading's hand check is about 4 CPU minutes in two sessions, and the cells' spec
check 723 s; on 2 cores pytest took 286 s and the cells' spec check 1019 s. A review helper's CP-SAT probes, one
process at a time, shared the machine during the all-core run, and its CPU time is high against the 2-core run's
because ``make -j`` runs stages side by side that each start parallel sessions of their own, as noted above. The
2-core run ended 25 s inside the 60 minutes that CI allows, with cores 2 to 7 running a clean clone's ``make test``
for its first 19 minutes.
A clean clone's ``make test`` of commit f5b42c3, on cores 2 to 7 while the 2-core run held cores 0 and 1, built
the cells, the block and the macro and passed in 18 min 36 s (66.0 CPU minutes), with the same 657 tests passed.
``make margin`` is not part of CI (doc/monitor.rst, Weekly reading).

With the dense floorplan of the monitor (issue 28), the whole of ``bash .ci/run`` took 22 min 55 s of wall time
(114.88 CPU minutes) on all cores in a clean clone of commit e8f1df0, with an empty HOME, CI=true and nothing else
running, and 55 min 47 s (99.69 CPU minutes) on 2 cores (``taskset -c 0,1``) in another clean clone of the same
commit, while a review helper used cores 6 and 7 for most of the run. Both exited 0 with 685 tests passed and the
listed miss of design review K5 passed, signoff/orcanary.toml at SIGNOFF OPEN on pending rows only and
signoff/monitor.toml at SIGNOFF PASS. pytest took 175 s on all cores and 208 s on 2 cores, the monitor's spec
check 186 and 799 s, and its fault 86 and 119 s. The 2-core run ended 4 min 13 s inside the 60 minutes; the last
2-core run before it, of f5b42c3, took 59 min 35 s and 108.40 CPU minutes, and the last all-core runs 85.96
(a53ea67) and 96.29 CPU minutes (66f64cb), so runs of nearly the same code differ by about a tenth here. The work adds to CI: a CP-SAT placement of about 30 CPU s in
``make monitor`` and again in the fault (the dense model, against about 5 s), a third errff_1 in every copy of the
ruler rows of errff_1's window datasheet, and tests of the placer (the 8x4 placement that the test of the row's
lengths ran, 28 CPU s, was replaced after e8f1df0 by reading the built macro's GDS).

These runs took more than twice the CPU time of the runs of 28f4549 and 49548a0 above. The cells' spec check, which
this work did not change, took 723 s of wall time on all cores against 159 s at ac85d12, so we take this machine to
be one of the slower ones of its kind, on which a clean clone of c2beb15 has taken 138.6 CPU minutes on 2 cores. No
clean clone of c2beb15 was run on this machine in this sitting, so the ratio to it was not measured.

With the macro placed and signed off without its reading bench, the whole of ``bash .ci/run`` took 2185 s of wall
time (68.21 CPU minutes) on 2 cores in a clean clone of commit c51cc58, and ended with signoff/orcanary.toml at
SIGNOFF PASS and signoff/monitor.toml at SIGNOFF OPEN, every open item on the pending list. Cores 2 to 7 ran the
reading bench's probes at the same time, and the cells' logic check took 870 s against 10 to 16 s alone, so that
run's figures are high.

On 2 cores the signoff stage first took 37.64 CPU minutes (1132 s) at 22b32f3, over its budget, while the mismatch
bench ran four sessions per corner and signoff ran both corners at once. With the bench taking half of the cores
per corner (commit 924073d), the same stage took 29.75 CPU minutes (899 s). On all cores the bench still runs four
sessions per corner.

With the mismatch study, the whole of ``bash .ci/run`` took 444 s of wall time (36.74 CPU minutes) on all cores in a
clean clone of commit ac85d12, where signoff ended SIGNOFF PASS, and 1734 s (54.29 CPU minutes) on 2 cores in a
clean clone of commit 22b32f3, which differs from ac85d12 only in documents and in compare's reading of ngspice
output, and also ended SIGNOFF PASS. On 2 cores the run used half as much CPU time again as on all cores. The cause was not looked into; ``make -j2``
runs stages side by side, and each stage starts parallel sessions of its own, so more processes than cores share
the two. The run ended in 29 minutes, inside the 60 that CI allows. The study runs once per corner inside signoff's spec check, and the faults check
takes its clean run from that check. A ``signoff run --only faults`` alone runs the spec check again for its clean
run, 17.8 CPU minutes in one run on this machine, which CI never does.

With the flops characterised, the whole of ``bash .ci/run`` took 316 s of wall time (20.52 CPU minutes) on all cores
in a clean clone of commit dc4967c, which failed only signoff's ``rebuilt`` check on a stale committed Liberty, and
610 s (18.58 CPU minutes) on 2 cores in a clean clone of commit 43f54c3, which passed. Characterisation, datasheet
and comparison now take 15.4 CPU minutes on 2 cores, against their 26. The flops are 12.1 of them: dff_1's
sessions took 40 and 42 CPU seconds at tt and ss, and errff_1's 317 and 327, of which the constraint searches were
about half. dff_1's searches were measured first, at 27 CPU seconds a corner, before errff_1's were added. The
stages at 43f54c3 were timed in a clean clone with ``make lib verilog`` and ``make datasheet``, and
``orcanary compare`` on the views of main. While the 2-core stage ran on cores 0 and 1, three runs of
``orcanary compare`` of about 30 s each shared cores 4 to 7.

With the routed block, the whole of ``bash .ci/run`` took 164 s of wall time (7.55 CPU minutes) on all cores in a
clean clone of commit 1a9a81a, and 228 s (6.26 CPU minutes) on 2 cores in a clean clone of commit e617269,
which adds only documents. Both ended with exit 0. Before the block, at commits 23e1dcf and 612f77f, the same runs
took 147 s (8.30 CPU minutes) and 248 s (7.02 CPU minutes).

Most stages took about half the CPU time measured at commit 2144111, although none does less work. Characterisation
now solves each leakage state twice, and pytest has gained the second simulation of the stated window (about 20 CPU
seconds). The ``.lib`` model load alone took 4.4 to 5.9 CPU seconds in three runs on this machine, against about
11 s in design review K3, so we take this machine to run ngspice about twice as fast as the earlier one. The
budget is kept against the larger figures.

The routed block was timed apart from the rest, in the working copy of commit 6927ce4: the ORFS run of
``make block`` and its report script, on the platform already assembled. It costs about a twelfth of the 7.0 CPU minutes that the probe
of design review X1 took with stand-in cells. OpenROAD uses every core it is given in some steps, so the block's
wall time barely grows on 2 cores. Two runs of the flow gave the same 6_final.def.

The datasheet runs twelve ngspice sessions a corner, one copy of errff_1 each, and the bench four a corner
(doc/errff.rst). The ruler rows run the same twelve at each of three corners, with two errff_1 and three dlyinv_2
in each copy, so they cost about four times the ramp rows: the datasheet took 1.12 CPU minutes at 43f54c3 and 5.58
with the ruler rows. The budget is one ngspice session per corner, about 12 CPU seconds each, and the rest of its
time is the kit's model load and the period search. The datasheet and budget were timed with ``orcanary
datasheet`` and ``orcanary monitor budget`` on the netlists that ``make`` had extracted, with nothing else running,
before the budget took the placed wires. They were not timed again after that.

The macro's stage is one CP-SAT run of three solves on one worker (about 5 CPU s), the GDS, schematic and LEF,
the z3 check (about 2.5 CPU s), Magic's reading of the GDS and ``signoff extract``. Its sign-off runs Magic and
KLayout DRC, LVS of 2024 devices, extraction, the LEF check, the wiring bench at three corners, the fault, which
places the macro again in a patched copy, and the reading bench. The reading bench is most of it: 36 ngspice
sessions of about 22 CPU s (four rows, three periods, three corners), 13.7 CPU minutes in its spec check.
Characterisation, datasheet, comparison and budget then come to about 20 CPU minutes on 2 cores, against their 26:
12.57 for the cells at 43f54c3, 4.97, 1.60 and 0.78. Each fault entry draws the cells again in a patched copy, extracts errff_1 and runs the bench at
both corners, so the two entries cost about three times the bench alone.

Characterisation is one ngspice session for each cell and corner. In the clean-clone run of 23e1dcf, xor2_1 took
43 and 45 CPU seconds at tt and ss and each inverter about 8, more than half of that the model load. Design review
K3 traces the load to ``.lib``, which the window's sessions avoid by including the section's files directly. On all
cores the stage waits on the two xor2_1 sessions. The sequential cells come next and are budgeted within the same
26 CPU minutes. Their constraint searches are measured on dff_1 before errff_1's are added.

pytest runs ngspice four times on the kit's models (the hand check at tt and ss, the VM sensitivities of the
dlyinv_2 sizing, and the second simulation of errff_1's stated window at tt), which is most of its time, and a few
times on stand-ins of errff_1 with no models.
