import pytest

from conftest import ROOT
from orcanary.monitor import margin, margin_report
from orcanary.study import mismatch

VDD = 1.8
# the timing budget's row at tt with a rising Q, taps 1 to 8 (doc/datasheets/monitor_budget.csv at 28f4549)
RISING = [1977.1, 2379.1, 2649.7, 3062.2, 3332.3, 3745.4, 4014.4, 4292.8]
FALLING = [2109.2, 2381.2, 2793.3, 3063.0, 3475.0, 3744.6, 4165.9, 4352.2]
STANDIN = ROOT / "tests/cases/margin/digital_row.spice"


# MARGIN EATEN
def test_four_more_taps_at_ss_are_the_time_between_the_first_flagged_taps():
    # tt flags taps 7 and 8, ss taps 3 to 8
    assert margin.eaten(RISING, 2, 6, 8) == (4, pytest.approx(4014.4 - 2649.7), True)


def test_fewer_flagged_taps_give_margin_back():
    assert margin.eaten(RISING, 6, 2, 8) == (-4, pytest.approx(2649.7 - 4014.4), True)


def test_the_same_reading_eats_nothing():
    assert margin.eaten(RISING, 2, 2, 8) == (0, 0.0, True)


def test_the_ps_come_from_the_launched_edges_own_arrivals():
    rising = margin.eaten(RISING, 2, 6, 8)[1]
    falling = margin.eaten(FALLING, 2, 6, 8)[1]
    assert rising == pytest.approx(1364.7) and falling == pytest.approx(4165.9 - 2793.3)


def test_a_reading_with_no_flagged_tap_has_no_ps():
    assert margin.eaten(RISING, 0, 3, 8) == (3, None, False)


def test_every_tap_flagged_gives_a_least_value():
    assert margin.eaten(RISING, 2, 8, 8) == (6, pytest.approx(4014.4 - 1977.1), False)


@pytest.mark.parametrize("arrivals, reference, flagged, message", [
    (RISING[:7], 2, 6, "7 arrivals for a ruler of 8 taps"),
    (RISING, 2, 9, "a reading of 9 flagged taps"),
    (RISING, -1, 2, "a reading of -1 flagged taps"),
    (RISING[::-1], 2, 6, "out of order"),
])
def test_a_bad_reading_fails(arrivals, reference, flagged, message):
    with pytest.raises(ValueError, match=message):
        margin.eaten(arrivals, reference, flagged, 8)


def reading(corner, edge, flagged, arrivals):
    return {"late": flagged, "flagged": flagged, "arrivals": arrivals}


def test_each_corner_is_read_against_tt_of_the_same_row_and_edge():
    found = {(0, "tt", "rise"): reading("tt", "rise", 2, RISING), (0, "ss", "rise"): reading("ss", "rise", 6, []),
             (0, "tt", "fall"): reading("tt", "fall", 2, FALLING), (0, "ss", "fall"): reading("ss", "fall", 5, [])}
    table = {(each["corner"], each["edge"]): each for each in margin.against_reference(found, 8)}
    assert table[("ss", "rise")]["eaten_ps"] == pytest.approx(4014.4 - 2649.7)
    assert table[("ss", "fall")]["eaten_ps"] == pytest.approx(4165.9 - 3063.0)
    assert table[("tt", "rise")]["eaten_taps"] == 0


def test_a_corner_with_no_tt_reading_fails():
    with pytest.raises(ValueError, match="row 0 has no tt reading of the rise launch"):
        margin.against_reference({(0, "ss", "rise"): reading("ss", "rise", 6, RISING)}, 8)


# CHOSEN TAP
STATED = {"rise": {"open_ps": -69.2}, "fall": {"open_ps": -88.5}}


def found_with(rising, falling):
    return {(0, "tt", "rise"): {"arrivals": rising}, (0, "tt", "fall"): {"arrivals": falling}}


def test_the_tap_whose_flip_lies_nearest_the_period_is_chosen():
    # offset 8: with a rising Q, odd taps see a falling D; tap 7 flips at 4014.4 + 88.5 ps
    assert margin.choose(found_with(RISING, FALLING), 0, 8, STATED, 4020, 8) == (7, "rise", pytest.approx(4102.9))


@pytest.mark.parametrize("rising, falling, chosen", [
    ([a - 30 for a in RISING], FALLING, (7, "rise")),
    (RISING, [a - 160 for a in FALLING], (7, "fall")),
])
def test_the_nearer_of_two_flips_is_chosen_in_either_edge(rising, falling, chosen):
    assert margin.choose(found_with(rising, falling), 0, 8, STATED, 4020, 8)[:2] == chosen


def test_a_given_tap_takes_its_own_nearer_edge():
    # tap 6 flips at 3745.4 + 69.2 ps with a rising Q and at 3744.6 + 88.5 ps with a falling one
    assert margin.choose(found_with(RISING, FALLING), 0, 8, STATED, 4020, 8, 6) == (6, "fall", pytest.approx(3833.1))


# BISECTION
def bisect(flip, low, high):
    bisection = margin.Bisection(low, high)
    probes, bottom, top = [], bisection.low, bisection.high
    for _ in range(bisection.steps):
        middle = (bottom + top) / 2
        level = VDD if middle < flip else 0.0
        probes.append((middle, level))
        bottom, top = (middle, top) if level > VDD / 2 else (bottom, middle)
    return bisection.result(probes, VDD)


@pytest.mark.parametrize("flip", [4123.4, 3996.01, 4249.6])
def test_the_bisection_finds_a_known_flip_to_one_ps(flip):
    assert bisect(flip, 3995, 4251) == pytest.approx(flip, abs=0.5)


def test_a_flip_in_the_last_ps_of_the_bracket_reads_as_a_miss():
    # every probe flagged cannot tell 4250.9 from a flip past the bracket
    with pytest.raises(ValueError, match="flagged at every period up to 4251 ps"):
        bisect(4250.9, 3995, 4251)


def test_a_flip_above_the_bracket_fails():
    with pytest.raises(ValueError, match="flagged at every period up to 4251 ps"):
        bisect(4300, 3995, 4251)


def test_a_flip_below_the_bracket_fails():
    with pytest.raises(ValueError, match="clear at every period down to 3995 ps"):
        bisect(3900, 3995, 4251)


def test_a_probe_on_the_wrong_side_fails():
    bisection = margin.Bisection(3995, 4251)
    probes = [(4123, VDD), (4059, VDD)] + [(4000, 0.0)] * (bisection.steps - 2)
    with pytest.raises(ValueError, match="a probe at 4059.000 ps where the bisection stands at 4187.000 ps"):
        bisection.result(probes, VDD)


def test_a_missing_step_fails():
    with pytest.raises(ValueError, match="7 of 8 bisection steps"):
        margin.Bisection(3995, 4251).result([(4123, VDD)] * 7, VDD)


@pytest.mark.parametrize("edge, start", [("rise", "low"), ("rise", "high"), ("fall", "low"), ("fall", "high")])
def test_the_launch_after_the_settling_one_carries_the_edge(edge, start):
    launch = margin.launch_for(edge, 1)[start]
    # Q low before launch 1 rises at every odd launch
    rises = launch % 2 == (1 if start == "low" else 0)
    assert launch in (2, 3) and rises == (edge == "rise")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_undecided_start_runs_to_the_later_launch(edge):
    assert margin.launch_for(edge, 1)["undecided"] == 3


# STAND-IN ROW IN NGSPICE
class StandIn:
    """A row of digital models that the deck takes in place of the extracted one."""

    index = 0
    bits = [0, 1, 2]
    launched = "r0_launched"

    def __init__(self, text):
        self.text = text

    def lines(self):
        return [line for line in self.text.splitlines() if line.strip() and not line.startswith("*")]


TOGGLE = ".model toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "


def standin(start):
    """The stand-in row with Q low at the start, or set high both in its operating point and just after."""
    text = STANDIN.read_text()
    assert TOGGLE in text
    if start == "high":
        text = text.replace("d_none d_reset", "d_reset d_none").replace(TOGGLE, TOGGLE.replace("ic=0", "ic=1"))
    return StandIn(text)


def run_standin(tmp_path, row, tap, edge, seeds, centre):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    bisection = margin.Bisection(centre - 128, centre + 128)
    deck = margin.session_deck(row, header, VDD, 2, tap, edge, 1000, bisection, seeds, "stand-in row")
    output = margin.run(deck, tmp_path / "session", "session")
    return margin.read_session(output, row, 2, edge, bisection, len(seeds), VDD)


@pytest.mark.parametrize("start", ["low", "high"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tap, flip", [(2, 1402), (3, 1802)])
def test_the_deck_bisects_a_stand_in_row_to_its_known_flip(tmp_path, start, edge, tap, flip):
    found = run_standin(tmp_path, standin(start), tap, edge, [None], flip + 37)
    assert found[0]["flip_ps"] == pytest.approx(flip, abs=1.0)
    assert found[0]["arrivals"] == pytest.approx([300, 600, 1000, 1400, 1800], abs=0.5)


# The set pulse raises Q just after the start while the model's ic keeps the operating point low, so the operating
# point promises the wrong launch.
def test_a_transient_that_starts_other_than_its_operating_point_reads_the_right_launch(tmp_path):
    row = StandIn(STANDIN.read_text().replace("d_none d_reset", "d_reset d_none"))
    found = run_standin(tmp_path, row, 3, "rise", [None], 1802)
    assert found[0]["flip_ps"] == pytest.approx(1802, abs=1.0)


def test_a_transient_too_short_for_the_launch_that_carries_the_edge_fails(tmp_path):
    row = StandIn(STANDIN.read_text().replace("d_none d_reset", "d_reset d_none"))
    with pytest.raises(RuntimeError, match="ngspice failed .* out of interval"):
        run_standin(tmp_path, row, 3, "fall", [None], 1802)


def test_samples_that_draw_no_mismatch_fail_on_zero_spread(tmp_path):
    found = run_standin(tmp_path, standin("low"), 3, "rise", [11, 12, 13], 1802)
    with pytest.raises(margin.MarginError, match="same in all 3 samples, so no mismatch was drawn"):
        margin.spread([each["flip_ps"] for each in found])


# OUTPUT OF A SESSION
def session_text(samples=2):
    lines = []
    for sample in range(samples):
        lines.append(f"start {sample} 1.8 2")
        low, high = 1674.0, 1930.0
        for step in range(8):
            middle = (low + high) / 2
            level = 1.8 if middle < 1802 else 0.0
            lines.append(f"probe {sample} {step} {middle:g} {level} 1.8 2")
            low, high = (middle, high) if level else (low, middle)
            if step == 0:
                lines += [f"arrival {sample} r0_{node} {time}" for node, time in
                          (("delay_1", 300), ("delay_2", 600), ("tap_1", 1000), ("tap_2", 1400), ("tap_3", 1800))]
    return "\n".join(lines + ["done"]) + "\n"


def read(text, samples=2):
    return margin.read_session(text, StandIn(""), 2, "rise", margin.Bisection(1674, 1930), samples, VDD)


def test_a_canned_session_reads():
    found = read(session_text())
    assert [each["flip_ps"] for each in found] == [pytest.approx(1801.5)] * 2


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("done\n", ""), "ends before the session finished"),
    (lambda text: text.replace("probe 0 3 ", "probe 0 three "), "unreadable ngspice line 'probe 0 three"),
    (lambda text: text.replace("start 1 1.8 2", "start 1 1.8"), "unreadable ngspice line 'start 1 1.8'"),
    (lambda text: text.replace("start 1 1.8 2\n", ""), "sample 1: ngspice printed no operating point"),
    (lambda text: text.replace("arrival 1 r0_tap_2 1400\n", ""), "sample 1: ngspice printed no arrival at r0_tap_2"),
    (lambda text: text.replace("arrival 0 r0_tap_2 1400", "arrival 0 r0_tap_2 900"), "sample 0: .* out of order"),
    (lambda text: text.replace("probe 0 2 ", "probe 0 5 "), "unreadable ngspice line 'probe 0 5"),
    (lambda text: text.replace("probe 0 0 1802 0.0 1.8 2", "probe 0 0 1802 0.0 0.0 2"),
     "sample 0: launch 2 left Q at 0 V"),
    (lambda text: text.replace("probe 0 4 1794 1.8 1.8 2", "probe 0 4 1794 1.8 1.8"), "unreadable ngspice line"),
])
def test_a_garbled_session_fails(damage, message):
    text = session_text()
    assert damage(text) != text
    with pytest.raises(ValueError, match=message):
        read(damage(text))


def test_a_session_with_one_sample_short_fails():
    with pytest.raises(ValueError, match="sample 2: ngspice printed no operating point"):
        read(session_text(), 3)


def test_the_last_probe_of_a_sample_counts_as_its_end():
    text = session_text(1).splitlines()
    assert [margin.finishes_sample(line, 7) for line in text if line.startswith("probe")] == [False] * 7 + [True]
    assert not margin.finishes_sample("arrival 0 r0_tap_1 1000", 7)


def test_the_session_passes_every_line_as_it_comes(tmp_path):
    seen = []
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    bisection = margin.Bisection(1802 - 128, 1802 + 128)
    row = standin("low")
    deck = margin.session_deck(row, header, VDD, 2, 3, "rise", 1000, bisection, [None], "stand-in row")
    output = margin.run(deck, tmp_path / "session", "session", seen.append)
    assert "".join(seen) == output
    assert sum(margin.finishes_sample(line, bisection.steps - 1) for line in seen) == 1


# SPREAD
@pytest.mark.parametrize("flips, worst", [([4100.5, 4120.5], (1, 4120.5)), ([4120.5, 4100.5], (0, 4120.5)),
                                          ([4100.5, 4120.5, 4120.5], (1, 4120.5))])
def test_the_worst_sample_is_the_longest_flip_period(flips, worst):
    assert margin.worst_sample(flips) == worst


def test_the_spread_figures():
    figures = margin.spread([4090.5, 4110.5, 4100.5])
    assert figures["mean_ps"] == pytest.approx(4100.5) and figures["sigma_ps"] == pytest.approx(10.0)
    assert (figures["spread_ps"], figures["least_ps"], figures["worst_ps"], figures["worst_sample"]) == \
        (20.0, 4090.5, 4110.5, 1)


def test_zero_spread_fails():
    with pytest.raises(margin.MarginError, match="no mismatch was drawn: the mismatch models did not load"):
        margin.spread([4100.5] * 4)


def test_one_sample_has_no_spread():
    with pytest.raises(ValueError, match="1 sample: a spread needs at least two"):
        margin.spread([4100.5])


# MODELS
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}


def test_the_mismatch_section_switches_mismatch_on(tmp_path):
    path = margin.mismatch_header(CORNER, tmp_path)
    assert "MC_MM_SWITCH=1" in path.read_text()


def test_the_plain_section_in_place_of_the_mismatch_one_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "mismatch_corner", lambda corner: corner)
    with pytest.raises(margin.MarginError, match="the mismatch models did not load: .* sets MC_MM_SWITCH to 0"):
        margin.mismatch_header(CORNER, tmp_path)


def test_a_kit_with_no_mismatch_section_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="the mismatch models did not load: .* no section nokit_mm"):
        margin.mismatch_header({**CORNER, "process": "nokit"}, tmp_path)


# RUNS
@pytest.mark.parametrize("count, parts, expected", [
    (24, 8, [3] * 8), (5, 2, [3, 2]), (2, 8, [1, 1]), (7, 1, [7]),
])
def test_samples_split_into_sessions(count, parts, expected):
    found = margin.chunks(count, parts)
    assert [len(part) for part in found] == expected
    assert [index for part in found for index in part] == list(range(count))


def test_measure_refuses_mismatch_at_a_corner_that_is_not_read(tmp_path):
    with pytest.raises(ValueError, match="mismatch at ss needs the reading there too"):
        margin.measure([StandIn("")], 2, {"tt": CORNER}, {}, 4020, tmp_path, 1, mismatch_corners=["ss"])


def test_measure_refuses_a_single_sample(tmp_path):
    with pytest.raises(ValueError, match="1 mismatch samples: a spread needs at least two"):
        margin.measure([StandIn("")], 2, {"tt": CORNER}, {}, 4020, tmp_path, 1, samples=1)


# REPORT
def result():
    samples = [{"flip_ps": flip, "arrivals": [300.0, 600.0, 1000.0, 1400.0 + shift, 1800.0 + shift]}
               for flip, shift in ((1801.5, 0.0), (1811.5, 4.0), (1795.5, -2.0))]
    return {
        "period_ps": 1750,
        "readings": [{"row": 0, "corner": "tt", "edge": "rise", "late": 1, "flagged": 1, "eaten_taps": 0,
                      "eaten_ps": 0.0, "exact": True},
                     {"row": 0, "corner": "ss", "edge": "rise", "late": 3, "flagged": 3, "eaten_taps": 2,
                      "eaten_ps": None, "exact": False}],
        "mismatch": [{"corner": "tt", "row": 0, "tap": 3, "edge": "rise", "seed": 7, "nominal_flip_ps": 1802.5,
                      "nominal_arrivals": [], "samples": samples,
                      "figures": margin.spread([each["flip_ps"] for each in samples]),
                      "arrival_sigmas": margin.arrival_sigmas(samples), "rest_sigma_ps": margin.rest_sigma(samples, 4),
                      "nodes": ["r0_delay_1", "r0_delay_2", "r0_tap_1", "r0_tap_2", "r0_tap_3"]}],
    }


def test_the_report_holds_every_figure(tmp_path):
    path = margin_report.write_csv(tmp_path / "report.csv", result())
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by orcanary margin")
    assert "reading,0,ss,rise,,,eaten,,ps,past the ruler" in lines
    assert "mismatch,0,tt,rise,3,1,flip_period,1811.5,ps," in lines
    assert "mismatch,0,tt,rise,3,,worst_sample,1,," in lines
    assert "mismatch,0,tt,rise,3,,worst_past_nominal,9.0,ps," in lines
    assert "mismatch,0,tt,rise,3,,arrival_sigma,3.06,ps,after Q's edge" in lines


def test_the_table_names_the_worst_sample():
    text = margin_report.table(result(), "monitor_1x1")
    assert "past the ruler" in text and "worst sample 1, +9.0 ps against nominal" in text


def test_the_table_puts_tt_first():
    lines = margin_report.table(result(), "monitor_1x1").splitlines()
    assert lines[2].split()[2] == "tt" and lines[3].split()[2] == "ss"


def test_the_rest_of_the_flip_is_its_spread_less_the_arrivals():
    # flips 1801.5, 1811.5, 1795.5 less tap 3's arrivals 1800, 1804, 1798: 1.5, 7.5, -2.5
    assert margin.rest_sigma(result()["mismatch"][0]["samples"], 4) == pytest.approx(5.033, abs=0.001)


def test_the_plots_are_written(tmp_path):
    for path in (margin_report.plot_spread(tmp_path / "spread.png", result()),
                 margin_report.plot_flagged(tmp_path / "flagged.png", result(), 3)):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
