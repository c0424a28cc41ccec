errff_1
=======

errff_1 is the monitor's capture cell. It holds a main flip-flop, a shadow latch on a delayed copy of the clock
and an XOR, so that ERR rises when D changes after the main flop has sampled it but before the shadow latch
closes. The plan is in the architecture's errff_1 section, and the rules that its window must follow are design
review rows R2, R3, R7, W1 and X2.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices (W/L in um)
     - function
   * - main flop
     - dff_1's 24 devices, unchanged
     - Q takes D at CLK rising
   * - delayed clock
     - three inverters, nfet 0.42/1.1 and pfet 1.00/1.1, from the flop's clkn
     - ``delayed`` follows CLK about 1.8 ns later at tt
   * - shadow clock inverters
     - nfet 0.42/0.15, pfet 0.63/0.15, twice
     - dclkn = !delayed and dclkp = delayed, which is DCLK
   * - shadow latch
     - a clocked inverter from D, a latch inverter and a clocked hold inverter, all 0.42/0.15
     - transparent while DCLK is low, holds from DCLK rising; its output S follows D
   * - XOR
     - NOR2 into AOI21, nfets 0.42/0.15, pfets 0.63/0.15
     - ERR = !(Q S + !(Q + S)) = Q xor S

The 54 devices are listed in ``cells/errff/errff_1.spice``. The main flop is dff_1's circuit, so Q behaves as
dff_1's Q apart from the XOR's input load. The XOR takes Q itself rather than an inner node of the slave, because Q
and S reach it on two met1 runs from opposite ends of the cell (see Layout).

For a D transition at t after CLK rises, the main flop keeps the old value unless t < -t_setup, and the shadow
latch takes the new value unless t > t_close, the last arrival that still passes the latch before DCLK rises.
ERR is high for -t_setup < t < t_close and low outside, and it is valid only in the read slice from t_d + t_xor to
the earlier of T/2 + t_d and T + t_cq (design review R2).

Sizing the delayed clock
------------------------

The timing budget's second condition asks that every late tap of the ruler still falls inside the window. The
issue that drew this cell set the bar at t_close of at least seven dlyinv_2 tap delays at tt and at ss, which is
1541 ps at tt and 2288 ps at ss with the tap delays of doc/cells.rst (220.1 ps and 326.9 ps). The corner ratio
matters as much as the delay: the ruler slows by 1.485 from tt to ss, so the delayed clock must slow by at least
as much.

Long-channel inverters slow by more than short ones from tt to ss, because their drive depends more on the gate
overdrive. A probe of three-stage chains on the schematic, loaded as in the cell, gave the CLK-to-DCLK delay
below (rising edge, tt then ss):

.. list-table::
   :header-rows: 1

   * - stages, nfet W/L, pfet W/L
     - tt (ps)
     - ss (ps)
     - ss / tt
   * - 3, 0.42/1.0, 1.00/1.0
     - 1521
     - 2323
     - 1.53
   * - 3, 0.42/1.1, 1.00/1.1
     - 1758
     - 2696
     - 1.53
   * - 3, 0.42/1.2, 1.00/1.2
     - 2021
     - 3108
     - 1.54
   * - 5, 0.42/1.0, 1.00/1.0
     - 2602
     - 3970
     - 1.53

The delay grows with the square of L, as the current falls and the gate capacitance grows with it, so L sets the
delay more compactly than extra stages do. We chose three stages at L = 1.1 um. These figures came from a scratch
deck that was not kept; the figures that the cell is held to are those of the extracted netlist below.

How ERR is modelled
-------------------

In any static vector DCLK equals CLK, so the shadow latch is transparent while CLK is low and ERR = Q xor D there
(design review R3). The Liberty cell has an ``ff`` group (IQ, clocked on CLK, next state D) and a ``latch`` group
(IS, enable !CLK, data D), with ERR = IQ ^ IS and Q = IQ. The Verilog model has the same flop, a latch open while
CLK is low and ``assign ERR = Q ^ shadow``. OpenSTA and Yosys read both forms with no warning.

signoff's logic check drives each vector for 8 ns on this cell (``step_ns`` in signoff/orcanary.toml), because ERR
follows a change only after the delayed clock. With that, all 26 steps agree for Q and ERR against both models at
tt and ss. A probe of the check with two wrong models on a stand-in cell showed that it judges ERR: a shadow that
samples on CLK rising differed in 5 of 23 steps, and a latch open while CLK is high in 16 of 46.

The window itself is not judged by the Liberty. Its bench, errff_window, comes with the next issue, and the
sequential timing tables with the arcs issue.

Layout
------

errff_1 is 47 sites wide (22.56 um by 3.33 um, 75.1248 um2). From left to right it holds:

- the main flop, drawn by the same code as dff_1 with 0.48 um of extra room before the master's ground contact,
  so that D can drop to a met1 run at y = 0.70;
- the delayed clock, three long gates with their contacts on the lower two channel rows;
- the shadow clock inverters and the shadow latch, drawn by the same code as the flop's clock inverters and master;
- the XOR, NOR2 and AOI21 on shared gate columns.

Two met1 runs cross the cell under and over everything else: D at y = 0.70, from the flop's D pin to the shadow
latch's data gate, and Q at y = 2.62, from the flop's Q strap to the XOR's two Q gates. The flop's clkn met1 line
continues at y = 1.08 to the first long gate. ``delayed`` reaches the shadow clock inverter over the dclkp strap on
a short met1 hop. In the XOR, S reaches its second gate on a met1 hop over the ERR strap, and the NOR2 output
crosses under the ERR strap on poly to a contact beside its pfet drain.

.. list-table::
   :header-rows: 1

   * - pin
     - track point that its via uses
   * - CLK
     - (0.72, 1.665)
   * - D
     - (1.68, 1.665)
   * - Q
     - (8.40, 1.665)
   * - ERR
     - (20.40, 0.555)

ERR's point lies on the lowest pin row, because the met1 hop of S passes over its strap at y = 1.50.
