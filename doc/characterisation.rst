Characterisation
================

We characterise every logic cell on the netlist that ``signoff extract signoff/orcanary.toml <cell>`` writes
(build/extracted/<cell>.spice), which is the netlist that signoff's ``arcs`` check simulates again. Each cell and
corner is one ngspice session in its own folder (build/char/<corner>/<cell>/) on one thread, three for a flip-flop
(its tables, a settling session and its constraint searches), so the models load once per table set. ``make lib`` runs ``orcanary characterise``, which starts one worker per core, and then ``orcanary
liberty``. ``make verilog`` writes the Verilog models with their ``specify`` delays, and ``make views`` copies
Liberty, LEF and Verilog over the committed views.

Models
------

Every figure of the library, in Liberty, in doc/datasheets/ and in these notes, is simulated on the kit's combined
models, ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, with the section of the corner's process, at the
voltage and temperature of signoff/orcanary.limits.toml. This is the set that signoff loads, and the first line of
each Liberty file and datasheet names it. The micro-binned models under ``libs.tech/ngspice`` are fitted at fixed
sizes and differ elsewhere, by up to 168 ps on errff_1's close edge at ss (design review M1), so a figure taken on
them cannot be set beside ours.

Method
------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - grid
     - input slews 0.01, 0.04, 0.15, 0.5 and 1.5 ns by loads 0.5, 2, 6, 18 and 50 fF, 5 by 5
   * - input edge
     - a straight ramp over the full swing in slew / 0.6, so that its 20 % to 80 % time is the slew
   * - delay
     - input at 50 % to output at 50 %
   * - slew
     - output from 20 % to 80 %
   * - pin capacitance
     - charge drawn from the input source over the edge and its settling, divided by VDD, for both edges at the
       middle grid point (0.15 ns, 6 fF), the greatest over side states
   * - energy
     - supply charge of VPWR and VPB times VDD over each half period, less the leakage of the new state over that
       time, less C VDD^2 of the load on the edge where the output rises (internal_power, in pJ)
   * - leakage
     - VPWR and VPB current times VDD at the operating point of every input state, with gmin and abstol at
       1e-15, and their mean as cell_leakage_power (see Leakage)
   * - side states
     - every state of the other inputs that lets the arc switch; a non-unate arc gets one timing group per sense
       with its ``when``, and where several states show one arc each point takes the slowest

One point is one transient with a rising and a falling input edge. A half period is the ramp plus 3 ns plus
200 ns per pF of load. The run fails when an output ends a half period more than 1 % of VDD away from its rail, when
a measure fails, or when ngspice prints an error, so an unsettled or missing point never reaches the Liberty file.

The ``specify`` delays of verilog/<cell>.v are the tt tables at their middle point (0.15 ns, 6 fF), with the
polarity of the arc and its ``when`` as the condition.

Sequential cells
----------------

dff_1 and errff_1 each take two ngspice sessions per corner, one for the tables and one for the constraint searches
(after its settling session), so that a corner's four flop sessions run side by side. These sessions include the files of the kit's model section
directly, as the window sessions do (design review K3), rather than through ``.lib``. Every run starts with a sharp
CLK edge that stores a known value, and then applies the edges it measures.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - clock to output
     - CLK rising at each of the five slews into each of the five loads, both Q edges; the other output carries
       1 fF. For errff_1 also CLK rising to ERR falling (Q changes while the shadow latch holds), CLK falling to
       ERR rising (the latch opens on a D that moved after it closed), and D to ERR while CLK is low, one timing
       group per sense with ``when`` "!CLK&!Q" or "!CLK&Q". Where two runs show one edge, each point keeps the
       slower run with its own slew and energy.
   * - setup and hold
     - for rising and falling D separately, on a 3 by 3 grid of CLK and D slews (10, 150 and 1500 ps),
       bisected on the D arrival from the CLK edge, 50 % to 50 %
   * - pass
     - Q crosses half VDD toward its new level no later than 1.1 times its delay in a run with D far from the
       edge, and Q, and ERR for errff_1, hold the model's levels 1.5 ns (dff_1) or 5 ns (errff_1) after the edge
   * - pulse width
     - the least CLK high and low pulse, 50 % to 50 %, at a CLK slew of 150 ps, with the same pass rule
   * - pin energy
     - CLK rising and falling with no output change, and D rising and falling with CLK high (errff_1: with its
       shadow latch closed, and ``when`` "CLK", because D moves ERR while CLK is low)
   * - leakage
     - every state a static vector can hold: 8 for dff_1, and 12 for errff_1, whose shadow latch may hold a value
       other than Q while CLK is high

A search starts from an aligned bracket, 1024 ps wide at the first grid point and 64 ps wide around the previous
point's edge after that. Both ends are simulated first. When both pass or both fail, the bracket moves by its width,
at most eight times, and a bracket that still holds no edge fails the run with the grid point named. The bisection
then stops at 1 ps, and the stated value is the passing end of the last bracket. Because the bracket is aligned to
its width, the last bracket is the same 1 ps cell from any start, so a rebuild gives the same table. ngspice prints
every probe, and ``orcanary.characterise.sequential.replay`` recomputes each edge from them.

Every step of a search repeats the cycles that set the flop's state before its edges move, so a settling session
runs each such history once, to a time T0 that lies the flop's quiet time (4.5 ns for errff_1, 1.3 ns for dff_1)
after the history's last edge, and writes every node's voltage there. The search session loads one copy of the
circuit per history with those voltages as ``.ic`` lines and runs each step from T0 with its sources shifted back,
where the step's moving edge comes after T0, and from time 0 otherwise. The operating point holds the nodes at the
written voltages and solves the models' inner nodes, so the step continues the history. A history that still
switches by more than 5 % of VDD in its last 0.5 ns fails the run. Against the full runs, every reference delay
agreed within 2 fs and every probe's verdict was the same but one, which sits on its pass limit (design review
Q1). The tables are not restarted, because the points of a slew do not share a history.

Every session of the characterisation includes the corner's model files from a header, as the window sessions do,
and names ngspice's KLU solver. Through ``.lib`` ngspice took about 7 CPU s per session to find the section, and
KLU took 15 to 22 % less CPU time than the default solver with the same crossings to 0.02 ps.

The 10 % push-out rule matches signoff's ``arcs`` check. A rule that only asked for Q to settle put dff_1's setup
for falling D at 57 ps (CLK 150 ps, D 10 ps, tt), where signoff found the cell disturbed at 70 ps. Q was 11 %
late there, and the rule gives 73 ps.

errff_1's hold is the close edge of its detection window, about 1.9 ns at tt and 2.8 ns at ss, because the Liberty
model closes the shadow latch at CLK rising and the transistors close it on the delayed clock. A D that moves
between the two is the late arrival that the cell exists to flag. In a timed block, every errff_1 D pin therefore
carries a hold check against the window's close edge. Its setup is the main flop's.

A stored state settles slowly, because some nodes charge only through off devices. dff_1 with CLK low, D high and
Q low read 8.76 nW averaged 5 to 15 ns after its last edge, 1.14 nW at 110 ns, and 0.751 nW from 100 us on, where an
operating point of the same state gave 0.749 nW. Each state is therefore held for 1 ms in 1 us steps, averaged over
0.5 to 1 ms and 0.8 to 1 ms, and solved at gmin of 1e-15 S and 1e-17 S. The run fails when the two averages or the
two gmins differ by more than a tenth, or when an output is more than 10 % of VDD from the level of the state. In
the state with CLK low, D high and Q low, errff_1's ERR settles at 1.78 V after 1 ms, 20 mV under VDD.

Table runs limit the time step to 10 ps. Against a 2 ps reference, errff_1's ERR fall slew at tt (D at 40 ps into
0.5 fF, Q high) read 56.8 ps at 10 ps and 59.3 ps at 20 ps, against 56.0 ps, and signoff failed the 20 ps table
by 5.7 %. Searches read levels and one crossing, and keep 20 ps.

signoff does not simulate ``min_pulse_width`` (its ``arcs`` check notes it). tests/test_pulse_width.py therefore
runs a deck of its own at tt on each flop: the stated high and low widths plus 5 ps must pass, and less 5 ps must
fail, under the same pass rule. A width stated a factor of 2 off, or high and low swapped (179 and 218 ps on
dff_1, 263 and 890 ps on errff_1 at tt), fails it. Yosys does not read ``$width``, so the Verilog models carry ``$setup`` and ``$hold`` (the worst
value of each table) and leave pulse widths to the Liberty file.

Figures of the flops from ``make lib`` in the clean-clone CI run of commit dc4967c. Delays are at the middle grid
point (0.15 ns CLK slew, 6 fF), constraints at CLK and D slews of 150 ps, pulse widths at a CLK slew of 150 ps,
and leakage is the mean over states. signoff's ``liberty``, ``arcs`` and ``logic`` checks passed every item of
both flops at tt and ss in the same run.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - CLK to Q rise / fall (ps)
     - setup rise / fall (ps)
     - hold rise / fall (ps)
     - pulse high / low (ps)
     - CLK, D capacitance (fF)
     - leakage (nW)
     - ngspice CPU (s)
   * - dff_1
     - tt
     - 340.4 / 367.1
     - 78 / 116
     - -36 / -24
     - 174 / 218
     - 2.04, 1.55
     - 0.4842
     - 40.3
   * - dff_1
     - ss
     - 521.9 / 560.0
     - 135 / 181
     - -60 / -4
     - 276 / 288
     - 2.01, 1.51
     - 3.152
     - 41.6
   * - errff_1
     - tt
     - 449.0 / 471.1
     - 23 / 43
     - 1909 / 1860
     - 263 / 890
     - 2.05, 5.99
     - 0.8606
     - 317.4
   * - errff_1
     - ss
     - 686.8 / 724.1
     - 60 / 61
     - 2919 / 2898
     - 388 / 1382
     - 2.01, 5.92
     - 6.162
     - 327.4

errff_1's ERR at the same point, at tt and ss: 634 and 980 ps from CLK rising (ERR falling), 2418 and 3700 ps from
CLK falling (ERR rising, through the delayed clock), and 440 to 475 ps and 670 to 694 ps from D while CLK is low.
errff_1 costs eight times the CPU of dff_1. It has four more timing groups (ERR from CLK on both edges and from
D in two states), 12 leakage states against 8, and longer runs, because every read waits for its delayed clock. dff_1's constraint searches were measured first, at 27 CPU
seconds a corner, before errff_1's were added (doc/ci.rst).

Leakage
-------

An off device of a small cell leaks less than ngspice's default gmin conducts. At the default of 1e-12 S, gmin
passes 1.8 pA at 1.8 V, and inv_1's nfet-off state read 3.445 pW at tt, nearly all of it gmin (design review K6). We
solve each state at gmin = abstol = 1e-15 S and again at 1e-17 S. A state whose leakage moves by more than a tenth
between the two is still carried by gmin, and the run fails. The transients that follow return to ngspice's
defaults. Leakage is written to six significant digits, as ngspice prints it.

In a scratch run of the extracted inv_1 at tt, the nfet-off state gave 3.445 pW at 1e-12 S, 0.2082 pW at 1e-15 S
and 0.2050 pW at 1e-17 S, and the pfet-off state 507.6, 504.4 and 504.4 pW. The pfet_01v8 off current dominates the
mean of inv_1 and xor2_1, whose cell_leakage_power fell by 1.3 % and 3.1 % at tt. dlyinv_2's two states fell from
3.42 and 8.58 pW to 0.187 and 2.10 pW at tt, and its mean by a factor of 5. For inv_1's nfet-off state at tt,
signoff's ``arcs`` item printed 3.445 pW at its configured gmin and 0.2082 pW at 1e-15 S, and passed.

Time step
---------

ngspice limits its time step to the ``tran`` step. We set 2 ps after comparing inv_1 at tt against a reference run
with a 0.2 ps limit and a relative tolerance of 1e-5. The comparison was run once from a scratch script and is not
part of the tests.

.. list-table::
   :header-rows: 1

   * - step limit
     - largest delay or slew error
     - largest energy error
   * - 20 ps
     - 42 % (fall slew at 0.04 ns and 0.5 fF)
     - 0.52 fJ
   * - 5 ps
     - 7.7 % (the same point)
     - 0.11 fJ
   * - 2 ps
     - under 0.5 ps at every point
     - 0.04 fJ

At 20 ps the fastest output edges held only one or two time points, and the linear interpolation of the measures
missed them. signoff's ``arcs`` check reported the same point 41 % off before the change.

Results
-------

Figures at the middle grid point (0.15 ns input slew, 6 fF load), from ``make lib`` in the clean-clone CI run of
commit 23e1dcf. Delay and slew are the slowest arc of each cell, energy is rise plus fall of the costliest arc, and
leakage is the mean over input states.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - rise / fall delay (ps)
     - rise / fall slew (ps)
     - input capacitance (fF)
     - energy per cycle (fJ)
     - leakage (nW)
     - ngspice CPU (s)
   * - inv_1
     - tt
     - 103.8 / 75.3
     - 80.2 / 55.2
     - A 2.62
     - 6.25
     - 0.2523
     - 7.7
   * - inv_1
     - ss
     - 122.1 / 105.2
     - 91.8 / 64.1
     - A 2.58
     - 5.19
     - 1.356
     - 7.4
   * - dlyinv_2
     - tt
     - 181.4 / 117.7
     - 94.0 / 55.8
     - A 10.58
     - 12.19
     - 0.001145
     - 8.6
   * - dlyinv_2
     - ss
     - 222.5 / 157.7
     - 130.7 / 79.6
     - A 10.41
     - 10.90
     - 0.004909
     - 8.1
   * - xor2_1
     - tt
     - 181.7 / 181.6
     - 148.8 / 79.1
     - A 5.02, B 4.68
     - 27.71
     - 0.4068
     - 43.0
   * - xor2_1
     - ss
     - 243.4 / 244.9
     - 194.3 / 116.2
     - A 4.95, B 4.64
     - 22.86
     - 2.619
     - 44.6

The signoff run on the same commit passed every ``liberty``, ``arcs`` and ``logic`` item of the three cells at tt
and ss. xor2_1 costs five times as much as an inverter, because it has four arcs with ten transistors and two
internal nodes. The three cells took 119 CPU seconds for both corners, with eight sessions sharing eight cores.

Hand check
----------

signoff simulates our tables again, so a wrong setting in its bench and in ours could agree. One figure is
therefore held against a hand calculation from a second simulation. ``orcanary/characterise/hand.py`` takes
inv_1's pull-down current from a DC run of the same extracted netlist, with A at VDD and Y held at VDD and at
VDD / 2, and estimates the fall delay into 50 fF as t = C (VDD / 2) / I, with C the load plus the extracted wiring
on Y and I the mean of the two currents. tests/test_hand_check.py runs it on every CI run.

.. list-table::
   :header-rows: 1

   * - corner
     - C (fF)
     - I (mA)
     - estimate (ps)
     - cell_fall at 0.01 ns, 50 fF (ps)
     - ratio
     - cell_rise at that point (ps)
   * - tt
     - 50.44
     - 0.2796
     - 162.4
     - 173.9
     - 1.07
     - 294.1
   * - ss
     - 50.44
     - 0.1632
     - 247.3
     - 263.4
     - 1.07
     - 375.0

The estimate is 7 % short because it leaves out the drain junctions and the input ramp. The test allows 20 %.
A swapped edge would give 1.81 at tt and 1.52 at ss, and a factor of 2 would give 2.14 or 0.53, so each of them
fails the test, and the test holds that too.
