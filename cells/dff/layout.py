from orcanary import template as t
from orcanary.layout import CONTACT, LI_ENCLOSURE, CellLayout, Devices, contact, gate, um

CELLS = {
    # name: sites
    "dff_1": 17,
}

WN, WP = 0.42, 0.42
CLOCK_WP = 0.63
OUTPUT_WN, OUTPUT_WP = 0.65, 1.00

# Heights of poly contacts and li1 runs in the channel, bottom to top, and of the poly that carries clkp
# under an output strap
LEVEL_A, LEVEL_B, LEVEL_C, LEVEL_D = 1.08, 1.50, 1.84, 2.18
JOG = 1.55
POLY = 0.15
PIN_Y = t.track_y(4)

# Extra room before a column, where a poly contact or its li1 must clear an output strap or a neighbour's poly
SPACING = {1: 0.02, 3: 0.08, 4: 0.02, 8: 0.18, 9: 0.18, 12: 0.04, 13: 0.12, 14: 0.12, 15: 0.12, 16: 0.18,
           19: 0.04, 20: 0.12, 23: 0.12}
# Poly contacts move sideways off their gate, away from a series neighbour's poly
AWAY = 0.06

def flop_columns():
    return [
        # CLOCK INVERTERS
        contact("clkp", "clkp"),
        gate("clkn", wp=CLOCK_WP),
        contact("VGND", "VPWR"),
        gate("CLK", wp=CLOCK_WP),
        contact("clkn", "clkn"),
        # MASTER
        contact("VGND", "VPWR"),
        gate("D"),
        gate(n="clkn", p="clkp"),
        contact("m", "m"),
        gate(n="clkp", p="clkn"),
        gate("mb"),
        contact("VGND", "VPWR"),
        gate("m"),
        contact("mb", "mb"),
        # SLAVE
        gate(n="clkp", p="clkn"),
        contact("s", "s"),
        gate(n="clkn", p="clkp"),
        gate("sb"),
        contact("VGND", "VPWR"),
        gate("s"),
        contact("sb", "sb"),
        # OUTPUT
        contact("VGND", "VPWR"),
        gate("sb", wn=OUTPUT_WN, wp=OUTPUT_WP),
        contact("Q", "Q"),
    ]


def strap(cell, devices, index):
    """li1 joining a contact column's n and p contacts through the channel."""
    n, p = devices.pad(index, "n"), devices.pad(index, "p")
    cell.box("li1", n[0], n[1], n[2], p[3])


def via(cell, x, y):
    cell.mcon(x, y, along="y")


def pin(cell, name, x, y, reach):
    """An li1 pin over the track point (x, y), widened to reach a box (x0, y0, x1, y1) of its net."""
    half = CONTACT / 2
    shape = (um(min(x - half, reach[0])), um(min(y - half, reach[1])),
             um(max(x + half, reach[2])), um(max(y + half, reach[3])))
    cell.box("li1", *shape)
    cell.pin(name, "li1", *shape, at=(x, y))


def landing(x, y):
    """The li1 of a poly contact drawn along y."""
    return (um(x - CONTACT / 2), um(y - CONTACT / 2 - LI_ENCLOSURE), um(x + CONTACT / 2), um(y + CONTACT / 2 + LI_ENCLOSURE))


def draw(name):
    cell = CellLayout(name, CELLS[name])
    cell.frame()
    flop(cell)
    return cell


def flop(cell, extra=(), spacing=None):
    """The flip-flop from the left edge, with `extra` columns after it; returns the devices."""
    devices = Devices(cell, flop_columns() + list(extra), x0=0.28, wn=WN, wp=WP, spacing=SPACING | (spacing or {}))
    x = devices.x
    for index in (0, 4, 8, 13, 15, 20, 23):
        strap(cell, devices, index)

    # CLOCK INVERTERS
    devices.gate_contact(1, LEVEL_A, dx=0.1, along="y")
    cell.wire("li1", (x[1] + 0.1, LEVEL_A), (x[4], LEVEL_A))
    devices.gate_contact(3, LEVEL_C, dx=-0.1, along="y")
    pin(cell, "CLK", t.track_x(1), PIN_Y, landing(x[3] - 0.1, LEVEL_C))
    via(cell, x[0], LEVEL_D)
    via(cell, x[4], LEVEL_A)

    # MASTER
    devices.gate_contact(6, LEVEL_C, dx=-0.12, along="y")
    pin(cell, "D", t.track_x(3), PIN_Y, landing(x[6] - 0.12, LEVEL_C))
    clocks = [(7, AWAY, LEVEL_A), (7, AWAY, LEVEL_D), (9, -AWAY, LEVEL_A), (9, -AWAY, LEVEL_D)]
    for index, dx, level in clocks:
        devices.gate_contact(index, level, dx=dx, along="y")
        via(cell, x[index] + dx, level)
    cell.wire("poly", (x[7], LEVEL_D), (x[7], JOG), (x[9], JOG), (x[9], LEVEL_A), width=POLY)
    devices.gate_contact(10, LEVEL_D, dx=AWAY)
    devices.gate_contact(12, LEVEL_B, along="y")
    cell.wire("li1", (x[8], LEVEL_B), (x[12], LEVEL_B))
    cell.wire("li1", (x[10] + AWAY, LEVEL_D), (x[13], LEVEL_D))

    # SLAVE
    for index, dx, level in ((14, 0, LEVEL_A), (14, 0, LEVEL_D), (16, -AWAY, LEVEL_A)):
        devices.gate_contact(index, level, dx=dx, along="y")
        via(cell, x[index] + dx, level)
    cell.wire("poly", (x[14], LEVEL_A), (x[14], JOG), (x[16], JOG), (x[16], t.PDIFF_Y[1]), width=POLY)
    devices.gate_contact(17, LEVEL_D, dx=AWAY)
    devices.gate_contact(19, LEVEL_B, along="y")
    cell.wire("li1", (x[15], LEVEL_B), (x[19], LEVEL_B))
    cell.wire("li1", (x[17] + AWAY, LEVEL_D), (x[20], LEVEL_D))

    # OUTPUT
    devices.gate_contact(22, LEVEL_B, along="y")
    cell.wire("li1", (x[20], LEVEL_B), (x[22], LEVEL_B))
    n, p = devices.pad(23, "n"), devices.pad(23, "p")
    pin(cell, "Q", t.track_x(16), PIN_Y, (n[0], n[1], n[2], p[3]))

    # CLOCK LINES
    # clkn and clkp change sides twice: at each pair of opposite clocked gates the poly carries clkp
    # under the output strap and met1 carries clkn over it.
    cell.wire("met1", (x[0], LEVEL_D), (x[7] + AWAY, LEVEL_D))
    cell.wire("met1", (x[4], LEVEL_A), (x[8], LEVEL_A), (x[8], LEVEL_D), (x[14], LEVEL_D))
    cell.wire("met1", (x[9] - AWAY, LEVEL_A), (x[14], LEVEL_A))
    cell.wire("met1", (x[14], LEVEL_D), (x[15], LEVEL_D), (x[15], LEVEL_A), (x[16] - AWAY, LEVEL_A))
    return devices
