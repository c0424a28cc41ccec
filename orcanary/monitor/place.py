from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from orcanary import template as t

SITE = 480  # nm
ROW = 3330
PAIR = 2 * ROW  # a line row and the flipped flop row above it

# PIN ACCESS
# Cell-local track points, in nm, where each pin takes its via stack. Each is a free access point of the drawn cell,
# which the layout writer checks against the GDS before it draws.
STAGE_A = (240, 925)
STAGE_Y_LINK = (1200, 555)
STAGE_Y_TAP = (1200, 2775)
INV_A = (240, 1665)
INV_Y = (1200, 2035)
DFF_CLK = (720, 1665)
DFF_D = (1680, 1665)
DFF_Q = (7920, 1665)
ERRFF_CLK = (720, 1665)
ERRFF_D = ((1680, 1665), (2160, 1665))
ERRFF_ERR = ((20400, 555), (20880, 555))

# MET3 TRACKS
# y in a row pair, on the template's met3 grid (0.37 + 0.74 j um)
LINK_TRACK = 1110
TOGGLE_TRACK = 1850
TAP_TRACKS = (4070, 4810)
CLOCK_TRACK = 6290

# WIRE RULES
MET3_HALF_PAD = 165  # half the met3 pad of a via2
MET3_SPACE = 300  # m3.2
MET2_HALF_PAD = 185  # half the met2 pad of a via2, drawn square
MIN_RUN = 960  # the shortest met3 run of a tap net, so that its met3 meets the minimum area (m3.6, 0.24 um2)
TRACK = 480  # one met2 track: the length tolerance of the links, and the specification's for the tap nets
TAP_SPREAD = 0  # the tap nets are drawn equal, which costs the ruler one link a site longer at most

# RESERVED SITES
# Site 0 of every row holds a tap_1 under the clock trunk, and the last three hold tap_1 under the power straps.
LEFT = 1
RIGHT = 3

# SOLVER
SEED = 1
WORKERS = 1  # a single worker, so that a run repeats exactly
DETERMINISTIC_TIME = 20.0  # per stage, in the solver's deterministic units

GROUPS = ("sites", "no overlap", "tap distance", "tap-net length", "tap-net tracks", "link length", "ERR columns",
          "clock column", "order")


class PlacementError(ValueError):
    pass


@dataclass
class Placement:
    """One row pair: sites of every instance, and the choices of every tap net; the macro repeats it."""

    width: int  # sites
    line: list  # (instance, master, site) in the line row
    flop: list  # (instance, master, site) in the flop row
    d_access: dict  # errff k: index into ERRFF_D
    tap_track: dict  # tap net k: y of its met3 run
    stages: list = field(default_factory=list)  # (stage, status, objective, bound)

    def wires(self):
        """Placed lengths in nm, each as met2 and met3: the tap nets; the links between tapped stages, from stage k's
        Y to k + 1's A; the untapped stages' links, the last into stage 1; and the launch flop's output net."""
        def x(instance, offset):
            return self.site(instance) * SITE + offset

        taps = {}
        for k, track in self.tap_track.items():
            run = abs(x(f"errff_{k}", ERRFF_D[self.d_access[k]][0]) - x(f"stage_{k}", STAGE_Y_TAP[0]))
            rise = (track - STAGE_Y_TAP[1]) + (PAIR - ERRFF_D[self.d_access[k]][1] - track)
            taps[k] = {"met2": rise, "met3": run}
        def link(here, there):
            return {"met2": (LINK_TRACK - STAGE_Y_LINK[1]) + (LINK_TRACK - STAGE_A[1]),
                    "met3": x(there, STAGE_A[0]) - x(here, STAGE_Y_LINK[0])}

        links = {k: link(f"stage_{k}", f"stage_{k + 1}") for k in range(1, len(self.tap_track))}
        chain = [name for name, _, _ in sorted(self.line, key=lambda item: item[2]) if name.startswith("offset_")]
        untapped = {k: link(here, there) for k, (here, there) in enumerate(zip(chain, chain[1:] + ["stage_1"]), 1)}
        columns = [x("launch", DFF_Q[0]), x("feedback", INV_A[0]), x(chain[0] if chain else "stage_1", STAGE_A[0])]
        launched = {"met2": (DFF_Q[1] - LINK_TRACK) + (INV_A[1] - LINK_TRACK) + (LINK_TRACK - STAGE_A[1]),
                    "met3": max(columns) - min(columns)}
        return taps, links, untapped, launched

    def site(self, instance):
        for name, _, site in self.line + self.flop:
            if name == instance:
                return site
        raise KeyError(instance)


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
    """The CP-SAT model of one row pair."""

    def __init__(self, row, widths, tap_distance=None):
        self.row = row
        self.widths = widths
        self.model = model = cp_model.CpModel()
        self.groups = {name: model.NewBoolVar(name) for name in GROUPS}

        # INSTANCES
        self.line = [("launch", row.launch), ("feedback", row.feedback)]
        self.line += [(f"offset_{k}", row.stage) for k in range(1, row.offset + 1)]
        self.line += [(f"stage_{k}", row.stage) for k in range(1, row.taps + 1)]
        self.flop = [(f"errff_{k}", row.errff) for k in range(1, row.taps + 1)]
        self.line_taps = [(f"line_tap_{k}", row.tap) for k in range(1, row.taps + 2)]
        self.flop_taps = [(f"flop_tap_{k}", row.tap) for k in range(1, row.taps + 2)]

        # Both rows' cells end to end bound the width.
        everything = self.line + self.flop + self.line_taps + self.flop_taps
        most = LEFT + RIGHT + sum(widths[master] for _, master in everything)
        self.span = SITE * (most + 50)  # bounds of every coordinate in nm, pin offsets included
        self.width = model.NewIntVar(LEFT + RIGHT, most, "width")
        self.start = {}
        for rows in (self.line + self.line_taps, self.flop + self.flop_taps):
            intervals = []
            for name, master in rows:
                start = model.NewIntVar(LEFT, most, name)
                self.start[name] = start
                model.Add(start >= LEFT).OnlyEnforceIf(self.groups["sites"])
                model.Add(start + widths[master] <= self.width - RIGHT).OnlyEnforceIf(self.groups["sites"])
                intervals.append(model.NewOptionalFixedSizeIntervalVar(start, widths[master], self.groups["no overlap"],
                                                                      f"{name}_span"))
            model.AddNoOverlap(intervals)

        # ORDER
        # The line runs left to right, so that the untapped stages stay packed as the timing budget takes them, and
        # the taps keep their order, which takes mirror images out of the search. One free site after the launch
        # flop keeps its Q and the inverter's A, which share the link track, two met2 tracks apart.
        for rows in (self.line, self.flop, self.line_taps, self.flop_taps):
            for (first, master), (second, _) in zip(rows, rows[1:]):
                gap = 1 if first == "launch" else 0
                model.Add(self.start[first] + widths[master] + gap <= self.start[second]).OnlyEnforceIf(
                    self.groups["order"])

        # TAP DISTANCE
        # Every point of every cell lies within tap_distance of a tap's centre in its own row: one tap reaches the
        # whole cell, or the cell lies between two neighbouring taps no more than twice that apart. The reserved
        # taps count.
        reach = round((t.TAP_DISTANCE if tap_distance is None else tap_distance) * 1000)
        for cells, taps in ((self.line, self.line_taps), (self.flop, self.flop_taps)):
            centres = ([SITE // 2] + [SITE * self.start[tap] + SITE // 2 for tap, _ in taps]
                       + [SITE * (self.width - RIGHT) + SITE // 2])
            for name, master in cells:
                left = SITE * self.start[name]
                right = SITE * (self.start[name] + widths[master])
                covers = []
                for index, centre in enumerate(centres):
                    near = model.NewBoolVar(f"tap_{index}_covers_{name}")
                    model.Add(centre >= right - reach).OnlyEnforceIf(near)
                    model.Add(centre <= left + reach).OnlyEnforceIf(near)
                    covers.append(near)
                for index, (before, after) in enumerate(zip(centres, centres[1:])):
                    between = model.NewBoolVar(f"taps_{index}_hold_{name}")
                    model.Add(before <= left).OnlyEnforceIf(between)
                    model.Add(after >= right).OnlyEnforceIf(between)
                    model.Add(after - before <= 2 * reach).OnlyEnforceIf(between)
                    covers.append(between)
                model.AddBoolOr(covers).OnlyEnforceIf(self.groups["tap distance"])

        # TAP NETS
        self.x_y, self.x_d, self.run, self.d_choice, self.high = {}, {}, {}, {}, {}
        for k in range(1, row.taps + 1):
            x_y = SITE * self.start[f"stage_{k}"] + STAGE_Y_TAP[0]
            choice = model.NewBoolVar(f"d_{k}")
            x_d = SITE * self.start[f"errff_{k}"] + ERRFF_D[0][0] + (ERRFF_D[1][0] - ERRFF_D[0][0]) * choice
            run = model.NewIntVar(0, self.span, f"run_{k}")
            model.AddAbsEquality(run, x_d - x_y)
            model.Add(run >= MIN_RUN).OnlyEnforceIf(self.groups["tap-net length"])
            self.x_y[k], self.x_d[k], self.run[k], self.d_choice[k] = x_y, x_d, run, choice
            self.high[k] = model.NewBoolVar(f"track_{k}")
        longest = model.NewIntVar(0, self.span, "longest_run")
        shortest = model.NewIntVar(0, self.span, "shortest_run")
        model.AddMaxEquality(longest, list(self.run.values()))
        model.AddMinEquality(shortest, list(self.run.values()))
        model.Add(longest - shortest <= TAP_SPREAD).OnlyEnforceIf(self.groups["tap-net length"])

        # TAP-NET TRACKS
        # Runs on one track keep the met3 spacing between their pads. The upper track brings a run's via2 level with
        # the errff_1 clock and D stacks, so there it keeps two met2 tracks from every such column but its own D.
        low, high = {}, {}
        for k in self.run:
            low[k] = model.NewIntVar(-self.span, self.span, f"low_{k}")
            high[k] = model.NewIntVar(-self.span, self.span, f"high_{k}")
            model.AddMinEquality(low[k], [self.x_y[k], self.x_d[k]])
            model.AddMaxEquality(high[k], [self.x_y[k], self.x_d[k]])
            for m in range(1, row.taps + 1):
                stacks = [SITE * self.start[f"errff_{m}"] + offset for offset in (ERRFF_CLK[0], *(x for x, _ in ERRFF_D))]
                columns = [self.x_y[k]] + ([self.x_d[k]] if m != k else [])
                for column in columns:
                    for stack in stacks:
                        apart = model.NewIntVar(0, self.span, f"stack_apart_{k}_{m}")
                        model.AddAbsEquality(apart, column - stack)
                        model.Add(apart >= 2 * TRACK).OnlyEnforceIf([self.high[k], self.groups["tap-net tracks"]])
        for k in self.run:
            for m in self.run:
                if m <= k:
                    continue
                same = model.NewBoolVar(f"same_track_{k}_{m}")
                model.Add(self.high[k] == self.high[m]).OnlyEnforceIf(same)
                model.Add(self.high[k] != self.high[m]).OnlyEnforceIf(same.Not())
                before = model.NewBoolVar(f"{k}_before_{m}")
                gap = 2 * MET3_HALF_PAD + MET3_SPACE
                model.Add(high[k] + gap <= low[m]).OnlyEnforceIf([same, before, self.groups["tap-net tracks"]])
                model.Add(high[m] + gap <= low[k]).OnlyEnforceIf([same, before.Not(), self.groups["tap-net tracks"]])

        # LINKS
        # From stage k's Y to stage k + 1's A on the reserved link track, each the same within one track.
        self.links = []
        for k in range(1, row.taps):
            link = (SITE * self.start[f"stage_{k + 1}"] + STAGE_A[0]) - (SITE * self.start[f"stage_{k}"]
                                                                         + STAGE_Y_LINK[0])
            self.links.append(link)
            model.Add(link >= MIN_RUN).OnlyEnforceIf(self.groups["link length"])
        if self.links:
            longest_link = model.NewIntVar(-self.span, self.span, "longest_link")
            shortest_link = model.NewIntVar(-self.span, self.span, "shortest_link")
            model.AddMaxEquality(longest_link, self.links)
            model.AddMinEquality(shortest_link, self.links)
            model.Add(longest_link - shortest_link <= TRACK).OnlyEnforceIf(self.groups["link length"])
        chain = [name for name, _ in self.line[2:]]
        self.ruler = [(SITE * self.start[second] + STAGE_A[0]) - (SITE * self.start[first] + STAGE_Y_LINK[0])
                      for first, second in zip(chain, chain[1:])]

        # ERR COLUMNS
        # The ERR wires of the rows above and below run down the two ERR columns of every errff_1 on met2, so no
        # line-row pin takes those columns.
        self.err_columns = [SITE * self.start[name] + x for name, _ in self.flop for x, _ in ERRFF_ERR]
        for column in self.line_columns():
            for err in self.err_columns:
                model.Add(column != err).OnlyEnforceIf(self.groups["ERR columns"])

        # CLOCK COLUMN
        # The launch flop's clock rises on met2 through the flop row to the clock track.
        clock = SITE * self.start["launch"] + DFF_CLK[0]
        for name, _ in self.flop:
            for x in (ERRFF_CLK[0], ERRFF_D[0][0], ERRFF_D[1][0]):
                model.Add(clock != SITE * self.start[name] + x).OnlyEnforceIf(self.groups["clock column"])

    def line_columns(self):
        columns = [SITE * self.start["launch"] + x for x in (DFF_CLK[0], DFF_D[0], DFF_Q[0])]
        columns += [SITE * self.start["feedback"] + x for x in (INV_A[0], INV_Y[0])]
        columns += [SITE * self.start[name] + x for name, _ in self.line[2:] for x in (STAGE_A[0], STAGE_Y_LINK[0])]
        return columns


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


def place(row, widths, report=print, tap_distance=None, limit=DETERMINISTIC_TIME):
    """The row pair of least width, then least ruler wire, then least tap-net wire."""
    model = Model(row, widths, tap_distance)
    model.groups_by_index = {group.Index(): name for name, group in model.groups.items()}
    stages = []

    solver, summary = solve(model, model.width, "width", report, limit)
    stages.append(summary)
    model.model.Add(model.width == round(solver.ObjectiveValue()))

    ruler = sum(model.ruler)
    solver, summary = solve(model, ruler, "ruler wire", report, limit)
    stages.append(summary)
    model.model.Add(ruler == round(solver.ObjectiveValue()))

    solver, summary = solve(model, sum(model.run.values()), "tap-net wire", report, limit)
    stages.append(summary)

    value = solver.Value
    line = sorted(((name, master, value(model.start[name])) for name, master in model.line + model.line_taps),
                  key=lambda item: item[2])
    flop = sorted(((name, master, value(model.start[name])) for name, master in model.flop + model.flop_taps),
                  key=lambda item: item[2])
    return Placement(width=value(model.width), line=line, flop=flop,
                     d_access={k: value(choice) for k, choice in model.d_choice.items()},
                     tap_track={k: TAP_TRACKS[value(high)] for k, high in model.high.items()}, stages=stages)
