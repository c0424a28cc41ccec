"""A search's steps share the history before their stimulus moves, so it is simulated once and each step starts
from its last state. The nodes inside the kit's transistor models (names with '#') and the nodes that sources drive
are left to ngspice's operating point."""

from pathlib import Path

import numpy as np

RAW = "settled.raw"


def control(stop_ns, step_ps, raw=RAW):
    """Control lines of a settling session: the history up to `stop_ns`, then every vector at its end, in ASCII."""
    if not stop_ns > 0:
        raise ValueError(f"a settling run of {stop_ns} ns")
    return [f"tran 1p {stop_ns:.6g}n 0 {step_ps:g}p", "set filetype=ascii", f"write {raw} all"]


def read_history(path):
    """Every node voltage at every time point of an ASCII raw file: the times in s, the node names in lower case,
    and the voltages by point and node."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no settled state at {path}; the settling session wrote nothing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = np.array(" ".join(lines[lines.index("Values:") + 1:]).split(), float)
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    width = count + 1  # each point opens with its index
    if points < 1 or values.size != points * width:
        raise ValueError(f"{path}: {values.size} values where {points} points of {count} vectors need "
                         f"{points * width}")
    table = values.reshape(points, width)
    if names[0] != "time" or np.any(table[:, 0] != np.arange(points)) or np.any(np.diff(table[:, 1]) <= 0):
        raise ValueError(f"{path}: the points are not in time order")
    nodes = [k for k, name in enumerate(names) if name.startswith("v(") and name.endswith(")")]
    if not nodes:
        raise ValueError(f"{path}: no node voltage")
    return table[:, 1], [names[k][2:-1].lower() for k in nodes], table[:, [k + 1 for k in nodes]]


def read_state(path):
    """Every node voltage at the last time point of an ASCII raw file, by node name in lower case."""
    _, names, voltages = read_history(path)
    return dict(zip(names, (float(value) for value in voltages[-1])))


def ic_lines(state, driven):
    """.ic lines that hold every node of `state` but the models' inner nodes and the `driven` ones."""
    driven = {node.lower() for node in driven}
    lines = [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())
             if "#" not in node and node not in driven and node != "0"]
    if not lines:
        raise ValueError("a settled state without a node to hold")
    return lines
