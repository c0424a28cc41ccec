import re
from pathlib import Path

from orcanary import library
from orcanary.characterise import bench, window

TOLERANCE = 0.20  # a swapped edge of inv_1 is 1.69 times off at the checked point, a factor of 2 is 2


def output_capacitance(netlist, pin):
    """Sum of the extracted wiring capacitors on one net, in pF."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and pin in words[1:3]:
            total += float(words[3]) * 1e12
    return total


def pull_down_current(cell, corner, netlist, folder, input_pin="A", output_pin="Y"):
    """The nfet's current at the output with the input high, at VDD and VDD/2 on the output, in mA."""
    ports = bench.subckt_ports(netlist, cell)
    vdd = float(corner["vdd"])
    lines = bench.preamble(f"{cell} pull-down current at {corner['name']}", corner, netlist, cell, ports,
                           window.header_file(corner, folder))
    lines += [
        f"vin {input_pin.lower()} 0 {vdd}",
        f"vout {output_pin.lower()} 0 0",
        ".control",
        "set num_threads=1",
        f"dc vout {vdd / 2} {vdd} {vdd / 2}",
        "let half = i(vout)[0]",
        "let full = i(vout)[1]",
        'echo "current $&half $&full"',
        ".endc",
        ".end",
    ]
    text = bench.run("\n".join(lines) + "\n", folder)
    found = re.search(r"^current\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not found:
        raise ValueError(f"{cell}: no pull-down current in the ngspice output of {folder}")
    try:
        half, full = (abs(float(value)) * 1e3 for value in found.groups())
    except ValueError:
        raise ValueError(f"{cell}: unreadable pull-down current {found.group(0)!r}") from None
    if half <= 0 or full <= 0:
        raise ValueError(f"{cell}: the pull-down current is zero")
    return half, full


def fall_delay(root, cell, corner_name, netlist, load_pf, folder):
    """C dV / I: the load and the output's wiring discharged by half the supply at the mean saturation current."""
    corner = library.corner(root, corner_name)
    vdd = float(corner["vdd"])
    half, full = pull_down_current(cell, corner, netlist, folder)
    capacitance = load_pf + output_capacitance(netlist, "Y")
    current = (half + full) / 2
    return {"capacitance_pf": capacitance, "current_ma": current, "delay_ns": capacitance * vdd / 2 / current}


def agrees(table_ns, estimate_ns):
    return abs(table_ns / estimate_ns - 1) <= TOLERANCE
