Row template
============

Every orcanary cell is drawn on one row template in the style of the kit's high-speed library. The cells abut
by sharing their rails, and every other row is flipped about its rail (MX), so the wells and implants of two
rows overlap along each rail. The numbers below are the specification of the template. The layout generators,
the LEF writer and the template test read them from ``orcanary/template.py``, and this table must agree with
that module.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``orcanary_unit``, 0.48 um by 3.33 um, SYMMETRY Y
   * - cell width
     - a multiple of 0.48 um
   * - met1 rails
     - VGND centred on y = 0, VPWR centred on y = 3.33, 0.48 um wide, across the full cell width
   * - li1 rails
     - 0.17 um wide on the same centre lines, tied to met1 by an mcon at x = 0.24 + 0.48k
   * - cell boundary
     - areaid.sc from (0, 0) to (width, 3.33)

Tracks and pins
---------------

.. list-table::
   :header-rows: 1

   * - layer
     - tracks
   * - li1 and met1
     - x = 0.24 + 0.48k, y = 0.185 + 0.37j (met1 pitch 0.37, nine tracks per row)
   * - met2
     - x = 0.24 + 0.48k, vertical
   * - met3
     - y = 0.37 + 0.74j, horizontal
   * - met4
     - x = 0.48 + 0.96k

Signal pins are drawn on li1, and each covers at least one track point with 1 <= j <= 7. At least one of those
points must stay clear of other met1 by 0.225 um (half an mcon pad plus the met1 spacing), so that a via can land
there. Met1 inside a cell is kept to the rails and short straps.

Wells, implants and devices
---------------------------

.. list-table::
   :header-rows: 1

   * - layer
     - y range
     - x range
   * - nwell
     - 1.66 to 3.52
     - -0.19 to width + 0.19
   * - nsdm
     - -0.19 to 1.66
     - 0 to width
   * - psdm
     - 1.66 to 3.52
     - 0 to width
   * - nfet diffusion
     - within 0.37 to 1.32 (0.34 um from the nwell edge)
     -
   * - pfet diffusion
     - within 1.84 to 3.00 (0.18 um inside the nwell)
     -

Devices are ``sky130_fd_pr__nfet_01v8`` with W >= 0.36 um and ``sky130_fd_pr__pfet_01v8`` with W >= 0.42 um, both
with L >= 0.15 um. No other device and no layer outside the template's list is drawn. The regions leave one finger
of at most 0.95 um (n) and 1.16 um (p), so wider devices are folded.

Power ports and taps
--------------------

Logic cells carry no taps. Their ports are VPWR and VGND on the met1 rails, VPB labelled on nwell and VNB
labelled on the substrate (the pwell label layer), as in the kit's cells. tap_1 ties the nwell to VPWR and the
substrate to VGND, and a tap must lie within 15 um of every cell.

tap_1 swaps the implants around its two taps. It keeps 0.19 um strips of the row's own implant along each rail
(nsdm along VGND, psdm along VPWR), so the flipped row across a rail never meets the opposite implant. Its
swapped implants stop 0.40 um short of y = 1.66, psdm below at 1.26 and nsdm above at 2.06. Drawn up to 1.66,
they met the neighbour's implant of the same type corner to corner there, and the kit's deck reported nsdm.1,
nsdm.2, psdm.1 and psdm.2 in every row that held a tap (first sign-off run of this template). The ptap sits in
0.315 to 1.065 and the ntap in 2.20 to 2.95, both 0.20 um wide, so that two abutting taps keep the 0.27 um
difftap spacing.

Checks
------

``orcanary/template_check.py`` holds each built GDS to this template: layers, boundary and width, rails and
their mcons, li1 and met1 kept within the cell's sides, wells and implants, device regions and sizes, power
labels, pin track points and pin access. tests/test_template.py runs it on every cell and on the cases of
tests/cases/template_limits.toml, each of which moves one edge just past a limit or adds one shape. A rail that ran
past a cell's side went unflagged until three such moves (21 nm on inv_1's VGND met1, 30 nm on fill_1's VPWR met1
and 6 nm on fill_1's VGND li1) joined the cases. DRC, LVS, abutment and the LEF are judged by ``signoff``, not by this check.
