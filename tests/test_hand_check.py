import pytest

from conftest import ROOT
from orcanary import library, liberty_reader
from orcanary.characterise import bench, hand

NETLIST = ROOT / "build/extracted/inv_1.spice"
SLEW, LOAD = 0.01, 0.05  # the fastest ramp into the largest load, where the load dominates


def table_value(corner, kind):
    path = ROOT / f"build/lib/orcanary__{corner}.lib"
    assert path.is_file(), f"{path} is missing; run make"
    parsed = liberty_reader.read(path)
    timing = parsed.find("cell", "inv_1").find("pin", "Y").each("timing")[0]
    return liberty_reader.Table(next(g for g in timing.groups if g.kind == kind), parsed).lookup(SLEW, LOAD)


@pytest.fixture(scope="module", params=["tt", "ss"])
def estimate(request, tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make"
    folder = tmp_path_factory.mktemp(f"hand_{request.param}")
    return request.param, hand.fall_delay(ROOT, "inv_1", request.param, NETLIST, LOAD, folder)


def test_fall_delay_agrees_with_c_dv_over_i(estimate):
    corner, found = estimate
    assert hand.agrees(table_value(corner, "cell_fall"), found["delay_ns"]), (corner, found)


def test_a_swapped_edge_is_caught(estimate):
    corner, found = estimate
    assert not hand.agrees(table_value(corner, "cell_rise"), found["delay_ns"])


def test_a_factor_of_two_is_caught(estimate):
    corner, found = estimate
    table = table_value(corner, "cell_fall")
    assert not hand.agrees(2 * table, found["delay_ns"])
    assert not hand.agrees(table / 2, found["delay_ns"])


@pytest.mark.parametrize("ratio, expected", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_tolerance_edges_both_ways(ratio, expected):
    assert hand.agrees(ratio * 0.1, 0.1) is expected


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        hand.fall_delay(ROOT, "inv_1", "tt", tmp_path / "inv_1.spice", LOAD, tmp_path / "run")


@pytest.mark.parametrize("printed", ["", "current 1e-4\n", "current 1e-4 abc\n", "current 0 0\n"])
def test_garbled_current_fails(tmp_path, monkeypatch, printed):
    monkeypatch.setattr(bench, "run", lambda deck, folder: printed)
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(ValueError):
        hand.pull_down_current("inv_1", library.corner(ROOT, "tt"), netlist, tmp_path)
