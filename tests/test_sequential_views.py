import json

import pytest

from conftest import ROOT
from orcanary import layout, lef, liberty, liberty_reader, library, verilog
from orcanary.characterise import bench, sequential

SEQUENTIAL_CELLS = ("dff_1", "errff_1")


def grid(value):
    return [[value] * len(bench.LOADS_PF) for _ in bench.SLEWS_NS]


def characterisation(folder, cell):
    """A made-up characterisation of a flop with every figure its Liberty needs."""
    flop = sequential.FLOPS[cell]
    arcs = []
    for family, (output, pin, timing_type, sense) in sequential.FAMILIES.items():
        if output not in flop.outputs:
            continue
        arc = {"output": output, "pin": pin, "sense": sense, "timing_type": timing_type}
        if family in sequential.WHEN:
            arc["when"] = sequential.WHEN[family]
        edges = ("fall",) if family == "clk_err" else ("rise",) if family == "clk_fall_err" else ("rise", "fall")
        for edge in edges:
            arc.update({f"cell_{edge}": grid(0.3), f"{edge}_transition": grid(0.05), f"{edge}_power": grid(0.02)})
        arcs.append(arc)
    constraints = {"slews_ns": list(sequential.CONSTRAINT_SLEWS_NS),
                   "tables": {f"{kind}_rising": {"rise": [[0.05, 0.07, 0.09]] * 3, "fall": [[0.06, 0.08, 0.1]] * 3}
                              for kind in sequential.KINDS},
                   "pulse_width_ns": {"high": 0.18, "low": 0.22}, "pulse_slew_ns": sequential.PULSE_SLEW_NS}
    data = {"cell": cell, "corner": "tt", "netlist": "x", "slews_ns": list(bench.SLEWS_NS),
            "loads_pf": list(bench.LOADS_PF),
            "capacitance_pf": {pin: {"rise": 0.002, "fall": 0.002} for pin in ("CLK", "D")},
            "leakage_nw": [{"when": sequential.state_text(state), "value": 1.0}
                           for state in sequential.leakage_states(flop)],
            "arcs": arcs, "pin_power": {pin: {"rise": [0.01] * 5, "fall": [0.01] * 5} for pin in ("CLK", "D")},
            "constraints": constraints, "ngspice_cpu_s": 1.0}
    path = folder / "tt" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def frames(folder, names):
    """Frame-only layouts of the named cells, enough for area and power pins."""
    folder.mkdir(exist_ok=True)
    for name in names:
        cell = layout.CellLayout(name, 8)
        cell.frame()
        cell.write(folder / f"{name}.gds")
    return folder


@pytest.fixture
def written(tmp_path):
    target = tmp_path / "orcanary__tt.lib"
    for cell in SEQUENTIAL_CELLS:
        characterisation(tmp_path / "char", cell)
    liberty.write(ROOT, "tt", frames(tmp_path / "gds", SEQUENTIAL_CELLS), target, tmp_path / "char")
    return target


def storage(cell):
    return {group.kind: group for group in cell.groups if group.kind in ("ff", "latch", "statetable")}


def test_dff_has_a_flop_and_its_output_function(written):
    cell = liberty_reader.read(written).find("cell", "dff_1")
    groups = storage(cell)
    assert set(groups) == {"ff"}
    assert groups["ff"].arguments == ["IQ", "IQN"]
    assert groups["ff"]["clocked_on"] == "CLK"
    assert groups["ff"]["next_state"] == "D"
    assert cell.find("pin", "Q")["function"] == "IQ"
    assert cell.find("pin", "CLK")["clock"] == "true"
    assert [pin.arguments[0] for pin in cell.each("pin")] == ["CLK", "D", "Q"]


def test_errff_has_a_flop_a_shadow_latch_and_err_from_both(written):
    cell = liberty_reader.read(written).find("cell", "errff_1")
    groups = storage(cell)
    assert set(groups) == {"ff", "latch"}
    assert groups["latch"].arguments == ["IS", "ISN"]
    assert groups["latch"]["enable"] == "!CLK"
    assert groups["latch"]["data_in"] == "D"
    assert cell.find("pin", "ERR")["function"] == "(IQ^IS)"
    assert cell.find("pin", "Q")["function"] == "IQ"
    assert cell.find("pin", "ERR")["direction"] == "output"


def timing_types(pin):
    return sorted(timing["timing_type"] for timing in pin.each("timing"))


def test_flops_carry_edge_arcs_constraints_and_pulse_widths(written):
    library = liberty_reader.read(written)
    dff = library.find("cell", "dff_1")
    assert timing_types(dff.find("pin", "D")) == ["hold_rising", "setup_rising"]
    assert timing_types(dff.find("pin", "Q")) == ["rising_edge"]
    assert float(dff.find("pin", "CLK")["min_pulse_width_low"]) == 0.22
    errff = library.find("cell", "errff_1")
    assert timing_types(errff.find("pin", "ERR")) == ["combinational", "combinational", "falling_edge", "rising_edge"]
    whens = sorted(timing["when"] for timing in errff.find("pin", "ERR").each("timing") if "when" in timing.attributes)
    assert whens == ["!CLK&!Q", "!CLK&Q"]
    assert [group["when"] for group in errff.find("pin", "D").each("internal_power")] == ["CLK"]
    assert library.find("lu_table_template", "constraint_template")["variable_1"] == "related_pin_transition"


def test_sequential_cell_missing_from_the_description_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(library.SEQUENTIAL, "dff_1")
    with pytest.raises(ValueError, match="dff_1: .*dff_1.v stores state, but library.SEQUENTIAL does not describe"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["dff_1"]), tmp_path / "x.lib", tmp_path / "char")


def test_sequential_output_without_function_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(library.SEQUENTIAL, "errff_1", {**library.SEQUENTIAL["errff_1"], "functions": {"Q": "IQ"}})
    characterisation(tmp_path / "char", "errff_1")
    with pytest.raises(ValueError, match="errff_1: output ERR has no function"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["errff_1"]), tmp_path / "x.lib", tmp_path / "char")


def test_storage_of_an_unknown_kind_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(library.SEQUENTIAL, "dff_1", {
        "storage": [("flop", "IQ", "IQN", {"clocked_on": "CLK", "next_state": "D"})], "functions": {"Q": "IQ"}})
    characterisation(tmp_path / "char", "dff_1")
    with pytest.raises(ValueError, match="dff_1: storage IQ is a 'flop', not a ff or a latch"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["dff_1"]), tmp_path / "x.lib", tmp_path / "char")


@pytest.mark.parametrize("name", SEQUENTIAL_CELLS)
def test_model_gets_its_clock_path_and_worst_constraints(written, name):
    text = verilog.model(layout.model(ROOT, name), liberty_reader.read(written), written)
    assert "        $setup(negedge D, posedge CLK, 0.1000);" in text
    assert "        $hold(posedge CLK, posedge D, 0.0900);" in text
    assert "        (posedge CLK => (Q : D)) = (0.3000, 0.3000);" in text


def test_register_output_is_one_port():
    assert lef.directions(ROOT / "cells/dff/dff_1.v") == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}
    assert lef.directions(ROOT / "cells/errff/errff_1.v") == {
        "CLK": "INPUT", "D": "INPUT", "ERR": "OUTPUT", "Q": "OUTPUT"}
