from pathlib import Path

import klayout.db as db

from orcanary import lef
from orcanary import template as t
from orcanary.layout import DBU, LAYERS, nm

ALLOWED_LAYERS = set(LAYERS.values())
VIA_CLEARANCE = 0.085 + 0.14  # half an mcon pad plus met1 spacing


class Findings(list):
    def add(self, rule, text):
        self.append(f"{rule}: {text}")


def box_um(box):
    return f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}; {box.right * DBU:.3f}, {box.top * DBU:.3f})"


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def covers(region, x, y):
    dot = db.Region(db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))
    return (dot - region).is_empty()


def exactly(findings, rule, region, expected):
    """The merged region must be the expected box and nothing else."""
    target = db.Region(expected)
    if region.is_empty():
        findings.add(rule, f"missing, expected {box_um(expected)}")
    elif not (region ^ target).is_empty():
        findings.add(rule, f"drawn as {box_um(region.bbox())}, expected {box_um(expected)}")


def check(gds):
    """Every way the GDS leaves the row template, as a list of findings. Unreadable input raises."""
    layout, cell = lef.read_cell(gds)
    findings = Findings()
    name = cell.name
    is_tap = name == t.TAP_CELL

    def layer(key):
        return lef.region(layout, cell, key)

    # LAYERS
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in ALLOWED_LAYERS and not cell.shapes(index).is_empty():
            findings.add("layers", f"{info.layer}/{info.datatype} is not a layer of the template")

    # BOUNDARY
    boundary = layer("areaid.sc")
    if boundary.is_empty():
        findings.add("areaid.sc", "no cell boundary")
        return findings
    outline = boundary.bbox()
    width = outline.width() * DBU
    sites = round(width / t.SITE_WIDTH)
    if outline.left != 0 or outline.bottom != 0 or outline.height() != nm(t.ROW_HEIGHT):
        findings.add("areaid.sc", f"boundary {box_um(outline)} is not 0, 0 to width, {t.ROW_HEIGHT}")
    if sites < 1 or outline.width() != nm(sites * t.SITE_WIDTH):
        findings.add("width", f"{width:.3f} um is not a multiple of {t.SITE_WIDTH} um")
    exactly(findings, "areaid.sc", boundary, outline)
    right = outline.right * DBU

    # RAILS
    for net, y in (("VGND", t.VGND_Y), ("VPWR", t.VPWR_Y)):
        for key, rail_width in (("met1", t.RAIL_MET1_WIDTH), ("li1", t.RAIL_LI1_WIDTH)):
            drawn = layer(key)
            half = rail_width / 2
            if not (db.Region(box(0, y - half, right, y + half)) - drawn).is_empty():
                findings.add(f"{key} rail", f"{net} does not fill {rail_width} um on y = {y} across the cell")
            # Straps may leave the rail, but a sliver across the whole width means a wider rail.
            for sliver in (box(0, y + half, right, y + half + 0.001), box(0, y - half - 0.001, right, y - half)):
                if (db.Region(sliver) - drawn).is_empty():
                    findings.add(f"{key} rail", f"{net} is wider than {rail_width} um on y = {y}")
            # Any shape on the layer within the band counts, not only the rail box.
            span = drawn.bbox() + outline
            reach = (drawn & db.Region(db.Box(span.left, nm(y - half), span.right, nm(y + half)))).bbox()
            if not reach.empty():
                for side, past in (("left", -reach.left), ("right", reach.right - outline.right)):
                    if past > 0:
                        findings.add(f"{key} rail",
                                     f"{net} {key} on y = {y} runs {past * DBU:.3f} um past the {side} side")
        mcon = layer("mcon")
        for k in range(sites):
            x = t.RAIL_MCON_X0 + k * t.SITE_WIDTH
            if not covers(mcon, x, y):
                findings.add("rail mcon", f"{net} has no mcon at x = {x:.2f}")

    # SIDES
    # Rows abut at the cell sides, so li1 and met1 away from the rails stay inside them too.
    for key in ("li1", "met1"):
        drawn = layer(key)
        for y in (t.VGND_Y, t.VPWR_Y):
            half = (t.RAIL_MET1_WIDTH if key == "met1" else t.RAIL_LI1_WIDTH) / 2
            drawn -= db.Region(box(-10, y - half, right + 10, y + half))
        reach = drawn.bbox()
        if not reach.empty():
            for side, past in (("left", -reach.left), ("right", reach.right - outline.right)):
                if past > 0:
                    findings.add(f"{key} side", f"{key} runs {past * DBU:.3f} um past the {side} side")

    # WELLS AND IMPLANTS
    exactly(findings, "nwell", layer("nwell"),
            box(-t.NWELL_OVERHANG, t.NWELL_Y[0], right + t.NWELL_OVERHANG, t.NWELL_Y[1]))
    nsdm, psdm = layer("nsdm"), layer("psdm")
    if is_tap:
        frame = db.Region(box(0, t.NSDM_Y[0], right, t.PSDM_Y[1]))
        for key, implant in (("nsdm", nsdm), ("psdm", psdm)):
            if not (implant - frame).is_empty():
                findings.add(key, f"drawn outside {box_um(frame.bbox())}")
        if not (nsdm & psdm).is_empty():
            findings.add("implants", "nsdm and psdm overlap")
        # The strips along the rails must match the flipped row across each rail.
        for key, implant, strip in (("nsdm", nsdm, box(0, t.NSDM_Y[0], right, -t.NSDM_Y[0])),
                                    ("psdm", psdm, box(0, 2 * t.ROW_HEIGHT - t.PSDM_Y[1], right, t.PSDM_Y[1]))):
            if not (db.Region(strip) - implant).is_empty():
                findings.add(key, f"does not cover the rail strip {box_um(strip)}")
    else:
        exactly(findings, "nsdm", nsdm, box(0, t.NSDM_Y[0], right, t.NSDM_Y[1]))
        exactly(findings, "psdm", psdm, box(0, t.PSDM_Y[0], right, t.PSDM_Y[1]))

    # DEVICES
    diff, poly, taps = layer("diff"), layer("poly"), layer("tap")
    if not taps.is_empty() and not is_tap:
        findings.add("taps", "a logic cell carries a tap")
    regions = {"nfet": (nsdm, t.NDIFF_Y, t.NFET_MIN_W), "pfet": (psdm, t.PDIFF_Y, t.PFET_MIN_W)}
    for kind, (implant, (low, high), min_w) in regions.items():
        doped = diff & implant
        band = db.Region(box(-1, low, right + 1, high))
        if not (doped - band).is_empty():
            findings.add(f"{kind} region", f"diffusion {box_um((doped - band).bbox())} leaves y {low} to {high}")
        for gate in (doped & poly).each():
            gate_box = gate.bbox()
            w, length = gate_box.height() * DBU, gate_box.width() * DBU
            if gate.num_points() != 4 or gate.area() != gate_box.area():
                findings.add(f"{kind} gate", f"gate at {box_um(gate_box)} is not a plain rectangle")
            if w < min_w - 1e-9:
                findings.add(f"{kind} width", f"W = {w:.3f} um at {box_um(gate_box)} is under {min_w}")
            if length < t.MIN_L - 1e-9:
                findings.add(f"{kind} length", f"L = {length:.3f} um at {box_um(gate_box)} is under {t.MIN_L}")
    stray = diff - nsdm - psdm
    if not stray.is_empty():
        findings.add("diffusion", f"{box_um(stray.bbox())} has no implant")

    # POWER LABELS
    texts = {key: {text for text, _ in lef.labels(layout, cell, key)}
             for key in ("met1.label", "nwell.label", "pwell.label")}
    for net in ("VPWR", "VGND"):
        if net not in texts["met1.label"]:
            findings.add("power labels", f"{net} has no met1 label")
    if not is_tap:
        if "VPB" not in texts["nwell.label"]:
            findings.add("power labels", "VPB has no nwell label")
        if "VNB" not in texts["pwell.label"]:
            findings.add("power labels", "VNB has no pwell label")

    # SIGNAL PINS
    li1, met1 = layer("li1"), layer("met1")
    points = t.pin_track_points(width)
    for text, position in lef.labels(layout, cell, "li1.label"):
        shape = li1.interacting(db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)))
        if shape.is_empty():
            findings.add("pins", f"{text} is labelled off li1")
            continue
        covered = [(x, y) for x, y in points if covers(shape, x, y)]
        if not covered:
            findings.add("pins", f"{text} covers no track point with 1 <= j <= 7")
            continue
        free = [(x, y) for x, y in covered
                if (met1 & db.Region(box(x - VIA_CLEARANCE, y - VIA_CLEARANCE, x + VIA_CLEARANCE, y + VIA_CLEARANCE))).is_empty()]
        if not free:
            findings.add("pin access", f"{text} has no track point clear of met1")
    return findings


def check_folder(folder):
    paths = sorted(Path(folder).glob("*.gds"))
    if not paths:
        raise FileNotFoundError(f"no GDS in {folder}")
    return {path.stem: check(path) for path in paths}
