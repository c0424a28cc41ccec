import klayout.db as db
import pytest

from orcanary import template as t
from orcanary.layout import CellLayout, Devices, contact, gate, nm


def region(cell, name):
    return db.Region(cell.cell.shapes(cell.layer(name))).merged()


def test_an_inverter_places_its_columns_at_the_least_pitch():
    cell = CellLayout("probe", 3)
    devices = Devices(cell, [contact("VGND", "VPWR"), gate("A"), contact("Y", "Y")], x0=0.5, wn=0.65, wp=1.0)
    assert devices.x == [0.5, 0.72, 0.94]
    diffusion = region(cell, "diff")
    assert diffusion.count() == 2
    assert {box.bbox().bottom for box in diffusion.each()} == {nm(t.NDIFF_Y[0]), nm(t.PDIFF_Y[1] - 1.0)}


def test_series_gates_and_a_break_take_their_pitches():
    cell = CellLayout("probe", 6)
    columns = [contact("VGND", "VPWR"), gate("A"), gate("B"), contact("Y", "Y"), contact("VGND", "VPWR"),
               gate("C", length=0.5), contact("Z", "Z")]
    devices = Devices(cell, columns, x0=0.3, wn=0.42, wp=0.42)
    steps = [round(b - a, 3) for a, b in zip(devices.x, devices.x[1:])]
    assert steps == [0.22, 0.36, 0.22, 0.56, 0.395, 0.395]
    assert region(cell, "diff").count() == 4


def test_room_asked_for_is_added_after_the_least_pitch():
    cell = CellLayout("probe", 4)
    columns = [contact("VGND", "VPWR"), gate("A"), contact("Y", "Y")]
    devices = Devices(cell, columns, x0=0.3, wn=0.42, wp=0.42, spacing={2: 0.1})
    assert devices.x == [0.3, 0.52, 0.84]


def test_a_split_gate_leaves_the_channel_open_until_contacted():
    cell = CellLayout("probe", 3)
    Devices(cell, [contact("m", "m"), gate(n="clkn", p="clkp"), contact("VGND", "VPWR")], x0=0.3, wn=0.42, wp=0.42)
    poly = region(cell, "poly")
    assert poly.count() == 2
    middle = db.Region(db.Box(nm(0), nm(1.2), nm(1.0), nm(2.2)))
    assert (poly & middle).is_empty()


def test_contact_columns_take_the_wider_neighbour():
    cell = CellLayout("probe", 4)
    columns = [contact("VGND", "VPWR"), gate("A"), contact("Y", "Y"), gate("B", wn=0.65), contact("VGND", "VPWR")]
    devices = Devices(cell, columns, x0=0.3, wn=0.42, wp=0.42)
    assert devices.span(2, "n") == (t.NDIFF_Y[0], round(t.NDIFF_Y[0] + 0.65, 3))
    assert devices.span(0, "n") == (t.NDIFF_Y[0], round(t.NDIFF_Y[0] + 0.42, 3))


def test_a_gate_with_no_diffusion_on_one_side_is_refused():
    cell = CellLayout("probe", 3)
    with pytest.raises(ValueError, match="from a contact to a contact"):
        Devices(cell, [contact("VGND", "VPWR"), gate("A"), gate("B")], x0=0.3, wn=0.42, wp=0.42)


def test_a_gate_across_a_missing_row_is_refused():
    cell = CellLayout("probe", 3)
    with pytest.raises(ValueError, match="without diffusion"):
        Devices(cell, [contact("VGND", "VPWR"), contact(p="VPWR"), gate("A"), contact("Y", "Y")], x0=0.3, wn=0.42,
                wp=0.42)


def test_series_gates_of_different_widths_are_refused():
    cell = CellLayout("probe", 3)
    columns = [contact("VGND", "VPWR"), gate("A"), gate("B", wn=0.65), contact("Y", "Y")]
    with pytest.raises(ValueError, match="differ in width"):
        Devices(cell, columns, x0=0.3, wn=0.42, wp=0.42)


def test_a_gate_column_needs_a_net():
    with pytest.raises(ValueError, match="needs a net"):
        gate()


def test_a_poly_contact_on_a_contact_column_is_refused():
    cell = CellLayout("probe", 3)
    devices = Devices(cell, [contact("VGND", "VPWR"), gate("A"), contact("Y", "Y")], x0=0.3, wn=0.42, wp=0.42)
    with pytest.raises(ValueError, match="no gate"):
        devices.gate_contact(0, 1.5)


def test_npc_cuts_closer_than_their_spacing_join_into_one_rectangle():
    cell = CellLayout("probe", 3)
    cell.gate_contact(0.5, 1.2)
    cell.gate_contact(0.78, 1.45)
    cell.gate_contact(1.3, 2.4)
    cell.merge_npc()
    cuts = [shape.box for shape in cell.cell.shapes(cell.layer("npc")).each()]
    assert len(cuts) == 2
    assert all(shape.is_box() for shape in cell.cell.shapes(cell.layer("npc")).each())


def test_a_wire_must_be_manhattan():
    cell = CellLayout("probe", 3)
    with pytest.raises(ValueError, match="not Manhattan"):
        cell.wire("li1", (0.2, 0.5), (0.6, 0.9))
    with pytest.raises(ValueError, match="two points"):
        cell.wire("li1", (0.2, 0.5))

