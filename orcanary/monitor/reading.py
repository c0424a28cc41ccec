import csv
import math
import re
from pathlib import Path

from orcanary.characterise import bench, window
from orcanary.monitor import budget

SHARED = ("CLK", "VPWR", "VGND")  # the only nets that rows share
ERR = re.compile(r"ERR\[(\d+)\]")

# TRANSIENT
SETTLING = 1  # launches before the two that are read
MAX_STEP_PS = 10
AFTER_READ_PS = 100


class SplitError(ValueError):
    pass


# ROWS OF THE EXTRACTED MACRO
class Row:
    """One row of a flat extracted macro: its devices, its capacitors, and the ERR bits it drives."""

    def __init__(self, index, bits, root):
        self.index = index
        self.root = root  # the net that stands for the row in the split's union
        self.bits = sorted(bits)
        self.devices = []
        self.capacitors = []
        self.grounded_ff = 0.0  # coupling to other rows, tied to ground here
        self.launched = f"r{index}_launched"

    def lines(self):
        """The row's devices and capacitors as netlist lines, on the deck's node names."""
        found = [" ".join([words[0]] + [node(each) for each in words[1:5]] + words[5:]) for words in self.devices]
        found += [" ".join([words[0]] + [node(each) for each in words[1:3]] + words[3:]) for words in self.capacitors]
        return found


def statements(text):
    """The netlist's lines with continuations joined, comments and blanks left out."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def split(text, taps, top):
    """The rows of a flat netlist by connectivity through its devices. Rows share only CLK and the supplies. A
    capacitor between two rows is tied to ground at its full value in each, so each row sees its neighbour quiet."""
    lines = statements(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1] != top:
        raise SplitError(f"expected one .subckt {top}, found {len(header)} .subckt lines")
    ports = header[0].split()[2:]
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower().startswith(".subckt") or words[0].lower().startswith(".ends"):
            continue
        if kind == "X":
            if len(words) < 6:
                raise SplitError(f"unreadable device {line!r}")
            terminals = [node for node in words[1:5] if node not in SHARED]
            for node in terminals:
                parent[find(node)] = find(terminals[0])
            devices.append((words, terminals))
        elif kind == "C":
            if len(words) < 4:
                raise SplitError(f"unreadable capacitor {line!r}")
            try:
                float(words[3])
            except ValueError:
                raise SplitError(f"unreadable capacitor {line!r}") from None
            capacitors.append(words)
        elif kind == "R":
            raise SplitError(f"a resistor ({words[0]}) in a netlist that the split takes as capacitance only")
        else:
            raise SplitError(f"unreadable line {line!r}")

    # ROWS BY THEIR ERR BITS
    groups = {}
    for port in ports:
        match = ERR.fullmatch(port)
        if not match:
            continue
        if port not in parent:
            raise SplitError(f"{port} drives no device")
        groups.setdefault(find(port), set()).add(int(match.group(1)))
    rows = {}
    for root, bits in groups.items():
        indexes = {bit // taps for bit in bits}
        if len(indexes) != 1:
            raise SplitError(f"ERR bits {sorted(bits)} of rows {sorted(indexes)} are joined by a device")
        index = indexes.pop()
        if index in rows:
            raise SplitError(f"row {index} falls into two parts")
        rows[index] = Row(index, bits, root)
    if sorted(rows) != list(range(len(rows))) or any(len(row.bits) != taps for row in rows.values()):
        raise SplitError(f"rows {sorted(rows)} with {[len(row.bits) for row in rows.values()]} ERR bits, where "
                         f"each row from 0 has {taps}")
    by_root = {row.root: row for row in rows.values()}
    for words, terminals in devices:
        if not terminals:
            raise SplitError(f"device {words[0]} touches only shared nets")
        row = by_root.get(find(terminals[0]))
        if row is None:
            raise SplitError(f"device {words[0]} belongs to no row with an ERR bit")
        row.devices.append(words)
    for words in capacitors:
        owners = [by_root.get(find(node)) if node not in SHARED and node != "0" else None for node in words[1:3]]
        inside = [owner for owner in owners if owner is not None]
        if not inside:
            continue
        if len(inside) == 2 and inside[0] is not inside[1]:
            for owner, node in zip(owners, words[1:3]):
                owner.capacitors.append([f"{words[0]}_{owner.index}", node, "0", words[3]])
                owner.grounded_ff += float(words[3]) * 1e15
            continue
        inside[0].capacitors.append(words)
    return [rows[index] for index in sorted(rows)]


# DECK
def node(name):
    if name == "VGND":
        return "0"
    return re.sub(r"[\[\]]", "_", name).lower()


def row_lines(row, header, vdd, period, title):
    """A row deck's title, models, supply, clock, and the row's devices and capacitors."""
    header = Path(header)
    if not header.is_file():
        raise FileNotFoundError(f"no model header at {header}")
    return [f"* {title}", f'.include "{header.resolve()}"', f"vpwr vpwr 0 {vdd}", budget.clock(vdd, period)] + \
        row.lines()


def deck(row, header, vdd, period, read_ps, title):
    """One row at one period: its devices and capacitors, the clock, and every tap's arrival and ERR level."""
    lines = row_lines(row, header, vdd, period, title)
    half = vdd / 2
    launches = list(range(SETTLING + 1, SETTLING + 3))
    stop = budget.FIRST_PS + launches[-1] * period + read_ps + AFTER_READ_PS
    taps = [node(f"r{row.index}_tap_{k}") for k in range(1, len(row.bits) + 1)]
    errs = [node(f"ERR[{bit}]") for bit in row.bits]
    # only the measured nodes are kept, which saved about a tenth of a session's CPU time
    saved = " ".join(f"v({name})" for name in ["clk", node(row.launched), *taps, *errs])
    control = [*bench.CONTROL, f"save {saved}", f"tran 1p {stop}p 0 {MAX_STEP_PS}p"]
    for launch in launches:
        control += budget.launch_measures(launch, vdd, node(row.launched))
        control.append(f"let read = launch_{launch} + {(period + read_ps) * 1e-12:.6e}")
        for k, (tap, err) in enumerate(zip(taps, errs), 1):
            control += [f"meas tran at_{k} when v({tap})={half} cross={launch}",
                        f"let arrival = (at_{k} - launch_{launch}) * 1e12",
                        f'echo "arrival {launch} {k} $&arrival"',
                        f"meas tran err_{k} find v({err}) at=$&read",
                        f'echo "flag {launch} {k} $&err_{k}"']
    control += ['echo "done"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# READING NGSPICE
def read(text, row, vdd):
    """Per launched edge of Q: every tap's arrival after its launching edge (ps) and ERR at the read time (V)."""
    try:
        seen = budget.printed(text)
    except ValueError as error:
        raise ValueError(f"row {row.index}: {error}") from None
    taps = len(row.bits)
    found = {}
    for launch in range(SETTLING + 1, SETTLING + 3):
        if ("launch", launch) not in seen:
            raise ValueError(f"row {row.index}: ngspice printed no launch {launch}; a measure failed")
        edge = "rise" if seen[("launch", launch)][1] > vdd / 2 else "fall"
        if edge in found:
            raise ValueError(f"row {row.index}: the launch flop did not toggle")
        arrivals, levels = [], []
        for k in range(1, taps + 1):
            for kind, into in (("arrival", arrivals), ("flag", levels)):
                if (kind, launch, str(k)) not in seen:
                    raise ValueError(f"row {row.index}: ngspice printed no {kind} of tap {k} after launch {launch}")
                into.append(seen[(kind, launch, str(k))])
        if arrivals[0] <= 0 or any(later <= earlier for earlier, later in zip(arrivals, arrivals[1:])):
            raise ValueError(f"row {row.index}, launch {launch}: the taps' crossings are out of order")
        found[edge] = {"arrivals": arrivals, "levels": levels}
    return found


# COUNTS
def counts(arrivals, levels, edge, offset, stated, period, vdd):
    """Late taps (after their open edge) and flagged taps (ERR above VDD/2 at the read time) for one launched
    edge, with the least distance of a tap from its open edge, in ps."""
    late = flagged = 0
    nearest = math.inf
    for k, (arrival, level) in enumerate(zip(arrivals, levels), 1):
        opening = stated[budget.direction_of(offset, edge, k)]["open_ps"]
        after = arrival - period
        late += after > opening
        flagged += level > vdd / 2
        nearest = min(nearest, abs(after - opening))
    return late, flagged, nearest


def larger_error(errors):
    """The reading error of largest magnitude; of two with the same magnitude, the negative."""
    if not errors:
        raise ValueError("no reading to judge")
    return min(errors, key=lambda error: (-abs(error), error))


# BENCH
PERIODS = ("budget", "long", "short")


def periods(path):
    """The bench's periods from the timing budget: the row's, the quiet one and the shortest, in ps."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no timing budget at {path}; run make budget")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise ValueError(f"{path}: no generator line before the header; it is not a written budget")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise ValueError(f"{path}: no budget row")
    columns = {"budget": "period_ps", "long": "period_long_ps", "short": "period_short_ps"}
    try:
        found = {tuple(int(row[columns[name]]) for name in PERIODS) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: unreadable periods") from None
    if len(found) != 1:
        raise ValueError(f"{path}: the rows disagree on the periods")
    return dict(zip(PERIODS, found.pop()))


def simulate(rows, corner, header, vdd, chosen, read_ps, folder, jobs):
    """Every row at every period, one ngspice session each, side by side: {(row, period name): read output}."""
    calls = []
    for row in rows:
        for name in PERIODS:
            title = f"monitor row {row.index} at {corner}, {name} period {chosen[name]} ps"
            text = deck(row, header, vdd, chosen[name], read_ps, title)
            calls.append(((row.index, name), row, text, Path(folder, f"row{row.index}_{name}")))

    def one(call):
        key, row, text, where = call
        return key, read(bench.run(text, where, "row", bench.kit_init(where)), row, vdd)

    return dict(window.parallel(one, [(call,) for call in calls], jobs))


def figures(results, offset, stated, chosen, vdd):
    """The bench's figures from every row, period and launched edge."""
    errors, at_budget, long_flags, nearest = [], [], [], math.inf
    table = []
    for (row, name), found in sorted(results.items()):
        for edge, each in sorted(found.items()):
            late, flagged, distance = counts(each["arrivals"], each["levels"], edge, offset, stated, chosen[name], vdd)
            errors.append(flagged - late)
            nearest = min(nearest, distance)
            if name == "budget":
                at_budget.append(flagged)
            if name == "long":
                long_flags.append(flagged)
            table.append((row, name, edge, late, flagged, distance))
    if not at_budget or not long_flags:
        raise ValueError("no row was read at the budget's period and at the long period")
    return {"reading_error": larger_error(errors), "flagged_least": min(at_budget), "flagged_most": max(at_budget),
            "flagged_long_period": max(long_flags), "open_distance_least_ps": nearest}, table
