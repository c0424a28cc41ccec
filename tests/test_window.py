import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from orcanary import library
from orcanary.characterise import bench, window
from orcanary.monitor import budget

STANDIN = ROOT / "tests/cases/errff_standin.spice"
STANDIN_CLOCKED = ROOT / "tests/cases/errff_standin_clocked.spice"
STANDIN_TLINE = ROOT / "tests/cases/errff_standin_tline.spice"
STANDIN_DELAYED = ROOT / "tests/cases/errff_standin_delayed.spice"
STANDIN_OPEN, STANDIN_CLOSE, STANDIN_READ = 0, 400, 1000
VDD = 1.8


def direction(err_open_inside=1.0, err_open_outside=0.0, err_close_inside=1.0, err_close_outside=0.0,
              window_ps=1000.0, window_error_pct=0.0):
    return locals()


def no_models(folder):
    """A model header for stand-ins, which need none."""
    header = folder / "header.spice"
    header.write_text("* no models\n")
    return header


# BISECTION
def probes(search, inside_of):
    """What ngspice prints for a search, with ERR high wherever inside_of(arrival) holds."""
    low, high = search.low, search.high
    found = []
    for _ in range(search.steps):
        mid = round((low + high) / 2, 2)
        inside = inside_of(mid)
        found.append((mid, VDD if inside else 0.0))
        if (search.edge == "open") == inside:
            high = mid
        else:
            low = mid
    return found


@pytest.mark.parametrize("edge, low, high, true", [("open", -40, 40, -12.3), ("close", 40, 2600, 1833.3)])
def test_bisection_finds_the_edge_to_one_ps(edge, low, high, true):
    search = window.Search(edge, "rise", low, high)
    inside = (lambda t: t > true) if edge == "open" else (lambda t: t < true)
    assert abs(search.result(probes(search, inside), VDD) - true) <= window.RESOLUTION_PS


@pytest.mark.parametrize("edge, inside, bound", [("open", True, "low"), ("open", False, "high"),
                                                 ("close", True, "high"), ("close", False, "low")])
def test_a_bracket_without_an_edge_gives_its_bound(edge, inside, bound):
    search = window.Search(edge, "fall", 100, 180)
    assert search.result(probes(search, lambda t: inside), VDD) == getattr(search, bound)


def test_a_probe_off_the_bisection_fails():
    search = window.Search("open", "rise", -40, 40)
    found = probes(search, lambda t: t > 0)
    found[3] = (found[3][0] + 1, found[3][1])
    with pytest.raises(ValueError, match="bisection stands at"):
        search.result(found, VDD)


def test_the_bench_bisects_to_one_ps():
    # design review R7's brackets: 40 ps either side of the open edge, from there to the read time
    assert window.Search("open", "rise", -40, 40).steps == 7
    assert window.Search("close", "rise", 40, 2580).steps == 12


def test_missing_steps_fail():
    search = window.Search("close", "rise", 40, 2000)
    with pytest.raises(ValueError, match="bisection steps"):
        search.result(probes(search, lambda t: t < 900)[:-1], VDD)


def test_an_empty_range_fails():
    with pytest.raises(ValueError, match="empty search range"):
        window.Search("open", "rise", 10, 10)


# WORSE OF TWO DIRECTIONS
@pytest.mark.parametrize("name, low, high, pick", [
    ("err_open_inside", 0.91, 0.99, "low"), ("err_close_inside", 0.5, 0.95, "low"),
    ("err_open_outside", 0.01, 0.09, "high"), ("err_close_outside", 0.0, 0.2, "high"),
    ("window_ps", 1800.0, 1850.0, "low")])
def test_the_worse_direction_is_taken_in_either_order(name, low, high, pick):
    expected = low if pick == "low" else high
    assert window.worse(direction(**{name: low}), direction(**{name: high}))[name] == expected
    assert window.worse(direction(**{name: high}), direction(**{name: low}))[name] == expected


def test_the_larger_error_keeps_its_sign():
    # design review X5: the rising window 15 % under its stated value, the falling one 5 % over
    for rise, fall in ((-15.0, 5.0), (5.0, -15.0)):
        figures = window.worse(direction(window_error_pct=rise), direction(window_error_pct=fall))
        assert figures["window_error_pct"] == -15.0
    assert window.worse(direction(window_error_pct=3.0), direction(window_error_pct=12.0))["window_error_pct"] == 12.0


# READ TIME
def test_read_time_margin():
    assert window.read_time(1800, 200, 100, 400) == 2200  # the 100 ps floor
    assert window.read_time(1800, 200, 100, 1000) == 2300  # a fifth of the window
    assert window.read_time(1800, 200, 100, 1001) == 2310  # rounded up to 10 ps


@pytest.mark.parametrize("read, good", [(2100, True), (2099, False), (3800, True), (3801, False)])
def test_read_time_must_lie_in_the_slice_less_its_guard(read, good):
    if good:
        window.check_read(read, 2100, 3900, "x")
    else:
        with pytest.raises(ValueError, match="leaves the read slice"):
            window.check_read(read, 2100, 3900, "x")


# DECKS
@pytest.fixture
def deck(tmp_path):
    header = no_models(tmp_path)
    return window.Deck(window.Setup(header, STANDIN, VDD, "stand-in"), "t")


def pulse(text, source):
    """The numbers of one pulse source in a deck, in ps where they are times."""
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    numbers = [float(word) for word in re.search(r"pulse\((.*)\)", line).group(1).split()]
    return numbers[:2] + [value * 1e12 for value in numbers[2:]]


def test_each_direction_moves_d_the_right_way(deck):
    assert deck.levels("rise") == (0, VDD)
    assert deck.levels("fall") == (VDD, 0)


def test_the_clock_crosses_half_vdd_at_the_launch_edge(deck):
    low, high, delay, rise, fall, width, period = pulse(deck.text([]), "vclk")
    assert (low, high) == (0, VDD)
    assert delay + rise / 2 == pytest.approx(window.FIRST_PS)
    assert period == pytest.approx(window.PERIOD_PS)
    assert deck.capture == window.FIRST_PS + window.PERIOD_PS


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_d_crosses_half_vdd_at_its_arrival(deck, direction):
    text, _ = window.delays_deck(deck, direction, 150)
    old, new, start, rise, _, _, _ = pulse(text, "vd_dut")
    assert (old, new) == deck.levels(direction)
    assert start + rise / 2 == pytest.approx(deck.capture + 150)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_clock_delays_take_an_early_d(deck, direction):
    text, names = window.delays_deck(deck, direction, window.EARLY_PS)
    assert window.EARLY_PS < -window.WIDE_OPEN_PS[1]
    assert names == ["t_d", "t_d_fall", "t_cq"]
    assert f"targ v(q_dut) val={VDD / 2} {direction}=1" in text


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_the_latch_delays_follow_d(deck, direction):
    text, names = window.delays_deck(deck, direction, 400)
    assert names == ["t_ds", "t_xor"]
    assert f"trig v(d_dut) val={VDD / 2} {direction}=1 targ v(x_dut.shadow_s) val={VDD / 2} {direction}=1" in text


@pytest.mark.parametrize("arrival", [400, 1400])
def test_the_latch_delays_run_past_the_arrival(deck, arrival):
    text, _ = window.delays_deck(deck, "rise", arrival)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2]) * 1e12
    assert stop >= deck.capture + arrival + 1000


# RESTART
HELD = [".ic v(x_dut.m)=1.8"]


@pytest.mark.parametrize("start", [2340, 4260])
def test_a_restarted_deck_keeps_the_capture_edge_and_d(tmp_path, start):
    deck = window.Deck(window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in"), "t", start, HELD)
    text, _ = window.delays_deck(deck, "rise", 150)
    _, _, delay, rise, _, _, period = pulse(text, "vclk")
    assert delay + rise / 2 == pytest.approx(window.FIRST_PS + window.PERIOD_PS - start) == pytest.approx(deck.capture)
    _, _, begin, ramp, _, _, _ = pulse(text, "vd_dut")
    assert begin + ramp / 2 == pytest.approx(deck.capture + 150)
    assert HELD[0] in text.splitlines()


@pytest.mark.parametrize("start", [2339, 4261])
def test_a_restart_on_a_clock_edge_fails(tmp_path, start):
    with pytest.raises(ValueError, match="clock steady low"):
        window.Deck(window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in"), "t", start, HELD)


def test_a_restart_without_a_state_fails(tmp_path):
    with pytest.raises(ValueError, match="needs a settled state"):
        window.Deck(window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in"), "t", 3800, [])


def test_d_moving_before_the_restart_fails(tmp_path):
    deck = window.Deck(window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in"), "t", 3800, HELD)
    deck.copy("a", "rise", -460)  # D's ramp starts at the restart
    with pytest.raises(ValueError, match="0.1 ps before the deck's restart"):
        deck.copy("b", "rise", -460.1)


def test_the_clock_delays_never_restart(tmp_path):
    deck = window.Deck(window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in"), "t", 2400, HELD)
    with pytest.raises(ValueError, match="launch cycle"):
        window.delays_deck(deck, "rise", window.EARLY_PS)


def test_the_restart_stands_its_guard_before_d_moves(tmp_path):
    setup = window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in")
    setup.shift = {"rise": 120.0, "fall": 0.0}
    # D moves at 4300 - 350 - 40 - 120 ps at the earliest, less 100 ps, down to 10 ps
    assert setup.restart_for(-350) == 3690
    assert setup.restart_for(-1700) == 2340  # the clock's fall ends at 2340 ps
    assert setup.restart_for(-1700.1) == 0


def test_a_deck_whose_d_moves_before_the_restart_takes_the_full_history(tmp_path):
    setup = window.Setup(no_models(tmp_path), STANDIN, VDD, "stand-in")
    assert setup.held("rise", -350) == (0, [])
    setup.settled = {"rise": (3810, HELD)}
    assert setup.held("rise", -450) == (3810, HELD)  # D starts at 4300 - 450 - 40 ps
    assert setup.held("rise", -450.1) == (0, [])
    assert setup.held("fall", 0) == (0, [])


def test_the_held_nodes_leave_out_what_sources_drive(tmp_path):
    header = no_models(tmp_path)
    assert window.Deck(window.Setup(header, STANDIN, VDD, "t"), "t").driven("dut") == ["vpwr", "clk", "d_dut"]
    ruler = window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15)
    deck = window.Deck(window.Setup(header, STANDIN, VDD, "t", ruler=ruler), "t")
    assert deck.driven("dut") == ["vpwr", "clk", "s_dut"]


def test_delays_are_read_in_ps(monkeypatch, tmp_path):
    printed = "delay t_d 2.0168e-09\ndelay t_d_fall 1.9404e-09\ndelay t_cq 3.762e-10\ndone\n"
    monkeypatch.setattr(bench, "run", lambda text, folder, name, init: printed)
    header = no_models(tmp_path)
    found = window.run_delays(window.Setup(header, STANDIN, VDD, "stand-in"), "rise", window.EARLY_PS, tmp_path)
    assert found == pytest.approx({"t_d": 2016.8, "t_d_fall": 1940.4, "t_cq": 376.2})


def test_every_include_of_the_model_header_exists(tmp_path):
    lines = window.header_file(library.corner(ROOT, "tt"), tmp_path).read_text().splitlines()
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert includes and all(Path(path).is_file() for path in includes)
    assert lines[-1] == ".temp 25"


# FIGURES OF ONE CORNER
def test_compare_gives_the_window_and_its_error():
    found = {f"{edge}_{d}": {"edge_ps": value, "inside": 1.0, "outside": 0.0}
             for d in window.DIRECTIONS for edge, value in (("open", -10.0), ("close", 1833.3))}
    stated = {d: {"open_ps": 0.0, "close_ps": 1800.0} for d in window.DIRECTIONS}
    result = window.compare(found, stated)["fall"]
    assert result["window_ps"] == pytest.approx(1843.3)
    assert result["window_error_pct"] == pytest.approx(43.3 / 18)


# Delays and edges of errff_1 at tt, given to two places so that the datasheet's rounding shows.
CANNED_DELAYS = {"rise": {"t_d": 2016.84, "t_d_fall": 1940.42, "t_cq": 376.21, "t_ds": 177.13, "t_xor": 124.52},
                 "fall": {"t_d": 2016.84, "t_d_fall": 1940.42, "t_cq": 405.66, "t_ds": 243.77, "t_xor": 85.68}}
CANNED_EDGES = {"open_rise": -10.04, "close_rise": 1833.27, "open_fall": -40.36, "close_fall": 1810.44}


@pytest.fixture
def canned(monkeypatch, tmp_path):
    """window.state() with ngspice replaced by the canned figures; returns what each search and delay run was given."""
    calls = {"searches": [], "delays": [], "settled": []}

    def run_delays(setup, direction, arrival, folder):
        calls["delays"].append((direction, arrival))
        names = ("t_d", "t_d_fall", "t_cq") if arrival < 0 else ("t_ds", "t_xor")
        if arrival < 0 and setup.ruler is not None:
            names += ("t_drive", "d_edge")
        return {name: CANNED_DELAYS[direction][name] for name in names}

    def run_search(setup, search, read, folder):
        calls["searches"].append((search.name, search.low, search.high, read))
        edge = CANNED_EDGES[search.name]
        if not search.low < edge < search.high:
            edge = search.bound(search.edge == "close")
        return {"edge_ps": edge, "inside": 1.0, "outside": 0.0}

    def run_settle(setup, direction, start, folder):
        calls["settled"].append((direction, start, dict(setup.shift)))
        return start, [f".ic v(x_dut.m_{direction})=0"]

    header = no_models(tmp_path)
    monkeypatch.setattr(window, "run_delays", run_delays)
    monkeypatch.setattr(window, "run_search", run_search)
    monkeypatch.setattr(window, "run_settle", run_settle)
    monkeypatch.setattr(window, "header_file", lambda corner, folder: header)
    monkeypatch.setattr(bench, "kit_init", lambda folder: None)
    return calls


def test_state_on_canned_figures(canned, tmp_path):
    rows = window.state(library.corner(ROOT, "tt"), STANDIN, tmp_path, 1)
    # slice end: the 2000 ps half period plus DCLK's fall of 1940.42 ps, ahead of 4000 + 376.21 ps.
    # read: (1833.27 + 243.77 + 124.52 + a fifth of 1850.80) ps = 2571.72 ps, up to 2580 ps.
    shared = {"corner": "tt", "period_ps": 4000, "ramp_ps": 80, "driver": "ramp", "d_edge_ps": 48.0, "wire_ff": 0,
              "t_d_ps": 2016.8, "t_d_fall_ps": 1940.4,
              "slice_start_ps": 2141.4, "slice_end_ps": 3940.4, "read_ps": 2580}
    assert rows == [
        {**shared, "direction": "rise", "open_ps": -10.0, "close_ps": 1833.3, "window_ps": 1843.3, "t_cq_ps": 376.2,
         "t_ds_ps": 177.1, "t_xor_ps": 124.5},
        {**shared, "direction": "fall", "open_ps": -40.4, "close_ps": 1810.4, "window_ps": 1850.8, "t_cq_ps": 405.7,
         "t_ds_ps": 243.8, "t_xor_ps": 85.7},
    ]


def test_state_searches_where_the_method_says(canned, tmp_path):
    window.state(library.corner(ROOT, "tt"), STANDIN, tmp_path, 1)
    searches = [(name, round(low, 6), round(high, 6), read) for name, low, high, read in canned["searches"]]
    first, final = searches[:4], searches[4:]
    assert first == [("open_rise", -300, 300, 3840.42), ("close_rise", 300, 3840.42, 3840.42),
                     ("open_fall", -300, 300, 3840.42), ("close_fall", 300, 3840.42, 3840.42)]
    assert final == [("open_rise", -50.04, 29.96, 2580), ("close_rise", 29.96, 2580, 2580),
                     ("open_fall", -80.36, -0.36, 2580), ("close_fall", -0.36, 2580, 2580)]
    # latch delays a quarter of each window before its close edge
    assert canned["delays"] == [("rise", window.EARLY_PS), ("fall", window.EARLY_PS),
                                ("rise", pytest.approx(1372.4425)), ("fall", pytest.approx(1347.74))]


def test_state_settles_each_direction_once_before_the_earliest_probe(canned, tmp_path):
    window.state(library.corner(ROOT, "tt"), STANDIN, tmp_path, 1)
    # the first open bracket's low end less the bench's range and the level offset: D moves from 4300 - 350 - 40 ps
    assert canned["settled"] == [("rise", 3810, {"rise": 0.0, "fall": 0.0}), ("fall", 3810, {"rise": 0.0, "fall": 0.0})]


def test_a_ruler_state_settles_after_the_shift_is_known(canned, monkeypatch, tmp_path):
    for each in CANNED_DELAYS.values():
        monkeypatch.setitem(each, "t_drive", 750.7)
        monkeypatch.setitem(each, "d_edge", 382.7)
    ruler = window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15)
    window.state(library.corner(ROOT, "ss"), STANDIN, tmp_path, 1, 3800, ruler)
    shift = {"rise": 750.7, "fall": 750.7}
    # 4100 - 350 - 40 - 750.7 ps, less the guard, down to 10 ps
    assert canned["settled"] == [("rise", 2850, shift), ("fall", 2850, shift)]


def test_state_refuses_an_edge_at_a_bound(canned, monkeypatch, tmp_path):
    monkeypatch.setitem(CANNED_EDGES, "close_fall", 5000.0)
    with pytest.raises(ValueError, match="no close edge for fall D between 300 and 3840.42 ps"):
        window.state(library.corner(ROOT, "tt"), STANDIN, tmp_path, 1)


# NGSPICE OUTPUT
def search_output(search, inside_of, drop=None, edge=None):
    lines = [f"probe {search.name} {step} {mid} {level}" for step, (mid, level) in enumerate(probes(search, inside_of))]
    lines.append(f"edge {search.name} {edge if edge is not None else search.result(probes(search, inside_of), VDD)}")
    lines += [f"level {search.name}_inside 1.79", f"level {search.name}_outside 0.001", "done"]
    if drop is not None:
        del lines[drop]
    return "\n".join(lines) + "\n"


def test_search_output_is_read():
    search = window.Search("open", "rise", -40, 40)
    found = window.read_search(search_output(search, lambda t: t > -12), search, VDD)
    assert abs(found["edge_ps"] + 12) <= 1 and found["inside"] == pytest.approx(1.79 / VDD)


@pytest.mark.parametrize("drop, message", [(-1, "before the session finished"), (-2, "no level"),
                                           (0, "probe 1 out of order")])
def test_truncated_search_output_fails(drop, message):
    search = window.Search("open", "rise", -40, 40)
    with pytest.raises(ValueError, match=message):
        window.read_search(search_output(search, lambda t: t > -12, drop=drop), search, VDD)


def test_garbled_search_output_fails():
    search = window.Search("open", "rise", -40, 40)
    text = search_output(search, lambda t: t > -12).replace("probe open_rise 2 ", "probe open_rise 2 x")
    with pytest.raises(ValueError, match="unreadable ngspice line"):
        window.read_search(text, search, VDD)


def test_an_edge_that_disagrees_with_its_probes_fails():
    search = window.Search("open", "rise", -40, 40)
    with pytest.raises(ValueError, match="ngspice put the edge"):
        window.read_search(search_output(search, lambda t: t > -12, edge=5.0), search, VDD)


# INPUTS
def test_a_missing_netlist_fails(tmp_path):
    header = no_models(tmp_path)
    with pytest.raises(FileNotFoundError, match="no netlist of errff_1"):
        window.Setup(header, tmp_path / "errff_1.spice", VDD, "t")


def test_a_netlist_without_the_cell_fails(tmp_path):
    header = no_models(tmp_path)
    (tmp_path / "other.spice").write_text(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt errff_1"):
        window.Setup(header, tmp_path / "other.spice", VDD, "t")


def test_an_unknown_process_has_no_model_section(tmp_path):
    with pytest.raises(ValueError, match="no section nokit"):
        window.header_file({"name": "nokit", "process": "nokit", "temp": 25}, tmp_path)


def test_the_committed_datasheet_is_read():
    for corner in ("tt", "ss"):
        stated = window.read(ROOT / "doc/datasheets/errff_1.csv", corner)
        assert set(stated) == {"rise", "fall"}


def test_a_missing_datasheet_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no datasheet"):
        window.read(tmp_path / "errff_1.csv", "tt")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.split("\n", 1)[1], "generator's note"),
    (lambda text: text.replace("read_ps", "read"), "lacks the columns"),
    (lambda text: text.replace(",fall,", ",sideways,", 1), "unexpected direction"),
    (lambda text: "\n".join(line for line in text.splitlines() if ",fall," not in line), "no rising and falling"),
    (lambda text: text.replace(",rise,4000,80,ramp,48.0,", ",rise,4000,80,ramp,x48.0,", 1), "unreadable row"),
    (lambda text: text.replace(",rise,4000,80,ramp,", ",rise,4000,80,wire,", 1), "unknown driver 'wire'"),
])
def test_a_damaged_datasheet_fails(tmp_path, damage, message):
    path = tmp_path / "errff_1.csv"
    path.write_text(damage((ROOT / "doc/datasheets/errff_1.csv").read_text()))
    with pytest.raises(ValueError, match=message):
        window.read(path, "tt")


def test_the_committed_datasheet_has_the_default_stimulus():
    for corner in ("tt", "ss"):
        for each in window.read(ROOT / "doc/datasheets/errff_1.csv", corner).values():
            assert (each["period_ps"], each["ramp_ps"]) == (window.PERIOD_PS, window.RAMP_PS)


def test_the_committed_read_times_follow_the_rule():
    text = (ROOT / "doc/datasheets/errff_1.csv").read_text().splitlines()
    rows = [dict(zip(text[1].split(","), line.split(","))) for line in text[2:]]
    groups = {(row["corner"], row["driver"]) for row in rows}
    assert groups == ({("tt", "ramp"), ("ss", "ramp")}
                      | {(corner, "dlyinv_2") for corner in library.corners(ROOT, budget.CONFIG)})
    for corner, driver in groups:
        both = [row for row in rows if (row["corner"], row["driver"]) == (corner, driver)]
        value = lambda key: max(float(row[key]) for row in both)  # noqa: E731
        read = window.read_time(value("close_ps"), value("t_ds_ps"), value("t_xor_ps"), value("window_ps"))
        assert abs(read - float(both[0]["read_ps"])) <= 10, (corner, driver)
        window.check_read(float(both[0]["read_ps"]), value("slice_start_ps"), value("slice_end_ps"), corner)


def test_the_ruler_rows_are_read_apart():
    for corner in library.corners(ROOT, budget.CONFIG):
        stated = window.read(ROOT / "doc/datasheets/errff_1.csv", corner, window.RULER)
        assert {each["wire_ff"] for each in stated.values()} != {0.0}
    with pytest.raises(ValueError, match="no rising and falling D rows at ff with the ramp driver"):
        window.read(ROOT / "doc/datasheets/errff_1.csv", "ff")


def test_a_ruler_copy_drives_d_through_two_loaded_stages(tmp_path):
    ruler = window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15)
    setup = window.Setup(no_models(tmp_path), STANDIN, VDD, "t", ruler=ruler)
    setup.shift = {"rise": 500.0, "fall": 300.0}
    deck = window.Deck(setup, "ruler")
    deck.copy("a", "fall", 100)
    text = "\n".join(deck.lines)
    assert f'.include "{(ROOT / "tests/cases/budget/dlyinv_2.spice").resolve()}"' in text
    # the source starts the ramp so that D crosses half way 100 ps after the capture edge
    start = (window.FIRST_PS + window.PERIOD_PS + 100 - 300 - window.RAMP_PS / 2) * 1e-12
    assert f"vd_a s_a 0 pulse(1.8 0 {start:.6e}" in text
    assert "x_a_pre s_a 0 0 vpwr vpwr m_a dlyinv_2" in text and "c_a_pre m_a 0 4.500000e-15" in text
    assert "x_a_drive m_a 0 0 vpwr vpwr d_a dlyinv_2" in text and "x_a_next d_a 0 0 vpwr vpwr n_a dlyinv_2" in text
    assert text.count(" errff_1") == 3 and "x_a_load clk m_a " in text and "x_a_after clk n_a " in text
    assert deck.move("a", "rise", "mid")[0] == f"let start = ({window.FIRST_PS + window.PERIOD_PS - 40 - 500.0} + mid) * 1e-12"


def test_a_coupled_ruler_takes_the_coupling_out_of_each_nets_wire(tmp_path):
    ruler = window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15, 1e-15, 0.5e-15)
    setup = window.Setup(no_models(tmp_path), STANDIN, VDD, "t", ruler=ruler)
    deck = window.Deck(setup, "ruler")
    deck.copy("a", "fall", 100)
    text = "\n".join(deck.lines)
    assert "c_a_pre m_a 0 2.000000e-15" in text and "c_a_drive d_a 0 2.000000e-15" in text
    for name, given, taken in (("pre", "s_a", "m_a"), ("drive", "m_a", "d_a"), ("next", "d_a", "n_a")):
        assert f"cc_a_{name} {given} {taken} 1.000000e-15" in text
        assert f"ck_a_{name} {taken} clk 5.000000e-16" in text


@pytest.mark.parametrize("coupling, clock", [(-1e-16, 0), (2.3e-15, 0), (2e-15, 0.6e-15), (0, -1e-16)])
def test_couplings_past_the_wire_or_below_zero_fail(coupling, clock):
    with pytest.raises(ValueError, match="a coupling of"):
        window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15, coupling, clock)


def test_couplings_that_take_the_whole_wire_are_taken():
    ruler = window.Ruler(ROOT / "tests/cases/budget/dlyinv_2.spice", 4.5e-15, 2e-15, 0.5e-15)
    assert (ruler.coupling, ruler.clock) == (2e-15, 0.5e-15)


def test_a_ruler_without_its_stage_fails(tmp_path):
    (tmp_path / "dlyinv_2.spice").write_text(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt dlyinv_2"):
        window.Ruler(tmp_path / "dlyinv_2.spice", 1e-15)


# THE SEARCH IN NGSPICE, ON A STAND-IN WITH A KNOWN WINDOW
@pytest.fixture
def standin(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    header = no_models(tmp_path)
    return window.Setup(header, STANDIN, VDD, "stand-in", period=400)


@pytest.mark.parametrize("edge, low, high, true", [("open", -40, 40, STANDIN_OPEN), ("close", 40, 900, STANDIN_CLOSE)])
def test_ngspice_bisects_the_standin(standin, tmp_path, edge, low, high, true):
    found = window.run_search(standin, window.Search(edge, "fall", low, high), STANDIN_READ, tmp_path)
    assert abs(found["edge_ps"] - true) <= window.RESOLUTION_PS
    assert found["inside"] > 0.6 and found["outside"] < 0.4


@pytest.mark.parametrize("edge, low, high, bound", [("open", 50, 130, 50), ("close", 500, 900, 500)])
def test_ngspice_gives_the_bound_without_an_edge(standin, tmp_path, edge, low, high, bound):
    found = window.run_search(standin, window.Search(edge, "rise", low, high), STANDIN_READ, tmp_path)
    assert found["edge_ps"] == bound


# The clocked stand-in's switches act at ngspice's time points rather than at a breakpoint, about 1 ps late.
@pytest.mark.parametrize("edge, low, high, rise, fall", [("open", -40, 40, STANDIN_OPEN, 40),
                                                         ("close", 40, 900, 200, 40)])
def test_ngspice_finds_the_clocked_standin_window_for_rising_d_only(tmp_path, edge, low, high, rise, fall):
    header = no_models(tmp_path)
    setup = window.Setup(header, STANDIN_CLOCKED, VDD, "clocked stand-in", period=400)
    found = window.run_search(setup, window.Search(edge, "rise", low, high), STANDIN_READ, tmp_path)
    assert abs(found["edge_ps"] - rise) <= 2 * window.RESOLUTION_PS
    assert window.run_search(setup, window.Search(edge, "fall", low, high), STANDIN_READ, tmp_path)["edge_ps"] == fall


@pytest.mark.parametrize("edge, low, high", [("open", -40, 40), ("close", 20, 150)])
def test_a_restarted_search_finds_the_full_historys_edge(tmp_path, edge, low, high):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    setup = window.Setup(no_models(tmp_path), STANDIN_DELAYED, VDD, "delayed stand-in", period=400)
    search = window.Search(edge, "rise", low, high)
    full = window.run_search(setup, search, 150, tmp_path / "full")
    start, held = window.run_settle(setup, "rise", 600, tmp_path)
    assert "v(x_dut.dclk)" in " ".join(held) and "v(d_dut)" not in " ".join(held)
    moving = next(float(line.split("=")[1]) for line in held if "v(x_dut.dclk)" in line)
    assert 0.3 < moving < 1.5  # the RC still falls at the restart
    setup.settled = {"rise": (start, held)}
    again = window.run_search(setup, search, 150, tmp_path / "restart")
    assert "\n.ic v(x_dut.dclk)=" in (tmp_path / "restart" / f"{search.name}.sp").read_text()
    assert again["edge_ps"] == pytest.approx(full["edge_ps"], abs=window.RESOLUTION_PS)
    if edge == "close":
        assert 70 < full["edge_ps"] < 90
        # a state that lost the RC closes the window later
        setup.settled = {"rise": (start, [line.replace(f"={moving:.9g}", "=0") for line in held])}
        assert window.run_search(setup, search, 150, tmp_path / "lost")["edge_ps"] > full["edge_ps"] + 10


def test_a_settling_run_that_writes_no_state_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda text, folder, name, init: "done\n")
    setup = window.Setup(no_models(tmp_path), STANDIN_DELAYED, VDD, "delayed stand-in", period=400)
    with pytest.raises(FileNotFoundError, match="wrote nothing"):
        window.run_settle(setup, "rise", 600, tmp_path)


def test_a_settling_run_past_the_move_of_d_fails(tmp_path):
    setup = window.Setup(no_models(tmp_path), STANDIN_DELAYED, VDD, "delayed stand-in", period=400)
    with pytest.raises(ValueError, match="D moves before the settling run's end"):
        window.run_settle(setup, "rise", 660, tmp_path)


def test_a_failing_ngspice_run_fails(standin, tmp_path):
    standin.netlist = tmp_path / "gone.spice"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        window.run_search(standin, window.Search("open", "rise", -40, 40), STANDIN_READ, tmp_path)


# LISTED MISS
# The first stand-in delayed D on ideal transmission lines. ngspice-45 corrupted its heap re-running a transient
# of it in one session, with SIGSEGV or SIGABRT in 19 of 20 runs of the first version of these tests, depending
# on the length of the folder's path. It passes now, but valgrind still reports an invalid read inside ngspice on
# its close-edge deck, so it stays as a listed miss, and the sample-and-hold stand-in took its place.
# Only the crash is expected: a missing ngspice (FileNotFoundError) or a wrong edge still fails.
@pytest.mark.xfail(reason="ngspice-45 crashes re-running transients of ideal transmission lines",
                   raises=RuntimeError, strict=False)
def test_ngspice_bisects_the_transmission_line_standin(tmp_path):
    header = no_models(tmp_path)
    setup = window.Setup(header, STANDIN_TLINE, VDD, "stand-in on delay lines", period=400)
    for edge, low, high, true in (("open", -90, -10, -50), ("close", 300, 900, 400)):
        found = window.run_search(setup, window.Search(edge, "fall", low, high), STANDIN_READ, tmp_path)
        assert abs(found["edge_ps"] - true) <= window.RESOLUTION_PS


# COMMANDS
def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    from orcanary import cli

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["errff-window"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_the_bench_without_its_netlist_fails(monkeypatch, capsys, tmp_path):
    from orcanary import cli

    header = no_models(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["errff-window", "--datasheet", str(ROOT / "doc/datasheets/errff_1.csv")]) == 1
    assert "no netlist of errff_1" in capsys.readouterr().err


def test_the_datasheet_without_its_netlist_fails(capsys, tmp_path):
    from orcanary import cli

    assert cli.main(["datasheet", "--netlist", str(tmp_path / "errff_1.spice"), "--work", str(tmp_path)]) == 1
    assert "no netlist of errff_1" in capsys.readouterr().err
