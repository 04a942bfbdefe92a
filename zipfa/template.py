import math

SITE_NAME = "zipfa_DoubleSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 2 * ROW_HEIGHT

# rails, metal1, centred on y = 0, 3.78 and 7.56
RAIL_WIDTH = 0.44
RAILS = {"VSS": (0.0, HEIGHT), "VDD": (ROW_HEIGHT,)}

# one nwell over both pmos bands
NWELL_Y = (1.75, HEIGHT - 1.75)
NWELL_OVERHANG = 0.24

# psd over the pmos band of each row and over the substrate taps
PSD_OVERHANG = 0.07
PSD_PMOS_Y = ((1.76, 3.60), (HEIGHT - 3.60, HEIGHT - 1.76))
PSD_TAP_HALF = 0.18

# taps: substrate taps under both vss rails, nwell taps under vdd
TAP_ACTIV_HALF = 0.15
TAP_CONT_X0 = 0.16
TAP_CONT_PITCH = 0.48

# metal2 track lines of the platform; a via1 with its metal1 end cap needs the margin
M2_PITCH = 0.42
PIN_MARGIN = 0.095 + 0.05


def width_sites(width):
    """Whole number of sites that holds a width in um."""
    sites = int(round(width / SITE_WIDTH))
    if abs(sites * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return sites


def track_crossings(low, high):
    """Metal2 track lines (y = 0.42 k) that a vertical pin from low to high can take a via on."""
    first = math.ceil(round((low + PIN_MARGIN) / M2_PITCH, 6))
    last = math.floor(round((high - PIN_MARGIN) / M2_PITCH, 6))
    return max(0, last - first + 1)
