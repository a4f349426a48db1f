# Row template of the hop library
#
# Every number is in um, from the lower left corner of a cell placed in R0.
# Generators, the LEF writer, the site LEF and the block flows read them here.

SITE_NAME = "HopSite"
SITE_WIDTH = 0.48
HEIGHT = 5.04
TRACK_PITCH = 0.42
TRACKS = 12

# Supply rails on Metal1
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (4.82, 5.26)

# Wells
VDDL_NWELL = (0.00, 1.44)
PWELL = (1.44, 3.24)
VDD_NWELL = (3.24, 5.04)

# pSD over each NWell
VDDL_PSD = (0.00, 1.44)
VDD_PSD = (3.24, 5.04)

# Active bands: (bottom, top)
BANDS = {
    "pl": (0.31, 1.13),
    "n": (1.75, 2.93),
    "ph": (3.55, 4.73),
}
# Widest finger on the 10 nm grid that the generator draws in each band. A pmos takes less than its
# band, because the Metal1 over its contacts must keep M1.b from the rail beside the band.
FINGER_LIMIT = {"pl": 0.73, "n": 1.18, "ph": 1.11}
BAND_SUPPLY = {"pl": "VDDL", "n": "VSS", "ph": "VDD"}
BAND_DEVICE = {"pl": "sg13_lv_pmos", "n": "sg13_lv_nmos", "ph": "sg13_lv_pmos"}

# VDDL strap on Metal3
VDDL_STRAP_Y = 0.84
VDDL_STRAP_WIDTH = 0.20

# Routing tracks
M1_SIGNAL_TRACKS = range(2, 11)
M1_BLOCKED_TRACKS = (1, 11)
M2_OFFSET = 0.24
M2_PITCH = 0.48

# Grid
GRID = 0.005


def m1_track_y(index):
    return round(index * TRACK_PITCH, 3)


def m2_track_x(index):
    return round(M2_OFFSET + index * M2_PITCH, 3)


def width(sites):
    return round(sites * SITE_WIDTH, 3)


def band_width(band):
    bottom, top = BANDS[band]
    return round(top - bottom, 3)


def band_of_y(y):
    for band, (bottom, top) in BANDS.items():
        if bottom <= y <= top:
            return band
    return None
