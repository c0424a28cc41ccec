import math

import numpy as np
import pytest

from conftest import ROOT
from orcanary import library
from orcanary import template as t
from orcanary.characterise import bench, window
from orcanary.study import mismatch, prediction

TT = library.corner(ROOT, "tt")
INVERTER = prediction.read_inverter(ROOT / "cells/dlyinv/dlyinv_2.spice")
OFFSET = 0.005  # V on one gate
TOLERANCE = 0.35  # a factor of 2 either way fails; 50 or 100 samples put about 7 to 10 % on a sigma


def study_sigmas(tmp_path, kind, count):
    """One batch of the study at 1x on the kit's tt_mm section."""
    header = mismatch.header(TT, tmp_path)
    if kind == "vm":
        deck = mismatch.vm_deck(INVERTER, 1, TT, header, count, 11)
    else:
        deck = mismatch.delay_deck(INVERTER, 1, TT, header, count, 11, mismatch.tap_load_ff(ROOT))
    values = mismatch.read_values(bench.run(deck, tmp_path / kind, kind), kind, count, 1 if kind == "vm" else 2,
                                  kind)
    samples = [v[0] for v in values] if kind == "vm" else [sum(v) / 2 for v in values]
    return mismatch.spread(samples, kind)


# The study's sigma(VM) at 1x against the kit formula: the VM sensitivities of each device times its threshold sigma.
def test_vm_sigma_against_the_formula(tmp_path):
    _, sigma = study_sigmas(tmp_path, "vm", 100)
    sensitivity = prediction.measure([INVERTER], "tt", ROOT, scales=(1,), folder=tmp_path / "sensitivity")[0][0]
    expected = prediction.sigma_vm(INVERTER, sensitivity)
    assert abs(sigma / expected - 1) < TOLERANCE, f"study {sigma * 1000:.3f} mV, formula {expected * 1000:.3f} mV"


def chain_deck(header, load_ff, shifted=None):
    """Four nominal 1x stages, each device's gate behind its own source; `shifted` raises one gate by OFFSET."""
    vdd = float(TT["vdd"])
    lines = ["* dlyinv_2 chain sensitivities", f'.include "{header}"', f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 0.1n 0 0.2667n {vdd})"]
    devices = []
    previous = "in"
    for stage in range(1, 5):
        out = f"s{stage}"
        for kind, count, rail in ((t.NFET, INVERTER.nfet.fingers, "0"), (t.PFET, INVERTER.pfet.fingers, "vdd")):
            device = INVERTER.nfet if kind == t.NFET else INVERTER.pfet
            for finger in range(count):
                name = f"{'n' if kind == t.NFET else 'p'}{stage}_{finger}"
                offset = OFFSET if name == shifted else 0.0
                lines += [f"vg_{name} g_{name} {previous} {offset}",
                          f"X{name} {out} g_{name} {rail} {rail} {kind} w={device.w:g} l={device.l:g}"]
                devices.append((name, kind, device))
        lines.append(f"c{stage} {out} 0 {load_ff:.4f}f")
        previous = out
    lines += [".control", "set num_threads=1", "tran 1p 1.1n 0 2p",
              f"meas tran a trig v(s1) val={vdd / 2} fall=1 targ v(s2) val={vdd / 2} rise=1",
              f"meas tran b trig v(s2) val={vdd / 2} rise=1 targ v(s3) val={vdd / 2} fall=1",
              'echo "tap $&a $&b"', ".endc", ".end"]
    return "\n".join(lines) + "\n", devices


def tap_delay(tmp_path, header, load, shifted):
    text, _ = chain_deck(header, load, shifted)
    for line in bench.run(text, tmp_path / (shifted or "nominal"), "chain").splitlines():
        words = line.split()
        if words and words[0] == "tap":
            return (float(words[1]) + float(words[2])) / 2
    pytest.fail(f"no tap delay printed with {shifted}")


# The study's sigma / mean of the tap delay at 1x against a second simulation: the delay's sensitivity to each
# device's threshold, times the kit formula's sigma of that device, summed in quadrature.
def test_delay_sigma_against_the_sensitivities(tmp_path):
    mean, sigma = study_sigmas(tmp_path, "delay", 50)
    header = window.header_file(TT, tmp_path / "plain")
    load = mismatch.tap_load_ff(ROOT)
    nominal = tap_delay(tmp_path, header, load, None)
    _, devices = chain_deck(header, load)
    terms = []
    for name, kind, device in devices:
        slope = (tap_delay(tmp_path, header, load, name) - nominal) / OFFSET
        terms.append(slope * prediction.sigma_vt(prediction.Device(kind, device.w, device.l)))
    expected = math.sqrt(float(np.sum(np.square(terms)))) / nominal
    assert abs(mean / nominal - 1) < 0.02
    assert abs((sigma / mean) / expected - 1) < TOLERANCE, f"study {sigma / mean:.5f}, sensitivities {expected:.5f}"


# The restart against the full run, on two copies of the extracted errff_1 drawn from one seed: the settled history
# against a full run's points before D moves, then one probe of the open search from the restart against the same
# probe from the start. The delayed clock's last rise differs by picoseconds between draws, so it shows that the
# restart draws the same devices.
def test_restart_reproduces_the_full_run(tmp_path):
    stated = window.read(ROOT / "doc/datasheets/errff_1.csv", "tt")
    read = stated["rise"]["read_ps"]
    setup = window.Setup(mismatch.header(TT, tmp_path), ROOT / "build/extracted/errff_1.spice", TT["vdd"], "test",
                         stated["rise"]["period_ps"], stated["rise"]["ramp_ps"], init=bench.kit_init(tmp_path))
    plan = mismatch.window_searches(stated, read)
    bench.run(mismatch.settle_deck(setup, plan, read, 2, 5, 0), tmp_path, "settle", setup.init)
    history = mismatch.read_history(tmp_path / mismatch.settled_raw("rise"))
    origin, state = mismatch.state_at(history, mismatch.earliest_restart(setup, plan, "rise"))
    arrival = plan[0].low + 1  # the earliest D move of the open search
    half = setup.vdd / 2

    def probe(deck, names, shift, extra):
        control = [line for name in names for line in deck.move(name, "rise", f"{arrival}")]
        control += [deck.tran(window.FIRST_PS + setup.period + read + mismatch.READ_TAIL_PS)] + extra
        for name in names:
            control += [f"meas tran level find v(err_{name}) at={deck.s(deck.capture + read - shift)}",
                        f"meas tran clock when v(x_{name}.dclkp)={half} rise=last",
                        f'echo "probe {name} $&level $&clock"']
        return deck.text(control)

    def printed(text):
        return {words[1]: (float(words[2]), float(words[3]) * 1e12) for words in map(str.split, text.splitlines())
                if words[:1] == ["probe"]}

    full, names = mismatch.window_circuit(setup, 2, 5, 0, "rise", arrival)
    text = probe(full, names, 0.0, ["set filetype=ascii", "write full.raw all"])
    whole = printed(bench.run(text.replace("tran 1e-12 6.900000e-09 0 ", f"tran 1e-12 6.900000e-09 "
                                           f"{full.s(history[0][0])} "), tmp_path, "full", setup.init))
    times, nodes, voltages = mismatch.read_history(tmp_path / "full.raw")
    point = list(times).index(origin)
    held = [node for node in nodes if "#" not in node]
    assert nodes == history[1] and len(held) > 50
    assert max(abs(voltages[point][nodes.index(node)] - state[node]) for node in held) < 1e-6

    restart, names = mismatch.restart_circuit(setup, 2, 5, 0, "rise", read, origin, state)
    again = printed(bench.run(probe(restart, names, origin, []), tmp_path, "restart", setup.init))
    # the restart moves the delayed clock by 0.06 ps: it is taken while the delay line still switches
    for name in names:
        assert abs(again[name][0] - whole[name][0]) < 1e-3
        assert abs(again[name][1] + origin - whole[name][1]) < 0.2
    assert abs(whole["c0"][1] - whole["c1"][1]) > 2
