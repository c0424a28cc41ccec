import pytest

from conftest import ROOT
from orcanary import liberty_reader, library
from orcanary.characterise import bench, window

NETLISTS = ROOT / "build/extracted"
LIBERTY = ROOT / "lib/orcanary__tt.lib"
MARGIN_PS = 5  # each side of the stated width
RAMP_NS = 0.25  # CLK at the 150 ps slew of the search, 0 to 100 %


def stated(cell):
    pin = liberty_reader.read(LIBERTY).find("cell", cell).find("pin", "CLK")
    return {"high": float(pin["min_pulse_width_high"]) * 1000, "low": float(pin["min_pulse_width_low"]) * 1000}


def clock_points(pulse, width_ps, capture_ns):
    """CLK as PWL text: a sharp first edge at 1 ns, then a pulse of `width_ps` around the capture edge."""
    half = RAMP_NS / 2
    width = width_ps / 1000
    if pulse == "high":
        edges = [(1.0, 1.8), (capture_ns / 2, 0.0), (capture_ns, 1.8), (capture_ns + width, 0.0)]
    else:
        edges = [(1.0, 1.8), (capture_ns - width, 0.0), (capture_ns, 1.8)]
    points, level = ["0 0"], 0.0
    for number, (middle, new) in enumerate(edges):
        spread = 0.005 if number == 0 else half
        points += [f"{middle - spread:.4f}n {level}", f"{middle + spread:.4f}n {new}"]
        level = new
    return " ".join(points)


def deck(cell, ports, header, pulse, widths, capture_ns):
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "ERR": "err", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    # D rises while CLK is low before a high pulse, or, before a low pulse, while CLK is high and errff_1's
    # shadow latch has closed.
    d_at = capture_ns / 2 + (0.5 if pulse == "high" else 0.0)
    lines = [f"* {cell} CLK {pulse} pulse check", f'.include "{header}"', f'.include "{NETLISTS / cell}.spice"',
             f"x1 {' '.join(nodes[port] for port in ports)} {cell}", "vdd vdd 0 1.8",
             f"vd d 0 pwl(0 0 {d_at - 0.005:.4f}n 0 {d_at + 0.005:.4f}n 1.8)", "vclk clk 0 pwl(0 0 1 0)",
             "cq q 0 0.5f"]
    if "ERR" in ports:
        lines.append("cerr err 0 1f")
    control = [".control", "set num_threads=1"]
    for label, width in widths:
        control += [f"alter @vclk[pwl] = [ {clock_points(pulse, width, capture_ns)} ]",
                    f"tran 1p {capture_ns + 6:.3f}n 0 10p"]
        if label == "wide":
            control += [f"meas tran delay trig v(clk) val=0.9 td={capture_ns - 0.2:.3f}n rise=1 "
                        f"targ v(q) val=0.9 td={capture_ns - 0.2:.3f}n rise=1",
                        f"let late = {capture_ns:.3f}e-9 + 1.1 * delay", "set late = $&late"]
        control += ["meas tran q_late find v(q) at=$late",
                    f"meas tran q_final find v(q) at={capture_ns + 5.0:.3f}n"]
        if "ERR" in ports:
            control.append(f"meas tran err_final find v(err) at={capture_ns + 5.0:.3f}n")
        else:
            control.append("let err_final = 0")
        control += [f'echo "{label} $&q_late $&q_final $&err_final"', "destroy all"]
    return "\n".join(lines + control + ['echo "done"', ".endc", ".end"]) + "\n"


# signoff notes min_pulse_width as an entry it does not simulate, so this deck of our own holds the stated widths
@pytest.mark.parametrize("cell", ["dff_1", "errff_1"])
@pytest.mark.parametrize("pulse", ["high", "low"])
def test_stated_pulse_width_is_the_edge(tmp_path, cell, pulse):
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file() or not LIBERTY.is_file():
        pytest.fail(f"{netlist} or {LIBERTY} is missing; make lib builds them")
    width = stated(cell)[pulse]
    header = window.header_file(library.corner(ROOT, "tt"), tmp_path)
    capture = 12.0 if cell == "errff_1" else 6.0
    text = deck(cell, bench.subckt_ports(netlist, cell), header.resolve(), pulse,
                [("wide", 4000), ("over", width + MARGIN_PS), ("under", width - MARGIN_PS)], capture)
    found = {}
    for line in bench.run(text, tmp_path, "pulse").splitlines():
        words = line.split()
        if words and words[0] in ("wide", "over", "under"):
            found[words[0]] = [float(value) for value in words[1:]]
    assert set(found) == {"wide", "over", "under"}, f"ngspice printed {found}"

    def works(run):
        q_late, q_final, err_final = run
        return q_late > 0.9 and q_final > 0.9 and err_final < 0.9

    assert works(found["wide"]), f"{cell} fails a wide {pulse} pulse: {found}"
    assert works(found["over"]), f"{cell} fails a {pulse} pulse of {width + MARGIN_PS:g} ps: {found}"
    assert not works(found["under"]), f"{cell} still works with a {pulse} pulse of {width - MARGIN_PS:g} ps: {found}"
