import os

import pytest

from conftest import ROOT
from orcanary import compare, library
from orcanary.characterise import function

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT = library.corner(ROOT, "tt")
INVERTER = ".subckt {name} A VGND VNB VPB VPWR Y\n.ends\n"


def netlists(tmp_path, names):
    for name in names:
        (tmp_path / f"{name}.spice").write_text(INVERTER.format(name=name))
    return tmp_path


def inverter_pair(tmp_path):
    folder = netlists(tmp_path, ["inv_1", "sky130_fd_sc_hd__inv_1"])
    return compare.Pair("inv_1", "inv_1", TT, folder, tmp_path / "header.spice")


# CELLS
def test_kit_cells_are_named_in_full():
    cells = compare.kit_cells()
    assert "sky130_fd_sc_hd__dlxtn_1" in cells and "sky130_fd_sc_hd__clkinvlp_2" in cells
    assert all(cell.startswith("sky130_fd_sc_hd__") for cell in cells)


def test_every_partner_is_a_kit_cell():
    areas = compare.kit_areas(PDK_ROOT)
    assert all(cell in areas for cell in compare.kit_cells())
    assert areas["sky130_fd_sc_hd__inv_1"] == pytest.approx(1.38 * 2.72)


def test_unknown_kit_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(compare.PARTNERS, "inv_1", {"simulated": ["nokit"], "area": ["nokit"]})
    with pytest.raises(KeyError, match="sky130_fd_sc_hd__nokit is not a cell of the kit's LEF"):
        compare.run(ROOT, PDK_ROOT, tmp_path, tmp_path, ["tt"], tmp_path / "compare.rst", 1)
    assert not (tmp_path / "compare.rst").exists()


def test_missing_extracted_netlist_fails(tmp_path):
    folder = netlists(tmp_path, ["inv_1"])
    with pytest.raises(FileNotFoundError, match="no netlist of sky130_fd_sc_hd__inv_1 .* signoff extract"):
        compare.Pair("inv_1", "inv_1", TT, folder, tmp_path / "header.spice")


def test_cells_with_other_ports_fail(tmp_path):
    folder = netlists(tmp_path, ["inv_1"])
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(ValueError, match="has ports"):
        compare.Pair("inv_1", "inv_1", TT, folder, tmp_path / "header.spice")


def test_errff_area_is_set_beside_three_kit_cells(tmp_path):
    (tmp_path / "errff_1.lef").write_text("MACRO errff_1\n  SIZE 22.560 BY 3.330 ;\nEND errff_1\n")
    areas = {compare.kit_name(name): 10.0 for name in ("dfxtp_1", "dlxtn_1", "xor2_1")}
    assert compare.area_row("errff_1", tmp_path, areas) == (pytest.approx(22.56 * 3.33), 30.0)


# READING NGSPICE
def output(pair, arcs, garble=False, drop=None):
    lines = [f"leak {n} 1e-10 2e-10" for n in range(2)]
    for number, arc in enumerate(arcs):
        for side in range(len(arc["sides"])):
            for i in range(3):
                for j in range(3):
                    values = [4e-11, 3e-11, 2e-11, 2e-11, 1e-14, 1e-14, -2e-15, 2e-15] * 2
                    lines.append(f"arc {number} {side} {i} {j} " + " ".join(f"{v:g}" for v in values))
    if garble:
        lines[3] = lines[3].replace("4e-11", "forty")
    if drop is not None:
        del lines[drop]
    return "\n".join(lines + ["done"]) + "\n"


def test_figures_of_both_cells_are_read(tmp_path):
    pair = inverter_pair(tmp_path)
    arcs = function.arcs("Y", "!A", ["A"])
    leak, points = compare.read_combinational(output(pair, arcs), pair, arcs, ["A"])
    figures = compare.combinational_figures(pair, arcs, ["A"], leak, points)
    assert figures[("A", "Y", "fall", 1, 1)]["ours"]["delay"] == pytest.approx(40)
    assert figures[("leakage",)] == {"ours": pytest.approx(0.1), "kit": pytest.approx(0.2)}
    assert figures[("capacitance", "A")]["kit"] == pytest.approx(2e-15 / 1.8 * 1e15)


def test_garbled_output_fails(tmp_path):
    pair = inverter_pair(tmp_path)
    arcs = function.arcs("Y", "!A", ["A"])
    with pytest.raises(ValueError, match="unreadable ngspice line"):
        compare.read_combinational(output(pair, arcs, garble=True), pair, arcs, ["A"])


def test_missing_point_fails(tmp_path):
    pair = inverter_pair(tmp_path)
    arcs = function.arcs("Y", "!A", ["A"])
    with pytest.raises(ValueError, match="1 points are missing"):
        compare.read_combinational(output(pair, arcs, drop=5), pair, arcs, ["A"])


def test_truncated_output_fails(tmp_path):
    pair = inverter_pair(tmp_path)
    arcs = function.arcs("Y", "!A", ["A"])
    with pytest.raises(ValueError, match="ends before the session finished"):
        compare.read_combinational(output(pair, arcs).replace("done\n", ""), pair, arcs, ["A"])


@pytest.mark.parametrize("first, second", [({"delay": 50, "slew": 20}, {"delay": 60, "slew": 10}),
                                           ({"delay": 60, "slew": 10}, {"delay": 50, "slew": 20})])
def test_slower_side_keeps_its_own_slew(first, second):
    assert compare.slower(first, second) == {"delay": 60, "slew": 10}


# KIT CHECK
class Stated:
    def __init__(self, value):
        self.value = value

    def lookup(self, slew, load):
        return self.value


@pytest.mark.parametrize("simulated, passes", [(40.0 * 1.149, True), (40.0 * 1.151, False), (40.0 * 0.851, True),
                                               (40.0 * 0.849, False), (80.0, False)])
def test_kit_check_holds_our_deck_to_the_kit_liberty(monkeypatch, simulated, passes):
    monkeypatch.setattr(compare, "kit_table", lambda *args: Stated(0.040))
    i, j = compare.SLEWS_NS.index(compare.CHECK["slew_ns"]), compare.LOADS_PF.index(compare.CHECK["load_pf"])
    figures = {("A", "Y", "fall", i, j): {"kit": {"delay": simulated, "slew": 1.0}}}
    if passes:
        assert compare.kit_check(PDK_ROOT, TT, figures)["ratio"] == pytest.approx(simulated / 40.0)
    else:
        with pytest.raises(ValueError, match="our deck gives"):
            compare.kit_check(PDK_ROOT, TT, figures)


def test_kit_check_at_ss_is_reported_only(monkeypatch):
    monkeypatch.setattr(compare, "kit_table", lambda *args: Stated(0.040))
    i, j = compare.SLEWS_NS.index(compare.CHECK["slew_ns"]), compare.LOADS_PF.index(compare.CHECK["load_pf"])
    figures = {("A", "Y", "fall", i, j): {"kit": {"delay": 80.0, "slew": 1.0}}}
    assert compare.kit_check(PDK_ROOT, library.corner(ROOT, "ss"), figures)["ratio"] == pytest.approx(2.0)


def test_kit_liberty_table_is_read():
    table = compare.kit_table(PDK_ROOT, TT, "inv_1", "A", "cell_fall")
    assert 0.01 < table.lookup(0.15, 0.006) < 0.2


def test_kit_cell_missing_from_the_liberty_fails():
    with pytest.raises(KeyError, match="sky130_fd_sc_hd__nokit is not in"):
        compare.kit_table(PDK_ROOT, TT, "nokit", "A", "cell_fall")


# FLOP DECK
FLOP = ".subckt {name} CLK D Q VGND VNB VPB VPWR\n.ends\n"


def test_flop_deck_searches_both_flops_in_full(tmp_path):
    for name in ("dff_1", "sky130_fd_sc_hd__dfxtp_1"):
        (tmp_path / f"{name}.spice").write_text(FLOP.format(name=name))
    pair = compare.Pair("dff_1", "dfxtp_1", TT, tmp_path, tmp_path / "header.spice")
    deck = compare.flop_deck(pair)
    assert "setcirc" not in deck
    for tag in compare.Pair.TAGS:
        for direction in ("rise", "fall"):
            assert f'echo "edge setup_{direction}_{tag} $hi"' in deck
