# ======================================================================
# place.py   devices into Euler chains of paired columns
# ======================================================================

import dataclasses

from . import template


class PlaceError(Exception):
    pass


# Orders tried before the search settles for the best found so far
SEARCH_LIMIT = 200000

# Orders handed to the router, best first
CANDIDATES = 24


@dataclasses.dataclass(frozen=True)
class Gate:
    """One transistor as placed: its diffusion nets left and right of the gate."""

    device: object
    left: str
    right: str


@dataclasses.dataclass(frozen=True)
class Slot:
    """One gate column: the nMOS below and the pMOS above, either of which may be empty."""

    nmos: Gate | None
    pmos: Gate | None

    def rows(self):
        return (("n", self.nmos), ("p", self.pmos))


@dataclasses.dataclass(frozen=True)
class Placement:
    """Slots from left to right, and before each one whether the diffusion breaks."""

    slots: tuple
    breaks: tuple

    @property
    def cost(self):
        return sum(self.breaks[1:])


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

def _nm(value, name, key, grid):
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % grid:
        raise PlaceError(f"{name}: {key}={value}u is not on the {grid} nm grid")
    return nm


def check_sizes(cell, subcircuit, kit):
    """Every device must fit its diffusion row, before any geometry is drawn."""
    grid = kit.grid
    least, rows = kit.um("Act_a"), template.rows(kit)
    for device in subcircuit.devices:
        name = f"{cell.name}: {device.name}"
        if device.fingers != 1:
            raise PlaceError(f"{name} has {device.fingers} fingers; only single fingers are placed")
        width = _nm(device.width, name, "w", grid)
        length = _nm(device.length, name, "l", grid)
        if length < kit.um("Gat_a"):
            raise PlaceError(f"{name} is shorter than Gat.a")
        bottom, top = rows[device.kind[0]]
        if width > top - bottom:
            raise PlaceError(f"{name} is {width / 1000:g} um wide, more than the {(top - bottom) / 1000:g} um "
                             f"of the {device.kind} row (y = {bottom / 1000:g} to {top / 1000:g} um)")
        if width < least:
            raise PlaceError(f"{name} is {width / 1000:g} um wide, less than the {least / 1000:g} um of Act.a")


def row_span(row, width):
    """Bottom and top of a diffusion row for a device of the given width in nm."""
    if row == "n":
        return template.NMOS_BOTTOM, template.NMOS_BOTTOM + width
    return template.PMOS_TOP - width, template.PMOS_TOP


# ----------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------

def pairs(cell, subcircuit):
    """(nMOS, pMOS) for each slot: the described columns, or each nMOS with the first free pMOS on its gate net."""
    # Device names are matched without case, as SPICE reads them
    devices = {device.name.lower(): device for device in subcircuit.devices}
    if cell.columns:
        named = [name.lower() for column in cell.columns for name in column]
        if unknown := [name for column in cell.columns for name in column if name.lower() not in devices]:
            raise PlaceError(f"{cell.name}: columns name {', '.join(unknown)}, which the schematic lacks")
        if left := [device.name for key, device in devices.items() if key not in named]:
            raise PlaceError(f"{cell.name}: columns leave out {', '.join(left)}")
        found = []
        for column in cell.columns:
            kinds = [devices[name.lower()].kind for name in column]
            if len(column) > 2 or len(set(kinds)) != len(kinds):
                raise PlaceError(f"{cell.name}: a column holds at most one nMOS and one pMOS, not {', '.join(column)}")
            chosen = {devices[name.lower()].kind: devices[name.lower()] for name in column}
            found.append((chosen.get("nmos"), chosen.get("pmos")))
        return found

    free = [device for device in subcircuit.devices if device.kind == "pmos"]
    found = []
    for device in subcircuit.devices:
        if device.kind != "nmos":
            continue
        partner = next((pmos for pmos in free if pmos.gate == device.gate), None)
        if partner:
            free.remove(partner)
        found.append((device, partner))
    return found + [(None, pmos) for pmos in free]


def _turns(device):
    if device is None:
        return (None,)
    if device.drain == device.source:
        return (Gate(device, device.drain, device.source),)
    return (Gate(device, device.drain, device.source), Gate(device, device.source, device.drain))


def _joins(before, after):
    """True when the two slots share a diffusion contact in every row that both use."""
    return all(left is None or right is None or left.right == right.left
               for (_, left), (_, right) in zip(before.rows(), after.rows()))


# ----------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------

def _density(slots, breaks):
    """Nets that need a horizontal join, counted at the busiest column, then their summed spans."""
    columns = {}
    position = 0
    for slot, broken in zip(slots, breaks):
        position += 2 if broken else 1
        for _, gate in slot.rows():
            if gate:
                for net, offset in ((gate.left, -1), (gate.device.gate, 0), (gate.right, 1)):
                    columns.setdefault(net, set()).add(position + offset)
        position += 1
    spans = [(min(found), max(found)) for found in columns.values() if len(found) > 1]
    busiest = max((sum(low <= column <= high for low, high in spans) for column in range(position + 1)), default=0)
    return busiest, sum(high - low for low, high in spans)


def orders(cell, subcircuit, kit):
    """Placements from fewest diffusion breaks and least crowded up, at most CANDIDATES of them."""
    check_sizes(cell, subcircuit, kit)
    units = pairs(cell, subcircuit)
    if not units:
        return [Placement((), ())]
    choices = [[Slot(n, p) for n in _turns(nmos) for p in _turns(pmos)] for nmos, pmos in units]
    fixed = bool(cell.columns)

    found, best, count = [], [len(units)], [0]

    def search(slots, breaks, used):
        count[0] += 1
        if len(slots) == len(units):
            cost = sum(breaks[1:])
            best[0] = min(best[0], cost)
            found.append((cost, *_density(slots, breaks), len(found), Placement(tuple(slots), tuple(breaks))))
            return
        steps = []
        for index in ([len(slots)] if fixed else range(len(units))):
            if index in used:
                continue
            for slot in choices[index]:
                broken = bool(slots) and not _joins(slots[-1], slot)
                steps.append((broken, index, slot))
        for broken, index, slot in sorted(steps, key=lambda step: step[0]):
            if sum(breaks[1:]) + broken > best[0] + 1 or count[0] >= SEARCH_LIMIT:
                continue
            search(slots + [slot], breaks + [not slots or broken], used | {index})

    search([], [], frozenset())
    if not found:
        raise PlaceError(f"{cell.name}: no order within {SEARCH_LIMIT} search steps")
    found.sort(key=lambda entry: entry[:4])
    return [entry[-1] for entry in found[:CANDIDATES]]


def place(cell, subcircuit, kit):
    """The best placement."""
    return orders(cell, subcircuit, kit)[0]
