from orcanary import template as t
from orcanary.layout import CONTACT, DIFF_ENCLOSURE, LI_ENCLOSURE, LICON_TO_GATE, CellLayout

CELLS = {
    # name: (sites, nfet W, pfet W)
    "inv_1": (3, 0.65, 1.00),
}

GATE_X = 0.72
L = 0.15
POLY_ENDCAP = 0.13
NDIFF_BOTTOM = t.NDIFF_Y[0]
PDIFF_TOP = t.PDIFF_Y[1]
INPUT_CONTACT_X = 0.40
INPUT_CONTACT_Y = 1.50


def draw(name):
    sites, wn, wp = CELLS[name]
    cell = CellLayout(name, sites)
    cell.frame()

    gate = (GATE_X - L / 2, GATE_X + L / 2)
    source = (gate[0] - LICON_TO_GATE - CONTACT, gate[0] - LICON_TO_GATE)
    drain = (gate[1] + LICON_TO_GATE, gate[1] + LICON_TO_GATE + CONTACT)
    diff_x = (source[0] - DIFF_ENCLOSURE, drain[1] + DIFF_ENCLOSURE)
    ndiff = (NDIFF_BOTTOM, round(NDIFF_BOTTOM + wn, 3))
    pdiff = (round(PDIFF_TOP - wp, 3), PDIFF_TOP)

    # DEVICES
    cell.box("diff", diff_x[0], ndiff[0], diff_x[1], ndiff[1])
    cell.box("diff", diff_x[0], pdiff[0], diff_x[1], pdiff[1])
    cell.box("poly", gate[0], ndiff[0] - POLY_ENDCAP, gate[1], pdiff[1] + POLY_ENDCAP)

    # DIFFUSION CONTACTS
    span = {}
    for side, y in (("n", ndiff), ("p", pdiff)):
        for column in (source, drain):
            span[side] = cell.contacts("licon1", column[0], column[1], y[0] + 0.04, y[1] - 0.04)

    # INPUT CONTACT
    half = CONTACT / 2
    licon = (INPUT_CONTACT_X - half, INPUT_CONTACT_Y - half, INPUT_CONTACT_X + half, INPUT_CONTACT_Y + half)
    cell.box("licon1", *licon)
    cell.box("poly", licon[0] - 0.05, licon[1] - 0.08, gate[1], licon[3] + 0.08)
    cell.box("npc", licon[0] - 0.1, licon[1] - 0.1, licon[2] + 0.1, licon[3] + 0.1)

    # LOCAL INTERCONNECT
    cell.box("li1", source[0], t.VGND_Y, source[1], span["n"][1] + LI_ENCLOSURE)
    cell.box("li1", source[0], span["p"][0] - LI_ENCLOSURE, source[1], t.VPWR_Y)
    a_pin = (t.track_x(0) - 0.085, 1.25, licon[2] + LI_ENCLOSURE, 1.75)
    cell.box("li1", *a_pin)
    cell.pin("A", "li1", *a_pin, at=(t.track_x(0), t.track_y(4)))
    y_pin = (drain[0], span["n"][0] - LI_ENCLOSURE, t.track_x(2) + 0.09, span["p"][1] + LI_ENCLOSURE)
    cell.box("li1", *y_pin)
    cell.pin("Y", "li1", *y_pin, at=(t.track_x(2), t.track_y(4)))
    return cell
