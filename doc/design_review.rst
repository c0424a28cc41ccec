Design review
=============

Each row is a fault that was shown against the plan or the drawn cells, with the case that shows it. The "covered
by" column names the test or sign-off item that must hold it, and says so where that part is not built yet. Rows R1
to R12 came from the review of the plan before any design work. Rows W1 and W2 came from a second reading of the
plan and the specification, and were not simulated. Rows X1 to X5 came from a third review of the routed block, the
side-by-side and the sequential arcs, which ran ORFS, ``signoff sim`` and ngspice on stand-in cells. Rows T1 and T2
came from the first sign-off runs of the row template, and row T3 from a random draw of edge moves against the
template check. Rows D1 to D3 came from sizing dlyinv_2, rows D4, E1 and E2
from drawing errff_1, rows E3 and E4 from its window bench, and rows K1 to K5 from characterisation and bench
runs. Rows E5, K6 and M1 came from a review of errff_1's window code, the leakage tables and the model set, which
ran mutations of window.py, leakage at several gmin values, and a second window deck on both of the kit's model
sets. Rows F1 to F5 came from characterising the flip-flops against signoff's ``arcs`` check, row C1 from
setting the central cells beside sky130_fd_sc_hd, and rows S1 and S2 from the mismatch study. Rows Y1 to Y5 came
from a fourth review, which simulated one row of the extracted cells at tt, ss and ff, rows B1 and B2 from the
monitor's timing budget, and rows P1 to P6 from placing, checking and reading the monitor macro. Row K7 came from
a clean-clone CI run. Rows J1 to J3 came from a review of the monitor, which ran mutations of its judging code and
read its outline and make targets, and rows N1 to N4 from writing the weekly reading. Rows V1 to V5 came from a
fresh review of the dense floorplan before its model was written: the reviewer read the specification, the plan,
the cells' LEF and the kit's rules, and placed one row pair with a CP-SAT model of its own (one worker, a fixed
seed, deterministic limits). Row V6 came from the reading bench on the dense floorplan, and rows V7 to V11 from a
fresh review of the built dense floorplan, which read the specification and the plan, ran random placements that
the model accepts through z3 and the kit's KLayout deck, built other sizes, and ran the budget for 10 taps.
Rows Q1 to Q10 came from making CI's simulations cheaper (issue 29), each change run side by side against the
previous code on the same netlists, and row Z6 from the fifth review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - tt, T = 1.0 ns, DCLK 540 ps late, no tap late. The launch flop toggles on the capture edge, so the next
       edge reaches taps 1 to 3 before DCLK rises and they read ERR high. The count reads 3 instead of 0.
     - high
     - An untapped offset of dlyinv_2 stages ahead of tap 1, with the budget condition
       t_1 > t_close + t_hold(shadow) at tt, ss, ff and over mismatch.
     - monitor_reading bench at the long, budget and shortest periods, three corners (monitor not built yet)
   * - R2
     - tt, T = 2 ns, DCLK 200 ps late. All taps read 0 at 900 ps after the capture edge but ERR is high 15 ps
       before the next edge, because the shadow latch reopens when DCLK falls.
     - high
     - ERR is read only in the slice from t_d + t_xor to the earlier of T/2 + t_d and T + t_cq, at a read
       time stated per corner. The default period puts the typical edge near tap 7.
     - errff_window bench, which reads at the read time of doc/datasheets/errff_1.csv inside the slice; the
       monitor_reading bench (not built yet)
   * - R3
     - CLK rises with D = 0, CLK falls, D rises and holds. The transistors give ERR high, while a model with
       both elements sampling on CLK rising gives ERR low, so the logic check fails.
     - high
     - The shadow is modelled as a latch transparent while CLK is low, ERR = Q xor S, in Liberty and Verilog,
       with D to ERR and CLK to ERR arcs.
     - signoff logic, liberty and arcs on errff_1 at tt and ss (``bash .ci/run`` at dc4967c)
   * - R4
     - tt_mm, 200 samples, n 0.42 / p 1.0 at L = 0.25, scaled by 1, 4 and 16. The VM slope is -0.76, outside
       -0.65 to -0.35, because the kit's geometry factor on the nfet mismatch falls with size.
     - high
     - dlyinv_2 is drawn where the kit's formula predicts a slope at least three standard errors inside the
       band (about n 0.84/0.5), with 300 samples per area. Its area is recorded, not bounded.
     - mismatch_vm_slope, -0.583 at tt in ``signoff run`` (doc/mismatch.rst); tests/test_prediction.py holds
       the formula to R4's probe at 0.42/0.25; tests/test_mismatch_hand.py holds the study to it at 1x
   * - R5
     - The plan expected -0.5 for the VM slope and +0.5 for the absolute delay sigma. Probes gave -0.76 and
       -0.18, the latter because the fixed tap load dominates a small stage.
     - medium
     - The expected slope is the kit formula's. The absolute delay slope is reported, not bounded.
     - the study's report (doc/mismatch.rst): the relative delay slope is -0.466, and the absolute one is
       printed beside it
   * - R6
     - A mismatch study written as a deck is refused, because a deck simulates one sample and signoff drops
       its own .lib lines, so no mismatch would be drawn.
     - medium
     - A command bench that loads the _mm section for the corner's process in place of the plain header and
       exits non-zero when a sample fails.
     - the mismatch bench in ``signoff run``, a ``command`` bench; the fault mismatch_models_absent
   * - R7
     - A shadow latch on an inverted clock still gives a clean ERR interval, from -25 to 2045 ps, so every
       edge row passes.
     - high
     - A row holds the window to the value stated in the cell's datasheet within 10 %, with edges searched
       within 40 ps of the stated ones and the search bound printed when no edge is found.
     - fault shadow_clock_inverted against errff_window_stated, caught at 24.1 % (tt) and 23.9 % (ss) at commit
       521b5ce
   * - R8
     - A fault run that ends in an error, such as the study exiting non-zero or a failing build, counts as no
       catch.
     - medium
     - The mismatch and length-matching faults are command entries with ``says``, and the benches print
       failing figures instead of erroring.
     - the errff_window bench prints a search's bound as the edge (tests/test_window.py); the mismatch and
       length-matching faults are not added yet
   * - R9
     - Characterising errff_1 alone took 27 minutes and a 200-sample window Monte Carlo 200 CPU minutes, so
       CI on 2 cores came to about 150 minutes.
     - high
     - The budget is kept in CPU minutes (96). Each simulation loads the models once and loops inside, edge
       searches start at the stated values, and Monte Carlo samples share one netlist.
     - doc/ci.rst, measured at every issue on all cores and on 2
   * - R10
     - 63 samples at tt moved the tap-4 arrival by a sigma of 6.7 ps against taps of 89 to 104 ps. The count
       moved in about 6 % of samples, by one tap at most.
     - medium
     - The weekly reading bisects, per sample, the period at which a chosen tap's ERR flips, to 1 ps.
     - tests/test_margin_hand.py (tap 7's arrival spread over 16 samples against the root sum of squares of
       the study's stage sigmas); ``orcanary margin`` (doc/monitor.rst, Weekly reading)
   * - R11
     - At T = 1.24 ns the ss corner moves a mid-ruler edge about 3.9 taps toward tap 1, off the ruler from
       tap 4.
     - medium
     - The typical edge sits near tap 7.
     - monitor_reading bench at ss (monitor not built yet)
   * - R12
     - The high-speed technology LEF lies only in the flow's platform folder, not under $PDK_ROOT.
     - low
     - The platform uses the kit's sky130_fd_sc_hd__nom.tlef in place, with our site and tracks
       (doc/block.rst).
     - signoff routed on the block that ``make block`` builds (``bash .ci/run`` at 1a9a81a); tests/test_platform.py
   * - W1
     - Setup of 40 ps for rising D and 90 ps for falling D, with the bench driving rising D only. The stated
       window opens at -40 ps and every row passes, yet a falling D at -50 ps still asserts ERR. In the
       monitor, neighbouring taps see opposite edges and each tap alternates every cycle, so half of all
       detections use the window that was never measured. The case is real in kind: the kit's Liberty for
       dfxtp_1 at tt (read, not simulated) gives a setup of 36 ps for rising D and 64 ps for falling D at a
       0.5 ns clock slew and a 0.01 ns data slew.
     - high
     - The errff_window bench and the study's window run both D directions. The datasheet states the edges
       per direction, and each row takes the worse of the two.
     - the six errff_window rows, each the worse of both directions (tests/test_window.py); mismatch_worst_window,
       the least over samples and both directions (tests/test_mismatch.py)
   * - W2
     - An output parasitic counted twice in inv_4's extracted netlist shifts the datasheet figure and its
       cross-check alike, because both run on signoff's extracted netlist. The difference row reads zero and
       the independent check never takes place.
     - medium
     - The cross-check bench runs on the schematic in cells/, with tolerances that allow for the
       layout's parasitics and still catch a factor of 2 or a swapped edge.
     - datasheet rows; the rule stands in their pending rows (not built yet)
   * - X1
     - A stand-in row (launch flop, inv_1 feedback, 12 dlyinv_2, 8 capture flops) through ORFS. With no buffer
       in the library, floorplan repair_timing, timing-driven placement, the resize step and CTS all stop.
       With a buffer, repair_timing swapped six ruler stages for inv_1 to "fix" taps that are late by design.
     - high
     - REMOVE_ABC_BUFFERS, GPL_TIMING_DRIVEN=0, DONT_BUFFER_PORTS and SKIP_INCREMENTAL_REPAIR, with
       PRE_RESIZE_TCL and PRE_CTS_TCL hooks in place of the repair and clock-tree steps, and a test that every
       instance of 6_final keeps the master the netlist gave it. Tie-cell, antenna and post-CTS repair are off
       too (doc/block.rst).
     - signoff routed (``bash .ci/run`` at 1a9a81a); ``orcanary row --placed`` in ``make block``; tests/test_row.py,
       which fails a copy of 6_final with one ruler stage swapped for inv_1; doc/ci.rst
   * - X2
     - At tt the stated edges are -40 and 550 ps. With the shadow latch transparent while DCLK is high, the
       close edge moves to the read time less the latch and XOR delays, and a search that stops 40 ps past the
       stated edge prints that bound: the window reads 6.8 % wide (4.7 % at ss), inside the 10 % row.
     - high
     - The close edge is searched over the whole read slice, and the read time lies at least 100 ps past
       t_close + t_DS + t_xor at each corner. The fault has two entries, one failing errff_window_stated and
       one errff_close_outside.
     - fault entries shadow_clock_inverted and shadow_clock_inverted_close, both caught at tt and ss; the read
       time lies a fifth of the window past t_close + t_DS + t_xor (doc/errff.rst)
   * - X3
     - A stand-in errff cost 0.24 CPU s a copy-cycle alone and 1.06 s among 30 copies, so a swept window
       Monte Carlo on 100 copies takes 120 CPU minutes a corner. The constraints of dff_1 and errff_1 on 3 by 3
       grids take about 26 CPU minutes for two corners, against a budget of 20.
     - high
     - Every copy has its own D source and bisects its edges in parallel, 30 samples per corner in 10-copy
       netlists. Characterisation is budgeted at 26 CPU minutes and measured on dff_1 before errff_1's tables
       are added.
     - doc/ci.rst: the flops' characterisation, dff_1 first, and the mismatch study in the signoff stage
   * - X4
     - A deck that includes cells/inv/inv_1.spice, run by ``signoff sim``, still simulated the extracted cell,
       because signoff replaces a deck's cell includes. W2's double count came back.
     - medium
     - The datasheet cross-check is a command bench whose own deck includes the schematic in place of
       $SIGNOFF_NETLIST.
     - datasheet rows and a test that the written deck names the schematic (not built yet)
   * - X5
     - The rising window is 15 % under its stated value and the falling one 5 % over. The larger signed error
       is +5 %, so errff_window_stated passes.
     - low
     - window_error_pct is the error of larger magnitude, with its sign.
     - tests/test_window.py, (-15, +5) in both orders
   * - T1
     - tap_1 with its swapped implants drawn up to y = 1.66, placed between logic cells. The neighbour's nsdm
       (below 1.66) and the tap's nsdm (above 1.66) meet corner to corner at the cell edge, and likewise
       psdm, so the kit's deck reported nsdm.1, nsdm.2, psdm.1 and psdm.2 in every row with a tap.
     - high
     - The swapped implants stop 0.40 um short of 1.66 (doc/template.rst). The logic cells' implant edges are
       unchanged.
     - signoff drc and abutment on tap_1, inv_1 and fill_1
   * - T2
     - Two tap_1 cells side by side, with taps 0.22 um wide centred in the site, leave 0.26 um between taps,
       under difftap.3 (0.27 um).
     - medium
     - The taps are 0.20 um wide.
     - signoff abutment
   * - T3
     - A random draw of 60 edge moves on inv_1, tap_1 and fill_1 (seed 20261220) left three rails that ran past
       the cell's side unflagged by the template check: inv_1's VGND met1 by 21 nm, fill_1's VPWR met1 by 30 nm
       and fill_1's VGND li1 by 6 nm. Such a rail overlaps the neighbour in a row.
     - medium
     - The check flags li1 and met1 that reach past either side, in the rail bands and elsewhere.
     - the three moves and five more side cases in tests/cases/template_limits.toml (tests/test_template.py)
   * - D1
     - The plan's size for dlyinv_2, an nfet of 0.84/0.5 with a pfet of 2.0/0.5, predicts a VM slope of -0.591
       with the VM sensitivities that ngspice measures (0.54 for the nfet, -0.45 for the pfet), which is 2.8
       standard errors inside the band for 300 samples per area, short of the three that R4 asks for. The plan's
       -0.58 follows from sensitivities of 0.5 on both devices.
     - medium
     - The nfet is 0.95/0.5 in one finger, the full nfet region, with a pfet of 2 x 1.16/0.5. The predicted slope
       is -0.584, 3.2 standard errors inside. Folding the nfet would raise its geometry factor and leave the band.
     - tests/test_prediction.py; mismatch_vm_slope, -0.583 against the predicted -0.584 (doc/mismatch.rst)
   * - D2
     - The drawn dlyinv_2 with a tap load of 4.17 fF takes 220 ps a stage at tt and 327 ps at ss (rise 268 and
       383 ps, fall 173 and 271 ps). The timing budget was closed with taps of 104 ps, so its period, offset and
       t_close no longer hold, and rise and fall differ by a factor of 1.55.
     - medium
     - None yet. The budget must be worked again with the drawn cells when the monitor is built.
     - monitor_reading bench (monitor not built yet); the chain figures come from the dlyinv_chain bench
   * - D3
     - The plan names clkdlyinv3sd1_1 as the kit cell nearest to dlyinv_2 in delay. The kit's sky130_fd_sc_hd on
       this machine has no cell of that name.
     - low
     - clkinvlp_2 stands for area and delay alike, because the kit's delay cells are buffers, whose arcs do not
       match an inverter's.
     - doc/compare.rst; tests/test_compare.py (every partner is a cell of the kit's LEF)
   * - D4
     - The tap load of D2 stood two dfxtp_1 D pins (3.36 fF) for errff_1's D input. The drawn errff_1 takes
       6.2 fF at its D pin with CLK low, 4.0 fF of it wiring, most along the 14 um met1 run to the shadow latch, and
       the taps slow to 252 ps at tt and 374 ps at ss. errff_1's window then closes 7.35 tap delays after CLK
       at tt, against the seven that the timing budget's second condition asks for.
     - medium
     - The dlyinv_chain bench loads each tap with an extracted errff_1. The window still covers seven taps at
       both corners. A shorter D run, with the shadow latch beside the master, would give back margin and is
       not drawn yet.
     - dlyinv_chain bench at tt and ss; errff_transient bench (doc/errff.rst)
   * - K1
     - With a 20 ps time-step limit the characteriser gave inv_1 a fall slew of 18.8 ps at 0.04 ns and 0.5 fF,
       where signoff's arcs check found 13.4 ps (41 % off), because the fastest output edges held one or two
       time points.
     - high
     - The step limit is 2 ps. Against a 0.2 ps reference every delay and slew of inv_1 at tt then agrees within
       0.5 ps (doc/characterisation.rst).
     - signoff arcs on every logic cell
   * - E1
     - errff_1 on its extracted netlist at ss, 8 ns period: the delayed clock rises 3220 ps after CLK but falls
       3029 ps after it, so the shadow latch reopens 191 ps earlier than the plan's read slice, which ends at
       T/2 + t_d (118 ps earlier at tt).
     - medium
     - The read slice ends at T/2 plus the falling delay of the delayed clock. The errff_window bench and the
       timing budget use that end.
     - the datasheet's read slice and the errff_window bench; the monitor_reading bench (not built yet)
   * - E2
     - errff_1 at ss: t_d is 3246 ps after the first clock edge, 3220 ps after an 8 ns period and 3157 ps after a
       6 ns one, because the long gates of the delayed clock do not settle in half a short period.
     - medium
     - The stated window is measured after a full period, at 4 ns for now, and is stated again at the
       monitor's period (E3).
     - errff_window bench at 4 ns
   * - K2
     - signoff runs ngspice with the kit's init file (ngbehavior=hsa). Without it, errff_1's window edges at ss
       came out 12 to 15 ps earlier in a scratch run; at tt they were the same. Our characteriser does not load
       that file.
     - medium
     - The window datasheet loads the kit's init file, and the stated edges then agree with the bench under
       signoff within 0.6 ps at both corners; without it the ss close edge was 10 ps early. The Liberty
       characteriser does not load it: the combinational arcs pass within signoff's 5 % or 2 ps, and so do the
       flops' arcs and constraints at tt and ss, whose sessions do not load it either.
     - errff_window_stated at ss; signoff arcs on dff_1 and errff_1 (``bash .ci/run`` at dc4967c)

   * - E3
     - At the datasheet's 4 ns period errff_1's window closes 48 ps (tt) and 215 ps (ss) earlier than at 8 ns.
       The falling-D close edge comes 7.17 tap delays after CLK at tt and 7.14 at ss, 44 ps and 50 ps over the
       seven that the timing budget's second condition asks for.
     - medium
     - None yet. The monitor's period comes from its timing budget, and the window is stated again at that
       period then. A shorter D run (D4) or a longer delayed clock would add margin.
     - errff_window bench at 4 ns; monitor_reading bench (not built yet)
   * - E4
     - errff_1 at ss with a 4 ns period: DCLK stays high from the previous cycle until 742 ps after the capture
       edge, so a D at +200 ps waits for the shadow latch. t_DS read from it was 687 and 830 ps, not 276 and
       376, and the read time came out 440 ps late.
     - low
     - t_DS and t_xor are timed with D a quarter of the window before the close edge, where the latch is open.
     - orcanary datasheet; tests/test_window.py checks the committed read times against the rule
   * - K3
     - An ngspice session that loads a corner with ``.lib`` on the kit's sky130.lib.spice took 12.1 s for one
       extracted errff_1 and a 7 ns transient, against 1.6 s when the same section's files are included
       directly: the ``.lib`` form costs about 11 s a session, which is the "model load" of R9.
     - medium
     - The window sessions and the flops' characterisation sessions include the section's files, read from the
       kit at run time. The combinational characteriser still uses ``.lib``, once in each of its six sessions.
     - doc/ci.rst
   * - K4
     - ngspice's cost per copy grows with the copies in one netlist. For 1, 2, 4 and 8 extracted errff_1 at tt
       the set-up took 0.9, 1.5, 2.9 and 8.9 s and a 7 ns transient 0.54, 1.32, 2.85 and 8.26 s, with nearly the
       same number of time points.
     - medium
     - Each window search runs one copy in its own session, four sessions at once. The mismatch study's 10-copy
       window netlists (X3) took 145 CPU s for their 28 transients at tt, about what ten one-copy sessions
       would take from the figures above (160 s), so the netlists stay as X3 planned them.
     - doc/errff.rst, doc/ci.rst, doc/mismatch.rst
   * - K5
     - A stand-in errff_1 built on ideal transmission lines, bisected in one ngspice-45 session: 19 of 20 test
       runs ended in SIGSEGV or SIGABRT at a later transient, a heap corruption whose timing depended on the
       length of the run folder's path.
     - low
     - None in ngspice. The window tests use a stand-in of ideal sample-and-hold stages, and the decks no longer
       destroy plots between runs. Since then the case has passed (20 of 20 runs with run folders of 20 path
       lengths), but valgrind still reports an invalid read inside ngspice on its close-edge deck and none on the
       sample-and-hold deck, so it stays in as a listed miss. It has no row in signoff/pending, because signoff's
       lock check refuses a pending row that the locked list lacks.
     - tests/test_window.py, test_ngspice_bisects_the_transmission_line_standin (expected to fail)
   * - E5
     - A draw of 40 single-site mutations of orcanary/characterise/window.py, run against tests/test_window.py
       alone: 15 changed a stated or judged figure and no test failed. Among them were the period, the early D,
       CLK and D moved by half a ramp, the D directions swapped, the Q edge, the window as close plus open, the
       read slice's end, the first close search's bounds, the read time from the earlier close edge, three
       roundings and the model header's include paths.
     - medium
     - Tests of the deck stimulus, compare(), state() on canned figures, the header's includes, and a stand-in
       whose gates follow CLK and whose ERR sees rising D only. All 15 are caught, and a fresh draw of 40 is
       caught but for five mutants that cannot change a stated figure.
     - tests/test_window.py; the mutant runs in doc/errff.rst (scratch scripts, not in CI)
   * - K6
     - The characteriser's leakage deck left ngspice's gmin at 1e-12 S. inv_1's nfet-off state read 3.445 pW at
       tt, within 1 % of what gmin alone conducts at 1.8 V, against 0.2082 pW at gmin = abstol = 1e-15. dlyinv_2's
       two states read 3.42 and 8.58 pW against 0.187 and 2.10 pW.
     - medium
     - Each state is solved at 1e-15 S and again at 1e-17 S, and a state that moves by more than a tenth fails
       the run. Leakage is written to six significant digits.
     - tests/test_characterise.py (a gmin-carried state, and moves just under and over a tenth both ways);
       signoff arcs, whose leakage items for inv_1's nfet-off state at tt print 0.2082 pW at 1e-15 S
   * - M1
     - A second deck, written apart from the project's code, found all eight stated edges of
       doc/datasheets/errff_1.csv within 1.3 ps on the kit's combined models, which signoff loads. On the
       micro-binned models of libs.tech/ngspice the ss close edges came 138 to 168 ps later and the tt edges moved
       11 to 30 ps, mostly through the L = 1.1 um delayed clock. Nothing in the project said which model set its
       figures use, and the only second simulation of the window (errff_transient) did not run in CI.
     - medium
     - The combined models are named in doc/characterisation.rst and in the first line of each Liberty file and
       datasheet. A second simulation of the stated window, from a deck of its own, runs in CI at tt.
     - tests/test_views.py (the first lines of lib/*.lib and doc/datasheets/errff_1.csv); tests/test_levels.py
   * - F1
     - A setup search whose only rule was that Q settles put dff_1's setup for falling D at 57 ps at tt (CLK
       150 ps, D 10 ps). signoff's ``arcs`` check found the cell disturbed at 70 ps, where Q came 11 % later
       than with D far from the edge.
     - high
     - A probe passes while Q crosses half VDD no later than 1.1 times its delay in a reference run, which gives
       73 ps (doc/characterisation.rst).
     - signoff arcs, setup and hold of dff_1 and errff_1 at tt and ss (``bash .ci/run`` at dc4967c)
   * - F2
     - A stored state's leakage averaged over 5 to 15 ns after the last edge read 8.76 nW for dff_1 with CLK low,
       D high and Q low. It fell to 1.14 nW at 110 ns and settled at 0.751 nW after 100 us, against 0.749 nW at
       an operating point, because some nodes charge only through off devices.
     - medium
     - Each state is held for 1 ms in 1 us steps and averaged over two windows at two gmin values, and the run
       fails when they differ by more than a tenth or the outputs do not show the state.
     - signoff arcs leakage items of both flops; tests/test_sequential.py (settling, gmin and state-level cases)
   * - F3
     - With a 20 ps step limit, errff_1's ERR fall slew (D at 40 ps, 0.5 fF, Q high, tt) read 59.3 ps against
       56.0 ps with 2 ps, and signoff failed it by 5.7 %. The CLK to ERR fall table took the greater slew of its
       two runs, where signoff holds the slew of the slower run (46.6 ps against 42.9 ps).
     - medium
     - Table runs limit the step to 10 ps (56.8 ps), and each point keeps the slower run with its own slew and
       energy.
     - signoff arcs; tests/test_sequential.py (the slower of two runs, both orders)
   * - F4
     - errff_1's D energy, taken 3.3 ns after CLK rose, counted the end of the delayed clock's edge at ss: 3.69
       fJ in Liberty against 0.06 to 0.46 fJ in signoff's run.
     - low
     - D moves 3 ns later, once the delayed clock has settled.
     - signoff arcs energy/D of errff_1 at tt and ss
   * - F5
     - signoff notes min_pulse_width as not simulated, and Yosys does not read ``$width``, so a wrong pulse width
       would reach the views unseen.
     - medium
     - tests/test_pulse_width.py runs a deck of its own on both flops at tt and holds each stated width within
       5 ps. The Verilog models carry only ``$setup`` and ``$hold``.
     - tests/test_pulse_width.py
   * - C1
     - Simulated on the kit's combined models, the extracted sky130_fd_sc_hd__inv_1 falls in 74.7 ps at tt and
       104.5 ps at ss (150 ps, 6 fF), against 74.9 and 124.3 ps in the kit's Liberty. The ss figure is 16 % short.
       The cause was not looked into.
     - low
     - The kit check is held at tt within 15 %, where a swapped edge (1.45 times) fails it. At ss the kit's two
       edges lie within 14 % of each other at that point, so the figure is reported only.
     - ``orcanary compare`` (fails outside the tolerance); tests/test_compare.py; doc/compare.rst
   * - S1
     - ngspice's set-up time grows with about the square of the instances in a netlist. 300 four-stage chains of
       dlyinv_2 at 1x in one netlist took 254 CPU s before their first time step, against 4.7 s for 50 chains,
       and the study's area law took 887 CPU s in all.
     - high
     - Each area's samples run in netlists of 100 inverters (VM) and 50 chains (delay), each with its own seed.
       The area law then took 124 CPU s.
     - doc/mismatch.rst, doc/ci.rst
   * - S2
     - At ss one sample's open edge for falling D lay outside the errff_window bench's bracket of 40 ps around
       the stated edge, and the study failed on it.
     - medium
     - The study's open-edge bracket is 120 ps each side of the stated edge, searched in the same seven steps
       (1.9 ps).
     - mismatch_worst_window at ss in ``signoff run``; tests/test_mismatch.py (a copy with no edge in range
       fails)
   * - Y1
     - N = 6, T = 3.7 ns. Untapped stages carry no errff_1 load and took 128 to 217 ps, so the next launched edge
       reached tap 1 1553 to 1660 ps after the capture edge, before the close edge (1810 and 1833 ps). Tap 1 read
       ERR high every cycle, at every corner and period.
     - high
     - ``orcanary monitor budget`` takes N from a row transient of the extracted cells with the placed wires, and
       fails unless tap 1 clears the later close edge at the ruler's slew by 100 ps at tt, ss and ff and N - 1
       stages would not. It gives N = 8 (the ruler rows close 52 to 117 ps before the ramp rows): 195.4 and
       327.5 ps at tt, 153.7 and 246.4 ps at ff.
     - doc/datasheets/monitor_budget.csv, rebuilt in CI under signoff's ``rebuilt`` check; tests/test_budget.py
       (tap 1 one ps inside the close edge, and one ps past the margin); monitor_reading_error and monitor_quiet
       at tt, ss and ff in ``signoff run signoff/monitor.toml``
   * - Y2
     - tt, N = 9, T = 3.874 ns. Tap 8's rising D arrived 28 ps before the capture edge and was flagged, yet
       counted as not late, because late was measured from the capture edge. The tap edges take 221 to 227 ps
       (20 to 80 %) against the datasheet's 80 ps ramp.
     - high
     - Late means after the open edge. doc/datasheets/errff_1.csv states the window again with D driven by a
       loaded dlyinv_2 at the row's period, at tt, ss and ff. Its open edges lie 28 to 167 ps before the capture
       edge, against 10 to 50 ps for the ramp. The budget keeps every tap 60 ps from its open edge at the bench's
       three periods (75 ps at the least), more than the 20 ps asked for (P6).
     - the ruler rows (``make datasheet``, rebuilt in CI); tests/test_budget.py holds their D edges within 5 % of
       the row transient's tap edges; monitor_reading_error at tt, ss and ff
   * - Y3
     - One row over 12.3 ns cost 22.3 CPU s at tt, four rows in one netlist 156 s. The 8x4 macro's bench would
       cost 21 to 27 CPU minutes against 10.
     - high
     - The monitor_reading bench splits the extracted macro into rows and runs one row per session, twelve
       sessions a corner. The spec check took 13.7 CPU minutes on all cores, against 20.
     - doc/ci.rst
   * - Y4
     - D pins are 22.56 um apart and eight packed stages span 16.8 um, so equal tap lengths put the stages near the
       errff_1 pitch with links of about 20 um. 1.7 fF more per tapped stage made each 7.5 % slower.
     - medium
     - The placer holds the links equal within one track and the tap nets equal. The budget lumps the placed
       lengths on each tapped stage: 22.01 um of met3 and 0.74 um of met2 for the link, 24.96 um of met3 and
       2.22 um of met2 for the tap net, 8.23 fF together. A test holds row.toml's lengths to the placed means
       within one track.
     - tests/test_monitor_place.py; the z3 check's length figure in ``signoff run signoff/monitor.toml``
   * - Y5
     - errff_1's datasheet held tt and ss only, while the monitor is signed off at tt, ss and ff, so the bench had
       no read time at ff.
     - high
     - The ruler rows state the window and read time at ff too (process ff, 1.95 V, -40 C): open -28.1 and
       -55.6 ps, close 1253.1 and 1221.7 ps, read at 1790 ps.
     - the ruler rows at ff in doc/datasheets/errff_1.csv; tests/test_window.py; the monitor_reading rows at ff
   * - B1
     - A chain of five dlyinv_2 at tt: stage 4, driven by stage 3's falling edge of 84.8 ps (20 to 80 %), rises in
       215.2 ps, where lib/orcanary__tt.lib gives about 192 ps at that slew. A straight ramp of 166 ps into 16.7 fF
       gave 287.5 ps, as the table does. Summed from the Liberty, tap 1 arrives 4.2 to 4.6 % early and tap 8 6 to
       7 % early, so OpenSTA on the routed block sees fewer late taps than the transient.
     - medium
     - None yet. The tables are taken with straight ramps, which the long-channel stage's own edges do not follow.
       Characterising with an input shaped by a driver cell would close it. The budget uses the transient, not the
       Liberty.
     - tests/test_budget_hand.py holds tap 1 within 10 % of the Liberty sum and the gap between the two launches
       within 30 %
   * - B2
     - The race of tap 1 at ff with a rising Q holds by 153.7 ps, and the close margin at ss with a falling Q by
       119.1 ps, 19.1 ps over its margin. Mismatch moves a tap by a few ps (sigma about 7 ps at tap 4 in a probe),
       and the budget runs on the plain corners only.
     - medium
     - Open: the budget does not sample mismatch. The weekly reading's mismatch spread shows how far it moves
       one tap's flip period at tt (doc/monitor.rst, Weekly reading); it does not sample ff or the race.
     - doc/monitor.rst; ``orcanary margin``
   * - P1
     - The launch flop and eight untapped stages fill 61 sites ahead of tapped stage 1. With the line running left
       to right and the macro at its least width, every tapped stage lies about one errff_1 pitch along from its
       flop, so each tap net runs 25 um of met3, not the 2.4 um the budget had planned (0.91 fF against 4.47 fF).
     - high
     - The budget and errff_1's ruler rows run again on the placed lengths. T moved from 3670 to 4120 ps (and to
       4020 ps with P5 and P6), and N stayed 8. A test holds the row description's lengths to the placed ones
       within one track.
     - tests/test_monitor_place.py; doc/datasheets/monitor_budget.csv
   * - P2
     - With the placed wires the budget's best period went from 4120 ps to 3970 ps and back as errff_1's ruler
       rows were stated at each, because the window's edges move with the period and two periods gave least
       margins 7 ps apart. A budget that required its best period to be the row's could not settle.
     - medium
     - The row's period must meet every condition with its margin, and the best period is written beside it.
     - tests/test_budget.py (a period one grid step short of the shortest fails; a period that meets every
       condition but is not the best is kept)
   * - P3
     - signoff's command bench for monitor_tap_length_spread ran only once the macro had a schematic, and refused
       figures from a command that did not read the extracted netlist.
     - medium
     - ``orcanary monitor build`` writes the macro's schematic from the row description, and LVS matches 2024
       devices. The check reads signoff's extracted netlist as well, and prints each tap net's wiring
       capacitance: 11.8 to 12.4 fF on taps 1 to 7 and 7.9 to 8.0 fF on tap 8, which has no link.
     - ``signoff run signoff/monitor.toml`` (lvs, pex, monitor_tap_length_spread)
   * - P4
     - The z3 check grows each rectangle as a square by half the spacing, so two corners 0.10 um apart each way
       (0.141 um on the diagonal) read as a spacing fault, which the kit's deck passes. It reads only the top
       cell's shapes, so the macro's met1 pads are not checked against the leaf cells' met1.
     - low
     - None: the first errs on the side of a fault, and signoff's DRC judges the met1 pads on the whole layout.
     - tests/test_monitor_check.py (the corner case); signoff drc of monitor_8x4
   * - P5
     - The budget lumped only the tapped stages' wires. In the extracted macro the untapped stages' links (1.44 um of
       met3 each) and the launch net (2.40 um) made every tap 79 ps later at tt at tap 1, and still 79 ps at tap 7.
     - medium
     - The row description carries those wires too, and the budget and the Liberty sum lump them (0.35 and
       0.60 fF). The macro's rows then lie 0.2 to 3.8 % behind the budget at tt.
     - tests/test_monitor_second.py (within 5 %); tests/test_monitor_place.py (planned lengths equal placed)
   * - P6
     - tt, T = 4120 ps, rows 1 to 3, rising Q: tap 7's falling D arrives 64 ps before the capture edge, 24 ps after
       the ruler rows' open edge of -88.5 ps, and the macro's errff_1 still takes it, so the tap is late and not
       flagged and the reading is one short. At ss rows 0 and 2 read one short the same way, 21 and 33 ps past
       the open edge. A probe moved T on row 1: the macro's flop took a falling D at -69.9 ps and missed it at
       -50.4 ps, where the cell-level ruler deck misses it at -80 ps. The tap wire's coupling to the errff_1's clock
       nets (0.96 fF to clkn) moved the cell's edge by about 5 ps when added to it; the rest was not traced.
     - high
     - The budget holds every tap 60 ps from its open edge, not 20, and lumps the untapped wires (P5). T moved to
       4020 ps and the bench reads no error at tt, ss and ff, with the nearest tap 100.7 ps from its open edge at
       tt and 38.4 ps at ss. The 60 ps is a measured allowance, not a derived one.
     - monitor_reading_error at tt, ss and ff in ``signoff run signoff/monitor.toml``
   * - K7
     - The clean-clone CI run of commit 791c4a3 on all cores: errff_1's tables and constraint sessions at tt ran at
       once and both wrote build/char/tt/errff_1/header.spice. The constraint session's ngspice read it while the
       other rewrote it, found no model for the kit's devices, and characterisation failed.
     - high
     - Each part of a flop writes its header in a folder of its own.
     - tests/test_sequential.py (the two parts include different headers; it fails with the shared one)
   * - J1
     - A seeded draw of 45 single-site mutations of orcanary/monitor/check.py and reading.py at c2beb15 (review of
       the monitor): 30 caught, three that cannot change a result, and twelve real survivors. Ten of these sat in
       ``check.tap_capacitance``, ``reading.simulate`` and ``reading.figures``, which only signoff's benches
       called, so a tap capacitor read at twice its value or a figure taken from no row passed every test.
     - medium
     - Tests of those functions on small netlists and canned results, with the least, most and nearest each
       given unequal values in both orders, and a four-point OASIS polygon for the reader's polygon branch. The
       twelve survivors were applied again, each to a copy, and every one is caught. The other 33 mutants of the
       draw are not listed in the project and were not run again. Two faults found on the way are fixed: a budget
       with no row failed as "the rows disagree", and a tap net missing from the netlist named no file.
     - tests/test_monitor_check.py, tests/test_monitor_reading.py
   * - J2
     - The LEF of monitor_8x4 stated 194.40 by 26.64 um, but the leaf cells' end rails reached 0.24 um (met1) and
       0.085 um (li1) past it, the ERR and CLK wires 0.07 um, the power straps' via pads up to 0.25 um, and one
       met3 pad 0.01 um past the right edge. A neighbour placed against the outline could meet them.
     - high
     - The outline runs along the outer edges of the end rails (194.40 by 27.12 um), the macro is written 0.24 um
       up, the ERR and CLK wires end at the outline, and the end rails' power pads lie inside it.
     - tests/test_monitor_outline.py, which finds the planted overhang of tests/faults/power_pad_overhang.patch in
       a copy; signoff drc, lvs and lef of monitor_8x4
   * - J3
     - ``make test`` on a clean clone at c2beb15 built only ``all``, and tests/test_monitor_second.py stopped with
       "build/extracted/monitor_8x4.spice is missing" after 300 tests.
     - low
     - ``test`` builds the routed block and the macro as well, as ``check`` does.
     - ``make test`` on a clean clone (doc/ci.rst)
   * - N1
     - Under tt_mm the launch flop's operating point differs by sample. A probe deck that read a fixed launch with
       ``.nodeset`` on Q saw the other edge in one of two samples, and with ``.ic`` on Q alone, which set Q against
       the flop's latches so that it flipped at the start, the taps saw no edge in three of four. In one sample of
       24 the operating point left Q at 0.85 V, and the crossings counted from the start were one off.
     - high
     - The operating point only sets how far each transient runs, Q after the second launch picks the launch
       that carries the chosen edge, and every arrival is the first crossing after its input's. Python checks Q
       after the launch in every step.
     - tests/test_margin.py (a stand-in started low and high, both edges; a stand-in whose operating point
       promises the other launch reads right for one edge and fails for the other); the run of doc/monitor.rst
   * - N2
     - A row of XSPICE digital models, the bisection's stand-in, saw no edge in its second transient: XSPICE stops
       once any plot is destroyed.
     - low
     - The deck keeps every plot and saves only the nodes that it measures.
     - tests/test_margin.py (eight bisections of the stand-in row)
   * - N3
     - Row 0's tap 7 at tt flips at 4082.5 ps, 20 ps before the estimate from its arrival and the ruler rows' open
       edge (4102.9 ps), as in P6. A bracket of 40 ps, as the bench's open edge has, would miss it in some samples.
     - medium
     - The bracket is 128 ps either side, eight steps to 1 ps, and a flip outside it fails.
     - tests/test_margin.py (a flip above and below the bracket fail)
   * - N4
     - A step limit of 20 ps put the same flip at 4085.5 ps, 3 ps from the 4082.5 ps found with 2, 5 and 10 ps.
     - low
     - The reading keeps the bench's 10 ps.
     - the recorded runs in doc/monitor.rst (Weekly reading, Method checks)
   * - V1
     - The plan's constraints hold no met2 column: at 243 sites a placement that meets them all puts errff_1 0 in
       the lower row at site 6 and its stage in the upper row at site 5, so the flop's only CLK column (x = 3.60 um)
       is the stage's Y column, and the clock drop from y = 1.665 um to the spine at 6.29 um runs over the tap
       net's met2 from 3.33 to 4.255 um. A lower-row flop at site e beside an upper-row flop at e - 41 puts the
       first's CLK on the second's ERR column. The optimum has none of these, but a solve stopped early can.
     - medium
     - Every net but ERR keeps its met2 in its own row's band, and each band's met2 columns (its row's pin
       columns, a D column crossing into it, and every errff_1's ERR columns) are one no-overlap group, "met2
       columns". A via2's met2 pad is 0.28 um across its column, so neighbouring columns never clash. The z3
       check stays the independent one.
     - tests/test_monitor_place.py (a flop 41 sites from another in the other row, a stage on a flop's ERR
       columns, and the same flops one site further apart); signoff drc of monitor_8x4
   * - V2
     - Without the length constraint the dense optimum at 243 sites gives tap nets of 2.22 um and seven of
       3.25 um, a spread of 1.03 um, so the fault build is caught; with it, 3.07 and seven of 3.25 um. Seven of
       eight stages sit beside their own flop, not few as the plan expects, and only the first stage is stacked
       on its flop's D column, because the launch flop sits at the right end. With the launch flop kept to the
       left 60 sites the optimum without the constraint has eight equal tap nets, and the fault would not be
       caught.
     - medium
     - The dense floorplan as modelled (line left to right, tap nets on the stage's row) gives, without the
       constraint, 262 sites and tap nets of 21.60 um and one of 29.28 um of met3, a spread of 7.68 um; with it,
       277 sites and 12.15 to 12.63 um. The constraint binds, and no objective was ranked to make it.
     - length_match_dropped in signoff/monitor.toml (the copy's wiring check names the length fault)
   * - V3
     - Each errff_1 has two ERR access columns (20.40 and 20.88 um into the cell). Straight met2 ERR wires serve
       at most two row pairs per edge, so an 8x8 macro cannot bring out its 64 ERR outputs as planned.
     - low
     - A lower row's ERR leaves through the bottom edge and an upper row's through the top; the pair j rows from
       its edge jogs j columns left on its row's ERR track (1.11 um from its rail), and the model keeps as many
       columns of every errff_1 as the macro has rows. An errff_1 has room for 38; more rows fail with that cause.
     - ``orcanary monitor build --taps 8 --rows 8 --check`` (built and checked, not in CI); tests/
       test_monitor_place.py (more rows than the placement keeps columns for fail)
   * - V4
     - A via2 needs a met3 pad of 0.33 by 0.35 um, so two nets that end on one met3 track one column apart are
       0.15 um apart against m3.2's 0.30 um; and a tap net whose two columns coincide leaves a met3 island of
       0.116 um2 against m3.6's 0.24 um2.
     - low
     - Runs on one track keep their end columns two apart (group "tap-net tracks"), and every met3 run is at
       least two columns long, so no tap net is stacked and no met3 island is drawn.
     - signoff drc of monitor_8x4; the z3 check's spacing cases in tests/test_monitor_check.py
   * - V5
     - The budget's wires are the first placement's: dense tap nets are about 3.25 um, not 27.18 um, links 13.7
       to 14.2 um, and in every 243-site optimum one untapped link crosses the pair (about 90 um, 7.8 fF). The
       area count takes N = 8 where a budget might give 9 (246 sites). The plan's 5,179 um2 is at the old
       26.64 um height; the outline is 27.12 um.
     - low
     - The budget runs on the dense placement's wires, the untapped ones and the launch net included: N = 8,
       T = 3800 ps. In the model the line runs left to right, so no untapped link crosses the pair; the area is
       the outline's, 3,616.2 um2 at 27.12 um.
     - tests/test_monitor_place.py (the row description's lengths are the placed ones within one track)
   * - V6
     - On the dense floorplan the reading bench read -1 at tt and flagged one tap at the quiet period at ss: the
       macro's rows ran 5 to 7 % behind the budget's row (117 to 207 ps at tap 8). Each tap net's D drop and run
       lie over the errff_1 of the tap before, whose D wiring is that tap's net, so neighbouring tap nets couple
       by 0.69 fF and switch in opposite senses, and each link couples 0.95 fF to CLK; the budget had lumped all
       of it to ground. With only the neighbour coupling placed between the nets the bench read 0, but its nearest
       tap was 10.5 ps from an open edge at ss (an untapped link holds 0.92 fF, not the 0.66 fF of its length).
     - high
     - The row description carries the macro's line wires as extracted (``check.line_parasitics``), and the
       budget's row and errff_1's ruler rows lump them, with the couplings between the nets; the ruler rows' next
       tap holds an errff_1. T went from 4020 to 3800 ps; the rows lie 0.06 to 0.48 % behind the budget, and the
       nearest tap is 48.7 ps from its open edge.
     - tests/test_monitor_place.py (every extracted figure within 0.02 fF); tests/test_monitor_second.py; the
       monitor_reading rows
   * - V7
     - ``orcanary monitor build --taps 2 --rows 1`` wrote a GDS whose VPWR via3 had no met4: one pair has one VPWR
       rail, so the strap between its end rails had no length (m4.3_a at (51.12, 3.57) on 2x1 in the kit's deck),
       and the build stopped at "label VPWR on met4 lies on no pin shape", which names the symptom.
     - medium
     - A supply with one rail gets a met4 pad of 0.48 by 0.52 um (0.25 um2, m4.4a); 2x1 is clean in the kit's
       KLayout deck.
     - tests/test_monitor_place.py (2x1 builds, its LEF has VPWR, its least met4 is 0.24 um2 or more)
   * - V8
     - ``--taps`` other than the row description's builds a macro with the 8-tap row's N, T and wires. For 10
       taps ``orcanary monitor budget`` finds no period from 1 to 20 ns that meets every condition (best 4720 ps,
       count margin 70.5 ps at tt against 100), and at 3800 ps taps 9 and 10 close 720 and 791 ps after the shadow
       latch at ss: late, never flagged, the reading 2 short.
     - medium
     - Not fixed in the budget: the build says which taps the row description was budgeted for, and doc/monitor.rst
       (Other sizes) and the README say that only the 8-tap row has a budget. Refusing other sizes would block the
       layout builds that issue 28 asks for.
     - tests/test_monitor_place.py (the build of 2x1 prints the note); the 10-tap budget is the review's run only
   * - V9
     - No command wrote the row description's extracted wires; ``check.line_parasitics`` was called from tests
       only. errff_1's ruler rows record their wire but not the couplings, so ``orcanary monitor budget`` run by
       hand on a datasheet of older couplings would not notice.
     - low
     - ``orcanary monitor wires`` prints the lines and says whether the row description holds them within 0.02 fF.
       The couplings are not recorded in the ruler rows: ``make budget`` always states the ruler rows again first,
       and CI's rebuilt check compares both datasheets with the committed ones.
     - tests/test_monitor_check.py (the command's lines and a stale row named)
   * - V10
     - 8x38, the most rows the model takes, left the check's met2 query undecided at its default rlimit, and
       ``monitor build`` had no ``--rlimit``.
     - low
     - ``monitor build --rlimit``; doc/monitor.rst gives 100,000,000 for 8x38 (8 min 46 s on one core).
     - not in CI (a build of 8x38 is the review's run)
   * - V11
     - doc/monitor.rst's wiring-check table gave the first placement's figures (1429 shapes, spread 0, 11.8 to
       12.4 fF), and ``--max-width`` floored the site count of a width given in um to the next lower site for 13
       of the first 2000 site counts (131.04 um gave 272 sites, not 273).
     - low
     - The table gives the dense macro's figures beside the first placement's, and the width is rounded to nm
       before it is divided into sites.
     - tests/test_monitor_place.py (131.04 um holds 273 sites; a width bound one site short of the least width
       fails, naming the sites)
   * - Q1
     - Restarting errff_1's constraint searches from a settled state moved its setup for falling D at the sharpest
       CLK and D slews at tt from 53 to 54 ps. The 53 ps probe sits on its pass limit: Q at the late time read
       0.89912 V in the full run and 0.90024 V restarted, about 0.02 ps of Q's crossing.
     - low
     - None: the figure is within the 1 ps of the side by side, and lib/orcanary__tt.lib states 54 ps. Every
       reference delay agreed within 2 fs and every other probe verdict was the same.
     - tests/test_sequential.py (a restarted dff_1 reference against the full run within 0.01 ps); signoff
       ``rebuilt``
   * - Q2
     - The restarted window searches moved errff_1's close edge for rising D at tt (ramp row) from 1833.3 to
       1834.0 ps, and the mismatch study's rising close edge of one sample at ss (netlist 2, copy c7) by one
       bracket, 2718.66 to 2689.56 ps, which moves the ss rising window sigma from 32.44 to 31.29 ps (3.6 %). In
       each the last probe stood within 1 ps of the edge, where ERR was still settling at the read time (1.5967 V of
       1.6 V for c7); KLU alone, or the restart alone, puts that probe on the other side.
     - low
     - None: a bisection on a level near the edge is this sensitive to the time grid, and no tolerance was widened.
       The datasheet and doc/mismatch.rst state the new figures; every other edge of the 150 window figures and
       the 240 mismatch edges is the same.
     - tests/test_window.py (restarted searches against full ones on a stand-in that is still moving at the
       restart); tests/test_mismatch_hand.py (the settled state against a full run's, and a restarted probe)
   * - Q3
     - With ``.option klu`` in the netlist, ``mc_source`` drew other devices for some samples of the same seeds:
       the weekly reading's hand check read tap 7's spread over 16 samples as 7.60 ps against 11.90 ps, one tap
       20 ps apart, and its factor-of-2 case no longer failed.
     - medium
     - The weekly reading keeps ngspice's default solver. The mismatch study draws through ``.option seed`` and
       printed the same figures with KLU at tt.
     - tests/test_margin_hand.py
   * - Q4
     - ``orcanary compare`` failed once the flop searches could restart (its own flop session had no
       ``full``), and no test built compare's flop deck.
     - high
     - Fixed: compare's flop session runs every probe from time 0.
     - tests/test_compare.py (compare's flop deck searches both flops in full)
   * - Q5
     - Under KLU, an ``.ic`` on a node that only a voltage source drives is dropped with a warning, and the
       session went on.
     - medium
     - ``bench.run`` fails a session that prints the warning.
     - tests/test_settle.py (a node held by nothing but its source)
   * - Q6
     - ngspice's ``meas integ`` uses Simpson's rules where steps are equal, so an energy depends on where the time
       steps fall: on one dff_1 table point the supply charge read -2.16449e-14 C full and -2.16085e-14 C
       restarted, where a trapezoid over the same waveforms gave -2.16118e-14 C for both.
     - low
     - Not fixed: the flop tables are not restarted (the five loads of a slew share no history), so their grid did
       not move. The stated energies carry about 0.15 % of this noise in the supply term and 3 % in the body term.
     - not covered
   * - Q7
     - 9 of errff_1's table runs per corner end with "Timestep too small" at their stop time, and ``bench.run``
       passes them because the line does not start with "error". The measures lie before the stop and print.
     - medium
     - Not fixed in this issue.
     - not covered
   * - Q8
     - ``orcanary compare`` simulates our cells at 9 of the characterisation's 25 grid points with the same
       stimulus, step and measures, and each final open-edge search of errff_1's window datasheet finds its first
       search's edge again (0.31 ps apart in every row).
     - low
     - Not removed: compare would have to rebuild its figures from the characterisation's raw points, and the
       second open search reads at the final read time. Together about 1.5 CPU minutes of a CI run.
     - not covered
   * - Q9
     - A session that loads the kit's models through ``.lib`` spent about 7 CPU s finding the section, against
       0.3 s for the same files included from the corner's header.
     - low
     - The combinational characterisation, the hand check and the ERR level check read the header.
       ``study/prediction.py`` still uses ``.lib``, once per test run.
     - tests/test_characterise.py (the deck names the header)
   * - Q10
     - errff_1's nodes between two off devices (nor_series and pull_up in the XOR, slave_n in the slave) float
       between edges, and their voltage depends on the solver: at the end of the launch cycle of the tt falling
       ruler row, nor_series read 2.006 V under KLU and 1.688 V under Sparse 1.3. The precharged pull-up moves
       t_xor of that row from 89.5 to 85.8 ps (t_cq 405.8 to 405.4 ps, t_ds 286.4 to 286.6 ps), in the full run and
       in the restarted one alike.
     - low
     - None: no edge, read time or slice of the datasheet moved, and doc/datasheets/errff_1.csv states the KLU
       figures. The restart itself reproduced the full run's delays within 0.0001 ps on each solver.
     - signoff ``rebuilt`` (the committed datasheet)
   * - Z6
     - The plan's release 2 estimates broke its own stage budgets: characterisation 30 against 26 CPU minutes and
       the cells' sign-off 45 against 30.
     - low
     - doc/ci.rst budgets the stages again, within 100 CPU minutes for a run.
     - doc/ci.rst, measured on 2 cores at every release 2 issue
   * - Y6
     - At ss, 1.6 V, -40 C errff_1's delayed clock sped up while the ruler slowed, and tap 8 missed the shadow
       latch (reading -1).
     - high
     - Delay inverters of series L = 0.5 um pairs, 7 untapped stages, 3750 ps.
     - monitor_reading and budget at ss_cold
