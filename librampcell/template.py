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

# Gate contacts sit in the channel between the diffusion rows, from the
# lower height to the upper.  A column with two gate nets puts the nMOS
# gate's pad below the pMOS gate's.
LOWER_GATE_Y     = 1600
UPPER_GATE_Y     = 2610

# ----------------------------------------------------------------------
# Columns and tracks
# ----------------------------------------------------------------------

# Contact and gate columns alternate at this pitch or wider, and each can
# carry a Metal1 vertical.
COLUMN_PITCH     = 420

# Metal2 trunks run on these tracks between the rail bands.
TRUNK_BOTTOM     = 1470
TRUNK_TRACKS     = 6

# A signal pin keeps a free Metal2 landing on one track, for the block
# router's Via1 and Via2.
LANDING_LENGTH   = 660
LANDING_WIDTH    = 220
LANDING_SPACE    = 210

# Signal pins stay between the Metal2 rail bands.
PIN_BOTTOM       = PCB_RAIL_Y + CLOCK_RAIL_WIDTH // 2 + 60
PIN_TOP          = PC_RAIL_Y - CLOCK_RAIL_WIDTH // 2 - 60

# ----------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------

# Centre heights of the substrate tie and the n-well tie of rc_tap_1.
SUBSTRATE_TIE_Y  = 390
WELL_TIE_Y       = 4650


class TemplateError(Exception):
    pass


def values():
    """A copy of the template's numbers by name, lengths in nm."""
    return {name: value for name, value in globals().items() if name.isupper() and type(value) is int}


def gate_pad(kit):
    """Half height of a GatPoly pad around one gate contact."""
    return kit.um("Cnt_a") // 2 + kit.um("Cnt_d")


def rows(kit, lengths=None):
    """Lowest and highest edge of the nMOS and pMOS diffusion, in nm.

    The nMOS row ends below the lower gate pad, and the pMOS row starts
    above the upper gate pad, inside the n-well and the pSD that begin at
    NWELL_BOTTOM.
    """
    value = lengths or values()
    pad = gate_pad(kit)
    nmos_top = min(value["LOWER_GATE_Y"] - pad - kit.um("Gat_d"),
                   value["NWELL_BOTTOM"] - kit.um("NW_d"),
                   value["NWELL_BOTTOM"] - kit.um("pSD_d"))
    pmos_bottom = max(value["UPPER_GATE_Y"] + pad + kit.um("Gat_d"),
                      value["NWELL_BOTTOM"] + kit.um("NW_c"),
                      value["NWELL_BOTTOM"] + kit.um("pSD_i"))
    return {"n": (value["NMOS_BOTTOM"], nmos_top), "p": (pmos_bottom, value["PMOS_TOP"])}


def least_width(kit):
    """Narrowest diffusion that holds one contact."""
    return kit.um("Cnt_a") + 2 * kit.um("Cnt_c")


def check(kit, lengths=None):
    """Every template value must leave a legal place for what it positions."""
    value = lengths or values()

    counts = ("TRACKS", "TRUNK_TRACKS")

    def require(condition, names, reason):
        if not condition:
            given = ", ".join(f"{name} = {value[name]}{'' if name in counts else ' nm'}" for name in names)
            raise TemplateError(f"template value {given} leaves no legal position: {reason}")

    # Grid and site
    grid = kit.grid
    for name, length in value.items():
        require(name in counts or length % grid == 0, [name], f"off the {grid} nm grid")
    require(value["HEIGHT"] == value["TRACKS"] * value["TRACK_PITCH"], ["HEIGHT", "TRACKS", "TRACK_PITCH"],
            "the height must be a whole number of tracks")
    require(value["SITE_WIDTH"] > 0, ["SITE_WIDTH"], "a site needs a width")

    # Rails
    height, half_rail = value["HEIGHT"], value["CLOCK_RAIL_WIDTH"] // 2
    supply_edge = value["SUPPLY_RAIL_WIDTH"] // 2 + kit.um("M1_b")
    via_end = kit.um("V1_a") // 2 + kit.um("V1_c1")
    require(value["PCB_RAIL_Y"] - via_end >= supply_edge, ["PCB_RAIL_Y", "SUPPLY_RAIL_WIDTH"],
            "the Metal1 landing of a Via1 drop to PCB must clear the VSS rail by M1.b")
    require(value["PC_RAIL_Y"] + via_end <= height - supply_edge, ["PC_RAIL_Y", "SUPPLY_RAIL_WIDTH"],
            "the Metal1 landing of a Via1 drop to PC must clear the VDD rail by M1.b")

    # Device rows, mirrored in the flipped row beyond each edge
    least, row = least_width(kit), rows(kit, value)
    mirror = -(-kit.um("Act_b") // 2)
    require(value["NMOS_BOTTOM"] >= mirror, ["NMOS_BOTTOM"],
            "the nMOS diffusion must clear the flipped row's by Act.b")
    require(value["PMOS_TOP"] <= height - mirror, ["PMOS_TOP", "HEIGHT"],
            "the pMOS diffusion must clear the flipped row's by Act.b")
    require(row["n"][1] - row["n"][0] >= least, ["NMOS_BOTTOM", "LOWER_GATE_Y", "NWELL_BOTTOM"],
            f"the nMOS row must hold the {least} nm of one diffusion contact")
    require(row["p"][1] - row["p"][0] >= least, ["PMOS_TOP", "UPPER_GATE_Y", "NWELL_BOTTOM"],
            f"the pMOS row must hold the {least} nm of one diffusion contact")

    # Gate pads and pins
    pad = gate_pad(kit)
    pin_end = kit.um("Cnt_a") // 2 + kit.um("M1_c1")
    gap = value["UPPER_GATE_Y"] - value["LOWER_GATE_Y"]
    require(gap >= 2 * pad + kit.um("Gat_b"), ["LOWER_GATE_Y", "UPPER_GATE_Y"],
            "the two GatPoly pads of the pin column must be Gat.b apart")
    require(gap >= 2 * pin_end + kit.um("M1_b"), ["LOWER_GATE_Y", "UPPER_GATE_Y"],
            "the two Metal1 pads of the pin column must be M1.b apart")
    require(value["PIN_BOTTOM"] <= value["LOWER_GATE_Y"] - pin_end, ["PIN_BOTTOM", "LOWER_GATE_Y"],
            "a lower pin must reach below its gate contact")
    require(value["PIN_TOP"] >= value["UPPER_GATE_Y"] + pin_end, ["PIN_TOP", "UPPER_GATE_Y"],
            "an upper pin must reach above its gate contact")
    require(value["PIN_BOTTOM"] >= value["PCB_RAIL_Y"] + half_rail, ["PIN_BOTTOM", "PCB_RAIL_Y"],
            "signal pins must stay above the PCB rail band")
    require(value["PIN_TOP"] <= value["PC_RAIL_Y"] - half_rail, ["PIN_TOP", "PC_RAIL_Y"],
            "signal pins must stay below the PC rail band")

    # Trunk tracks and pin landings
    track, top_track = value["TRUNK_BOTTOM"], value["TRUNK_BOTTOM"] + (value["TRUNK_TRACKS"] - 1) * value["TRACK_PITCH"]
    wire, landing = kit.um("Mn_a"), value["LANDING_WIDTH"]
    require(value["TRUNK_TRACKS"] > 0, ["TRUNK_TRACKS"], "the router needs a track")
    require(track - landing // 2 - value["PCB_RAIL_Y"] - half_rail >= kit.um("Mn_b"), ["TRUNK_BOTTOM", "PCB_RAIL_Y"],
            "the lowest track must clear the PCB rail by Mn.b")
    require(value["PC_RAIL_Y"] - half_rail - top_track - landing // 2 >= kit.um("Mn_b"),
            ["TRUNK_BOTTOM", "TRUNK_TRACKS", "TRACK_PITCH", "PC_RAIL_Y"], "the highest track must clear the PC rail by Mn.b")
    require(value["TRACK_PITCH"] - wire // 2 - landing // 2 >= kit.um("Mn_b"), ["TRACK_PITCH", "LANDING_WIDTH"],
            "a landing must clear the trunk on the next track by Mn.b")
    require(landing >= wire and value["LANDING_LENGTH"] * landing >= kit.nm2("Mn_d"),
            ["LANDING_LENGTH", "LANDING_WIDTH"], "a landing must hold the least Metal2 area, Mn.d")
    require(value["LANDING_SPACE"] >= kit.um("Mn_b"), ["LANDING_SPACE"], "a landing must keep Mn.b to other Metal2")
    reach = kit.um("V1_a") // 2 + kit.um("V1_c1")
    require(value["COLUMN_PITCH"] >= reach + kit.um("M1_b") + kit.um("Cnt_a") // 2, ["COLUMN_PITCH"],
            "a Via1 landing must clear the Metal1 of the next column by M1.b")

    # Tap ties
    tie = kit.um("Cnt_a") // 2 + kit.um("Cnt_c")
    require(value["SUBSTRATE_TIE_Y"] - tie >= mirror, ["SUBSTRATE_TIE_Y"],
            "the substrate tie must clear the flipped row's by Act.b")
    require(value["SUBSTRATE_TIE_Y"] + tie <= value["NWELL_BOTTOM"] - kit.um("NW_f"), ["SUBSTRATE_TIE_Y", "NWELL_BOTTOM"],
            "the substrate tie must stay NW.f below the n-well")
    require(value["WELL_TIE_Y"] - tie >= value["NWELL_BOTTOM"] + kit.um("NW_e"), ["WELL_TIE_Y", "NWELL_BOTTOM"],
            "the n-well tie must lie NW.e inside the n-well")
    require(value["WELL_TIE_Y"] + tie <= height - mirror, ["WELL_TIE_Y", "HEIGHT"],
            "the n-well tie must clear the flipped row's by Act.b")


def tracks(lengths=None):
    """Centre heights of the trunk tracks, lowest first."""
    value = lengths or values()
    return [value["TRUNK_BOTTOM"] + index * value["TRACK_PITCH"] for index in range(value["TRUNK_TRACKS"])]


def cell_width(extent):
    """The least whole number of sites that holds extent."""
    return -(-extent // SITE_WIDTH) * SITE_WIDTH
