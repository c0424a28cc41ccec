import argparse
import os
import sys
from pathlib import Path

from orcanary import layout
from orcanary.monitor import check as monitor_check
from orcanary.monitor import margin as margin_defaults
from orcanary.study import mismatch as study_mismatch

WIRE_TOLERANCE_FF = 0.02  # the most by which the row description's extracted wires may differ from the macro's


def build_cells(args):
    cells = layout.draw_all(args.root, args.cells or None)
    for name, cell in cells.items():
        path = cell.write(Path(args.out, f"{name}.gds"))
        print(f"{name}: {path}")


def build_lef(args):
    from orcanary import lef

    gds = sorted(Path(args.gds).glob("*.gds")) if not args.cells else [Path(args.gds, f"{c}.gds") for c in args.cells]
    if not gds:
        raise FileNotFoundError(f"no GDS in {args.gds}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    lef.write_site(Path(args.out, "site.lef"))
    for path in gds:
        target = Path(args.out, path.stem + ".lef")
        lef.write_cell(path, target, layout.model(args.root, path.stem))
        print(f"{path.stem}: {target}")


def build_liberty(args):
    from orcanary import liberty

    for corner in args.corners:
        target = Path(args.out, f"orcanary__{corner}.lib")
        liberty.write(args.root, corner, Path(args.gds), target, Path(args.measured))
        print(f"{corner}: {target}")


def build_verilog(args):
    from orcanary import verilog

    names = args.cells or layout.cell_names(args.root)
    sources = []
    for name in names:
        source = layout.model(args.root, name)
        if source is None:
            raise FileNotFoundError(f"{name} has no Verilog model under cells/")
        sources.append(source)
    for target in verilog.write_all(sources, Path(args.liberty), Path(args.out)):
        print(f"{target.stem}: {target}")


def run_characterise(args):
    from orcanary import characterise, library

    for corner in args.corners:
        library.corner(args.root, corner)
    cells = args.cells or characterise.logic_cells(args.root)
    failures = characterise.run_all(args.root, cells, args.corners, args.netlists, args.out, args.jobs)
    for failure in failures:
        print(f"orcanary characterise: {failure}", file=sys.stderr)
    if failures:
        raise RuntimeError(f"{len(failures)} of {len(cells) * len(args.corners)} runs failed")
    for corner in args.corners:
        for cell in cells:
            data = characterise.load(args.out, corner, cell)
            print(f"{cell} at {corner}: {Path(args.out, corner, cell + '.json')}, ngspice {data['ngspice_cpu_s']} CPU s")


def build_datasheet(args):
    from concurrent.futures import ThreadPoolExecutor

    from orcanary import library
    from orcanary.characterise import bench, window
    from orcanary.monitor import budget, row

    bench.subckt_ports(args.netlist, window.CELL)
    description = row.load(args.row)
    wires = budget.loads(description, kit_root(args))
    ruler = window.Ruler(Path(args.netlist).parent / f"{window.RULER}.spice", wires["tap"] + wires["link"],
                         wires["tap_coupling"], wires["link_clock_coupling"])
    runs = [(library.corner(args.root, name), None) for name in args.corners]
    ruler_corners = monitor_corners(args.root) if args.ruler_corners is None else args.ruler_corners
    runs += [(library.corner(args.root, name, budget.CONFIG), ruler) for name in ruler_corners]
    jobs = max(1, round(args.jobs / len(runs)))

    def one(each):
        corner, driver = each
        folder = Path(args.work, corner["name"] if driver is None else f"{corner['name']}_ruler")
        if driver is None:
            return window.state(corner, args.netlist, folder, jobs)
        return window.state(corner, args.netlist, folder, jobs, description.period_ps, driver)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        rows = [found for each in pool.map(one, runs) for found in each]
    print(f"{window.CELL}: {window.write(args.out, rows)}")


def run_window_bench(args):
    from orcanary.characterise import window

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise KeyError(f"{', '.join(missing)} not set; signoff runs this bench (signoff sim signoff/orcanary.toml "
                       "errff_window)")
    corner = os.environ["SIGNOFF_CORNER"]
    stated = window.read(args.datasheet, corner)
    row = stated["rise"]
    # signoff names the ngspice initialisation of its own simulations in SPICE_USERINIT_DIR, and the bench keeps it
    setup = window.Setup(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
                         f"{window.CELL} window bench at {corner}", row["period_ps"], row["ramp_ps"], jobs=args.jobs)
    result = window.measure(setup, stated, row["read_ps"], os.environ["SIGNOFF_DIR"])
    for direction, each in result.items():
        for name in ("open", "close", "window"):
            print(f"{name}_{direction}_ps = {each[name + '_ps']:.6g}")
        print(f"window_error_{direction}_pct = {each['window_error_pct']:.6g}")
        for name in window.LEVELS:
            print(f"{name}_{direction} = {each[name]:.6g}")
    for name, value in window.worse(result["rise"], result["fall"]).items():
        print(f"{name} = {value:.6g}")


def build_row(args):
    from orcanary.monitor import row

    description = row.load(args.description)
    if args.placed is None:
        print(f"{description.name}: {description.write(args.root, args.out, args.description)}")
        return
    description.check(args.root)
    findings = description.placed_findings(row.placed_masters(args.placed))
    for finding in findings:
        print(f"{args.placed}: {finding}", file=sys.stderr)
    if findings:
        raise ValueError(f"{len(findings)} instances of {args.placed} differ from {args.description}")
    print(f"{description.name}: every instance of {args.placed} keeps the master that the netlist gave it")


def monitor_corners(root):
    from orcanary import library
    from orcanary.monitor import budget

    return list(library.corners(root, budget.CONFIG))


def run_budget(args):
    from orcanary import library
    from orcanary.monitor import budget, row

    description = row.load(args.row)
    description.check(args.root)
    corners = [library.corner(args.root, name, budget.CONFIG) for name in args.corners or monitor_corners(args.root)]
    arrivals, stated = budget.simulate(description, corners, args.datasheet, args.netlists, kit_root(args), args.work)
    rows = budget.budget(description, arrivals, stated)
    for each in rows:
        margins = ", ".join(f"{name} {each[name]}" for name in budget.NEEDED if each[name] != "")
        print(f"{each['corner']} {each['edge']}: tap 1 at {each['tap_1_ps']} ps, tap {description.taps} at "
              f"{each[f'tap_{description.taps}_ps']} ps, {each['late_taps']} late; {margins}")
    first = rows[0]
    print(f"offset {first['offset']}, period {first['period_ps']} ps (shortest {first['period_short_ps']}, "
          f"none late at {first['period_long_ps']})")
    print(f"budget: {budget.write(args.out, description, rows)}")


def run_monitor_build(args):
    from dataclasses import replace

    from orcanary.monitor import macro, place, row, schematic, views

    described = row.load(args.row)
    description = replace(described, taps=args.taps)
    description.check(args.root)
    if args.taps != described.taps:
        print(f"note: {args.row} was budgeted for {described.taps} taps (offset {described.offset}, period "
              f"{described.period_ps} ps); a macro of {args.taps} taps needs a row description of its own and "
              "orcanary monitor budget on it before its reading means anything", flush=True)
    widths = place.cell_widths(args.lef, description.cells())
    placement = place.place(description, widths, args.rows, report=lambda line: print(f"cp-sat {line}", flush=True),
                            limit=args.limit or place.DETERMINISTIC_TIME,
                            most=None if args.max_width is None else place.sites_in(args.max_width))
    print(f"row pair: {placement.width} sites, {placement.width * place.SITE / 1000:g} um")
    taps, links, untapped, launched = placement.wires()
    for kind, wires in (("tap nets", taps), ("links", links), ("untapped links", untapped),
                        ("launch net", {1: launched})):
        for layer in ("met2", "met3"):
            lengths = [each[layer] / 1000 for each in wires.values()]
            if lengths:
                print(f"{kind}, {layer}: {min(lengths):g} to {max(lengths):g} um, mean {sum(lengths) / len(lengths):.3f}")
    name = f"monitor_{args.taps}x{args.rows}"
    target = Path(args.out or f"build/monitor/{name}.gds")
    macro.build(description, placement, args.rows, args.gds, target)
    netlist = schematic.write(description, args.rows, args.root, target.with_suffix(".spice"), args.row)
    abstract = views.write_lef(target, name, target.with_suffix(".lef"))
    print(f"{name}: {target}, {netlist}, {abstract}")
    if args.check:
        args.gds, args.top = target, name
        run_monitor_check(args)


def run_monitor_wires(args):
    from orcanary.monitor import row

    described = row.load(args.row)
    found = monitor_check.line_parasitics(args.netlist, args.cells, described, args.top)
    print(f"# EXTRACTED WIRES, from {args.netlist} by orcanary monitor wires")
    for name, value in found.items():
        print(f"{name}_ff = {value:.2f}")
    stale = [f"{name}_ff ({getattr(described, name + '_ff'):g} there)" for name, value in found.items()
             if abs(getattr(described, f"{name}_ff") - value) > WIRE_TOLERANCE_FF]
    if stale:
        print(f"# {args.row} differs by more than {WIRE_TOLERANCE_FF} fF on {', '.join(stale)}: copy the lines above "
              "into it and run make budget again")
    else:
        print(f"# {args.row} holds these within {WIRE_TOLERANCE_FF} fF")


def run_monitor_check(args):
    report = monitor_check.check(args.gds, args.top, args.rlimit)
    print(f"shapes = {report.shapes}")
    print(f"tap_nets = {len(report.taps)}")
    print(f"length_spread_um = {report.spread_nm / 1000:.6g}")
    # signoff's extracted netlist of the same layout, when the check runs as its bench
    netlist = getattr(args, "netlist", None) or os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        loads = monitor_check.tap_capacitance(netlist, args.top)
        missing = sorted(set(report.taps) - set(loads))
        if missing:
            raise ValueError(f"{netlist}: no capacitance on {', '.join(missing)}")
        print(f"tap_cap_least_fF = {min(loads.values()):.6g}")
        print(f"tap_cap_most_fF = {max(loads.values()):.6g}")
        print(f"tap_cap_spread_fF = {max(loads.values()) - min(loads.values()):.6g}")
    for fault in report.faults:
        print(f"{fault.query}_fault = {fault.text}")
    queries = len(monitor_check.SPACING) + 1
    problems = [f"{len(report.faults)} of {queries} queries found a fault"] if report.faults else []
    if report.undecided:
        reasons = ", ".join(sorted(set(report.undecided.values())))
        problems.append(f"z3 left {', '.join(report.undecided)} undecided at rlimit {args.rlimit} ({reasons}); "
                        "raise --rlimit")
    if problems:
        raise RuntimeError(f"{args.gds}: {'; '.join(problems)}")


def run_monitor_reading(args):
    from orcanary import library
    from orcanary.characterise import window
    from orcanary.monitor import budget, reading, row

    if args.bench:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise KeyError(f"{', '.join(missing)} not set; signoff runs this bench (signoff sim signoff/monitor.toml "
                           "monitor_reading)")
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        corner, vdd, folder = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]
    else:
        chosen = library.corner(args.root, args.corner, budget.CONFIG)
        netlist, corner, vdd = args.netlist, args.corner, chosen["vdd"]
        folder = Path(args.work, corner)
        header = window.header_file(chosen, folder)
    description = row.load(args.row)
    rows = reading.split(Path(netlist).read_text(), description.taps, args.top)
    stated = window.read(args.datasheet, corner, window.RULER)
    chosen_periods = reading.periods(args.budget)
    results = reading.simulate(rows, corner, header, vdd, chosen_periods, stated["rise"]["read_ps"], folder, args.jobs)
    found, table = reading.figures(results, description.offset, stated, chosen_periods, vdd)
    for each in rows:
        print(f"row {each.index}: {len(each.devices)} devices, {len(each.capacitors)} capacitors, "
              f"{each.grounded_ff:.2f} fF of coupling to other rows tied to ground")
    for index, name, edge, late, flagged, distance in table:
        print(f"row {index}, {name} period {chosen_periods[name]} ps, {edge} launched: {late} late, {flagged} flagged, "
              f"nearest open edge {distance:.1f} ps")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def run_margin(args):
    from orcanary import library
    from orcanary.characterise import window
    from orcanary.monitor import budget, margin, margin_report, reading, row

    description = row.load(args.row_description)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted macro at {netlist}; run make monitor")
    rows = reading.split(netlist.read_text(), description.taps, args.top)
    if args.row is not None:
        if args.row not in range(len(rows)):
            raise ValueError(f"{args.top} has rows 0 to {len(rows) - 1}, not {args.row}")
        rows = [rows[args.row]]
    names = list(dict.fromkeys(args.corners))
    corners = {name: library.corner(args.root, name, budget.CONFIG) for name in names}
    stated = {name: window.read(args.datasheet, name, window.RULER) for name in names}
    period = args.period or reading.periods(args.budget)["budget"]
    result = margin.measure(rows, description.offset, corners, stated, period, args.work, args.jobs,
                            list(dict.fromkeys(args.mismatch_corners)), rows[0].index, args.samples, args.seed,
                            args.tap, args.edge, args.bracket,
                            write=lambda line: print(line, file=sys.stderr, flush=True))
    out = Path(args.out)
    print(margin_report.table(result, args.top))
    written = [margin_report.write_csv(out / "report.csv", result),
               margin_report.plot_flagged(out / "flagged.png", result, description.taps)]
    if result["mismatch"]:
        written.append(margin_report.plot_spread(out / "spread.png", result))
    print(f"margin: {', '.join(map(str, written))}")


def kit_root(args):
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KeyError("PDK_ROOT is not set and --pdk-root is not given")
    return pdk_root


def build_platform(args):
    from orcanary import platform

    pdk_root = kit_root(args)
    print(f"platform: {platform.assemble(args.root, pdk_root, args.lef, args.lib, args.gds, args.out)}")


def run_compare(args):
    from orcanary import compare

    if args.kit_cells:
        print(" ".join(compare.kit_cells()))
        return
    pdk_root = kit_root(args)
    target, checks = compare.run(args.root, pdk_root, args.netlists, args.lef, args.corners, args.out, args.jobs)
    for check in checks:
        print(f"kit check at {check['corner']}: {check['simulated_ps']:.1f} ps against the kit's Liberty "
              f"{check['liberty_ps']:.1f} ps")
    print(f"compare: {target}")


def run_mismatch(args):
    from orcanary import library
    from orcanary.study import mismatch

    if args.bench:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise KeyError(f"{', '.join(missing)} not set; signoff runs this bench (signoff sim "
                           "signoff/orcanary.toml mismatch)")
        corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
        netlist, folder = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
        seed = int(os.environ.get("SIGNOFF_SEED") or args.seed)
        # The area law is fitted at tt only, so the study runs it once.
        law = corner["name"] == "tt"
    else:
        corner = library.corner(args.root, args.corner)
        netlist, folder, seed = args.netlist, Path(args.work, args.corner), args.seed
        law = not args.window_only
    found, windows = mismatch.study(args.root, corner, netlist, args.datasheet, folder, law, args.samples,
                                    args.window_samples, seed, args.jobs)
    for name, value in mismatch.figures(found, windows):
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orcanary")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="draw cell layouts into GDS")
    cells.add_argument("cells", nargs="*")
    cells.add_argument("--root", default=".")
    cells.add_argument("--out", default="build/gds")
    cells.set_defaults(run=build_cells)

    lef = commands.add_parser("lef", help="write LEF abstracts of built GDS")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--root", default=".")
    lef.add_argument("--gds", default="build/gds")
    lef.add_argument("--out", default="build/lef")
    lef.set_defaults(run=build_lef)

    lib = commands.add_parser("liberty", help="write Liberty files")
    lib.add_argument("--root", default=".")
    lib.add_argument("--corners", nargs="+", default=["tt", "ss"])
    lib.add_argument("--gds", default="build/gds")
    lib.add_argument("--measured", default="build/char", help="characterisation results")
    lib.add_argument("--out", default="build/lib")
    lib.set_defaults(run=build_liberty)

    models = commands.add_parser("verilog", help="write Verilog models with specify delays from Liberty")
    models.add_argument("cells", nargs="*")
    models.add_argument("--root", default=".")
    models.add_argument("--liberty", default="build/lib/orcanary__tt.lib")
    models.add_argument("--out", default="build/verilog")
    models.set_defaults(run=build_verilog)

    char = commands.add_parser("characterise", help="simulate extracted cells for their Liberty tables")
    char.add_argument("cells", nargs="*", help="default: every drawn cell with a logic function")
    char.add_argument("--root", default=".")
    char.add_argument("--corners", nargs="+", default=["tt", "ss"])
    char.add_argument("--netlists", default="build/extracted", help="where signoff extract wrote the netlists")
    char.add_argument("--out", default="build/char")
    char.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    char.set_defaults(run=run_characterise)

    sheet = commands.add_parser("datasheet", help="find errff_1's detection window and write its datasheet")
    sheet.add_argument("--root", default=".")
    sheet.add_argument("--corners", nargs="*", default=["tt", "ss"], help="corners of the ramp rows")
    sheet.add_argument("--ruler-corners", nargs="*",
                       help="corners of the ruler rows, D driven by a loaded dlyinv_2 (default: the monitor's)")
    sheet.add_argument("--row", default="flow/design/row.toml", help="the row's period and planned wires")
    sheet.add_argument("--pdk-root", help="default: $PDK_ROOT")
    sheet.add_argument("--netlist", default="build/extracted/errff_1.spice", help="what signoff extract wrote")
    sheet.add_argument("--work", default="build/window", help="one folder per ngspice session")
    sheet.add_argument("--out", default="build/datasheets/errff_1.csv")
    sheet.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    sheet.set_defaults(run=build_datasheet)

    errff_window = commands.add_parser("errff-window", help="the errff_window bench, as signoff runs it")
    errff_window.add_argument("--datasheet", default="doc/datasheets/errff_1.csv")
    errff_window.add_argument("--jobs", type=int, default=4)
    errff_window.set_defaults(run=run_window_bench)

    row = commands.add_parser("row", help="write one monitor row as structural Verilog")
    row.add_argument("description", nargs="?", default="flow/design/row.toml")
    row.add_argument("--root", default=".")
    row.add_argument("--out", default="build/block/monitor_row.v")
    row.add_argument("--placed", metavar="DEF", help="check a placed block's masters instead of writing the row")
    row.set_defaults(run=build_row)

    flow = commands.add_parser("platform", help="assemble the OpenROAD-flow-scripts platform of the built views")
    flow.add_argument("--root", default=".")
    flow.add_argument("--pdk-root", help="default: $PDK_ROOT")
    flow.add_argument("--lef", default="build/lef")
    flow.add_argument("--lib", default="build/lib")
    flow.add_argument("--gds", default="build/gds")
    flow.add_argument("--out", default="build/platform")
    flow.set_defaults(run=build_platform)

    side = commands.add_parser("compare", help="simulate the central cells beside sky130_fd_sc_hd")
    side.add_argument("--root", default=".")
    side.add_argument("--pdk-root", help="default: $PDK_ROOT")
    side.add_argument("--corners", nargs="+", default=["tt", "ss"])
    side.add_argument("--netlists", default="build/extracted", help="what signoff extract wrote, kit cells too")
    side.add_argument("--lef", default="build/lef")
    side.add_argument("--out", default="doc/compare.rst")
    side.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    side.add_argument("--kit-cells", action="store_true", help="list the kit cells to extract, and stop")
    side.set_defaults(run=run_compare)

    monitor = commands.add_parser("monitor", help="the timing monitor macro")
    monitors = monitor.add_subparsers(dest="monitor", required=True)
    plan = monitors.add_parser("budget", help="the row's offset and period from a row transient at every corner")
    plan.add_argument("--root", default=".")
    plan.add_argument("--pdk-root", help="default: $PDK_ROOT")
    plan.add_argument("--row", default="flow/design/row.toml")
    plan.add_argument("--corners", nargs="+", help="default: every corner of the monitor's sign-off")
    plan.add_argument("--datasheet", default="build/datasheets/errff_1.csv", help="errff_1's ruler rows")
    plan.add_argument("--netlists", default="build/extracted", help="what signoff extract wrote")
    plan.add_argument("--work", default="build/budget", help="one folder per corner")
    plan.add_argument("--out", default="build/datasheets/monitor_budget.csv")
    plan.set_defaults(run=run_budget)
    build = monitors.add_parser("build", help="place one row pair with CP-SAT and write the macro's GDS")
    build.add_argument("--root", default=".")
    build.add_argument("--row", default="flow/design/row.toml", help="the row's offset and cells")
    build.add_argument("--taps", type=int, default=8)
    build.add_argument("--rows", type=int, default=4)
    build.add_argument("--lef", default="lef", help="cell widths")
    build.add_argument("--gds", default="build/gds", help="the leaf cells")
    build.add_argument("--limit", type=float, help="deterministic time of each solver stage (default: place.py's)")
    build.add_argument("--max-width", type=float, help="the widest the macro may be, in um")
    build.add_argument("--out", help="default: build/monitor/monitor_TAPSxROWS.gds")
    build.add_argument("--check", action="store_true", help="run the wiring check on what was written")
    build.add_argument("--rlimit", type=int, default=monitor_check.RLIMIT, help="z3 resource count per query of the "
                       "check (a macro of many rows needs more)")
    build.set_defaults(run=run_monitor_build)
    wires = monitors.add_parser("wires", help="the line's wires in an extracted macro, as the row description "
                                "carries them for the timing budget")
    wires.add_argument("--netlist", default="build/extracted/monitor_8x4.spice", help="an extracted macro")
    wires.add_argument("--cells", default="build/extracted", help="the leaf cells' extracted netlists")
    wires.add_argument("--row", default="flow/design/row.toml")
    wires.add_argument("--top", default="monitor_8x4")
    wires.set_defaults(run=run_monitor_wires)
    wiring = monitors.add_parser("check", help="shorts, spacing and the tap nets' length spread of the macro's "
                                 "own wires, decided by z3")
    wiring.add_argument("gds", nargs="?", default=monitor_check.GDS)
    wiring.add_argument("--top", default=monitor_check.TOP)
    wiring.add_argument("--rlimit", type=int, default=monitor_check.RLIMIT, help="z3 resource count per query")
    wiring.add_argument("--netlist", help="an extracted netlist of the same layout, for each tap net's load "
                        "(default: $SIGNOFF_NETLIST when signoff runs the check)")
    wiring.set_defaults(run=run_monitor_check)

    bench = monitors.add_parser("reading", help="the macro's reading at the budget's, a long and the shortest period")
    bench.add_argument("--root", default=".")
    bench.add_argument("--row", default="flow/design/row.toml")
    bench.add_argument("--top", default="monitor_8x4")
    bench.add_argument("--netlist", default="build/extracted/monitor_8x4.spice", help="an extracted macro")
    bench.add_argument("--corner", default="tt")
    bench.add_argument("--budget", default="doc/datasheets/monitor_budget.csv", help="the bench's periods")
    bench.add_argument("--datasheet", default="doc/datasheets/errff_1.csv", help="errff_1's ruler rows")
    bench.add_argument("--work", default="build/reading")
    # signoff runs the corners side by side, so each takes a third of the cores
    bench.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) // 3))
    bench.add_argument("--bench", action="store_true", help="run as signoff's monitor_reading bench")
    bench.set_defaults(run=run_monitor_reading)

    weekly = commands.add_parser("margin", help="the weekly reading: each row at tt and ss, and one tap's flip "
                                 "period over mismatch samples")
    weekly.add_argument("--root", default=".")
    weekly.add_argument("--row", type=int, help="one row only, which the mismatch samples also take (default: "
                        "every row, and row 0 for the samples)")
    weekly.add_argument("--period", type=int, help="clock period in ps (default: the timing budget's)")
    weekly.add_argument("--corners", nargs="+", default=list(margin_defaults.CORNERS))
    weekly.add_argument("--mismatch-corners", nargs="*", default=list(margin_defaults.MISMATCH_CORNERS),
                        help="corners sampled with the kit's mismatch sections, none for no samples")
    weekly.add_argument("--samples", type=int, default=margin_defaults.SAMPLES, help="mismatch samples per corner")
    weekly.add_argument("--seed", type=int, default=margin_defaults.SEED)
    weekly.add_argument("--tap", type=int, help="the tap whose flip period is bisected (default: the tap and edge "
                        "whose flip lies nearest the period at tt)")
    weekly.add_argument("--edge", choices=["rise", "fall"], help="the launched edge of Q for the bisection")
    weekly.add_argument("--bracket", type=int, default=margin_defaults.BRACKET_PS,
                        help="ps either side of the nominal flip period")
    weekly.add_argument("--row-description", default="flow/design/row.toml")
    weekly.add_argument("--top", default="monitor_8x4")
    weekly.add_argument("--netlist", default="build/extracted/monitor_8x4.spice", help="the extracted macro")
    weekly.add_argument("--budget", default="doc/datasheets/monitor_budget.csv", help="the budget's period")
    weekly.add_argument("--datasheet", default="doc/datasheets/errff_1.csv", help="errff_1's ruler rows")
    weekly.add_argument("--work", default="build/margin/work", help="one folder per ngspice session")
    weekly.add_argument("--out", default="build/margin", help="report.csv and the plots")
    weekly.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    weekly.set_defaults(run=run_margin)

    study = commands.add_parser("study", help="the project's studies")
    studies = study.add_subparsers(dest="study", required=True)
    mismatch = studies.add_parser("mismatch", help="the area law of dlyinv_2 and errff_1's worst window over mismatch")
    mismatch.add_argument("--root", default=".")
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--netlist", default="build/extracted/errff_1.spice")
    mismatch.add_argument("--datasheet", default="doc/datasheets/errff_1.csv")
    mismatch.add_argument("--work", default="build/mismatch")
    mismatch.add_argument("--samples", type=int, default=study_mismatch.SAMPLES, help="per area, for the area law")
    mismatch.add_argument("--window-samples", type=int, default=study_mismatch.WINDOW_SAMPLES,
                          help="errff_1 samples, 0 for none")
    mismatch.add_argument("--window-only", action="store_true", help="skip the area law")
    mismatch.add_argument("--seed", type=int, default=study_mismatch.SEED)
    # signoff runs the corners side by side, so each takes half of the cores
    mismatch.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) // 2))
    mismatch.add_argument("--bench", action="store_true", help="run as signoff's mismatch bench, from its variables")
    mismatch.set_defaults(run=run_mismatch)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        name = getattr(args, "study", None) or getattr(args, "monitor", None) or args.command
        print(f"orcanary {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
