from orcanary import template as t
from orcanary.layout import (CONTACT, DIFF_ENCLOSURE, LI_ENCLOSURE, LI_SPACE, LICON_TO_GATE, NPC_ENCLOSURE,
                              POLY_ENCLOSURE, POLY_ENDCAP, CellLayout)

CELLS = {
    # name: (sites, nfet W, pfet finger W, L)
    "dlyinv_2": (5, 0.95, 1.16, 0.5),
}

DRAIN_X = 1.20  # on a track, so that the Y strip is its own pin
POLY_TO_DIFF = 0.10
INPUT_CONTACT_X = 0.40
# The input contact sits 0.245 um below the pfet diffusion, because Magic's licon.9 with psdm.5a asks 0.235 um
# between a poly contact and p diffusion.
INPUT_CONTACT_Y = 1.51
A_PIN_BOTTOM = 0.48


def draw(name):
    sites, wn, wp, length = CELLS[name]
    cell = CellLayout(name, sites)
    cell.frame()

    # The pfet is two fingers either side of the shared drain; the nfet sits under the right finger only,
    # which leaves the lower left free for the input contact and the A pin.
    pitch = length / 2 + LICON_TO_GATE + CONTACT / 2
    left_gate, right_gate = round(DRAIN_X - pitch, 3), round(DRAIN_X + pitch, 3)
    left_source, right_source = round(DRAIN_X - 2 * pitch, 3), round(DRAIN_X + 2 * pitch, 3)
    edge = CONTACT / 2 + DIFF_ENCLOSURE
    ndiff = (t.NDIFF_Y[0], round(t.NDIFF_Y[0] + wn, 3))
    pdiff = (round(t.PDIFF_Y[1] - wp, 3), t.PDIFF_Y[1])

    def column(x):
        return round(x - CONTACT / 2, 3), round(x + CONTACT / 2, 3)

    def gate(x):
        return round(x - length / 2, 3), round(x + length / 2, 3)

    # DEVICES
    cell.box("diff", DRAIN_X - edge, ndiff[0], right_source + edge, ndiff[1])
    cell.box("diff", left_source - edge, pdiff[0], right_source + edge, pdiff[1])
    band = (round(ndiff[1] + POLY_TO_DIFF, 3), round(INPUT_CONTACT_Y + CONTACT / 2 + POLY_ENCLOSURE[1], 3))
    (left_0, left_1), (right_0, right_1) = gate(left_gate), gate(right_gate)
    cell.box("poly", right_0, ndiff[0] - POLY_ENDCAP, right_1, pdiff[1] + POLY_ENDCAP)
    cell.box("poly", left_0, band[0], left_1, pdiff[1] + POLY_ENDCAP)
    cell.box("poly", left_0, band[0], right_1, band[1])

    # DIFFUSION CONTACTS
    for x in (DRAIN_X, right_source):
        n_span = cell.contacts("licon1", *column(x), ndiff[0] + 0.04, ndiff[1] - 0.04)
    for x in (left_source, DRAIN_X, right_source):
        p_span = cell.contacts("licon1", *column(x), pdiff[0] + 0.04, pdiff[1] - 0.04)

    # INPUT CONTACT
    half = CONTACT / 2
    licon = (INPUT_CONTACT_X - half, INPUT_CONTACT_Y - half, INPUT_CONTACT_X + half, INPUT_CONTACT_Y + half)
    cell.box("licon1", *licon)
    cell.box("poly", licon[0] - POLY_ENCLOSURE[0], licon[1] - POLY_ENCLOSURE[1],
             left_gate, licon[3] + POLY_ENCLOSURE[1])
    cell.box("npc", licon[0] - NPC_ENCLOSURE, licon[1] - NPC_ENCLOSURE,
             licon[2] + NPC_ENCLOSURE, licon[3] + NPC_ENCLOSURE)

    # LOCAL INTERCONNECT
    n_top = round(n_span[1] + LI_ENCLOSURE, 3)
    p_bottom = round(p_span[0] - LI_ENCLOSURE, 3)
    x0, x1 = column(right_source)
    cell.box("li1", x0, t.VGND_Y, x1, n_top)
    for x in (left_source, right_source):
        x0, x1 = column(x)
        cell.box("li1", x0, p_bottom, x1, t.VPWR_Y)
    a_pin = (round(t.track_x(0) - 0.085, 3), A_PIN_BOTTOM, round(licon[2] + LI_ENCLOSURE, 3),
             round(p_bottom - LI_SPACE, 3))
    cell.box("li1", *a_pin)
    cell.pin("A", "li1", *a_pin, at=(t.track_x(0), t.track_y(3)))
    x0, x1 = column(DRAIN_X)
    y_pin = (x0, round(n_span[0] - LI_ENCLOSURE, 3), x1, round(p_span[1] + LI_ENCLOSURE, 3))
    cell.box("li1", *y_pin)
    cell.pin("Y", "li1", *y_pin, at=(DRAIN_X, t.track_y(4)))
    return cell
