import math
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT
from orcanary import template as t
from orcanary.study import prediction as p

AREAS = (1, 4, 16)
STANDARD_ERROR = 1 / math.sqrt(2 * 299) / math.sqrt(2 * math.log(4) ** 2)


def inverter(n, pn, pfingers=1):
    return p.Inverter(p.Device(t.NFET, *n), p.Device(t.PFET, *pn, fingers=pfingers))


# GEOMETRY FACTOR
def test_nfet_factor_at_the_review_sizes():
    assert p.geometry_factor(t.NFET, 0.42, 0.25) == pytest.approx(2.961, abs=0.001)
    assert p.geometry_factor(t.NFET, 1.68, 1.0) == pytest.approx(1.211, abs=0.001)
    assert p.geometry_factor(t.NFET, 0.84, 0.5) == pytest.approx(1.594, abs=0.001)


def test_nfet_factor_falls_with_size_toward_its_constant_terms():
    sizes = [(0.42, 0.25), (0.84, 0.5), (1.68, 1.0), (3.36, 2.0), (1000, 1000)]
    factors = [p.geometry_factor(t.NFET, w, l) for w, l in sizes]
    assert factors == sorted(factors, reverse=True)
    assert factors[-1] == pytest.approx(0.992 * 0.965 * 0.999, abs=0.001)


def test_pfet_has_no_factor():
    assert p.geometry_factor(t.PFET, 0.42, 0.15) == 1.0


# THRESHOLD SIGMA
def test_sigma_vt_hand_numbers():
    assert p.sigma_vt(p.Device(t.NFET, 0.84, 0.5)) == pytest.approx(3.356e-3 / math.sqrt(0.42) * 1.5942, rel=1e-3)
    assert p.sigma_vt(p.Device(t.PFET, 2.0, 0.5)) == pytest.approx(5.856e-3, rel=1e-9)


def test_folded_pfet_matches_one_finger_but_folded_nfet_is_worse():
    assert p.sigma_vt(p.Device(t.PFET, 1.0, 0.5, 2)) == pytest.approx(p.sigma_vt(p.Device(t.PFET, 2.0, 0.5)))
    assert p.sigma_vt(p.Device(t.NFET, 0.42, 0.5, 2)) > 1.05 * p.sigma_vt(p.Device(t.NFET, 0.84, 0.5))


@pytest.mark.parametrize("w, l, name", [(0, 0.5, "W"), (-0.42, 0.5, "W"), (0.42, 0, "L"), (0.42, -0.5, "L")])
def test_size_of_zero_or_less_fails(w, l, name):
    with pytest.raises(ValueError, match=f"{name} = .* expected a positive size"):
        p.geometry_factor(t.NFET, w, l)
    with pytest.raises(ValueError, match=f"{name} = .* expected a positive size"):
        p.Device(t.PFET, w, l)


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        p.geometry_factor("nokit", 0.42, 0.5)
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        p.Device("nokit", 0.42, 0.5)


def test_no_fingers_fails():
    with pytest.raises(ValueError, match="0 fingers"):
        p.Device(t.PFET, 1.0, 0.5, 0)


def test_inverter_with_devices_swapped_fails():
    with pytest.raises(ValueError, match="an inverter needs"):
        p.Inverter(p.Device(t.PFET, 1.0, 0.5), p.Device(t.NFET, 0.84, 0.5))


# SLOPE
def test_fit_of_the_area_law():
    assert p.fit_slope(AREAS, [a ** -0.5 for a in AREAS]) == pytest.approx(-0.5)


def test_fit_refuses_garbled_input():
    with pytest.raises(ValueError, match="at least two areas"):
        p.fit_slope([1, 4], [1.0])
    with pytest.raises(ValueError, match="positive"):
        p.fit_slope([1, 4, 16], [1.0, 0.0, 0.2])
    with pytest.raises(ValueError, match="every area is the same"):
        p.fit_slope([2, 2], [1.0, 0.5])


def test_standard_error_of_300_samples():
    assert p.slope_standard_error(AREAS, 300) == pytest.approx(STANDARD_ERROR)
    assert p.slope_standard_error(AREAS, 300) == pytest.approx(0.0209, abs=1e-4)


def test_standard_error_refuses_one_sample():
    with pytest.raises(ValueError, match="1 samples"):
        p.slope_standard_error(AREAS, 1)


# MARGIN
@pytest.mark.parametrize("slope, expected", [(-0.60, 0.05), (-0.40, 0.05), (-0.62, 0.03), (-0.38, 0.03)])
def test_margin_takes_the_nearer_edge(slope, expected):
    assert p.margin(slope, 0.01) == pytest.approx(expected / 0.01)


@pytest.mark.parametrize("slope", [-0.651, -0.349])
def test_margin_just_outside_the_band_is_negative(slope):
    assert p.margin(slope, 0.01) == pytest.approx(-0.1)


def test_margin_just_inside_three_standard_errors():
    assert p.margin(-0.65 + 3 * STANDARD_ERROR + 0.001, STANDARD_ERROR) > 3
    assert p.margin(-0.65 + 3 * STANDARD_ERROR - 0.001, STANDARD_ERROR) < 3


def test_margin_refuses_an_empty_band_or_no_error():
    with pytest.raises(ValueError, match="empty"):
        p.margin(-0.5, 0.02, band=(-0.35, -0.65))
    with pytest.raises(ValueError, match="must be positive"):
        p.margin(-0.5, 0)


# PREDICTION
def test_equal_sensitivities_give_the_plans_figure():
    sensitivities = [p.Sensitivity(0.9, 0.5, -0.5)] * 3
    assert p.predict(inverter((0.84, 0.5), (2.0, 0.5)), sensitivities).slope == pytest.approx(-0.582, abs=0.001)


def test_pfet_alone_follows_the_area_law():
    sensitivities = [p.Sensitivity(0.9, 1e-9, -0.5)] * 3
    assert p.predict(inverter((0.84, 0.5), (2.0, 0.5)), sensitivities).slope == pytest.approx(-0.5, abs=1e-6)


def test_prediction_needs_a_sensitivity_per_scale():
    with pytest.raises(ValueError, match="3 scales but 2"):
        p.predict(inverter((0.84, 0.5), (2.0, 0.5)), [p.Sensitivity(0.9, 0.5, -0.5)] * 2)


# NGSPICE PRINTOUT
def printout(values):
    return "\n".join(f"vm_0_{shift} = {value}" for shift, value in values.items())


def test_sensitivities_from_a_printout():
    text = printout({"nominal": 0.75, "n_up": 0.747, "n_down": 0.753, "p_up": 0.7455, "p_down": 0.7545})
    [found] = p.parse_sensitivities(text, 1)
    assert (found.vm, found.nfet, found.pfet) == pytest.approx((0.75, 0.6, -0.9))


def test_printout_missing_a_point_fails():
    text = printout({"nominal": 0.75, "n_up": 0.747, "p_up": 0.7455, "p_down": 0.7545})
    with pytest.raises(RuntimeError, match=r"no VM for inverter 0 \(n_down\)"):
        p.parse_sensitivities(text, 1)


def test_printout_with_a_wrong_sign_fails():
    text = printout({"nominal": 0.75, "n_up": 0.753, "n_down": 0.747, "p_up": 0.7455, "p_down": 0.7545})
    with pytest.raises(RuntimeError, match="rising with Vtn"):
        p.parse_sensitivities(text, 1)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no kit models"):
        p.measure([inverter((0.84, 0.5), (2.0, 0.5))], root=ROOT, pdk_root=str(tmp_path))


def test_deck_has_one_thread_and_the_corner(tmp_path):
    corner = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}
    deck = p.sensitivity_deck([inverter((0.95, 0.5), (1.16, 0.5), 2)], corner, "/kit")
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss" in deck
    assert "set num_threads=1" in deck and ".temp 100" in deck and "vdd vdd 0 1.6" in deck
    assert len(re.findall(r"^Xp_0_nominal_\d ", deck, re.MULTILINE)) == 2


# SCHEMATIC
def test_reads_the_drawn_schematic():
    found = p.read_inverter(ROOT / "cells/dlyinv/dlyinv_2.spice")
    assert found == inverter((0.95, 0.5), (1.16, 0.5), 2)


def test_schematic_with_unequal_fingers_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(f"XN Y A 0 0 {t.NFET} w=0.95 l=0.5\nXP0 Y A 1 1 {t.PFET} w=1.16 l=0.5\n"
                    f"XP1 Y A 1 1 {t.PFET} w=1.0 l=0.5\n")
    with pytest.raises(ValueError, match="fingers of .* differ"):
        p.read_inverter(path)


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(f"XN Y A 0 0 {t.NFET} w=0.95\nXP Y A 1 1 {t.PFET} w=1.16 l=0.5\n")
    with pytest.raises(ValueError, match="cannot read a device"):
        p.read_inverter(path)


def test_size_text():
    assert p.parse_size(t.PFET, "2x1.16/0.5") == p.Device(t.PFET, 1.16, 0.5, 2)
    with pytest.raises(ValueError, match="cannot read"):
        p.parse_size(t.PFET, "1.16 by 0.5")


# KIT
def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "sky130A/libs.tech/combined/continuous", name)
    assert root and path.is_file(), f"no {name} under PDK_ROOT={root}"
    return path.read_text()


def subckt(text, name):
    start = text.index(f".subckt  {name}  ")
    return text[start:text.index(".model", start)]


def test_constants_are_the_kits():
    text = kit_file("models_global.spice")
    for kind, value in p.MISMATCH_VT.items():
        found = re.search(rf"sw_mm_vth0_{kind} = ([0-9.eE+-]+)", text)
        assert found and float(found.group(1)) == value


def test_factor_is_the_kits():
    text = kit_file("models_fet.spice")
    nfet = subckt(text, t.NFET)
    assert "AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in nfet
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in nfet
    pfet = subckt(text, t.PFET)
    assert re.search(r"\(0\.0005\*56/\(w\*l\)\+0\.9995\)\+sw_mm_vth0_\S+\*mismatch_factor\*MC_MM_SWITCH"
                     r"\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)\}", pfet)


# NGSPICE
def test_drawn_cell_is_three_standard_errors_inside_and_the_review_probe_agrees():
    drawn = p.read_inverter(ROOT / "cells/dlyinv/dlyinv_2.spice")
    review = inverter((0.42, 0.25), (1.0, 0.25))
    measured = p.measure([drawn, review], root=ROOT)
    cell, probe = (p.predict(inv, s) for inv, s in zip([drawn, review], measured))
    for sensitivity in measured[0]:
        assert 0.3 < sensitivity.nfet < 0.7 and -0.7 < sensitivity.pfet < -0.3
    assert cell.margin >= 3
    # The review's tt_mm probe at this size fitted -0.76, bootstrap -0.81 to -0.71.
    assert -0.81 < probe.slope < -0.71
    assert [s * 1e3 for s in probe.sigmas] == pytest.approx([17.6, 4.8, 2.2], rel=0.1)
