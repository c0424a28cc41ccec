import shutil
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from orcanary import template_check
from orcanary.layout import LAYERS, cell_names, nm

CASES = tomllib.loads((ROOT / "tests/cases/template_limits.toml").read_text())["case"]
CELLS = cell_names(ROOT)


def layer_index(layout, name):
    number, datatype = LAYERS[name] if name in LAYERS else map(int, name.split("/"))
    return layout.layer(number, datatype)


def apply(layout, cell, edit):
    shapes = cell.shapes(layer_index(layout, edit["layer"]))
    if edit["op"] == "add":
        shapes.insert(db.Box(*[nm(v) for v in edit["box"]]))
    elif edit["op"] == "text":
        x, y = edit["at"]
        shapes.insert(db.Text(edit["text"], db.Trans(nm(x), nm(y))))
    elif edit["op"] == "move":
        at, by, edge = nm(edit["at"]), nm(edit["by"]), edit["edge"]
        through = db.Point(*[nm(v) for v in edit["through"]]) if "through" in edit else None
        moved = 0
        for shape in list(shapes.each()):
            if not shape.is_box():
                continue
            box = shape.box
            if getattr(box, edge) == at and (through is None or box.contains(through)):
                setattr(box, edge, at + by)
                shape.box = box
                moved += 1
        assert moved, f"no {edit['layer']} box has its {edge} at {edit['at']}"
        assert through is None or moved == 1, f"{moved} {edit['layer']} boxes hold {edit['through']}"
    elif edit["op"] in ("unlabel", "relabel"):
        texts = [s for s in shapes.each() if s.is_text() and s.text_string == edit["text"]]
        assert texts, f"no label {edit['text']} on {edit['layer']}"
        for shape in texts:
            if edit["op"] == "unlabel":
                shape.delete()
            else:
                x, y = edit["to"]
                shape.text_trans = db.Trans(nm(x), nm(y))
    else:
        raise ValueError(f"unknown edit {edit['op']}")


def edited_copy(source, case, folder):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    for edit in case["edits"]:
        apply(layout, cell, edit)
    target = folder / source.name
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name", CELLS)
def test_drawn_cells_keep_the_template(drawn, name):
    assert template_check.check(drawn[name]) == []


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_case_past_a_limit_is_found(drawn, tmp_path, case):
    findings = template_check.check(edited_copy(drawn[case["cell"]], case, tmp_path))
    assert any(case["finding"] in finding for finding in findings), findings


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        template_check.check(tmp_path / "inv_1.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "inv_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream at all" * 8)
    with pytest.raises(ValueError):
        template_check.check(path)


def test_truncated_gds_fails(drawn, tmp_path):
    path = tmp_path / "inv_1.gds"
    data = drawn["inv_1"].read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(ValueError):
        template_check.check(path)


def test_gds_of_another_cell_fails(drawn, tmp_path):
    path = tmp_path / "inv_1.gds"
    shutil.copy(drawn["tap_1"], path)
    with pytest.raises(ValueError, match="top cell"):
        template_check.check(path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        template_check.check_folder(tmp_path)


def test_every_built_cell_keeps_the_template(drawn):
    built = template_check.check_folder(ROOT / "build/gds")
    assert sorted(built) == sorted(drawn), "build/gds does not hold every cell; run make"
    assert {name: findings for name, findings in built.items() if findings} == {}
