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
area. inv_1 meets its locked area goal of 4.7952 um2 exactly.

inv_1 uses the same widths as the kit's inv_1, but its pfet is the standard-threshold ``pfet_01v8``, because the
template allows no other device. We expect it to be faster and leakier than the kit's cell, which
uses ``pfet_01v8_hvt``. Delay, energy and leakage are not characterised yet.

Layout of inv_1
---------------

The gate runs vertically at x = 0.72. The input contact sits on a poly pad to the left of the gate at
(0.40, 1.50), between the two diffusions, and the A pin on li1 covers the track points (0.24, 1.295) and
(0.24, 1.665). The output strap on li1 joins both drains and covers the x = 1.20 column. Sources reach the li1
rails directly. No met1 is used outside the rails, so every track point of both pins is free for a via.
