from pathlib import Path

import klayout.db as db

from orcanary import lef
from orcanary import template as t
from orcanary.monitor import place as p
from orcanary.template_check import VIA_CLEARANCE, box, covers

NET = 1  # GDS property attribute that names a wire's net

LAYERS = {
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "met4.label": (71, 5),
    "met4.pin": (71, 16),
}

# WIDTHS AND PADS, in nm
# The cuts and their enclosures are those of the kit's vias in its technology LEF (L1M1_PR, M1M2_PR, M2M3_PR,
# M3M4_PR). The met2 and met3 pads are drawn square, so that a net's wire length is the sum of its rectangles'
# long sides less their short sides.
MET2_WIDTH = 140
MET3_WIDTH = 2 * p.MET3_HALF_PAD  # as wide as a via2's met3 pad, so that a run and its pads leave no notch
MET4_WIDTH = 480
MET4_PAD_LENGTH = 40  # the least strap length between its end rails, so that 0.48 by 0.52 um meets 0.24 um2
MCON = 170
VIA1 = 150
VIA2 = 200
VIA3 = 200
MET1_PAD = (320, 260)
MET2_PAD = 320  # under a via1
POWER_MET2_PAD = 370  # under a power via2, square
MET3_PAD = 2 * p.MET3_HALF_PAD
POWER_MET3_PAD = (480, 520)  # alone between via2 and via3, so it meets met3's minimum area by itself

# OUTLINE
# The leaf cells' met1 rails lie half outside their rows, so the outline runs along the outer edge of the bottom
# and top rails, and the macro is written shifted up by half a rail to put the outline's corner at the origin.
RAIL_HALF = round(t.RAIL_MET1_WIDTH * 1000) // 2

class MacroError(ValueError):
    pass


class Macro:
    def __init__(self, row, placement, rows, gds_folder):
        if rows < 1:
            raise MacroError(f"a macro needs at least one row, not {rows}")
        if rows > placement.rows:
            raise MacroError(f"{rows} rows: the placement keeps ERR columns for at most {placement.rows} rows; place "
                             f"the row pair for {rows}")
        self.row = row
        self.placement = placement
        self.rows = rows
        self.name = f"monitor_{row.taps}x{rows}"
        self.width = placement.width * p.SITE
        self.height = rows * p.PAIR
        self.bottom, self.top_edge = -RAIL_HALF, self.height + RAIL_HALF  # the outline, before the shift
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)
        self.masters, self.source = {}, {}
        for master in sorted({row.launch, row.feedback, row.stage, row.errff, row.tap, row.fill}):
            self.masters[master] = self.load(Path(gds_folder, f"{master}.gds"), master)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.properties = {}

    def load(self, path, master):
        if not path.is_file():
            raise FileNotFoundError(f"no GDS of {master} at {path}; run make cells")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(master)
        if cell is None:
            raise MacroError(f"{path}: no cell {master}")
        target = self.layout.create_cell(master)
        target.copy_tree(cell)
        self.source[master] = (source, cell)
        return target

    # SHAPES
    def net(self, name):
        if name not in self.properties:
            self.properties[name] = self.layout.properties_id([(NET, name)])
        return self.properties[name]

    def rect(self, layer, net, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)),
                                                   self.net(net))

    def square(self, layer, net, x, y, size):
        self.rect(layer, net, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def segment(self, layer, net, x0, y0, x1, y1, width):
        """A straight wire whose rectangle runs half its width past each end."""
        if x0 != x1 and y0 != y1:
            raise MacroError(f"{net}: a wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        if (x0, y0) == (x1, y1):
            return
        half = width // 2
        self.rect(layer, net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin_stack(self, net, x, y):
        """li1 to met2 at a pin's access point."""
        self.square("mcon", net, x, y, MCON)
        self.rect("met1", net, x - MET1_PAD[0] // 2, y - MET1_PAD[1] // 2, x + MET1_PAD[0] // 2, y + MET1_PAD[1] // 2)
        self.square("via", net, x, y, VIA1)
        self.square("met2", net, x, y, MET2_PAD)

    def via2(self, net, x, y):
        across, along = p.MET2_VIA2_PAD
        self.rect("met2", net, x - across // 2, y - along // 2, x + across // 2, y + along // 2)
        self.square("via2", net, x, y, VIA2)
        self.square("met3", net, x, y, MET3_PAD)

    def drop(self, net, x, y_pin, y_track):
        """A pin's stack, its met2 to a met3 track, and the via2 there."""
        self.pin_stack(net, x, y_pin)
        self.segment("met2", net, x, y_pin, x, y_track, MET2_WIDTH)
        self.via2(net, x, y_track)

    def run(self, net, y, columns):
        self.segment("met3", net, min(columns), y, max(columns), y, MET3_WIDTH)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(net, db.Trans(x, y)))

    # PLACEMENT
    def place(self):
        """Every row pair's instances in both rows, the reserved taps, and fill_1 in every free site."""
        for pair in range(self.rows):
            base = pair * p.PAIR
            for each, instances in self.placement.by_row().items():
                taken = set()
                cells = list(instances) + [("reserved_left", self.row.tap, 0)]
                cells += [(f"reserved_right_{k}", self.row.tap, self.placement.width - p.RIGHT + k)
                          for k in range(p.RIGHT)]
                for name, master, site in cells:
                    self.instance(master, site, base, each == 1)
                    taken.update(range(site, site + self.sites(master)))
                for site in range(self.placement.width):
                    if site not in taken:
                        self.instance(self.row.fill, site, base, each == 1)

    def sites(self, master):
        source, cell = self.source[master]
        boundary = source.layer(81, 4)
        extent = cell.bbox_per_layer(boundary)
        return round(extent.width() * source.dbu / t.SITE_WIDTH)

    def instance(self, master, site, base, flipped):
        x = site * p.SITE
        if flipped:
            trans = db.Trans(db.Trans.M0, x, base + p.PAIR)
        else:
            trans = db.Trans(db.Trans.R0, x, base)
        self.top.insert(db.CellInstArray(self.masters[master].cell_index(), trans))

    # ACCESS
    def check_access(self):
        """Every access point that the macro uses is a free track point of its pin in the drawn cell."""
        wanted = {
            (self.row.stage, "A"): [p.STAGE_A], (self.row.stage, "Y"): [p.STAGE_Y_LINK, *p.STAGE_Y_TAP.values()],
            (self.row.feedback, "A"): [p.INV_A], (self.row.feedback, "Y"): [p.INV_Y],
            (self.row.launch, "CLK"): [p.DFF_CLK], (self.row.launch, "D"): [p.DFF_D], (self.row.launch, "Q"): [p.DFF_Q],
            (self.row.errff, "CLK"): [p.ERRFF_CLK], (self.row.errff, "D"): list(p.ERRFF_D),
            (self.row.errff, "ERR"): [p.ERRFF_ERR],
        }
        for (master, pin), points in wanted.items():
            free = free_points(*self.source[master], pin)
            for point in points:
                if point not in free:
                    raise MacroError(f"{master}: {pin} has no free access point at {point} nm (free: {sorted(free)})")

    # WIRES
    def wire(self):
        row, placement = self.row, self.placement
        clock_columns = []
        for pair in range(self.rows):
            base = pair * p.PAIR
            prefix = f"r{pair}."
            x = placement.x
            y = lambda instance, local: base + placement.y(instance, local)  # noqa: E731
            line = base + p.LINE_TRACK

            # LAUNCH FLOP
            chain = placement.chain()
            launched = [(x("launch", p.DFF_Q[0]), y("launch", p.DFF_Q[1])),
                        (x("feedback", p.INV_A[0]), y("feedback", p.INV_A[1])),
                        (x(chain[0], p.STAGE_A[0]), y(chain[0], p.STAGE_A[1]))]
            for column, at in launched:
                self.drop(prefix + "launched", column, at, line)
            self.run(prefix + "launched", line, [column for column, _ in launched])
            toggle_track = base + placement.y("launch", p.TOGGLE_TRACK)
            toggle = [(x("feedback", p.INV_Y[0]), y("feedback", p.INV_Y[1])),
                      (x("launch", p.DFF_D[0]), y("launch", p.DFF_D[1]))]
            for column, at in toggle:
                self.drop(prefix + "toggle", column, at, toggle_track)
            self.run(prefix + "toggle", toggle_track, [column for column, _ in toggle])

            # RULER LINKS
            for index, (here, there) in enumerate(zip(chain, chain[1:]), 1):
                net = prefix + (f"delay_{index}" if index <= row.offset else f"link_{index - row.offset}")
                start = (x(here, p.STAGE_Y_LINK[0]), y(here, p.STAGE_Y_LINK[1]))
                end = (x(there, p.STAGE_A[0]), y(there, p.STAGE_A[1]))
                for column, at in (start, end):
                    self.drop(net, column, at, line)
                self.run(net, line, [start[0], end[0]])

            # TAP NETS
            for k in range(1, row.taps + 1):
                net = f"{prefix}tap_{k}"
                stage, flop = f"stage_{k}", f"errff_{k}"
                local = placement.tap_track[k]
                track = base + placement.y(stage, local)
                access = p.STAGE_Y_TAP[local]
                d = p.ERRFF_D[placement.d_access[k]]
                ends = [(x(stage, access[0]), y(stage, access[1])), (x(flop, d[0]), y(flop, d[1]))]
                for column, at in ends:
                    self.drop(net, column, at, track)
                self.run(net, track, [column for column, _ in ends])

            # CLOCK
            # Each row's clock pins drop to the spine at its outer edge, which the trunk joins.
            for upper in (False, True):
                drops = [(x(name, offset), y(name, local))
                         for name, offset, local in self.clock_pins() if placement.upper(name) == upper]
                if not drops:
                    continue
                spine = base + p.pair_y(p.CLOCK_TRACK, upper)
                for column, at in drops:
                    self.drop("CLK", column, at, spine)
                self.via2("CLK", TRUNK, spine)
                self.run("CLK", spine, [TRUNK] + [column for column, _ in drops])
                clock_columns.append(spine)

            # ERR
            # A lower row's ERR leaves through the macro's bottom edge and an upper row's through its top. The wire
            # of the pair j rows from that edge jogs j columns to the left on its row's ERR track, so that it passes
            # every pair nearer the edge on a column of its own.
            for k in range(1, row.taps + 1):
                flop = f"errff_{k}"
                net = f"ERR[{pair * row.taps + k - 1}]"
                upper = placement.upper(flop)
                steps = self.rows - 1 - pair if upper else pair
                pin = (x(flop, p.ERRFF_ERR[0]), y(flop, p.ERRFF_ERR[1]))
                column = pin[0] - steps * p.SITE
                edge = self.top_edge if upper else self.bottom
                if steps:
                    track = base + p.pair_y(p.ERR_TRACK, upper)
                    self.drop(net, pin[0], pin[1], track)
                    self.run(net, track, [pin[0], column])
                    self.via2(net, column, track)
                    start = track
                else:
                    self.pin_stack(net, *pin)
                    start = pin[1]
                self.rect("met2", net, column - MET2_WIDTH // 2, start, column + MET2_WIDTH // 2, edge)
                inner = edge + (-MET2_WIDTH if upper else MET2_WIDTH)
                self.rect("met2.pin", net, column - MET2_WIDTH // 2, min(edge, inner), column + MET2_WIDTH // 2,
                          max(edge, inner))
                self.label("met2.label", net, column, (edge + inner) // 2)

        # CLOCK TRUNK
        self.rect("met2", "CLK", TRUNK - MET2_WIDTH // 2, self.bottom, TRUNK + MET2_WIDTH // 2, max(clock_columns))
        self.rect("met2.pin", "CLK", TRUNK - MET2_WIDTH // 2, self.bottom, TRUNK + MET2_WIDTH // 2,
                  self.bottom + MET2_WIDTH)
        self.label("met2.label", "CLK", TRUNK, self.bottom + MET2_WIDTH // 2)

        # POWER
        # A met4 strap per supply at the right end, over the reserved taps, tied to every rail of its supply.
        ground, power = self.width - p.SITE // 2, self.width - p.SITE * 5 // 2
        for net, column, rails in (("VGND", ground, range(0, self.height + 1, p.PAIR)),
                                   ("VPWR", power, range(p.ROW, self.height, p.PAIR))):
            for y in rails:
                self.square("via", net, column, y, VIA1)
                self.square("met2", net, column, y, POWER_MET2_PAD)
                self.square("via2", net, column, y, VIA2)
                self.power_pad(net, column, y)
                self.square("via3", net, column, y, VIA3)
            # a supply with one rail (VPWR of a one-pair macro) gets a met4 pad of the minimum area (m4.4a)
            low, high = min(rails), max(rails)
            if high - low < MET4_PAD_LENGTH:
                low, high = (low + high - MET4_PAD_LENGTH) // 2, (low + high + MET4_PAD_LENGTH) // 2
            self.rect("met4", net, column - MET4_WIDTH // 2, low - MET4_WIDTH // 2, column + MET4_WIDTH // 2,
                      high + MET4_WIDTH // 2)
            self.rect("met4.pin", net, column - MET4_WIDTH // 2, low, column + MET4_WIDTH // 2, high)
            self.label("met4.label", net, column, (low + high) // 2)

    def clock_pins(self):
        """(instance, cell-local x, cell-local y) of every clock pin of the row pair."""
        pins = [("launch", *p.DFF_CLK)]
        pins += [(f"errff_{k}", *p.ERRFF_CLK) for k in range(1, self.row.taps + 1)]
        return pins

    def power_pad(self, net, x, y):
        """A met3 pad between via2 and via3, moved inside the outline on the bottom and top rails."""
        width, height = POWER_MET3_PAD
        low = min(max(y - height // 2, self.bottom), self.top_edge - height)
        self.rect("met3", net, x - width // 2, low, x + width // 2, low + height)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.top.transform(db.Trans(0, -self.bottom))
        self.layout.write(str(path))
        return path


TRUNK = p.SITE // 2  # the clock trunk's column, over the reserved tap_1 of site 0


def free_points(source, cell, pin):
    """A pin's track points, cell-local nm, that its li1 covers with room for an mcon and clear of met1."""
    li1 = db.Region(cell.begin_shapes_rec(source.layer(67, 20)))
    met1 = db.Region(cell.begin_shapes_rec(source.layer(68, 20)))
    width = cell.bbox_per_layer(source.layer(81, 4)).width() * source.dbu
    free = set()
    for text, position in lef.labels(source, cell, "li1.label"):
        if text != pin:
            continue
        shape = li1.interacting(db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)))
        for x, y in t.pin_track_points(width):
            if not covers(shape, x, y):
                continue
            X, Y = round(x * 1000), round(y * 1000)
            cut = db.Region(db.Box(X - MCON // 2, Y - MCON // 2, X + MCON // 2, Y + MCON // 2))
            clear = (met1 & db.Region(box(x - VIA_CLEARANCE, y - VIA_CLEARANCE, x + VIA_CLEARANCE,
                                          y + VIA_CLEARANCE))).is_empty()
            if (cut - shape).is_empty() and clear:
                free.add((X, Y))
    return free


def build(row, placement, rows, gds_folder, out):
    macro = Macro(row, placement, rows, gds_folder)
    macro.check_access()
    macro.place()
    macro.wire()
    return macro.write(out)
