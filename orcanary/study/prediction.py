import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from orcanary import library
from orcanary import template as t
from orcanary.characterise import bench

# KIT MISMATCH CONSTANTS
# sw_mm_vth0_* of models_global.spice, in V um; the kit divides them by sqrt(l * w * mult) in um.
MISMATCH_VT = {t.NFET: 3.356e-3, t.PFET: 5.856e-3}

SCALES = (1, 2, 4)
SAMPLES = 300
BAND = (-0.65, -0.35)
OFFSET = 0.005  # V, gate offset of the central difference


@dataclass(frozen=True)
class Device:
    kind: str
    w: float  # per finger, um
    l: float
    fingers: int = 1

    def __post_init__(self):
        check_size(self.kind, self.w, self.l)
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.kind}: {self.fingers} fingers, expected a whole number of at least 1")

    def scaled(self, scale):
        return replace(self, w=round(self.w * scale, 6), l=round(self.l * scale, 6))

    @property
    def area(self):
        return self.w * self.l * self.fingers

    def __str__(self):
        fingers = f"{self.fingers}x" if self.fingers > 1 else ""
        return f"{fingers}{self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class Inverter:
    nfet: Device
    pfet: Device

    def __post_init__(self):
        if self.nfet.kind != t.NFET or self.pfet.kind != t.PFET:
            raise ValueError(f"an inverter needs an {t.NFET} and a {t.PFET}, "
                             f"got {self.nfet.kind} and {self.pfet.kind}")

    def scaled(self, scale):
        return Inverter(self.nfet.scaled(scale), self.pfet.scaled(scale))

    @property
    def area(self):
        return self.nfet.area + self.pfet.area

    def __str__(self):
        return f"n {self.nfet} p {self.pfet}"


@dataclass(frozen=True)
class Sensitivity:
    vm: float  # V
    nfet: float  # dVM/dVtn
    pfet: float  # dVM/d|Vtp|


def check_size(kind, w, l):
    if kind not in MISMATCH_VT:
        raise ValueError(f"unknown device {kind!r}; the mismatch constants cover {', '.join(MISMATCH_VT)}")
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{kind}: {name} = {value!r} um, expected a positive size")


# THRESHOLD MISMATCH
def geometry_factor(kind, w, l):
    """The kit's multiplier on the nfet_01v8 threshold mismatch (delvto of models_fet.spice)."""
    check_size(kind, w, l)
    if kind == t.NFET:
        return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return 1.0


def sigma_vt(device):
    """Threshold sigma of the device's fingers in parallel, in V."""
    finger = MISMATCH_VT[device.kind] / math.sqrt(device.w * device.l) * geometry_factor(device.kind, device.w, device.l)
    return finger / math.sqrt(device.fingers)


def sigma_vm(inverter, sensitivity):
    return math.hypot(sensitivity.nfet * sigma_vt(inverter.nfet), sensitivity.pfet * sigma_vt(inverter.pfet))


# SLOPE
def fit_slope(areas, sigmas):
    """Least-squares slope of log sigma against log area."""
    if len(areas) != len(sigmas) or len(areas) < 2:
        raise ValueError(f"need at least two areas with one sigma each, got {len(areas)} and {len(sigmas)}")
    if min(areas) <= 0 or min(sigmas) <= 0:
        raise ValueError("areas and sigmas must be positive to take their logarithm")
    x = np.log(np.asarray(areas, float))
    if np.ptp(x) == 0:
        raise ValueError("every area is the same, so no slope can be fitted")
    return float(np.polyfit(x, np.log(np.asarray(sigmas, float)), 1)[0])


def slope_standard_error(areas, samples=SAMPLES):
    """Standard error of the fitted slope when each sigma comes from `samples` samples."""
    if samples < 2:
        raise ValueError(f"{samples} samples give no sigma")
    x = np.log(np.asarray(areas, float))
    spread = float(np.sum((x - x.mean()) ** 2))
    if spread == 0:
        raise ValueError("every area is the same, so no slope can be fitted")
    return 1 / math.sqrt(2 * (samples - 1)) / math.sqrt(spread)


def margin(slope, standard_error, band=BAND):
    """Distance from the slope to the nearer edge of the band, in standard errors; negative outside."""
    low, high = band
    if not low < high:
        raise ValueError(f"band {band} is empty")
    if standard_error <= 0:
        raise ValueError(f"standard error {standard_error} must be positive")
    return min(slope - low, high - slope) / standard_error


@dataclass(frozen=True)
class Prediction:
    inverter: Inverter
    areas: tuple
    sensitivities: tuple
    sigmas: tuple
    slope: float
    standard_error: float

    @property
    def margin(self):
        return margin(self.slope, self.standard_error)


def predict(inverter, sensitivities, scales=SCALES, samples=SAMPLES):
    """The slope that the kit's constants predict, from the VM sensitivities at each scale."""
    if len(sensitivities) != len(scales):
        raise ValueError(f"{len(scales)} scales but {len(sensitivities)} sensitivities")
    copies = [inverter.scaled(scale) for scale in scales]
    areas = tuple(copy.area for copy in copies)
    sigmas = tuple(sigma_vm(copy, sensitivity) for copy, sensitivity in zip(copies, sensitivities))
    return Prediction(inverter, areas, tuple(sensitivities), sigmas, fit_slope(areas, sigmas),
                      slope_standard_error(areas, samples))


# SENSITIVITIES FROM NGSPICE
# Every copy has its gate tied to its drain, so the operating point is VM itself. A source in
# series with one device's gate shifts its gate drive as a threshold shift would, and a central
# difference over +-OFFSET gives dVM/dVt. All copies share one netlist and one model load.
SHIFTS = (("nominal", 0, 0), ("n_up", OFFSET, 0), ("n_down", -OFFSET, 0), ("p_up", 0, OFFSET), ("p_down", 0, -OFFSET))


def device_lines(name, device, drain, gate, rail):
    return [f"X{name}{i} {drain} {gate} {rail} {rail} {device.kind} w={device.w:g} l={device.l:g}"
            for i in range(device.fingers)]


def sensitivity_deck(inverters, corner, pdk_root):
    lines = [f"* VM sensitivities at {corner['name']}",
             f".lib {Path(pdk_root, bench.MODELS)} {corner['process']}",
             f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']}"]
    probes = []
    for k, inverter in enumerate(inverters):
        for shift, dn, dp in SHIFTS:
            node = f"vm_{k}_{shift}"
            lines.append(f"vgn_{k}_{shift} gn_{k}_{shift} {node} {dn}")
            lines.append(f"vgp_{k}_{shift} gp_{k}_{shift} {node} {dp}")
            lines += device_lines(f"n_{k}_{shift}_", inverter.nfet, node, f"gn_{k}_{shift}", "0")
            lines += device_lines(f"p_{k}_{shift}_", inverter.pfet, node, f"gp_{k}_{shift}", "vdd")
            probes.append(node)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "{node} = $&v({node})"' for node in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sensitivities(text, count):
    """Sensitivities of `count` inverters from the deck's printout."""
    values = {name: float(value) for name, value in
              re.findall(r"^(vm_\d+_\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
    found = []
    for k in range(count):
        missing = [shift for shift, _, _ in SHIFTS if f"vm_{k}_{shift}" not in values]
        if missing:
            raise RuntimeError(f"ngspice printed no VM for inverter {k} ({', '.join(missing)})")
        vm = {shift: values[f"vm_{k}_{shift}"] for shift, _, _ in SHIFTS}
        # A gate raised by OFFSET acts as a threshold lowered by OFFSET on the nfet, raised on the pfet.
        nfet = -(vm["n_up"] - vm["n_down"]) / (2 * OFFSET)
        pfet = (vm["p_up"] - vm["p_down"]) / (2 * OFFSET)
        if not 0 < vm["nominal"] < 10 or nfet <= 0 or pfet >= 0:
            raise RuntimeError(f"inverter {k}: VM {vm['nominal']} V, dVM/dVtn {nfet}, dVM/d|Vtp| {pfet}; "
                               "expected a VM inside the rails, rising with Vtn and falling with |Vtp|")
        found.append(Sensitivity(vm["nominal"], nfet, pfet))
    return found


def measure(inverters, corner="tt", root=".", scales=SCALES, pdk_root=None, folder=None):
    """Sensitivities of each inverter at each scale, as a list per inverter."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, bench.MODELS).is_file():
        raise RuntimeError(f"no kit models at {pdk_root}/{bench.MODELS}; set PDK_ROOT")
    copies = [inverter.scaled(scale) for inverter in inverters for scale in scales]
    deck = sensitivity_deck(copies, library.corner(root, corner), pdk_root)
    with tempfile.TemporaryDirectory(prefix="sensitivity") as scratch:
        output = bench.run(deck, folder or scratch, "sensitivity")
    found = parse_sensitivities(output, len(copies))
    return [found[i * len(scales):(i + 1) * len(scales)] for i in range(len(inverters))]


# SCHEMATIC
def read_inverter(path):
    """The nfet and pfet of an inverter schematic; fingers of one kind must share W and L."""
    devices = {t.NFET: [], t.PFET: []}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        kind = next((word for word in words if word in devices), None)
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
        if kind is None or set(sizes) != {"w", "l"}:
            raise ValueError(f"{path}: cannot read a device from {line!r}")
        devices[kind].append((float(sizes["w"]), float(sizes["l"])))
    found = []
    for kind, sizes in devices.items():
        if not sizes:
            raise ValueError(f"{path}: no {kind}")
        if len(set(sizes)) > 1:
            raise ValueError(f"{path}: the fingers of {kind} differ in size: {sorted(set(sizes))}")
        found.append(Device(kind, *sizes[0], fingers=len(sizes)))
    return Inverter(*found)


def parse_size(kind, text):
    """'0.84/0.5' or '2x1.0/0.5' (fingers x W / L)."""
    match = re.fullmatch(r"(?:(\d+)x)?([0-9.]+)/([0-9.]+)", text)
    if not match:
        raise ValueError(f"cannot read {text!r} as [FINGERSx]W/L")
    fingers, w, l = match.groups()
    return Device(kind, float(w), float(l), int(fingers or 1))


# REPORT
def report(predictions, corner):
    lines = [f"corner {corner}, scales {', '.join(str(s) for s in SCALES)}, {SAMPLES} samples per area"]
    for p in predictions:
        base = p.inverter
        lines.append(f"{base}: sigma(Vtn) {sigma_vt(base.nfet) * 1e3:.2f} mV "
                     f"(factor {geometry_factor(t.NFET, base.nfet.w, base.nfet.l):.3f}), "
                     f"sigma(Vtp) {sigma_vt(base.pfet) * 1e3:.2f} mV")
        for scale, area, s, sigma in zip(SCALES, p.areas, p.sensitivities, p.sigmas):
            lines.append(f"  x{scale} area {area:.3f} um2: VM {s.vm:.4f} V, dVM/dVtn {s.nfet:.4f}, "
                         f"dVM/d|Vtp| {s.pfet:.4f}, sigma(VM) {sigma * 1e3:.2f} mV")
        lines.append(f"  slope {p.slope:.4f}, standard error {p.standard_error:.4f}, "
                     f"margin {p.margin:.2f} standard errors inside {BAND}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orcanary.study.prediction")
    parser.add_argument("schematics", nargs="*", help="inverter schematics to predict")
    parser.add_argument("--size", nargs=2, action="append", default=[], metavar=("NFET", "PFET"),
                        help="a candidate as [FINGERSx]W/L for each device")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    inverters = [read_inverter(path) for path in args.schematics]
    inverters += [Inverter(parse_size(t.NFET, n), parse_size(t.PFET, p)) for n, p in args.size]
    if not inverters:
        parser.error("name a schematic or a --size")
    measured = measure(inverters, args.corner, args.root)
    print(report([predict(inv, s) for inv, s in zip(inverters, measured)], args.corner))


if __name__ == "__main__":
    sys.exit(main())
