import importlib.util
from pathlib import Path

import klayout.db as db

from orcanary import template as t

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "areaid.sc": (81, 4),
}

DBU = 0.001

# CONTACT RULES
CONTACT = 0.17
CONTACT_SPACE = 0.17
LICON_TO_GATE = 0.06
DIFF_ENCLOSURE = 0.06
LI_ENCLOSURE = 0.08


def nm(value):
    return int(round(value / DBU))


class CellLayout:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = round(sites * t.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def pin(self, name, layer, x0, y0, x1, y1, at=None):
        """Pin shape over drawn metal, labelled at `at` (default: the box centre)."""
        self.box(layer + ".pin", x0, y0, x1, y1)
        x, y = at if at else ((x0 + x1) / 2, (y0 + y1) / 2)
        self.text(layer + ".label", name, x, y)

    def contacts(self, layer, x0, x1, y0, y1):
        """A column of square contacts centred in the span y0..y1 at x0..x1."""
        count = int((y1 - y0 + CONTACT_SPACE + 1e-6) // (CONTACT + CONTACT_SPACE))
        if count < 1:
            raise ValueError(f"{self.name}: no room for {layer} in {y0}..{y1}")
        pitch = CONTACT + CONTACT_SPACE
        start = (y0 + y1) / 2 - (count * pitch - CONTACT_SPACE) / 2
        for i in range(count):
            bottom = round(start + i * pitch, 3)
            self.box(layer, x0, bottom, x1, round(bottom + CONTACT, 3))
        return round(start, 3), round(start + count * pitch - CONTACT_SPACE, 3)

    # FRAME
    def frame(self, implants=True, body_labels=True):
        self.rails()
        self.wells(body_labels)
        if implants:
            self.box("nsdm", 0, t.NSDM_Y[0], self.width, t.NSDM_Y[1])
            self.box("psdm", 0, t.PSDM_Y[0], self.width, t.PSDM_Y[1])
        self.box("areaid.sc", 0, 0, self.width, t.ROW_HEIGHT)

    def rails(self):
        half_met1 = t.RAIL_MET1_WIDTH / 2
        half_li1 = t.RAIL_LI1_WIDTH / 2
        for net, y in (("VGND", t.VGND_Y), ("VPWR", t.VPWR_Y)):
            self.box("met1", 0, y - half_met1, self.width, y + half_met1)
            self.pin(net, "met1", 0, y - half_met1, self.width, y + half_met1,
                     at=(t.RAIL_MCON_X0, y))
            self.box("li1", 0, y - half_li1, self.width, y + half_li1)
            for k in range(self.sites):
                x = t.RAIL_MCON_X0 + k * t.SITE_WIDTH
                self.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def wells(self, body_labels=True):
        self.box("nwell", -t.NWELL_OVERHANG, t.NWELL_Y[0], self.width + t.NWELL_OVERHANG, t.NWELL_Y[1])
        if not body_labels:
            return

        # Body labels sit on the well layers, as in the kit's cells.
        x = t.RAIL_MCON_X0
        self.box("nwell.pin", x - CONTACT / 2, t.VPWR_Y - CONTACT / 2, x + CONTACT / 2, t.VPWR_Y + CONTACT / 2)
        self.text("nwell.label", "VPB", x, t.VPWR_Y)
        self.box("pwell.pin", x - CONTACT / 2, t.VGND_Y - CONTACT / 2, x + CONTACT / 2, t.VGND_Y + CONTACT / 2)
        self.text("pwell.label", "VNB", x, t.VGND_Y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def families(root):
    """Each cells/<family>/layout.py, loaded as a module, by family name."""
    modules = {}
    for script in sorted(Path(root, "cells").glob("*/layout.py")):
        spec = importlib.util.spec_from_file_location(f"orcanary_cells_{script.parent.name}", script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        modules[script.parent.name] = module
    return modules


def cell_names(root):
    """Every cell that a layout generator draws, in name order."""
    return sorted(name for module in families(root).values() for name in module.CELLS)


def model(root, name):
    """The cell's Verilog model under cells/, or None for a cell that has none."""
    found = sorted(Path(root, "cells").glob(f"*/{name}.v"))
    return found[0] if found else None


def draw_all(root, names=None):
    cells = {}
    for module in families(root).values():
        for name in module.CELLS:
            if names is None or name in names:
                cells[name] = module.draw(name)
    if names is not None:
        missing = sorted(set(names) - set(cells))
        if missing:
            raise KeyError(f"no layout generator draws {', '.join(missing)}")
    return cells
