# ======================================================================
# place.py   devices into shared-diffusion columns
# ======================================================================

import dataclasses

from . import template


class PlaceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    """One transistor as placed: its diffusion nets left and right of the gate."""

    device: object
    left: str
    right: str


@dataclasses.dataclass(frozen=True)
class Column:
    x: int
    nmos: Gate | None
    pmos: Gate | None


@dataclasses.dataclass(frozen=True)
class Contact:
    """A column of diffusion contacts in one row, on the net between two gates."""

    row: str
    x: int
    net: str


@dataclasses.dataclass(frozen=True)
class Placement:
    columns: tuple
    contacts: tuple
    right: int


def _pairs(cell, subcircuit):
    """(nMOS, pMOS) for each column, in the described order or the netlist's."""
    devices = {device.name: device for device in subcircuit.devices}
    if cell.columns:
        named = [name for column in cell.columns for name in column]
        if unknown := [name for name in named if name not in devices]:
            raise PlaceError(f"{cell.name}: columns name {', '.join(unknown)}, which the schematic lacks")
        if left := [name for name in devices if name not in named]:
            raise PlaceError(f"{cell.name}: columns leave out {', '.join(left)}")
        pairs = []
        for column in cell.columns:
            kinds = [devices[name].kind for name in column]
            if len(column) > 2 or len(set(kinds)) != len(kinds):
                raise PlaceError(f"{cell.name}: a column holds at most one nMOS and one pMOS, not {', '.join(column)}")
            found = {devices[name].kind: devices[name] for name in column}
            pairs.append((found.get("nmos"), found.get("pmos")))
        return pairs
    nmos = [device for device in subcircuit.devices if device.kind == "nmos"]
    pmos = [device for device in subcircuit.devices if device.kind == "pmos"]
    count = max(len(nmos), len(pmos))
    return [(nmos[n] if n < len(nmos) else None, pmos[n] if n < len(pmos) else None) for n in range(count)]


def _oriented(device, left):
    """The device turned so that its diffusion on net left faces left, or None where neither side is on it."""
    if device.drain == left:
        return Gate(device, device.drain, device.source)
    if device.source == left:
        return Gate(device, device.source, device.drain)
    return None


def _nm(value, name, key, grid):
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % grid:
        raise PlaceError(f"{name}: {key}={value}u is not on the {grid} nm grid")
    return nm


def check_sizes(cell, subcircuit, kit):
    """Every device must fit its diffusion row, before any geometry is drawn."""
    grid = round(kit.rule("grid") * 1000)
    least, rows = template.least_width(kit), template.rows(kit)
    for device in subcircuit.devices:
        name = f"{cell.name}: {device.name}"
        if device.fingers != 1:
            raise PlaceError(f"{name} has {device.fingers} fingers; only single fingers are placed")
        width = _nm(device.width, name, "w", grid)
        length = _nm(device.length, name, "l", grid)
        if length < kit.um("Gat_a"):
            raise PlaceError(f"{name} is shorter than Gat.a")
        row = device.kind[0]
        bottom, top = rows[row]
        if width > top - bottom:
            raise PlaceError(f"{name} is {width / 1000:g} um wide, more than the {(top - bottom) / 1000:g} um "
                             f"of the {device.kind} row (y = {bottom / 1000:g} to {top / 1000:g} um)")
        if width < least:
            raise PlaceError(f"{name} is {width / 1000:g} um wide, less than the {least / 1000:g} um "
                             "that holds a diffusion contact")


def place(cell, subcircuit, kit):
    """Gate x positions and diffusion contacts, from x = 0 at the left edge of the diffusion."""
    check_sizes(cell, subcircuit, kit)
    pairs = _pairs(cell, subcircuit)
    if not pairs:
        return Placement((), (), 0)

    contact, enclosure, to_gate = kit.um("Cnt_a"), kit.um("Cnt_c"), kit.um("Cnt_f")
    columns, contacts = [], []
    x = enclosure + contact // 2
    for pair in pairs:
        before = (columns[-1].nmos, columns[-1].pmos) if columns else (None, None)
        first = next(device for device in pair if device)
        gates = []
        for row, device, previous in zip("np", pair, before):
            if device is None:
                gates.append(None)
            elif previous:
                gate = _oriented(device, previous.right)
                if gate is None:
                    raise PlaceError(f"{cell.name}: {device.name} shares no diffusion with {previous.device.name}, "
                                     "its left neighbour; order the columns in the description")
                gates.append(gate)
            else:
                gates.append(_oriented(device, first.source) or _oriented(device, device.source))
                contacts.append(Contact(row, x, gates[-1].left))

        length = max(round(gate.device.length * 1000) for gate in gates if gate)
        x += contact // 2 + to_gate + length // 2
        columns.append(Column(x, *gates))
        x += length // 2 + to_gate + contact // 2
        for row, gate in zip("np", gates):
            if gate:
                contacts.append(Contact(row, x, gate.right))
    return Placement(tuple(columns), tuple(contacts), x + contact // 2 + enclosure)


def row_span(row, width):
    """Bottom and top of a diffusion row for a device of the given width in nm."""
    if row == "n":
        return template.NMOS_BOTTOM, template.NMOS_BOTTOM + width
    return template.PMOS_TOP - width, template.PMOS_TOP
