# ======================================================================
# cell.py   cell descriptions from cells/NAME.toml
# ======================================================================

import dataclasses
import pathlib
import re
import tomllib

DIRECTIONS = ("input", "output", "inout")
ROLES = ("signal", "clock", "power", "ground")
KINDS = ("logic", "tap")
KEYS = {"description", "kind", "pins", "columns"}
PIN_KEYS = {"direction", "role", "base", "function", "three_state"}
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
        pins[pin_name] = Pin(pin_name, direction, role, base, entry.get("function"), entry.get("three_state"))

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


def check_ports(cell, subcircuit, source):
    """The description and the schematic must name the same ports."""
    described, drawn = set(cell.pins), set(subcircuit.ports)
    if described != drawn:
        lines = []
        if missing := drawn - described:
            lines.append(f"ports {', '.join(sorted(missing))} are not described")
        if extra := described - drawn:
            lines.append(f"pins {', '.join(sorted(extra))} are no port of the schematic")
        raise CellError(f"{source}: {'; '.join(lines)}")
