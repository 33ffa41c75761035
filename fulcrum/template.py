# ============================================================================
# template.py    row template of the fulcrum_rh library
# ============================================================================
#
# Every layout source, the LEF writer and the block flow read these numbers.
# Lengths are in micrometres, on the kit's 5 nm grid.

GRID = 0.005

# ----------------------------------------------------------------------------
# Row and site
# ----------------------------------------------------------------------------

SITE_NAME   = "FulcrumSite"
SITE_WIDTH  = 0.48
ROW_HEIGHT  = 5.04
TRACK_PITCH = 0.42
PIN_TRACKS  = range(2, 11)          # tracks 1 and 11 sit under the rails
M2_PITCH    = 0.48
M2_OFFSET   = 0.24                  # vertical Metal2 tracks on the site centres

# ----------------------------------------------------------------------------
# Rails and rail tap strips
# ----------------------------------------------------------------------------

RAIL_WIDTH     = 0.62
TAP_STRIP      = 0.30               # Activ under each rail, centred on it
TAP_CONT_PITCH = SITE_WIDTH         # one contact per site, on the site centre
VSS_Y          = 0.0
VDD_Y          = ROW_HEIGHT

# ----------------------------------------------------------------------------
# Wells and implants
# ----------------------------------------------------------------------------

NWELL_Y        = 2.52               # NWell edge
NWELL_TOP      = 5.43               # encloses the VDD tap strip by NW.e
NWELL_SIDE     = 0.24               # NWell runs past both sides by NW.e
PSD_TAP_SIDE   = 0.03               # VSS strip pSD past the sides by pSD.c1

# ----------------------------------------------------------------------------
# Guard rings of hardened cells
# ----------------------------------------------------------------------------

RING_WIDTH    = 0.30                # Activ width of every ring strip and bar
PRING_Y       = (1.98, 2.28)        # p+ strip below the NWell edge
NRING_Y       = (2.76, 3.06)        # n+ strip above the NWell edge
BAR_INSET     = 0.105               # side bars from the cell side (Act.b / 2)

# ----------------------------------------------------------------------------
# Device bands
# ----------------------------------------------------------------------------
# Gate regions must stay 0.30 from pSD of the other type (pSD.i, pSD.j),
# so the bands below are where an Activ edge under a gate may lie.

NMOS_BAND_HARD  = (0.48, 1.65)
PMOS_BAND_HARD  = (3.39, 4.56)
NMOS_BAND_PLAIN = (0.48, 2.21)
PMOS_BAND_PLAIN = (2.83, 4.56)

# ----------------------------------------------------------------------------
# Edge keep-outs
# ----------------------------------------------------------------------------
# Shapes other than the rails stay this far inside each cell side, so any two
# cells abut cleanly (half of each layer's spacing rule, rounded up).

SIDE_KEEP = {
    "Activ":   0.105,
    "GatPoly": 0.09,
    "Cont":    0.09,
    "Metal1":  0.09,
    "Via1":    0.11,
    "Metal2":  0.105,
}
NACT_SIDE_KEEP = 0.18               # N+ Activ in PWell from a side (pSD.d)


def on_grid(value, grid=GRID):
    """True when value lies on the grid within rounding."""
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def track_y(k):
    """Centre of horizontal Metal1 track k."""
    return round(k * TRACK_PITCH, 6)


def pin_track(y):
    """Track number of a pin centred at y, or None when off every pin track."""
    k = round(y / TRACK_PITCH)
    if k in PIN_TRACKS and abs(y - k * TRACK_PITCH) < 1e-6:
        return k
    return None


def check_width(width):
    """Raise ValueError unless width is a whole number of sites."""
    sites = width / SITE_WIDTH
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        raise ValueError(f"cell width {width} um is not a multiple of the {SITE_WIDTH} um site")
    return int(round(sites))


def check_pin(name, y):
    """Raise ValueError unless a signal pin centred at y sits on a pin track."""
    if pin_track(y) is None:
        raise ValueError(f"pin {name} at y = {y} um is off the Metal1 pin tracks "
                         f"{TRACK_PITCH} um x {PIN_TRACKS.start}..{PIN_TRACKS.stop - 1}")
    return pin_track(y)
