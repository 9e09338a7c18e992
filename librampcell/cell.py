# ======================================================================
# cell.py   cell descriptions from cells/NAME.toml
# ======================================================================

import dataclasses
import pathlib
import re
import tomllib

from . import template

DIRECTIONS = ("input", "output", "inout")
ROLES = ("signal", "clock", "power", "ground")
KINDS = ("logic", "tap")
KEYS = {"description", "kind", "pins", "columns"}
PIN_KEYS = {"direction", "role", "base", "function", "three_state", "rail"}
EXPRESSION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()01 ]")


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    role: str = "signal"
    base: int | None = None
    function: str | None = None
    three_state: str | None = None
    rail: str | None = None

    @property
    def layout_role(self):
        """The role that the layout draws: a clock with no rail is a pin like a signal."""
        return "signal" if self.role == "clock" and self.rail is None else self.role


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    description: str
    kind: str
    pins: dict
    columns: tuple = ()

    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def supplies(self):
        return [pin for pin in self.pins.values() if pin.role in ("power", "ground")]


def _names(expression):
    return {word for word in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression)}


def _expression(text, where, pins):
    if not isinstance(text, str) or not text.strip() or "".join(EXPRESSION.findall(text)) != text:
        raise CellError(f"{where}: {text!r} is no Boolean expression of pins (use ! & | ^ and parentheses)")
    if unknown := _names(text) - set(pins):
        raise CellError(f"{where}: {text!r} names {', '.join(sorted(unknown))}, which is no pin")
    return text


def parse(text, name, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{source}: {error}") from None
    if unknown := set(data) - KEYS:
        raise CellError(f"{source}: unknown key {', '.join(sorted(unknown))}")
    kind = data.get("kind", "logic")
    if kind not in KINDS:
        raise CellError(f"{source}: kind is {kind!r}, not one of {', '.join(KINDS)}")
    if not isinstance(data.get("description"), str) or not data["description"].strip():
        raise CellError(f"{source}: description is missing")
    entries = data.get("pins")
    if not isinstance(entries, dict) or not entries:
        raise CellError(f"{source}: [pins] is missing")

    pins = {}
    for pin_name, entry in entries.items():
        where = f"{source}: pin {pin_name}"
        if not isinstance(entry, dict):
            raise CellError(f"{where} is not a table")
        if unknown := set(entry) - PIN_KEYS:
            raise CellError(f"{where} has unknown key {', '.join(sorted(unknown))}")
        role = entry.get("role", "signal")
        direction = entry.get("direction", "inout" if role in ("power", "ground") else None)
        if direction not in DIRECTIONS:
            raise CellError(f"{where} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
        if role not in ROLES:
            raise CellError(f"{where} has role {role!r}, not one of {', '.join(ROLES)}")
        base = entry.get("base")
        if base not in (None, 0, 1):
            raise CellError(f"{where} has base {base!r}; a clocked signal is base 0 or 1")
        rail = entry.get("rail")
        if rail is not None and role != "clock":
            raise CellError(f"{where} has a rail but is no clock; supplies take the Metal1 rails by their role")
        if rail is not None and rail not in template.CLOCK_RAILS:
            raise CellError(f"{where} asks for rail {rail!r}, which the template lacks "
                            f"(its clock rails are {', '.join(sorted(template.CLOCK_RAILS))})")
        if other := next((name for name in pins if name.lower() == pin_name.lower()), None):
            raise CellError(f"{where} differs from pin {other} only in case, and SPICE folds case")
        if rail is not None and (other := next((pin.name for pin in pins.values() if pin.rail == rail), None)):
            raise CellError(f"{where} asks for rail {rail}, which pin {other} already takes")
        pins[pin_name] = Pin(pin_name, direction, role, base, entry.get("function"), entry.get("three_state"), rail)

    for pin in pins.values():
        where = f"{source}: pin {pin.name}"
        if pin.function is not None:
            _expression(pin.function, f"{where} function", pins)
        if pin.three_state is not None:
            _expression(pin.three_state, f"{where} three_state", pins)
        if pin.direction == "output" and pin.function is None:
            raise CellError(f"{where} is an output with no function")
        if pin.direction != "output" and (pin.function or pin.three_state):
            raise CellError(f"{where} is no output, so it takes no function")
    if kind == "logic" and not any(pin.direction == "output" for pin in pins.values()):
        raise CellError(f"{source}: a logic cell needs an output")
    if kind == "tap" and any(pin.role not in ("power", "ground") for pin in pins.values()):
        raise CellError(f"{source}: a tap has supply pins only")

    columns = data.get("columns", [])
    if not isinstance(columns, list) or not all(isinstance(column, list) for column in columns):
        raise CellError(f"{source}: columns is a list of lists of device names")
    return Cell(name, data["description"].strip(), kind, pins, tuple(tuple(column) for column in columns))


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{path}: {error.strerror}") from None
    return parse(text, path.stem, str(path))


def match_ports(cell, subcircuit, source):
    """The schematic with its ports spelt as the description's pins, which must name the same ports.

    Ports and pins are matched without case, because SPICE folds case.
    """
    spelling = {name.lower(): name for name in cell.pins}
    described, drawn = set(spelling), {port.lower(): port for port in subcircuit.ports}
    if described != set(drawn):
        lines = []
        if missing := set(drawn) - described:
            lines.append(f"ports {', '.join(sorted(drawn[name] for name in missing))} are not described")
        if extra := described - set(drawn):
            lines.append(f"pins {', '.join(sorted(spelling[name] for name in extra))} are no port of the schematic")
        raise CellError(f"{source}: {'; '.join(lines)}")

    def respelt(net):
        return spelling.get(net.lower(), net)

    devices = tuple(dataclasses.replace(device, drain=respelt(device.drain), gate=respelt(device.gate),
                                        source=respelt(device.source), body=respelt(device.body))
                    for device in subcircuit.devices)
    return dataclasses.replace(subcircuit, ports=tuple(respelt(port) for port in subcircuit.ports), devices=devices)
