import os
import re
import shutil
import subprocess
from pathlib import Path

from orcanary.characterise import function

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_INIT = "sky130A/libs.tech/ngspice/spinit"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SUPPLY_SOURCES = ("vvpwr", "vvpb")

# GRID
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS_PF = (0.0005, 0.002, 0.006, 0.018, 0.05)
SLEW_SHARE = 0.6  # the 20 % to 80 % part of a straight ramp

# TIMING OF ONE POINT
START_NS = 0.1
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 200.0
STEP_PS = 2  # a 0.2 ps reference agreed within 0.5 ps on every delay and slew of inv_1
SETTLED = 0.01  # share of VDD the output may still be from its rail at the end of a half period

# LEAKAGE
# ngspice's default gmin of 1e-12 S conducts 1.8 pA at 1.8 V, sixteen times inv_1's off nfet at tt. Each state
# is solved at 1e-15 S and again at 1e-17 S, and a state that moves between the two is still carried by gmin.
LEAK_GMIN = 1e-15
LEAK_CHECK_GMIN = 1e-17
LEAK_MOVE = 0.1  # largest share by which a state's leakage may move between the two
DEFAULT_GMIN = 1e-12  # ngspice's default gmin and abstol, restored for the transients

FIELDS = ("delay", "slew", "supply", "body", "charge", "final")

# SESSION
# ngspice's KLU solver took 15 to 22 % less CPU time than its default Sparse 1.3 on a flop, a row and ten mismatch
# copies, with the same crossings to 0.02 ps.
SOLVER = ".option klu"
CONTROL = [SOLVER, ".control", "set num_threads=1"]


def subckt_ports(netlist, cell):
    """Port order of the cell's .subckt in a SPICE netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist of {cell} at {netlist}; run signoff extract signoff/orcanary.toml {cell}")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def preamble(title, corner, netlist, cell, ports, models):
    """Title, models, the cell as instance xdut, and its supplies.

    `models` is the corner's header of model files and temperature (window.header_file). ngspice took about 7 CPU s
    to find the same section of the kit's library through .lib.
    """
    vdd = float(corner["vdd"])
    lines = [
        f"* {title}",
        f'.include "{Path(models).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        f"xdut {' '.join(port.lower() for port in ports)} {cell}",
    ]
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{port.lower()} {port.lower()} 0 {vdd if SUPPLIES[port] == 'vdd' else 0}")
    return lines


def half_period_ns(slew, load):
    return slew / SLEW_SHARE + SETTLE_NS + SETTLE_NS_PER_PF * load


class Plan:
    """What one ngspice session of a cell at a corner simulates, and how its lines are read back."""

    def __init__(self, cell, corner, netlist, directions, functions, slews=SLEWS_NS, loads=LOADS_PF):
        self.cell = cell
        self.corner = corner
        self.vdd = float(corner["vdd"])
        self.netlist = Path(netlist)
        self.ports = subckt_ports(netlist, cell)
        self.slews = list(slews)
        self.loads = list(loads)
        self.inputs = sorted(pin for pin, way in directions.items() if way == "INPUT")
        self.outputs = sorted(pin for pin, way in directions.items() if way == "OUTPUT")
        missing = sorted(set(self.inputs + self.outputs) - set(self.ports))
        if missing:
            raise ValueError(f"{netlist}: .subckt {cell} lacks {', '.join(missing)}")
        if not self.outputs:
            raise ValueError(f"{cell} has no output to characterise")
        self.states = function.states(self.inputs)
        self.arcs = []
        for output in self.outputs:
            if output not in functions:
                raise ValueError(f"{cell}: output {output} has no function")
            self.arcs += function.arcs(output, functions[output], self.inputs)
        self.runs = [(arc, side) for arc in self.arcs for side in arc["sides"]]

    @property
    def middle(self):
        """The grid point at the middle of both indexes, where pin capacitance is taken."""
        return len(self.slews) // 2, len(self.loads) // 2

    # DECK
    def deck(self, models):
        vdd = self.vdd
        title = f"{self.cell} characterisation at {self.corner['name']}"
        lines = preamble(title, self.corner, self.netlist, self.cell, self.ports, models)
        for port in self.ports:
            if port not in SUPPLIES and port not in self.inputs + self.outputs:
                raise ValueError(f"{self.netlist}: port {port} of {self.cell} is neither signal nor supply")
        for pin in self.inputs:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1n 1n 1n 2n)")
        for pin in self.outputs:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")

        lines += CONTROL

        # LEAKAGE
        for number, state in enumerate(self.states):
            lines += [self.level(pin, state[pin]) for pin in self.inputs]
            for name, gmin in (("leak", LEAK_GMIN), ("check", LEAK_CHECK_GMIN)):
                lines += [f"option gmin={gmin} abstol={gmin}", "op", f"let power = -(i(vvpwr) + i(vvpb)) * {vdd}",
                          f"set {name} = $&power"]
            lines.append(f'echo "leak {number} $leak $check"')
        lines.append(f"option gmin={DEFAULT_GMIN} abstol={DEFAULT_GMIN}")

        # ARCS
        for number, (arc, side) in enumerate(self.runs):
            lines += [self.level(pin, level) for pin, level in side.items()]
            for i, slew in enumerate(self.slews):
                for j, load in enumerate(self.loads):
                    lines += self.point(number, arc, i, slew, j, load)
        lines += ['echo "done"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def level(self, pin, level):
        value = self.vdd if level else 0
        return f"alter @vin_{pin.lower()}[pulse] = [ {value} {value} 0 1n 1n 1n 2n ]"

    def point(self, number, arc, i, slew, j, load):
        vdd = self.vdd
        pin, output = arc["pin"].lower(), arc["output"].lower()
        ramp = slew / SLEW_SHARE
        half = half_period_ns(slew, load)
        t1, t2 = START_NS, START_NS + half
        t3 = t2 + half
        positive = arc["sense"] == "positive_unate"
        lines = [
            f"alter cload_{output} = {load}p",
            f"alter @vin_{pin}[pulse] = [ 0 {vdd} {t1}n {ramp}n {ramp}n {half - ramp}n {4 * half}n ]",
            f"tran {STEP_PS}p {t3 + 0.01}n",
        ]
        fields = []
        for edge, start, stop in (("rise", t1, t2), ("fall", t2, t3)):
            out_edge = edge if positive else ("fall" if edge == "rise" else "rise")
            low, high = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            tag = edge[0]
            lines += [
                f"meas tran d_{tag} trig v({pin}) val={vdd / 2} {edge}=1 targ v({output}) val={vdd / 2} {out_edge}=1",
                f"meas tran s_{tag} trig v({output}) val={low} {out_edge}=1 targ v({output}) val={high} {out_edge}=1",
                f"meas tran e_{tag} integ i(vvpwr) from={start}n to={stop}n",
                f"meas tran b_{tag} integ i(vvpb) from={start}n to={stop}n",
                f"meas tran q_{tag} integ i(vin_{pin}) from={start}n to={stop}n",
                f"meas tran v_{tag} find v({output}) at={stop - 0.001}n",
            ]
            fields += [f"$&{name}_{tag}" for name in "dsebqv"]
        lines += [f'echo "arc {number} {i} {j} {" ".join(fields)}"', "destroy all"]
        return lines

    # RESULTS
    def read(self, text):
        if "done" not in (line.strip() for line in text.splitlines()):
            raise ValueError(f"{self.cell}: ngspice output ends before the last point")
        leak = {}
        points = {}
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "leak":
                if len(words) != 4:
                    raise ValueError(f"{self.cell}: unreadable ngspice line {line.strip()!r}")
                number, value, check = (self.number(words, k, line) for k in (1, 2, 3))
                if abs(value - check) > LEAK_MOVE * abs(check):
                    raise ValueError(f"{self.cell}: leakage of input state {int(number)} moves from {check:.4g} W at "
                                     f"gmin {LEAK_CHECK_GMIN:g} to {value:.4g} W at {LEAK_GMIN:g}, so gmin carries it")
                leak[int(number)] = value
            elif words[0] == "arc":
                if len(words) != 4 + 2 * len(FIELDS):
                    raise ValueError(f"{self.cell}: unreadable ngspice line {line.strip()!r}; a measure failed")
                key = tuple(int(self.number(words, k, line)) for k in (1, 2, 3))
                values = [self.number(words, k, line) for k in range(4, len(words))]
                points[key] = {"rise": dict(zip(FIELDS, values[:6])), "fall": dict(zip(FIELDS, values[6:]))}
        if sorted(leak) != list(range(len(self.states))):
            raise ValueError(f"{self.cell}: leakage of {len(self.states) - len(leak)} input states is missing")
        expected = {(n, i, j) for n in range(len(self.runs))
                    for i in range(len(self.slews)) for j in range(len(self.loads))}
        if set(points) != expected:
            raise ValueError(f"{self.cell}: {len(expected - set(points))} grid points are missing from the ngspice output")
        return leak, points

    def number(self, words, index, line):
        try:
            return float(words[index])
        except (IndexError, ValueError):
            raise ValueError(f"{self.cell}: unreadable ngspice line {line.strip()!r}") from None


def kit_init(folder):
    """A start-up folder holding the kit's ngspice initialisation, which signoff's simulations also load."""
    source = Path(os.environ["PDK_ROOT"], KIT_INIT)
    if not source.is_file():
        raise FileNotFoundError(f"no ngspice initialisation at {source}")
    path = Path(folder, "init")
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(source.read_text())
    return path


def run(deck, folder, name="deck", init=None, on_line=None):
    """Runs one ngspice session in its own folder, on one thread, and returns what it printed.

    `init` is a folder whose .spiceinit ngspice reads at start-up in place of the one the environment names.
    `on_line` is given every line that ngspice prints, as it comes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if init is not None:
        environment["SPICE_USERINIT_DIR"] = str(Path(init).resolve())
    command = ["ngspice", "-b", f"{name}.sp"]
    try:
        if on_line is None:
            result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
            code, printed, errors = result.returncode, result.stdout, result.stderr
        else:
            # ngspice writes a pipe in blocks, and stdbuf makes it write each line as it comes
            if shutil.which("stdbuf"):
                command = ["stdbuf", "-oL"] + command
            with open(folder / f"{name}.err", "w+") as error_file:
                process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                           stderr=error_file, text=True)
                lines = []
                for line in process.stdout:
                    lines.append(line)
                    on_line(line)
                code = process.wait()
                error_file.seek(0)
                printed, errors = "".join(lines), error_file.read()
    except FileNotFoundError:
        raise FileNotFoundError("ngspice is not on the PATH") from None
    output = printed + errors
    (folder / f"{name}.log").write_text(output)
    # KLU drops an .ic on a node without a diagonal element of its own (one that only a voltage source drives)
    # with a warning, so that warning fails the session too
    found = re.findall(r"^\s*error.*$|^.*KLU mode cannot create a new element.*$", output, re.M | re.I)
    if code != 0 or found:
        first = found[0].strip() if found else f"exit {code}"
        raise RuntimeError(f"ngspice failed in {folder} ({first}); see {name}.log")
    return printed
