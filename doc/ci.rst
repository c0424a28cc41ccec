CI time
=======

CI must end within 60 minutes on a machine with only 2 cores, so we keep its budget in CPU minutes (user plus
system time) and measure every stage on all cores and on 2 cores (``taskset -c 0,1``). A stage that grows past
its budget is sped up before more work lands.


Budget and measured times
-------------------------

The figures below come from one sitting on 2026-12-22, on an 8-core machine of the kind CI uses, with clean clones
of commit c2beb15 (release 1's last commit) and of commit 02132da (the cheaper simulations of issue 29, with its
rebuilt views) and an empty HOME. Each stage was run on its own under ``taskset -c 6,7``, with ``make`` or the
``signoff run --only`` group named, in the order of the table. The c2beb15 stages ran first, while other jobs
held cores 0 to 5; the 02132da stages ran beside the two whole runs below. The budgets are those of design review
Z6, within 100 CPU minutes for a run. The stages were not measured on all cores in this sitting.

.. list-table::
   :header-rows: 1

   * - stage
     - budget (CPU min)
     - c2beb15 (CPU min)
     - 02132da (CPU min)
     - 02132da / c2beb15
     - 02132da wall
   * - install (venv, numpy, klayout, pytest, ortools, z3)
     - 2
     - 0.52
     - 0.60
     - 1.15
     - 37 s
   * - cells, LEF, Magic views, ``signoff extract``
     - 1
     - 0.26
     - 0.24
     - 0.92
     - 11 s
   * - characterisation, ``make char lib verilog``
     - 32 (with the three rows below)
     - 25.55
     - 17.70
     - 0.69
     - 541 s
   * - errff_1 window datasheet, ``make datasheet``
     -
     - 14.17
     - 7.78
     - 0.55
     - 249 s
   * - monitor timing budget, ``make budget``
     -
     - 2.12
     - 1.47
     - 0.69
     - 45 s
   * - side-by-side with sky130_fd_sc_hd, ``make compare``
     -
     - 3.00
     - 2.96
     - 0.99
     - 95 s
   * - routed block, ``make block``
     - 2
     - 1.27
     - 1.07
     - 0.84
     - 58 s
   * - monitor macro, ``make monitor``
     - 2
     - 0.94
     - 0.90
     - 0.96
     - 54 s
   * - pytest
     - 3
     - 3.28
     - 5.66
     - 1.73
     - 260 s
   * - cells' sign-off, every group but ``faults``
     - 45
     - 49.60
     - 24.70
     - 0.50
     - 804 s
   * - of which the spec check: the errff_window and mismatch benches, tt and ss
     -
     - 45.09
     - 20.17
     - 0.45
     - 639 s
   * - of which ``arcs``, signoff's own simulations
     -
     - 2.71
     - 2.78
     - 1.03
     - 87 s
   * - monitor's sign-off, every group
     - 13
     - 21.80
     - 16.36
     - 0.75
     - 673 s
   * - of which the spec check: the reading and wiring benches
     -
     - 19.73
     - 14.24
     - 0.72
     - 549 s

A ``signoff run --only faults`` alone runs the whole spec check again for its clean reference, 40.17 CPU minutes
at c2beb15 and 20.35 at 02132da, which a whole run never does: there the faults take their clean reference from
the spec check, about half a minute in all. It is left out of the table. Two stages are over their budgets:
pytest, whose weekly-reading hand check (about 80 s of wall time for 16 mismatch samples of one row) and the
tests of the restarts of this issue have grown it, and the monitor's sign-off, which is the reading bench's 36
sessions of one transient each.

The whole of ``bash .ci/run`` ran side by side in two clean clones, c2beb15 under ``taskset -c 0,1`` and 02132da
under ``taskset -c 2,3``, started together, while cores 6 and 7 ran the stages above:

.. list-table::
   :header-rows: 1

   * - commit
     - CPU min
     - wall
     - result
   * - c2beb15
     - 110.99
     - 61 min 30 s
     - exit 0, 541 passed and 1 xpassed, both configurations SIGNOFF PASS
   * - 02132da
     - 85.27
     - 48 min 27 s
     - exit 0, 771 passed and 1 xpassed, signoff/orcanary.toml SIGNOFF OPEN on pending rows only,
       signoff/monitor.toml SIGNOFF PASS

02132da used 0.77 of c2beb15's CPU minutes, so issue 29's bar of 0.6 is not met. It ended 11 min 33 s inside the
60 minutes on 2 cores, where c2beb15 ran 1 min 30 s past them on the same machine. signoff found no lock to
compare in these clones, so its lock check was not applicable there. Against c2beb15, 02132da also runs everything
that issues 22 to 28 added (the weekly reading's tests, the dense placement and its fault, a third errff_1 in the
ruler rows), and pytest rose from 541 to 771 tests.

Cheaper simulations
-------------------

No sample count, grid, corner, bound or search range changed. These changed:

- A search's steps start from the state that one settling session wrote at the end of their shared history, held
  by ``.ic`` lines while ngspice solves the operating point (orcanary/characterise/settle.py): the flops'
  constraint searches (doc/characterisation.rst), errff_1's window searches for the datasheet and the errff_window
  bench (doc/errff.rst), and the mismatch study's window searches (doc/mismatch.rst). A history need not be
  quiet, because node voltages are the whole state of these circuits.
- Every deck of the characterisation, the window, the study, compare, the budget and the reading names ngspice's
  KLU solver, which took 15 to 22 % less CPU time than Sparse 1.3. The weekly reading keeps Sparse 1.3 (design
  review Q3).
- The combinational characterisation, the hand check and the ERR level check include the corner's model files from
  a header, as the other sessions did; through ``.lib`` ngspice took about 7 CPU s per session to find the section.
- The reading and budget row decks keep only the nodes they measure.

Looked at and not changed: errff_1's tables (the loads of a slew share no history, and a moved time grid moves
``meas integ``, design review Q6); the reading bench (each session runs one transient, with nothing to share); the
combinational half periods (an energy's tail reaches the end of today's windows at 0.25 %); copies of a cell in one
transient (two and four copies of xor2_1 cost 2.5 and 5.7 times one); compare's second simulation of our cells and
the window datasheet's second open-edge search (design review Q8).

Side by side
~~~~~~~~~~~~

Each changed search was run against the previous code on the same netlists and corners, and the views that
``make views`` rebuilt in a clean clone of 74c576e (the code of 02132da) were compared with the clean-clone CI
build of ce5436f:

- Liberty at tt and ss, and the characterisation's figures of every cell: every figure within 0.5 % but errff_1's
  setup for falling D at the sharpest slews at tt, 53 to 54 ps (design review Q1). Every restarted constraint
  reference delay agreed with the full run within 2 fs.
- errff_1's window datasheet: every edge within 1 ps (tt rising close edge 1833.3 to 1834.0 ps, design review Q2),
  and t_xor of the tt falling ruler row 89.5 to 85.8 ps, which the solver moves through floating nodes in the
  full run too (design review Q10). The errff_window bench printed the same edges and windows at tt and ss.
- The mismatch study: every figure at tt and 119 of 120 window edges at ss the same; one ss close edge moved one
  bracket, and the ss rising window sigma 3.6 % (design review Q2). The least window, the bound, did not move.
- compare.rst within 0.1 % (0.001144 to 0.001145), the timing budget within 0.1 ps, the combinational cells'
  figures the same to the last digit.

The committed views were rebuilt by ``make views`` in that clean clone of 74c576e and copied in at 02132da.

Earlier runs
------------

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
