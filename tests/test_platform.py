import os
import re
from pathlib import Path

import pytest

from conftest import ROOT
from orcanary import platform
from orcanary import template as t

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def tcl_values(text):
    return dict(re.findall(r"^set ::orcanary\((\w+)\) (\S+)$", text, re.M))


def test_template_values_come_from_the_module():
    values = tcl_values(platform.template_tcl())
    assert values["site"] == t.SITE
    assert float(values["track_y_pitch"]) == t.TRACK_Y_PITCH
    assert float(values["met3_y0"]) == t.MET3_Y0
    assert float(values["tap_distance"]) == t.TAP_FLOW_DISTANCE
    assert values["tap_cell"] == t.TAP_CELL
    assert f"PLACE_SITE = {t.SITE}" in platform.template_mk()


def test_platform_scripts_name_only_template_values():
    known = set(tcl_values(platform.template_tcl()))
    for path in sorted((ROOT / "flow/platform").glob("*.tcl")):
        used = set(re.findall(r"::orcanary\((\w+)\)", path.read_text()))
        assert used <= known, f"{path.name} uses {sorted(used - known)}"


def test_tap_flow_distance_keeps_every_cell_near_a_tap():
    # tapcell staggers taps by the distance from row to row, so a cell is at most that far from one
    assert t.TAP_FLOW_DISTANCE < t.TAP_DISTANCE


def lef(tmp_path, name, body):
    path = tmp_path / f"{name}.lef"
    path.write_text(f"# a header\nVERSION 5.7 ;\n\n{body}\n\nEND LIBRARY\n")
    return path


def test_merged_lef_has_one_header_and_the_site_first(tmp_path):
    site = lef(tmp_path, "site", "SITE unit\n  SIZE 0.48 BY 3.33 ;\nEND unit")
    cells = [lef(tmp_path, name, f"MACRO {name}\n  SITE unit ;\nEND {name}") for name in ("inv_1", "tap_1")]
    merged = platform.merge_lef(site, cells)
    assert merged.count("VERSION 5.7") == 1 and merged.count("END LIBRARY") == 1
    assert merged.index("SITE unit\n") < merged.index("MACRO inv_1") < merged.index("MACRO tap_1")


def test_lef_without_a_macro_fails(tmp_path):
    site = lef(tmp_path, "site", "SITE unit\nEND unit")
    with pytest.raises(ValueError, match="empty.lef: no SITE or MACRO"):
        platform.merge_lef(site, [lef(tmp_path, "empty", "")])


def test_truncated_lef_fails(tmp_path):
    site = lef(tmp_path, "site", "SITE unit\nEND unit")
    cut = tmp_path / "cut.lef"
    cut.write_text("VERSION 5.7 ;\nMACRO cut\n  SITE unit ;\n")
    with pytest.raises(ValueError, match="cut.lef"):
        platform.merge_lef(site, [cut])


def test_kit_klayout_technology_gets_its_layer_map():
    text = platform.klayout_tech(PDK_ROOT)
    assert f"<map-file>{Path(PDK_ROOT, platform.KIT_KLAYOUT, 'sky130A.map')}</map-file>" in text
    assert text.count("<lef-files>") == 1


def views(tmp_path):
    for folder in ("lef", "lib", "gds"):
        (tmp_path / folder).mkdir()
    lef(tmp_path / "lef", "site", "SITE unit\nEND unit")
    lef(tmp_path / "lef", "inv_1", "MACRO inv_1\nEND inv_1")
    (tmp_path / "lib" / platform.LIBERTY).write_text("library (x) { }\n")
    (tmp_path / "gds" / "inv_1.gds").write_bytes(b"")
    return [tmp_path / folder for folder in ("lef", "lib", "gds")]


def test_platform_is_assembled(tmp_path):
    out = platform.assemble(ROOT, PDK_ROOT, *views(tmp_path), tmp_path / "platform")
    names = {path.name for path in out.iterdir()}
    assert {"config.mk", "make_tracks.tcl", "pdn.tcl", "tapcell.tcl", "template.tcl", "orcanary.lef",
            "orcanary.lyt", "tech.lef", platform.LIBERTY, "gds"} <= names
    assert (out / "tech.lef").resolve() == Path(PDK_ROOT, platform.KIT_TECH_LEF).resolve()


def test_wrong_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(FileNotFoundError, match="technology LEF"):
        platform.assemble(ROOT, tmp_path / "nokit", *views(tmp_path), tmp_path / "platform")
    assert not (tmp_path / "platform").exists()


def test_missing_liberty_fails(tmp_path):
    lef_folder, lib_folder, gds_folder = views(tmp_path)
    (lib_folder / platform.LIBERTY).unlink()
    with pytest.raises(FileNotFoundError, match="no Liberty"):
        platform.assemble(ROOT, PDK_ROOT, lef_folder, lib_folder, gds_folder, tmp_path / "platform")


def test_cell_without_gds_fails(tmp_path):
    lef_folder, lib_folder, gds_folder = views(tmp_path)
    lef(lef_folder, "xor2_1", "MACRO xor2_1\nEND xor2_1")
    with pytest.raises(FileNotFoundError, match="for xor2_1"):
        platform.assemble(ROOT, PDK_ROOT, lef_folder, lib_folder, gds_folder, tmp_path / "platform")
