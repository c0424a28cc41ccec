import pytest

from conftest import ROOT
from orcanary import library, liberty_reader, verilog
from orcanary.characterise import bench, sequential

DFF = ".subckt dff_1 CLK D VGND VNB VPB VPWR Q\n.ends\n"
ERRFF = ".subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q\n.ends\n"
TT = library.corner(ROOT, "tt")


def bisection(first, width, edge):
    """What ngspice prints for one search of an edge at `edge` ps: end probes, moves, then the bisection."""
    lines = []
    low = width * (first // width)
    high = low + width
    low_ok, high_ok = low >= edge, high >= edge
    lines += [("end", low, low_ok), ("end", high, high_ok)]
    for _ in range(sequential.SHIFTS):
        if low_ok:
            high, low = low, low - width
            low_ok = low >= edge
            lines.append(("end", low, low_ok))
        elif not high_ok:
            low, high = high, high + width
            high_ok = high >= edge
            lines.append(("end", high, high_ok))
        else:
            break
    if low_ok or not high_ok:
        return lines, None
    while high - low > sequential.RESOLUTION_PS:
        middle = (low + high) / 2
        ok = middle >= edge
        lines.append(("probe", middle, ok))
        high, low = (middle, low) if ok else (high, middle)
    return lines, high


def printed(lines):
    return [(kind, float(x), 1.0 if ok else 0.0) for kind, x, ok in lines]


# SEARCH
def test_bisection_ends_on_the_passing_side_of_a_one_ps_cell():
    lines, edge = bisection(0, 64, 37.4)
    assert edge == 38
    assert sequential.replay("dff_1", "setup_rise_0_0", 0, 64, printed(lines)) == 38


def test_bracket_moves_to_hold_the_edge():
    lines, edge = bisection(0, 64, -100.5)
    assert sum(1 for kind, _, _ in lines if kind == "end") == 4
    assert sequential.replay("dff_1", "hold_fall_1_1", 0, 64, printed(lines)) == edge == -100


def test_result_does_not_depend_on_the_start():
    edges = {sequential.replay("dff_1", "setup_rise_0_0", first, 64, printed(bisection(first, 64, 12.3)[0]))
             for first in (-50, 0, 10, 63, 64, 130)}
    assert edges == {13}


def test_bracket_that_holds_no_edge_fails():
    lines, edge = bisection(0, 64, 10_000)
    assert edge is None
    with pytest.raises(ValueError, match="setup of rising D at CLK slew 10 ps, D slew 150 ps: no edge between"):
        sequential.replay("dff_1", "setup_rise_0_1", 0, 64, printed(lines))


def test_probe_off_the_bisection_fails():
    lines, _ = bisection(0, 64, 20.2)
    kind, x, ok = lines[3]
    lines[3] = (kind, x + 2, ok)
    with pytest.raises(ValueError, match="where the search stands"):
        sequential.replay("dff_1", "setup_rise_0_0", 0, 64, printed(lines))


def test_search_that_stops_early_fails():
    lines, _ = bisection(0, 64, 20.2)
    with pytest.raises(ValueError, match="stops early"):
        sequential.replay("dff_1", "setup_rise_0_0", 0, 64, printed(lines[:-1]))


def test_probe_result_that_is_no_verdict_fails():
    lines = [(kind, float(x), 0.5) for kind, x, _ in bisection(0, 64, 20.2)[0]]
    with pytest.raises(ValueError, match="probe result"):
        sequential.replay("dff_1", "setup_rise_0_0", 0, 64, lines)


def constraints_output(flop, edge_ps=30.0, drop=None, garble=None):
    lines = []
    previous = None
    for tag, first, width in sequential.search_order(flop):
        start = previous if first is None else first
        probes, edge = bisection(start, width, edge_ps)
        lines.append(f"reference {tag} 0.3")
        lines += [f"{kind} {tag} {x:g} {int(ok)}" for kind, x, ok in probes]
        lines.append(f"edge {tag} {edge:g}")
        previous = edge
    if garble is not None:
        lines[garble] = lines[garble].replace(" 1", " one")
    if drop is not None:
        del lines[drop]
    return "\n".join(lines + ["done"]) + "\n"


def test_constraints_are_read_into_tables_in_ns():
    found = sequential.read_constraints(constraints_output(sequential.FLOPS["dff_1"]), sequential.FLOPS["dff_1"])
    assert found["tables"]["setup_rising"]["rise"] == [[0.03] * 3] * 3
    assert set(found["tables"]) == {"setup_rising", "hold_rising"}
    assert found["pulse_width_ns"] == {"high": 0.03, "low": 0.03}


def test_truncated_constraint_output_fails():
    text = constraints_output(sequential.FLOPS["dff_1"]).replace("done\n", "")
    with pytest.raises(ValueError, match="ends before the session finished"):
        sequential.read_constraints(text, sequential.FLOPS["dff_1"])


def test_missing_reference_fails():
    with pytest.raises(ValueError, match="no reference delay"):
        sequential.read_constraints(constraints_output(sequential.FLOPS["dff_1"], drop=0), sequential.FLOPS["dff_1"])


def test_garbled_probe_line_fails():
    with pytest.raises(ValueError, match="unreadable ngspice line"):
        sequential.read_constraints(constraints_output(sequential.FLOPS["dff_1"], garble=2),
                                    sequential.FLOPS["dff_1"])


def test_printed_edge_that_disagrees_with_the_probes_fails():
    text = constraints_output(sequential.FLOPS["dff_1"]).replace("edge setup_rise_0_0 30", "edge setup_rise_0_0 31")
    with pytest.raises(ValueError, match="ngspice put the edge at 31"):
        sequential.read_constraints(text, sequential.FLOPS["dff_1"])


# DECKS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist of dff_1"):
        sequential.Session(sequential.FLOPS["dff_1"], TT, tmp_path / "dff_1.spice", tmp_path / "header.spice")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "dff_1.spice"
    path.write_text(".subckt dff_1 CLK D RESET VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(ValueError, match="has ports CLK D RESET"):
        sequential.Session(sequential.FLOPS["dff_1"], TT, path, tmp_path / "header.spice")


def session(tmp_path, cell="dff_1", netlist=DFF):
    path = tmp_path / f"{cell}.spice"
    path.write_text(netlist)
    return sequential.Session(sequential.FLOPS[cell], TT, path, tmp_path / "header.spice")


def test_constraint_deck_searches_every_grid_point_and_both_pulses(tmp_path):
    deck = sequential.constraints_deck(session(tmp_path))
    for tag, _, _ in sequential.search_order(sequential.FLOPS["dff_1"]):
        assert f'echo "edge {tag} $hi"' in deck
    lines = deck.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == lines.count("destroy all")


def test_tables_deck_reads_both_outputs_of_errff(tmp_path):
    deck = sequential.tables_deck(session(tmp_path, "errff_1", ERRFF))
    for family in ("clk_q", "clk_err", "clk_fall_err", "d_err"):
        assert f'echo "arc {family} 0 4 4' in deck
    assert 'echo "arc d_err 1 0 0' in deck
    assert deck.count('echo "leak ') == 2 * len(sequential.leakage_states(sequential.FLOPS["errff_1"]))


def test_errff_states_follow_the_model():
    states = sequential.leakage_states(sequential.FLOPS["errff_1"])
    assert len(states) == 12
    for state in states:
        assert state["ERR"] == state["Q"] ^ state["S"]
        if not state["CLK"]:
            assert state["S"] == state["D"]


# TABLES
def table_points(flop, family, delays, slews=(50, 50)):
    """Settled points whose two events take the given delays and slews in ps."""
    points = {}
    for i in range(len(bench.SLEWS_NS)):
        for j in range(len(bench.LOADS_PF)):
            _, _, events, _ = sequential.table_run(flop, 1.8, family, 0.1, 0.001)
            fields = []
            for event, delay, slew in zip(events, delays, slews):
                fields.append({"delay": delay * 1e-12, "slew": slew * 1e-12, "supply": -1e-14, "body": 0.0,
                               "final": 1.8 if event.output_edge == "rise" else 0.0})
            points[(family, 0, i, j)] = fields
    return points


@pytest.mark.parametrize("delays, slews", [((500, 600), (70, 40)), ((600, 500), (40, 70))])
def test_two_edges_of_one_table_take_the_slower_with_its_own_slew(delays, slews):
    flop = sequential.FLOPS["errff_1"]
    tables = sequential.arc_tables(flop, 1.8, table_points(flop, "clk_err", delays, slews), 0.0, "clk_err", 0)
    assert list(tables) == ["fall"]
    assert tables["fall"]["delay"][2][3] == pytest.approx(0.6)
    assert tables["fall"]["slew"][2][3] == pytest.approx(0.04)


def test_output_that_does_not_settle_fails():
    flop = sequential.FLOPS["dff_1"]
    points = table_points(flop, "clk_q", (300, 320))
    points[("clk_q", 0, 1, 1)][0]["final"] = 1.7
    with pytest.raises(ValueError, match="Q did not settle after CLK rise"):
        sequential.arc_tables(flop, 1.8, points, 0.0, "clk_q", 0)


def leak_output(flop, state_number=None, early=None, check=None, level=None):
    lines = {}
    for number, state in enumerate(sequential.leakage_states(flop)):
        levels = [1.8 * state[pin] for pin in flop.outputs]
        if number == state_number and level is not None:
            levels[-1] = level
        late = 1e-9
        first = early if number == state_number and early is not None else late
        other = check if number == state_number and check is not None else late
        lines[(number, bench.LEAK_GMIN)] = [first, late, *levels]
        lines[(number, bench.LEAK_CHECK_GMIN)] = [other, other, *levels]
    return lines


def test_leakage_of_every_state_in_nw():
    flop = sequential.FLOPS["dff_1"]
    found = sequential.leakage(flop, 1.8, leak_output(flop))
    assert [state["value"] for state in found] == [1.0] * 8
    assert found[0]["when"] == "!CLK&!D&!Q"


@pytest.mark.parametrize("field, value, message", [("early", 1.2e-9, "still settling"),
                                                   ("check", 0.8e-9, "moves with gmin"),
                                                   ("level", 0.9, "left Q at 0.900 V")])
def test_leakage_that_is_not_settled_or_not_the_state_fails(field, value, message):
    flop = sequential.FLOPS["dff_1"]
    with pytest.raises(ValueError, match=message):
        sequential.leakage(flop, 1.8, leak_output(flop, 7, **{field: value}))


def test_leakage_just_inside_its_settling_limit_passes():
    flop = sequential.FLOPS["dff_1"]
    sequential.leakage(flop, 1.8, leak_output(flop, 3, early=1.099e-9))


# VERILOG
def constraint_library(values):
    rows = ", ".join('"' + ", ".join(str(v) for v in row) + '"' for row in values)
    text = f"""library (x) {{
      lu_table_template (constraint_template) {{
        variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.15"); index_2 ("0.01, 0.15");
      }}
      cell (dff_1) {{
        ff (IQ, IQN) {{ clocked_on : "CLK"; next_state : "D"; }}
        pin (D) {{ direction : input;
          timing () {{ related_pin : "CLK"; timing_type : setup_rising;
            rise_constraint (constraint_template) {{ values ({rows}); }}
            fall_constraint (constraint_template) {{ values ({rows}); }} }}
        }}
        pin (CLK) {{ direction : input; min_pulse_width_high : 0.2; }}
      }}
    }}"""
    return liberty_reader.parse(text)


@pytest.mark.parametrize("values", [[[0.01, 0.09], [0.03, 0.02]], [[0.09, 0.01], [0.02, 0.03]]])
def test_specify_setup_is_the_worst_of_the_grid(values):
    lines = verilog.delays(constraint_library(values), "dff_1")
    assert "        $setup(posedge D, posedge CLK, 0.0900);" in lines[0]
    assert not any("$width" in line for line in lines)


def test_hold_of_errff_is_its_shadow_latch_closing():
    flop = sequential.FLOPS["errff_1"]
    run = sequential.constraint_run(flop, 1.8, "hold", "rise", 0.1, 0.1)
    # the outputs are read after the shadow latch has closed, at about 2 ns at tt and 3 ns at ss
    assert run.sample - run.capture >= 4.0


def test_the_two_parts_of_a_flop_read_headers_of_their_own(tmp_path, monkeypatch):
    from orcanary import characterise

    decks = {}
    histories, _ = sequential.restart_plan(sequential.FLOPS["dff_1"], float(TT["vdd"]))

    def run(deck, folder, name="deck", init=None):
        if name == "settle":
            for number, (time, _, _) in enumerate(histories):
                settled_raw(folder / f"settled_{number}.raw", NODES, first_ns=time - 0.5, last_ns=time)
        return decks.setdefault(name, deck)

    monkeypatch.setattr(characterise.bench, "run", run)
    netlist = ROOT / "tests/cases/budget/dff_1.spice"
    for part in sequential.PARTS:
        characterise.sequential_part(ROOT, "dff_1", "tt", netlist, tmp_path, part)
    includes = {part: [line for line in deck.splitlines() if "header.spice" in line] for part, deck in decks.items()}
    assert set(includes) == {*sequential.PARTS, "settle"}
    assert includes["settle"] == includes["constraints"]
    assert len({line for lines in includes.values() for line in lines}) == len(sequential.PARTS)
    assert decks["constraints"].count("source ") == len(histories)
    assert (tmp_path / "constraints" / "restart_0.sp").read_text().count(".ic ") == 2


# RESTART
def test_history_splits_off_before_the_restart():
    wave = sequential.Wave(0.0).to(1.8, 0.5, 0.02).to(0.0, 6.5, 0.02).to(1.8, 12.5, 0.2).to(0.0, 12.5, 0.2, sign=1)
    history, rest = wave.split(11.0)
    assert history.ramps == wave.ramps[:2]
    assert rest.start == 0.0
    assert rest.ramps == [(1.8, 1.5, 0.2, 0), (0.0, 1.5, 0.2, 1)]
    assert rest.points()[1] == (sequential.s(1.4), 0.0)


@pytest.mark.parametrize("time", [6.5, 12.4 - sequential.LEAD_NS + 0.001])
def test_restart_inside_or_just_before_a_ramp_fails(time):
    wave = sequential.Wave(0.0).to(1.8, 0.5, 0.02).to(0.0, 6.5, 0.02).to(1.8, 12.5, 0.2)
    with pytest.raises(ValueError, match="too close to a restart"):
        wave.split(time)


def test_restart_just_clear_of_the_next_ramp_passes():
    wave = sequential.Wave(0.0).to(1.8, 12.5, 0.2)
    assert wave.split(12.4 - sequential.LEAD_NS)[1].ramps[0][1] == pytest.approx(0.1 + sequential.LEAD_NS)


def test_restart_waits_the_quiet_time_after_the_last_edge_of_the_history():
    flop = sequential.FLOPS["errff_1"]
    run = sequential.constraint_run(flop, 1.8, "hold", "rise", 0.1, 0.25)
    time, wave, data = run.restart(flop)
    assert time == pytest.approx(6.5 + 0.125 + flop.quiet_ns)
    assert len(wave.ramps) == 2 and len(data.ramps) == 1
    shifted = run.shifted(time)
    assert shifted.capture == pytest.approx(run.capture - time)
    assert shifted.data.moving() == pytest.approx((run.data.moving()[0] - time, 1))


def test_history_still_moving_at_the_capture_edge_runs_in_full():
    flop = sequential.FLOPS["errff_1"]
    slow = sequential.CONSTRAINT_SLEWS_NS[-1] / bench.SLEW_SHARE
    assert sequential.constraint_run(flop, 1.8, "hold", "rise", slow, slow).restart(flop) is None
    histories, uses = sequential.restart_plan(flop, 1.8)
    assert "hold_rise_2_2" not in uses and "setup_rise_2_2" in uses
    # pulse_high's history is hold_fall's at the sharpest D
    assert uses["pulse_high"] == uses["hold_fall_0_0"]
    assert len({time for time, _, _ in histories}) > 1


def test_flop_without_a_quiet_time_runs_every_step_in_full():
    flop = sequential.Flop("other", False, 2.0, 2.0, 1.5, 0.5, {"setup": 0})
    assert sequential.constraint_run(flop, 1.8, "setup", "rise", 0.1, 0.1).restart(flop) is None


def settled_raw(path, nodes, moved=("", 0.0), first_ns=10.5, last_ns=11.0):
    """An ASCII raw file of two points in which node `moved[0]` moves by `moved[1]` V."""
    names = ["time"] + [f"v({node})" for node in nodes] + ["i(vclk)"]
    lines = ["Title: * settle", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 2", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, time in enumerate((first_ns * 1e-9, last_ns * 1e-9)):
        values = [time] + [nodes[node] + (moved[1] if index and node == moved[0] else 0.0) for node in nodes] + [0.0]
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


NODES = {"clk": 0.0, "d": 1.8, "q": 1.8, "xdut.m": 0.6, "m.xdut.x1.msky130_fd_pr__nfet_01v8#body": 0.01, "vpwr": 1.8}


def test_restarted_circuit_holds_every_node_but_the_driven_and_inner_ones(tmp_path):
    text = sequential.restart_circuit(session(tmp_path), (11.0, None, None), settled_raw(tmp_path / "a.raw", NODES))
    assert [line for line in text.splitlines() if line.startswith(".ic")] == [".ic v(q)=1.8", ".ic v(xdut.m)=0.6"]
    assert "xdut clk d vgnd vnb vpb vpwr q dff_1" in text and text.endswith(".end\n")


@pytest.mark.parametrize("moved, good", [(0.089, True), (0.091, False), (-0.091, False)])
def test_node_that_still_moves_at_the_restart_fails(tmp_path, moved, good):
    raw = settled_raw(tmp_path / "a.raw", NODES, ("xdut.m", moved))
    if good:
        sequential.restart_circuit(session(tmp_path), (11.0, None, None), raw)
    else:
        with pytest.raises(ValueError, match="xdut.m moves 91 mV"):
            sequential.restart_circuit(session(tmp_path), (11.0, None, None), raw)


def test_inner_node_may_move_at_the_restart(tmp_path):
    raw = settled_raw(tmp_path / "a.raw", NODES, ("m.xdut.x1.msky130_fd_pr__nfet_01v8#body", 0.5))
    assert ".ic v(q)=1.8" in sequential.restart_circuit(session(tmp_path), (11.0, None, None), raw)


def test_settled_state_without_its_quiet_window_fails(tmp_path):
    raw = settled_raw(tmp_path / "a.raw", NODES, first_ns=10.99)
    with pytest.raises(ValueError, match="after the quiet window"):
        sequential.restart_circuit(session(tmp_path), (11.0, None, None), raw)


@pytest.mark.parametrize("text", ["", "Values:\n", "No. Variables: x\n"])
def test_missing_or_garbled_settled_state_fails(tmp_path, text):
    raw = tmp_path / "a.raw"
    if text:
        raw.write_text(text)
    with pytest.raises((ValueError, FileNotFoundError)):
        sequential.restart_circuit(session(tmp_path), (11.0, None, None), raw)


def test_restarted_searches_fall_back_to_the_whole_history(tmp_path):
    flop = sequential.FLOPS["dff_1"]
    histories, uses = sequential.restart_plan(flop, 1.8)
    circuits = [tmp_path / f"restart_{k}.sp" for k in range(len(histories))]
    deck = sequential.constraints_deck(session(tmp_path), circuits)
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("source ")] == [f"source {path}" for path in circuits]
    full = len(circuits) + 1
    assert lines[lines.index(f"source {circuits[-1]}") + 2] == f"setcirc {full}"
    # every run picks its circuit, and a restarted one has its full copy beside it
    runs = sum(line.startswith("tran ") for line in lines)
    restarted = sum(line.startswith("if moves ge ") for line in lines)
    assert restarted > runs / 3
    assert lines.count(f"setcirc {full}") == runs - restarted + 1
    assert lines.count("destroy all") == runs - restarted
    for tag, _, _ in sequential.search_order(flop):
        assert f'echo "edge {tag} $hi"' in deck
    assert len(uses) < len(list(sequential.search_order(flop)))


def test_restarted_circuits_must_match_the_histories(tmp_path):
    with pytest.raises(ValueError, match="1 restarted circuits for"):
        sequential.constraints_deck(session(tmp_path), [tmp_path / "restart_0.sp"])


def test_a_restarted_run_matches_the_whole_history(tmp_path):
    from orcanary.characterise import window

    flop, netlist = sequential.FLOPS["dff_1"], ROOT / "build/extracted/dff_1.spice"
    header = window.header_file(TT, tmp_path)
    histories, uses = sequential.restart_plan(flop, float(TT["vdd"]))
    tag, run, _, _ = next(found for found in sequential.searches(flop, float(TT["vdd"])) if found[0] == "hold_rise_0_0")
    history = histories[uses[tag]]
    bench.run(sequential.settle_deck(sequential.Session(flop, TT, netlist, header), [history]), tmp_path, "settle")
    session = sequential.Session(flop, TT, netlist, header)
    circuit = tmp_path / "restart.sp"
    circuit.write_text(sequential.restart_circuit(session, history, tmp_path / "settled_0.raw"))
    loads = session.loads("Q", sequential.SEARCH_LOAD_PF)
    session.full = 2
    session.control += [f"source {circuit}", *loads, "setcirc 2", *loads]
    session.control += sequential.reference_lines(session, run, "restarted", (1, history[0]))
    session.control += sequential.reference_lines(session, run, "whole", None)
    printed = bench.run(session.text(), tmp_path, "both")
    found = {words[1]: float(words[2]) for words in map(str.split, printed.splitlines()) if words[:1] == ["reference"]}
    assert set(found) == {"restarted", "whole"}
    assert found["restarted"] == pytest.approx(found["whole"], abs=1e-5)  # ns
