import pytest

from conftest import ROOT
from orcanary import library
from orcanary.characterise import bench, levels

DATASHEET = ROOT / "doc/datasheets/errff_1.csv"
NETLIST = ROOT / "build/extracted/errff_1.spice"
LIMITS = {(edge, side): 0.9 if side == "inside" else 0.1 for edge in ("open", "close") for side in levels.SIDES}


# PLANTED MISTAKES IN THE STATED WINDOW
def swap_directions(edges):
    return {"rise": edges["fall"], "fall": edges["rise"]}


def swap_edges(edges):
    return {d: {"open": edge["close"], "close": edge["open"]} for d, edge in edges.items()}


def twice_too_wide(edges):
    return {d: {"open": edge["open"], "close": edge["open"] + 2 * (edge["close"] - edge["open"])}
            for d, edge in edges.items()}


PLANTED = {"directions swapped": swap_directions, "edges swapped": swap_edges, "window twice too wide": twice_too_wide}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """ERR of the extracted errff_1 at tt beside the committed edges and beside each planted mistake, in one session."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make"
    edges, timing = levels.stated(DATASHEET, "tt")
    points = [(direction, arrival) for plant in [lambda e: e, *PLANTED.values()]
              for direction, _, _, arrival in levels.probes(plant(edges))]
    found = levels.measure(library.corner(ROOT, "tt"), NETLIST, timing, points, tmp_path_factory.mktemp("levels"))
    return edges, found


def test_err_is_where_the_datasheet_says_at_tt(simulated):
    edges, found = simulated
    assert levels.failures(edges, found, levels.bounds(ROOT)) == []


@pytest.mark.parametrize("plant", PLANTED)
def test_a_planted_mistake_fails(simulated, plant):
    edges, found = simulated
    assert levels.failures(PLANTED[plant](edges), found, levels.bounds(ROOT))


# JUDGEMENT
def test_probes_stand_inside_and_outside_each_edge():
    found = levels.probes({"rise": {"open": -10.0, "close": 1800.0}})
    assert found == [("rise", "open", "inside", 0.0), ("rise", "open", "outside", -20.0),
                     ("rise", "close", "inside", 1790.0), ("rise", "close", "outside", 1810.0)]


@pytest.mark.parametrize("edge, side, level, good", [
    ("open", "inside", 0.9, True), ("open", "inside", 0.899, False),
    ("close", "inside", 0.9, True), ("close", "inside", 0.899, False),
    ("open", "outside", 0.1, True), ("open", "outside", 0.101, False),
    ("close", "outside", 0.1, True), ("close", "outside", 0.101, False)])
def test_levels_just_past_each_bound_fail(edge, side, level, good):
    edges = {"rise": {"open": 0.0, "close": 1000.0}}
    found = {("rise", arrival): (1.0 if each_side == "inside" else 0.0)
             for _, _, each_side, arrival in levels.probes(edges)}
    (arrival,) = [a for _, name, each_side, a in levels.probes(edges) if (name, each_side) == (edge, side)]
    found[("rise", arrival)] = level
    assert (levels.failures(edges, found, LIMITS) == []) is good


def test_the_bounds_are_the_locked_rows():
    assert levels.bounds(ROOT) == LIMITS


def test_a_missing_level_fails():
    with pytest.raises(ValueError, match="no ERR level for rise D at 0 ps"):
        levels.failures({"rise": {"open": -10.0, "close": 1800.0}}, {}, LIMITS)


# INPUTS
def test_a_missing_netlist_fails(tmp_path):
    timing = {"period_ps": 4000, "ramp_ps": 80, "read_ps": 2580}
    with pytest.raises(FileNotFoundError, match="no netlist of errff_1"):
        levels.deck(library.corner(ROOT, "tt"), tmp_path / "errff_1.spice", timing, [("rise", 0.0)],
                    tmp_path / "header.spice")


def test_a_missing_datasheet_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no datasheet"):
        levels.stated(tmp_path / "errff_1.csv", "tt")


def damage_tt_rise(column, value):
    """The datasheet with one field of the tt rising-D row replaced."""
    def damage(text):
        lines = text.splitlines()
        index = lines[1].split(",").index(column)
        for number, line in enumerate(lines):
            if line.startswith("tt,rise,"):
                fields = line.split(",")
                fields[index] = value
                lines[number] = ",".join(fields)
        return "\n".join(lines) + "\n"
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(",fall,", ",sideways,", 1), "no single rising and falling"),
    (damage_tt_rise("open_ps", "x"), "unreadable row"),
    (damage_tt_rise("read_ps", "9999"), "differ in period, ramp or read time"),
    (lambda text: text.replace("open_ps", "opening"), "unreadable row"),
])
def test_a_damaged_datasheet_fails(tmp_path, damage, message):
    path = tmp_path / "errff_1.csv"
    path.write_text(damage(DATASHEET.read_text()))
    with pytest.raises(ValueError, match=message):
        levels.stated(path, "tt")


@pytest.mark.parametrize("text, message", [
    ("level 0 1.79\nlevel 1 0.0\n", "before the session finished"),
    ("level 0 1.79\ndone\n", "1 of 2 ERR levels"),
    ("level 0 1.79\nlevel 1 x\ndone\n", "unreadable ngspice line"),
])
def test_garbled_ngspice_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        levels.read_levels(text, 2, 1.8)


def test_a_failing_ngspice_run_fails(monkeypatch, tmp_path):
    def crash(deck, folder, name="deck", init=None):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(bench, "run", crash)
    monkeypatch.setattr(bench, "kit_init", lambda folder: None)
    netlist = tmp_path / "errff_1.spice"
    netlist.write_text(".subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q\n.ends\n")
    timing = {"period_ps": 4000, "ramp_ps": 80, "read_ps": 2580}
    with pytest.raises(RuntimeError, match="ngspice failed"):
        levels.measure(library.corner(ROOT, "tt"), netlist, timing, [("rise", 0.0)], tmp_path)
