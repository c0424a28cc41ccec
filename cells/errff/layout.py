from pathlib import Path

from orcanary import template as t
from orcanary.layout import CONTACT, POLY_ENCLOSURE, CellLayout, contact, family, gate, um

dff = family(Path(__file__).parents[1] / "dff" / "layout.py")

CELLS = {
    # name: sites
    "errff_1": 47,
}

# Each delay inverter is a series pair of dlyinv_2's channel length, so that the delayed clock slows down cold at
# low supply as the ruler does.
DELAY_L, DELAY_WN, DELAY_WP = 0.5, 0.42, 0.9
XOR_WP = 0.63
A, B, C, D = dff.LEVEL_A, dff.LEVEL_B, dff.LEVEL_C, dff.LEVEL_D
# met1 runs under and over everything in the flop: D to the shadow latch, Q to the XOR
LOW, HIGH = 0.70, 2.62
# li1 run above the channel's poly contacts, clear of 0.63 um pfet contacts
TOP = 2.09

FLOP = 0
CHAIN = 24
SHADOW = CHAIN + 11
XOR = SHADOW + 14


def chain_columns():
    def pair(net):
        return [gate(net, length=DELAY_L, wn=DELAY_WN, wp=DELAY_WP)] * 2

    return [
        contact("delay1", "delay1"),
        *pair("clkn"),
        contact("VGND", "VPWR"),
        *pair("delay1"),
        contact("delay2", "delay2"),
        contact("VGND", "VPWR"),
        *pair("delay2"),
        contact("delayed", "delayed"),
    ]


def xor_columns():
    return [
        contact("VGND", "pull_up"),
        gate("Q", wp=XOR_WP),
        contact("nor", "VPWR"),
        gate("shadow_s", wp=XOR_WP),
        contact("VGND", "pull_up"),
        gate("nor", wp=XOR_WP),
        contact("ERR", "ERR"),
        contact("ERR", "nor"),
        gate("shadow_s", wp=XOR_WP),
        gate("Q", wp=XOR_WP),
        contact("VGND", "VPWR"),
    ]


# Extra room before a column: the latches' own, and more where D drops to its met1 run and where the XOR's
# poly contacts clear their neighbours.
SPACING = {
    5: 0.48,
    **{SHADOW + index: value for index, value in dff.SPACING.items() if index <= 13},
    SHADOW + 5: 0.2,
    XOR + 5: 0.16,
    XOR + 8: 0.1,
}


def drop(cell, x, top):
    """li1 from a data landing's height down to the low met1 run, with its mcon."""
    half = CONTACT / 2
    cell.box("li1", um(x - half), um(LOW - half), um(x + half), um(top))
    cell.mcon(x, LOW, along="x")


def pair_contact(cell, devices, index, y):
    """One poly contact between a series pair of gates at height y, with poly joining both; returns its x."""
    left, right = devices.columns[index], devices.columns[index + 1]
    x = um((devices.x[index] + devices.x[index + 1]) / 2)
    along = CONTACT / 2 + POLY_ENCLOSURE[1]
    cell.box("poly", um(devices.x[index] - left.length / 2), um(y - along),
             um(devices.x[index + 1] + right.length / 2), um(y + along))
    cell.gate_contact(x, y, "y")
    return x


def draw(name):
    cell = CellLayout(name, CELLS[name])
    cell.frame()
    shadow = (dff.clock_columns("delayed", "dclkn", "dclkp")
              + dff.latch_columns("D", "dclkn", "dclkp", "shadow", "shadow_s"))
    devices = dff.flop(cell, extra=chain_columns() + shadow + xor_columns(), spacing=SPACING)
    x = devices.x

    # D TO THE SHADOW LATCH
    data_x = t.track_x(3)
    drop(cell, data_x, dff.PIN_Y)

    # DELAY CHAIN
    for index in (CHAIN, CHAIN + 6, CHAIN + 10):
        dff.strap(cell, devices, index)
    clkn_x = pair_contact(cell, devices, CHAIN + 1, A)
    dff.via(cell, clkn_x, A)
    cell.wire("met1", (x[16] - dff.AWAY, A), (clkn_x, A))
    for output, index in ((CHAIN, CHAIN + 4), (CHAIN + 6, CHAIN + 8)):
        cell.wire("li1", (x[output], B), (pair_contact(cell, devices, index, B), B))

    # SHADOW LATCH
    dff.front(cell, devices, SHADOW, onward=False)
    # The delayed clock reaches its inverter over the dclkp strap, its mcon low on the landing so that its
    # met1 clears the dclkp run above.
    clock_x, clock_y = x[SHADOW + 3] - 0.1, C - 0.08
    dff.via(cell, x[CHAIN + 10], B)
    dff.via(cell, clock_x, clock_y)
    cell.wire("met1", (x[CHAIN + 10], B), (clock_x, B))
    cell.wire("met1", (clock_x, B), (clock_x, clock_y), width=0.23)
    shadow_drop = um((x[SHADOW + 4] + x[SHADOW + 5]) / 2)
    cell.wire("li1", (shadow_drop, C), (x[SHADOW + 6] - 0.12, C))
    drop(cell, shadow_drop, C)
    cell.wire("met1", (data_x, LOW), (shadow_drop, LOW))

    # XOR
    x = x[XOR:]
    for index in (0, 4):
        pad = devices.pad(XOR + index, "p")
        cell.box("li1", pad[0], um(TOP - 0.085), pad[2], pad[3])
    cell.wire("li1", (x[0], TOP), (x[4], TOP))
    dff.strap(cell, devices, XOR + 6)
    n6, n7 = devices.pad(XOR + 6, "n"), devices.pad(XOR + 7, "n")
    cell.box("li1", n6[0], n6[1], n7[2], n6[3])
    # S
    devices.gate_contact(XOR + 3, B, along="y")
    cell.wire("li1", (devices.x[SHADOW + 13], B), (x[3], B))
    devices.gate_contact(XOR + 8, A, dx=-dff.AWAY, along="y")
    for at in ((x[3], B), (x[8] - dff.AWAY, A)):
        dff.via(cell, *at)
    cell.wire("met1", (x[3], B), (x[8] - dff.AWAY, B), (x[8] - dff.AWAY, A))
    # nor
    n2 = devices.pad(XOR + 2, "n")
    cell.box("li1", n2[0], n2[1], n2[2], um(A + 0.085))
    devices.gate_contact(XOR + 5, A, dx=-0.12, along="y")
    cell.wire("li1", (x[2], A), (x[5] - 0.12, A))
    # The NOR output crosses under the ERR strap on poly to a contact beside its pfet drain.
    cell.box("poly", um(x[5] - 0.075), um(C - 0.165), um(x[7] - 0.1 + 0.135), um(C + 0.165))
    cell.gate_contact(um(x[7] - 0.1), C, along="y")
    p7 = devices.pad(XOR + 7, "p")
    nor_landing = dff.landing(um(x[7] - 0.1), C)
    cell.box("li1", nor_landing[0], nor_landing[1], p7[2], p7[1] + 0.01)
    # Q
    dff.via(cell, devices.x[23], HIGH)
    devices.gate_contact(XOR + 1, A, dx=-0.12, along="y")
    devices.gate_contact(XOR + 9, B, dx=dff.AWAY, along="y")
    for at in ((x[1] - 0.12, A), (x[9] + dff.AWAY, B)):
        dff.via(cell, *at)
    cell.wire("met1", (devices.x[23], HIGH), (x[9] + dff.AWAY, HIGH), (x[9] + dff.AWAY, B))
    cell.wire("met1", (x[1] - 0.12, HIGH), (x[1] - 0.12, A))

    # ERR
    track = round((x[6] - t.TRACK_X0) / t.TRACK_X_PITCH)
    dff.pin(cell, "ERR", t.track_x(track), t.track_y(1), (n6[0], n6[1], n6[2], devices.pad(XOR + 6, "p")[3]),
            solid=False)
    return cell
