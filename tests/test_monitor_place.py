import re
from dataclasses import replace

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
    found = place.place(described, widths, 2, report=lambda line: None)
    return described, widths, found


def test_the_small_macro_is_proven_optimal(small):
    _, _, found = small
    assert [stage for stage, _, _, _ in found.stages] == ["width", "tap-net wire", "ruler wire"]
    for stage, status, objective, bound in found.stages:
        assert (status, objective) == ("OPTIMAL", bound), stage


def test_the_small_macro_keeps_its_rules(small):
    described, widths, found = small
    for cells in found.by_row().values():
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
    lengths = [each["met2"] + each["met3"] for each in taps.values()]
    assert max(lengths) - min(lengths) <= place.TAP_SPREAD
    assert min(each["met3"] for each in taps.values()) >= place.MIN_RUN * place.SITE


def test_a_tap_rule_that_no_placement_meets_names_it(small):
    described, widths, _ = small
    with pytest.raises(place.PlacementError, match="infeasible by its tap distance: errff_1 .47 sites."):
        place.place(described, widths, 2, report=lambda line: None, tap_distance=1.0)


def test_an_infeasible_macro_writes_no_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(t, "TAP_DISTANCE", 1.0)
    out = tmp_path / "monitor_2x2.gds"
    arguments = ["monitor", "build", "--root", str(ROOT), "--row", str(ROOT / "flow/design/row.toml"), "--taps", "2",
                 "--rows", "2", "--lef", str(ROOT / "lef"), "--gds", str(GDS), "--out", str(out)]
    assert cli.main(arguments) == 1
    assert "tap distance" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".spice").exists()


def test_a_width_bound_below_the_least_width_writes_no_layout(small, tmp_path, capsys):
    _, _, found = small
    out = tmp_path / "monitor_2x2.gds"
    narrow = (found.width - 1) * place.SITE / 1000
    arguments = ["monitor", "build", "--root", str(ROOT), "--row", str(ROOT / "flow/design/row.toml"), "--taps", "2",
                 "--rows", "2", "--lef", str(ROOT / "lef"), "--gds", str(GDS), "--out", str(out),
                 "--max-width", f"{narrow:g}"]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    assert "infeasible; the solver names" in error and "sites" in error
    assert not out.exists() and not out.with_suffix(".spice").exists()


def test_a_one_pair_macro_has_a_vpwr_pad_of_the_least_met4_area(tmp_path, capsys):
    """A one-pair macro has a single VPWR rail, so its strap is a pad (design review V7)."""
    out = tmp_path / "monitor_2x1.gds"
    arguments = ["monitor", "build", "--root", str(ROOT), "--row", str(ROOT / "flow/design/row.toml"), "--taps", "2",
                 "--rows", "1", "--lef", str(ROOT / "lef"), "--gds", str(GDS), "--out", str(out), "--check"]
    assert cli.main(arguments) == 0
    # the row description was budgeted for 8 taps, which the build says
    assert "was budgeted for 8 taps" in capsys.readouterr().out
    assert "PIN VPWR" in out.with_suffix(".lef").read_text()
    layout = db.Layout()
    layout.read(str(out))
    met4 = db.Region(layout.cell("monitor_2x1").shapes(layout.layer(71, 20))).merged()
    assert min(polygon.area() for polygon in met4.each()) * 1e-6 >= 0.24


@pytest.mark.parametrize("width, sites", [(131.04, 273), (131.039, 272), (0.48, 1), (0.479, 0)])
def test_a_width_in_um_holds_its_whole_sites(width, sites):
    assert place.sites_in(width) == sites


def test_a_limit_too_small_finds_nothing(small):
    described, widths, _ = small
    with pytest.raises(place.PlacementError, match="no placement within"):
        place.place(described, widths, 2, report=lambda line: None, limit=1e-9)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no LEF of dff_1"):
        place.cell_widths(tmp_path, ["dff_1"])


def test_more_rows_than_the_placement_keeps_err_columns_for_fail(small):
    described, _, found = small
    with pytest.raises(macro.MacroError, match="at most 2 rows"):
        macro.Macro(described, found, 3, GDS)


@pytest.mark.parametrize("rows, message", [(40, "40 rows: each errff_1 has room for 39 ERR columns"),
                                           (0, "at least one row, not 0")])
def test_a_row_count_past_the_err_columns_or_below_one_fails_before_the_solve(small, rows, message):
    described, widths, _ = small
    with pytest.raises(place.PlacementError, match=message):
        place.place(described, widths, rows, report=lambda line: None)


def test_as_many_rows_as_err_columns_are_placed(small):
    described, widths, _ = small
    assert place.place(described, widths, 39, report=lambda line: None).rows == 39


def test_one_more_errff_past_the_width_bound_names_the_sites(small):
    described, widths, found = small
    place.place(described, widths, 2, report=lambda line: None, most=found.width)
    with pytest.raises(place.PlacementError, match="infeasible; the solver names .*sites"):
        place.place(replace(described, taps=3), widths, 2, report=lambda line: None, most=found.width)


@pytest.mark.parametrize("case, where", [
    # design review V1: a flop in the other row 41 or 42 sites to the left puts its ERR columns on this flop's CLK
    # column
    ("an errff_1's ERR columns on another's CLK", {"errff_1": (0, 10), "errff_2": (1, 51)}),
    # a stage in the other row with its A and Y on a flop's ERR columns
    ("a stage's pins on an errff_1's ERR columns", {"errff_1": (0, 10), "stage_1": (1, 49)}),
])
def test_a_met2_column_taken_twice_names_the_columns(small, case, where):
    described, widths, _ = small
    model = place.Model(described, widths, 4)
    for name, (upper, site) in where.items():
        model.model.Add(model.upper[name] == upper)
        model.model.Add(model.start[name] == site)
    with pytest.raises(place.PlacementError, match="infeasible; the solver names .*met2 columns"):
        place.solve(model, model.width, "width", lambda line: None)


def test_the_same_cells_apart_by_one_more_site_are_placed(small):
    described, widths, _ = small
    model = place.Model(described, widths, 4)
    for name, (upper, site) in {"errff_1": (0, 10), "errff_2": (1, 53)}.items():
        model.model.Add(model.upper[name] == upper)
        model.model.Add(model.start[name] == site)
    place.solve(model, model.width, "width", lambda line: None)


def test_a_tap_in_the_pattern_repeats_the_one_two_taps_before(tmp_path):
    """Past FREE_TAPS the model places two taps' pattern and its pitch."""
    described = row.Row(taps=place.FREE_TAPS + 2, offset=row.load(ROOT / "flow/design/row.toml").offset)
    found = place.place(described, place.cell_widths(ROOT / "lef", described.cells()), 1, report=lambda line: None)
    pitch = found.site("stage_3") - found.site("stage_1")
    for k in range(3, described.taps + 1):
        for name in ("stage", "errff"):
            assert found.site(f"{name}_{k}") - found.site(f"{name}_{k - 2}") == pitch
            assert found.upper(f"{name}_{k}") == found.upper(f"{name}_{k - 2}")
        assert (found.tap_track[k], found.d_access[k]) == (found.tap_track[k - 2], found.d_access[k - 2])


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


def test_every_wire_as_read_back_is_the_placers(small, written):
    _, _, found = small
    taps, links, untapped, launched = found.wires()
    read = check.lengths(check.read(written, "monitor_2x2"))
    for pair in range(2):
        for name, wires in (("tap", taps), ("link", links), ("delay", untapped)):
            for k, segments in wires.items():
                assert read[f"r{pair}.{name}_{k}"] == segments["met2"] + segments["met3"], f"r{pair}.{name}_{k}"
        assert read[f"r{pair}.launched"] == launched["met2"] + launched["met3"]


def test_every_instance_lies_in_the_row_that_the_placer_gave_it(small, written):
    """Read back from the GDS: a flipped instance stands in the upper row, its origin on the pair's top edge."""
    _, _, found = small
    layout = db.Layout()
    layout.read(str(written))
    placed = {}
    for each in layout.cell("monitor_2x2").each_inst():
        upper = each.trans.is_mirror()
        pair, rest = divmod(each.trans.disp.y - macro.RAIL_HALF - (place.PAIR if upper else 0), place.PAIR)
        assert rest == 0
        placed[(pair, int(upper), each.trans.disp.x // place.SITE)] = layout.cell(each.cell_index).name
    assert {pair for pair, _, _ in placed} == {0, 1}
    for pair in range(2):
        for name, (master, which, site) in found.cells.items():
            assert placed[(pair, which, site)] == master, (pair, name)
    assert {which for _, which, _ in found.cells.values()} == {0, 1}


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
    """The row description's lengths are the built macro's, read back from its GDS, within one track. The tests
    above hold the GDS to the placer's own lengths."""
    described = row.load(ROOT / "flow/design/row.toml")
    by_layer = {}
    for shape in check.read(ROOT / "build/monitor/monitor_8x4.gds", "monitor_8x4"):
        if shape.layer in check.MEASURED:
            key = (shape.net, shape.layer)
            by_layer[key] = by_layer.get(key, 0) + shape.length()
    kinds = {"tap": rf"r\d+\.tap_\d+", "link": rf"r\d+\.link_\d+", "untapped": rf"r\d+\.delay_\d+",
             "launched": rf"r\d+\.launched"}
    for kind, pattern in kinds.items():
        for layer in check.MEASURED:
            lengths = [length for (net, on), length in by_layer.items() if on == layer and re.fullmatch(pattern, net)]
            assert len(lengths) >= 4, (kind, layer)
            planned = getattr(described, f"{kind}_{layer}_um")
            assert planned == pytest.approx(sum(lengths) / len(lengths) / 1000, abs=place.TRACK / 1000), (kind, layer)


def test_the_rows_extracted_wires_are_the_extracted_macros():
    """The budget lumps the wires that the extracted macro holds (design review V6), within 0.02 fF."""
    described = row.load(ROOT / "flow/design/row.toml")
    found = check.line_parasitics(ROOT / "build/extracted/monitor_8x4.spice", ROOT / "build/extracted", described)
    for name, value in found.items():
        assert getattr(described, f"{name}_ff") == pytest.approx(value, abs=cli.WIRE_TOLERANCE_FF), name
