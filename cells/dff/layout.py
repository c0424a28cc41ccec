import math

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
PIN_Y = t.track_y(4)

# Extra room before a column, where a poly contact or its li1 must clear an output strap or a neighbour's poly
SPACING = {1: 0.02, 3: 0.08, 4: 0.02, 8: 0.18, 9: 0.18, 12: 0.04, 13: 0.12, 14: 0.12, 15: 0.12, 16: 0.18,
           19: 0.04, 20: 0.12, 23: 0.12}
# Poly contacts move sideways off their gate, away from a series neighbour's poly
AWAY = 0.06

def clock_columns(clock, n, p):
    """Two inverters: n = !clock, p = !n."""
    return [
        contact(p, p),
        gate(n, wp=CLOCK_WP),
        contact("VGND", "VPWR"),
        gate(clock, wp=CLOCK_WP),
        contact(n, n),
    ]


def latch_columns(data, n, p, node, inverse):
    """A latch open while the gates that n drives are high: node = !data, held through inverse."""
    return [
        contact("VGND", "VPWR"),
        gate(data),
        gate(n=n, p=p),
        contact(node, node),
        gate(n=p, p=n),
        gate(inverse),
        contact("VGND", "VPWR"),
        gate(node),
        contact(inverse, inverse),
    ]


def flop_columns():
    return clock_columns("CLK", "clkn", "clkp") + latch_columns("D", "clkn", "clkp", "m", "mb") + [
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


def pin(cell, name, x, y, reach, solid=True):
    """An li1 pin over the track point (x, y) that reaches a box (x0, y0, x1, y1) of its net.

    A solid pin fills the bounding box of the two; otherwise the square over the point is added to the box.
    """
    half = CONTACT / 2
    square = (um(x - half), um(y - half), um(x + half), um(y + half))
    if solid:
        square = (min(square[0], reach[0]), min(square[1], reach[1]),
                  max(square[2], reach[2]), max(square[3], reach[3]))
    else:
        cell.box("li1", *reach)
    cell.box("li1", *square)
    cell.pin(name, "li1", *square, at=(x, y))


def landing(x, y):
    """The li1 of a poly contact drawn along y."""
    half = CONTACT / 2
    return um(x - half), um(y - half - LI_ENCLOSURE), um(x + half), um(y + half + LI_ENCLOSURE)


def draw(name):
    cell = CellLayout(name, CELLS[name])
    cell.frame()
    flop(cell)
    return cell


def flop(cell, extra=(), spacing=None):
    """The flip-flop from the left edge, with `extra` columns after it; returns the devices."""
    devices = Devices(cell, flop_columns() + list(extra), x0=0.28, wn=WN, wp=WP, spacing=SPACING | (spacing or {}))
    x = devices.x
    clock, data = front(cell, devices, 0)
    pin(cell, "CLK", t.track_x(1), PIN_Y, clock)
    pin(cell, "D", t.track_x(3), PIN_Y, data)

    # SLAVE
    for index in (15, 20, 23):
        strap(cell, devices, index)
    for index, dx, level in ((14, 0, LEVEL_A), (14, 0, LEVEL_D), (16, -AWAY, LEVEL_A)):
        devices.gate_contact(index, level, dx=dx, along="y")
        via(cell, x[index] + dx, level)
    cell.wire("poly", (x[14], LEVEL_A), (x[14], JOG), (x[16], JOG), (x[16], t.PDIFF_Y[1]), width=t.MIN_L)
    devices.gate_contact(17, LEVEL_D, dx=AWAY)
    devices.gate_contact(19, LEVEL_B, along="y")
    cell.wire("li1", (x[15], LEVEL_B), (x[19], LEVEL_B))
    cell.wire("li1", (x[17] + AWAY, LEVEL_D), (x[20], LEVEL_D))
    cell.wire("met1", (x[9] - AWAY, LEVEL_D), (x[14], LEVEL_D))
    cell.wire("met1", (x[9] - AWAY, LEVEL_A), (x[14], LEVEL_A))
    cell.wire("met1", (x[14], LEVEL_D), (x[15], LEVEL_D), (x[15], LEVEL_A), (x[16] - AWAY, LEVEL_A))

    # OUTPUT
    devices.gate_contact(22, LEVEL_B, along="y")
    cell.wire("li1", (x[20], LEVEL_B), (x[22], LEVEL_B))
    n, p = devices.pad(23, "n"), devices.pad(23, "p")
    track = math.ceil((x[23] - t.TRACK_X0) / t.TRACK_X_PITCH)
    pin(cell, "Q", t.track_x(track), PIN_Y, (n[0], n[1], n[2], p[3]), solid=False)
    return devices


def front(cell, devices, base, onward=True):
    """Wires of the clock inverters and the latch after them, from column `base` on.

    With `onward`, the second clock also leaves the latch's hold gate on met1 for a slave. Returns the li1
    landings of the clock input and the data input.
    """
    x = devices.x[base:]
    for index in (0, 4, 8, 13):
        strap(cell, devices, base + index)

    # CLOCK INVERTERS
    devices.gate_contact(base + 1, LEVEL_A, dx=0.1, along="y")
    cell.wire("li1", (x[1] + 0.1, LEVEL_A), (x[4], LEVEL_A))
    devices.gate_contact(base + 3, LEVEL_C, dx=-0.1, along="y")
    via(cell, x[0], LEVEL_D)
    via(cell, x[4], LEVEL_A)

    # LATCH
    devices.gate_contact(base + 6, LEVEL_C, dx=-0.12, along="y")
    clocks = [(7, AWAY, LEVEL_A), (7, AWAY, LEVEL_D), (9, -AWAY, LEVEL_A), (9, -AWAY, LEVEL_D)]
    for index, dx, level in clocks:
        devices.gate_contact(base + index, level, dx=dx, along="y")
        if onward or (index, level) != (9, LEVEL_A):
            via(cell, x[index] + dx, level)
    cell.wire("poly", (x[7], LEVEL_D), (x[7], JOG), (x[9], JOG), (x[9], LEVEL_A), width=t.MIN_L)
    devices.gate_contact(base + 10, LEVEL_D, dx=AWAY)
    devices.gate_contact(base + 12, LEVEL_B, along="y")
    cell.wire("li1", (x[8], LEVEL_B), (x[12], LEVEL_B))
    cell.wire("li1", (x[10] + AWAY, LEVEL_D), (x[13], LEVEL_D))

    # CLOCK LINES
    # The two clocks change sides at each pair of opposite clocked gates: a poly jog carries the second clock
    # under the output strap between them, and met1 carries the first over it.
    cell.wire("met1", (x[0], LEVEL_D), (x[7] + AWAY, LEVEL_D))
    cell.wire("met1", (x[4], LEVEL_A), (x[8], LEVEL_A), (x[8], LEVEL_D), (x[9] - AWAY, LEVEL_D))
    return landing(x[3] - 0.1, LEVEL_C), landing(x[6] - 0.12, LEVEL_C)
