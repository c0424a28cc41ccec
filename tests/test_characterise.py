import json
import shutil

import pytest

from conftest import ROOT
from orcanary import characterise, liberty, liberty_reader, library, verilog
from orcanary.characterise import bench, function

INVERTER = ".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
XOR = ".subckt xor2_1 A B VGND VNB VPB VPWR X\n.ends\n"
SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)


def make_plan(tmp_path, netlist=INVERTER, cell="inv_1", directions=None, functions=None, corner="tt"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(netlist)
    directions = directions or {"A": "INPUT", "Y": "OUTPUT"}
    functions = functions or {"Y": "!A"}
    return bench.Plan(cell, library.corner(ROOT, corner), path, directions, functions, SLEWS, LOADS)


def output(plan, final_share=0.0, drop=None):
    """What ngspice would print for the plan: 40 ps delays, 30 ps slews, settled outputs."""
    lines = [f"leak {n} 1e-10 1.01e-10" for n in range(len(plan.states))]
    for number, (arc, _) in enumerate(plan.runs):
        positive = arc["sense"] == "positive_unate"
        for i in range(len(plan.slews)):
            for j in range(len(plan.loads)):
                fields = []
                for edge in ("rise", "fall"):
                    high = (edge == "rise") == positive
                    final = plan.vdd * (1 - final_share) if high else plan.vdd * final_share
                    charge = -4e-15 if edge == "rise" else 4e-15
                    fields += [4e-11 + 1e-12 * (i + j), 3e-11, -5e-15, 0.0, charge, final]
                lines.append(f"arc {number} {i} {j} " + " ".join(f"{value:.6g}" for value in fields))
    lines.append("done")
    if drop is not None:
        del lines[drop]
    return "\n".join(lines) + "\n"


# ARCS FROM THE FUNCTION
def test_inverter_has_one_negative_arc():
    (arc,) = function.arcs("Y", "!A", ["A"])
    assert (arc["pin"], arc["sense"], arc["unate"]) == ("A", "negative_unate", True)


def test_xor_arcs_carry_side_states():
    found = {(arc["pin"], arc["sense"]): arc["sides"] for arc in function.arcs("X", "(A^B)", ["A", "B"])}
    assert found == {("A", "positive_unate"): [{"B": 0}], ("A", "negative_unate"): [{"B": 1}],
                     ("B", "positive_unate"): [{"A": 0}], ("B", "negative_unate"): [{"A": 1}]}


@pytest.mark.parametrize("text", ["(A^B", "A^", "A$B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(ValueError):
        function.Expression(text)


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(ValueError, match="C is not an input"):
        function.arcs("X", "A&C", ["A", "B"])


# WORST SIDE STATE
def test_slowest_takes_the_greater_in_both_orders():
    fast = [[1.0, 5.0], [2.0, 2.0]]
    slow = [[3.0, 4.0], [2.5, 1.0]]
    assert function.slowest([fast, slow]) == [[3.0, 5.0], [2.5, 2.0]]
    assert function.slowest([slow, fast]) == [[3.0, 5.0], [2.5, 2.0]]


def test_slowest_refuses_unequal_tables():
    with pytest.raises(ValueError, match="different sizes"):
        function.slowest([[[1.0, 2.0]], [[1.0]]])


def test_arc_shown_in_several_side_states_takes_the_slowest(tmp_path):
    plan = make_plan(tmp_path, ".subckt ao_1 A B C VGND VNB VPB VPWR X\n.ends\n", "ao_1",
                     {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}, {"X": "A&(B|C)"})
    arc = next(arc for arc in plan.arcs if arc["pin"] == "A")
    assert arc["sides"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    leak, points = plan.read(output(plan))
    first, second, _ = [n for n, (each, _) in enumerate(plan.runs) if each is arc]
    points[(first, 0, 1)]["rise"]["delay"] = 9e-11
    points[(second, 1, 0)]["rise"]["delay"] = 8e-11
    result = characterise.results(plan, leak, points)
    entry = next(each for each in result["arcs"] if each["pin"] == "A")
    assert "when" not in entry
    assert entry["cell_rise"][0][1] == pytest.approx(0.090)
    assert entry["cell_rise"][1][0] == pytest.approx(0.080)
    assert entry["cell_rise"][1][1] == pytest.approx(0.042)


def test_non_unate_arcs_get_when_conditions(tmp_path):
    plan = make_plan(tmp_path, XOR, "xor2_1", {"A": "INPUT", "B": "INPUT", "X": "OUTPUT"}, {"X": "(A^B)"})
    leak, points = plan.read(output(plan))
    result = characterise.results(plan, leak, points)
    found = sorted((arc["pin"], arc["sense"], arc["when"]) for arc in result["arcs"])
    assert found == [("A", "negative_unate", "B"), ("A", "positive_unate", "!B"),
                     ("B", "negative_unate", "A"), ("B", "positive_unate", "!A")]


# READING NGSPICE OUTPUT
def test_every_point_is_read(tmp_path):
    plan = make_plan(tmp_path)
    leak, points = plan.read(output(plan))
    assert sorted(leak) == [0, 1]
    assert len(points) == len(SLEWS) * len(LOADS)


def test_truncated_output_fails(tmp_path):
    plan = make_plan(tmp_path)
    text = output(plan)
    with pytest.raises(ValueError, match="ends before the last point"):
        plan.read(text[: len(text) // 2])


def test_missing_point_fails(tmp_path):
    plan = make_plan(tmp_path)
    with pytest.raises(ValueError, match="grid points are missing"):
        plan.read(output(plan, drop=3))


def test_failed_measure_fails(tmp_path):
    plan = make_plan(tmp_path)
    lines = output(plan).splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    with pytest.raises(ValueError, match="a measure failed"):
        plan.read("\n".join(lines))


def test_garbled_number_fails(tmp_path):
    plan = make_plan(tmp_path)
    with pytest.raises(ValueError, match="unreadable"):
        plan.read(output(plan).replace("leak 1 1e-10", "leak 1 1e-1O"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        bench.subckt_ports(tmp_path / "inv_1.spice", "inv_1")


# MODELS
def test_plan_deck_reads_its_model_header(tmp_path):
    lines = make_plan(tmp_path).deck(tmp_path / "header.spice").splitlines()
    assert lines[1] == f'.include "{(tmp_path / "header.spice").resolve()}"'
    assert not any(line.startswith((".lib", ".temp")) for line in lines)


# LEAKAGE
def test_leakage_is_solved_at_a_small_gmin_and_the_arcs_at_the_default(tmp_path):
    lines = make_plan(tmp_path).deck(tmp_path / "header.spice").splitlines()
    first_op, first_tran = lines.index("op"), next(n for n, line in enumerate(lines) if line.startswith("tran "))
    assert lines[first_op - 1] == "option gmin=1e-15 abstol=1e-15"
    assert "option gmin=1e-17 abstol=1e-17" in lines[first_op:first_tran]
    assert [line for line in lines[:first_tran] if line.startswith("option")][-1] == "option gmin=1e-12 abstol=1e-12"


def test_a_leak_carried_by_gmin_fails(tmp_path):
    # inv_1's nfet-off state at tt: 3.445 pW at ngspice's default gmin, 0.205 pW at 1e-17 S
    plan = make_plan(tmp_path)
    with pytest.raises(ValueError, match="leakage of input state 0 moves .* so gmin carries it"):
        plan.read(output(plan).replace("leak 0 1e-10 1.01e-10", "leak 0 3.445e-12 2.05e-13"))


@pytest.mark.parametrize("value, good", [(1.099e-10, True), (1.101e-10, False), (0.901e-10, True), (0.899e-10, False)])
def test_leakage_may_move_a_tenth_between_the_two_gmins(tmp_path, value, good):
    plan = make_plan(tmp_path)
    text = output(plan).replace("leak 1 1e-10 1.01e-10", f"leak 1 {value} 1e-10")
    if good:
        assert plan.read(text)[0][1] == value
    else:
        with pytest.raises(ValueError, match="gmin carries it"):
            plan.read(text)


def test_a_leakage_line_without_its_check_fails(tmp_path):
    plan = make_plan(tmp_path)
    with pytest.raises(ValueError, match="unreadable ngspice line"):
        plan.read(output(plan).replace("leak 1 1e-10 1.01e-10", "leak 1 1e-10"))


def test_netlist_of_another_cell_fails(tmp_path):
    path = tmp_path / "inv_1.spice"
    path.write_text(XOR)
    with pytest.raises(ValueError, match="no .subckt inv_1"):
        bench.subckt_ports(path, "inv_1")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError, match="nokit"):
        characterise.characterise(ROOT, "inv_1", "nokit", tmp_path / "inv_1.spice", tmp_path / "run")


def fake_ngspice(folder, monkeypatch, printed, code=0):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice is not on the PATH"):
        bench.run("* empty\n.end\n", tmp_path / "run")


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "Error: could not find a valid modelname")
    with pytest.raises(RuntimeError, match="valid modelname"):
        bench.run("* empty\n.end\n", tmp_path / "run")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, "done", code=1)
    with pytest.raises(RuntimeError, match="exit 1"):
        bench.run("* empty\n.end\n", tmp_path / "run")


# SETTLING LIMIT
def test_output_just_inside_the_settling_limit_passes(tmp_path):
    plan = make_plan(tmp_path)
    leak, points = plan.read(output(plan, final_share=bench.SETTLED * 0.9))
    characterise.results(plan, leak, points)


def test_output_just_past_the_settling_limit_fails(tmp_path):
    plan = make_plan(tmp_path)
    leak, points = plan.read(output(plan, final_share=bench.SETTLED * 1.1))
    with pytest.raises(ValueError, match="did not settle"):
        characterise.results(plan, leak, points)


# UNITS AND SIGNS
def test_results_in_liberty_units(tmp_path):
    plan = make_plan(tmp_path)
    leak, points = plan.read(output(plan))
    result = characterise.results(plan, leak, points)
    (arc,) = result["arcs"]
    assert arc["cell_fall"][0][0] == pytest.approx(0.040)
    assert arc["fall_transition"][0][0] == pytest.approx(0.030)
    assert result["capacitance_pf"]["A"]["rise"] == pytest.approx(4e-15 / plan.vdd * 1e12)
    assert result["leakage_nw"][0]["value"] == pytest.approx(0.1)
    # The rising output is charged by the supply, so the load's CV2 comes off that edge only.
    cv2 = LOADS[0] * plan.vdd ** 2
    assert arc["fall_power"][0][0] - arc["rise_power"][0][0] == pytest.approx(cv2, rel=1e-3)


# TABLE LOOKUP
def inverter_liberty(tmp_path, drawn):
    """Liberty of inv_1 alone, from made-up ngspice output."""
    plan = make_plan(tmp_path)
    leak, points = plan.read(output(plan))
    (tmp_path / "char/tt").mkdir(parents=True)
    (tmp_path / "char/tt/inv_1.json").write_text(json.dumps(characterise.results(plan, leak, points)))
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drawn["inv_1"], gds)
    target = tmp_path / "orcanary__tt.lib"
    liberty.write(ROOT, "tt", gds, target, tmp_path / "char")
    return target


def fall_table(target):
    parsed = liberty_reader.read(target)
    timing = parsed.find("cell", "inv_1").find("pin", "Y").each("timing")[0]
    return liberty_reader.Table(next(g for g in timing.groups if g.kind == "cell_fall"), parsed)


def test_lookup_at_a_grid_point_and_between(tmp_path, drawn):
    table = fall_table(inverter_liberty(tmp_path, drawn))
    assert table.lookup(0.01, 0.001) == pytest.approx(0.040)
    assert table.lookup(0.055, 0.0055) == pytest.approx(0.041)


@pytest.mark.parametrize("slew, load", [(0.1001, 0.005), (0.0099, 0.005), (0.05, 0.0101), (0.05, 0.00099)])
def test_lookup_just_past_the_range_fails(tmp_path, drawn, slew, load):
    table = fall_table(inverter_liberty(tmp_path, drawn))
    with pytest.raises(ValueError, match="outside the table"):
        table.lookup(slew, load)


@pytest.mark.parametrize("text", ['library (x) { cell (a) { area : 1; }', 'library (x) { a : "b; }', "",
                                  'library (x) { cell (a) { } } extra'])
def test_garbled_liberty_fails(text):
    with pytest.raises(ValueError):
        liberty_reader.parse(text)


def test_table_with_a_missing_row_fails():
    text = ('library (x) { lu_table_template (t) { index_1 ("1, 2"); index_2 ("1, 2"); } '
            'cell (a) { pin (Y) { timing () { cell_rise (t) { values ("1, 2"); } } } } }')
    parsed = liberty_reader.parse(text)
    group = parsed.find("cell", "a").find("pin", "Y").each("timing")[0].groups[0]
    with pytest.raises(ValueError, match="do not fit"):
        liberty_reader.Table(group, parsed)


# LIBERTY AND VERILOG VIEWS
def test_liberty_needs_the_characterisation(tmp_path, drawn):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drawn["inv_1"], gds)
    with pytest.raises(FileNotFoundError, match="no characterisation of inv_1 at tt"):
        liberty.write(ROOT, "tt", gds, tmp_path / "x.lib", tmp_path / "char")


def test_garbled_characterisation_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    path = tmp_path / "tt/inv_1.json"
    path.write_text('{"cell": "inv_1", "corner": "tt", "arcs": [')
    with pytest.raises(ValueError, match="not readable"):
        characterise.load(tmp_path, "tt", "inv_1")
    path.write_text('{"cell": "inv_1", "corner": "tt", "arcs": []}')
    with pytest.raises(ValueError, match="lacks slews_ns"):
        characterise.load(tmp_path, "tt", "inv_1")
    path.write_text('{"cell": "xor2_1", "corner": "tt"}')
    with pytest.raises(ValueError, match="does not hold inv_1 at tt"):
        characterise.load(tmp_path, "tt", "inv_1")


def test_cells_on_different_grids_fail(tmp_path, drawn):
    target = inverter_liberty(tmp_path, drawn)
    data = json.loads((tmp_path / "char/tt/inv_1.json").read_text())
    data.update(cell="xor2_1", loads_pf=[0.001, 0.02])
    (tmp_path / "char/tt/xor2_1.json").write_text(json.dumps(data))
    shutil.copy(drawn["xor2_1"], tmp_path / "gds")
    with pytest.raises(ValueError, match="2 different grids"):
        liberty.write(ROOT, "tt", tmp_path / "gds", target, tmp_path / "char")


def test_specify_comes_from_the_liberty_tables(tmp_path, drawn):
    target = inverter_liberty(tmp_path, drawn)
    (written,) = verilog.write_all([ROOT / "cells/inv/inv_1.v"], target, tmp_path / "verilog")
    text = written.read_text()
    assert text.startswith("// Generated by orcanary verilog")
    assert "(A -=> Y) = (0.0420, 0.0420);" in text


def test_specify_of_a_cell_missing_from_the_liberty_fails(tmp_path):
    parsed = liberty_reader.parse('library (x) { cell (b) { area : 1; } }')
    with pytest.raises(ValueError, match="inv_1 is not in the Liberty"):
        verilog.model(ROOT / "cells/inv/inv_1.v", parsed, "x.lib")


@pytest.mark.parametrize("value, text", [(0.000187032, "0.000187032"), (504.412, "504.412"), (1.35618067, "1.35618"),
                                         (0.0, "0.0")])
def test_leakage_is_written_to_six_significant_digits(value, text):
    assert liberty.significant(value) == text
