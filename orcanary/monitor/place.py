from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from orcanary import template as t

SITE = 480  # nm
ROW = 3330
PAIR = 2 * ROW  # a row and the flipped row above it, which share the VPWR rail
ROWS = (0, 1)  # the lower row and the flipped upper row of a pair

# PIN ACCESS
# Cell-local track points, in nm, where each pin takes its via stack. Each is a free access point of the drawn cell,
# which the layout writer checks against the GDS before it draws.
STAGE_A = (240, 1295)
STAGE_Y_LINK = (1200, 2775)
STAGE_Y_TAP = {1110: (1200, 925), 1850: (1200, 1665)}  # by the tap net's track, in the stage's own row
INV_A = (240, 1665)
INV_Y = (1200, 2035)
DFF_CLK = (720, 1665)
DFF_D = (1680, 1665)
DFF_Q = (7920, 1665)
ERRFF_CLK = (720, 1665)
ERRFF_D = ((1680, 1665), (2160, 1665))
ERRFF_ERR = (20880, 555)

# MET3 TRACKS
# Row-local y on the template's met3 grid (0.37 + 0.74 j um); a flipped row takes PAIR less each. Every net but
# ERR keeps its met2 inside its own row's band, apart from a tap net whose errff_1 lies in the other row: its D
# column crosses into the stage's row, where no pin of that row may take it. The line runs on the shared rail's
# centre line, which both rows reach without crossing.
LINE_TRACK = 3330
CLOCK_TRACK = 370  # each row's clock spine, under its clock pins
TAP_TRACKS = (1110, 1850)  # below the link's via at the top of a stage's Y
TOGGLE_TRACK = 1850  # in the launch flop's row
ERR_TRACK = 1110  # the jog of an ERR wire to its column
TAP_RISE = 185  # met2 from a stage's Y to its tap track, the same on either track
assert all(track - y == TAP_RISE and x == STAGE_Y_LINK[0] for track, (x, y) in STAGE_Y_TAP.items())

# WIRE RULES
MET3_HALF_PAD = 165  # half the met3 pad of a via2
MET2_VIA2_PAD = (280, 370)  # the met2 pad of a via2, narrow across the column so that the next column keeps m2.2
VIA2_PAD_LENGTH = MET2_VIA2_PAD[1] - MET2_VIA2_PAD[0]  # what a via2's met2 pad adds to a net's measured length
RUN_GAP = 2  # columns between the ends of two runs on one track, so that their via2 pads keep m3.2
MIN_RUN = 2  # columns of the shortest met3 run, so that its met3 meets the minimum area (m3.6, 0.24 um2)
TRACK = 480  # one met2 track: the length tolerance of the links, and the specification's for the tap nets
TAP_SPREAD = TRACK  # the most by which two tap nets may differ, in nm

# RESERVED SITES
# Site 0 of every row holds a tap_1 under the clock trunk, and the last three hold tap_1 under the power straps.
LEFT = 1
RIGHT = 3

# PATTERN
# A row of more taps than this repeats the placement of two neighbouring taps, stage and flop, along the row: the
# model then places that pattern and its pitch, not every instance on its own.
FREE_TAPS = 8

# SOLVER
SEED = 1
WORKERS = 1  # a single worker, so that a run repeats exactly
DETERMINISTIC_TIME = 20.0  # per stage, in the solver's deterministic units

GROUPS = ("sites", "no overlap", "tap distance", "tap-net length", "tap-net tracks", "met2 columns", "link length",
          "order", "pattern")


class PlacementError(ValueError):
    pass


def column(x):
    """The met2 column of a cell-local x on the site grid, counted from the cell's first site."""
    return (x - SITE // 2) // SITE


def sites_in(width_um):
    """The whole sites in a width given in um, rounded to the nm first so that 131.04 um holds 273 sites."""
    return round(width_um * 1000) // SITE


def pair_y(local, upper):
    """A row-local y in the pair, for the lower row or the flipped upper one."""
    return PAIR - local if upper else local


def err_columns(rows):
    """Cell-local columns of an errff_1 that ERR wires take over the whole pair: its own pin's column and, for the
    pair j rows from the macro's edge, the column j to the left, where the wire leaves on met2."""
    pin = column(ERRFF_ERR[0])
    return range(pin - rows + 1, pin + 1)


@dataclass
class Placement:
    """One row pair: the row and site of every instance, and the choices of every tap net; the macro repeats it."""

    width: int  # sites
    rows: int  # the macro's row pairs, for which the ERR columns are kept
    cells: dict  # instance: (master, row, site)
    d_access: dict  # errff k: index into ERRFF_D
    tap_track: dict  # tap net k: row-local y of its met3 run, in its stage's row
    stages: list = field(default_factory=list)  # (stage, status, objective, bound)

    def by_row(self):
        """Each row's (instance, master, site), in site order."""
        found = {each: [] for each in ROWS}
        for name, (master, row, site) in self.cells.items():
            found[row].append((name, master, site))
        return {row: sorted(cells, key=lambda item: item[2]) for row, cells in found.items()}

    def site(self, instance):
        return self.cells[instance][2]

    def upper(self, instance):
        return self.cells[instance][1] == 1

    def x(self, instance, offset):
        return self.site(instance) * SITE + offset

    def y(self, instance, local):
        """A row-local y, of a pin or a track, in the pair, in the row of `instance`."""
        return pair_y(local, self.upper(instance))

    def chain(self):
        names = sorted((name for name in self.cells if name.startswith("offset_")), key=lambda n: int(n.split("_")[1]))
        return names + sorted((name for name in self.cells if name.startswith("stage_")),
                              key=lambda n: int(n.split("_")[1]))

    def wires(self):
        """Placed lengths in nm as the wiring check reads them, each as met2 (with the via2 pads) and met3: the tap
        nets; the links between tapped stages, from stage k's Y to k + 1's A; the untapped stages' links, the last
        into stage 1; and the launch flop's output net."""
        taps = {}
        for k, local in self.tap_track.items():
            stage, flop = f"stage_{k}", f"errff_{k}"
            track = self.y(stage, local)
            x_y, y_y = STAGE_Y_TAP[local]
            x_d, y_d = ERRFF_D[self.d_access[k]]
            rise = abs(self.y(stage, y_y) - track) + abs(self.y(flop, y_d) - track)
            taps[k] = {"met2": rise + 2 * VIA2_PAD_LENGTH, "met3": abs(self.x(flop, x_d) - self.x(stage, x_y))}

        def link(here, there):
            rise = abs(self.y(here, STAGE_Y_LINK[1]) - LINE_TRACK) + abs(self.y(there, STAGE_A[1]) - LINE_TRACK)
            return {"met2": rise + 2 * VIA2_PAD_LENGTH,
                    "met3": self.x(there, STAGE_A[0]) - self.x(here, STAGE_Y_LINK[0])}

        chain = self.chain()
        offset = sum(1 for name in chain if name.startswith("offset_"))
        links = {k: link(f"stage_{k}", f"stage_{k + 1}") for k in range(1, len(self.tap_track))}
        untapped = {k: link(chain[k - 1], chain[k]) for k in range(1, offset + 1)}
        first = chain[0]
        ends = [("launch", DFF_Q), ("feedback", INV_A), (first, STAGE_A)]
        columns = [self.x(name, x) for name, (x, _) in ends]
        launched = {"met2": sum(abs(self.y(name, y) - LINE_TRACK) for name, (_, y) in ends) + 3 * VIA2_PAD_LENGTH,
                    "met3": max(columns) - min(columns)}
        return taps, links, untapped, launched


def cell_widths(lef_folder, masters):
    """Width in sites of each master, from the SIZE of its LEF."""
    widths = {}
    for master in masters:
        path = Path(lef_folder, f"{master}.lef")
        if not path.is_file():
            raise FileNotFoundError(f"no LEF of {master} at {path}")
        words = path.read_text().split()
        if "SIZE" not in words:
            raise ValueError(f"{path}: no SIZE")
        width = float(words[words.index("SIZE") + 1])
        sites = round(width / t.SITE_WIDTH)
        if abs(sites * t.SITE_WIDTH - width) > 1e-6:
            raise ValueError(f"{path}: width {width} is not a whole number of sites")
        widths[master] = sites
    return widths


class Model:
    """The CP-SAT model of one row pair of a macro of `rows` pairs, every instance in either row."""

    def __init__(self, row, widths, rows, tap_distance=None, bound=None):
        self.row = row
        self.widths = widths
        self.rows = rows
        self.model = model = cp_model.CpModel()
        self.groups = {name: model.NewBoolVar(name) for name in GROUPS}
        self.groups_by_index = {group.Index(): name for name, group in self.groups.items()}

        # INSTANCES
        self.line = [("launch", row.launch), ("feedback", row.feedback)]
        self.line += [(f"offset_{k}", row.stage) for k in range(1, row.offset + 1)]
        self.line += [(f"stage_{k}", row.stage) for k in range(1, row.taps + 1)]
        self.flops = [(f"errff_{k}", row.errff) for k in range(1, row.taps + 1)]
        self.cells = self.line + self.flops
        total = sum(widths[master] for _, master in self.cells)
        reach = round((t.TAP_DISTANCE if tap_distance is None else tap_distance) * 1000)
        self.tap_gap = 2 * reach // SITE  # sites between neighbouring tap_1 cells of one row
        widest = max(self.cells, key=lambda cell: widths[cell[1]])[1]
        if widths[widest] > self.tap_gap - 1:
            raise PlacementError(f"the placement is infeasible by its tap distance: {widest} ({widths[widest]} sites) "
                                 f"does not fit between two tap_1 cells {self.tap_gap} sites apart ({reach} nm each way)")
        self.most = most = LEFT + RIGHT + total + 2 * (total // self.tap_gap + 2)
        spare = most // self.tap_gap + 1
        self.taps = {each: [(f"tap_{each}_{k}", row.tap) for k in range(1, spare + 1)] for each in ROWS}

        self.width = model.NewIntVar(LEFT + RIGHT, most, "width")
        if bound is not None:
            model.Add(self.width <= bound).OnlyEnforceIf(self.groups["sites"])
        self.start, self.upper, self.present = {}, {}, {}
        spans = {each: [] for each in ROWS}
        for name, master in self.cells:
            start = self.start[name] = model.NewIntVar(LEFT, most, name)
            upper = self.upper[name] = model.NewBoolVar(f"{name}_upper")
            model.Add(start + widths[master] <= self.width - RIGHT).OnlyEnforceIf(self.groups["sites"])
            for each in ROWS:
                spans[each].append(model.NewOptionalFixedSizeIntervalVar(start, widths[master], self.in_row(name, each),
                                                                         f"{name}_in_{each}"))
        for each in ROWS:
            for name, master in self.taps[each]:
                start = self.start[name] = model.NewIntVar(LEFT, most, name)
                present = self.present[name] = model.NewBoolVar(f"{name}_present")
                model.Add(start + 1 <= self.width - RIGHT).OnlyEnforceIf([present, self.groups["sites"]])
                spans[each].append(model.NewOptionalFixedSizeIntervalVar(start, widths[master], present, name))
            model.AddNoOverlap(spans[each]).OnlyEnforceIf(self.groups["no overlap"])
        # the cells fill at most both rows between the reserved sites
        model.Add(2 * (self.width - LEFT - RIGHT) >= total + sum(self.present.values())).OnlyEnforceIf(
            self.groups["no overlap"])

        self.order()
        self.tap_distance()
        self.columns = {each: [] for each in ROWS}  # 1-wide intervals of met2 columns that each row's band holds
        self.tracks = {}  # (row, row-local track): intervals of met3 runs, each RUN_GAP columns longer
        self.tap_nets()
        if row.taps > FREE_TAPS:
            self.pattern()
        self.line_nets()
        self.err_wires()
        for each in ROWS:
            model.AddNoOverlap(self.columns[each]).OnlyEnforceIf(self.groups["met2 columns"])
        for intervals in self.tracks.values():
            model.AddNoOverlap(intervals).OnlyEnforceIf(self.groups["tap-net tracks"])

    # HELPERS
    def in_row(self, name, each):
        return self.upper[name] if each == 1 else self.upper[name].Not()

    def col(self, name, x):
        return self.start[name] + column(x)

    def pin_column(self, name, x):
        """A pin's column, held in its own row's band."""
        for each in ROWS:
            self.columns[each].append(self.model.NewOptionalFixedSizeIntervalVar(
                self.col(name, x), 1, self.in_row(name, each), f"{name}_{x}_column_{each}"))

    def run(self, each, track, west, east, present, name):
        """A met3 run from column west to east on a row's track, with room for the next run's pad after it."""
        model = self.model
        size = model.NewIntVar(RUN_GAP, self.most + RUN_GAP, f"{name}_size")
        model.Add(size == east - west + RUN_GAP)
        end = model.NewIntVar(0, 2 * self.most, f"{name}_end")
        self.tracks.setdefault((each, track), []).append(
            model.NewOptionalIntervalVar(west, size, end, present, f"{name}_on_{each}_{track}"))

    # ORDER
    def order(self):
        """The line runs left to right whichever rows its cells take, so that its links never overlap on the line
        track and the untapped stages stay packed as the timing budget takes them. One free site after the launch
        flop keeps its Q and the inverter's A two met2 columns apart, and the inverter shares the launch flop's row
        and its toggle track. The flops and each row's spare taps keep their order, which takes mirror images out of
        the search."""
        model, widths, on = self.model, self.widths, [self.groups["order"]]
        for (first, master), (second, _) in zip(self.line, self.line[1:]):
            gap = 1 if first == "launch" else 0
            model.Add(self.start[first] + widths[master] + gap <= self.start[second]).OnlyEnforceIf(on)
        model.Add(self.upper["launch"] == self.upper["feedback"]).OnlyEnforceIf(on)
        for (first, _), (second, _) in zip(self.flops, self.flops[1:]):
            model.Add(self.start[first] < self.start[second]).OnlyEnforceIf(on)
        for each in ROWS:
            for (first, _), (second, _) in zip(self.taps[each], self.taps[each][1:]):
                model.Add(self.start[first] < self.start[second]).OnlyEnforceIf([self.present[second]] + on)
                model.AddImplication(self.present[second], self.present[first])

    # PATTERN
    def pattern(self):
        """Taps 3 on repeat taps 1 and 2 at one pitch: the same rows, sites one pitch along, the same D column and
        track."""
        model, on = self.model, [self.groups["pattern"]]
        pitch = model.NewIntVar(0, self.most, "pitch")
        for k in range(3, self.row.taps + 1):
            for name in ("stage", "errff"):
                here, there = f"{name}_{k - 2}", f"{name}_{k}"
                model.Add(self.start[there] == self.start[here] + pitch).OnlyEnforceIf(on)
                model.Add(self.upper[there] == self.upper[here]).OnlyEnforceIf(on)
            model.Add(self.d_choice[k] == self.d_choice[k - 2]).OnlyEnforceIf(on)
            model.Add(self.high[k] == self.high[k - 2]).OnlyEnforceIf(on)

    # TAP DISTANCE
    def tap_distance(self):
        """Every point of each row lies within the tap distance of a tap_1's centre in that row: neighbouring taps,
        the reserved ones at either end counted, are at most twice that apart."""
        model, gap, on = self.model, self.tap_gap, self.groups["tap distance"]
        right = self.width - RIGHT
        for each in ROWS:
            taps = [name for name, _ in self.taps[each]]
            first = self.present[taps[0]]
            model.Add(self.start[taps[0]] <= gap).OnlyEnforceIf([first, on])
            model.Add(right <= gap).OnlyEnforceIf([first.Not(), on])
            for here, there in zip(taps, taps[1:]):
                model.Add(self.start[there] - self.start[here] <= gap).OnlyEnforceIf([self.present[there], on])
                model.Add(right - self.start[here] <= gap).OnlyEnforceIf(
                    [self.present[here], self.present[there].Not(), on])
            model.Add(right - self.start[taps[-1]] <= gap).OnlyEnforceIf([self.present[taps[-1]], on])

    # TAP NETS
    def tap_nets(self):
        """Stage k's Y to errff k's D on a track of the stage's row. A flop in the other row drops its D through the
        stage's row, whose pins keep off that column."""
        model, row = self.model, self.row
        self.length, self.d_choice, self.high = {}, {}, {}
        for k in range(1, row.taps + 1):
            stage, flop, net = f"stage_{k}", f"errff_{k}", f"tap_{k}"
            high = self.high[k] = model.NewBoolVar(f"{net}_on_{TAP_TRACKS[1]}")
            d = self.d_choice[k] = model.NewBoolVar(f"{net}_d")
            col_y = self.col(stage, STAGE_Y_TAP[TAP_TRACKS[0]][0])
            col_d = model.NewIntVar(0, self.most, f"{net}_d_column")
            model.Add(col_d == self.start[flop] + column(ERRFF_D[0][0])
                      + (column(ERRFF_D[1][0]) - column(ERRFF_D[0][0])) * d)
            self.pin_column(stage, STAGE_Y_TAP[TAP_TRACKS[0]][0])
            for each in ROWS:
                self.columns[each].append(model.NewOptionalFixedSizeIntervalVar(col_d, 1, self.in_row(flop, each),
                                                                                f"{net}_d_{each}"))
            across = model.NewBoolVar(f"{net}_across")
            model.Add(self.upper[stage] != self.upper[flop]).OnlyEnforceIf(across)
            model.Add(self.upper[stage] == self.upper[flop]).OnlyEnforceIf(across.Not())
            for each in ROWS:
                crossing = model.NewBoolVar(f"{net}_crosses_{each}")
                model.AddBoolAnd([across, self.in_row(stage, each)]).OnlyEnforceIf(crossing)
                model.AddBoolOr([across.Not(), self.in_row(stage, each).Not()]).OnlyEnforceIf(crossing.Not())
                self.columns[each].append(model.NewOptionalFixedSizeIntervalVar(col_d, 1, crossing,
                                                                                f"{net}_crosses_{each}"))
            west = model.NewIntVar(0, self.most, f"{net}_west")
            east = model.NewIntVar(0, self.most, f"{net}_east")
            model.AddMinEquality(west, [col_y, col_d])
            model.AddMaxEquality(east, [col_y, col_d])
            model.Add(east - west >= MIN_RUN).OnlyEnforceIf(self.groups["tap-net tracks"])
            for each in ROWS:
                for track, on_track in ((TAP_TRACKS[0], high.Not()), (TAP_TRACKS[1], high)):
                    present = model.NewBoolVar(f"{net}_on_{each}_{track}")
                    model.AddBoolAnd([self.in_row(stage, each), on_track]).OnlyEnforceIf(present)
                    model.AddBoolOr([self.in_row(stage, each).Not(), on_track.Not()]).OnlyEnforceIf(present.Not())
                    self.run(each, track, west, east, present, f"{net}_{each}_{track}")
            # met2 in the stage's row: its Y to the track; D to the track, from its own row or across the rail
            rise_y = TAP_RISE
            d_local = ERRFF_D[0][1]
            rise_d = model.NewIntVar(0, 2 * PAIR, f"{net}_rise_d")
            table = []
            for a in (0, 1):
                for h in (0, 1):
                    track = TAP_TRACKS[h]
                    table.append((a, h, abs(pair_y(d_local, a) - track)))
            model.AddAllowedAssignments([across, high, rise_d], table)
            self.length[k] = SITE * (east - west) + rise_y + rise_d + 2 * VIA2_PAD_LENGTH
        if self.length:
            longest = model.NewIntVar(0, 100 * PAIR, "longest_tap_net")
            shortest = model.NewIntVar(0, 100 * PAIR, "shortest_tap_net")
            model.AddMaxEquality(longest, list(self.length.values()))
            model.AddMinEquality(shortest, list(self.length.values()))
            model.Add(longest - shortest <= TAP_SPREAD).OnlyEnforceIf(self.groups["tap-net length"])

    # THE LINE
    def line_nets(self):
        """The launch flop's output and every link on the line track, the toggle back to D on the launch flop's row,
        and each row's clock pins down to its spine."""
        model, row = self.model, self.row
        for name, points in (("launch", (DFF_CLK, DFF_D, DFF_Q)), ("feedback", (INV_A, INV_Y))):
            for x, _ in points:
                self.pin_column(name, x)
        chain = [name for name, _ in self.line[2:]]
        for name in chain:
            self.pin_column(name, STAGE_A[0])
            if name.startswith("offset_"):
                self.pin_column(name, STAGE_Y_LINK[0])  # a tapped stage's Y column is held with its tap net
        self.ruler, self.links = [], []
        self.ruler.append(SITE * (self.col(chain[0], STAGE_A[0]) - self.col("launch", DFF_Q[0])))
        for index, (here, there) in enumerate(zip(chain, chain[1:]), 1):
            length = SITE * (self.col(there, STAGE_A[0]) - self.col(here, STAGE_Y_LINK[0]))
            model.Add(length >= SITE * MIN_RUN).OnlyEnforceIf(self.groups["link length"])
            self.ruler.append(length)
            if index > row.offset:
                self.links.append(length)
        if self.links:
            longest = model.NewIntVar(-100 * PAIR, 100 * PAIR, "longest_link")
            shortest = model.NewIntVar(-100 * PAIR, 100 * PAIR, "shortest_link")
            model.AddMaxEquality(longest, self.links)
            model.AddMinEquality(shortest, self.links)
            model.Add(longest - shortest <= TRACK).OnlyEnforceIf(self.groups["link length"])
        # the toggle run, from the launch flop's D to the inverter's Y
        for each in ROWS:
            self.run(each, TOGGLE_TRACK, self.col("launch", DFF_D[0]), self.col("feedback", INV_Y[0]),
                     self.in_row("launch", each), f"toggle_{each}")

    # ERR
    def err_wires(self):
        """Every errff_1's ERR columns are taken over the whole pair in both rows, and its jog runs on its row's ERR
        track."""
        model = self.model
        columns = err_columns(self.rows)
        for name, _ in self.flops:
            self.pin_column(name, ERRFF_CLK[0])
            west = self.start[name] + columns[0]
            for each in ROWS:
                self.columns[each].append(model.NewFixedSizeIntervalVar(west, len(columns), f"{name}_err_{each}"))
                self.run(each, ERR_TRACK, west, self.start[name] + columns[-1], self.in_row(name, each),
                         f"{name}_jog_{each}")


class Progress(cp_model.CpSolverSolutionCallback):
    """Reports each better solution that the solver finds."""

    def __init__(self, stage, report):
        super().__init__()
        self.stage = stage
        self.report = report

    def on_solution_callback(self):
        self.report(f"{self.stage}: solution {self.ObjectiveValue():.0f}, bound {self.BestObjectiveBound():.0f}, "
                    f"{self.DeterministicTime():.2f} deterministic units")


def solve(model, objective, stage, report, limit=DETERMINISTIC_TIME):
    """One stage of the lexicographic objective; returns the solver after a feasible or optimal result."""
    model.model.ClearAssumptions()
    model.model.AddAssumptions(list(model.groups.values()))
    model.model.Minimize(objective)
    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = WORKERS
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model.model, Progress(stage, report))
    name = solver.StatusName(status)
    if status == cp_model.INFEASIBLE:
        core = [model.groups_by_index[index] for index in solver.SufficientAssumptionsForInfeasibility()
                if index in model.groups_by_index]
        raise PlacementError(f"{stage}: the placement is infeasible; the solver names "
                             f"{', '.join(core) or 'no constraint group'}")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{stage}: no placement within {limit} deterministic units ({name})")
    report(f"{stage}: {name}, objective {solver.ObjectiveValue():.0f}, bound {solver.BestObjectiveBound():.0f}")
    return solver, (stage, name, solver.ObjectiveValue(), solver.BestObjectiveBound())


def place(row, widths, rows, report=print, tap_distance=None, limit=DETERMINISTIC_TIME, most=None):
    """The row pair of least width, then least tap-net wire, then least ruler wire, for a macro of `rows` pairs and
    at most `most` sites wide."""
    if rows < 1:
        raise PlacementError(f"a macro needs at least one row, not {rows}")
    if rows > column(ERRFF_ERR[0]) - column(ERRFF_D[1][0]):
        raise PlacementError(f"{rows} rows: each errff_1 has room for {column(ERRFF_ERR[0]) - column(ERRFF_D[1][0])} "
                             "ERR columns between its D and ERR pins, one for each row of its side")
    model = Model(row, widths, rows, tap_distance, most)
    stages = []

    solver, summary = solve(model, model.width, "width", report, limit)
    stages.append(summary)
    model.model.Add(model.width == round(solver.ObjectiveValue()))
    hint(model, solver)

    taps = sum(model.length.values())
    solver, summary = solve(model, taps, "tap-net wire", report, limit)
    stages.append(summary)
    model.model.Add(taps == round(solver.ObjectiveValue()))
    hint(model, solver)

    # the ruler's wire, then the fewest spare tap_1 (a count below one site's nm never outweighs a site of wire)
    solver, summary = solve(model, sum(model.ruler) + sum(model.present.values()), "ruler wire", report, limit)
    stages.append(summary)

    value = solver.Value
    cells = {name: (master, value(model.upper[name]), value(model.start[name])) for name, master in model.cells}
    for each in ROWS:
        for name, master in model.taps[each]:
            if value(model.present[name]):
                cells[name] = (master, each, value(model.start[name]))
    return Placement(width=value(model.width), rows=rows, cells=cells,
                     d_access={k: value(choice) for k, choice in model.d_choice.items()},
                     tap_track={k: TAP_TRACKS[value(high)] for k, high in model.high.items()}, stages=stages)


def hint(model, solver):
    """The last stage's solution as the next stage's start."""
    model.model.ClearHints()
    for variable in list(model.start.values()) + list(model.upper.values()) + list(model.present.values()):
        model.model.AddHint(variable, solver.Value(variable))
