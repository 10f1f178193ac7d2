# ----------------------------------------------------------------------------
# template.py    Slice template of the Cestor row cells
# ----------------------------------------------------------------------------
"""Every length is in um, measured from the cell's lower left corner."""

# ------------------------------------------------------------------ row ---

ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48
SITE_NAME  = "CoreSite"

VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)

PTAP_ACTIV        = (-0.15, 0.15)
NTAP_ACTIV        = (3.63, 3.93)
PTAP_PSD          = (-0.18, 0.18)
PSD_SIDE_OVERHANG = 0.07

NWELL_BOTTOM        = 1.75
PMOS_PSD            = (1.76, 3.60)
NWELL_OVERHANG      = 0.39
NWELL_SIDE_OVERHANG = 0.24

# -------------------------------------------------------------- tracks ---

TRACK_OFFSET          = 0.24
TRACK_PITCH           = 0.48
VGND_TRACK            = 1
VBN_TRACK             = 3
CLK_TRACK             = 5
SC_FF_TRACK           = 7
TRACK_OWNERS          = {VGND_TRACK: ("VGND",), VBN_TRACK: ("VBN",), CLK_TRACK: ("CLK", "GATE"),
                         SC_FF_TRACK: ("SC_FF",)}
SUPPLY_PIN_SPAN       = (0.50, 3.28)
METAL2_EDGE_CLEARANCE = 0.30

# ------------------------------------------------------------------ tub ---

# The kit's DRC deck adds nBuLay under merged NWell, sized by -1.495 um and
# then +0.495 um, so its band starts 1.0 um inside every NWell edge and every
# opening.  Rows that share a VDD rail merge their NWell into such a band, so
# the ring over the drawn nBuLay is 1.0 um wherever the band can reach it (the
# sides and the top, 0.30 um past the top edge).  Below the opening the ring is
# too narrow for the derivation, and 0.85 um keeps NBL.e across the VSS rail.
TUB_RING_WIDTH              = 1.0
NBULAY_SPAN                 = (0.82, 4.08)
NBULAY_SIDE_CLEARANCE       = 1.0
NBULAY_NACTIV_CLEARANCE     = 1.0
ISO_ACTIV_SPAN              = (2.06, 2.69)
TUB_RING_ACTIV_CLEARANCE    = 0.39
THIN_PPLUS_NBULAY_CLEARANCE = 1.05
NACTIV_VSS_CLEARANCE        = 0.18

# Magic reads p+ on a band of exactly this width as a pnpMPA, so a band under
# thin-oxide p+ must be wider.
WIDE_BAND = 2.28

# -------------------------------------------------------------- footers ---

FOOTER_FINGER_SPAN = (0.77, 2.77)


def track_x(track):
    """Centre of a Metal2 track."""
    if track < 0:
        raise ValueError(f"track {track} is negative")
    return round(TRACK_OFFSET + TRACK_PITCH * track, 3)


def sites(width):
    """Width in whole sites, refusing a width off the CoreSite grid."""
    count = round(width / SITE_WIDTH)
    if count < 1 or abs(count * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return count


def check_metal2(x0, y0, x1, y1, net):
    """Refuse Metal2 that takes another net's reserved track or comes near a rail edge."""
    keep_out = TRACK_PITCH / 2
    for track, owners in TRACK_OWNERS.items():
        centre = track_x(track)
        if x0 < centre + keep_out - 1e-6 and x1 > centre - keep_out + 1e-6 and net not in owners:
            raise ValueError(f"Metal2 of {net} from x = {x0} to {x1} um takes track {track} of {' or '.join(owners)}")
    if y0 < METAL2_EDGE_CLEARANCE - 1e-6 or y1 > ROW_HEIGHT - METAL2_EDGE_CLEARANCE + 1e-6:
        raise ValueError(f"Metal2 of {net} from y = {y0} to {y1} um is within {METAL2_EDGE_CLEARANCE} um of the cell edge")
