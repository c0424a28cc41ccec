import csv
import re
import tomllib
from pathlib import Path

from orcanary.characterise import bench, window

CELL = "errff_1"
PORTS = {"CLK", "D", "ERR", "Q", "VPWR", "VPB", "VGND", "VNB"}  # bench.preamble names each node as its port
OFFSET_PS = 10  # the errff_window rows stand this far from each edge
LAUNCH_PS = 500
MAX_STEP_PS = 5
TIMING = ("period_ps", "ramp_ps", "read_ps")
SIDES = ("inside", "outside")


# STATED WINDOW
def stated(path, corner):
    """Edges per D direction at one corner of the datasheet, and the timing that both directions share."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no datasheet at {path}")
    lines = path.read_text().splitlines()
    rows = [row for row in csv.DictReader(lines[1:]) if row.get("corner") == corner and row.get("driver") == "ramp"]
    edges, timing = {}, set()
    for row in rows:
        try:
            edges[row["direction"]] = {"open": float(row["open_ps"]), "close": float(row["close_ps"])}
            timing.add(tuple(float(row[key]) for key in TIMING))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: unreadable row {row}") from None
    if sorted(edges) != ["fall", "rise"] or len(rows) != 2:
        raise ValueError(f"{path}: no single rising and falling D row at {corner}")
    if len(timing) != 1:
        raise ValueError(f"{path}: the two D directions at {corner} differ in period, ramp or read time")
    return edges, dict(zip(TIMING, timing.pop()))


def bounds(root):
    """ERR / VDD bounds of the locked errff_window rows, by edge and side: the least inside, the greatest outside."""
    rows = {row["name"]: row for row in tomllib.loads(Path(root, "signoff/orcanary.limits.toml").read_text())["spec"]}
    try:
        return {(edge, side): rows[f"errff_{edge}_{side}"]["min" if side == "inside" else "max"]
                for edge in ("open", "close") for side in SIDES}
    except KeyError as missing:
        raise ValueError(f"the locked limits lack {missing}") from None


def probes(edges):
    """(direction, edge, side, arrival) for D 10 ps inside and outside each edge."""
    found = []
    for direction, edge in edges.items():
        for name, inward in (("open", 1), ("close", -1)):
            for side, sign in zip(SIDES, (1, -1)):
                found.append((direction, name, side, edge[name] + sign * inward * OFFSET_PS))
    return found


# DECK
def deck(corner, netlist, timing, points, models):
    """One errff_1 under a clock, and one transient per (direction, arrival) with ERR found at the read time."""
    vdd = float(corner["vdd"])
    ports = bench.subckt_ports(netlist, CELL)
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise ValueError(f"{netlist}: port {', '.join(unknown)} of {CELL} has no node in the level check")
    period, ramp, read = (timing[key] * 1e-12 for key in TIMING)
    launch = LAUNCH_PS * 1e-12
    capture = launch + period
    lines = bench.preamble(f"{CELL} ERR at the stated read time at {corner['name']}", corner, netlist, CELL, ports,
                           models)
    lines += [
        f"vclk clk 0 pulse(0 {vdd} {launch - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})",
        f"vd d 0 pulse(0 {vdd} {capture:.6e} {ramp:.6e} {ramp:.6e} 1 2)",
        ".control",
        "set num_threads=1",
    ]
    for number, (direction, arrival) in enumerate(points):
        old, new = (0, vdd) if direction == "rise" else (vdd, 0)
        start = capture + arrival * 1e-12 - ramp / 2
        lines += [
            f"alter @vd[pulse] = [ {old} {new} {start:.6e} {ramp:.6e} {ramp:.6e} 1 2 ]",
            f"tran 1e-12 {capture + read + 1e-12:.6e} 0 {MAX_STEP_PS * 1e-12:.6e}",
            f"meas tran err_read find v(err) at={capture + read:.6e}",
            f'echo "level {number} $&err_read"',
        ]
    lines += ['echo "done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(text, count, vdd):
    """ERR / VDD of each point, from what the deck echoed."""
    if "done" not in (line.strip() for line in text.splitlines()):
        raise ValueError("ngspice output ends before the session finished")
    found = {}
    for line in text.splitlines():
        if not line.startswith("level"):
            continue
        match = re.fullmatch(r"level (\d+) (\S+)", line.strip())
        try:
            found[int(match.group(1))] = float(match.group(2)) / vdd
        except (AttributeError, ValueError):
            raise ValueError(f"unreadable ngspice line {line.strip()!r}") from None
    if sorted(found) != list(range(count)):
        raise ValueError(f"ngspice printed {len(found)} of {count} ERR levels; a measure failed")
    return [found[number] for number in range(count)]


def measure(corner, netlist, timing, points, folder):
    """ERR / VDD at the read time for each (direction, arrival), in one ngspice session."""
    points = sorted(set(points))
    models = window.header_file(corner, folder)
    text = bench.run(deck(corner, netlist, timing, points, models), folder, "levels", bench.kit_init(folder))
    return dict(zip(points, read_levels(text, len(points), float(corner["vdd"]))))


# JUDGEMENT
def failures(edges, levels, limits):
    """Each probe of the stated edges whose ERR is not where the errff_window rows want it."""
    found = []
    for direction, name, side, arrival in probes(edges):
        if (direction, arrival) not in levels:
            raise ValueError(f"no ERR level for {direction} D at {arrival:g} ps")
        level = levels[(direction, arrival)]
        bound = limits[(name, side)]
        if (side == "inside" and level < bound) or (side == "outside" and level > bound):
            found.append(f"{direction} D {side} the {name} edge, at {arrival:g} ps: ERR {level:.3f} VDD")
    return found
