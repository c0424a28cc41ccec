import math
from dataclasses import dataclass
from pathlib import Path

from orcanary.characterise import bench, settle, window

# GRIDS
# Constraints are searched at the ends and the middle of the delay tables' slews, so OpenSTA never extrapolates.
CONSTRAINT_SLEWS_NS = (bench.SLEWS_NS[0], bench.SLEWS_NS[2], bench.SLEWS_NS[-1])
PULSE_SLEW_NS = bench.SLEWS_NS[2]
SEARCH_LOAD_PF = bench.LOADS_PF[0]
OTHER_LOAD_PF = 0.001  # an output that is not being measured
DATA_RAMP_NS = 0.01 / bench.SLEW_SHARE  # D edges that set a state, and CLK edges of the state runs

# SEARCH
RESOLUTION_PS = 1
FIRST_WIDTH_PS = 1024  # bracket of the first grid point of a search
NEXT_WIDTH_PS = 64  # bracket around the previous grid point's edge
SHIFTS = 8  # times a bracket may move by its own width to hold the edge
MAX_STEP_PS = 20  # searches, which read levels and one crossing
TABLE_STEP_PS = 10  # tables: against a 2 ps reference, errff_1's ERR fall slew read 0.8 ps long, and 3.3 ps at 20 ps
SETTLE_NS = 3.0  # table runs: time for an output to settle, plus SETTLE_NS_PER_PF times its load
SETTLE_NS_PER_PF = 60.0
PUSH_OUT = 1.1  # a probe passes while Q is at most 10 % later than far from the edge

# RESTART
# A search step starts at T0 from the state that a settling run of its history left, where the history ends at
# least the flop's quiet time before T0 and T0 comes before the capture edge and the step's own moving edge.
LEAD_NS = 0.02  # least time from T0 to the next edge of a restarted step
QUIET_WINDOW_NS = 0.5
QUIET_SHARE = 0.05  # largest move of any node in the last QUIET_WINDOW_NS before T0, share of VDD

# LEAKAGE
LEAK_STEP_S = 1e-6
LEAK_STOP_S = 1e-3
LEAK_WINDOWS_S = (5e-4, 8e-4)  # starts of two averages that end at LEAK_STOP_S
STATE_LEVEL = 0.1  # share of VDD within which an output shows the state a leakage run set


@dataclass(frozen=True)
class Flop:
    """A flip-flop with its test timing, in ns: CLK high and low time in searches and in table runs, where
    outputs are read after the capture edge, and when the shadow latch has closed after CLK rises."""

    cell: str
    shadow: bool
    phase_ns: float
    table_phase_ns: float
    sample_ns: float
    closed_ns: float
    start_ps: dict  # first guess of each constraint, which the first aligned bracket holds
    quiet_ns: float = None  # from the last edge of a search's history to its restart; None runs every step in full

    @property
    def outputs(self):
        return ("ERR", "Q") if self.shadow else ("Q",)


# errff_1's shadow latch closes on the delayed clock, about 2 ns after CLK at tt and 3 ns at ss, so its hold
# is that late, and every read waits for the latch. Its delayed clock also ends the history of a search, about
# 4 ns after CLK falls at ss.
FLOPS = {
    "dff_1": Flop("dff_1", False, 2.0, 2.0, 1.5, 0.5, {"setup": 0, "hold": 0, "pulse_high": 0, "pulse_low": 0}, 1.3),
    "errff_1": Flop("errff_1", True, 6.0, 4.0, 5.0, 3.3,
                    {"setup": 0, "hold": 2048, "pulse_high": 0, "pulse_low": 1024}, 4.5),
}

PARTS = ("tables", "constraints")
KINDS = ("setup", "hold")
PULSES = ("pulse_high", "pulse_low")
DIRECTIONS = ("rise", "fall")


def grid_walk(size=3):
    """Grid points in a snake, so that each follows a neighbour: (clock slew index, data slew index)."""
    walk = []
    for i in range(size):
        columns = range(size) if i % 2 == 0 else reversed(range(size))
        walk += [(i, j) for j in columns]
    return walk


def s(nanoseconds):
    return f"{nanoseconds * 1e-9:.6e}"


# WAVEFORMS
class Wave:
    """A piecewise-linear source made of straight ramps, each placed by its 50 % point in ns.

    One ramp may stand at `base + sign * x` ps, where x is the ngspice variable of a search.
    """

    def __init__(self, level):
        self.start = level
        self.ramps = []

    def to(self, level, middle, ramp, sign=0):
        self.ramps.append((level, middle, ramp, sign))
        return self

    def points(self):
        """PWL pairs, a time being seconds as text or the value of an ngspice vector ($&name)."""
        pairs = [("0", self.start)]
        level = self.start
        for index, (new, middle, ramp, sign) in enumerate(self.ramps):
            if sign:
                pairs += [(f"$&ta{index}", level), (f"$&tb{index}", new)]
            else:
                pairs += [(s(middle - ramp / 2), level), (s(middle + ramp / 2), new)]
            level = new
        pairs.append(("1", level))
        return pairs

    def lets(self, variable):
        """Control lines that place the moving ramp for the value of `variable` in ps."""
        lines = []
        for index, (_, middle, ramp, sign) in enumerate(self.ramps):
            if sign:
                lines += [f"let ta{index} = {s(middle - ramp / 2)} + {sign} * ${variable} * 1e-12",
                          f"let tb{index} = ta{index} + {s(ramp)}"]
        return lines

    def alter(self, source, variable=None):
        lines = self.lets(variable) if variable else []
        text = " ".join(f"{time} {level:g}" for time, level in self.points())
        return lines + [f"alter @{source}[pwl] = [ {text} ]"]

    def moving(self):
        """Start of the moving ramp in ns, as (base, sign) for base + sign * x / 1000, or None."""
        found = [(middle - ramp / 2, sign) for _, middle, ramp, sign in self.ramps if sign]
        return found[0] if found else None

    def split(self, time):
        """The fixed ramps that end by `time` ns, and the rest as a wave that starts at `time`.

        Every later fixed ramp must start at least LEAD_NS after `time`; a moving ramp is the caller's to place.
        """
        history, later = Wave(self.start), []
        for new, middle, ramp, sign in self.ramps:
            if not later and not sign and middle + ramp / 2 <= time:
                history.ramps.append((new, middle, ramp, sign))
            elif not sign and middle - ramp / 2 < time + LEAD_NS:
                raise ValueError(f"a ramp from {middle - ramp / 2:g} to {middle + ramp / 2:g} ns is too close to a "
                                 f"restart at {time:g} ns")
            else:
                later.append((new, middle - time, ramp, sign))
        rest = Wave(history.ramps[-1][0] if history.ramps else self.start)
        rest.ramps = later
        return history, rest


class Session:
    """One ngspice session of a flop at a corner: the cell, its sources and loads, and the control lines."""

    def __init__(self, flop, corner, netlist, header):
        self.flop = flop
        self.corner = corner
        self.vdd = float(corner["vdd"])
        self.netlist = Path(netlist)
        self.ports = bench.subckt_ports(self.netlist, flop.cell)
        expected = {"CLK", "D", *flop.outputs, *bench.SUPPLIES}
        if set(self.ports) != expected:
            raise ValueError(f"{self.netlist}: .subckt {flop.cell} has ports {' '.join(self.ports)}, "
                             f"expected {' '.join(sorted(expected))}")
        self.header = Path(header)
        self.lines = [
            f"* {flop.cell} sequential characterisation at {corner['name']}",
            f'.include "{self.header.resolve()}"',
            f'.include "{self.netlist.resolve()}"',
            f"xdut {' '.join(port.lower() for port in self.ports)} {flop.cell}",
        ]
        for port in self.ports:
            if port in bench.SUPPLIES:
                level = self.vdd if bench.SUPPLIES[port] == "vdd" else 0
                self.lines.append(f"v{port.lower()} {port.lower()} 0 {level}")
        self.lines += ["vclk clk 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)"]
        self.lines += [f"cload_{pin.lower()} {pin.lower()} 0 {OTHER_LOAD_PF}p" for pin in flop.outputs]
        self.nodes = {pin: pin.lower() for pin in flop.outputs}  # outputs that a probe reads, by pin
        self.driven = ["clk", "d"] + [port.lower() for port in self.ports if port in bench.SUPPLIES]
        self.full = None  # ngspice's number of this circuit where restarted copies are loaded too
        self.control = []

    def level(self, high):
        return self.vdd if high else 0.0

    def loads(self, measured=None, load=None):
        return [f"alter cload_{pin.lower()} = {(load if pin == measured else OTHER_LOAD_PF)}p"
                for pin in self.flop.outputs]

    def tran(self, stop_ns, step_ps=MAX_STEP_PS):
        return f"tran 1p {s(stop_ns)} 0 {step_ps}p"

    def text(self):
        return "\n".join(self.lines + bench.CONTROL + self.control
                         + ['echo "done"', ".endc", ".end"]) + "\n"


# TIMELINES
# Every run starts with CLK low and a first edge that stores a known value. Times are 50 % points in ns.
FIRST_NS = 0.5


@dataclass
class Probe:
    """One kind of probe: the CLK and D of a run, the x in ps of a run far from the edge, and what passes."""

    wave: Wave
    data: Wave
    expected: bool  # Q's level after the capture edge
    capture: float  # the capture edge, ns
    clock_ramp: float
    sample: float  # where the outputs are read, ns
    reference: float  # x of the reference run, ps

    def restart(self, flop):
        """T0 in ns and the CLK and D before it, or None where the history is still moving at the capture edge."""
        if flop.quiet_ns is None:
            return None
        active = self.capture - self.clock_ramp / 2
        ends = [middle + ramp / 2 for wave in (self.wave, self.data) for _, middle, ramp, sign in wave.ramps
                if not sign and middle - ramp / 2 < active]
        time = max(ends) + flop.quiet_ns
        if time + LEAD_NS > active:
            return None
        return time, self.wave.split(time)[0], self.data.split(time)[0]

    def shifted(self, time):
        """The same probe from `time` ns on, its moving edge assumed later."""
        return Probe(self.wave.split(time)[1], self.data.split(time)[1], self.expected, self.capture - time,
                     self.clock_ramp, self.sample - time, self.reference)


def constraint_run(flop, vdd, kind, direction, clock_ramp, data_ramp):
    """CLK and D of one probe of a setup or hold search, and the output levels that pass it."""
    phase = flop.phase_ns
    capture = FIRST_NS + 2 * phase
    new = direction == "rise"
    if kind == "setup":
        # Q holds the old value; D moves to the new one x ps before the capture edge.
        data = Wave(vdd * (not new)).to(vdd * new, capture, data_ramp, sign=-1)
        expected, reference = new, phase * 1000
    else:
        # Q holds the new value, D moves back to the old one while CLK is low, the capture edge stores it,
        # and D moves to the new value x ps after the capture edge.
        data = Wave(vdd * new).to(vdd * (not new), FIRST_NS + phase, data_ramp)
        data.to(vdd * new, capture, data_ramp, sign=1)
        expected, reference = not new, 1e6
    wave = Wave(0.0).to(vdd, FIRST_NS, DATA_RAMP_NS).to(0, FIRST_NS + phase, DATA_RAMP_NS)
    wave.to(vdd, capture, clock_ramp).to(0, capture + phase, clock_ramp)
    return Probe(wave, data, expected, capture, clock_ramp, capture + flop.sample_ns, reference)


def pulse_run(flop, vdd, kind, ramp):
    """CLK and D of one probe of a pulse-width search: Q must take the new D across a pulse x ps wide."""
    phase = flop.phase_ns
    capture = FIRST_NS + 2 * phase
    if kind == "pulse_high":
        # D rises while CLK is low; CLK falls x ps after the capture edge.
        data = Wave(0.0).to(vdd, FIRST_NS + phase, DATA_RAMP_NS)
        wave = Wave(0.0).to(vdd, FIRST_NS, DATA_RAMP_NS).to(0, FIRST_NS + phase, DATA_RAMP_NS)
        wave.to(vdd, capture, ramp).to(0, capture, ramp, sign=1)
    else:
        # CLK stays high from the first edge; D rises while it is high; CLK falls x ps before the capture edge.
        data = Wave(0.0).to(vdd, FIRST_NS + phase - 1.0, DATA_RAMP_NS)
        wave = Wave(0.0).to(vdd, FIRST_NS, DATA_RAMP_NS).to(0, capture, ramp, sign=-1).to(vdd, capture, ramp)
    return Probe(wave, data, True, capture, ramp, capture + flop.sample_ns, phase * 1000 / 2)


def run_lines(session, probe, restart, simulate):
    """`simulate` lines of one run: on a restarted copy where its moving edge comes after T0, else from time 0.

    `restart` is (ngspice circuit number, T0 in ns) or None.
    """
    if restart is None:
        return ([f"setcirc {session.full}"] if session.full else []) + simulate(probe)
    number, time = restart
    base, sign = next(found for found in (probe.wave.moving(), probe.data.moving()) if found)
    return [f"let moves = {s(base)} + {sign} * $x * 1e-12", f"if moves ge {s(time + LEAD_NS)}", f"setcirc {number}",
            *simulate(probe.shifted(time)), "else", f"setcirc {session.full}", *simulate(probe), "end"]


def probe_lines(session, probe, restart=None):
    """Run one probe at the ps value in $x and set $ok to 1 when the outputs hold what the model says.

    Q must cross half VDD toward its new level within PUSH_OUT times $tref, its delay in the reference run,
    and every output must hold its level at the sample time.
    """
    half = session.vdd / 2

    def simulate(run):
        lines = run.wave.alter("vclk", "x") + run.data.alter("vd", "x") + [session.tran(run.sample + 0.05)]
        lines += [f"let late = {s(run.capture)} + {PUSH_OUT} * $tref * 1e-9",
                  f"meas tran v_late find v({session.nodes['Q']}) at=$&late"]
        lines += [f"meas tran v_{pin.lower()} find v({node}) at={s(run.sample)}" for pin, node in session.nodes.items()]
        return lines

    checks = [f"v_late {'gt' if probe.expected else 'lt'} {half}"]
    for pin in session.nodes:
        high = probe.expected if pin == "Q" else False
        checks.append(f"v_{pin.lower()} {'gt' if high else 'lt'} {half}")
    return run_lines(session, probe, restart, simulate) + [
        "set ok = 0", f"if {' and '.join(checks)}", "set ok = 1", "end", "destroy all"]


def reference_lines(session, probe, tag, restart=None):
    """The reference run: Q's delay from the capture edge with the moving edge far away, into $tref."""
    half = session.vdd / 2
    edge = "rise" if probe.expected else "fall"

    def simulate(run):
        td = s(max(run.capture - run.clock_ramp, 0.0))
        return run.wave.alter("vclk", "x") + run.data.alter("vd", "x") + [
            session.tran(run.sample + 0.05),
            f"meas tran tref trig v(clk) val={half} td={td} rise=1 targ v({session.nodes['Q']}) val={half} "
            f"td={td} {edge}=1"]

    return [f"set x = {probe.reference:g}"] + run_lines(session, probe, restart, simulate) + [
        "let tref = tref * 1e9", "set tref = $&tref", f'echo "reference {tag} $tref"', "destroy all"]


def search_lines(session, tag, run, first, width, restart=None):
    """A bisection of one edge between an aligned bracket that holds it: the least passing x, in ps.

    The bracket is `width` ps wide and aligned to its width, so the last bracket is the same 1 ps cell from any
    start. When both ends pass or both fail the bracket moves by its width, at most SHIFTS times.
    ngspice prints every probe; the edge is recomputed from them.
    """
    steps = int(math.log2(width / RESOLUTION_PS))
    probe = probe_lines(session, run, restart)
    lines = reference_lines(session, run, tag, restart) + [
        f"let lo = {width} * floor({first} / {width})", "set lo = $&lo", f"let hi = $lo + {width}", "set hi = $&hi"]
    for end in ("lo", "hi"):
        lines += [f"set x = ${end}"] + probe + [f"set ok{end} = $ok", f'echo "end {tag} $x $ok"']
    lines += [
        "set shifts = 0",
        f"while $shifts lt {SHIFTS}",
        "if $oklo eq 1",
        "set hi = $lo", f"let lo = $lo - {width}", "set lo = $&lo", "set x = $lo",
        *probe, "set oklo = $ok", f'echo "end {tag} $x $ok"',
        "else",
        "if $okhi eq 0",
        "set lo = $hi", f"let hi = $hi + {width}", "set hi = $&hi", "set x = $hi",
        *probe, "set okhi = $ok", f'echo "end {tag} $x $ok"',
        "else",
        "break",
        "end",
        "end",
        "let shifts = $shifts + 1",
        "set shifts = $&shifts",
        "end",
        "set found = 1",
        "if $oklo eq 1", "set found = 0", "end",
        "if $okhi eq 0", "set found = 0", "end",
        "if $found eq 1",
    ]
    for _ in range(steps):
        lines += ["let x = ($lo + $hi) / 2", "set x = $&x"] + probe + [
            f'echo "probe {tag} $x $ok"', "if $ok eq 1", "set hi = $x", "else", "set lo = $x", "end"]
    lines += [f'echo "edge {tag} $hi"', "set previous = $hi", "else", f'echo "nobracket {tag} $lo $hi"', "end"]
    return lines


# TABLE RUNS
@dataclass
class Event:
    """One output edge that a table run measures: what triggers it and the window of its energy, in ns."""

    name: str  # e.g. clk_q
    trigger: str  # clk or d
    trigger_edge: str  # rise or fall
    output: str  # pin that moves
    output_edge: str
    start: float  # 50 % point of the trigger
    end: float  # end of the energy window


def table_run(flop, vdd, family, ramp, load, side=0):
    """CLK, D and the measured output edges of one table run of a family of arcs."""
    phase = max(flop.table_phase_ns, ramp + SETTLE_NS + SETTLE_NS_PER_PF * load)
    if family in ("clk_err", "clk_fall_err"):
        # ERR moves only once the shadow latch has opened on the delayed clock
        phase += flop.closed_ns
    first, second, third = FIRST_NS, FIRST_NS + 2 * phase, FIRST_NS + 4 * phase
    if family in ("clk_q", "clk_err"):
        # D rises and falls while CLK is low, so the second and third edges move Q up and down.
        wave = clock_wave(vdd, ramp, [first, second, third], phase)
        data = Wave(0.0).to(vdd, first + phase, DATA_RAMP_NS).to(0, second + phase, DATA_RAMP_NS)
        output = "Q" if family == "clk_q" else "ERR"
        edges = ("rise", "fall") if family == "clk_q" else ("fall", "fall")
        events = [Event(family, "clk", "rise", output, edges[0], second, second + phase - ramp),
                  Event(family, "clk", "rise", output, edges[1], third, third + phase - ramp)]
        return wave, data, events, third + phase - ramp
    if family == "clk_fall_err":
        # D moves after the shadow latch has closed; the next CLK fall opens it and ERR rises.
        late = flop.closed_ns
        wave = clock_wave(vdd, ramp, [first, second], phase)
        data = Wave(0.0).to(vdd, first + late, DATA_RAMP_NS).to(0, second + ramp / 2 + late, DATA_RAMP_NS)
        events = [Event(family, "clk", "fall", "ERR", "rise", first + phase, second),
                  Event(family, "clk", "fall", "ERR", "rise", second + phase, second + 2 * phase)]
        return wave, data, events, second + 2 * phase
    if family == "d_err":
        # Q holds `side`; CLK stays low with the shadow latch open, and ERR follows D.
        half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
        wave = Wave(0.0).to(vdd, first, DATA_RAMP_NS).to(0, first + phase, DATA_RAMP_NS)
        begin = first + 2 * phase
        data = Wave(vdd * side).to(vdd * (not side), begin, ramp).to(vdd * side, begin + half, ramp)
        first_edge, second_edge = ("rise", "fall") if not side else ("fall", "rise")
        events = [Event(f"{family}_{side}", "d", first_edge, "ERR", "rise", begin, begin + half - ramp / 2),
                  Event(f"{family}_{side}", "d", second_edge, "ERR", "fall", begin + half, begin + 2 * half)]
        return wave, data, events, begin + 2 * half
    raise ValueError(f"no table family {family}")


def clock_wave(vdd, ramp, rises, phase):
    """CLK pulses one phase wide; the first, which only stores a state, has a sharp edge."""
    wave = Wave(0.0)
    for number, rise in enumerate(rises):
        edge = DATA_RAMP_NS if number == 0 else ramp
        wave.to(vdd, rise, edge).to(0, rise + phase, edge)
    return wave


def pin_run(flop, vdd, pin, ramp):
    """A run in which CLK or D moves and no output does, for the pin's own energy and capacitance."""
    phase = max(flop.table_phase_ns, ramp + SETTLE_NS)
    if pin == "CLK":
        wave = clock_wave(vdd, ramp, [FIRST_NS, FIRST_NS + 2 * phase], phase)
        data = Wave(0.0)
        windows = [(FIRST_NS + 2 * phase, FIRST_NS + 3 * phase - ramp),
                   (FIRST_NS + 3 * phase, FIRST_NS + 4 * phase - ramp)]
        return wave, data, "clk", windows, FIRST_NS + 4 * phase - ramp
    # CLK stays high from the first edge, and D moves only once the delayed clock has settled, so that none of
    # its energy is counted as D's.
    late = flop.closed_ns + SETTLE_NS
    gap = max(3.0, ramp + 2.0)
    wave = Wave(0.0).to(vdd, FIRST_NS, DATA_RAMP_NS)
    data = Wave(0.0).to(vdd, FIRST_NS + late, ramp).to(0, FIRST_NS + late + gap, ramp)
    windows = [(FIRST_NS + late, FIRST_NS + late + gap - ramp / 2),
               (FIRST_NS + late + gap, FIRST_NS + late + 2 * gap)]
    return wave, data, "d", windows, FIRST_NS + late + 2 * gap


def leakage_states(flop):
    """Every state a static vector can hold, as {pin: level} with the stored values that set it."""
    states = []
    for clk in (0, 1):
        for q in (0, 1):
            for data in (0, 1):
                if not flop.shadow:
                    states.append({"CLK": clk, "D": data, "Q": q})
                elif clk == 0:
                    states.append({"CLK": 0, "D": data, "Q": q, "ERR": q ^ data, "S": data})
                else:
                    for shadow in (0, 1):
                        states.append({"CLK": 1, "D": data, "Q": q, "ERR": q ^ shadow, "S": shadow})
    return states


def leakage_run(flop, vdd, state):
    """CLK and D that leave the flop in `state`: the first edge stores Q, D moves inside the window for S,
    and D settles to its level while CLK is high after the window, or after CLK has fallen."""
    phase = flop.phase_ns
    q = state["Q"]
    data = Wave(vdd * q)
    wave = Wave(0.0).to(vdd, FIRST_NS, DATA_RAMP_NS)
    if state["CLK"]:
        if flop.shadow and state["S"] != q:
            data.to(vdd * state["S"], FIRST_NS + 1.0, DATA_RAMP_NS)
        last = FIRST_NS + flop.closed_ns
        data.to(vdd * state["D"], last, DATA_RAMP_NS)
    else:
        wave.to(0, FIRST_NS + phase, DATA_RAMP_NS)
        last = FIRST_NS + phase + (flop.sample_ns if flop.shadow else 0.5)
        data.to(vdd * state["D"], last, DATA_RAMP_NS)
    return wave, data, last


def families(flop):
    return ["clk_q", "clk_err", "clk_fall_err", "d_err"] if flop.shadow else ["clk_q"]


# DECKS
def event_lines(session, event, ramp, index):
    vdd = session.vdd
    half = vdd / 2
    low, high = (0.2 * vdd, 0.8 * vdd) if event.output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    td = s(max(event.start - ramp, 0.0))
    pin, trigger = event.output.lower(), event.trigger
    tag = f"{index}"
    return [
        f"meas tran d{tag} trig v({trigger}) val={half} td={td} {event.trigger_edge}=1 "
        f"targ v({pin}) val={half} td={td} {event.output_edge}=1",
        f"meas tran s{tag} trig v({pin}) val={low} td={td} {event.output_edge}=1 "
        f"targ v({pin}) val={high} td={td} {event.output_edge}=1",
        f"meas tran e{tag} integ i(vvpwr) from={s(event.start - ramp / 2)} to={s(event.end)}",
        f"meas tran b{tag} integ i(vvpb) from={s(event.start - ramp / 2)} to={s(event.end)}",
        f"meas tran v{tag} find v({pin}) at={s(event.end - 0.001)}",
    ], [f"$&{name}{tag}" for name in "dsebv"]


def tables_deck(session):
    flop, vdd = session.flop, session.vdd
    control = session.control

    # ARCS
    for family in families(flop):
        sides = (0, 1) if family == "d_err" else (0,)
        measured = "Q" if family == "clk_q" else "ERR"
        for side in sides:
            for i, slew in enumerate(bench.SLEWS_NS):
                ramp = slew / bench.SLEW_SHARE
                for j, load in enumerate(bench.LOADS_PF):
                    wave, data, events, stop = table_run(flop, vdd, family, ramp, load, side)
                    control += session.loads(measured, load) + wave.alter("vclk") + data.alter("vd")
                    control.append(session.tran(stop, TABLE_STEP_PS))
                    fields = []
                    for index, event in enumerate(events):
                        lines, values = event_lines(session, event, ramp, index)
                        control += lines
                        fields += values
                    control += [f'echo "arc {family} {side} {i} {j} {" ".join(fields)}"', "destroy all"]

    # PIN ENERGY AND CAPACITANCE
    control += session.loads()
    for pin in ("CLK", "D"):
        for i, slew in enumerate(bench.SLEWS_NS):
            ramp = slew / bench.SLEW_SHARE
            wave, data, source, windows, stop = pin_run(flop, vdd, pin, ramp)
            control += wave.alter("vclk") + data.alter("vd") + [session.tran(stop, TABLE_STEP_PS)]
            fields = []
            for k, (start, end) in enumerate(windows):
                window_text = f"from={s(start - ramp / 2)} to={s(end)}"
                control += [f"meas tran e{k} integ i(vvpwr) {window_text}", f"meas tran b{k} integ i(vvpb) {window_text}",
                            f"meas tran q{k} integ i(v{source}) {window_text}"]
                fields += [f"$&e{k}", f"$&b{k}", f"$&q{k}"]
            control += [f'echo "pin {pin} {i} {" ".join(fields)}"', "destroy all"]

    # LEAKAGE
    # A stored state settles over hundreds of microseconds, because some nodes charge through off devices only.
    # Each state is held to 1 ms with large steps, averaged over two windows, and solved at two gmin values.
    control.append(f"save i(vvpwr) i(vvpb) {' '.join(f'v({pin.lower()})' for pin in flop.outputs)}")
    for number, state in enumerate(leakage_states(flop)):
        wave, data, last = leakage_run(flop, vdd, state)
        control += wave.alter("vclk") + data.alter("vd")
        for gmin in (bench.LEAK_GMIN, bench.LEAK_CHECK_GMIN):
            control += [f"option gmin={gmin} abstol={gmin}", f"tran {LEAK_STEP_S:g} {LEAK_STOP_S:g}"]
            fields = []
            for k, start in enumerate(LEAK_WINDOWS_S):
                control += [f"meas tran p{k} avg i(vvpwr) from={start:g} to={LEAK_STOP_S:g}",
                            f"meas tran n{k} avg i(vvpb) from={start:g} to={LEAK_STOP_S:g}",
                            f"let leak{k} = -(p{k} + n{k}) * {vdd}"]
                fields.append(f"$&leak{k}")
            for pin in flop.outputs:
                control.append(f"meas tran o_{pin.lower()} find v({pin.lower()}) at={LEAK_STOP_S:g}")
                fields.append(f"$&o_{pin.lower()}")
            control += [f'echo "leak {number} {gmin:g} {" ".join(fields)}"', "destroy all"]
    control.append(f"option gmin={bench.DEFAULT_GMIN} abstol={bench.DEFAULT_GMIN}")
    return session.text()


def searches(flop, vdd):
    """(tag, probe, first, width) of every search in session order; a first of $previous chains the grid walk."""
    for kind in KINDS:
        for direction in DIRECTIONS:
            start = flop.start_ps[kind]
            for number, (i, j) in enumerate(grid_walk(len(CONSTRAINT_SLEWS_NS))):
                clock_ramp = CONSTRAINT_SLEWS_NS[i] / bench.SLEW_SHARE
                data_ramp = CONSTRAINT_SLEWS_NS[j] / bench.SLEW_SHARE
                run = constraint_run(flop, vdd, kind, direction, clock_ramp, data_ramp)
                first, width = (start, FIRST_WIDTH_PS) if number == 0 else ("$previous", NEXT_WIDTH_PS)
                yield f"{kind}_{direction}_{i}_{j}", run, first, width
    for kind in PULSES:
        yield kind, pulse_run(flop, vdd, kind, PULSE_SLEW_NS / bench.SLEW_SHARE), flop.start_ps[kind], FIRST_WIDTH_PS


def restart_plan(flop, vdd):
    """The histories that searches restart from, as (T0, CLK, D), and the index of each search's history by tag."""
    histories, keys, uses = [], [], {}
    for tag, run, _, _ in searches(flop, vdd):
        found = run.restart(flop)
        if found is None:
            continue
        key = (found[0], tuple(found[1].points()), tuple(found[2].points()))
        if key not in keys:
            keys.append(key)
            histories.append(found)
        uses[tag] = keys.index(key)
    return histories, uses


def settle_deck(session, histories):
    """Every history run to its T0 and written with its last QUIET_WINDOW_NS to settled_<index>.raw."""
    control = session.control
    control += session.loads("Q", SEARCH_LOAD_PF) + ["set filetype=ascii"]
    for index, (time, wave, data) in enumerate(histories):
        control += wave.alter("vclk") + data.alter("vd")
        control += [f"tran 1p {s(time)} {s(time - QUIET_WINDOW_NS)} {MAX_STEP_PS}p", f"write settled_{index}.raw all",
                    "destroy all"]
    return session.text()


def restart_circuit(session, history, raw):
    """The session's circuit held at the state that `raw` ends on, for steps that restart at the history's T0.

    Nodes between off transistors still drift by tens of mV per ns there; a restart starts them where the
    history left them, so only a node that still switches is refused.
    """
    cell, time = session.flop.cell, history[0]
    times, names, voltages = settle.read_history(raw)
    state = dict(zip(names, (float(value) for value in voltages[-1])))
    first = times[0] * 1e9
    moves = [(abs(last - start), node) for node, start, last in zip(names, voltages[0], voltages[-1])
             if "#" not in node]
    if first > time - QUIET_WINDOW_NS + MAX_STEP_PS / 1000:
        raise ValueError(f"{raw}: starts at {first:.3f} ns, after the quiet window before {time:g} ns")
    moved, node = max(moves)
    if moved > QUIET_SHARE * session.vdd:
        raise ValueError(f"{cell}: {node} moves {moved * 1000:.0f} mV in the {QUIET_WINDOW_NS:g} ns before a "
                         f"restart at {time:g} ns; the history has not settled")
    return "\n".join([f"* {cell} restarted at {time:g} ns", *session.lines[1:], bench.SOLVER,
                      *settle.ic_lines(state, session.driven), ".end"]) + "\n"


def constraints_deck(session, circuits=()):
    """Every search; `circuits` are the restarted copies, one file for each history of restart_plan in its order."""
    flop, vdd = session.flop, session.vdd
    histories, uses = restart_plan(flop, vdd) if circuits else ([], {})
    if len(circuits) != len(histories):
        raise ValueError(f"{flop.cell}: {len(circuits)} restarted circuits for {len(histories)} histories")
    control = session.control
    loads = session.loads("Q", SEARCH_LOAD_PF)
    # ngspice numbers its circuits from the last one loaded, so the session's own becomes the highest
    for path in circuits:
        control += [f"source {Path(path).resolve()}"] + loads
    if circuits:
        session.full = len(circuits) + 1
        control.append(f"setcirc {session.full}")
    control += loads
    for tag, run, first, width in searches(flop, vdd):
        restart = (len(circuits) - uses[tag], histories[uses[tag]][0]) if tag in uses else None
        control += search_lines(session, tag, run, first, width, restart)
    return session.text()


# READING NGSPICE
def output_lines(text, cell):
    """Every echoed line of a finished session, split into words."""
    lines = [line.split() for line in text.splitlines()]
    if ["done"] not in lines:
        raise ValueError(f"{cell}: ngspice output ends before the session finished")
    return [words for words in lines if words]


def number(words, index, cell):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        raise ValueError(f"{cell}: unreadable ngspice line {' '.join(words)!r}") from None


def search_order(flop):
    """(tag, first, width) of every search in session order; first is None where the previous edge starts it."""
    order = []
    for kind in KINDS:
        for direction in DIRECTIONS:
            for number_, (i, j) in enumerate(grid_walk(len(CONSTRAINT_SLEWS_NS))):
                first = (flop.start_ps[kind], FIRST_WIDTH_PS) if number_ == 0 else (None, NEXT_WIDTH_PS)
                order.append((f"{kind}_{direction}_{i}_{j}", *first))
    order += [(kind, flop.start_ps[kind], FIRST_WIDTH_PS) for kind in PULSES]
    return order


def describe(tag):
    words = tag.split("_")
    if words[0] == "pulse":
        return f"the least CLK {words[1]} pulse"
    kind, direction, i, j = words
    return (f"{kind} of {'rising' if direction == 'rise' else 'falling'} D at CLK slew "
            f"{CONSTRAINT_SLEWS_NS[int(i)] * 1000:g} ps, D slew {CONSTRAINT_SLEWS_NS[int(j)] * 1000:g} ps")


def replay(cell, tag, first, width, printed):
    """The edge of one search from the probes ngspice printed, checked step by step against the bisection."""
    probes = iter(printed)

    def take(kind, x):
        try:
            got_kind, got_x, ok = next(probes)
        except StopIteration:
            raise ValueError(f"{cell}: the search of {describe(tag)} stops early in the ngspice output") from None
        if got_kind != kind or abs(got_x - x) > window.PRINTED_PS:
            raise ValueError(f"{cell}: {describe(tag)}: ngspice printed a {got_kind} at {got_x:g} ps where the "
                             f"search stands at a {kind} at {x:g} ps")
        if ok not in (0, 1):
            raise ValueError(f"{cell}: {describe(tag)}: a probe result of {ok:g}")
        return ok == 1

    low = width * math.floor(first / width)
    high = low + width
    low_ok, high_ok = take("end", low), take("end", high)
    for _ in range(SHIFTS):
        if low_ok:
            high, low = low, low - width
            low_ok = take("end", low)
        elif not high_ok:
            low, high = high, high + width
            high_ok = take("end", high)
        else:
            break
    if low_ok or not high_ok:
        raise ValueError(f"{cell}: {describe(tag)}: no edge between {low:g} and {high:g} ps; both ends "
                         f"{'pass' if low_ok else 'fail'} after {SHIFTS} moves of the bracket")
    for _ in range(int(math.log2(width / RESOLUTION_PS))):
        middle = (low + high) / 2
        if take("probe", middle):
            high = middle
        else:
            low = middle
    if next(probes, None) is not None:
        raise ValueError(f"{cell}: {describe(tag)}: more probes than the search makes")
    return high


def read_constraints(text, flop):
    """Setup and hold tables in ns, [clock slew][data slew], and the least pulse widths in ns."""
    cell = flop.cell
    printed, edges, references = {}, {}, {}
    for words in output_lines(text, cell):
        if words[0] in ("end", "probe"):
            if len(words) != 4:
                raise ValueError(f"{cell}: unreadable ngspice line {' '.join(words)!r}")
            printed.setdefault(words[1], []).append((words[0], number(words, 2, cell), number(words, 3, cell)))
        elif words[0] == "edge":
            edges[words[1]] = number(words, 2, cell)
        elif words[0] == "reference":
            references[words[1]] = number(words, 2, cell)
        elif words[0] == "nobracket":
            printed.setdefault(words[1], [])
    found = {}
    previous = None
    for tag, first, width in search_order(flop):
        if tag not in references:
            raise ValueError(f"{cell}: {describe(tag)}: no reference delay in the ngspice output")
        start = previous if first is None else first
        found[tag] = previous = replay(cell, tag, start, width, printed.get(tag, []))
        if tag not in edges or abs(edges[tag] - found[tag]) > window.PRINTED_PS:
            raise ValueError(f"{cell}: {describe(tag)}: ngspice put the edge at {edges.get(tag)} ps, "
                             f"its probes at {found[tag]:g} ps")
    size = len(CONSTRAINT_SLEWS_NS)
    tables = {}
    for kind in KINDS:
        tables[f"{kind}_rising"] = {
            direction: [[found[f"{kind}_{direction}_{i}_{j}"] / 1000 for j in range(size)] for i in range(size)]
            for direction in DIRECTIONS}
    return {"slews_ns": list(CONSTRAINT_SLEWS_NS), "tables": tables,
            "pulse_width_ns": {"high": found["pulse_high"] / 1000, "low": found["pulse_low"] / 1000},
            "pulse_slew_ns": PULSE_SLEW_NS}


EVENT_FIELDS = ("delay", "slew", "supply", "body", "final")


def read_tables(text, flop):
    """Arc points, pin energies and charges, and leakage from the tables session."""
    cell = flop.cell
    points, pins, leak = {}, {}, {}
    for words in output_lines(text, cell):
        if words[0] == "arc":
            if len(words) != 5 + 2 * len(EVENT_FIELDS):
                raise ValueError(f"{cell}: unreadable ngspice line {' '.join(words)!r}; a measure failed")
            key = (words[1], int(number(words, 2, cell)), int(number(words, 3, cell)), int(number(words, 4, cell)))
            values = [number(words, k, cell) for k in range(5, len(words))]
            points[key] = [dict(zip(EVENT_FIELDS, values[:5])), dict(zip(EVENT_FIELDS, values[5:]))]
        elif words[0] == "pin":
            if len(words) != 9:
                raise ValueError(f"{cell}: unreadable ngspice line {' '.join(words)!r}; a measure failed")
            pins[(words[1], int(number(words, 2, cell)))] = [number(words, k, cell) for k in range(3, 9)]
        elif words[0] == "leak":
            if len(words) != 5 + len(flop.outputs):
                raise ValueError(f"{cell}: unreadable ngspice line {' '.join(words)!r}; a measure failed")
            key = (int(number(words, 1, cell)), number(words, 2, cell))
            leak[key] = [number(words, k, cell) for k in range(3, len(words))]
    return points, pins, leak


def leakage(flop, vdd, leak):
    """Leakage of every state in W, checked for settling, for gmin and for the state it was meant to hold."""
    values = []
    for number_, state in enumerate(leakage_states(flop)):
        runs = [leak.get((number_, gmin)) for gmin in (bench.LEAK_GMIN, bench.LEAK_CHECK_GMIN)]
        if None in runs:
            raise ValueError(f"{flop.cell}: leakage of state {number_} is missing from the ngspice output")
        (early, late, *levels), (_, check, *_) = runs
        for what, other in (("still settling", early), (f"moves with gmin ({bench.LEAK_CHECK_GMIN:g} S)", check)):
            if abs(late - other) > bench.LEAK_MOVE * abs(late):
                raise ValueError(f"{flop.cell}: leakage of {state_text(state)} is {what}: {other:.4g} W against "
                                 f"{late:.4g} W")
        for pin, level in zip(flop.outputs, levels):
            if abs(level - vdd * state[pin]) > STATE_LEVEL * vdd:
                raise ValueError(f"{flop.cell}: the run for {state_text(state)} left {pin} at {level:.3f} V")
        values.append({"when": state_text(state), "value": late * 1e9})
    return values


def state_text(state):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in ("CLK", "D", "Q", "ERR") if pin in state)


FAMILIES = {
    # family: (output, related pin, timing type, sense)
    "clk_q": ("Q", "CLK", "rising_edge", "non_unate"),
    "clk_err": ("ERR", "CLK", "rising_edge", "non_unate"),
    "clk_fall_err": ("ERR", "CLK", "falling_edge", "non_unate"),
    "d_err_0": ("ERR", "D", "combinational", "positive_unate"),
    "d_err_1": ("ERR", "D", "combinational", "negative_unate"),
}
WHEN = {"d_err_0": "!CLK&!Q", "d_err_1": "!CLK&Q"}


def arc_tables(flop, vdd, points, leak_w, family, side):
    """Delay, slew and energy tables of one family, by output edge, [slew][load] in ns and pJ."""
    tables = {}
    for i, slew in enumerate(bench.SLEWS_NS):
        for j, load in enumerate(bench.LOADS_PF):
            key = (family, side, i, j)
            if key not in points:
                raise ValueError(f"{flop.cell}: point {family} {side} {i} {j} is missing from the ngspice output")
            ramp = slew / bench.SLEW_SHARE
            _, _, events, _ = table_run(flop, vdd, family, ramp, load, side)
            for event, point in zip(events, points[key]):
                rail = vdd if event.output_edge == "rise" else 0.0
                if abs(point["final"] - rail) > bench.SETTLED * vdd:
                    raise ValueError(f"{flop.cell}: {event.output} did not settle after {event.trigger.upper()} "
                                     f"{event.trigger_edge} at slew {slew} ns, load {load} pF "
                                     f"({point['final']:.3f} V)")
                window_s = (event.end - event.start + ramp / 2) * 1e-9
                supplied = -(point["supply"] + point["body"]) * vdd
                charged = load * 1e-12 * vdd * vdd if event.output_edge == "rise" else 0.0
                values = {"delay": point["delay"] * 1e9, "slew": point["slew"] * 1e9,
                          "energy": (supplied - leak_w * window_s - charged) * 1e12}
                entry = tables.setdefault(event.output_edge, {name: [] for name in values})
                for name in values:
                    while len(entry[name]) <= i:
                        entry[name].append([])
                # Two events of one edge: the point keeps the slower one, with its own slew and energy.
                if len(entry["delay"][i]) == j:
                    for name, value in values.items():
                        entry[name][i].append(value)
                elif values["delay"] > entry["delay"][i][j]:
                    for name, value in values.items():
                        entry[name][i][j] = value
    return tables


def results(flop, corner, netlist, tables_text, constraints_text):
    vdd = float(corner["vdd"])
    points, pins, leak = read_tables(tables_text, flop)
    leakage_nw = leakage(flop, vdd, leak)
    leak_w = sum(state["value"] for state in leakage_nw) / len(leakage_nw) * 1e-9

    arcs = []
    for family, (output, pin, timing_type, sense) in FAMILIES.items():
        if family.startswith(("clk_err", "clk_fall", "d_err")) and not flop.shadow:
            continue
        name, side = (family[:-2], int(family[-1])) if family.startswith("d_err") else (family, 0)
        found = arc_tables(flop, vdd, points, leak_w, name, side)
        arc = {"output": output, "pin": pin, "sense": sense, "timing_type": timing_type}
        if family in WHEN:
            arc["when"] = WHEN[family]
        for edge, entry in found.items():
            arc[f"cell_{edge}"] = entry["delay"]
            arc[f"{edge}_transition"] = entry["slew"]
            arc[f"{edge}_power"] = entry["energy"]
        arcs.append(arc)

    capacitance, pin_power = {}, {}
    middle = len(bench.SLEWS_NS) // 2
    for pin in ("CLK", "D"):
        energy = {"rise": [], "fall": []}
        for i, slew in enumerate(bench.SLEWS_NS):
            if (pin, i) not in pins:
                raise ValueError(f"{flop.cell}: the {pin} energy run at slew {slew} ns is missing")
            supply_r, body_r, charge_r, supply_f, body_f, charge_f = pins[(pin, i)]
            ramp = slew / bench.SLEW_SHARE
            _, _, _, windows, _ = pin_run(flop, vdd, pin, ramp)
            for edge, supply, body, (start, end) in (("rise", supply_r, body_r, windows[0]),
                                                     ("fall", supply_f, body_f, windows[1])):
                window_s = (end - start + ramp / 2) * 1e-9
                energy[edge].append((-(supply + body) * vdd - leak_w * window_s) * 1e12)
            if i == middle:
                capacitance[pin] = {"rise": -charge_r / vdd * 1e12, "fall": charge_f / vdd * 1e12}
        pin_power[pin] = energy

    return {
        "cell": flop.cell,
        "corner": corner["name"],
        "netlist": Path(netlist).as_posix(),
        "slews_ns": list(bench.SLEWS_NS),
        "loads_pf": list(bench.LOADS_PF),
        "capacitance_pf": capacitance,
        "leakage_nw": leakage_nw,
        "arcs": arcs,
        "pin_power": pin_power,
        "constraints": read_constraints(constraints_text, flop),
    }
