from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orcanary import liberty_reader
from orcanary.characterise import bench, settle, window
from orcanary.study import prediction

SCALES = prediction.SCALES
SAMPLES = 300
SEED = 20261221

# VM
VM_SWEEP_V = (0.55, 0.85, 0.0025)  # start, stop and step of the input sweep; VM lies near 0.66 to 0.75 V at tt

# TAP DELAY
STAGES = 4
MEASURED = (2, 3)  # stages whose delays, one rising and one falling output, make a sample's tap delay
WIRE_FF = 0.82  # 5 um each of met2 and met3 at minimum width, from the kit's technology LEF (doc/cells.rst)
EDGE_NS = 0.1 / bench.SLEW_SHARE  # the chain's input ramp, 0 to 100 %
# By scale: the run ends about 0.3 ns after stage 3 has switched at tt, and its step limit grows with the slower
# edges of the larger stages.
STOP_NS = {1: 1.1, 2: 2.4, 4: 6.5}
DELAY_STEP_PS = {1: 5, 2: 10, 4: 20}

# BATCHES
# ngspice's set-up time grows faster than the instances in a netlist: 50 chains of 1x stages took 2.5 CPU s, 100
# took 4.1 s and 300 took 24 s with ng_nomodcheck set, as signoff's and the kit's start-up files do, and 50 and 100
# took 12 s and 44 s without it. The samples of an area are therefore split into netlists of these sizes, each
# drawing from its own seed.
VM_BATCH = 100
DELAY_BATCH = 50

# WINDOW
WINDOW_SAMPLES = 30
WINDOW_COPIES = 10
WINDOW_STEPS = 7
# A sample's open edge at ss lay outside the bench's 40 ps bracket around the stated edge; 120 ps each side keeps a
# resolution of 1.9 ps in seven steps.
OPEN_RANGE_PS = 120

ZERO_SPREAD = 1e-9  # a relative sigma under this means every sample drew the same devices


class MismatchError(RuntimeError):
    pass


def mismatch_corner(corner):
    """The corner with its process section replaced by the kit's mismatch section of the same process."""
    return {**corner, "process": f"{corner['process']}_mm"}


def header(corner, folder):
    try:
        return window.header_file(mismatch_corner(corner), folder)
    except ValueError as error:
        raise MismatchError(f"the mismatch models did not load: {error}") from None


# NETLISTS
def inverter_subckt(inverter, scale, name):
    scaled = inverter.scaled(scale)
    lines = [f".subckt {name} A VGND VNB VPB VPWR Y"]
    for device, drain, rail, body in ((scaled.nfet, "Y", "VGND", "VNB"), (scaled.pfet, "Y", "VPWR", "VPB")):
        for finger in range(device.fingers):
            letter = "N" if device is scaled.nfet else "P"
            lines.append(f"XM{letter}{finger} {drain} A {rail} {body} {device.kind} w={device.w:g} l={device.l:g}")
    return lines + [".ends"]


def preamble(title, header_path, corner, seed):
    return [f"* {title}", f'.include "{Path(header_path).resolve()}"', f".option seed={seed}", bench.SOLVER,
            f"vdd vdd 0 {corner['vdd']}"]


def vm_deck(inverter, scale, corner, header_path, samples, seed):
    lines = preamble(f"dlyinv_2 VM at {scale}x, {samples} samples", header_path, corner, seed)
    lines += inverter_subckt(inverter, scale, "stage")
    lines.append(f"vin in 0 {float(corner['vdd']) / 2}")
    lines += [f"x{i} in 0 0 vdd vdd y{i} stage" for i in range(samples)]
    start, stop, step = VM_SWEEP_V
    lines += [".control", "set num_threads=1", f"dc vin {start} {stop} {step}"]
    for i in range(samples):
        lines += [f"meas dc vm{i} when v(y{i})=v(in)", f'echo "vm {i} $&vm{i}"']
    return "\n".join(lines + ['echo "done"', ".endc", ".end"]) + "\n"


def delay_deck(inverter, scale, corner, header_path, samples, seed, load_ff):
    vdd = float(corner["vdd"])
    lines = preamble(f"dlyinv_2 tap delay at {scale}x, {samples} chains", header_path, corner, seed)
    lines += inverter_subckt(inverter, scale, "stage")
    lines.append(f"vin in 0 pwl(0 0 0.1n 0 {0.1 + EDGE_NS:.4f}n {vdd})")
    saved = []
    for i in range(samples):
        previous = "in"
        for stage in range(1, STAGES + 1):
            node = f"s{i}_{stage}"
            lines += [f"x{i}_{stage} {previous} 0 0 vdd vdd {node} stage", f"c{i}_{stage} {node} 0 {load_ff:.4f}f"]
            previous = node
        saved += [f"v(s{i}_{stage})" for stage in (MEASURED[0] - 1, *MEASURED)]
    lines += [".control", "set num_threads=1", f"save {' '.join(saved)}",
              f"tran 1p {STOP_NS[scale]}n 0 {DELAY_STEP_PS[scale]}p"]
    half = vdd / 2
    for i in range(samples):
        first, second = MEASURED
        # stage 1 falls, stage 2 rises and stage 3 falls after the input rises
        lines += [f"meas tran a{i} trig v(s{i}_{first - 1}) val={half} fall=1 targ v(s{i}_{first}) val={half} rise=1",
                  f"meas tran b{i} trig v(s{i}_{first}) val={half} rise=1 targ v(s{i}_{second}) val={half} fall=1",
                  f'echo "delay {i} $&a{i} $&b{i}"']
    return "\n".join(lines + ['echo "done"', ".endc", ".end"]) + "\n"


# READING NGSPICE
def session_lines(text, what):
    """The lines of a finished session, split into words."""
    lines = [line.split() for line in text.splitlines()]
    if ["done"] not in lines:
        raise MismatchError(f"{what}: ngspice output ends before the session finished")
    return lines


def read_values(text, kind, samples, fields, what):
    lines = session_lines(text, what)
    found = {}
    for words in lines:
        if not words or words[0] != kind:
            continue
        try:
            if len(words) != fields + 2:
                raise ValueError
            found[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise MismatchError(f"{what}: unreadable ngspice line {' '.join(words)!r}; a sample failed") from None
    missing = sorted(set(range(samples)) - set(found))
    if missing:
        raise MismatchError(f"{what}: {len(missing)} of {samples} samples printed nothing, the first sample {missing[0]}")
    return [found[i] for i in range(samples)]


def spread(values, what):
    """Mean and sample sigma; a spread of zero means that no mismatch was drawn."""
    values = np.asarray(values, float)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    if sigma <= ZERO_SPREAD * abs(mean):
        raise MismatchError(f"{what}: the spread over {len(values)} samples is zero, so the mismatch models did "
                            "not load")
    return mean, sigma


def fit(areas, sigmas, samples):
    """Least-squares slope of log sigma against log area, with its standard error from the sample count."""
    return prediction.fit_slope(areas, sigmas), prediction.slope_standard_error(areas, samples)


# RUNS
def tap_load_ff(root):
    """errff_1's D capacitance at tt from the committed Liberty, and the planned tap wire."""
    library = liberty_reader.read(Path(root, "lib/orcanary__tt.lib"))
    pin = library.find("cell", "errff_1").find("pin", "D")
    return float(pin["capacitance"]) * 1000 + WIRE_FF


def area_law(root, corner, folder, samples=SAMPLES, seed=SEED, jobs=1):
    """sigma(VM) and sigma / mean of the tap delay of dlyinv_2 at each scale, and both fitted slopes."""
    inverter = prediction.read_inverter(Path(root, "cells/dlyinv/dlyinv_2.spice"))
    folder = Path(folder)
    header_path = header(corner, folder)
    load = tap_load_ff(root)
    # Every netlist draws from its own seed, so that all samples are independent.
    calls = []
    for kind, batch in (("vm", VM_BATCH), ("delay", DELAY_BATCH)):
        for scale in SCALES:
            for start in range(0, samples, batch):
                count = min(batch, samples - start)
                number = len(calls)
                if kind == "vm":
                    deck = vm_deck(inverter, scale, corner, header_path, count, seed + number)
                else:
                    deck = delay_deck(inverter, scale, corner, header_path, count, seed + number, load)
                calls.append((kind, scale, count, deck, folder / f"{kind}_{scale}x_{start}"))

    def one(call):
        kind, _, _, deck, where = call
        return bench.run(deck, where, kind)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outputs = list(pool.map(one, calls))
    values = {}
    for (kind, scale, count, _, where), text in zip(calls, outputs):
        fields = 1 if kind == "vm" else 2
        values.setdefault((kind, scale), []).extend(read_values(text, kind, count, fields, f"{where.name}"))
    areas = [inverter.scaled(scale).area for scale in SCALES]
    result = {"areas_um2": areas, "samples": samples, "seed": seed, "tap_load_ff": load, "vm": [], "delay": []}
    for scale in SCALES:
        mean, sigma = spread([v[0] for v in values[("vm", scale)]], f"dlyinv_2 VM at {scale}x")
        result["vm"].append({"scale": scale, "mean_v": mean, "sigma_v": sigma})
        delays = [sum(pair) / 2 for pair in values[("delay", scale)]]
        mean, sigma = spread(delays, f"dlyinv_2 tap delay at {scale}x")
        result["delay"].append({"scale": scale, "mean_s": mean, "sigma_s": sigma, "relative": sigma / mean})
    result["vm_slope"], result["vm_error"] = fit(areas, [row["sigma_v"] for row in result["vm"]], samples)
    result["delay_slope"], result["delay_error"] = fit(areas, [row["relative"] for row in result["delay"]], samples)
    return result


# WORST WINDOW
def worst_window(windows):
    """The least window over every sample and both D directions, in ps."""
    values = [value for sample in windows for value in sample.values()]
    if not values:
        raise MismatchError("no window to take the worst of")
    return min(values)


def window_searches(stated, read):
    """The four searches of the errff_window bench, each cut to WINDOW_STEPS bisection steps, with the open edge's
    bracket widened to OPEN_RANGE_PS for the spread of the samples."""
    plan = []
    for search in window.searches(stated, read, OPEN_RANGE_PS):
        resolution = (search.high - search.low) / 2 ** WINDOW_STEPS
        plan.append(window.Search(search.edge, search.direction, search.low, search.high, resolution))
    return plan


# RESTART
# Every step of a search simulates the same history up to its first D move. Each netlist therefore runs that history
# once per D direction with every D at rest, and each search session starts from the state at a time point of it
# before the earliest move that any of its steps can make: the open search and the close search's first step start
# before the open bracket, the close search's later steps before the least lower bound of the copies' brackets.
RESTART_MARGIN_PS = 50
CLOSE_FIRST_STEPS = 1
READ_TAIL_PS = 20  # each step's run ends this long after the read time


class Restart(window.Deck):
    """A window deck whose time 0 stands at `origin` ps of the full run, which lasts until `stop` ps: the clock and
    every D move come that much earlier."""

    def __init__(self, setup, title, origin, stop):
        super().__init__(setup, title)
        if setup.ruler is not None:
            raise ValueError("a restart drives D from its own source only")
        self.origin = float(origin)
        if not 0 <= self.origin < stop:
            raise ValueError(f"a restart at {origin} ps of a run that stops at {stop} ps")
        found = [k for k, line in enumerate(self.lines) if line.startswith("vclk ")]
        if len(found) != 1:
            raise ValueError("the window deck holds no single clock source")
        self.lines[found[0]] = f"vclk clk 0 pwl({' '.join(clock_points(self.lines[found[0]], self.origin, stop))})"

    def copy(self, name, direction, arrival):
        super().copy(name, direction, arrival - self.origin)

    def move(self, name, direction, arrival):
        return super().move(name, direction, f"{arrival} - {self.origin:.6f}")

    def tran(self, stop):
        return super().tran(stop - self.origin)


def clock_points(line, origin, stop):
    """The pulse of a clock source from `origin` to `stop` ps as PWL time and value pairs, its time 0 at `origin`."""
    words = line.replace("(", " ").replace(")", " ").split()
    try:
        low, high, delay, rise, fall, width, period = (float(word) for word in words[words.index("pulse") + 1:])
    except ValueError:
        raise ValueError(f"cannot read the clock pulse in {line!r}") from None
    origin, stop = origin * 1e-12, stop * 1e-12
    shape = ((0, low), (rise, high), (rise + width, high), (rise + width + fall, low))

    def level(time):
        if time <= delay:
            return low
        phase = (time - delay) % period
        for (start, first), (end, last) in zip(shape, shape[1:]):
            if start <= phase < end:
                return first + (last - first) * (phase - start) / (end - start)
        return low

    points = [(0.0, level(origin))]
    cycle = max(0, int((origin - delay) // period))
    while delay + cycle * period <= stop:
        for corner, value in shape:
            time = delay + cycle * period + corner
            if origin < time <= stop + period:
                points.append((time - origin, value))
        cycle += 1
    return [f"{time:.6e} {value:g}" for time, value in points]


def move_start(setup, direction, arrival):
    """Where D starts to move for an arrival after the capture edge, in ps of the full run."""
    return window.FIRST_PS + setup.period - setup.ramp / 2 - setup.shift[direction] + arrival


def run_stop(setup, read):
    """The end of a search step, in ps of the full run: just past the read time."""
    return window.FIRST_PS + setup.period + read + READ_TAIL_PS


def resting(setup, read):
    """An arrival at which D moves only after the run."""
    return run_stop(setup, read) - window.FIRST_PS - setup.period + setup.ramp


def read_history(path):
    """Every node voltage at every time point of an ASCII raw file: the times in ps, the node names in lower case,
    and the voltages by point and node."""
    try:
        times, names, voltages = settle.read_history(path)
    except (FileNotFoundError, ValueError) as error:
        raise MismatchError(str(error)) from None
    return times * 1e12, names, voltages


def state_at(history, time):
    """The last time point at or before `time` ps, and every node voltage there."""
    times, names, voltages = history
    point = int(np.searchsorted(times, time, side="right")) - 1
    if point < 0:
        raise MismatchError(f"the settled history starts at {times[0]:.1f} ps, after the restart at {time:.1f} ps")
    return float(times[point]), dict(zip(names, (float(value) for value in voltages[point])))


# WINDOW SESSIONS
def window_circuit(setup, copies, seed, number, direction, arrival, origin=None, stop=None):
    """`copies` copies of errff_1 under one clock, each on its own D source at `arrival`; from `origin` ps on where
    one is given."""
    title = f"mismatch netlist {number}, {copies} copies"
    if origin is None:
        deck = window.Deck(setup, title)
    else:
        deck = Restart(setup, f"{title}, from {origin:.3f} ps of the full run", origin, stop)
    deck.lines[1:1] = [f".option seed={seed + 1000 + number}"]
    names = [f"c{k}" for k in range(copies)]
    for name in names:
        deck.copy(name, direction, arrival)
    return deck, names


def settle_deck(setup, plan, read, copies, seed, number):
    """The history of every copy with D at rest, once per D direction, written from before each direction's
    earliest restart to the end of a search step."""
    stop = run_stop(setup, read)
    deck, names = window_circuit(setup, copies, seed, number, plan[0].direction, (plan[0].low + plan[0].high) / 2)
    control = ["set filetype=ascii"]
    for direction in window.DIRECTIONS:
        # a point at or before the restart, whatever the steps
        first = earliest_restart(setup, plan, direction) - 2 * window.MAX_STEP_PS
        for name in names:
            control += deck.move(name, direction, f"{resting(setup, read)}")
        control += [f"tran 1e-12 {deck.s(stop)} {deck.s(first)} {deck.s(window.MAX_STEP_PS)}",
                    f"write {settled_raw(direction)} all", "destroy all"]
    return deck.text(control)


def settled_raw(direction):
    return f"settled_{direction}.raw"


def earliest_restart(setup, plan, direction):
    """The restart of a direction's open search and first close steps: before every bracket of that direction."""
    low = min(search.low for search in plan if search.direction == direction)
    return move_start(setup, direction, low) - RESTART_MARGIN_PS


def close_restart(setup, direction, left):
    """The restart of a close search's later steps: before the least lower bound of the copies' brackets."""
    return move_start(setup, direction, min(float(low) for low, _ in left.values())) - RESTART_MARGIN_PS


def bisection(deck, search, names, read, steps, origin=0.0):
    """Control lines that bisect the same edge on every copy at once for the given steps, from each copy's bracket
    in low_<copy> and high_<copy>; the deck's time 0 stands at `origin` ps of the full run."""
    half = deck.vdd / 2
    at = deck.s(deck.capture + read - origin)
    control = []
    for step in steps:
        for name in names:
            control += [f"let mid = ($low_{name} + $high_{name}) / 2", f"set mid_{name} = $&mid"]
            control += deck.move(name, search.direction, f"$mid_{name}")
        control.append(deck.tran(deck.capture + read + READ_TAIL_PS))
        for name in names:
            control += [
                f"meas tran level find v(err_{name}) at={at}",
                f'echo "probe {search.name} {name} {step} $mid_{name} $&level"',
                f"if level > {half}",
                f"set {'high' if search.edge == 'open' else 'low'}_{name} = $mid_{name}",
                "else",
                f"set {'low' if search.edge == 'open' else 'high'}_{name} = $mid_{name}",
                "end",
            ]
        control.append("destroy all")
    return control


def brackets(search, names):
    return [line for name in names
            for line in (f"set low_{name} = {search.low:.4f}", f"set high_{name} = {search.high:.4f}")]


def restart_circuit(setup, copies, seed, number, direction, read, origin, state):
    """The copies from `origin` ps on, each node held at its settled state for the operating point."""
    stop = run_stop(setup, read)
    deck, names = window_circuit(setup, copies, seed, number, direction, resting(setup, read), origin, stop)
    driven = ["vpwr", "clk"] + [f"d_{name}" for name in names]
    deck.lines += settle.ic_lines(state, driven)
    return deck, names


def open_deck(setup, plan, read, copies, seed, number, direction, origin, state):
    """A direction's open search and its close search's first steps, from the settled state at `origin` ps; the
    close brackets that these steps leave are printed."""
    deck, names = restart_circuit(setup, copies, seed, number, direction, read, origin, state)
    control = []
    for search in plan:
        if search.direction != direction:
            continue
        steps = range(search.steps) if search.edge == "open" else range(min(CLOSE_FIRST_STEPS, search.steps))
        control += brackets(search, names) + bisection(deck, search, names, read, steps, origin)
        if search.edge == "close":
            control += [f'echo "bracket {search.name} {name} $low_{name} $high_{name}"' for name in names]
    return deck.text(control)


def close_deck(setup, search, read, copies, seed, number, origin, state, left):
    """The close search's remaining steps, from the settled state at `origin` ps and the brackets `left` by copy."""
    deck, names = restart_circuit(setup, copies, seed, number, search.direction, read, origin, state)
    control = [line for name in names for line in (f"set low_{name} = {left[name][0]}",
                                                    f"set high_{name} = {left[name][1]}")]
    control += bisection(deck, search, names, read, range(CLOSE_FIRST_STEPS, search.steps), origin)
    return deck.text(control)


def read_brackets(text, search, copies, what):
    """The bracket of each copy that a session printed for a search, as ngspice holds them."""
    found = {}
    for words in session_lines(text, what):
        if words[:2] != ["bracket", search.name]:
            continue
        try:
            if len(words) != 5:
                raise ValueError
            low, high = float(words[3]), float(words[4])
        except ValueError:
            raise MismatchError(f"{what}: unreadable ngspice line {' '.join(words)!r}") from None
        if not low < high:
            raise MismatchError(f"{what}: copy {words[2]} left an empty bracket {low:g} to {high:g} ps")
        found[words[2]] = (words[3], words[4])
    missing = [f"c{k}" for k in range(copies) if f"c{k}" not in found]
    if missing:
        raise MismatchError(f"{what}: no {search.name} bracket for {', '.join(missing)}")
    return found


def read_window(text, plan, copies, vdd, what):
    """Each copy's window per D direction, from its replayed probes."""
    lines = session_lines(text, what)
    probes = {}
    for words in lines:
        if not words or words[0] != "probe":
            continue
        try:
            if len(words) != 6:
                raise ValueError
            search, name, step, mid, level = words[1], words[2], int(words[3]), float(words[4]), float(words[5])
        except ValueError:
            raise MismatchError(f"{what}: unreadable ngspice line {' '.join(words)!r}") from None
        found = probes.setdefault((search, name), [])
        if step != len(found):
            raise MismatchError(f"{what}: probe {step} of {search} on {name} out of order")
        found.append((mid, level))
    windows = []
    for k in range(copies):
        name = f"c{k}"
        edges = {}
        for search in plan:
            try:
                edges[search.name] = search.result(probes.get((search.name, name), []), vdd)
            except ValueError as error:
                raise MismatchError(f"{what}: copy {name}: {error}") from None
            if edges[search.name] in (search.low, search.high):
                raise MismatchError(f"{what}: copy {name} has no {search.edge} edge for {search.direction} D between "
                                    f"{search.low:g} and {search.high:g} ps")
        windows.append({direction: edges[f"close_{direction}"] - edges[f"open_{direction}"]
                        for direction in window.DIRECTIONS})
    return windows


def worst_over_samples(corner, header_path, netlist, datasheet, folder, samples=WINDOW_SAMPLES,
                       copies=WINDOW_COPIES, seed=SEED, jobs=1, title="mismatch"):
    """errff_1's window in every sample at one corner, and the worst over samples and directions."""
    if samples % copies:
        raise ValueError(f"{samples} samples do not fill netlists of {copies} copies")
    stated = window.read(datasheet, corner["name"])
    read = stated["rise"]["read_ps"]
    setup = window.Setup(header_path, netlist, corner["vdd"], f"errff_1 {title} at {corner['name']}",
                         stated["rise"]["period_ps"], stated["rise"]["ramp_ps"], init=bench.kit_init(folder))
    plan = window_searches(stated, read)
    netlists = samples // copies
    where = {number: Path(folder, f"window_{number}") for number in range(netlists)}

    def what(number):
        return f"errff_1 window netlist {number} at {corner['name']}"

    def settled(number):
        for direction in window.DIRECTIONS:
            Path(where[number], settled_raw(direction)).unlink(missing_ok=True)
        text = bench.run(settle_deck(setup, plan, read, copies, seed, number), where[number], "settle", setup.init)
        session_lines(text, what(number))
        found = {}
        for direction in window.DIRECTIONS:
            raw = where[number] / settled_raw(direction)
            found[direction] = read_history(raw)
            raw.unlink()
        return found

    def opened(number, direction):
        origin, state = state_at(histories[number][direction], earliest_restart(setup, plan, direction))
        return bench.run(open_deck(setup, plan, read, copies, seed, number, direction, origin, state),
                         where[number], f"open_{direction}", setup.init)

    def closed(number, direction):
        search = next(each for each in plan if each.edge == "close" and each.direction == direction)
        if search.steps <= CLOSE_FIRST_STEPS:
            return ""
        left = read_brackets(openings[number, direction], search, copies, what(number))
        origin, state = state_at(histories[number][direction], close_restart(setup, direction, left))
        return bench.run(close_deck(setup, search, read, copies, seed, number, origin, state, left),
                         where[number], f"close_{direction}", setup.init)

    sessions = [(number, direction) for number in range(netlists) for direction in window.DIRECTIONS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        histories = dict(zip(range(netlists), pool.map(settled, range(netlists))))
        openings = dict(zip(sessions, pool.map(lambda each: opened(*each), sessions)))
        closings = dict(zip(sessions, pool.map(lambda each: closed(*each), sessions)))
    windows = []
    for number in range(netlists):
        texts = []
        for direction in window.DIRECTIONS:
            for text in (openings[number, direction], closings[number, direction]):
                if text:
                    session_lines(text, what(number))
                    texts.append(text)
        windows += read_window("\n".join(texts), plan, copies, setup.vdd, what(number))
    spread([row[direction] for row in windows for direction in row], f"errff_1 window at {corner['name']}")
    return {"windows": windows, "worst_ps": worst_window(windows), "samples": samples, "steps": WINDOW_STEPS}


# REPORT
def figures(law, windows):
    """The bench's printed figures, as (name, value)."""
    rows = []
    if law:
        rows += [("vm_slope", law["vm_slope"]), ("vm_slope_error", law["vm_error"]),
                 ("delay_slope", law["delay_slope"]), ("delay_slope_error", law["delay_error"])]
        for row in law["vm"]:
            rows.append((f"vm_sigma_mv_{row['scale']}x", row["sigma_v"] * 1000))
        for row in law["delay"]:
            rows += [(f"delay_mean_ps_{row['scale']}x", row["mean_s"] * 1e12),
                     (f"delay_sigma_pct_{row['scale']}x", row["relative"] * 100)]
    if windows:
        rows.append(("worst_window_ps", windows["worst_ps"]))
        for direction in window.DIRECTIONS:
            values = [sample[direction] for sample in windows["windows"]]
            rows += [(f"window_mean_ps_{direction}", float(np.mean(values))),
                     (f"window_sigma_ps_{direction}", float(np.std(values, ddof=1)))]
    return rows


def study(root, corner, netlist, datasheet, folder, law=True, samples=SAMPLES, window_samples=WINDOW_SAMPLES,
          seed=SEED, jobs=1):
    """The area law (where asked) and the worst window at one corner."""
    folder = Path(folder)
    header_path = header(corner, folder)
    found = area_law(root, corner, folder, samples, seed, jobs) if law else None
    windows = None
    if window_samples:
        windows = worst_over_samples(corner, header_path, netlist, datasheet, folder, window_samples,
                                     seed=seed, jobs=jobs)
    return found, windows
