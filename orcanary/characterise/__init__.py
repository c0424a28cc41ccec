import json
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from orcanary import layout, lef, library
from orcanary.characterise import bench, function, sequential, window

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def logic_cells(root):
    """Drawn cells that have a logic function or store state, in name order."""
    return [name for name in layout.cell_names(root) if name in library.FUNCTIONS or name in library.SEQUENTIAL]


def parts(cell):
    """The ngspice sessions of a cell at a corner: one, or a flop's tables and its constraint searches."""
    return sequential.PARTS if cell in sequential.FLOPS else ("all",)


def plan(root, cell, corner, netlist):
    verilog = layout.model(root, cell)
    if verilog is None:
        raise FileNotFoundError(f"{cell} has no Verilog model under cells/")
    if cell not in library.FUNCTIONS:
        raise KeyError(f"{cell} has no logic function to characterise")
    return bench.Plan(cell, corner, netlist, lef.directions(verilog), library.FUNCTIONS[cell])


def tables(run_plan, leak, points, number, arc):
    """The six Liberty tables of one arc in one side state, in ns and pJ."""
    vdd = run_plan.vdd
    side = run_plan.runs[number][1]
    positive = arc["sense"] == "positive_unate"
    result = {}
    for edge in ("rise", "fall"):
        out_edge = edge if positive else ("fall" if edge == "rise" else "rise")
        after = run_plan.states.index({**side, arc["pin"]: 1 if edge == "rise" else 0})
        rail = vdd if out_edge == "rise" else 0.0
        delay, slew, energy = [], [], []
        for i, slew_ns in enumerate(run_plan.slews):
            delay.append([])
            slew.append([])
            energy.append([])
            for j, load in enumerate(run_plan.loads):
                point = points[(number, i, j)][edge]
                if abs(point["final"] - rail) > bench.SETTLED * vdd:
                    raise ValueError(
                        f"{run_plan.cell}: {arc['output']} did not settle after {arc['pin']} {edge} "
                        f"at slew {slew_ns} ns, load {load} pF ({point['final']:.3f} V)")
                window = bench.half_period_ns(slew_ns, load) * 1e-9
                supplied = -(point["supply"] + point["body"]) * vdd
                internal = supplied - leak[after] * window - (load * 1e-12 * vdd * vdd if out_edge == "rise" else 0)
                delay[-1].append(point["delay"] * 1e9)
                slew[-1].append(point["slew"] * 1e9)
                energy[-1].append(internal * 1e12)
        result[f"cell_{out_edge}"] = delay
        result[f"{out_edge}_transition"] = slew
        result[f"{out_edge}_power"] = energy
    return result


def capacitance(run_plan, points, number):
    i, j = run_plan.middle
    point = points[(number, i, j)]
    return {"rise": -point["rise"]["charge"] / run_plan.vdd * 1e12,
            "fall": point["fall"]["charge"] / run_plan.vdd * 1e12}


def results(run_plan, leak, points):
    """Everything the Liberty writer needs for one cell at one corner."""
    arcs = []
    pins = {pin: {"rise": 0.0, "fall": 0.0} for pin in run_plan.inputs}
    for arc in run_plan.arcs:
        numbers = [n for n, (each, _) in enumerate(run_plan.runs) if each is arc]
        per_side = [tables(run_plan, leak, points, n, arc) for n in numbers]
        entry = {key: arc[key] for key in ("output", "pin", "sense")}
        if not arc["unate"]:
            entry["when"] = "|".join(f"({function.when(side)})" if len(arc["sides"]) > 1 else function.when(side)
                                     for side in arc["sides"])
        for name in TABLES:
            entry[name] = function.slowest([each[name] for each in per_side])
        arcs.append(entry)
        for n in numbers:
            for edge, value in capacitance(run_plan, points, n).items():
                pins[arc["pin"]][edge] = max(pins[arc["pin"]][edge], value)
    return {
        "cell": run_plan.cell,
        "corner": run_plan.corner["name"],
        "netlist": run_plan.netlist.as_posix(),
        "slews_ns": run_plan.slews,
        "loads_pf": run_plan.loads,
        "capacitance_pf": pins,
        "leakage_nw": [{"when": function.when(state), "value": leak[n] * 1e9}
                       for n, state in enumerate(run_plan.states)],
        "arcs": arcs,
    }


def characterise(root, cell, corner_name, netlist, folder):
    corner = library.corner(root, corner_name)
    run_plan = plan(root, cell, corner, netlist)
    output = bench.run(run_plan.deck(window.header_file(corner, folder)), folder)
    leak, points = run_plan.read(output)
    return results(run_plan, leak, points)


def sequential_part(root, cell, corner_name, netlist, folder, part):
    corner = library.corner(root, corner_name)
    # The two parts of a flop run at once, so each writes its own header: one rewritten under the other's ngspice
    # was read empty.
    header = window.header_file(corner, Path(folder, part))
    flop = sequential.FLOPS[cell]
    session = sequential.Session(flop, corner, netlist, header)
    if part == "tables":
        return bench.run(sequential.tables_deck(session), folder, part)

    # SETTLED HISTORIES
    work = Path(folder, part)
    for old in work.glob("settled_*.raw"):
        old.unlink()
    histories, _ = sequential.restart_plan(flop, session.vdd)
    if histories:
        bench.run(sequential.settle_deck(sequential.Session(flop, corner, netlist, header), histories), work, "settle")
    circuits = []
    for number, history in enumerate(histories):
        path = Path(work, f"restart_{number}.sp")
        path.write_text(sequential.restart_circuit(session, history, Path(work, f"settled_{number}.raw")))
        circuits.append(path)
    return bench.run(sequential.constraints_deck(session, circuits), folder, part)


def job(arguments):
    root, cell, corner, netlist, out, part = arguments
    folder = Path(out, corner, cell)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if part == "all":
            data = characterise(root, cell, corner, netlist, folder)
        else:
            Path(folder, f"{part}.out").write_text(sequential_part(root, cell, corner, netlist, folder, part))
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        return f"{cell} at {corner}{'' if part == 'all' else ' (' + part + ')'}: {error}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)
    if part == "all":
        data["ngspice_cpu_s"] = seconds
        Path(out, corner, f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")
    else:
        Path(folder, f"{part}.cpu").write_text(f"{seconds}\n")
    return None


def finish_sequential(root, cell, corner_name, netlist, out):
    """Joins a flop's two sessions into its characterisation."""
    folder = Path(out, corner_name, cell)
    texts = {part: Path(folder, f"{part}.out").read_text() for part in sequential.PARTS}
    corner = library.corner(root, corner_name)
    data = sequential.results(sequential.FLOPS[cell], corner, netlist, texts["tables"], texts["constraints"])
    data["ngspice_cpu_s"] = round(sum(float(Path(folder, f"{part}.cpu").read_text()) for part in sequential.PARTS), 1)
    Path(out, corner_name, f"{cell}.json").write_text(json.dumps(data, indent=1) + "\n")


def run_all(root, cells, corners, netlists, out, jobs):
    """Characterises every cell at every corner, one ngspice session per worker. Returns the failures."""
    work = [(str(root), cell, corner, str(Path(netlists, f"{cell}.spice")), str(out), part)
            for corner in corners for cell in cells for part in parts(cell)]
    # The longest sessions go first, so that the pool does not end on one of them.
    work.sort(key=lambda item: (item[1] not in sequential.FLOPS, item[5] != "constraints"))
    for corner in corners:
        Path(out, corner).mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        failures = [failure for failure in pool.map(job, work) if failure]
    if failures:
        return failures
    for corner in corners:
        for cell in cells:
            if cell in sequential.FLOPS:
                try:
                    finish_sequential(root, cell, corner, Path(netlists, f"{cell}.spice"), out)
                except (OSError, ValueError, KeyError) as error:
                    failures.append(f"{cell} at {corner}: {error}")
    return failures


def load(folder, corner, cell):
    path = Path(folder, corner, f"{cell}.json")
    if not path.is_file():
        raise FileNotFoundError(f"no characterisation of {cell} at {corner} in {path}; run make lib")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not readable ({error})") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("corner") != corner:
        raise ValueError(f"{path}: does not hold {cell} at {corner}")
    missing = [key for key in ("slews_ns", "loads_pf", "capacitance_pf", "leakage_nw", "arcs") if key not in data]
    if missing:
        raise ValueError(f"{path}: lacks {', '.join(missing)}")
    return data
