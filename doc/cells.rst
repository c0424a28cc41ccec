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
   * - xor2_1
     - X = A ^ B
     - 5 nfets 0.65/0.15, 5 pfets 1.00/0.15
     - 3.84 x 3.33
     - 12.7872
     - xor2_1, 8.7584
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
area. inv_1 and xor2_1 meet their locked area goals of 4.7952 um2 and 12.7872 um2 exactly.

inv_1 uses the same widths as the kit's inv_1, but its pfet is the standard-threshold ``pfet_01v8``, because the
template allows no other device. We expect it to be faster and leakier than the kit's cell, which
uses ``pfet_01v8_hvt``. Delay, energy and leakage are not characterised yet.

xor2_1 is a NOR2 that drives an AOI21, so X = !(A B + !(A + B)) in ten transistors. It uses the widths of the
kit's xor2_1, nfets of 0.65 um and pfets of 1.00 um, and like inv_1 it has standard-threshold pfets.

Layout of inv_1
---------------

The gate runs vertically at x = 0.72. The input contact sits on a poly pad to the left of the gate at
(0.40, 1.50), between the two diffusions, and the A pin on li1 covers the track points (0.24, 1.295) and
(0.24, 1.665). The output strap on li1 joins both drains and covers the x = 1.20 column. Sources reach the li1
rails directly. No met1 is used outside the rails, so every track point of both pins is free for a via.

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
