import klayout.db as db
import pytest

from conftest import ROOT
from orcanary import cli
from orcanary import template as t
from orcanary.monitor import check, macro, place, row, schematic

GDS = ROOT / "build/gds"


@pytest.fixture(scope="module")
def small():
    """The 2x2 macro: a row pair of two taps, placed and written once."""
    described = row.Row(taps=2, offset=row.load(ROOT / "flow/design/row.toml").offset)
    widths = place.cell_widths(ROOT / "lef", described.cells())
    found = place.place(described, widths, report=lambda line: None)
    return described, widths, found


def test_the_small_macro_is_proven_optimal(small):
    _, _, found = small
    assert [stage for stage, _, _, _ in found.stages] == ["width", "ruler wire", "tap-net wire"]
    for stage, status, objective, bound in found.stages:
        assert (status, objective) == ("OPTIMAL", bound), stage


def test_the_small_macro_keeps_its_rules(small):
    described, widths, found = small
    for cells in (found.line, found.flop):
        spans = sorted((site, site + widths[master]) for _, master, site in cells)
        assert all(end <= start for (_, end), (start, _) in zip(spans, spans[1:]))
        assert spans[0][0] >= place.LEFT and spans[-1][1] <= found.width - place.RIGHT
        # every point of every cell within the tap distance of a tap centre, the reserved taps counted
        centres = [place.SITE // 2, place.SITE * (found.width - place.RIGHT) + place.SITE // 2]
        centres += [site * place.SITE + place.SITE // 2 for _, master, site in cells if master == described.tap]
        for _, master, site in cells:
            for x in range(site * place.SITE, (site + widths[master]) * place.SITE + 1, 10):
                assert min(abs(x - centre) for centre in centres) <= t.TAP_DISTANCE * 1000
    taps, _, _, _ = found.wires()
    runs = [each["met3"] for each in taps.values()]
    assert max(runs) - min(runs) <= place.TRACK and min(runs) >= place.MIN_RUN


def test_a_tap_rule_that_no_placement_meets_names_it(small):
    described, widths, _ = small
    with pytest.raises(place.PlacementError, match="infeasible; the solver names .*tap distance"):
        place.place(described, widths, report=lambda line: None, tap_distance=1.0)


def test_an_infeasible_macro_writes_no_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(t, "TAP_DISTANCE", 1.0)
    out = tmp_path / "monitor_2x2.gds"
    arguments = ["monitor", "build", "--root", str(ROOT), "--row", str(ROOT / "flow/design/row.toml"), "--taps", "2",
                 "--rows", "2", "--lef", str(ROOT / "lef"), "--gds", str(GDS), "--out", str(out)]
    assert cli.main(arguments) == 1
    assert "tap distance" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".spice").exists()


def test_a_limit_too_small_finds_nothing(small):
    described, widths, _ = small
    with pytest.raises(place.PlacementError, match="no placement within"):
        place.place(described, widths, report=lambda line: None, limit=1e-9)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no LEF of dff_1"):
        place.cell_widths(tmp_path, ["dff_1"])


def test_too_many_rows_for_the_err_columns_fail(small):
    described, _, found = small
    with pytest.raises(macro.MacroError, match="at most 4 rows"):
        macro.Macro(described, found, 5, GDS)


# HAND CHECKS
@pytest.fixture(scope="module")
def written(small, tmp_path_factory):
    described, _, found = small
    path = tmp_path_factory.mktemp("macro") / "monitor_2x2.gds"
    macro.build(described, found, 2, GDS, path)
    return path


def test_a_tap_net_as_read_back_is_the_sum_of_its_placed_segments(small, written):
    _, _, found = small
    taps, _, _, _ = found.wires()
    read = check.tap_lengths_nm(written, "monitor_2x2")
    for pair in range(2):
        for k, segments in taps.items():
            assert read[f"r{pair}.tap_{k}"] == segments["met2"] + segments["met3"]


def test_the_macro_is_as_wide_as_its_rows_cells(small, written):
    described, widths, found = small
    layout = db.Layout()
    layout.read(str(written))
    top = layout.cell("monitor_2x2")
    # the macro is written half a rail up, so that its outline starts at the origin
    in_row = [layout.cell(each.cell_index).name for each in top.each_inst()
              if each.trans.disp.y == macro.RAIL_HALF]
    assert sum(widths[name] for name in in_row) == found.width
    assert top.bbox_per_layer(layout.layer(81, 4)).width() == found.width * place.SITE


def test_the_written_macro_passes_its_own_check(written):
    report = check.check(written, "monitor_2x2")
    assert not report.faults and not report.undecided and report.spread_nm <= place.TRACK


# SCHEMATIC
def test_the_schematic_ports_follow_the_plan():
    assert schematic.ports(2, 2) == ["CLK", "ERR[3]", "ERR[2]", "ERR[1]", "ERR[0]", "VPWR", "VGND"]


def test_the_schematic_maps_tap_t_of_row_r_to_bit_r_taps_plus_t():
    text = schematic.text(row.Row(taps=2, offset=1), 2, ROOT)
    assert ".subckt monitor_2x2 CLK ERR[3] ERR[2] ERR[1] ERR[0] VPWR VGND" in text
    assert "x1_errff_2 CLK r1_tap_2 VGND VGND VPWR VPWR ERR[3] r1_errff_2_q errff_1" in text
    assert "x0_errff_1 CLK r0_tap_1 VGND VGND VPWR VPWR ERR[0] r0_errff_1_q errff_1" in text
    assert "xor2_1" not in text


def test_a_cell_with_no_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="0 schematics of dff_1"):
        schematic.text(row.Row(taps=2, offset=1), 2, tmp_path)


def test_the_budget_plans_the_wires_that_the_macro_places():
    """The timing budget lumps the planned wires on its row, so they must be the placed ones within one track."""
    described = row.load(ROOT / "flow/design/row.toml")
    found = place.place(described, place.cell_widths(ROOT / "lef", described.cells()), report=lambda line: None)
    taps, links, untapped, launched = found.wires()
    for planned, wires, layer in ((described.tap_met2_um, taps, "met2"), (described.tap_met3_um, taps, "met3"),
                                  (described.link_met2_um, links, "met2"), (described.link_met3_um, links, "met3"),
                                  (described.untapped_met2_um, untapped, "met2"),
                                  (described.untapped_met3_um, untapped, "met3"),
                                  (described.launched_met2_um, {1: launched}, "met2"),
                                  (described.launched_met3_um, {1: launched}, "met3")):
        mean = sum(each[layer] for each in wires.values()) / len(wires) / 1000
        assert planned == pytest.approx(mean, abs=place.TRACK / 1000), layer
