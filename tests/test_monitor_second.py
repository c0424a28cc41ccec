import csv

import pytest

from conftest import ROOT
from orcanary import library
from orcanary.characterise import bench, window
from orcanary.monitor import budget, reading, row

NETLIST = ROOT / "build/extracted/monitor_8x4.spice"
SHARE = 0.05


@pytest.fixture(scope="module")
def arrivals(tmp_path_factory):
    """Row 0 of the extracted macro at tt, at the budget's period, and the budget's own row transient."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make monitor"
    described = row.load(ROOT / "flow/design/row.toml")
    corner = library.corner(ROOT, "tt", budget.CONFIG)
    folder = tmp_path_factory.mktemp("second")
    rows = reading.split(NETLIST.read_text(), described.taps, "monitor_8x4")
    stated = window.read(ROOT / "doc/datasheets/errff_1.csv", "tt", window.RULER)
    text = reading.deck(rows[0], window.header_file(corner, folder), corner["vdd"], described.period_ps,
                        stated["rise"]["read_ps"], "row 0 of the extracted macro at tt")
    extracted = reading.read(bench.run(text, folder, "row", bench.kit_init(folder)), rows[0], corner["vdd"])
    lines = (ROOT / "doc/datasheets/monitor_budget.csv").read_text().splitlines()[1:]
    planned = {each["edge"]: [float(each[f"tap_{k}_ps"]) for k in range(1, described.taps + 1)]
               for each in csv.DictReader(lines) if each["corner"] == "tt"}
    return {edge: found["arrivals"] for edge, found in extracted.items()}, planned


def agree(extracted, planned):
    """Every arrival within SHARE, and at every tap the same launch the later one. The two launches reach tap 1
    3.6 to 3.7 % apart at tt, inside SHARE, so the order is what tells them apart."""
    near = all(abs(a / b - 1) <= SHARE for edge in budget.EDGES for a, b in zip(extracted[edge], planned[edge]))
    order = all((a - b) * (c - d) > 0 for a, b, c, d in zip(extracted["rise"], extracted["fall"], planned["rise"],
                                                            planned["fall"]))
    return near and order


def test_the_extracted_row_meets_the_budgets_transient(arrivals):
    extracted, planned = arrivals
    assert agree(extracted, planned), arrivals


def test_a_factor_of_two_is_caught(arrivals):
    extracted, planned = arrivals
    assert not agree({edge: [2 * value for value in values] for edge, values in extracted.items()}, planned)


def test_a_swapped_edge_is_caught(arrivals):
    extracted, planned = arrivals
    assert not agree({"rise": extracted["fall"], "fall": extracted["rise"]}, planned)


def test_a_missing_link_load_is_caught(arrivals):
    """Without its link a tapped stage runs about a sixth faster: the budget's tap 7 with stages 2 to 7 so."""
    extracted, planned = arrivals
    fast = {edge: values[:1] + [values[0] + (value - values[0]) * 5 / 6 for value in values[1:]]
            for edge, values in extracted.items()}
    assert not agree(fast, planned)
