# Each case is drawn into a GDS of its own, its rectangles as boxes in the top cell monitor_8x4 with their net as
# GDS property 1 (none where a rectangle has no net). Corners are left, bottom, right and top in um. A wire of width
# w from x0 to x1 is the rectangle from x0 - w/2 to x1 + w/2, so its length is the long side less the short one.
# Every case that the check reads through is checked with its rectangles in the order listed and reversed.
#
# Such a case gives the spread in um and its faults, each as query, kind and the two nets in name order. A case that
# must fail gives a part of its error message. A case may also set the rlimit, the name of the top cell (top), the
# database unit in um (dbu), a damage to the file (missing, truncated or no_endlib), the rectangles of a cell placed
# once in the top cell (child), shapes drawn as polygons or paths (polygons, paths), and OASIS in place of GDS
# (format = "oasis").

# LENGTH SPREAD
[[case]]
name = "spread 0.47 um over met2 and met3"
spread = 0.47
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 1.07, 0.07]},  # 1.00
    {layer = "met3", net = "r0.tap_1", corners = [0.85, -0.15, 1.15, 1.15]},  # 1.00, up from the met2 end
    {layer = "met2", net = "r0.tap_1", corners = [0.92, -0.08, 1.08, 0.08]},  # landing pad
    {layer = "met1", net = "r0.tap_1", corners = [-0.5, -0.07, 0.07, 0.07]},  # not counted
    {layer = "met4", net = "r0.tap_1", corners = [0.0, 3.0, 2.0, 3.3]},  # not counted
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.54, 2.07]},  # 2.47
    {layer = "met2", net = "r0.tap_2", corners = [2.59, 1.93, 2.73, 2.07]},  # same net, 0.05 um apart
    {layer = "met3", net = "CLK", corners = [1.5, 1.0, 1.8, 3.0]},  # over r0.tap_2 on another layer
    {layer = "via", corners = [0.93, -0.07, 1.07, 0.07]},  # a layer that is not checked needs no net
]

[[case]]
name = "spread 0.49 um"
spread = 0.49
faults = [["length", "length", "r0.tap_1", "r0.tap_2"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 1.07, 0.07]},
    {layer = "met3", net = "r0.tap_1", corners = [0.85, -0.15, 1.15, 1.15]},
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.56, 2.07]},  # 2.49
]

[[case]]
name = "spread of exactly one track"
spread = 0.48
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 1.07, 0.07]},
    {layer = "met3", net = "r0.tap_1", corners = [0.85, -0.15, 1.15, 1.15]},
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.55, 2.07]},  # 2.48
]

# The longest and the shortest net lie between the others, and only they differ by more than a track.
[[case]]
name = "spread 0.49 um over two rows"
spread = 0.49
faults = [["length", "length", "r0.tap_2", "r1.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.37, 0.07]},  # 2.30
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 0.93, 2.56, 1.07]},  # 2.49
    {layer = "met2", net = "r1.tap_1", corners = [-0.07, 1.93, 2.07, 2.07]},  # 2.00
    {layer = "met2", net = "r1.tap_2", corners = [-0.07, 2.93, 2.27, 3.07]},  # 2.20
]

[[case]]
name = "spread 0.47 um over two rows"
spread = 0.47
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.37, 0.07]},  # 2.30
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 0.93, 2.54, 1.07]},  # 2.47
    {layer = "met2", net = "r1.tap_1", corners = [-0.07, 1.93, 2.07, 2.07]},  # 2.00
    {layer = "met2", net = "r1.tap_2", corners = [-0.07, 2.93, 2.27, 3.07]},  # 2.20
]

# KLayout reads a rectangular GDS boundary back as a box, but OASIS keeps it a polygon of four points.
[[case]]
name = "tap net drawn as a four-point polygon, in OASIS"
format = "oasis"
spread = 0.47
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},  # 2.00
]
polygons = [
    {layer = "met2", net = "r0.tap_2", points = [[-0.07, 1.93], [-0.07, 2.07], [2.54, 2.07], [2.54, 1.93]]},  # 2.47
]

# SHORTS
[[case]]
name = "met2 short, CLK across a tap net"
spread = 0.0
faults = [["met2", "short", "CLK", "r0.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "CLK", corners = [0.93, -1.0, 1.07, 1.0]},
]

[[case]]
name = "met2 short, two nets touching end to end"
spread = 0.0
faults = [["met2", "short", "ERR[0]", "r0.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "ERR[0]", corners = [2.07, -0.07, 3.0, 0.07]},
]

# SPACING
[[case]]
name = "met2 spacing 0.135 um"
spread = 0.0
faults = [["met2", "spacing", "ERR[0]", "r0.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "ERR[0]", corners = [2.205, -0.07, 3.0, 0.07]},
]

[[case]]
name = "met2 spacing 0.145 um"
spread = 0.0
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "ERR[0]", corners = [2.215, -0.07, 3.0, 0.07]},
]

[[case]]
name = "met2 spacing 1 nm under the rule"
spread = 0.0
faults = [["met2", "spacing", "ERR[0]", "r0.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "ERR[0]", corners = [2.209, -0.07, 3.0, 0.07]},
]

[[case]]
name = "met2 spacing of exactly the rule"
spread = 0.0
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "ERR[0]", corners = [2.21, -0.07, 3.0, 0.07]},
]

[[case]]
name = "met3 spacing 0.295 um"
spread = 0.0
faults = [["met3", "spacing", "ERR[0]", "r0.tap_1"]]
rectangles = [
    {layer = "met3", net = "r0.tap_1", corners = [0.0, 0.0, 2.0, 0.3]},
    {layer = "met3", net = "ERR[0]", corners = [0.0, 0.595, 2.0, 0.895]},
]

[[case]]
name = "met3 spacing 0.305 um"
spread = 0.0
faults = []
rectangles = [
    {layer = "met3", net = "r0.tap_1", corners = [0.0, 0.0, 2.0, 0.3]},
    {layer = "met3", net = "ERR[0]", corners = [0.0, 0.605, 2.0, 0.905]},
]

[[case]]
name = "met1 spacing 0.135 um"
spread = 0.0
faults = [["met1", "spacing", "VGND", "r0.tap_1"]]
rectangles = [
    {layer = "met1", net = "r0.tap_1", corners = [0.0, 0.0, 1.0, 0.14]},
    {layer = "met1", net = "VGND", corners = [0.0, 0.275, 1.0, 0.415]},
]

[[case]]
name = "met4 spacing 0.295 um"
spread = 0.0
faults = [["met4", "spacing", "VPWR", "r0.tap_1"]]
rectangles = [
    {layer = "met4", net = "r0.tap_1", corners = [0.0, 0.0, 0.3, 2.0]},
    {layer = "met4", net = "VPWR", corners = [0.595, -1.0, 2.195, 3.0]},
]

# The grown shapes are squares, so corners 0.10 um apart each way (0.141 um on the diagonal) are a fault, where
# the kit's Euclidean rule would pass them.
[[case]]
name = "met2 corners 0.10 um apart each way"
spread = 0.0
faults = [["met2", "spacing", "CLK", "r0.tap_1"]]
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [0.0, 0.0, 1.0, 0.14]},
    {layer = "met2", net = "CLK", corners = [1.1, 0.24, 2.0, 0.38]},
]

# One fault on every layer and in length, each pair alone past its limit.
[[case]]
name = "a fault in every query"
spread = 0.49
faults = [
    ["met1", "short", "VGND", "VPWR"],
    ["met2", "spacing", "CLK", "r0.tap_2"],
    ["met3", "spacing", "ERR[0]", "ERR[1]"],
    ["met4", "short", "ERR[1]", "r0.tap_1"],
    ["length", "length", "r0.tap_1", "r0.tap_2"],
]
rectangles = [
    {layer = "met1", net = "VGND", corners = [0.0, 10.0, 5.0, 10.48]},
    {layer = "met1", net = "VPWR", corners = [4.0, 10.4, 9.0, 10.88]},
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},  # 2.00
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.56, 2.07]},  # 2.49
    {layer = "met2", net = "CLK", corners = [-0.07, 2.2, 2.0, 2.34]},  # 0.13 um over r0.tap_2
    {layer = "met3", net = "ERR[0]", corners = [5.0, 0.0, 5.3, 2.0]},
    {layer = "met3", net = "ERR[1]", corners = [5.59, 0.0, 5.89, 2.0]},  # 0.29 um beside ERR[0]
    {layer = "met4", net = "r0.tap_1", corners = [0.0, 5.0, 3.0, 5.3]},
    {layer = "met4", net = "ERR[1]", corners = [2.9, 5.0, 3.2, 8.0]},
]

# Z3 RESOURCES
[[case]]
name = "rlimit of 1"
rlimit = 1
spread = 0.47
faults = []
undecided = ["met1 spacing", "met2 spacing", "met3 spacing", "met4 spacing", "tap length"]
rectangles = [
    {layer = "met1", net = "r0.tap_1", corners = [-0.5, -0.07, 0.07, 0.07]},
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met3", net = "CLK", corners = [1.5, 1.0, 1.8, 3.0]},
    {layer = "met4", net = "r0.tap_1", corners = [0.0, 3.0, 2.0, 3.3]},
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.54, 2.07]},
]

# ONLY THE TOP CELL
[[case]]
name = "shapes inside an instance are not read"
spread = 0.0
faults = []
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
]
child = [
    {layer = "met2", corners = [0.0, -0.07, 1.0, 0.07]},
    {layer = "met1", net = "VGND", corners = [0.0, 0.0, 1.0, 0.1]},
]

# INPUTS THAT MUST FAIL
[[case]]
name = "missing GDS"
damage = "missing"
error = "no GDS at"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]

[[case]]
name = "GDS cut in half"
damage = "truncated"
error = "not a readable GDS"
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 1.93, 2.54, 2.07]},
]

[[case]]
name = "GDS without its end of library"
damage = "no_endlib"
error = "not a readable GDS"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]

[[case]]
name = "no top cell of that name"
top = "monitor_2x2"
error = "no cell monitor_8x4"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]

[[case]]
name = "database unit of 0.5 nm"
dbu = 0.0005
error = "database unit"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]

[[case]]
name = "met3 shape with no net"
error = "has no net"
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met3", corners = [5.0, 0.0, 5.3, 2.0]},
]

[[case]]
name = "met1 shape with an empty net"
error = "has no net"
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met1", net = "", corners = [5.0, 0.0, 5.14, 2.0]},
]

[[case]]
name = "L-shaped met2 polygon"
error = "is a polygon, not a rectangle"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]
polygons = [{layer = "met2", net = "CLK", points = [[5, 0], [5, 1], [5.14, 1], [5.14, 0.14], [6, 0.14], [6, 0]]}]

[[case]]
name = "met3 path"
error = "is a path, not a rectangle"
rectangles = [{layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]}]
paths = [{layer = "met3", net = "CLK", points = [[5.0, 0.0], [5.0, 2.0]], width = 0.3}]

[[case]]
name = "no tap net"
error = "no tap net"
rectangles = [{layer = "met2", net = "CLK", corners = [-0.07, -0.07, 2.07, 0.07]}]

[[case]]
name = "a tap missing from its row"
error = "row 0 has no tap net r0.tap_2"
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "r0.tap_3", corners = [-0.07, 1.93, 2.07, 2.07]},
]

[[case]]
name = "a row short of taps"
error = "row 1 has no tap net r1.tap_2"
rectangles = [
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "r0.tap_2", corners = [-0.07, 0.93, 2.07, 1.07]},
    {layer = "met2", net = "r1.tap_1", corners = [-0.07, 1.93, 2.07, 2.07]},
]

[[case]]
name = "tap counted from 0"
error = "is not named r{row}.tap_{k}"
rectangles = [
    {layer = "met2", net = "r0.tap_0", corners = [-0.07, -0.07, 2.07, 0.07]},
    {layer = "met2", net = "r0.tap_1", corners = [-0.07, 1.93, 2.07, 2.07]},
]
