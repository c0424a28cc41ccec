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
