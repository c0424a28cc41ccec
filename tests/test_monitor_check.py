import os
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from orcanary import cli
from orcanary import layout as gds_layout
from orcanary.monitor import check, row

ROOT = Path(__file__).resolve().parents[1]
CASES = {case["name"]: case for case in tomllib.loads((ROOT / "tests/cases/monitor_check.toml").read_text())["case"]}
LAYERS = {**check.LAYERS, "via": (68, 44)}
ENDLIB = bytes.fromhex("00040400")


# DRAWING A CASE
def draw(case, folder, reverse=False):
    path = Path(folder, "case.oas" if case.get("format") == "oasis" else "case.gds")
    if case.get("damage") == "missing":
        return path
    layout = db.Layout()
    layout.dbu = case.get("dbu", gds_layout.DBU)

    def unit(value):
        return round(value / layout.dbu)

    def put(cell, shape, each):
        inserted = cell.shapes(layout.layer(*LAYERS[each["layer"]])).insert(shape)
        if "net" in each:
            inserted.set_property(check.NET, each["net"])

    top = layout.create_cell(case.get("top", check.TOP))
    rectangles = case["rectangles"][::-1] if reverse else case["rectangles"]
    for each in rectangles:
        put(top, db.Box(*map(unit, each["corners"])), each)
    for each in case.get("polygons", []):
        put(top, db.Polygon([db.Point(unit(x), unit(y)) for x, y in each["points"]]), each)
    for each in case.get("paths", []):
        put(top, db.Path([db.Point(unit(x), unit(y)) for x, y in each["points"]], unit(each["width"])), each)
    if "child" in case:
        child = layout.create_cell("child")
        for each in case["child"]:
            put(child, db.Box(*map(unit, each["corners"])), each)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    if path.suffix == ".oas":
        return path

    # DAMAGE
    data = path.read_bytes()
    assert data.endswith(ENDLIB)
    if case.get("damage") == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif case.get("damage") == "no_endlib":
        path.write_bytes(data[:-len(ENDLIB)])
    return path


def held(case, fault):
    """Whether the witness point printed in a fault lies strictly inside a grown rectangle of each net."""
    x, y = (round(float(value) * 2000) for value in re.search(r"at \(([-\d.]+), ([-\d.]+)\) um", fault.text).groups())
    space = check.SPACING[fault.query]["nm"]
    found = set()
    for each in case["rectangles"]:
        if each["layer"] == fault.query and each.get("net") in fault.nets:
            left, bottom, right, top = (round(value * 2000) for value in each["corners"])
            if left - space < x < right + space and bottom - space < y < top + space:
                found.add(each["net"])
    return found == set(fault.nets)


# CASES
ORDERED = [pytest.param(case, reverse, id=f"{name}, {'reversed' if reverse else 'as listed'}")
           for name, case in CASES.items() if "error" not in case for reverse in (False, True)]
FAILING = [pytest.param(case, id=name) for name, case in CASES.items() if "error" in case]


@pytest.mark.parametrize("case, reverse", ORDERED)
def test_case(case, reverse, tmp_path):
    report = check.check(draw(case, tmp_path, reverse), rlimit=case.get("rlimit", check.RLIMIT))
    assert report.spread_nm == round(case["spread"] * 1000)
    assert sorted((fault.query, fault.kind, *fault.nets) for fault in report.faults) == sorted(
        tuple(each) for each in case["faults"])
    assert list(report.undecided) == case.get("undecided", [])
    for fault in report.faults:
        if fault.query in check.SPACING:
            assert held(case, fault), fault.text


@pytest.mark.parametrize("case", FAILING)
def test_a_bad_input_fails(case, tmp_path):
    with pytest.raises((OSError, ValueError), match=re.escape(case["error"])):
        check.check(draw(case, tmp_path), rlimit=case.get("rlimit", check.RLIMIT))


# LENGTHS AGAINST THE CASE
def test_tap_lengths_are_the_cases_segments(tmp_path):
    path = draw(CASES["spread 0.47 um over met2 and met3"], tmp_path)
    # r0.tap_1: 1.00 um of met2 and 1.00 um of met3, its pad, met1 and met4 counting nothing
    assert check.tap_lengths_nm(path) == {"r0.tap_1": 2000, "r0.tap_2": 2470}


def test_a_four_point_polygon_reads_as_its_rectangle(tmp_path):
    path = draw(CASES["tap net drawn as a four-point polygon, in OASIS"], tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    drawn = layout.top_cell().shapes(layout.find_layer(*check.LAYERS["met2"]))
    # one box, one polygon
    assert sorted((shape.is_box(), shape.is_polygon()) for shape in drawn.each()) == [(False, True), (True, False)]
    assert sorted(check.read(path), key=lambda shape: shape.net) == [
        check.Shape("met2", "r0.tap_1", -70, -70, 2070, 70), check.Shape("met2", "r0.tap_2", -70, 1930, 2540, 2070)]


def test_a_segment_is_its_rectangle_less_its_width():
    assert check.Shape("met2", "n", -70, -70, 1070, 70).length() == 1000
    assert check.Shape("met3", "n", 850, -150, 1150, 1150).length() == 1000
    assert check.Shape("met2", "n", 0, 0, 160, 160).length() == 0


def test_tap_nets_run_by_row_and_tap():
    nets = ["CLK", "r1.tap_2", "r0.tap_10", "r1.tap_1", "ERR[3]"] + [f"r0.tap_{k}" for k in range(1, 10)]
    nets += [f"r1.tap_{k}" for k in range(3, 11)]
    found = check.tap_nets(nets)
    assert found[:2] == ["r0.tap_1", "r0.tap_2"] and found[9:12] == ["r0.tap_10", "r1.tap_1", "r1.tap_2"]
    assert len(found) == 20


# RULES FROM THE KIT
def test_the_spacing_rules_are_the_kit_decks():
    text = Path(os.environ["PDK_ROOT"], check.DECK).read_text()
    for layer, spacing in check.SPACING.items():
        stated = re.findall(rf'\.space\(([\d.]+), euclidian\)\.output\("{re.escape(spacing["rule"])}"', text)
        assert [round(float(each) * 1000) for each in stated] == [spacing["nm"]], layer


def test_an_rlimit_of_zero_is_refused(tmp_path):
    # z3 would take 0 as no limit
    with pytest.raises(ValueError, match="positive resource count"):
        check.check(draw(CASES["spread 0.49 um"], tmp_path), rlimit=0)


# COMMAND
def command(path, *options):
    return ["monitor", "check", str(path), *options]


def test_the_command_on_a_clean_case(tmp_path, capsys):
    path = draw(CASES["spread 0.47 um over met2 and met3"], tmp_path)
    assert cli.main(command(path)) == 0
    captured = capsys.readouterr()
    assert captured.out == "shapes = 8\ntap_nets = 2\nlength_spread_um = 0.47\n"
    assert captured.err == ""


def test_the_command_prints_each_witness(tmp_path, capsys):
    path = draw(CASES["a fault in every query"], tmp_path)
    assert cli.main(command(path)) == 1
    captured = capsys.readouterr()
    lines = dict(line.split(" = ", 1) for line in captured.out.splitlines())
    assert lines["length_spread_um"] == "0.49"
    assert lines["length_fault"] == ("r0.tap_2 2.490 um and r0.tap_1 2.000 um differ by 0.490 um, over one track "
                                     "of 0.480 um")
    assert lines["met1_fault"].startswith("short between VGND and VPWR at (")
    assert lines["met2_fault"].startswith("spacing between CLK and r0.tap_2, 0.130 um apart against m2.2 0.140 um")
    assert lines["met3_fault"].startswith("spacing between ERR[0] and ERR[1], 0.290 um apart against m3.2 0.300 um")
    assert lines["met4_fault"].startswith("short between ERR[1] and r0.tap_1 at (")
    assert captured.err == f"orcanary check: {path}: 5 of 5 queries found a fault\n"


def test_the_command_fails_on_an_undecided_query(tmp_path, capsys):
    path = draw(CASES["rlimit of 1"], tmp_path)
    assert cli.main(command(path, "--rlimit", "1")) == 1
    captured = capsys.readouterr()
    assert "length_spread_um = 0.47\n" in captured.out and "_fault" not in captured.out
    assert captured.err.startswith(f"orcanary check: {path}: z3 left met1 spacing, met2 spacing, met3 spacing, "
                                   "met4 spacing, tap length undecided at rlimit 1 (")


def test_the_command_fails_on_a_missing_gds(tmp_path, capsys):
    assert cli.main(command(tmp_path / "monitor_8x4.gds")) == 1
    assert capsys.readouterr().err == f"orcanary check: no GDS at {tmp_path / 'monitor_8x4.gds'}\n"


def test_the_command_reads_the_named_top_cell(tmp_path, capsys):
    path = draw({**CASES["spread 0.49 um"], "top": "monitor_2x2"}, tmp_path)
    assert cli.main(command(path, "--top", "monitor_2x2")) == 1
    assert "length_fault = r0.tap_2" in capsys.readouterr().out


# A MACRO'S WORTH OF SHAPES
def macro(folder, banks, under_nm=0):
    """Four layers of 400 shapes a bank, every pair of nets exactly at the layer's spacing but for the last pair,
    which is `under_nm` closer. A bank holds 4 rows of 8 tap nets, all of one length, and 48 ERR nets."""
    layout = db.Layout()
    layout.dbu = gds_layout.DBU
    top = layout.create_cell(check.TOP)
    for layer, (number, datatype) in check.LAYERS.items():
        space = check.SPACING[layer]["nm"]
        width, pad = space, space + 120  # the least width equals the spacing on these four layers
        shapes = top.shapes(layout.layer(number, datatype))
        for bank in range(banks):
            nets = [f"r{row}.tap_{k}" for row in range(4 * bank, 4 * bank + 4) for k in range(1, 9)]
            nets += [f"ERR[{k}]" for k in range(48 * bank, 48 * bank + 48)]
            base = bank * (9000 + pad + space)
            for index, net in enumerate(nets):
                last = bank == banks - 1 and index == len(nets) - 1
                x = index * (pad + space) - (under_nm if last else 0)
                boxes = [db.Box(x - width // 2, base + y - width // 2, x + width // 2, base + y + 3000 + width // 2)
                         for y in (0, 3000, 6000)]
                boxes += [db.Box(x - pad // 2, base + y - pad // 2, x + pad // 2, base + y + pad // 2)
                          for y in (0, 9000)]
                for box in boxes:
                    shapes.insert(box).set_property(check.NET, net)
    path = Path(folder, "macro.gds")
    layout.write(str(path))
    return path


def test_the_default_rlimit_decides_a_macro(tmp_path):
    # two banks are 800 shapes a layer, as many as the 8x4 macro has on met2
    report = check.check(macro(tmp_path, 2))
    assert (report.shapes, len(report.taps), report.spread_nm) == (3200, 64, 0)
    assert report.faults == [] and report.undecided == {}


def test_one_pair_1_nm_close_in_a_macro_is_found(tmp_path):
    report = check.check(macro(tmp_path, 1, under_nm=1))
    assert sorted(fault.query for fault in report.faults) == sorted(check.SPACING)
    assert {fault.nets for fault in report.faults} == {("ERR[46]", "ERR[47]")}


# EXTRACTED LOADS
NETLIST = ROOT / "tests/cases/monitor_check/one_tap.spice"


def netlist(folder, damage=lambda text: text):
    path = Path(folder, "monitor_8x4.spice")
    path.write_text(damage(NETLIST.read_text()))
    return path


def test_a_tap_capacitor_is_read_in_ff(tmp_path):
    assert check.tap_capacitance(netlist(tmp_path)) == {"r0.tap_1": 1.0}


def test_a_capacitor_continued_on_the_next_line_is_read(tmp_path):
    path = netlist(tmp_path, lambda text: text.replace("C0 r0_tap_1 VGND 1e-15", "C0 r0_tap_1\n+ VGND 1e-15"))
    assert check.tap_capacitance(path) == {"r0.tap_1": 1.0}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("C0 r0_tap_1 VGND", "C0 CLK VGND"), "no capacitor on a tap net"),
    (lambda text: text.replace("1e-15", "one"), "unreadable capacitor 'C0 r0_tap_1 VGND one'"),
    (lambda text: text.replace(" 1e-15", ""), "unreadable capacitor 'C0 r0_tap_1 VGND'"),
    (lambda text: text.replace(".subckt monitor_8x4", ".subckt monitor_2x2"), "no .subckt monitor_8x4"),
    (lambda text: text.replace("\n.ends", "C1 r0_tap_3 VGND 1e-15\n.ends"),
     "monitor_8x4.spice: row 0 has no tap net r0.tap_2"),
])
def test_a_garbled_netlist_fails(damage, message, tmp_path):
    with pytest.raises(ValueError, match=re.escape(message)):
        check.tap_capacitance(netlist(tmp_path, damage))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist at"):
        check.tap_capacitance(tmp_path / "monitor_8x4.spice")


# LINE PARASITICS
# One row of three taps behind one untapped stage, with leaf cells whose pins hold round figures.
LINE = """.subckt monitor_8x4 CLK VGND VPWR
C0 r0_launched r0_delay_1 0.3e-15
C1 r0_launched VGND 3e-15
C2 r0_delay_1 r0_tap_1 0.5e-15
C3 r0_delay_1 VGND 2e-15
C4 r0_tap_1 r0_tap_2 1.2e-15
C5 r0_tap_2 r0_tap_3 0.8e-15
C6 r0_tap_1 VGND 10e-15
C7 r0_tap_2 VGND 10e-15
C8 r0_tap_3 VGND 7e-15
C9 r0_tap_1 CLK 1.05e-15
C10 r0_tap_2 CLK 0.85e-15
.ends
"""
LEAVES = {
    "dlyinv_2": ".subckt dlyinv_2 A VGND VNB VPB VPWR Y\nC0 A Y 0.1e-15\nC1 A VGND 0.4e-15\nC2 Y VGND 0.2e-15\n.ends\n",
    "errff_1": ".subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q\nC0 D CLK 0.05e-15\nC1 D VGND 3.95e-15\n.ends\n",
    "dff_1": ".subckt dff_1 CLK D VGND VNB VPB VPWR Q\nC0 Q VGND 0.3e-15\n.ends\n",
    "inv_1": ".subckt inv_1 A VGND VNB VPB VPWR Y\nC0 A VGND 0.4e-15\n.ends\n",
}


def parasitics(tmp_path, damage=lambda text: text, leaves=LEAVES):
    (tmp_path / "monitor_8x4.spice").write_text(damage(LINE))
    for cell, text in leaves.items():
        (tmp_path / f"{cell}.spice").write_text(text)
    return check.line_parasitics(tmp_path / "monitor_8x4.spice", tmp_path, row.Row(taps=3, offset=1))


def test_the_line_parasitics_are_the_macros_less_the_leaf_pins(tmp_path):
    found = parasitics(tmp_path)
    # pins: A 0.5, Y 0.3, D 4.0, Q 0.3, the inverter's A 0.4 fF
    assert found["tap_wire"] == pytest.approx(7 + 0.8 - 0.3 - 4.0)
    assert found["link_wire"] == pytest.approx(((10 + 1.2 + 1.05 + 0.5) + (10 + 1.2 + 0.8 + 0.85)) / 2 - 4.8 - 3.5)
    assert found["untapped_wire"] == pytest.approx(2 + 0.3 + 0.5 - 0.8)
    assert found["launched_wire"] == pytest.approx(3 + 0.3 - 1.2)
    assert found["tap_coupling"] == pytest.approx((1.1 + 0.7) / 2)
    assert found["untapped_coupling"] == pytest.approx((0.2 + 0.4) / 2)
    assert found["link_clock_coupling"] == pytest.approx((1.0 + 0.8) / 2)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("C5 r0_tap_2 r0_tap_3", "C5 r0_tap_2 VGND"), "no capacitor from r0_tap_2 to r0_tap_3"),
    (lambda text: text.replace("C0 r0_launched", "C0 r0_toggle"), "no capacitor from r0_launched to r0_delay_1"),
    (lambda text: text.replace("r0_launched", "r0_toggle"), "no capacitor on r0_launched"),
    (lambda text: text.replace("0.8e-15", "0.8f F"), "unreadable capacitor 'C5 r0_tap_2 r0_tap_3 0.8f F'"),
])
def test_a_missing_or_garbled_macro_capacitor_fails(damage, message, tmp_path):
    with pytest.raises(ValueError, match=re.escape(message)):
        parasitics(tmp_path, damage)


@pytest.mark.parametrize("cell, damage, message", [
    ("dlyinv_2", lambda text: text.replace("C0 A Y", "C0 A VGND"), "no capacitor from A to Y"),
    ("dff_1", lambda text: text.replace("C0 Q", "C0 D"), "no capacitor on Q"),
    ("inv_1", lambda text: text.replace(".subckt inv_1", ".subckt inv_2"), "no .subckt inv_1"),
])
def test_a_leaf_without_its_pin_fails(cell, damage, message, tmp_path):
    leaves = {**LEAVES, cell: damage(LEAVES[cell])}
    with pytest.raises(ValueError, match=re.escape(message)):
        parasitics(tmp_path, leaves=leaves)


def test_a_missing_leaf_fails(tmp_path):
    leaves = {cell: text for cell, text in LEAVES.items() if cell != "errff_1"}
    with pytest.raises(FileNotFoundError, match="errff_1.spice"):
        parasitics(tmp_path, leaves=leaves)


def test_the_wires_command_prints_the_row_block_and_names_a_stale_row(tmp_path, capsys):
    parasitics(tmp_path)
    description = tmp_path / "row.toml"
    description.write_text("taps = 3\noffset = 1\ntap_wire_ff = 3.5\nlink_wire_ff = 4.5\nuntapped_wire_ff = 2.0\n"
                           "launched_wire_ff = 2.1\ntap_coupling_ff = 0.9\nuntapped_coupling_ff = 0.3\n"
                           "link_clock_coupling_ff = 0.85\n")
    arguments = ["monitor", "wires", "--netlist", str(tmp_path / "monitor_8x4.spice"), "--cells", str(tmp_path),
                 "--row", str(description)]
    assert cli.main(arguments) == 0
    out = capsys.readouterr().out
    assert "tap_wire_ff = 3.50\nlink_wire_ff = 4.50\n" in out and "link_clock_coupling_ff = 0.90\n" in out
    assert "differs by more than 0.02 fF on link_clock_coupling_ff (0.85 there)" in out
    description.write_text(description.read_text().replace("0.85", "0.9"))
    assert cli.main(arguments) == 0
    assert "holds these within 0.02 fF" in capsys.readouterr().out
