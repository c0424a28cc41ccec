import re
from dataclasses import dataclass, field
from pathlib import Path

import z3

from orcanary import layout as gds_layout

GDS = "build/monitor/monitor_8x4.gds"
TOP = "monitor_8x4"
NET = 1  # GDS attribute that names a shape's net

# LAYERS
LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
# Least spacing between shapes of different nets, from the kit's KLayout deck. Its wide-metal rules (m1.3ab and
# the like) are not checked.
DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
SPACING = {
    "met1": {"rule": "m1.2", "nm": 140},
    "met2": {"rule": "m2.2", "nm": 140},
    "met3": {"rule": "m3.2", "nm": 300},
    "met4": {"rule": "m4.2", "nm": 300},
}
MEASURED = ("met2", "met3")  # layers whose wire counts towards a net's length

# TAP NETS
TAP = re.compile(r"r(\d+)\.tap_(\d+)")
TRACK_NM = 480  # the met2 pitch, the most by which two tap nets may differ

# Resource count of one query. The 8x4 macro's met2, about 800 shapes, takes 2 million, and 1600 shapes with every
# pair of nets at the spacing take 5 million.
RLIMIT = 20_000_000


class Undecided(Exception):
    def __init__(self, query, reason):
        super().__init__(f"{query} ({reason})")
        self.query, self.reason = query, reason


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    left: int  # nm
    bottom: int
    right: int
    top: int

    def length(self):
        """A segment's rectangle less its width at either end, in nm."""
        across, along = sorted((self.right - self.left, self.top - self.bottom))
        return along - across

    def holds(self, x, y, space):
        """Whether a point on the half-nm grid lies strictly inside the shape grown by half of `space`."""
        return (2 * self.left - space < x < 2 * self.right + space
                and 2 * self.bottom - space < y < 2 * self.top + space)


@dataclass(frozen=True)
class Fault:
    query: str  # a layer, or "length"
    kind: str  # short, spacing or length
    nets: tuple  # the witness pair, in name order
    text: str


@dataclass
class Report:
    shapes: int
    taps: dict  # tap net: length in nm
    faults: list = field(default_factory=list)
    undecided: dict = field(default_factory=dict)  # query that z3 left open: its reason

    @property
    def spread_nm(self):
        return max(self.taps.values()) - min(self.taps.values())


def um(nm):
    return f"{nm / 1000:.3f}"


# READING THE GDS
def read(gds, top=TOP):
    """The top cell's own shapes on the checked layers, with their nets. Shapes inside instances are not read."""
    path = Path(gds)
    layout = gds_layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{path}: no cell {top}")
    shapes = []
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            bounds = shape.bbox()
            where = (f"{path}: {layer} shape at ({um(bounds.left)}, {um(bounds.bottom)}; {um(bounds.right)}, "
                     f"{um(bounds.top)}) um in {top}")
            if shape.is_box():
                box = shape.box
            elif (shape.is_polygon() or shape.is_simple_polygon()) and shape.polygon.is_box():
                box = shape.polygon.bbox()
            else:
                kind = "path" if shape.is_path() else "text" if shape.is_text() else "polygon"
                raise ValueError(f"{where} is a {kind}, not a rectangle")
            net = shape.property(NET)
            if not isinstance(net, str) or not net.strip():
                raise ValueError(f"{where} has no net (GDS property {NET})")
            shapes.append(Shape(layer, net, box.left, box.bottom, box.right, box.top))
    return shapes


# LENGTHS
def lengths(shapes):
    """Every net's length in nm, summed over its rectangles on met2 and met3."""
    found = {}
    for shape in shapes:
        found[shape.net] = found.get(shape.net, 0) + (shape.length() if shape.layer in MEASURED else 0)
    return found


def tap_nets(nets):
    """The tap nets among `nets`, by row and tap. Every row from 0 must hold every tap from 1 to the last."""
    taps = {}
    for net in nets:
        match = TAP.fullmatch(net)
        if not match:
            continue
        row, tap = int(match[1]), int(match[2])
        if net != f"r{row}.tap_{tap}" or tap < 1:
            raise ValueError(f"tap net {net} is not named r{{row}}.tap_{{k}}, with the row from 0 and k from 1")
        taps.setdefault(row, set()).add(tap)
    if not taps:
        raise ValueError("no tap net (r{row}.tap_{k}) among the top cell's shapes")
    every = range(1, max(max(each) for each in taps.values()) + 1)
    for row in range(max(taps) + 1):
        missing = [f"r{row}.tap_{tap}" for tap in every if tap not in taps.get(row, set())]
        if missing:
            raise ValueError(f"row {row} has no tap net {', '.join(missing)}")
    return [f"r{row}.tap_{tap}" for row in sorted(taps) for tap in every]


def measure(gds, top=TOP):
    """The top cell's shapes, and each tap net's length in nm."""
    shapes = read(gds, top)
    found = lengths(shapes)
    try:
        return shapes, {net: found[net] for net in tap_nets(found)}
    except ValueError as error:
        raise ValueError(f"{gds}: {error}") from None


def tap_lengths_nm(gds, top=TOP):
    """Each tap net's length in nm as the GDS draws it, which the hand check sets against the placer's segments."""
    return measure(gds, top)[1]


# Z3 QUERIES
def solve(solver, query, rlimit):
    solver.set("rlimit", rlimit)
    verdict = solver.check()
    if verdict == z3.unknown:
        raise Undecided(query, solver.reason_unknown())
    return verdict == z3.sat


def chosen(model, choices):
    return [index for index, choice in enumerate(choices) if z3.is_true(model.eval(choice, model_completion=True))]


def spacing_fault(layer, shapes, rlimit):
    """A point strictly inside two shapes of different nets on one layer, each grown by half the layer's spacing.

    Points lie on a half-nm grid, so that a gap 1 nm under the rule still leaves one. Each query has a context of
    its own, so that the same layout takes the same resource count every time."""
    rule, space = SPACING[layer]["rule"], SPACING[layer]["nm"]
    nets = sorted({shape.net for shape in shapes})
    context = z3.Context()
    solver = z3.Solver(ctx=context)
    x, y = z3.Ints("x y", context)
    picks, on, sides = {}, {}, ("first", "second")
    for side in sides:
        picks[side] = [z3.Bool(f"{side} {index}", context) for index in range(len(shapes))]
        on[side] = {net: z3.Bool(f"{side} on {net}", context) for net in nets}
        solver.add(z3.Or([z3.And(pick, x > 2 * shape.left - space, x < 2 * shape.right + space,
                                 y > 2 * shape.bottom - space, y < 2 * shape.top + space)
                          for pick, shape in zip(picks[side], shapes)], context))
        solver.add([z3.Implies(pick, on[side][shape.net]) for pick, shape in zip(picks[side], shapes)])
    solver.add([z3.Not(z3.And(on["first"][net], on["second"][net])) for net in nets])
    if not solve(solver, f"{layer} spacing", rlimit):
        return None

    # WITNESS
    model = solver.model()
    point = (model.eval(x).as_long(), model.eval(y).as_long())
    pair = []
    for side in sides:
        inside = [shapes[index] for index in chosen(model, picks[side]) if shapes[index].holds(*point, space)]
        if not inside:
            raise RuntimeError(f"z3's {layer} witness at {point} half-nm lies in no shape it chose")
        pair.append(inside[0])
    first, second = pair
    if first.net == second.net:
        raise RuntimeError(f"z3's {layer} witness pairs {first.net} with itself")
    horizontal = max(first.left - second.right, second.left - first.right)
    vertical = max(first.bottom - second.top, second.bottom - first.top)
    nets = tuple(sorted((first.net, second.net)))
    where = f"at ({point[0] / 2000:.4f}, {point[1] / 2000:.4f}) um"
    if horizontal <= 0 and vertical <= 0:
        return Fault(layer, "short", nets, f"short between {nets[0]} and {nets[1]} {where}")
    if horizontal > 0 and vertical > 0:
        apart = f"corners {um(horizontal)} um by {um(vertical)} um apart"
    else:
        apart = f"{um(max(horizontal, vertical))} um apart"
    return Fault(layer, "spacing", nets, f"spacing between {nets[0]} and {nets[1]}, {apart} against {rule} "
                                         f"{um(space)} um, {where}")


def length_fault(taps, rlimit):
    """Two tap nets whose lengths, held as z3 constants, differ by more than one track."""
    nets = list(taps)
    context = z3.Context()
    solver = z3.Solver(ctx=context)
    constants = [z3.Int(f"length {net}", context) for net in nets]
    solver.add([constant == taps[net] for net, constant in zip(nets, constants)])
    longer, shorter = z3.Ints("longer shorter", context)
    picks = {}
    for side, length in (("longer", longer), ("shorter", shorter)):
        picks[side] = [z3.Bool(f"{side} {net}", context) for net in nets]
        solver.add(z3.Or([z3.And(pick, length == constant) for pick, constant in zip(picks[side], constants)],
                         context))
    solver.add(longer - shorter > TRACK_NM)
    if not solve(solver, "tap length", rlimit):
        return None

    # WITNESS
    model = solver.model()
    pair = []
    for side, length in (("longer", longer), ("shorter", shorter)):
        value = model.eval(length).as_long()
        matching = [nets[index] for index in chosen(model, picks[side]) if taps[nets[index]] == value]
        if not matching:
            raise RuntimeError(f"z3's {side} tap net of {value} nm is no tap net it chose")
        pair.append(matching[0])
    high, low = pair
    if taps[high] - taps[low] <= TRACK_NM:
        raise RuntimeError(f"z3's length witness {high} and {low} lies within one track")
    text = (f"{high} {um(taps[high])} um and {low} {um(taps[low])} um differ by {um(taps[high] - taps[low])} um, "
            f"over one track of {um(TRACK_NM)} um")
    return Fault("length", "length", tuple(sorted(pair)), text)


# CHECK
def check(gds, top=TOP, rlimit=RLIMIT):
    """Shorts, spacing and the tap nets' length spread of the top cell's own wires, each decided by z3."""
    if not isinstance(rlimit, int) or rlimit < 1:
        # z3 reads an rlimit of 0 as no limit at all
        raise ValueError(f"the rlimit is a positive resource count, not {rlimit!r}")
    shapes, taps = measure(gds, top)
    report = Report(len(shapes), taps)
    queries = [(spacing_fault, layer, [shape for shape in shapes if shape.layer == layer]) for layer in SPACING]
    queries.append((length_fault, report.taps))
    for query, *arguments in queries:
        try:
            fault = query(*arguments, rlimit)
        except Undecided as error:
            report.undecided[error.query] = error.reason
            continue
        if fault:
            report.faults.append(fault)
        if query is length_fault and (fault is None) != (report.spread_nm <= TRACK_NM):
            raise RuntimeError(f"z3 and the tap lengths disagree on a spread of {um(report.spread_nm)} um")
    return report


# EXTRACTED LOADS
NETLIST_TAP = re.compile(r"r(\d+)_tap_(\d+)")


def capacitors(netlist, top=TOP):
    """{frozenset of its two nodes: fF} over every capacitor of a flat extracted netlist with .subckt `top`."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist at {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\s", text, re.M | re.I):
        raise ValueError(f"{netlist}: no .subckt {top}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"{netlist}: unreadable capacitor {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"{netlist}: unreadable capacitor {line.strip()!r}") from None
        nodes = frozenset(words[1:3])
        found[nodes] = found.get(nodes, 0.0) + value * 1e15
    return found


def totals(found):
    """{node: fF}, the sum of the capacitors on each node of `capacitors`' result."""
    summed = {}
    for nodes, value in found.items():
        for node in nodes:
            summed[node] = summed.get(node, 0.0) + value
    return summed


def tap_names(summed, netlist):
    """The tap nets among a netlist's nodes, by the check's names (r0.tap_1 for r0_tap_1), every row complete."""
    found = {}
    for node, value in summed.items():
        match = NETLIST_TAP.fullmatch(node)
        if match:
            found[f"r{match.group(1)}.tap_{match.group(2)}"] = value
    if not found:
        raise ValueError(f"{netlist}: no capacitor on a tap net")
    try:
        tap_nets(found)
    except ValueError as error:
        raise ValueError(f"{netlist}: {error}") from None
    return found


def tap_capacitance(netlist, top=TOP):
    """Each tap net's wiring capacitance in fF, the sum of the extracted capacitors on it, from a flat netlist whose
    nets carry the schematic's names (r0_tap_1 for r0.tap_1)."""
    return tap_names(totals(capacitors(netlist, top)), netlist)


def line_parasitics(netlist, cells, row, top=TOP):
    """The macro's wires on the line, in fF, as the timing budget lumps them: each net's capacitance in the
    extracted macro less what the leaf cells' own pins on it hold, the mean over every row. tap_wire is the last
    tap net, which has no link, and link_wire what a link adds to the others. Of these, tap_coupling and
    untapped_coupling lie between neighbouring nets (ahead of tap 1 for untapped), less dlyinv_2's own coupling
    from A to Y, and link_clock_coupling between a tap net with its link and CLK, less errff_1's own from D to
    CLK. `cells` holds the leaf cells' extracted netlists, `row` is the row description."""
    leaves = {cell: capacitors(Path(cells, f"{cell}.spice"), cell) for cell in (row.stage, row.errff, row.launch,
                                                                                 row.feedback)}

    def leaf(cell, pin):
        summed = totals(leaves[cell])
        if pin not in summed:
            raise ValueError(f"{Path(cells, cell + '.spice')}: no capacitor on {pin}")
        return summed[pin]

    stage = leaves[row.stage].get(frozenset(("A", "Y")))
    if stage is None:
        raise ValueError(f"{Path(cells, row.stage + '.spice')}: no capacitor from A to Y")
    flop = leaves[row.errff].get(frozenset(("D", "CLK")), 0.0)
    a, y, d = leaf(row.stage, "A"), leaf(row.stage, "Y"), leaf(row.errff, "D")
    launched = leaf(row.launch, "Q") + leaf(row.feedback, "A") + a
    found = capacitors(netlist, top)
    summed = totals(found)

    def total(net):
        if net not in summed:
            raise ValueError(f"{netlist}: no capacitor on {net}")
        return summed[net]

    def between(here, there):
        if frozenset((here, there)) not in found:
            raise ValueError(f"{netlist}: no capacitor from {here} to {there}")
        return found[frozenset((here, there))]

    rows = {}
    for net in tap_names(summed, netlist):
        index, tap = TAP.fullmatch(net).groups()
        rows.setdefault(int(index), []).append(int(tap))
    figures = {name: [] for name in ("tap_wire", "link_wire", "untapped_wire", "launched_wire", "tap_coupling",
                                     "untapped_coupling", "link_clock_coupling")}
    for index, every in rows.items():
        taps = [f"r{index}_tap_{k}" for k in sorted(every)]
        untapped = [f"r{index}_delay_{k}" for k in range(1, row.offset + 1)]
        ahead = [f"r{index}_launched"] + untapped + taps[:1]
        last = total(taps[-1]) - y - d
        figures["tap_wire"].append(last)
        figures["link_wire"] += [total(net) - y - d - a - last for net in taps[:-1]]
        figures["untapped_wire"] += [total(net) - y - a for net in untapped]
        figures["launched_wire"].append(total(ahead[0]) - launched)
        figures["tap_coupling"] += [between(here, there) - stage for here, there in zip(taps, taps[1:])]
        figures["untapped_coupling"] += [between(here, there) - stage for here, there in zip(ahead, ahead[1:])]
        figures["link_clock_coupling"] += [found.get(frozenset((net, "CLK")), 0.0) - flop for net in taps[:-1]]
    return {name: sum(values) / len(values) for name, values in figures.items() if values}
