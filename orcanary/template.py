# SITE
SITE = "orcanary_unit"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.33

# RAILS
RAIL_MET1_WIDTH = 0.48
RAIL_LI1_WIDTH = 0.17
VGND_Y = 0.0
VPWR_Y = ROW_HEIGHT
RAIL_MCON_X0 = 0.24  # mcon at RAIL_MCON_X0 + k * SITE_WIDTH

# TRACKS
TRACK_X0 = 0.24
TRACK_X_PITCH = 0.48
TRACK_Y0 = 0.185
TRACK_Y_PITCH = 0.37
TRACKS_PER_ROW = 9
PIN_TRACK_ROWS = range(1, 8)  # j of the track points a signal pin may claim
MET2_X0 = 0.24
MET2_PITCH = 0.48
MET3_Y0 = 0.37
MET3_PITCH = 0.74
MET4_X0 = 0.48
MET4_PITCH = 0.96

# WELLS AND IMPLANTS
NWELL_Y = (1.66, 3.52)
NWELL_OVERHANG = 0.19  # past each side of the cell
NSDM_Y = (-0.19, 1.66)
PSDM_Y = (1.66, 3.52)

# DEVICE REGIONS
NDIFF_Y = (0.37, 1.32)
PDIFF_Y = (1.84, 3.00)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_MIN_W = 0.36
PFET_MIN_W = 0.42
MIN_L = 0.15

# TAPS
TAP_CELL = "tap_1"
TAP_DISTANCE = 15.0
TAP_FLOW_DISTANCE = 14.0  # tapcell -distance, a tap every 28 um in a row and staggered by 14 um row to row

POWER_PORTS = ("VPWR", "VGND", "VPB", "VNB")


def track_x(k):
    return round(TRACK_X0 + k * TRACK_X_PITCH, 3)


def track_y(j):
    return round(TRACK_Y0 + j * TRACK_Y_PITCH, 3)


def pin_track_points(width):
    """Every track point inside a cell of this width where a signal pin may sit."""
    columns = round(width / TRACK_X_PITCH)
    return [(track_x(k), track_y(j)) for k in range(columns) for j in PIN_TRACK_ROWS]
