import math

from orcanary import template as t
from orcanary.layout import (CONTACT, DIFF_END, DIFF_ENCLOSURE, LI_ENCLOSURE, LI_SPACE, LI_WIDTH, LICON_TO_GATE,
                              NPC_ENCLOSURE, POLY_CONTACT_TO_NDIFF, POLY_CONTACT_TO_PDIFF, POLY_ENCLOSURE,
                              POLY_ENDCAP, CellLayout)

CELLS = {
    # name: (sites, nfet W, pfet W)
    "xor2_1": (8, 0.65, 1.00),
}

L = t.MIN_L

# Gate columns, left to right. The AOI21 takes the first three and the NOR2 the last two, and the two pfet
# diffusions break between the A columns.
NOR_GATE = 0.66
B_AOI = 1.14
A_AOI = 1.58
A_NOR = 2.58
B_NOR = 3.02

A_CONTACT_X = t.track_x(4)
NOR_DROP_X = (B_AOI + A_AOI) / 2


def left_of(gate):
    x1 = round(gate - L / 2 - LICON_TO_GATE, 3)
    return x1 - CONTACT, x1


def right_of(gate):
    x0 = round(gate + L / 2 + LICON_TO_GATE, 3)
    return x0, x0 + CONTACT


def between(gate0, gate1):
    middle = (gate0 + gate1) / 2
    return round(middle - CONTACT / 2, 3), round(middle + CONTACT / 2, 3)


def centred(x, half):
    return round(x - half, 3), round(x + half, 3)


def gate_contact(cell, x, bottom):
    """A licon on a poly pad at (x, bottom), with its npc left to the caller."""
    x0, x1 = centred(x, CONTACT / 2)
    top = round(bottom + CONTACT, 3)
    cell.box("licon1", x0, bottom, x1, top)
    across, along = POLY_ENCLOSURE
    cell.box("poly", x0 - across, bottom - along, x1 + across, top + along)
    return x0, x1


def draw(name):
    sites, wn, wp = CELLS[name]
    cell = CellLayout(name, sites)
    cell.frame()

    ndiff = (t.NDIFF_Y[0], round(t.NDIFF_Y[0] + wn, 3))
    pdiff = (round(t.PDIFF_Y[1] - wp, 3), t.PDIFF_Y[1])

    # Channel between the diffusions, bottom edges of its li1 tracks
    gate_low = round(ndiff[1] + POLY_CONTACT_TO_NDIFF, 3)
    gate_high = round(pdiff[0] - POLY_CONTACT_TO_PDIFF - CONTACT, 3)
    low = round(gate_low - LI_SPACE - LI_WIDTH, 3)
    pull_up = round(gate_high + CONTACT + LI_SPACE, 3)
    # Rounded up to 10 nm so that the centred contacts stay on the 5 nm grid
    supply_bottom = math.ceil(round((pull_up + LI_WIDTH + LI_SPACE + LI_ENCLOSURE) * 100, 6)) / 100
    if gate_high - gate_low - CONTACT < LI_SPACE or pdiff[1] - DIFF_END - supply_bottom < CONTACT:
        raise ValueError(f"{name}: no room for the routing channel at nfet {wn} and pfet {wp}")

    # DEVICES
    gates = (NOR_GATE, B_AOI, A_AOI, A_NOR, B_NOR)
    edge_left = left_of(NOR_GATE)[0] - DIFF_ENCLOSURE
    edge_right = right_of(B_NOR)[1] + DIFF_ENCLOSURE
    cell.box("diff", edge_left, ndiff[0], edge_right, ndiff[1])
    cell.box("diff", edge_left, pdiff[0], right_of(A_AOI)[1] + DIFF_ENCLOSURE, pdiff[1])
    cell.box("diff", left_of(A_NOR)[0] - DIFF_ENCLOSURE, pdiff[0], edge_right, pdiff[1])
    for x in gates:
        cell.box("poly", x - L / 2, ndiff[0] - POLY_ENDCAP, x + L / 2, pdiff[1] + POLY_ENDCAP)

    # NFET CONTACTS
    ground_span = (ndiff[0] + DIFF_END, ndiff[0] + DIFF_END + CONTACT)
    for x0, x1 in (left_of(NOR_GATE), between(A_AOI, A_NOR), right_of(B_NOR)):
        span = cell.contacts("licon1", x0, x1, *ground_span)
        cell.box("li1", x0, t.VGND_Y, x1, span[1] + LI_ENCLOSURE)
    drain_span = (ndiff[0] + DIFF_END, ndiff[1] - DIFF_END)
    x_drain = between(NOR_GATE, B_AOI)
    nor_drain = between(A_NOR, B_NOR)
    for x0, x1 in (x_drain, nor_drain):
        span = cell.contacts("licon1", x0, x1, *drain_span)
        cell.box("li1", x0, span[0] - LI_ENCLOSURE, x1, low + LI_WIDTH)

    # PFET CONTACTS
    drain_span = (pdiff[0] + DIFF_END, pdiff[1] - DIFF_END)
    drains = {}
    for key, (x0, x1) in (("X", left_of(NOR_GATE)), ("pull_up_left", between(NOR_GATE, B_AOI)),
                          ("pull_up_right", right_of(A_AOI)), ("nor", right_of(B_NOR))):
        span = cell.contacts("licon1", x0, x1, *drain_span)
        drains[key] = (x0, x1, span[1] + LI_ENCLOSURE)
        cell.box("li1", x0, pull_up, x1, span[1] + LI_ENCLOSURE)
    for x0, x1 in (between(B_AOI, A_AOI), left_of(A_NOR)):
        span = cell.contacts("licon1", x0, x1, supply_bottom, pdiff[1] - DIFF_END)
        cell.box("li1", x0, span[0] - LI_ENCLOSURE, x1, t.VPWR_Y)
    left, right = drains["pull_up_left"], drains["pull_up_right"]
    cell.box("li1", left[0], pull_up, right[1], pull_up + LI_WIDTH)

    # GATE CONTACTS
    nor_pad = gate_contact(cell, NOR_GATE, gate_low)
    b_pads = [gate_contact(cell, x, gate_high) for x in (B_AOI, B_NOR)]
    gate_contact(cell, A_CONTACT_X, gate_low)
    cell.box("poly", A_AOI - L / 2, gate_low - POLY_ENCLOSURE[1], A_NOR + L / 2,
             gate_low + CONTACT + POLY_ENCLOSURE[1])
    cell.box("npc", nor_pad[0] - NPC_ENCLOSURE, gate_low - NPC_ENCLOSURE,
             b_pads[1][1] + NPC_ENCLOSURE, gate_high + CONTACT + NPC_ENCLOSURE)

    # Side straps of X (left) and the NOR output (right) clear the gate contacts' li1 by one space.
    x_strap_right = round(nor_pad[0] - LI_ENCLOSURE - LI_SPACE, 3)
    x_strap = (round(x_strap_right - LI_WIDTH, 3), x_strap_right)
    nor_strap_left = round(b_pads[1][1] + LI_ENCLOSURE + LI_SPACE, 3)
    nor_strap = (nor_strap_left, round(nor_strap_left + LI_WIDTH, 3))

    # OUTPUT X
    cell.box("li1", x_strap[0], low, x_drain[1], low + LI_WIDTH)
    cell.box("li1", x_strap[0], low, x_strap[1], drains["X"][2])
    cell.box("li1", x_strap[0], pull_up, drains["X"][1], drains["X"][2])
    cell.pin("X", "li1", x_strap[0], low, x_strap[1], drains["X"][2], at=(t.track_x(0), t.track_y(3)))

    # NOR OUTPUT
    drop = centred(NOR_DROP_X, LI_WIDTH / 2)
    cell.box("li1", nor_pad[0] - LI_ENCLOSURE, gate_low, drop[1], gate_low + CONTACT)
    cell.box("li1", drop[0], low, drop[1], gate_low + CONTACT)
    cell.box("li1", drop[0], low, nor_strap[1], low + LI_WIDTH)
    cell.box("li1", nor_strap[0], low, nor_strap[1], drains["nor"][2])
    cell.box("li1", drains["nor"][0], pull_up, nor_strap[1], drains["nor"][2])

    # INPUTS
    a_pin = (drop[1] + LI_SPACE, gate_low, t.track_x(5) + LI_WIDTH / 2, gate_low + CONTACT)
    cell.box("li1", *a_pin)
    cell.pin("A", "li1", *a_pin, at=(A_CONTACT_X, t.track_y(3)))
    b_pin = (b_pads[0][0] - LI_ENCLOSURE, gate_high, b_pads[1][1] + LI_ENCLOSURE, gate_high + CONTACT)
    cell.box("li1", *b_pin)
    cell.pin("B", "li1", *b_pin, at=(t.track_x(4), t.track_y(4)))
    return cell
