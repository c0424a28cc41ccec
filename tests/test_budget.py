import csv
import os
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import Missed
from orcanary import cli, library
from orcanary.characterise import window
from orcanary.monitor import budget, row

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8

# CANNED ROW
# A line whose stages take a fixed time per output direction, and a window that is the same at every corner.
CQ = {"rise": 340.0, "fall": 350.0}
UNTAPPED = {"rise": 150.0, "fall": 100.0}
TAPPED = {"rise": 300.0, "fall": 200.0}
WINDOW = {"rise": {"open_ps": -60.0, "close_ps": 1760.0}, "fall": {"open_ps": -80.0, "close_ps": 1750.0}}
SHARED = {"read_ps": 2550.0, "slice_start_ps": 2120.0, "t_d_fall_ps": 1920.0, "period_ps": 3500.0, "wire_ff": 4.64}


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def line(offset, taps, edge, shift=0.0):
    """Untapped and tapped arrivals after the launching edge, for Q launched on `edge`."""
    time, sense = CQ[edge], edge
    untapped, tapped = [], []
    for _ in range(offset):
        sense = flip(sense)
        time += UNTAPPED[sense]
        untapped.append(time)
    for _ in range(taps):
        sense = flip(sense)
        time += TAPPED[sense]
        tapped.append(time + shift)
    return {"untapped": untapped, "taps": tapped, "edges": [250.0 if k % 2 else 150.0 for k in range(taps)]}


def canned(offset=8, taps=8, shift=None):
    shift = shift or {}
    return {corner: {edge: line(offset, taps, edge, shift.get((corner, edge), 0.0)) for edge in budget.EDGES}
            for corner in ("tt", "ss", "ff")}


def stated(closes=None):
    closes = closes or {}
    found = {}
    for corner in ("tt", "ss", "ff"):
        found[corner] = {}
        for sense, edges in WINDOW.items():
            close = closes.get((corner, sense), edges["close_ps"])
            found[corner][sense] = {**SHARED, "open_ps": edges["open_ps"], "close_ps": close, "t_cq_ps": 400.0}
    return found


def a_row(offset=8, period=None):
    return row.Row(offset=offset, period_ps=period or 4000)


def race_at(offset):
    """Tap 1's arrival with this offset, for each launched edge."""
    return {edge: line(offset, 8, edge)["taps"][0] for edge in budget.EDGES}


# RACE OF TAP 1 AGAINST THE CLOSE EDGE
def test_the_canned_line_is_as_built():
    found = line(2, 2, "rise")
    assert found["untapped"] == [340 + 100, 340 + 100 + 150]
    assert found["taps"] == [590 + 200, 590 + 200 + 300]


def later_close(offset, past):
    """Close edges that put tap 1 `past` ps after the later one at tt, for Q rising, and far before elsewhere."""
    first = min(race_at(offset).values())
    closes = {(corner, sense): first - 400 for corner in ("tt", "ss", "ff") for sense in WINDOW}
    closes[("tt", "rise")] = first - past
    closes[("tt", "fall")] = first - past - 30
    return closes


def test_tap_1_one_ps_inside_the_close_edge_rejects_the_offset():
    with pytest.raises(ValueError, match=r"-1.0 ps against 100 at tt, .* raise the offset"):
        budget.budget(a_row(), canned(), stated(later_close(8, -1)))


def test_tap_1_one_ps_short_of_the_margin_rejects_the_offset():
    with pytest.raises(ValueError, match=r"99.0 ps against 100 at tt"):
        budget.budget(a_row(), canned(), stated(later_close(8, 99)))


def test_tap_1_one_ps_past_the_margin_keeps_the_offset():
    # the race no longer stops the budget, so it goes on to the period
    with pytest.raises(ValueError, match="at the row's period of 4000 ps"):
        budget.budget(a_row(), canned(), stated(later_close(8, 101)))


@pytest.mark.parametrize("late_edge", ["rise", "fall"])
def test_the_worse_launched_edge_sets_the_race(late_edge):
    closes = {(corner, sense): 1500.0 for corner in ("tt", "ss", "ff") for sense in WINDOW}
    early = {("ss", late_edge): -600.0, ("ss", flip(late_edge)): -300.0}
    arrivals = canned(shift=early)
    with pytest.raises(ValueError, match=f"at ss, {late_edge} launched"):
        budget.budget(a_row(), arrivals, stated(closes))
    found = budget.races(arrivals, stated(closes))
    assert found[("ss", late_edge)] < found[("ss", flip(late_edge))]


def test_an_offset_one_stage_too_long_is_refused():
    closes = {(corner, sense): 0.0 for corner in ("tt", "ss", "ff") for sense in WINDOW}
    with pytest.raises(ValueError, match="set offset = 7"):
        budget.budget(a_row(), canned(), stated(closes))


def test_fewer_stages_follow_the_other_edge():
    arrivals = canned(offset=6)["tt"]
    for edge in budget.EDGES:
        for stages in (1, 2, 3):
            expected = line(6 - stages, 8, edge)["taps"]
            assert budget.fewer(arrivals, edge, stages) == pytest.approx(expected)


def test_fewer_stages_than_the_line_holds_fail():
    with pytest.raises(ValueError, match="no row with 8 untapped stages fewer"):
        budget.fewer(canned()["tt"], "rise", 8)


# PERIOD
def test_directions_alternate_from_the_launched_edge():
    assert [budget.direction(a_row(offset=8), "rise", k) for k in (1, 2)] == ["fall", "rise"]
    assert [budget.direction(a_row(offset=9), "rise", k) for k in (1, 2)] == ["rise", "fall"]
    assert budget.direction(a_row(offset=8), "fall", 1) == "rise"


def test_margins_by_hand():
    taps = line(8, 8, "rise")["taps"]
    window_at = stated()["tt"]
    found = budget.margins(a_row(), "tt", "rise", taps, window_at, 4000)
    assert found["race_margin_ps"] == taps[0] - 1760
    assert found["close_margin_ps"] == 1750 - (taps[-1] - 4000)
    assert found["read_margin_ps"] == min(2550 - 2120, min(2000 + 1920, 4000 + 400) - 2550)
    # tap 8 rises with an even offset and a rising Q, tap 1 falls
    assert found["count_margin_ps"] == min(taps[-1] - 4000 + 60, -80 - (taps[0] - 4000))
    assert budget.margins(a_row(), "ff", "rise", taps, window_at, 4000)["count_margin_ps"] is None


def test_the_search_keeps_every_tap_off_its_open_edge():
    arrivals, found = canned(), stated()
    period, shortest, quiet = budget.search(a_row(), arrivals, found)
    assert shortest <= period <= quiet
    for each in (period, shortest):
        for corner in arrivals:
            for edge in budget.EDGES:
                margin = budget.margins(a_row(), corner, edge, arrivals[corner][edge]["taps"], found[corner], each)
                assert budget.slack(margin) >= 0
    assert min(budget.slack(budget.margins(a_row(), corner, edge, arrivals[corner][edge]["taps"], found[corner],
                                           shortest - budget.GRID_PS))
               for corner in arrivals for edge in budget.EDGES) < 0


def test_the_rows_period_is_held_to_every_condition():
    arrivals, found = canned(), stated(later_close(8, 150))
    best, shortest, quiet = budget.search(a_row(), arrivals, found)
    with pytest.raises(ValueError, match=f"at the row's period of {shortest - budget.GRID_PS} ps, .* largest at {best}"):
        budget.budget(a_row(period=shortest - budget.GRID_PS), arrivals, found)
    rows = budget.budget(a_row(period=best), arrivals, found)
    assert [(each["corner"], each["edge"]) for each in rows] == [(c, e) for c in ("tt", "ss", "ff")
                                                                 for e in budget.EDGES]
    assert {(each["period_ps"], each["period_best_ps"]) for each in rows} == {(best, best)}


def test_a_period_that_meets_every_condition_but_not_the_best_is_kept():
    arrivals, found = canned(), stated(later_close(8, 150))
    best, shortest, quiet = budget.search(a_row(), arrivals, found)
    assert shortest < best
    rows = budget.budget(a_row(period=shortest), arrivals, found)
    assert {(each["period_ps"], each["period_best_ps"]) for each in rows} == {(shortest, best)}


def test_no_period_names_the_condition():
    found = stated(later_close(8, 150))
    for corner in found:
        for sense in found[corner]:
            found[corner][sense]["read_ps"] = 1000.0  # before the read slice opens
    with pytest.raises(ValueError, match="the read time inside the read slice has"):
        budget.search(a_row(), canned(), found)


# READING NGSPICE
def output(a_line=8, drop=None, extra=(), finished=True, levels=(1.8, 0.0)):
    described = a_row()
    untapped, taps = budget.nodes(described)
    lines = []
    for launch, level in zip((2, 3), levels):
        edge = "rise" if level > VDD / 2 else "fall"
        found = line(described.offset, described.taps, edge)
        lines.append(f"launch {launch} {launch * 3.67e-9:.6e} {level}")
        for node, value in zip(untapped + taps, found["untapped"] + found["taps"]):
            lines.append(f"arrival {launch} {node} {value}")
        for node, value in zip(taps, found["edges"]):
            lines.append(f"edge {launch} {node} {value}")
    lines = [each for each in lines if each != drop] + list(extra)
    return "\n".join(lines + (["done"] if finished else [])) + "\n"


def test_the_output_is_read():
    found = budget.read(output(), a_row(), VDD)
    assert found["rise"]["taps"] == line(8, 8, "rise")["taps"]
    assert found["fall"]["untapped"] == line(8, 8, "fall")["untapped"]


@pytest.mark.parametrize("text, message", [
    (output(finished=False), "ends before the session finished"),
    (output().replace("arrival 3 tap_4 ", "arrival 3 tap_4 x", 1), "unreadable ngspice line"),
    (output().replace("edge 2 tap_8 ", "edge 2 tap_8 1 ", 1), "unreadable ngspice line"),
    (output(drop="arrival 2 tap_8 " + repr(line(8, 8, "rise")["taps"][-1])), "no arrival of launch 2 at tap_8"),
    (output(extra=["edge 3 tap_1 100"]), "twice"),
    (output(levels=(1.8, 1.8)), "did not toggle"),
    (output().replace("launch 3", "launch 4"), "no launch 3"),
    (output().replace("arrival 2 tap_2 ", "arrival 2 tap_2 -", 1), "out of order"),
    (output().replace("arrival 2 delay_1 ", "arrival 2 delay_1 nan", 1), "unreadable ngspice line"),
])
def test_a_damaged_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        budget.read(text, a_row(), VDD)


def test_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(FileNotFoundError, match="no netlist of dff_1"):
        wires = {"tap": 1e-15, "link": 4e-15, "untapped": 0.0, "launched": 0.0}
        budget.deck(a_row(), header, tmp_path, wires, VDD, "t")


def test_the_deck_holds_the_row(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    wires = {"tap": 1e-15, "link": 4e-15, "untapped": 3e-16, "launched": 6e-16, "tap_coupling": 0,
             "untapped_coupling": 0, "link_clock_coupling": 0}
    text = budget.deck(a_row(), header, ROOT / "tests/cases/budget", wires, VDD, "t")
    assert text.count(" dlyinv_2\n") == 16 and text.count(" errff_1\n") == 8
    assert "cwire_1 tap_1 0 5.000000e-15" in text and "cwire_8 tap_8 0 1.000000e-15" in text
    assert "xlaunch clk toggle 0 0 vpwr vpwr launched dff_1" in text
    assert "cwire_delay_8 delay_8 0 3.000000e-16" in text and "cwire_launched launched 0 6.000000e-16" in text
    assert "ccouple" not in text and "cclock" not in text


def test_the_coupling_between_neighbours_comes_out_of_their_wire():
    wires = {"tap": 1e-15, "link": 4e-15, "untapped": 3e-16, "launched": 6e-16, "tap_coupling": 4e-16,
             "untapped_coupling": 1e-16, "link_clock_coupling": 1e-15}
    lines = budget.line_capacitors(a_row(), wires)
    # tap 1 couples to delay_8 (untapped), tap 2 and CLK; tap 8 only to tap 7
    assert "cwire_1 tap_1 0 3.500000e-15" in lines and "cwire_8 tap_8 0 6.000000e-16" in lines
    assert "cwire_4 tap_4 0 3.200000e-15" in lines and "cwire_delay_3 delay_3 0 1.000000e-16" in lines
    assert "cwire_launched launched 0 5.000000e-16" in lines
    assert "ccouple_tap_3 tap_3 tap_4 4.000000e-16" in lines and "ccouple_delay_8 delay_8 tap_1 1.000000e-16" in lines
    assert sum(1 for line in lines if line.startswith("ccouple_")) == 8 + 8
    assert "cclock_tap_7 tap_7 clk 1.000000e-15" in lines and not any("cclock_tap_8" in line for line in lines)


def test_the_extracted_wires_replace_the_per_um_estimate(tmp_path):
    extracted = replace(a_row(), tap_wire_ff=2.0, link_wire_ff=2.5, untapped_wire_ff=0.9, launched_wire_ff=1.3,
                        tap_coupling_ff=0.7, untapped_coupling_ff=0.2, link_clock_coupling_ff=0.95)
    wires = budget.loads(extracted, tmp_path)  # no tech file is read
    assert wires == pytest.approx({"tap": 2e-15, "link": 2.5e-15, "untapped": 9e-16, "launched": 1.3e-15,
                                   "tap_coupling": 7e-16, "untapped_coupling": 2e-16, "link_clock_coupling": 9.5e-16})


def test_extracted_wires_given_in_part_fail():
    with pytest.raises(ValueError, match="the extracted wires come together"):
        replace(a_row(), tap_wire_ff=2.0, link_wire_ff=2.5).check(ROOT)


def test_a_coupling_larger_than_its_wire_fails():
    wires = {"tap": 1e-15, "link": 4e-15, "untapped": 3e-16, "launched": 6e-16, "tap_coupling": 6e-16,
             "untapped_coupling": 1.6e-16, "link_clock_coupling": 0}
    with pytest.raises(ValueError, match="the coupling on delay_1, .*delay_8 is more than its wire"):
        budget.line_capacitors(a_row(), wires)


def test_a_missing_datasheet_fails(tmp_path, capsys):
    arguments = ["monitor", "budget", "--root", str(ROOT), "--row", str(ROOT / "flow/design/row.toml"),
                 "--datasheet", str(tmp_path / "errff_1.csv"), "--work", str(tmp_path / "work"),
                 "--out", str(tmp_path / "budget.csv")]
    assert cli.main(arguments) == 1
    assert "no datasheet" in capsys.readouterr().err
    assert not (tmp_path / "budget.csv").exists()


# WIRES
def tech(tmp_path, lines):
    path = tmp_path / budget.TECH
    path.parent.mkdir(parents=True)
    path.write_text("extract\n variants (),(orig),(si)\n" + "\n".join(lines) + "\n variants (hrhc)\n"
                    " defaultoverlap     allm2 metal2 allm1 metal1 313.0\n variants *\n")
    return tmp_path


NOMINAL = [" defaultoverlap     allm2 metal2 allm1 metal1 133.86",
           " defaultsideoverlap allm2 metal2 allm1 metal1 67.05",
           " defaultoverlap     allm3 metal3 allm2 metal2 86.19",
           " defaultsideoverlap allm3 metal3 allm2 metal2 69.85"]


def test_wire_capacitance_by_hand(tmp_path):
    found = budget.per_um(tech(tmp_path, NOMINAL))
    assert found["met2"] == pytest.approx((133.86 * 0.14 + 2 * 67.05) * 1e-18)
    assert found["met3"] == pytest.approx((86.19 * 0.30 + 2 * 69.85) * 1e-18)


@pytest.mark.parametrize("lines", [NOMINAL[1:], NOMINAL + NOMINAL[:1]])
def test_a_missing_or_doubled_tech_line_fails(tmp_path, lines):
    with pytest.raises(ValueError, match="where one was expected"):
        budget.per_um(tech(tmp_path, lines))


def test_a_missing_tech_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no Magic technology file"):
        budget.per_um(tmp_path)


def test_the_kit_tech_file_gives_the_stated_figures():
    found = budget.per_um(os.environ["PDK_ROOT"])
    assert found["met2"] == pytest.approx(152.8e-18, abs=0.1e-18)
    assert found["met3"] == pytest.approx(165.6e-18, abs=0.1e-18)


# COMMITTED BUDGET
def committed():
    lines = (ROOT / "doc/datasheets/monitor_budget.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by orcanary monitor budget")
    return list(csv.DictReader(lines[1:]))


def test_the_committed_budget_holds_every_corner_and_edge():
    rows = committed()
    assert sorted((each["corner"], each["edge"]) for each in rows) == sorted(
        (corner, edge) for corner in library.corners(ROOT, budget.CONFIG) for edge in budget.EDGES)


def test_the_committed_budget_meets_every_margin():
    described = row.load(ROOT / "flow/design/row.toml")
    for each in committed():
        assert (int(each["offset"]), int(each["period_ps"])) == (described.offset, described.period_ps)
        for name in budget.CONDITIONS:
            if each["corner"] in budget.COUNTED or name != "count_margin_ps":
                assert float(each[name]) >= budget.MARGIN_PS, (each["corner"], each["edge"], name)
        assert float(each["open_distance_ps"]) >= budget.OPEN_DISTANCE_PS
        if each["corner"] in budget.COUNTED:
            assert 1 <= int(each["late_taps"]) <= described.taps - 1


def test_one_stage_fewer_fails_the_race_somewhere():
    assert min(float(each["race_margin_fewer_ps"]) for each in committed()) < budget.MARGIN_PS


# LISTED MISS
# With 7 untapped stages, the row's slowest falling tap edge at ff with a rising Q launched is 119.0 ps against the
# ruler rows' 113.1 ps, 5.2 %. The other fifteen cases lie within 2.4 %.
EDGE_MISSES = {("ff", "rise", "fall")}


@pytest.mark.parametrize("corner, edge, sense", [
    pytest.param(corner, edge, sense, marks=pytest.mark.xfail(reason="5.2 % at ff", raises=Missed, strict=True))
    if (corner, edge, sense) in EDGE_MISSES else (corner, edge, sense)
    for corner in library.corners(ROOT, budget.CONFIG) for edge in budget.EDGES for sense in ("rise", "fall")])
def test_the_ruler_rows_have_the_rows_own_tap_edges(corner, edge, sense):
    """errff_1's ruler rows drive D with the edge the row transient gives its taps, within 5 %."""
    [each] = [each for each in committed() if (each["corner"], each["edge"]) == (corner, edge)]
    stated_at = window.read(ROOT / "doc/datasheets/errff_1.csv", corner, window.RULER)
    assert stated_at[sense]["period_ps"] == float(each["period_ps"])
    found, stated = float(each[f"edge_{sense}_ps"]), stated_at[sense]["d_edge_ps"]
    if found != pytest.approx(stated, rel=0.05):
        raise Missed(f"the row's tap edge {found} ps against the ruler rows' {stated} ps")


def test_the_routed_block_is_clocked_at_the_rows_period():
    text = (ROOT / "flow/design/constraint.sdc").read_text()
    period = [line.split()[2] for line in text.splitlines() if line.startswith("set period ")]
    assert [round(float(each) * 1000) for each in period] == [row.load(ROOT / "flow/design/row.toml").period_ps]


def test_a_corner_outside_the_monitors_limits_fails(tmp_path, capsys):
    arguments = ["monitor", "budget", "--root", str(ROOT), "--corners", "nokit", "--work", str(tmp_path),
                 "--out", str(tmp_path / "budget.csv")]
    assert cli.main(arguments) == 1
    assert "corner nokit is not in signoff/monitor.toml" in capsys.readouterr().err


# PICKS OF A WORST, BOTH ORDERS
@pytest.mark.parametrize("later", ["rise", "fall"])
def test_the_race_takes_the_later_close_edge(later):
    window_at = stated()["tt"]
    window_at[later]["close_ps"], window_at[flip(later)]["close_ps"] = 1800.0, 1700.0
    taps = line(8, 8, "rise")["taps"]
    assert budget.margins(a_row(), "tt", "rise", taps, window_at, 4000)["race_margin_ps"] == taps[0] - 1800


@pytest.mark.parametrize("earlier", ["rise", "fall"])
def test_late_taps_are_held_to_the_earlier_close_edge(earlier):
    window_at = stated()["tt"]
    window_at[earlier]["close_ps"], window_at[flip(earlier)]["close_ps"] = 1700.0, 1800.0
    taps = line(8, 8, "rise")["taps"]
    assert budget.margins(a_row(), "tt", "rise", taps, window_at, 4000)["close_margin_ps"] == 1700 - (taps[-1] - 4000)


@pytest.mark.parametrize("nearer", [0, 1])
def test_the_open_distance_is_the_nearest_tap(nearer):
    window_at = stated()["tt"]
    taps = [4000.0 + 100, 4000.0 + 300]  # taps 1 and 2 of a two-tap row, 100 and 300 ps after the capture edge
    taps[nearer] = 4000.0 + window_at[budget.direction(row.Row(taps=2, offset=8), "rise", nearer + 1)]["open_ps"] + 5
    found = budget.margins(row.Row(taps=2, offset=8), "tt", "rise", taps, window_at, 4000)
    assert found["open_distance_ps"] == pytest.approx(5)


@pytest.mark.parametrize("t_d_fall, t_cq, end", [(1920.0, 400.0, 3920.0), (2500.0, 400.0, 4400.0)])
def test_the_read_slice_ends_at_the_earlier_event(t_d_fall, t_cq, end):
    window_at = stated()["tt"]
    for each in window_at.values():
        each["t_d_fall_ps"], each["t_cq_ps"] = t_d_fall, t_cq
    assert budget.slice_end(window_at, 4000) == end


@pytest.mark.parametrize("slower", [0, 1])
def test_the_slowest_tap_edge_is_written(slower):
    arrivals, window_at = canned(), stated(later_close(8, 150))
    found = budget.search(a_row(), arrivals, window_at)[0]
    for corner in arrivals:
        for edge in budget.EDGES:
            edges = arrivals[corner][edge]["edges"]
            senses = [budget.direction(a_row(), edge, k) for k in range(1, 9)]
            rising = [k for k, sense in enumerate(senses) if sense == "rise"]
            edges[rising[slower]] = 400.0
            edges[rising[1 - slower]] = 390.0
    rows = budget.budget(a_row(period=found), arrivals, window_at)
    assert {each["edge_rise_ps"] for each in rows} == {400.0}
