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


# RESTART
def window_setup(tmp_path):
    netlist = tmp_path / "errff_1.spice"
    netlist.write_text(".subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    return window.Setup(tmp_path / "header.spice", netlist, 1.8, "test")


CLOCK = "vclk clk 0 pulse(0 1.8 2.600000e-10 8.000000e-11 8.000000e-11 1.920000e-09 4.000000e-09)"


def test_clock_from_a_restart_while_low():
    points = mismatch.clock_points(CLOCK, 4075, 6900)
    assert points == ["0.000000e+00 0", "1.850000e-10 0", "2.650000e-10 1.8", "2.185000e-09 1.8", "2.265000e-09 0"]


def test_clock_from_a_restart_on_its_rising_ramp_and_while_high():
    assert mismatch.clock_points(CLOCK, 4280, 6900)[:2] == ["0.000000e+00 0.45", "6.000000e-11 1.8"]
    assert mismatch.clock_points(CLOCK, 5555, 6900) == ["0.000000e+00 1.8", "7.050000e-10 1.8", "7.850000e-10 0"]


def test_clock_from_the_start_is_the_pulse():
    points = mismatch.clock_points(CLOCK, 0, 4300)
    assert points[:5] == ["0.000000e+00 0", "2.600000e-10 0", "3.400000e-10 1.8", "2.260000e-09 1.8",
                          "2.340000e-09 0"]
    assert points[-1] == "6.340000e-09 0"


@pytest.mark.parametrize("line", ["vclk clk 0 1.8", "vclk clk 0 pulse(0 1.8 2.6e-10 8e-11)",
                                  "vclk clk 0 pulse(0 1.8 2.6e-10 8e-11 8e-11 1.92e-9 four)"])
def test_unreadable_clock_fails(line):
    with pytest.raises(ValueError, match="cannot read the clock pulse"):
        mismatch.clock_points(line, 4075, 6900)


def test_restart_moves_the_clock_and_every_d_edge_to_its_origin(tmp_path):
    deck = mismatch.Restart(window_setup(tmp_path), "test", 4075.5, 6900)
    deck.copy("c0", "rise", 2700)
    assert "pulse(0 1.8 2.884500e-09 " in deck.lines[-2]  # 4300 + 2700 - 40 - 4075.5 ps
    assert deck.move("c0", "fall", "$mid_c0")[0] == "let start = (4260.0 + $mid_c0 - 4075.500000) * 1e-12"
    assert deck.tran(6900) == f"tran 1e-12 {deck.s(2824.5)} 0 {deck.s(window.MAX_STEP_PS)}"
    assert any(line.startswith("vclk clk 0 pwl(0.000000e+00 0 1.845000e-10 0 ") for line in deck.lines)


@pytest.mark.parametrize("origin", [-1, 6900, 7000])
def test_restart_outside_the_run_fails(tmp_path, origin):
    with pytest.raises(ValueError, match="a restart at"):
        mismatch.Restart(window_setup(tmp_path), "test", origin, 6900)


def test_restart_of_a_ruler_driven_deck_fails(tmp_path):
    setup = window_setup(tmp_path)
    (tmp_path / "ruler.spice").write_text(".subckt dlyinv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    setup.ruler = window.Ruler(tmp_path / "ruler.spice", 1e-15)
    with pytest.raises(ValueError, match="own source only"):
        mismatch.Restart(setup, "test", 4075, 6900)


def test_restarts_lie_before_every_move_they_serve(tmp_path):
    setup = window_setup(tmp_path)
    plan = mismatch.window_searches(STATED, 2580)
    # open rise bracket -130 to 110 ps, close rise 110 to 2580 ps; fall opens at -160 ps
    assert mismatch.earliest_restart(setup, plan, "rise") == 4300 - 40 - 130 - mismatch.RESTART_MARGIN_PS
    assert mismatch.earliest_restart(setup, plan, "fall") == 4300 - 40 - 160 - mismatch.RESTART_MARGIN_PS
    for left in ({"c0": ("1345", "2580"), "c1": ("110", "1345")}, {"c0": ("110", "1345"), "c1": ("1345", "2580")}):
        assert mismatch.close_restart(setup, "rise", left) == 4300 - 40 + 110 - mismatch.RESTART_MARGIN_PS


def test_settling_runs_each_direction_with_d_at_rest(tmp_path):
    setup = window_setup(tmp_path)
    plan = mismatch.window_searches(STATED, 2580)
    deck = mismatch.settle_deck(setup, plan, 2580, 2, 100, 2)
    assert ".option seed=1102" in deck and deck.count("\nx_c") == 2
    first = mismatch.earliest_restart(setup, plan, "rise") - 2 * window.MAX_STEP_PS
    assert f"tran 1e-12 6.900000e-09 {first * 1e-12:.6e} 1.000000e-11\nwrite settled_rise.raw all" in deck
    assert "write settled_fall.raw all" in deck
    # D moves only after the run: 4260 + 2680 ps
    assert deck.count("let start = (4260.0 + 2680) * 1e-12") == 4


def test_restart_decks_hold_each_undriven_node_and_split_the_close_search(tmp_path):
    setup = window_setup(tmp_path)
    plan = mismatch.window_searches(STATED, 2580)
    state = {"clk": 0.0, "vpwr": 1.8, "d_c0": 0.0, "err_c0": 1e-5, "x_c1.shadow": 1.8,
             "m.x_c0.x0.msky130_fd_pr__nfet_01v8#body": 1e-3}
    deck = mismatch.open_deck(setup, plan, 2580, 2, 100, 2, "rise", 4075.0, state)
    assert [line for line in deck.splitlines() if line.startswith(".ic")] == [".ic v(err_c0)=1e-05",
                                                                               ".ic v(x_c1.shadow)=1.8"]
    assert deck.count("probe open_rise c1") == mismatch.WINDOW_STEPS and "fall" not in deck.split(".control")[1]
    assert deck.count("probe close_rise c1") == mismatch.CLOSE_FIRST_STEPS
    assert 'echo "bracket close_rise c1 $low_c1 $high_c1"' in deck
    assert f"meas tran level find v(err_c0) at={(4300 + 2580 - 4075) * 1e-12:.6e}" in deck
    close = plan[1]
    deck = mismatch.close_deck(setup, close, 2580, 2, 100, 2, 5555.0, state, {"c0": ("1345", "2580"),
                                                                           "c1": ("1345", "1962.5")})
    assert "set low_c1 = 1345\nset high_c1 = 1962.5" in deck
    steps = [line.split()[4] for line in deck.splitlines() if line.startswith('echo "probe close_rise c0')]
    assert steps == [str(step) for step in range(mismatch.CLOSE_FIRST_STEPS, mismatch.WINDOW_STEPS)]


HISTORY = """Title: * settle
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(x_c0.s)\tvoltage
\t2\ti(vclk)\tcurrent
Values:
 0\t4.005000000000000e-09
\t1.700000000000000e+00
\t0.000000000000000e+00
 1\t4.015000000000000e-09
\t1.750000000000000e+00
\t1.000000000000000e-06
 2\t4.025000000000000e-09
\t1.800000000000000e+00
\t0.000000000000000e+00
"""


def test_state_at_the_last_point_before_the_restart(tmp_path):
    path = tmp_path / "settled.raw"
    path.write_text(HISTORY)
    history = mismatch.read_history(path)
    time, state = mismatch.state_at(history, 4020)
    assert time == pytest.approx(4015) and state == {"x_c0.s": 1.75}
    assert mismatch.state_at(history, 4025)[1] == {"x_c0.s": 1.8}
    assert mismatch.state_at(history, 4005)[1] == {"x_c0.s": 1.7}
    with pytest.raises(mismatch.MismatchError, match="starts at 4005.0 ps, after the restart at 4004.9 ps"):
        mismatch.state_at(history, 4004.9)


@pytest.mark.parametrize("text, message", [
    ("", "not an ASCII raw file"),
    (HISTORY.replace("Values:", "Valeurs:"), "not an ASCII raw file"),
    (HISTORY.replace("\t1.750000000000000e+00", "\tgarbled"), "not an ASCII raw file"),
    (HISTORY.replace("No. Points: 3", "No. Points: 4"), "values where 4 points"),
    (HISTORY.rsplit("\t", 1)[0], "values where 3 points"),
    (HISTORY.replace("4.015000000000000e-09", "4.035000000000000e-09"), "not in time order"),
    (HISTORY.replace("v(x_c0.s)", "i(vd_c0)"), "no node voltage"),
])
def test_garbled_history_fails(tmp_path, text, message):
    path = tmp_path / "settled.raw"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_history(path)


def test_missing_history_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="settling session wrote nothing"):
        mismatch.read_history(tmp_path / "settled_rise.raw")


def test_brackets_are_read_as_ngspice_holds_them():
    plan = mismatch.window_searches(STATED, 2580)
    text = "bracket close_rise c0 1345 2580\nbracket close_rise c1 110 1345\nbracket close_fall c0 1 2\ndone\n"
    assert mismatch.read_brackets(text, plan[1], 2, "test") == {"c0": ("1345", "2580"), "c1": ("110", "1345")}


@pytest.mark.parametrize("text, message", [
    ("bracket close_rise c0 1345 2580\ndone\n", "no close_rise bracket for c1"),
    ("bracket close_rise c0 1345 2580\nbracket close_rise c1 1345 x\ndone\n", "unreadable ngspice line"),
    ("bracket close_rise c0 1345 2580\nbracket close_rise c1 1345 1345\ndone\n", "empty bracket"),
    ("bracket close_rise c0 1345 2580\nbracket close_rise c1 110 1345\n", "ends before the session finished"),
])
def test_bad_brackets_fail(text, message):
    plan = mismatch.window_searches(STATED, 2580)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_brackets(text, plan[1], 2, "test")
