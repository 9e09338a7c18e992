# ======================================================================
# route.py   channel routing of placed columns
# ======================================================================

import collections
import copy
import dataclasses
import typing

from . import place, template


class RouteError(Exception):
    pass


class Congestion(RouteError):
    """A net that does not fit this placement; another order may take it."""


# Doglegs tried on one placement before it is given up
DOGLEG_LIMIT = 8

# What keeps a trunk off a track, as an error names it
REFUSALS = {
    "constraints": "the vertical constraints (which net must lie above which in a column)",
    "metal1":      "Metal1 of other nets fixed in its columns",
    "trunks":      "other trunks too close",
}


def rule_values(kit):
    """Rule values in nm (areas in nm2), and the kit's grid."""
    names = ("Act_a", "Act_b", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_f", "M1_a",
             "M1_b", "M1_c1", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b", "NW_c", "pSD_b", "pSD_c", "pSD_c1", "pSD_i")
    found = {name: kit.um(name) for name in names}
    found["M1_d"] = kit.nm2("M1_d")
    found["Mn_d"] = kit.nm2("Mn_d")
    found["grid"] = kit.grid
    return found


def snap(length, grid):
    """The least multiple of grid that is not below length."""
    return -(-length // grid) * grid


def cuts(low, high, size, space):
    """Centres of as many cuts as fit in [low, high], spread about the middle."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise RouteError(f"no {size} nm cut fits in {high - low} nm")
    first = (low + high) // 2 - (count * size + (count - 1) * space) // 2 + size // 2
    return [first + n * (size + space) for n in range(count)]


# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Column:
    """A contact column holds the nets of its diffusion contacts, a gate column its two gates."""

    kind: str
    n: object = None
    p: object = None
    x: int = 0

    def gates(self):
        return [(row, gate) for row, gate in (("n", self.n), ("p", self.p)) if gate]


def width_nm(gate):
    return round(gate.device.width * 1000)


def length_nm(gate):
    return round(gate.device.length * 1000)


def columns(placement):
    """Contact and gate columns of a placement, before any x is set."""
    found = []
    for slot, broken in zip(placement.slots, placement.breaks):
        if broken or not found:
            found.append(Column("contact"))
        before = found[-1]
        for row, gate in slot.rows():
            if gate:
                setattr(before, row, gate.left)
        found.append(Column("gate", slot.nmos, slot.pmos))
        found.append(Column("contact", slot.nmos.right if slot.nmos else None, slot.pmos.right if slot.pmos else None))
    return found


def device_space(before, after, rules, least):
    """Least centre distance of two neighbouring columns that their diffusion, contacts and gates allow."""
    if before.kind == "contact" and after.kind == "contact":
        return rules["Cnt_a"] + 2 * rules["Cnt_c"] + rules["Act_b"]
    needed = rules["M1_a"] + rules["M1_b"]
    gate = before if before.kind == "gate" else after if after.kind == "gate" else None
    if gate is None or (before.kind != "contact" and after.kind != "contact"):
        return needed
    for _, device in gate.gates():
        # A device narrower than one contact is a dogbone, whose contact
        # square must clear the gate by Gat.d.
        to_gate = rules["Cnt_c"] + rules["Gat_d"] if width_nm(device) < least else rules["Cnt_f"]
        needed = max(needed, rules["Cnt_a"] // 2 + to_gate + length_nm(device) // 2)
    return needed


def space(before, after, rules, least):
    """Centre distance of two neighbouring columns before the router closes them up."""
    return max(template.COLUMN_PITCH, snap(device_space(before, after, rules, least), rules["grid"]))


def margin(column, rules):
    """Distance from the cell edge to a first or last column.

    p-diffusion keeps pSD.c inside the cell edge, because a neighbour such
    as the tap has no pSD there.
    """
    diffusion = rules["Cnt_a"] // 2 + rules["Cnt_c"]
    diffusion += rules["pSD_c"] if column is not None and column.kind == "contact" and column.p else -(-rules["Act_b"] // 2)
    metal = rules["V1_a"] // 2 + rules["V1_c1"] + -(-rules["M1_b"] // 2)
    return snap(max(diffusion, metal), rules["grid"])


def position(found, rules, least, spaces=None):
    """Set the x of every column, and return the extent of the cell."""
    if not found:
        return 2 * margin(None, rules)
    x = margin(found[0], rules)
    for index, column in enumerate(found):
        if index:
            x += spaces[index - 1] if spaces else space(found[index - 1], column, rules, least)
        column.x = x
    return x + margin(found[-1], rules)


# ----------------------------------------------------------------------
# Pieces of Metal1 in each column
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Piece:
    """The Metal1 of one net in one column, from low to high."""

    column: int
    net: str
    place: str
    low: int
    high: int
    vias: list = dataclasses.field(default_factory=list)
    pad: int | None = None
    key: str = ""

    def __post_init__(self):
        self.key = self.key or self.net


@dataclasses.dataclass
class Geometry:
    rules: dict

    @property
    def reach(self):
        """Half height of a Via1 landing, which takes its endcaps across the column."""
        return self.rules["V1_a"] // 2 + self.rules["V1_c"]

    @property
    def side(self):
        return self.rules["V1_a"] // 2 + self.rules["V1_c1"]

    @property
    def pad(self):
        return self.rules["Cnt_a"] // 2 + self.rules["M1_c1"]


def _strap(rules, low, high):
    """Contact centres on a diffusion from low to high, and the Metal1 that covers them."""
    contact = rules["Cnt_a"]
    centres = cuts(low + rules["Cnt_c"], high - rules["Cnt_c"], contact, rules["Cnt_b"])
    return centres, (centres[0] - contact // 2 - rules["M1_c1"], centres[-1] + contact // 2 + rules["M1_c1"])


def neighbour(found, index, step):
    """The next column that is no jog, or None at the end."""
    index += step
    while 0 <= index < len(found) and found[index].kind == "jog":
        index += step
    return found[index] if 0 <= index < len(found) else None


def diffusion(found, row, index, least):
    """Bottom and top of the diffusion under a contact column, from the devices on either side."""
    widths = [max(width_nm(gate), least) for column in (neighbour(found, index, -1), neighbour(found, index, 1))
              if column is not None and column.kind == "gate" for gate in [getattr(column, row)] if gate]
    return place.row_span(row, max(widths))


class Strip(typing.NamedTuple):
    """Metal1 in one column as the compaction sees it, with the height of its Via1 landing if it is one."""

    half: int
    low: int
    high: int
    net: str
    landing: int | None


# ----------------------------------------------------------------------
# Cell routing
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Routing:
    columns: list
    pieces: list
    landings: dict
    trunks: dict
    straps: list
    width: int


class Router:
    def __init__(self, cell, subcircuit, kit, placement, jogs):
        self.cell = cell
        self.rules = rule_values(kit)
        self.least = self.rules["Cnt_a"] + 2 * self.rules["Cnt_c"]
        self.geometry = Geometry(self.rules)
        self.roles = {pin.name: pin.layout_role for pin in cell.pins.values()}
        self.rails = {pin.name: template.CLOCK_RAILS[pin.rail] for pin in cell.pins.values() if pin.rail}
        self.found = columns(placement)
        for index, net in sorted(jogs, reverse=True):
            self.found.insert(index, Column("jog", net))
        self.jogs = list(jogs)
        used = {net for device in subcircuit.devices for net in (device.drain, device.gate, device.source)}
        for pin in cell.pins.values():
            if pin.layout_role == "signal" and pin.name not in used:
                self.found.append(Column("pin", pin.name))
        self.width = template.cell_width(position(self.found, self.rules, self.least))
        self.tracks = template.tracks()

        # Filled in as the routing goes on
        self.straps = []
        self.trunk_nets = set()
        self.phase = {}
        self.trunks = {}
        self.routed = []

    # Pieces -----------------------------------------------------------

    def role(self, net):
        return self.roles.get(net, "internal")

    def pieces(self):
        rules, geometry = self.rules, self.geometry
        found = []
        for index, column in enumerate(self.found):
            if column.kind == "contact":
                ends = {}
                for row in "np":
                    net = getattr(column, row)
                    if net is None:
                        continue
                    span = diffusion(self.found, row, index, self.least)
                    centres, ends[row] = _strap(rules, *span)
                    self.straps.append((row, index, centres))
                if column.n and column.n == column.p:
                    found.append(Piece(index, column.n, "both", ends["n"][0], ends["p"][1]))
                    continue
                for row in "np":
                    if getattr(column, row):
                        found.append(Piece(index, getattr(column, row), row, *ends[row]))
            elif column.kind == "gate":
                nets = {row: gate.device.gate for row, gate in column.gates()}
                if len(set(nets.values())) == 1:
                    found.append(Piece(index, next(iter(nets.values())), "gate", template.LOWER_GATE_Y - geometry.pad,
                                       template.LOWER_GATE_Y + geometry.pad, pad=template.LOWER_GATE_Y))
                else:
                    found.append(Piece(index, nets["n"], "gate-n", template.LOWER_GATE_Y - geometry.pad,
                                       template.LOWER_GATE_Y + geometry.pad, pad=template.LOWER_GATE_Y))
                    found.append(Piece(index, nets["p"], "gate-p", template.UPPER_GATE_Y - geometry.pad,
                                       template.UPPER_GATE_Y + geometry.pad, pad=template.UPPER_GATE_Y))
            elif column.kind == "pin":
                found.append(Piece(index, column.n, "pin", template.PIN_BOTTOM, template.PIN_TOP))

        # A dogleg splits its net into segments, each with its own trunk,
        # which meet in the jog column.
        for net in sorted({column.n for column in self.found if column.kind == "jog"}):
            cuts = [index for index, column in enumerate(self.found) if column.kind == "jog" and column.n == net]
            for piece in found:
                if piece.net == net:
                    piece.key = f"{net}~{sum(piece.column > cut for cut in cuts)}"
            for number, cut in enumerate(cuts):
                for segment in (number, number + 1):
                    y = self.tracks[0]
                    found.append(Piece(cut, net, "jog", y, y, key=f"{net}~{segment}"))
        return found

    def below(self, piece, pieces):
        return [other for other in pieces if other.column == piece.column and other is not piece and other.high < piece.low]

    def above(self, piece, pieces):
        return [other for other in pieces if other.column == piece.column and other is not piece and other.low > piece.high]

    # Rails ------------------------------------------------------------

    def rail(self, piece, pieces):
        """Join a piece on a supply or phase net to its rail, or name the trunk it needs."""
        role, net = self.role(piece.net), piece.net
        if role == "power" or role == "ground":
            up = role == "power"
            blocked = self.above(piece, pieces) if up else self.below(piece, pieces)
            if blocked:
                raise Congestion(f"{self.cell.name}: {net} at x = {self.found[piece.column].x} nm cannot reach its "
                                 f"rail past {blocked[0].net}")
            if up:
                piece.high = template.HEIGHT
            else:
                piece.low = 0
            return None
        y = self.rails[net]
        up = y > template.NWELL_BOTTOM
        blocked = self.above(piece, pieces) if up else self.below(piece, pieces)
        if blocked:
            if piece.place not in ("n", "p"):
                raise Congestion(f"{self.cell.name}: gate net {net} at x = {self.found[piece.column].x} nm cannot "
                                 f"reach its rail past {blocked[0].net}")
            return self.tracks[-1] if up else self.tracks[0]
        piece.vias.append(y)
        piece.low, piece.high = min(piece.low, y - self.geometry.reach), max(piece.high, y + self.geometry.reach)
        return None

    # Track assignment ----------------------------------------------

    def allowed(self, piece, pieces, y):
        """Whether a trunk at height y can be reached from the piece without meeting fixed Metal1 in its column."""
        reach, gap = self.geometry.reach, self.rules["M1_b"]
        low, high = min(piece.low, y - reach), max(piece.high, y + reach)
        for other in pieces:
            if other.column != piece.column or other is piece or other.net == piece.net:
                continue
            if other.key in self.trunk_nets and other.net not in self.phase:
                continue
            if other.low - gap < high and low < other.high + gap:
                return False
        return True

    def split(self, lower, upper):
        """Pads of an nMOS gate below a pMOS gate in one column, for trunks at the given heights (None: no trunk)."""
        geometry, gap = self.geometry, self.rules["M1_b"]
        low_pad, high_pad = template.LOWER_GATE_Y, template.UPPER_GATE_Y
        top = max(low_pad + geometry.pad, lower + geometry.reach) if lower is not None else low_pad + geometry.pad
        bottom = min(high_pad - geometry.pad, upper - geometry.reach) if upper is not None else high_pad - geometry.pad
        if lower is not None and upper is not None and upper - lower < 2 * geometry.reach + gap:
            return False
        return bottom - top >= gap

    def assign(self, pieces):
        """Tracks of the trunk nets, bottom up by the left-edge rule under the vertical constraints."""
        columns_of = collections.defaultdict(set)
        for piece in pieces:
            if self.role(piece.net) in ("signal", "internal"):
                columns_of[piece.key].add(piece.column)
        self.trunk_nets = {key for key, found in columns_of.items() if len(found) > 1 or "~" in key}
        for piece in pieces:
            if self.role(piece.net) in ("power", "ground", "clock"):
                track = self.rail(piece, pieces)
                if track is not None:
                    self.phase.setdefault(piece.net, set()).add(piece.column)
                    piece.vias.append(track)
                    piece.low = min(piece.low, track - self.geometry.reach)
                    piece.high = max(piece.high, track + self.geometry.reach)
        for net, found in self.phase.items():
            self.trunk_nets.add(net)

        # Vertical constraints: (lower, upper, column)
        constraints = []
        for piece in pieces:
            if piece.key not in self.trunk_nets:
                continue
            for other in self.above(piece, pieces):
                if other.key in self.trunk_nets and other.net != piece.net:
                    constraints.append((piece.key, other.key, piece.column))
        cycle = _cycle(constraints)
        if cycle:
            return cycle

        span = {}
        for net in self.trunk_nets:
            xs = [self.found[piece.column].x for piece in pieces if piece.key == net and net not in self.phase]
            xs += [self.found[column].x for column in self.phase.get(net, ())]
            span[net] = (min(xs), max(xs))
        fixed = {net: (self.tracks[-1] if self.rails[net] > template.NWELL_BOTTOM else self.tracks[0])
                 for net in self.phase}
        placed, order = dict(fixed), sorted(self.trunk_nets - set(fixed), key=lambda net: (span[net][0], net))
        gap = self.rules["Mn_b"]
        refused = collections.defaultdict(collections.Counter)
        for y in self.tracks:
            taken = [span[net] for net, track in placed.items() if track == y]
            for net in order:
                if net in placed:
                    continue
                left, right = self.ends(*span[net])
                if any(left - other_right < gap and other_left - right < gap
                       for other_left, other_right in (self.ends(*other) for other in taken)):
                    refused[net]["trunks"] += 1
                    continue
                if not self.settled(net, y, pieces, placed, constraints):
                    refused[net]["constraints"] += 1
                    continue
                if not self.reaches(net, y, pieces):
                    refused[net]["metal1"] += 1
                    continue
                placed[net] = y
                taken.append(span[net])
        if missing := [net for net in order if net not in placed]:
            raise Congestion(self.crowded(span, missing, refused))
        self.trunks = {net: (span[net], placed[net]) for net in self.trunk_nets}
        return None

    def crowded(self, span, missing, refused):
        """Why a net found no track: too many trunks across one column, or what refused it each track."""
        x, nets = densest(span, [column.x for column in self.found])
        count, tracks = len(nets), len(self.tracks)
        trunks = f"{count} trunk{'s' * (count > 1)} ({', '.join(nets)}), which need{'s' * (count == 1)}"
        held = f"the densest column, at x = {x / 1000:g} um, holds {trunks}"
        if count > tracks:
            net = next((net for net in missing if net in nets), missing[0])
            return (f"{self.cell.name}: {held} {count} Metal2 tracks where only {tracks} lie between the "
                    f"rails (columns in {self.cell.name}.toml, a list of [nMOS, pMOS] device-name pairs, can fix an "
                    f"order with fewer nets across a column), so net {net} finds no free track")
        net = missing[0]
        reasons = [f"{REFUSALS[reason]} on {number} track{'s' * (number > 1)}"
                   for reason, number in sorted(refused[net].items(), key=lambda item: (-item[1], item[0]))]
        reasons = reasons[0] if len(reasons) == 1 else f"{', '.join(reasons[:-1])} and {reasons[-1]}"
        return (f"{self.cell.name}: {held} {count} of the {tracks} Metal2 tracks between the rails, so "
                f"the cause is not density but {reasons}, which leave net {net} no free track")

    def settled(self, net, y, pieces, placed, constraints):
        """Whether a trunk at height y lies above every net it must and below none that is placed."""
        for lower, upper, column in constraints:
            if upper == net and (lower not in placed or not self.ordered(lower, net, column, placed[lower], y, pieces)):
                return False
            if lower == net and upper in placed:
                return False
        return True

    def reaches(self, net, y, pieces):
        """Whether every piece of the net reaches a trunk at height y past the fixed Metal1 of its column."""
        for piece in pieces:
            if piece.key != net:
                continue
            if not self.allowed(piece, pieces, y):
                return False
            if piece.place in ("gate-n", "gate-p"):
                partner = next(other for other in pieces if other.column == piece.column and other is not piece)
                if partner.key in self.trunk_nets:
                    continue
                if piece.place == "gate-n" and not self.split(y, None):
                    return False
                if piece.place == "gate-p" and not self.split(None, y):
                    return False
        return True

    def ordered(self, lower, upper, column, low_y, high_y, pieces):
        kinds = {piece.place for piece in pieces if piece.column == column}
        if "gate-n" in kinds:
            return self.split(low_y, high_y)
        return high_y - low_y >= 2 * self.geometry.reach + self.rules["M1_b"]

    # Shapes -----------------------------------------------------------

    def connect(self, pieces):
        """Stretch each piece to its trunk, and set gate pads."""
        geometry = self.geometry
        for piece in pieces:
            trunk = piece.key in self.trunks and piece.net not in self.phase
            if trunk:
                piece.vias.append(self.trunks[piece.key][1])
            if piece.place == "jog":
                piece.low, piece.high = piece.vias[0], piece.vias[0]
            if piece.place in ("gate", "gate-n", "gate-p") and trunk:
                if piece.place == "gate":
                    piece.pad = min(max(piece.vias[-1], template.LOWER_GATE_Y), template.UPPER_GATE_Y)
                piece.low, piece.high = piece.pad - geometry.pad, piece.pad + geometry.pad
            for y in piece.vias:
                piece.low, piece.high = min(piece.low, y - geometry.reach), max(piece.high, y + geometry.reach)

        # Both segments of a dogleg share the jog column's vertical
        for piece in pieces:
            if piece.place == "jog":
                mates = [other for other in pieces if other.column == piece.column]
                piece.low, piece.high = min(other.low for other in mates), max(other.high for other in mates)
        self.check_spacing(pieces)

    def check_spacing(self, pieces):
        gap = self.rules["M1_b"]
        for piece in pieces:
            for other in pieces:
                if other.column == piece.column and other is not piece and other.net != piece.net \
                        and other.low - gap < piece.high and piece.low < other.high + gap:
                    raise Congestion(f"{self.cell.name}: nets {piece.net} and {other.net} meet on Metal1 at "
                                     f"x = {self.found[piece.column].x} nm")

    def free(self, piece, pieces, landings=None):
        """The range a piece can grow to, past no Metal1 of its own column or too close in the next ones."""
        gap, wire = self.rules["M1_b"], self.rules["M1_a"] // 2
        blocks = [(other.low - gap, other.high + gap) for other in pieces
                  if other.column == piece.column and other.net != piece.net]
        shapes = self.shapes(pieces, landings or {})
        for step in (-1, 1):
            column = piece.column + step
            if 0 <= column < len(self.found):
                distance = abs(self.found[column].x - self.found[piece.column].x)
                blocks += [(low - gap, high + gap) for half, low, high, _, _ in shapes[column]
                           if distance < wire + half + gap]
        low = max([high for low, high in blocks if high <= piece.low], default=0)
        high = min([low for low, high in blocks if low >= piece.high], default=template.HEIGHT)
        return low, high

    def metal2(self):
        """Every Metal2 box with its net: rails, then trunks and phase straps."""
        half = template.CLOCK_RAIL_WIDTH // 2
        rails = [((0, y - half, self.width, y + half), net) for net, y in self.rails.items()]
        return rails + self.trunk_metal2()

    def trunk_metal2(self):
        """The Metal2 that the router adds to the rails, each box with its net."""
        boxes = []
        for key, ((left, right), y) in self.trunks.items():
            net = key.split("~")[0]
            half = self.rules["Mn_a"] // 2
            boxes.append((self.trunk_box(key), net))
            if net in self.phase:
                x, rail = left, self.rails[net]
                boxes.append(((x - half, min(y, rail), x + half, max(y, rail)), net))
        return boxes

    def landings(self, pieces):
        """A free Metal2 landing for every signal pin, on a track its Metal1 can reach."""
        rules, geometry = self.rules, self.geometry
        boxes, found = [box for box, _ in self.metal2()], {}
        length, half, space = template.LANDING_LENGTH, template.LANDING_WIDTH // 2, template.LANDING_SPACE
        edge = -(-rules["Mn_b"] // 2)
        for pin in sorted(self.cell.pins.values(), key=lambda pin: pin.name):
            if pin.layout_role != "signal":
                continue
            options = []
            for piece in pieces:
                if piece.net != pin.name:
                    continue
                low, high = self.free(piece, pieces)
                low, high = max(low, template.PIN_BOTTOM), min(high, template.PIN_TOP)
                x = self.found[piece.column].x
                for y in self.tracks:
                    if y - geometry.side < low or y + geometry.side > high:
                        continue
                    stretch = max(0, piece.low - (y - geometry.side)) + max(0, y + geometry.side - piece.high)
                    for shift in range(geometry.side, length - geometry.side + 1, rules["grid"]):
                        box = (x - shift, y - half, x - shift + length, y + half)
                        if box[0] < edge or box[2] > self.width - edge:
                            continue
                        if any(box[0] - space < other[2] and other[0] < box[2] + space
                               and box[1] - space < other[3] and other[1] < box[3] + space for other in boxes):
                            continue
                        options.append((stretch, abs(shift - length // 2), y, piece.column, piece, box))
                        break
            if not options:
                raise Congestion(f"{self.cell.name}: pin {pin.name} finds no free Metal2 landing")
            stretch, _, y, _, piece, box = min(options, key=lambda option: option[:4])
            piece.low, piece.high = min(piece.low, y - geometry.side), max(piece.high, y + geometry.side)
            boxes.append(box)
            found[pin.name] = (piece.column, box)
        self.check_spacing(pieces)
        return found

    def grow(self, pieces, landings):
        """Pins reach across their free range, and every piece holds the least Metal1 area."""
        for piece in sorted(pieces, key=lambda piece: (piece.column, piece.low)):
            if self.role(piece.net) == "signal" and landings.get(piece.net, (None,))[0] == piece.column:
                low, high = self.free(piece, pieces, landings)
                piece.low = min(piece.low, max(low, template.PIN_BOTTOM))
                piece.high = max(piece.high, min(high, template.PIN_TOP))
        least = -(-self.rules["M1_d"] // self.rules["M1_a"])
        least = snap(least, self.rules["grid"])
        for piece in pieces:
            if piece.high - piece.low >= least:
                continue
            low, high = self.free(piece, pieces, landings)
            grown_high = min(high, piece.low + least)
            piece.low = max(low, min(piece.low, grown_high - least))
            piece.high = max(piece.high, piece.low + least) if piece.low + least <= high else grown_high
            if piece.high - piece.low < least:
                raise Congestion(f"{self.cell.name}: Metal1 of {piece.net} at x = {self.found[piece.column].x} nm "
                                 "has no room for the least area, M1.d")
        self.check_spacing(pieces)

    # Compaction -------------------------------------------------------

    def shapes(self, pieces, landings):
        """Metal1 of each column as strips."""
        found = collections.defaultdict(list)
        wire, geometry = self.rules["M1_a"] // 2, self.geometry
        for piece in pieces:
            found[piece.column].append(Strip(wire, piece.low, piece.high, piece.net, None))
            for y in piece.vias:
                found[piece.column].append(Strip(geometry.side, y - geometry.reach, y + geometry.reach, piece.net, y))
        # A block router's Via1 on a pin may take the narrow Metal1 of the
        # kit's vias, with its endcaps along the pin.
        for net, (column, box) in landings.items():
            y = (box[1] + box[3]) // 2
            found[column].append(Strip(geometry.reach, y - geometry.side, y + geometry.side, net, y))
        return found

    def spaces(self, pieces, landings):
        """Least distance of each pair of neighbouring columns that their Metal1, vias and devices allow."""
        rules, shapes = self.rules, self.shapes(pieces, landings)
        found = []
        for index in range(1, len(self.found)):
            least = device_space(self.found[index - 1], self.found[index], rules, self.least)
            for strip in shapes[index - 1]:
                for other in shapes[index]:
                    if strip.landing is not None and strip.landing == other.landing and strip.net == other.net:
                        continue
                    if strip.low - rules["M1_b"] < other.high and other.low < strip.high + rules["M1_b"]:
                        least = max(least, strip.half + other.half + rules["M1_b"])
                    if strip.landing is not None and other.landing is not None and \
                            self.landing_distance(index, strip, other) < rules["V1_a"] + rules["V1_b"]:
                        least = max(least, rules["V1_a"] + rules["V1_b"])
            found.append(snap(least, rules["grid"]))
        return found

    def landing_distance(self, index, strip, other):
        """Height between the Via1 landings of a strip in column index - 1 and another in column index."""
        if strip.landing is None or other.landing is None:
            raise RouteError(f"{self.cell.name}: {self.strip_name(index - 1, strip)} and "
                             f"{self.strip_name(index, other)} are spaced as two Via1 landings")
        return abs(strip.landing - other.landing)

    def strip_name(self, column, strip):
        landing = f"landing at y = {strip.landing} nm" if strip.landing is not None else "no landing"
        return (f"Metal1 of {strip.net} at x = {self.found[column].x} nm "
                f"(y = {strip.low} to {strip.high} nm, {landing})")

    def compact(self, pieces, landings, base):
        """Columns closed up to what their Metal1, vias and devices allow, with pin landings found again.

        The pitch stays where the closer columns leave a Metal2 trunk or a
        pin without room.
        """
        full = ([column.x for column in self.found], self.width)
        spaces = self.spaces(pieces, landings)
        self.width = template.cell_width(position(self.found, self.rules, self.least, spaces))
        self.refresh()
        if self.width < full[1] and self.trunks_clear():
            try:
                trial_landings = self.landings(base)
                if all(need <= have for need, have in zip(self.spaces(base, trial_landings), spaces)):
                    return base, trial_landings
            except Congestion:
                pass
        for column, x in zip(self.found, full[0]):
            column.x = x
        self.width = full[1]
        self.refresh()
        return pieces, landings

    def refresh(self):
        """Trunk spans from the columns' present x."""
        for key, (_, y) in self.trunks.items():
            xs = [self.found[piece.column].x for piece in self.routed if piece.key == key and key not in self.phase]
            xs += [self.found[column].x for column in self.phase.get(key, ())]
            self.trunks[key] = ((min(xs), max(xs)), y)

    def trunks_clear(self):
        boxes = [(key, box) for key, (_, y) in self.trunks.items() for box in [self.trunk_box(key)]]
        for number, (key, box) in enumerate(boxes):
            if any(_near(box, other, self.rules["Mn_b"]) for _, other in boxes[number + 1:]):
                return False
        return True

    def ends(self, left, right):
        """Ends of a trunk from its first to its last via, long enough for the least Metal2 area."""
        left, right = left - self.geometry.side, right + self.geometry.side
        short = -(-self.rules["Mn_d"] // self.rules["Mn_a"]) - (right - left)
        if short > 0:
            grow = snap(-(-short // 2), self.rules["grid"])
            left, right = left - grow, right + grow
        return left, right

    def trunk_box(self, key):
        (left, right), y = self.trunks[key]
        half = self.rules["Mn_a"] // 2
        left, right = self.ends(left, right)
        return (left, y - half, right, y + half)

    def route(self):
        pieces = self.pieces()
        cycle = self.assign(pieces)
        if cycle:
            return cycle
        self.routed = pieces
        self.connect(pieces)
        base = copy.deepcopy(pieces)
        landings = self.landings(pieces)
        pieces, landings = self.compact(pieces, landings, base)
        self.routed = pieces
        self.grow(pieces, landings)
        return Routing(self.found, pieces, landings, self.trunks, self.straps, self.width)


def densest(span, xs):
    """The leftmost x of xs that the most spans reach or cross, and the keys of those spans."""
    if not span or not xs:
        raise RouteError("no trunk or no column to count")
    if bad := [key for key, (left, right) in span.items() if left > right]:
        raise RouteError(f"trunk {bad[0]} ends left of its start")
    found = [(x, sorted(key for key, (left, right) in span.items() if left <= x <= right)) for x in sorted(xs)]
    x, keys = max(found, key=lambda entry: len(entry[1]))
    if not keys:
        raise RouteError("no trunk reaches any column")
    return x, keys


def _near(box, other, gap):
    return box[0] - gap < other[2] and other[0] < box[2] + gap and box[1] - gap < other[3] and other[1] < box[3] + gap


def _cycle(constraints):
    """A net and a column to split it at, where the vertical constraints close a loop, else None."""
    graph = collections.defaultdict(list)
    for lower, upper, column in constraints:
        graph[lower].append((upper, column))
    state = {}

    def visit(net, path):
        state[net] = "open"
        for upper, column in sorted(graph[net]):
            if state.get(upper) == "open":
                loop = path + [(net, upper, column)]
                start = next(index for index, (lower, _, _) in enumerate(loop) if lower == upper)
                return loop[start:]
            if upper not in state:
                found = visit(upper, path + [(net, upper, column)])
                if found:
                    return found
        state[net] = "done"
        return None

    for net in sorted(graph):
        if net not in state:
            loop = visit(net, [])
            if loop:
                # The first net of the loop goes below one neighbour in one
                # column and above the other in another, so split it between.
                (lower, upper, out_column), (_, _, in_column) = loop[0], loop[-1]
                return lower, out_column, in_column
    return None


def routing(cell, subcircuit, placement, kit):
    jogs = []
    for _ in range(DOGLEG_LIMIT + 1):
        router = Router(cell, subcircuit, kit, placement, jogs)
        found = router.route()
        if isinstance(found, Routing):
            return router, found
        net, first, second = found
        jogs.append((_original(router, min(first, second)) + 1, net))
    raise Congestion(f"{cell.name}: {DOGLEG_LIMIT} doglegs leave the vertical constraints in a loop")


def _original(router, index):
    """The index a column of the router will have once every jog before it is taken out again."""
    return index - sum(1 for column in router.found[:index] if column.kind == "jog")
