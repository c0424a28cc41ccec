from orcanary import template as t
from orcanary.layout import LI_ENCLOSURE, CellLayout

CELLS = {"tap_1": 1}

TAP_X = (0.14, 0.34)
PTAP_Y = (0.315, 1.065)
NTAP_Y = (2.2, 2.95)
TAP_ENCLOSURE = 0.12

# The implants swap around each tap. Strips of the row's own implant stay along the rails so that the
# flipped row across each rail never meets the opposite implant. The swapped implants stop 0.40 um short of
# the template's edge at y = 1.66, because a neighbour's implant of the same type would otherwise meet them
# corner to corner there and break nsdm.1 and psdm.1.
RAIL_STRIP = 0.19
SWAP_CLEARANCE = 0.40


def draw(name):
    cell = CellLayout(name, CELLS[name])
    cell.frame(implants=False, body_labels=False)
    width = cell.width

    # IMPLANTS
    cell.box("nsdm", 0, t.NSDM_Y[0], width, t.VGND_Y + RAIL_STRIP)
    cell.box("psdm", 0, t.VGND_Y + RAIL_STRIP, width, t.NSDM_Y[1] - SWAP_CLEARANCE)
    cell.box("nsdm", 0, t.PSDM_Y[0] + SWAP_CLEARANCE, width, t.VPWR_Y - RAIL_STRIP)
    cell.box("psdm", 0, t.VPWR_Y - RAIL_STRIP, width, t.PSDM_Y[1])

    # TAPS
    x0, x1 = 0.155, 0.325
    cell.box("tap", TAP_X[0], PTAP_Y[0], TAP_X[1], PTAP_Y[1])
    low = cell.contacts("licon1", x0, x1, PTAP_Y[0] + TAP_ENCLOSURE, PTAP_Y[1] - TAP_ENCLOSURE)
    cell.box("li1", x0, t.VGND_Y, x1, low[1] + LI_ENCLOSURE)

    cell.box("tap", TAP_X[0], NTAP_Y[0], TAP_X[1], NTAP_Y[1])
    high = cell.contacts("licon1", x0, x1, NTAP_Y[0] + TAP_ENCLOSURE, NTAP_Y[1] - TAP_ENCLOSURE)
    cell.box("li1", x0, high[0] - LI_ENCLOSURE, x1, t.VPWR_Y)
    return cell
