Mismatch study
==============

The study holds dlyinv_2 to the area law of the specification and finds errff_1's worst detection window over
mismatch. ``orcanary study mismatch`` (orcanary/study/mismatch.py) runs it, and signoff runs it once per corner as
the ``command`` bench ``mismatch`` of signoff/orcanary.toml, which feeds the rows mismatch_vm_slope,
mismatch_delay_slope and mismatch_worst_window. Every session loads the kit's mismatch section of the corner's
process (``tt_mm``, ``ss_mm``) of the combined models, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, in
place of signoff's header, with a fixed seed. Each device instance draws its own mismatch, so the samples are
independent copies in one netlist.

Area law
--------

dlyinv_2's schematic (an nfet of 0.95/0.5 and a pfet of 2 x 1.16/0.5) is scaled in W and L together by 1, 2 and 4,
so its gate area grows by 1, 4 and 16 with W/L fixed. Each area has 300 samples at tt.

- sigma(VM): every inverter's input is swept from 0.55 to 0.85 V in 2.5 mV steps in one DC analysis, and VM is
  where the output crosses the input.
- tap delay: a chain of four stages, each output loaded with 6.81 fF (errff_1's D capacitance at tt, 5.99 fF, from
  lib/orcanary__tt.lib, and 0.82 fF of met2 and met3 wire as in doc/cells.rst). A sample's tap delay is the mean
  of stage 2's rising and stage 3's falling delay after one input edge, and the figure is sigma over mean.
- fit: least squares of log sigma against log area. The standard error of each slope comes from the sample count,
  1 / sqrt(2 (n - 1)) on each log sigma.

ngspice's set-up time grows faster than the instances in a netlist (design review S1), so each area runs in
netlists of 100 inverters for VM and 50 chains for the delay, each with its own seed. With ng_nomodcheck, which
signoff's and the kit's start-up files set, 50 chains of 1x stages set up in 2.5 CPU s, 100 in 4.1 s and 300 in
24 s. The netlists cannot be merged without drawing other devices, since each draws from its own seed.

Results of the mismatch bench in ``signoff run`` at tt, in the clean-clone CI run of commit ac85d12 (signoff's
seed), where every mismatch row and both faults passed:

.. list-table::
   :header-rows: 1

   * - scale
     - gate area (um2)
     - sigma(VM) (mV)
     - formula (mV)
     - mean tap delay (ps)
     - sigma / mean (%)
   * - 1
     - 1.635
     - 4.961
     - 4.72
     - 226.6
     - 0.884
   * - 2
     - 6.540
     - 1.982
     - 1.99
     - 592.5
     - 0.414
   * - 4
     - 26.16
     - 0.986
     - 0.93
     - 2060
     - 0.243

.. list-table::
   :header-rows: 1

   * - slope
     - fitted
     - standard error
     - band
   * - log sigma(VM) against log area
     - -0.583
     - 0.021
     - -0.65 to -0.35
   * - log (sigma / mean of tap delay) against log area
     - -0.466
     - 0.021
     - -0.65 to -0.35

Both slopes lie inside the specification's band, VM by 3.2 standard errors and the delay by 5.5. The absolute
delay sigma grows with area (2.00, 2.45 and 5.00 ps), because the larger stages drive the same fixed tap load
more slowly, so only the relative sigma follows the area law.

Hand checks
-----------

The kit's formula (orcanary/study/prediction.py) multiplies each device's threshold sigma, with the nfet's
geometry factor, by the VM sensitivities that ngspice measures on the plain tt models. It predicts sigma(VM) of
4.72, 1.99 and 0.93 mV and a slope of -0.584 with a standard error of 0.021 for the same three sizes, against the
fitted -0.583 (``python -m orcanary.study.prediction cells/dlyinv/dlyinv_2.spice`` at the same commit).

tests/test_mismatch_hand.py repeats two points on every CI run, each within 35 %, which a factor of 2 either way
fails:

- sigma(VM) of 100 study samples at 1x against the formula: 4.38 mV against 4.72 mV in a run at the same commit;
- sigma over mean of the tap delay of 50 study chains at 1x against a second simulation: the tap delay's
  sensitivity to each of the chain's twelve device thresholds, from gate offsets of 5 mV on the plain tt models,
  times the formula's sigma of that device, summed in quadrature. It gave 0.859 % against 0.742 %. The estimate
  leaves out the correlation between a stage and the slew it drives, and the test allows for it.

Worst detection window
----------------------

errff_1 runs on the extracted netlist at tt and ss, 30 samples per corner in three netlists of ten copies. Every
copy has its own D source, and all ten copies bisect the same edge at once, seven steps per edge and D direction,
28 transients of 6.9 ns a netlist at tt. The close edge is searched as the errff_window bench searches it, from the top of the open
edge's bracket to the read time of doc/datasheets/errff_1.csv (a step of about 20 ps). The open edge's bracket is
120 ps each side of the stated edge (design review S2), a step of 1.9 ps. A sample's window is its close edge less
its open edge, and the worst is the least over samples and both directions (``worst_window``, whose test holds it to
the least with the values in several orders).

Each step simulates the same history up to the first D move, so every netlist runs that history once per D
direction with each D at rest, in a settling session that writes every node voltage from shortly before the open
bracket on. Each search session then starts from the state at a time point of that history before the earliest D
move that any of its steps can make. The open search and the close search's first step start 50 ps before the open
bracket (4.08 ns at tt), and the close search's other six steps 50 ps before the least lower bound that the copies'
brackets hold after that step (5.56 ns at tt when every copy's close edge lies past the first probe). A search
session holds every node but the models' inner ones at its settled voltage for the operating point and shifts the
clock and every D move by its start, so a netlist runs five sessions of the same seed and the same devices.
The sessions use ngspice's KLU solver, which is a tenth to a fifth faster than its default and printed the same
digits on the area law and on the probes that we compared.

The delay line is still switching at every start, so the state is not at rest. tests/test_mismatch_hand.py holds
the settled state of two copies against a full run's at the same time point (the same to the last digit), and a
probe from the restart against the same probe from the start: ERR at the read time agrees within 1 mV and the
delayed clock's rise within 0.2 ps (0.06 ps in that run), while the two copies' delayed clocks lie 33 ps apart.

.. list-table::
   :header-rows: 1

   * - corner
     - worst window (ps)
     - rising D, mean and sigma (ps)
     - falling D, mean and sigma (ps)
     - stated window, rising / falling (ps)
   * - tt
     - 1796.7
     - 1843.6, 21.0
     - 1852.6, 24.4
     - 1843.9 / 1850.8
   * - ss
     - 2631.8
     - 2716.1, 31.3
     - 2721.1, 37.6
     - 2715.9 / 2715.4

The sigmas include the close edge's step of about 20 ps, so they overstate the mismatch of the window.

Failures and faults
-------------------

The study fails with a clear message, and signoff counts it as an error, when the mismatch section does not load,
when any sample prints no figure, when a copy has no edge inside its bracket, or when the spread over samples is
zero. Two faults of the specification are caught:

- mismatch_models_absent loads the plain section in place of the mismatch one. A 20-sample run of the study then
  stops with "the mismatch models did not load", and a clean copy passes it.
- worst_window_takes_max makes the rule take the greatest window, and tests/test_mismatch.py fails.

Cost
----

On 2 cores (``signoff sim signoff/orcanary.toml mismatch``, one ngspice session at a time per corner), the bench
took 2668 CPU s at tt and ss together with every step run from the start (commit f77190f), about 1350 s at tt and
1320 s at ss by their wall times, and nearly all of it in the window sessions. With the restarts it took 575 CPU s
at tt, the area law included, and 550 s at ss. The settling session of a netlist costs about 29 CPU s at tt, each
open session (eight steps of 2.8 ns) about 50 s and each close session (six steps of 1.3 ns) about 23 s.

Side by side on the same netlists and seeds, every printed figure at tt and the worst window at ss stayed the
same, and 239 of the 240 edges stayed where they were. One close edge at ss (netlist 2, copy c7, rising D) moved
by one final step, 29.1 ps, so the ss window_sigma_ps_rise moved from 32.44 to 31.29 ps and window_mean_ps_rise
from 2717.05 to 2716.08 ps. Its sixth probe lay within 1 ps of the edge, where ERR at the read time was still
settling (1.5967 V of 1.6 V): a full run with the KLU solver alone puts the edge between 2703.1 and 2704.1 ps and
the full run with the default solver between 2704.6 and 2706.1 ps, so that probe falls on either side with any
change of the time steps.
