import math

import pytest

from conftest import ROOT
from orcanary import library
from orcanary.characterise import window
from orcanary.study import mismatch, prediction

TT = library.corner(ROOT, "tt")
INVERTER = prediction.read_inverter(ROOT / "cells/dlyinv/dlyinv_2.spice")


# FIT
def test_fit_finds_a_known_slope():
    areas = [1.0, 4.0, 16.0]
    slope, error = mismatch.fit(areas, [5.0 * area ** -0.5 for area in areas], 300)
    assert slope == pytest.approx(-0.5)
    assert error == pytest.approx(1 / math.sqrt(2 * 299) / math.sqrt(2 * math.log(4) ** 2))


def test_fit_of_a_steeper_set():
    areas = [1.6, 6.5, 26.2]
    slope, _ = mismatch.fit(areas, [2.0 * area ** -0.62 for area in areas], 300)
    assert slope == pytest.approx(-0.62)


# SPREAD
def test_zero_spread_fails():
    with pytest.raises(mismatch.MismatchError, match="spread over 20 samples is zero, so the mismatch models did not"):
        mismatch.spread([0.7453] * 20, "VM")


def test_spread_of_drawn_samples():
    mean, sigma = mismatch.spread([0.74, 0.75, 0.76], "VM")
    assert mean == pytest.approx(0.75) and sigma == pytest.approx(0.01)


def test_missing_mismatch_section_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="the mismatch models did not load: .* no section nokit_mm"):
        mismatch.header({**TT, "process": "nokit"}, tmp_path)


def test_mismatch_section_is_the_corners_own(tmp_path):
    text = mismatch.header(TT, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "parameters_fet_tt.spice" in text


# READING NGSPICE
def vm_output(samples, garble=None, drop=None):
    lines = [f"vm {i} {0.745 + i * 1e-4:.6f}" for i in range(samples)]
    if garble is not None:
        lines[garble] = lines[garble].replace("0.7", "seven")
    if drop is not None:
        del lines[drop]
    return "\n".join(lines + ["done"]) + "\n"


def test_every_sample_is_read():
    values = mismatch.read_values(vm_output(5), "vm", 5, 1, "VM")
    assert [value[0] for value in values] == pytest.approx([0.745, 0.7451, 0.7452, 0.7453, 0.7454])


def test_garbled_output_fails():
    with pytest.raises(mismatch.MismatchError, match="unreadable ngspice line"):
        mismatch.read_values(vm_output(5, garble=2), "vm", 5, 1, "VM")


def test_failed_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="1 of 5 samples printed nothing, the first sample 3"):
        mismatch.read_values(vm_output(5, drop=3), "vm", 5, 1, "VM")


def test_truncated_output_fails():
    with pytest.raises(mismatch.MismatchError, match="ends before the session finished"):
        mismatch.read_values(vm_output(5).replace("done\n", ""), "vm", 5, 1, "VM")


# DECKS
def test_vm_deck_holds_every_sample_of_the_scaled_stage(tmp_path):
    deck = mismatch.vm_deck(INVERTER, 2, TT, tmp_path / "header.spice", 300, 7)
    assert deck.count(" stage\n") == 300
    assert "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.9 l=1" in deck
    assert ".option seed=7" in deck


def test_delay_deck_chains_four_loaded_stages(tmp_path):
    deck = mismatch.delay_deck(INVERTER, 1, TT, tmp_path / "header.spice", 10, 7, 6.8)
    assert deck.count(" stage\n") == 40 and deck.count(" 0 6.8000f") == 40
    assert "targ v(s9_3)" in deck


# WORST WINDOW
@pytest.mark.parametrize("windows", [
    [{"rise": 1800.0, "fall": 1790.0}, {"rise": 1795.0, "fall": 1810.0}],
    [{"rise": 1795.0, "fall": 1810.0}, {"rise": 1800.0, "fall": 1790.0}],
    [{"rise": 1790.0, "fall": 1800.0}, {"rise": 1810.0, "fall": 1795.0}],
])
def test_worst_window_is_the_least(windows):
    assert mismatch.worst_window(windows) == 1790.0


def test_worst_of_no_window_fails():
    with pytest.raises(mismatch.MismatchError, match="no window"):
        mismatch.worst_window([])


def window_output(plan, edges, copies):
    """What ngspice prints when every copy's edges lie at `edges`, bisected as the deck does."""
    lines = []
    for search in plan:
        for k in range(copies):
            low, high = search.low, search.high
            edge = edges[search.name] + k
            for step in range(search.steps):
                mid = (low + high) / 2
                inside = mid > edge if search.edge == "open" else mid < edge
                lines.append(f"probe {search.name} c{k} {step} {mid:.4f} {1.8 if inside else 0.0}")
                if (search.edge == "open") == inside:
                    high = mid
                else:
                    low = mid
    return "\n".join(lines + ["done"]) + "\n"


STATED = {"rise": {"open_ps": -10.0, "close_ps": 1833.0}, "fall": {"open_ps": -40.0, "close_ps": 1810.0}}
EDGES = {"open_rise": -12.3, "close_rise": 1801.0, "open_fall": -35.2, "close_fall": 1760.0}


def test_each_copy_gets_its_window_from_its_own_probes():
    plan = mismatch.window_searches(STATED, 2580)
    assert all(search.steps == mismatch.WINDOW_STEPS for search in plan)
    windows = mismatch.read_window(window_output(plan, EDGES, 3), plan, 3, 1.8, "test")
    assert len(windows) == 3
    assert windows[0]["rise"] == pytest.approx(1801.0 + 12.3, abs=25)
    assert windows[2]["fall"] == pytest.approx(1760.0 + 35.2, abs=25)


def test_copy_with_no_edge_in_range_fails():
    plan = mismatch.window_searches(STATED, 2580)
    edges = {**EDGES, "close_fall": 5000.0}
    with pytest.raises(mismatch.MismatchError, match="copy c0 has no close edge for fall D"):
        mismatch.read_window(window_output(plan, edges, 2), plan, 2, 1.8, "test")


def test_probes_out_of_order_fail():
    plan = mismatch.window_searches(STATED, 2580)
    text = window_output(plan, EDGES, 1).replace("probe open_rise c0 1 ", "probe open_rise c0 5 ", 1)
    with pytest.raises(mismatch.MismatchError, match="out of order"):
        mismatch.read_window(text, plan, 1, 1.8, "test")


def test_window_deck_moves_each_copy_on_its_own(tmp_path):
    netlist = tmp_path / "errff_1.spice"
    netlist.write_text(".subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    setup = window.Setup(tmp_path / "header.spice", netlist, 1.8, "test")
    plan = mismatch.window_searches(STATED, 2580)
    deck = mismatch.window_deck(setup, plan, 2580, 10, 100, 2)
    assert deck.count("alter @vd_c9[pulse]") == 4 * mismatch.WINDOW_STEPS
    assert ".option seed=1102" in deck
