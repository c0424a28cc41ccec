import csv
import os

import pytest

from conftest import ROOT, Missed
from orcanary.monitor import budget, hand, row

TAP = 1


@pytest.fixture(scope="module")
def arrivals():
    """Tap 1 at tt for each launched edge: from the budget's row transient and from the committed Liberty."""
    described = row.load(ROOT / "flow/design/row.toml")
    wires = budget.loads(described, os.environ["PDK_ROOT"])
    lines = (ROOT / "doc/datasheets/monitor_budget.csv").read_text().splitlines()[1:]
    simulated = {each["edge"]: float(each[f"tap_{TAP}_ps"]) for each in csv.DictReader(lines) if each["corner"] == "tt"}
    summed = {edge: hand.arrivals(described, ROOT / "lib/orcanary__tt.lib", wires, edge, budget.RAMP_PS)["taps"][TAP - 1]
              for edge in budget.EDGES}
    return simulated, summed


# LISTED MISS
# With 7 untapped stages the sum puts tap 1 of a falling Q launched 19 ps ahead of a rising one, against 68 ps in
# the transient, so the gap misses the 30 % that agrees asks. Each arrival is within 7.4 % of the transient's.
@pytest.mark.xfail(reason="the two launches' gap at tap 1 is 19 ps in the sum and 68 ps in the transient",
                   raises=Missed, strict=True)
def test_tap_1_agrees_with_the_liberty_sum(arrivals):
    simulated, summed = arrivals
    if not hand.agrees(simulated, summed):
        raise Missed(arrivals)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_a_factor_of_two_is_caught(arrivals, factor):
    simulated, summed = arrivals
    assert not hand.agrees({edge: factor * value for edge, value in simulated.items()}, summed)


def test_a_swapped_edge_is_caught(arrivals):
    simulated, summed = arrivals
    assert not hand.agrees({"rise": simulated["fall"], "fall": simulated["rise"]}, summed)


def test_a_missing_arc_fails(tmp_path):
    text = (ROOT / "lib/orcanary__tt.lib").read_text().replace('related_pin : "A";', 'related_pin : "B";')
    path = tmp_path / "orcanary__tt.lib"
    path.write_text(text)
    described = row.load(ROOT / "flow/design/row.toml")
    with pytest.raises(ValueError, match="0 arcs from A to Y"):
        hand.arrivals(described, path, {"tap": 1e-15, "link": 4e-15, "untapped": 0.0, "launched": 0.0}, "rise",
                      budget.RAMP_PS)
