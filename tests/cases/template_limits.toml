# Each case edits a copy of a freshly drawn cell just past one limit of the row template.
# Edits: move (every box on a layer with the given edge at `at`, by `by` um; with `through`, only the one box
# holding that point), add (a box), text, unlabel, relabel.

[[case]]
name = "VGND met1 rail 5 nm narrow"
cell = "inv_1"
finding = "met1 rail"
edits = [{op = "move", layer = "met1", edge = "top", at = 0.24, by = -0.005}]

[[case]]
name = "VPWR met1 rail 5 nm wide"
cell = "inv_1"
finding = "met1 rail"
edits = [{op = "move", layer = "met1", edge = "top", at = 3.57, by = 0.005}]

[[case]]
name = "VGND li1 rail 5 nm narrow"
cell = "inv_1"
finding = "li1 rail"
edits = [{op = "move", layer = "li1", edge = "top", at = 0.085, by = -0.005}]

[[case]]
name = "VGND met1 rail 21 nm past the left side"
cell = "inv_1"
finding = "VGND met1 on y = 0.0 runs 0.021 um past the left side"
edits = [{op = "move", layer = "met1", edge = "left", at = 0.0, by = -0.021, through = [0.72, 0.0]}]

[[case]]
name = "VGND met1 rail 5 nm past the right side"
cell = "inv_1"
finding = "VGND met1 on y = 0.0 runs 0.005 um past the right side"
edits = [{op = "move", layer = "met1", edge = "right", at = 1.44, by = 0.005, through = [0.72, 0.0]}]

[[case]]
name = "VPWR met1 rail 30 nm past the left side"
cell = "fill_1"
finding = "VPWR met1 on y = 3.33 runs 0.030 um past the left side"
edits = [{op = "move", layer = "met1", edge = "left", at = 0.0, by = -0.030, through = [0.24, 3.33]}]

[[case]]
name = "VPWR met1 rail 5 nm short of the right side"
cell = "inv_1"
finding = "VPWR does not fill"
edits = [{op = "move", layer = "met1", edge = "right", at = 1.44, by = -0.005, through = [0.72, 3.33]}]

[[case]]
name = "met1 in the VGND rail band 5 nm past the left side"
cell = "inv_1"
finding = "VGND met1 on y = 0.0 runs 0.005 um past the left side"
edits = [{op = "add", layer = "met1", box = [-0.005, 0.10, 0.30, 0.60]}]

[[case]]
name = "VGND li1 rail 6 nm past the right side"
cell = "fill_1"
finding = "VGND li1 on y = 0.0 runs 0.006 um past the right side"
edits = [{op = "move", layer = "li1", edge = "right", at = 0.48, by = 0.006, through = [0.24, 0.0]}]

[[case]]
name = "VPWR li1 rail 5 nm past the left side"
cell = "tap_1"
finding = "VPWR li1 on y = 3.33 runs 0.005 um past the left side"
edits = [{op = "move", layer = "li1", edge = "left", at = 0.0, by = -0.005, through = [0.24, 3.33]}]

[[case]]
name = "VGND li1 rail 5 nm short of the left side"
cell = "tap_1"
finding = "VGND does not fill"
edits = [{op = "move", layer = "li1", edge = "left", at = 0.0, by = 0.005, through = [0.24, 0.0]}]

[[case]]
name = "rail mcon off its column"
cell = "fill_1"
finding = "rail mcon"
edits = [
    {op = "move", layer = "mcon", edge = "right", at = 0.325, by = 0.09},
    {op = "move", layer = "mcon", edge = "left", at = 0.155, by = 0.09},
]

[[case]]
name = "nwell bottom 5 nm high"
cell = "inv_1"
finding = "nwell"
edits = [{op = "move", layer = "nwell", edge = "bottom", at = 1.66, by = 0.005}]

[[case]]
name = "nwell overhang 5 nm short"
cell = "fill_1"
finding = "nwell"
edits = [{op = "move", layer = "nwell", edge = "left", at = -0.19, by = 0.005}]

[[case]]
name = "nsdm top 5 nm low"
cell = "inv_1"
finding = "nsdm"
edits = [{op = "move", layer = "nsdm", edge = "top", at = 1.66, by = -0.005}]

[[case]]
name = "psdm top 5 nm low"
cell = "inv_1"
finding = "psdm"
edits = [{op = "move", layer = "psdm", edge = "top", at = 3.52, by = -0.005}]

[[case]]
name = "boundary 5 nm past three sites"
cell = "inv_1"
finding = "width"
edits = [{op = "move", layer = "areaid.sc", edge = "right", at = 1.44, by = 0.005}]

[[case]]
name = "ndiff top 5 nm above its region"
cell = "inv_1"
finding = "nfet region"
edits = [{op = "move", layer = "diff", edge = "top", at = 1.02, by = 0.305}]

[[case]]
name = "ndiff bottom 5 nm below its region"
cell = "inv_1"
finding = "nfet region"
edits = [{op = "move", layer = "diff", edge = "bottom", at = 0.37, by = -0.005}]

[[case]]
name = "pdiff bottom 5 nm below its region"
cell = "inv_1"
finding = "pfet region"
edits = [{op = "move", layer = "diff", edge = "bottom", at = 2.0, by = -0.165}]

[[case]]
name = "pdiff top 5 nm above its region"
cell = "inv_1"
finding = "pfet region"
edits = [{op = "move", layer = "diff", edge = "top", at = 3.0, by = 0.005}]

[[case]]
name = "nfet W 5 nm under 0.36 um"
cell = "inv_1"
finding = "nfet width"
edits = [{op = "move", layer = "diff", edge = "top", at = 1.02, by = -0.295}]

[[case]]
name = "pfet W 5 nm under 0.42 um"
cell = "inv_1"
finding = "pfet width"
edits = [{op = "move", layer = "diff", edge = "bottom", at = 2.0, by = 0.585}]

[[case]]
name = "gate L 5 nm under 0.15 um"
cell = "inv_1"
finding = "nfet length"
edits = [{op = "move", layer = "poly", edge = "left", at = 0.645, by = 0.005}]

[[case]]
name = "pin 5 nm clear of its track point"
cell = "inv_1"
finding = "covers no track point"
edits = [
    {op = "move", layer = "li1", edge = "left", at = 0.155, by = 0.09},
    {op = "relabel", layer = "li1.label", text = "A", to = [0.40, 1.50]},
]

[[case]]
name = "met1 5 nm inside the via clearance of every pin point"
cell = "inv_1"
finding = "pin access"
edits = [{op = "add", layer = "met1", box = [0.46, 1.0, 0.60, 2.0]}]

[[case]]
name = "layer outside the template"
cell = "inv_1"
finding = "layers"
edits = [{op = "add", layer = "78/44", box = [0.3, 1.9, 1.1, 3.1]}]

[[case]]
name = "label alone on a layer outside the template"
cell = "fill_1"
finding = "layers"
edits = [{op = "text", layer = "83/44", text = "fill_1", at = [0.0, 0.0]}]

[[case]]
name = "VPB label missing"
cell = "inv_1"
finding = "VPB has no nwell label"
edits = [{op = "unlabel", layer = "nwell.label", text = "VPB"}]

[[case]]
name = "tap in a logic cell"
cell = "inv_1"
finding = "taps"
edits = [{op = "add", layer = "tap", box = [1.2, 2.1, 1.4, 2.6]}]

[[case]]
name = "tap_1 rail strip of nsdm 5 nm short"
cell = "tap_1"
finding = "rail strip"
edits = [{op = "move", layer = "nsdm", edge = "top", at = 0.19, by = -0.005}]

[[case]]
name = "tap_1 psdm 5 nm into the nsdm strip"
cell = "tap_1"
finding = "nsdm and psdm overlap"
edits = [{op = "move", layer = "psdm", edge = "bottom", at = 0.19, by = -0.005}]

[[case]]
name = "met1 strap 50 nm past the left side, away from the rails"
cell = "inv_1"
finding = "met1 side"
edits = [{op = "add", layer = "met1", box = [-0.05, 1.0, 0.30, 1.2]}]

[[case]]
name = "li1 5 nm past the right side, away from the rails"
cell = "inv_1"
finding = "li1 side"
edits = [{op = "add", layer = "li1", box = [1.20, 1.0, 1.445, 1.2]}]
