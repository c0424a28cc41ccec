import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from orcanary.monitor import macro, place, views

GDS = ROOT / "build/gds"
PATCH = ROOT / "tests/faults/power_pad_overhang.patch"


def build_small(folder, package_root=ROOT):
    """The 2x2 macro and its LEF, written by the package under `package_root`."""
    out = folder / "monitor_2x2.gds"
    arguments = [sys.executable, "-m", "orcanary.cli", "monitor", "build", "--root", str(ROOT), "--row",
                 str(ROOT / "flow/design/row.toml"), "--taps", "2", "--rows", "2", "--lef", str(ROOT / "lef"),
                 "--gds", str(GDS), "--out", str(out)]
    environment = {**os.environ, "PYTHONPATH": str(package_root)}
    result = subprocess.run(arguments, cwd=package_root, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out, out.with_suffix(".lef")


def test_the_committed_lef_covers_the_built_macro():
    gds = ROOT / "build/monitor/monitor_8x4.gds"
    assert gds.is_file(), f"{gds} is missing; run make monitor"
    size = views.size_of(ROOT / "lef/monitor/monitor_8x4.lef", "monitor_8x4")
    assert views.outside(gds, "monitor_8x4", size) == []


def test_the_outline_runs_along_the_outer_edge_of_the_end_rails(tmp_path):
    gds, lef = build_small(tmp_path)
    width, height = views.size_of(lef, "monitor_2x2")
    assert height == pytest.approx(2 * place.PAIR / 1000 + 2 * macro.RAIL_HALF / 1000)
    assert views.outside(gds, "monitor_2x2", (width, height)) == []
    # half a rail less at the top finds the top rail
    found = views.outside(gds, "monitor_2x2", (width, height - macro.RAIL_HALF / 1000))
    assert {layer for layer, _ in found} >= {(68, 20)}


def test_a_planted_overhang_is_found(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "orcanary", copy / "orcanary")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    gds, lef = build_small(tmp_path, copy)
    width, height = views.size_of(lef, "monitor_2x2")
    found = views.outside(gds, "monitor_2x2", (width, height))
    assert found and all(layer == (70, 20) for layer, _ in found), found
    # 20 nm past the bottom and the top
    assert min(box[1] for _, box in found) == -0.02
    assert max(box[3] for _, box in found) == pytest.approx(height + 0.02)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("ORIGIN 0.000 0.000", "ORIGIN 0.000 0.240"), "no SIZE from an ORIGIN of 0 0"),
    (lambda text: text.replace("  SIZE", "  # SIZE"), "no SIZE from an ORIGIN of 0 0"),
    (lambda text: text.replace("MACRO monitor_8x4", "MACRO other"), "no MACRO monitor_8x4"),
])
def test_a_damaged_lef_fails(tmp_path, damage, message):
    path = tmp_path / "monitor_8x4.lef"
    path.write_text(damage((ROOT / "lef/monitor/monitor_8x4.lef").read_text()))
    with pytest.raises(ValueError, match=message):
        views.size_of(path, "monitor_8x4")


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no LEF"):
        views.size_of(tmp_path / "none.lef", "monitor_8x4")
