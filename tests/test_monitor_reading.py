import re
from pathlib import Path

import pytest

from conftest import ROOT
from orcanary.monitor import reading

CASE = ROOT / "tests/cases/monitor_reading/two_rows.spice"
VDD = 1.8
STATED = {"rise": {"open_ps": -68.5}, "fall": {"open_ps": -88.5}}


def rows(text=None):
    return reading.split(text if text is not None else CASE.read_text(), 1, "monitor_1x2")


# ROW SPLIT
def test_two_rows_sharing_clk_split_apart():
    first, second = rows()
    assert (first.index, first.bits, second.index, second.bits) == (0, [0], 1, [1])
    assert [words[0] for words in first.devices] == ["X0", "X1", "X2"]
    assert [words[0] for words in second.devices] == ["X3", "X4", "X5"]


def test_a_capacitor_between_rows_is_grounded_in_each():
    first, second = rows()
    assert ["C1_0", "r0_tap_1", "0", "2e-16"] in first.capacitors
    assert ["C1_1", "r1_tap_1", "0", "2e-16"] in second.capacitors
    assert first.grounded_ff == pytest.approx(0.2) and second.grounded_ff == pytest.approx(0.2)
    assert any(words[0] == "C2" for words in second.capacitors)
    assert not any(words[0] == "C3" for each in (first, second) for words in each.capacitors)


def test_a_device_joining_two_rows_fails():
    text = CASE.read_text().replace("C0 r0_tap_1", "X6 r0_tap_1 r1_tap_1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 "
                                    "l=0.15\nC0 r0_tap_1")
    with pytest.raises(reading.SplitError, match=r"ERR bits \[0, 1\] of rows \[0, 1\] are joined by a device"):
        rows(text)


def test_a_missing_row_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("X3", "X4", "X5")))
    with pytest.raises(reading.SplitError, match="ERR.1. drives no device"):
        rows(text)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("X0 ERR[0] r0_tap_1 VGND VGND", "X0 ERR[0]"), "unreadable device"),
    (lambda text: text.replace("1e-15", "one"), "unreadable capacitor"),
    (lambda text: text.replace(".subckt monitor_1x2", ".subckt other"), "expected one .subckt monitor_1x2"),
    (lambda text: text.replace("C3 CLK VGND 5e-15", "R3 CLK VGND 5"), "a resistor"),
])
def test_a_garbled_netlist_fails(damage, message):
    with pytest.raises(reading.SplitError, match=message):
        rows(damage(CASE.read_text()))


# COUNTS
def test_a_tap_one_ps_after_its_open_edge_is_late():
    # offset 8 and a rising Q: tap 1 falls, so its open edge is the falling one
    period = 4000
    late, _, nearest = reading.counts([period - 88.5 + 1], [0.0], "rise", 8, STATED, period, VDD)
    assert (late, nearest) == (1, pytest.approx(1))
    late, _, _ = reading.counts([period - 88.5 - 1], [0.0], "rise", 8, STATED, period, VDD)
    assert late == 0


def test_a_level_at_half_vdd_is_not_flagged():
    assert reading.counts([0.0], [VDD / 2], "rise", 8, STATED, 4000, VDD)[1] == 0
    assert reading.counts([0.0], [VDD / 2 + 1e-3], "rise", 8, STATED, 4000, VDD)[1] == 1


@pytest.mark.parametrize("errors", [(-1, 2), (2, -1)])
def test_the_reading_error_of_largest_magnitude(errors):
    assert reading.larger_error(list(errors)) == 2


@pytest.mark.parametrize("errors", [(-2, 2), (2, -2)])
def test_of_two_errors_of_one_magnitude_the_negative(errors):
    assert reading.larger_error(list(errors)) == -2


def test_no_reading_fails():
    with pytest.raises(ValueError, match="no reading"):
        reading.larger_error([])


# READING NGSPICE
def output(levels=(1.8, 0.0), finished=True, drop=None, extra=()):
    lines = []
    for launch, level in zip((2, 3), levels):
        lines.append(f"launch {launch} {launch * 4e-9:.6e} {level}")
        lines.append(f"arrival {launch} 1 2000.0")
        lines.append(f"flag {launch} 1 {1.8 if launch == 2 else 0.0}")
    lines = [line for line in lines if line != drop] + list(extra)
    return "\n".join(lines + (["done"] if finished else [])) + "\n"


def test_the_output_is_read():
    found = reading.read(output(), rows()[0], VDD)
    assert found["rise"] == {"arrivals": [2000.0], "levels": [1.8]}
    assert found["fall"] == {"arrivals": [2000.0], "levels": [0.0]}


@pytest.mark.parametrize("text, message", [
    (output(finished=False), "ends before the session finished"),
    (output().replace("arrival 3 1 2000.0", "arrival 3 1 x"), "unreadable ngspice line"),
    (output(drop="flag 3 1 0.0"), "no flag of tap 1 after launch 3"),
    (output(levels=(1.8, 1.8)), "did not toggle"),
    (output(extra=["arrival 2 1 2001.0"]), "twice"),
    (output().replace("arrival 2 1 2000.0", "arrival 2 1 -5.0"), "out of order"),
])
def test_a_damaged_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        reading.read(text, rows()[0], VDD)


def test_the_periods_come_from_the_committed_budget():
    chosen = reading.periods(ROOT / "doc/datasheets/monitor_budget.csv")
    assert chosen["short"] < chosen["budget"] < chosen["long"]


def test_a_missing_budget_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no timing budget"):
        reading.periods(tmp_path / "monitor_budget.csv")


def budget_csv(folder, periods):
    """A timing budget of one tt row per edge, each with its budget, short and long period."""
    lines = ["# generated by a test, a budget for the reading's periods",
             "corner,edge,offset,period_ps,period_short_ps,period_long_ps"]
    lines += [f"tt,{edge},8,{budget},{short},{long}" for edge, (budget, short, long) in zip(("rise", "fall"), periods)]
    path = folder / "monitor_budget.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_periods_are_read_by_name(tmp_path):
    path = budget_csv(tmp_path, [(4020, 4010, 6700), (4020, 4010, 6700)])
    assert reading.periods(path) == {"budget": 4020, "long": 6700, "short": 4010}


def test_rows_with_two_periods_fail(tmp_path):
    path = budget_csv(tmp_path, [(4020, 4010, 6700), (4030, 4010, 6700)])
    with pytest.raises(ValueError, match="the rows disagree on the periods"):
        reading.periods(path)


def test_a_budget_with_no_row_fails(tmp_path):
    path = budget_csv(tmp_path, [])
    with pytest.raises(ValueError, match="no budget row"):
        reading.periods(path)


def test_a_budget_without_its_generator_line_fails(tmp_path):
    path = budget_csv(tmp_path, [(4020, 4010, 6700)])
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="no generator line"):
        reading.periods(path)


# SIMULATION
CHOSEN = {"budget": 4000, "long": 6000, "short": 3900}


def test_every_row_is_simulated_at_every_period(tmp_path, monkeypatch):
    sessions = []

    def run(deck, folder, name, init):
        # ngspice's output: every echo line of the deck, its values made from the row, the period and the launch
        period = int(re.search(r"^vclk .* (\d+)p\)$", deck, re.M)[1])
        index = int(re.search(r"v\(r(\d+)_tap_1\)", deck)[1])
        sessions.append((Path(folder), name, Path(init)))
        values = {"launch": lambda launch: launch * period * 1e-12, "q": lambda launch: VDD if launch == 2 else 0.0,
                  "arrival": lambda launch: period - 10 * launch - index, "err": lambda launch: index + launch / 10}
        lines = []
        for line in re.findall(r'^echo "(.*)"$', deck, re.M):
            words = line.split()
            lines.append(re.sub(r"\$&([a-z]+)\w*", lambda found: str(values[found[1]](int(words[1]))), line))
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(reading.bench, "run", run)
    monkeypatch.setattr(reading.bench, "kit_init", lambda folder: Path(folder, "init"))
    header = tmp_path / "models.spice"
    header.write_text("* models\n")
    folder = tmp_path / "sessions"
    found = reading.simulate(rows(), "tt", header, VDD, CHOSEN, 300, folder, 2)
    assert found == {(index, name): {"rise": {"arrivals": [period - 20 - index], "levels": [index + 0.2]},
                                     "fall": {"arrivals": [period - 30 - index], "levels": [index + 0.3]}}
                     for index in (0, 1) for name, period in CHOSEN.items()}
    folders = sorted(folder / f"row{index}_{name}" for index in (0, 1) for name in CHOSEN)
    assert sorted(sessions) == [(each, "row", each / "init") for each in folders]


# FIGURES
OPEN = {"rise": {"open_ps": -60.0}, "fall": {"open_ps": -60.0}}


def launched(flagged, distance, taps=5):
    """One launched edge whose last tap ends `distance` ps before its open edge at the budget's period, each tap
    before it 100 ps earlier, and whose first `flagged` taps are flagged."""
    arrivals = [CHOSEN["budget"] - 60 - distance - 100 * (taps - k) for k in range(1, taps + 1)]
    return {"arrivals": arrivals, "levels": [VDD] * flagged + [0.0] * (taps - flagged)}


def figures(results):
    return reading.figures(results, 8, OPEN, CHOSEN, VDD)


@pytest.mark.parametrize("long_flags", [(0, 1), (1, 0)])
@pytest.mark.parametrize("distances", [(40, 90), (90, 40)])
@pytest.mark.parametrize("flags", [(2, 5), (5, 2)])
def test_the_figures_take_the_least_and_the_most_over_the_rows(flags, distances, long_flags):
    results = {}
    for row, (flagged, distance, long_flagged) in enumerate(zip(flags, distances, long_flags)):
        results[(row, "budget")] = {"rise": launched(flagged, distance)}
        results[(row, "long")] = {"rise": launched(long_flagged, distance)}
    found, _ = figures(results)
    assert found == {"reading_error": 5, "flagged_least": 2, "flagged_most": 5, "flagged_long_period": 1,
                     "open_distance_least_ps": 40}


def test_one_row_gives_its_nearest_tap_and_a_line_per_period_and_edge():
    results = {(0, "budget"): {"rise": launched(2, 40), "fall": launched(3, 50)},
               (0, "long"): {"rise": launched(0, 40), "fall": launched(0, 50)}}
    found, table = figures(results)
    assert found["open_distance_least_ps"] == 40
    # at the long period every tap lies 2000 ps further from its open edge
    assert table == [(0, "budget", "fall", 0, 3, 50), (0, "budget", "rise", 0, 2, 40),
                     (0, "long", "fall", 0, 0, 2050), (0, "long", "rise", 0, 0, 2040)]


@pytest.mark.parametrize("names", [("short",), ("budget", "short"), ("long", "short")])
def test_a_period_read_by_no_row_fails(names):
    with pytest.raises(ValueError, match="no row was read at the budget's period and at the long period"):
        figures({(0, name): {"rise": launched(2, 40)} for name in names})
