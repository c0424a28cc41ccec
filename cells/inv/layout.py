from orcanary import template as t
from orcanary.layout import LI_ENCLOSURE, CONTACT, CellLayout, Devices, contact, gate

CELLS = {
    # name: (sites, nfet W, pfet W)
    "inv_1": (3, 0.65, 1.00),
}

GATE_X = 0.72
INPUT_CONTACT_X = 0.40
INPUT_CONTACT_Y = 1.50


def draw(name):
    sites, wn, wp = CELLS[name]
    cell = CellLayout(name, sites)
    cell.frame()

    # DEVICES
    columns = [contact("VGND", "VPWR"), gate("A"), contact("Y", "Y")]
    devices = Devices(cell, columns, x0=GATE_X - 0.22, wn=wn, wp=wp)
    devices.gate_contact(1, INPUT_CONTACT_Y, dx=INPUT_CONTACT_X - GATE_X)

    # PINS
    a_pin = (t.track_x(0) - 0.085, 1.25, INPUT_CONTACT_X + CONTACT / 2 + LI_ENCLOSURE, 1.75)
    cell.box("li1", *a_pin)
    cell.pin("A", "li1", *a_pin, at=(t.track_x(0), t.track_y(4)))
    n_pad, p_pad = devices.pad(2, "n"), devices.pad(2, "p")
    y_pin = (n_pad[0], n_pad[1], t.track_x(2) + 0.09, p_pad[3])
    cell.box("li1", *y_pin)
    cell.pin("Y", "li1", *y_pin, at=(t.track_x(2), t.track_y(4)))
    return cell
