# ======================================================================
# template.py   row template of the RampSite library
# ======================================================================

# All lengths are integer nanometres, the database unit of every view.

# ----------------------------------------------------------------------
# Site and row
# ----------------------------------------------------------------------

SITE_NAME        = "RampSite"
SITE_WIDTH       = 480
TRACK_PITCH      = 420
TRACKS           = 12
HEIGHT           = TRACKS * TRACK_PITCH

# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------

# VDD and VSS are Metal1, centred on the top and bottom edges.
SUPPLY_RAIL_WIDTH = 440

# PC and PCB are Metal2, drawn across the full cell width by every cell
# that uses the phase.  A flipped neighbouring row puts its own clock
# rails 1.68 um away, so rows never share one.
CLOCK_RAIL_WIDTH = 400
PCB_RAIL_Y       = 840
PC_RAIL_Y        = 4200

CLOCK_RAILS = {"PCB": PCB_RAIL_Y, "PC": PC_RAIL_Y}

# ----------------------------------------------------------------------
# Wells and implants
# ----------------------------------------------------------------------

NWELL_BOTTOM     = HEIGHT // 2

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

# Lower edge of the n diffusion and upper edge of the p diffusion.
NMOS_BOTTOM      = 500
PMOS_TOP         = 4020

# Gate contacts sit in the channel between the diffusion rows, on these
# two heights: the lower for gates that come up from an nMOS, the upper
# for gates that come down from a pMOS.
LOWER_GATE_Y     = 1600
UPPER_GATE_Y     = 2300

# Signal pins stay between the Metal2 rail bands.
PIN_BOTTOM       = PCB_RAIL_Y + CLOCK_RAIL_WIDTH // 2 + 60
PIN_TOP          = PC_RAIL_Y - CLOCK_RAIL_WIDTH // 2 - 60

# ----------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------

# Centre heights of the substrate tie and the n-well tie of rc_tap_1.
SUBSTRATE_TIE_Y  = 390
WELL_TIE_Y       = 4650


def rows(kit):
    """Lowest and highest edge of the nMOS and pMOS diffusion, in nm.

    The nMOS row ends below the lower gate pad, and the pMOS row starts
    above the upper gate pad, inside the n-well and the pSD that begin at
    NWELL_BOTTOM.
    """
    pad = kit.um("Cnt_a") // 2 + kit.um("Cnt_d")
    nmos_top = min(LOWER_GATE_Y - pad - kit.um("Gat_d"),
                   NWELL_BOTTOM - kit.um("NW_d"),
                   NWELL_BOTTOM - kit.um("pSD_d"))
    pmos_bottom = max(UPPER_GATE_Y + pad + kit.um("Gat_d"),
                      NWELL_BOTTOM + kit.um("NW_c"),
                      NWELL_BOTTOM + kit.um("pSD_i"))
    return {"n": (NMOS_BOTTOM, nmos_top), "p": (pmos_bottom, PMOS_TOP)}


def least_width(kit):
    """Narrowest diffusion that holds one contact."""
    return kit.um("Cnt_a") + 2 * kit.um("Cnt_c")


def cell_width(extent):
    """The least whole number of sites that holds extent."""
    return -(-extent // SITE_WIDTH) * SITE_WIDTH
