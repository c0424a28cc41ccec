import pytest

from conftest import ROOT
from orcanary import layout, lef, liberty, liberty_reader, library, verilog

SEQUENTIAL_CELLS = ("dff_1", "errff_1")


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


def test_sequential_cells_carry_no_measured_figures_yet(written):
    cells = written.read_text().split('cell ("', 1)[1]
    for absent in ("capacitance", "timing", "internal_power", "leakage"):
        assert absent not in cells
    assert "lu_table_template" not in written.read_text()


def test_sequential_cell_missing_from_the_description_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(library.SEQUENTIAL, "dff_1")
    with pytest.raises(ValueError, match="dff_1: .*dff_1.v stores state, but library.SEQUENTIAL does not describe"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["dff_1"]), tmp_path / "x.lib", tmp_path / "char")


def test_sequential_output_without_function_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(library.SEQUENTIAL, "errff_1", {**library.SEQUENTIAL["errff_1"], "functions": {"Q": "IQ"}})
    with pytest.raises(ValueError, match="errff_1: output ERR has no function"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["errff_1"]), tmp_path / "x.lib", tmp_path / "char")


def test_storage_of_an_unknown_kind_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(library.SEQUENTIAL, "dff_1", {
        "storage": [("flop", "IQ", "IQN", {"clocked_on": "CLK", "next_state": "D"})], "functions": {"Q": "IQ"}})
    with pytest.raises(ValueError, match="dff_1: storage IQ is a 'flop', not a ff or a latch"):
        liberty.write(ROOT, "tt", frames(tmp_path / "gds", ["dff_1"]), tmp_path / "x.lib", tmp_path / "char")


@pytest.mark.parametrize("name", SEQUENTIAL_CELLS)
def test_model_without_arcs_is_copied_with_only_the_header(written, name):
    source = layout.model(ROOT, name)
    text = verilog.model(source, liberty_reader.read(written), written)
    header = verilog.GENERATED.format(source=source.as_posix(), liberty=written.as_posix())
    assert text == f"{header}\n`timescale 1ns / 1ps\n{source.read_text()}"
    assert "specify" not in text


def test_register_output_is_one_port():
    assert lef.directions(ROOT / "cells/dff/dff_1.v") == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}
    assert lef.directions(ROOT / "cells/errff/errff_1.v") == {
        "CLK": "INPUT", "D": "INPUT", "ERR": "OUTPUT", "Q": "OUTPUT"}
