Cells
=====

Each cell has a schematic written as source (``cells/<family>/<cell>.spice``), a Verilog model and a layout generator
(``cells/<family>/layout.py``) that draws every drive of its family with klayout.db. The schematic is never
derived from the layout, and LVS holds the two together.

Drawn cells
-----------

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - devices (W/L in um)
     - size (um)
     - area (um2)
     - sky130_fd_sc_hd cell, area (um2)
   * - inv_1
     - Y = !A
     - nfet 0.65/0.15, pfet 1.00/0.15
     - 1.44 x 3.33
     - 4.7952
     - inv_1, 3.7536
   * - dlyinv_2
     - Y = !A, long channel
     - nfet 0.95/0.5, pfet 2 x 1.16/0.5
     - 2.40 x 3.33
     - 7.992
     - clkinvlp_2, 5.0048 (area), no cell for delay (see below)
   * - xor2_1
     - X = A ^ B
     - 5 nfets 0.65/0.15, 5 pfets 1.00/0.15
     - 3.84 x 3.33
     - 12.7872
     - xor2_1, 8.7584
   * - dff_1
     - Q takes D at CLK rising
     - 13 nfets, 11 of 0.42/0.15 and the output 0.65/0.15; 13 pfets, clock inverters 0.63/0.15, the output
       1.00/0.15, the rest 0.42/0.15 (24 devices)
     - 8.16 x 3.33
     - 27.1728
     - dfxtp_1, 20.0192
   * - errff_1
     - Q takes D at CLK rising; ERR = Q xor S, S from a shadow latch on a delayed clock
     - dff_1's 24, three inverters of series pairs, nfets 0.42/0.5 and pfets 0.90/0.5 (12), 14 in the shadow latch
       and its clock, 10 in the XOR (60 devices)
     - 22.56 x 3.33
     - 75.1248
     - dfxtp_1 + dlxtn_1 + xor2_1, 43.7920
   * - tap_1
     - ties nwell to VPWR and substrate to VGND
     - none
     - 0.48 x 3.33
     - 1.5984
     - tapvpwrvgnd_1, 1.2512
   * - fill_1
     - rails and wells of one site
     - none
     - 0.48 x 3.33
     - 1.5984
     - fill_1, 1.2512

The areas are those that ``signoff run signoff/orcanary.toml`` reported from LVS. The kit's figures are its LEF
sizes. Our cells are taller than the kit's (3.33 um against 2.72 um), so a cell of the same width has 22 % more
area. inv_1, xor2_1 and dff_1 meet their locked area goals of 4.7952 um2, 12.7872 um2 and 27.1728 um2 exactly.
dff_1 is 17 sites wide against the kit's 16 sites of 0.46 um for dfxtp_1, so it is 11 % wider and 36 % larger.
errff_1 has no area bound in the locked limits and is recorded at 75.1248 um2, 1.72 times the kit's dfxtp_1,
dlxtn_1 and xor2_1 together (20.0192 + 15.0144 + 8.7584 um2). Its delayed clock takes 5.35 um of its 22.56 um,
and doc/errff.rst gives the rest of its design. dlyinv_2 has no area
bound, because the mismatch sizing below sets its size.

The architecture names clkinvlp_2 as the kit cell nearest to dlyinv_2 in area and clkdlyinv3sd1_1 in delay. The
kit's sky130_fd_sc_hd on this machine has no clkdlyinv3sd1_1 (its LEF, Liberty and GDS hold no cell of that
name), so dlyinv_2 has no kit cell for delay yet.

inv_1 uses the same widths as the kit's inv_1, but its pfet is the standard-threshold ``pfet_01v8``, because the
template allows no other device. We expect it to be faster and leakier than the kit's cell, which
uses ``pfet_01v8_hvt``. Delay, energy and leakage of the logic cells are in doc/characterisation.rst. They have
not been set beside the kit's cells yet.

xor2_1 is a NOR2 that drives an AOI21, so X = !(A B + !(A + B)) in ten transistors. It uses the widths of the
kit's xor2_1, nfets of 0.65 um and pfets of 1.00 um, and like inv_1 it has standard-threshold pfets.

dff_1 is a master-slave flip-flop with the topology of the kit's dfxtp_1, in our own sizes and layout. Two
inverters make clkn and clkp from CLK. The master takes D through a clocked inverter while CLK is low and holds
with a clocked inverter while CLK is high. The slave takes the master's output through a transmission gate while
CLK is high and holds with a clocked inverter while CLK is low. An output inverter of inv_1's size drives Q, so
the storage nodes never see the load. The pfets inside the latches are 0.42 um, against 0.63 um in the clock
inverters, which leaves room in the channel for four rows of poly contacts.

Drawing device rows
-------------------

``orcanary.layout.Devices`` places transistors along shared columns, nfets on the lower diffusion and pfets on the
upper one. A cell lists its columns as ``contact(n, p)`` (the net in each row, or none) and ``gate(net)`` or
``gate(n=..., p=...)`` for a gate split between two nets. ``Devices`` places each column as far left as the
contact, poly and diffusion spacings allow, plus any room that the cell asks for, and draws the diffusions, poly,
contacts and the straps of VGND and VPWR sources to the rails. It refuses a gate with no diffusion on one side and
a gate in series with another of a different width. ``Devices.gate_contact`` adds a poly contact on a gate column
at a given height, shifted sideways if asked, with the poly that joins it to the gate. The cell then draws its own
li1, met1 and poly wires with ``CellLayout.wire``. inv_1, dff_1 and errff_1 are drawn this way, and inv_1's GDS is
the same as before in every layer. The design rules that the drawing uses (contact, poly, diffusion and wire
widths, spacings and enclosures) are kept once, in ``orcanary/layout.py``, and xor2_1 and dlyinv_2 take theirs
from there too.

Layout of inv_1
---------------

The gate runs vertically at x = 0.72. The input contact sits on a poly pad to the left of the gate at
(0.40, 1.50), between the two diffusions, and the A pin on li1 covers the track points (0.24, 1.295) and
(0.24, 1.665). The output strap on li1 joins both drains and covers the x = 1.20 column. Sources reach the li1
rails directly. No met1 is used outside the rails, so every track point of both pins is free for a via.

Layout of dlyinv_2
------------------

The pfet is folded into two fingers of 1.16 um on either side of a shared drain at x = 1.20, with its sources at
x = 0.41 and 1.99. The nfet is one finger of 0.95 um under the right gate only, with its drain at x = 1.20 and its
source at x = 1.99, which leaves the lower left of the cell free. The two gates are joined by a poly band between
the diffusions, and the input contact sits on a poly pad at (0.40, 1.51), 0.245 um below the pfet diffusion
(Magic's licon.9 with psdm.5a asks 0.235 um). The A pin on li1 covers the track points of x = 0.24 from
y = 0.555 to 1.665, and the Y strip on li1 joins both drains along the x = 1.20 column. No met1 is used outside
the rails. The cell is five sites wide.

Layout of xor2_1
----------------

Five gate columns stand at x = 0.66, 1.14, 1.58, 2.58 and 3.02. The first three belong to the AOI21 (the NOR2
output, B and A) and the last two to the NOR2 (A and B). The nfets share one diffusion from 0.295 to 3.385 with the
nodes VGND, X, the AND series node, VGND, the NOR2 output and VGND from left to right. The pfet network has four
nodes of odd degree (VPWR, X, the pull-up node and the NOR2 output), so it needs two strips, and the pfet
diffusion breaks between the two A columns. The left strip holds X, the
AOI21 pull-up node, VPWR and the pull-up node again, and the right strip holds VPWR, the NOR2 series node and the
NOR2 output.

All wiring is on li1 and poly. The channel between the diffusions holds two rows of gate contacts:

- the lower row at y = 1.21 (0.19 um above the nfet diffusion) contacts the NOR2 output gate and A,
- the upper row at y = 1.595 contacts B. Magic's deck asks 0.235 um from a poly contact to p diffusion
  (licon.9 with psdm.5a), so this row sits lower than the 0.19 um spacing of the lower row would allow.

A poly bar joins the two A columns under the A contact, and one li1 bar along the upper row joins the two B
gates. The NOR2 output leaves its gate contact, drops to a track from y = 0.87 to 1.04 over the nfet drains and runs right to
its nfet drain, then climbs a strap at the right side to its pfet drain. X takes the same path on the left side,
from its nfet drain along the same track to a strap at x = 0.24 that reaches its pfet drain. The two pull-up contacts are
joined by an li1 bar at y = 1.935, under the VPWR contact between them. The ground sources have one contact each at
the bottom of the diffusion, so that this track passes above them.

.. list-table::
   :header-rows: 1

   * - pin
     - li1 shape (um)
     - track points covered
   * - A
     - 1.615 to 2.725 by 1.21 to 1.38
     - x = 1.68, 2.16, 2.64 at y = 1.295
   * - B
     - 0.975 to 3.185 by 1.595 to 1.765
     - x = 1.20 to 3.12 at y = 1.665 (five points)
   * - X
     - strap 0.155 to 0.325 by 0.87 to 3.005, and the track at y = 0.87
     - x = 0.24 at y = 0.925 to 2.775 (six points), and (0.72, 0.925)

No met1 is used outside the rails, so every track point of the three pins is free for a via. The li1 spans 0.155 to
3.525, which is 3.37 um and so wider than seven sites (3.36 um) in this arrangement of the gates.

Layout of dff_1
---------------

The 24 columns run, from left to right, through the clock inverters, the master, the slave and the output
inverter. Seven contact columns carry a net that both rows share (clkp, clkn, the master node, its inverse, the
slave node, its inverse and Q), and an li1 strap joins their n and p contacts through the channel. The channel
holds four rows of poly contacts and li1 runs, at y = 1.08, 1.50, 1.84 and 2.18. The lowest sits 0.19 um above
the nfet diffusion and the highest 0.32 um below the pfet diffusion, more than the 0.235 um that Magic's deck asks.

The four clocked gates are split between clkn and clkp. clkn and clkp run on two met1 lines, at y = 1.08 and
2.18, and each split gate reaches them through a poly contact with an mcon on it. The master's input gate and its
hold gate take the clocks in opposite rows, and so do the slave's transmission gate and its hold gate, and an
output strap stands between each such pair. At each pair the two lines therefore change sides: a poly jog at
y = 1.55 carries clkp under the output strap from one gate to the other, and clkn crosses over it on met1. The
other wires are li1 runs in the channel. Poly contacts beside an output strap or a neighbour's gate are shifted
sideways, and the columns take between 0.02 and 0.18 um of extra room there.

.. list-table::
   :header-rows: 1

   * - pin
     - li1 shape (um)
     - track point that its via uses
   * - CLK
     - 0.635 to 1.025 by 1.58 to 2.005
     - (0.72, 1.665)
   * - D
     - 1.595 to 2.025 by 1.58 to 2.005
     - (1.68, 1.665)
   * - Q
     - 7.695 to 8.005 by 0.36 to 3.005
     - (7.92, 1.665)

The met1 clock lines are internal wires, and the LEF lists them as obstructions. None lies within 0.225 um of a
pin's track point, so every pin keeps a point where a via can land.

Sizing of dlyinv_2
------------------

dlyinv_2 is the ruler stage of the monitor, and the specification asks that the slope of log sigma(VM) against
log gate area lies between -0.65 and -0.35 when the stage is scaled by 1, 2 and 4 in W and L. The area law of the
inverter chapter (The CMOS Bench, Chapter 11, section 06, Pelgrom's law on a MOS bench) predicts -0.5. The kit
departs from it, so we sized the stage with the kit's own mismatch model. ``orcanary/study/prediction.py`` computes
the prediction, and its tests hold the constants and the factor to the kit's model files.

The kit's threshold mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each device draws a threshold offset with

   sigma(Vt) = A / sqrt(W L) x F(W, L), with W and L in um,

where A is ``sw_mm_vth0`` of the kit's ``models_global.spice``. For ``nfet_01v8`` the ``delvto`` line of
``models_fet.spice`` multiplies the offset by a geometry factor. The ``pfet_01v8`` offset is added outside its
factor, so F = 1 there.

.. list-table::
   :header-rows: 1

   * - device
     - A (mV um)
     - F(W, L)
   * - sky130_fd_pr__nfet_01v8
     - 3.356
     - (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999)
   * - sky130_fd_pr__pfet_01v8
     - 5.856
     - 1

F is 2.96 at 0.42/0.25, 1.59 at 0.84/0.5 and 1.21 at 1.68/1.0, and it tends to 0.956 for very large devices. It
acts on each device as drawn. Parallel fingers average their offsets, so n fingers of width W/n give
sigma(Vt) = A / sqrt(W L) x F(W/n, L), which is larger than a single finger of width W. The pfet can be folded
freely for that reason, while the nfet is kept to one finger.

The two thresholds are independent, so

   sigma(VM)^2 = (dVM/dVtn x sigma(Vtn))^2 + (dVM/d|Vtp| x sigma(Vtp))^2,

and the predicted slope is the least-squares fit of ln sigma(VM) against ln area over the three scales. With 300
samples per area the log of each measured sigma has a standard error of about 1/sqrt(2(N - 1)), and the fitted
slope over areas of 1, 4 and 16 then has a standard error of 0.0209. Three standard errors inside the band is
therefore a predicted slope between -0.587 and -0.413.

Sensitivities
~~~~~~~~~~~~~

The sensitivities come from one ngspice session at tt (1.80 V, 25 C) with the kit's combined models. Every copy
of the inverter has its gate tied to its drain, so its operating point is VM itself. A voltage source in series
with one device's gate shifts that device's gate drive exactly as a threshold shift of the opposite sign would
(the sources sit on the rails, so there is no body effect). Each copy carries one of five offsets (none, +5 mV
and -5 mV on the nfet gate, +5 mV and -5 mV on the pfet gate), and the central difference gives dVM/dVtn and
dVM/d|Vtp|. All copies of all candidates and scales share one netlist and one model load. The devices are those
of the schematic, scaled, with the pfet in its fingers. At the chosen size:

.. list-table::
   :header-rows: 1

   * - scale
     - area (um2)
     - VM (V)
     - dVM/dVtn
     - dVM/d|Vtp|
     - sigma(VM) (mV)
   * - 1
     - 1.635
     - 0.745
     - 0.541
     - -0.450
     - 4.72
   * - 2
     - 6.540
     - 0.692
     - 0.542
     - -0.453
     - 1.99
   * - 4
     - 26.160
     - 0.662
     - 0.556
     - -0.440
     - 0.93

VM sits well below mid-rail and falls with L, so the nfet, which carries the geometry factor, weighs slightly more
than the pfet.

Predicted slopes
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - nfet W/L
     - pfet W/L
     - sigma(Vtn), sigma(Vtp) at 1x (mV)
     - predicted slope
     - standard errors inside the band
   * - 0.42/0.25
     - 1.0/0.25
     - 30.67, 11.71
     - -0.757
     - -5.1 (outside)
   * - 0.84/0.25
     - 2 x 1.0/0.25
     - 14.54, 8.28
     - -0.644
     - 0.3
   * - 0.84/0.5
     - 2.0/0.5
     - 8.25, 5.86
     - -0.591
     - 2.8
   * - 0.84/0.5
     - 2 x 1.16/0.5
     - 8.25, 5.44
     - -0.594
     - 2.7
   * - 1.0/0.5
     - 2.0/0.5
     - 7.15, 5.86
     - -0.578
     - 3.5
   * - 0.95/0.5
     - 2.0/0.5
     - 7.45, 5.86
     - -0.581
     - 3.3
   * - 0.95/0.5
     - 3 x 1.16/0.5
     - 7.45, 4.44
     - -0.586
     - 3.1
   * - 2 x 0.475/0.5
     - 2 x 1.16/0.5
     - 9.97, 5.44
     - -0.651
     - -0.1 (outside)
   * - **0.95/0.5**
     - **2 x 1.16/0.5**
     - **7.45, 5.44**
     - **-0.584**
     - **3.2**

The figures at 0.42/0.25 (17.6, 5.2 and 2.2 mV, slope -0.757) agree with the Monte Carlo probe of design review
R4 (17.6, 4.8 and 2.2 mV, slope -0.76), and a test holds them there. The plan quotes -0.58 at 0.84/0.5 and -0.57 at
1.0/0.5. Our figures are about 0.01 steeper (-0.591 and -0.578), because the plan's figures follow from equal
sensitivities of 0.5 on both devices (-0.582 and -0.565), while the measured nfet sensitivity is about 0.54 against
0.45 for the pfet. At 0.84/0.5 that leaves 2.8 standard errors, short of the three that R4 asks for, and 1.0/0.5
cannot be drawn as one finger, because the nfet region holds at most 0.95 um. The last candidate but one shows
why the nfet stays one finger: the same 0.95 um folded into two fingers leaves the band.

Chosen size
~~~~~~~~~~~

dlyinv_2 has an nfet of 0.95/0.5 in one finger, the full height of the nfet region, and a pfet of 2 x 1.16/0.5,
the full height of the pfet region in two fingers. Its predicted VM slope is -0.584, 3.2 standard errors inside
the band. That margin is thin, and the mismatch study's fitted slope decides. The study fitted -0.583 with 300
samples per area at tt, and the tap delay's relative sigma -0.466 (doc/mismatch.rst).

Scratch probes at tt_mm, not kept in the repository, support the prediction at this size:

- Diode-connected devices at 1 uA, 300 per group, gave sigma(Vgs) of 7.38 and 1.25 mV for the nfet at 1x and 4x
  and 5.38 and 1.41 mV for the pfet, against 7.45, 1.29, 5.44 and 1.36 mV from the formula.
- A threshold shift through ``delvto`` (the kit's ``sw_vth0`` of the nfet set to 5 mV) moved VM by 0.536 and
  0.558 times the shift at 1x and 4x, against 0.541 and 0.556 from the gate offsets.
- Three Monte Carlo runs of 300 self-biased copies per area in one operating point (seeds 7, 11 and 13) fitted
  VM slopes of -0.535, -0.550 and -0.606, a mean of -0.564 against the predicted -0.584. Their spread of 0.037
  is larger than the standard error of 0.021, which three runs can neither confirm nor rule out.

We aimed the pfet at a balanced stage, because neighbouring taps of the ruler see opposite edges. Neither a
mid-rail VM nor a balanced stage can be reached at L = 0.5 um. VM rose only from 0.743 V to 0.782 V as the pfet
grew from two fingers of 1.0 um to five of 1.16 um (prediction runs at tt), because the pfet's threshold keeps VM
below ``VDD - |Vtp|``. A scratch probe on the schematic, not kept in the repository (four-stage chains with an nfet of
0.95/0.5 and the tap load below, at tt), gave a rise delay that fell from 240 ps at two fingers of 1.16 um to
228 ps at three and stopped there, while the fall delay grew from 153 ps to 172 ps at four fingers, because the
wider pfet loads the previous stage. Two full-height fingers keep the cell at five sites, and a third finger would
buy about 5 % of rise delay for two more sites.

Tap delay
~~~~~~~~~

``benches/dlyinv_chain.sp`` is a chain of four dlyinv_2 on the extracted netlist, driven by a 100 ps ramp. Each
stage output carries the load of a ruler tap:

- the D pin of an extracted errff_1 with CLK held low, where both of its data gates are open. A scratch run of
  charge over swing at tt gave 6.2 fF with CLK low and 5.9 fF with CLK high. The extracted netlist gives D 4.0 fF
  of wiring capacitance, most of it along the 14 um met1 run of D (doc/errff.rst).
- 5 um of met2 and 5 um of met3 at minimum width, 0.0779 fF/um and 0.0857 fF/um from the area and edge
  capacitances of the kit's sky130_fd_sc_hd__nom.tlef, 0.82 fF together, as a capacitor.

Before errff_1 was drawn the bench stood two dfxtp_1 D pins in its place (2 x 1.678 fF from the kit's tt
Liberty), 4.17 fF with the wire, and gave 220.1 ps at tt and 326.9 ps at ss. The real cell loads each tap about
2.9 fF more.

The delays of stages 2 and 3 are measured at 50 % of VDD on both edges. Rise and fall are each the mean of the
two stages.

.. list-table::
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - mean (ps)
   * - tt
     - 305.6
     - 199.3
     - 252.4
   * - ss
     - 435.5
     - 311.6
     - 373.5

Stages 2 and 3 agree within 6.3 ps at tt and 8.3 ps at ss. The ss corner is 1.48 times as slow as tt. The deck
is a ``[[bench]]`` of signoff/orcanary.toml, and no limit uses it yet, so ``signoff run`` skips it. The figures
above come from ``signoff sim signoff/orcanary.toml dlyinv_chain --corner tt`` (and ``ss``), run on the commit
that loads the taps with errff_1.

The prediction figures above come from three runs at the same commit:

.. code-block:: text

   python -m orcanary.study.prediction cells/dlyinv/dlyinv_2.spice --size 0.84/0.5 2.0/0.5 \
       --size 0.84/0.5 2x1.16/0.5 --size 0.95/0.5 2x1.0/0.5 --size 0.95/0.5 3x1.16/0.5 \
       --size 0.42/0.25 1.0/0.25 --size 0.84/0.25 2x1.0/0.25 --size 0.95/0.5 2.0/0.5 \
       --size 2x0.475/0.5 2x1.16/0.5
   python -m orcanary.study.prediction --size 1.0/0.5 2.0/0.5
   python -m orcanary.study.prediction --size 0.95/0.5 4x1.16/0.5 --size 0.95/0.5 5x1.16/0.5
