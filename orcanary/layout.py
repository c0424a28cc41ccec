import importlib.util
from dataclasses import dataclass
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
DIFF_ENCLOSURE = 0.06  # of a contact across the column
DIFF_END = 0.04  # and along it
LI_ENCLOSURE = 0.08
POLY_ENCLOSURE = (0.05, 0.08)  # of a poly contact, across and along its pad
NPC_ENCLOSURE = 0.10
MCON_ENCLOSURE = (0.03, 0.06)  # met1 around an mcon, across and along

# DEVICE RULES
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13
DIFF_SPACE = 0.27
POLY_CONTACT_TO_NDIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235  # licon.9 with psdm.5a, as Magic's deck reads them
NPC_SPACE = 0.27

# WIRES
LI_WIDTH = 0.17
LI_SPACE = 0.17
MET1_WIDTH = 0.14


def read(path):
    """A GDS file as a layout in the library's database unit."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected {DBU}")
    return layout


def nm(value):
    return int(round(value / DBU))


def um(value):
    return round(value, 3)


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

    # WIRES AND CONTACTS
    def wire(self, layer, *points, width=None):
        """A Manhattan path through `points`, each end squared off by half the width."""
        width = width or {"li1": LI_WIDTH, "met1": MET1_WIDTH, "poly": t.MIN_L}[layer]
        half = width / 2
        if len(points) < 2:
            raise ValueError(f"{self.name}: a {layer} wire needs two points")
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{self.name}: {layer} wire from {x0},{y0} to {x1},{y1} is not Manhattan")
            self.box(layer, um(min(x0, x1) - half), um(min(y0, y1) - half),
                     um(max(x0, x1) + half), um(max(y0, y1) + half))

    def mcon(self, x, y, along="x"):
        """An mcon at (x, y) with its met1 pad, the longer enclosure along `along`."""
        half = CONTACT / 2
        self.box("mcon", um(x - half), um(y - half), um(x + half), um(y + half))
        across, length = MCON_ENCLOSURE
        dx, dy = (length, across) if along == "x" else (across, length)
        self.box("met1", um(x - half - dx), um(y - half - dy), um(x + half + dx), um(y + half + dy))

    def gate_contact(self, x, y, along="x"):
        """A poly contact centred at (x, y): pad, licon, npc and li1, the li1 longer along `along`."""
        half = CONTACT / 2
        across, length = POLY_ENCLOSURE
        self.box("licon1", um(x - half), um(y - half), um(x + half), um(y + half))
        self.box("poly", um(x - half - across), um(y - half - length), um(x + half + across), um(y + half + length))
        self.box("npc", um(x - half - NPC_ENCLOSURE), um(y - half - NPC_ENCLOSURE),
                 um(x + half + NPC_ENCLOSURE), um(y + half + NPC_ENCLOSURE))
        dx, dy = (LI_ENCLOSURE, 0) if along == "x" else (0, LI_ENCLOSURE)
        self.box("li1", um(x - half - dx), um(y - half - dy), um(x + half + dx), um(y + half + dy))

    def write(self, path):
        self.merge_npc()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path

    def merge_npc(self):
        """npc as rectangles: cuts closer than the npc spacing join, and each joined group takes its bounding box."""
        shapes = self.cell.shapes(self.layer("npc"))
        if shapes.is_empty():
            return
        grow = nm(NPC_SPACE / 2)
        merged = db.Region(shapes)
        while True:
            # Square corners, so that cuts closer than the spacing across a diagonal join too
            joined = merged.sized(grow, grow, 0).sized(-grow, -grow, 0).merged()
            boxes = db.Region([polygon.bbox() for polygon in joined.each()]).merged()
            if (boxes ^ merged).is_empty():
                break
            merged = boxes
        shapes.clear()
        for polygon in merged.each():
            shapes.insert(polygon.bbox())


# DEVICE ROWS
@dataclass
class Contact:
    n: str | None = None
    p: str | None = None


@dataclass
class Gate:
    n: str | None = None
    p: str | None = None
    length: float = t.MIN_L
    wn: float | None = None
    wp: float | None = None


def contact(n=None, p=None):
    """A column of diffusion contacts: the net in the nfet row and in the pfet row (None: no diffusion)."""
    return Contact(n, p)


def gate(net=None, *, n=None, p=None, length=t.MIN_L, wn=None, wp=None):
    """A poly column: one net over both rows, or separate nets `n` and `p` on a poly split between them."""
    if net is not None:
        n = p = net
    if n is None and p is None:
        raise ValueError("a gate column needs a net")
    return Gate(n, p, length, wn, wp)


def pitch(a, b):
    """Least centre distance between two neighbouring entries of one row, each ('c' or 'g', length or 0)."""
    (kind_a, length_a), (kind_b, length_b) = a, b
    if kind_a == "c" and kind_b == "c":
        return CONTACT + 2 * DIFF_ENCLOSURE + DIFF_SPACE
    if kind_a == "g" and kind_b == "g":
        return POLY_SPACE + (length_a + length_b) / 2
    return CONTACT / 2 + LICON_TO_GATE + (length_a + length_b) / 2


class Devices:
    """Transistors along shared columns: nfets on the lower diffusion, pfets on the upper.

    Each row's diffusion runs from a contact column through gates to a contact column. Two contact columns
    in a row with no gate between, or a column with nothing in that row, break it. Widths are per row,
    and a gate may set its own; every contact column then takes the widest of its neighbouring gates.
    """

    def __init__(self, cell, columns, x0, wn, wp, spacing=None):
        self.cell = cell
        self.columns = list(columns)
        self.widths = {"n": wn, "p": wp}
        self.x = self.place(x0, spacing or {})
        self.segments = {row: self.split(row) for row in "np"}
        self.pads = {}
        self.draw()

    def entry(self, column, row):
        net = getattr(column, row)
        if net is None:
            return None
        return ("g", column.length) if isinstance(column, Gate) else ("c", 0)

    def place(self, x0, spacing):
        """Each column as far left as every row and the poly between gates allow; `spacing` adds room."""
        xs = [x0]
        last = {row: (0, self.entry(self.columns[0], row)) for row in "np"}
        for index in range(1, len(self.columns)):
            column = self.columns[index]
            x = xs[-1]
            previous = self.columns[index - 1]
            if isinstance(column, Gate) and isinstance(previous, Gate):
                x = max(x, xs[-1] + POLY_SPACE + (column.length + previous.length) / 2)
            if isinstance(column, Contact) and isinstance(previous, Contact):
                x = max(x, xs[-1] + CONTACT + LI_SPACE)
            for row in "np":
                here = self.entry(column, row)
                if here is None:
                    continue
                at, before = last[row]
                if before is not None:
                    gap = pitch(before, here)
                    if index - at > 1 and "g" in (before[0], here[0]):
                        raise ValueError(f"{self.cell.name}: column {index} leaves a gate in the {row} row "
                                         "without diffusion on one side")
                    x = max(x, xs[at] + gap)
                last[row] = (index, here)
            xs.append(um(x + spacing.get(index, 0)))
        return [um(x) for x in xs]

    def split(self, row):
        """Diffusion segments of a row as lists of column indices, each from contact to contact."""
        segments, current = [], []
        for index, column in enumerate(self.columns):
            here = self.entry(column, row)
            if here is None:
                if current:
                    segments.append(current)
                current = []
                continue
            if here[0] == "c" and current and self.entry(self.columns[current[-1]], row)[0] == "c":
                segments.append(current)
                current = []
            current.append(index)
        if current:
            segments.append(current)
        for segment in segments:
            ends = [self.entry(self.columns[i], row)[0] for i in (segment[0], segment[-1])]
            if ends != ["c", "c"] or len(segment) < 3:
                names = [getattr(self.columns[i], row) for i in segment]
                raise ValueError(f"{self.cell.name}: {row} diffusion {names} must run from a contact to a contact")
        return segments

    def width(self, index, row):
        column = self.columns[index]
        if isinstance(column, Gate):
            own = column.wn if row == "n" else column.wp
            return own or self.widths[row]
        neighbours = [self.width(i, row) for i in (index - 1, index + 1)
                      if 0 <= i < len(self.columns) and self.entry(self.columns[i], row) is not None
                      and isinstance(self.columns[i], Gate)]
        return max(neighbours)

    def span(self, index, row):
        """Bottom and top of the diffusion at a column."""
        w = self.width(index, row)
        if row == "n":
            return t.NDIFF_Y[0], um(t.NDIFF_Y[0] + w)
        return um(t.PDIFF_Y[1] - w), t.PDIFF_Y[1]

    def draw(self):
        cell = self.cell
        half = CONTACT / 2
        diffusion = db.Region()
        for row in "np":
            for segment in self.segments[row]:
                for position, index in enumerate(segment):
                    bottom, top = self.span(index, row)
                    if isinstance(self.columns[index], Contact):
                        left = self.x[index] - half - (DIFF_ENCLOSURE if position == 0 else 0)
                        right = self.x[index] + half + (DIFF_ENCLOSURE if position == len(segment) - 1 else 0)
                    else:
                        left, right = self.x[segment[position - 1]], self.x[segment[position + 1]]
                        wide = [self.width(segment[position + step], row) for step in (-1, 1)
                                if isinstance(self.columns[segment[position + step]], Gate)]
                        if any(w != self.width(index, row) for w in wide):
                            raise ValueError(f"{cell.name}: gates in series at column {index} differ in width")
                    diffusion.insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        diffusion.merge()
        shapes = cell.cell.shapes(cell.layer("diff"))
        for polygon in diffusion.each():
            shapes.insert(polygon.bbox() if polygon.is_box() else polygon)

        for index, column in enumerate(self.columns):
            x = self.x[index]
            if isinstance(column, Contact):
                for row in "np":
                    net = getattr(column, row)
                    if net is None:
                        continue
                    bottom, top = self.span(index, row)
                    low, high = cell.contacts("licon1", um(x - half), um(x + half), bottom + DIFF_END, top - DIFF_END)
                    pad = (um(x - half), um(low - LI_ENCLOSURE), um(x + half), um(high + LI_ENCLOSURE))
                    if net in ("VGND", "VPWR"):
                        rail = t.VGND_Y if net == "VGND" else t.VPWR_Y
                        pad = (pad[0], min(pad[1], rail), pad[2], max(pad[3], rail))
                    cell.box("li1", *pad)
                    self.pads[index, row] = pad
                continue
            self.draw_gate(index, column)

    def draw_gate(self, index, column):
        """The poly of a gate column over its rows, split in the channel when the two nets differ."""
        x0, x1 = um(self.x[index] - column.length / 2), um(self.x[index] + column.length / 2)
        if column.n == column.p:
            self.cell.box("poly", x0, t.NDIFF_Y[0] - POLY_ENDCAP, x1, t.PDIFF_Y[1] + POLY_ENDCAP)
            return
        if column.n:
            self.cell.box("poly", x0, t.NDIFF_Y[0] - POLY_ENDCAP, x1, um(self.span(index, "n")[1] + POLY_ENDCAP))
        if column.p:
            self.cell.box("poly", x0, um(self.span(index, "p")[0] - POLY_ENDCAP), x1, t.PDIFF_Y[1] + POLY_ENDCAP)

    # ROUTING AIDS
    def pad(self, index, row):
        """The li1 over a contact column's contacts in a row."""
        return self.pads[index, row]

    def gate_contact(self, index, y, dx=0.0, along="x"):
        """A poly contact at height y on a gate column, shifted sideways by dx, with poly joining it to the gate."""
        column = self.columns[index]
        if not isinstance(column, Gate):
            raise ValueError(f"{self.cell.name}: column {index} is no gate")
        x = self.x[index]
        x0, x1 = um(x - column.length / 2), um(x + column.length / 2)
        middle = (t.NDIFF_Y[1] + t.PDIFF_Y[0]) / 2
        if column.n != column.p:
            if column.n and (y < middle or not column.p):
                self.cell.box("poly", x0, t.NDIFF_Y[0], x1, um(max(y, t.NDIFF_Y[0])))
            else:
                self.cell.box("poly", x0, um(min(y, t.PDIFF_Y[1])), x1, t.PDIFF_Y[1])
        along_pad = CONTACT / 2 + POLY_ENCLOSURE[1]
        if dx:
            self.cell.box("poly", um(min(x0, x + dx)), um(y - along_pad), um(max(x1, x + dx)), um(y + along_pad))
        self.cell.gate_contact(um(x + dx), y, along)


def family(script):
    """A family's layout.py, loaded as a module."""
    script = Path(script)
    spec = importlib.util.spec_from_file_location(f"orcanary_cells_{script.parent.name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def families(root):
    """Each cells/<family>/layout.py, loaded as a module, by family name."""
    return {script.parent.name: family(script) for script in sorted(Path(root, "cells").glob("*/layout.py"))}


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
