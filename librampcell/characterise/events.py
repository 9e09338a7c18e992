# ======================================================================
# events.py   input events of a cell and the arcs they show
# ======================================================================

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()01])")
Z = "z"


class EventError(Exception):
    pass


# ----------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------

class _Bit:
    def __init__(self, value):
        self.value = value & 1

    def __and__(self, other):
        return _Bit(self.value & other.value)

    def __or__(self, other):
        return _Bit(self.value | other.value)

    def __xor__(self, other):
        return _Bit(self.value ^ other.value)

    def __invert__(self):
        return _Bit(1 - self.value)


def evaluate(expression, values):
    """Value (0 or 1) of a Liberty expression of pins, with ! & ^ | binding in that order."""
    tokens, position = [], 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match:
            raise EventError(f"{expression!r}: cannot read {expression[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    text = []
    for token in tokens:
        if token == "!":
            text.append("~")
        elif token in ("0", "1"):
            text.append(f"_bit({token})")
        elif token[0].isalpha() or token[0] == "_":
            if token not in values:
                raise EventError(f"{expression!r} names {token}, which has no value")
            text.append(f"_bit({int(values[token])})")
        else:
            text.append(token)
    try:
        result = eval(" ".join(text), {"__builtins__": {}, "_bit": _Bit})
    except (SyntaxError, TypeError, AttributeError):
        result = None
    if not isinstance(result, _Bit):
        raise EventError(f"{expression!r} is no Boolean expression")
    return result.value


def output_value(pin, values):
    if pin.three_state and evaluate(pin.three_state, values):
        return Z
    return evaluate(pin.function, values)


# ----------------------------------------------------------------------
# Input groups
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Group:
    """Inputs that switch together: a pin, or a pin P with its inverse P_N."""
    primary: str
    partner: str | None = None

    @property
    def pins(self):
        return (self.primary,) if self.partner is None else (self.primary, self.partner)

    def levels(self, value):
        return {self.primary: value} if self.partner is None else {self.primary: value, self.partner: 1 - value}


def groups(cell):
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    paired = {name for name in inputs if name.endswith("_N") and name[:-2] in inputs}
    return [Group(name, f"{name}_N" if f"{name}_N" in paired else None) for name in inputs if name not in paired]


def clocks(cell):
    return [pin.name for pin in cell.pins.values() if pin.role == "clock"]


# ----------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Event:
    group: Group
    edge: str           # of the group's primary pin
    side: tuple         # (pin, value) of every other input
    output: str
    before: object      # 0, 1 or z
    after: object

    @property
    def kind(self):
        if self.after == Z:
            return "three_state_disable"
        if self.before == Z:
            return "three_state_enable"
        return "combinational"

    @property
    def output_edge(self):
        """Liberty's table edge: 0 to z is a rise and 1 to z a fall of a disable arc."""
        if self.after == Z:
            return "rise" if self.before == 0 else "fall"
        return "rise" if self.after == 1 else "fall"

    @property
    def start(self):
        values = dict(self.side)
        values.update(self.group.levels(0 if self.edge == "rise" else 1))
        return values


def allowed(cell, group, state, edge):
    """While a clock is high a base-0 input may only rise, and a base-1 input only fall."""
    if group.primary in clocks(cell):
        return True
    if not any(state[name] for name in clocks(cell)):
        return True
    base = cell.pins[group.primary].base
    if base is None:
        return True
    return edge == ("rise" if base == 0 else "fall")


def states(cell):
    every = groups(cell)
    for levels in itertools.product((0, 1), repeat=len(every)):
        state = {}
        for group, level in zip(every, levels):
            state.update(group.levels(level))
        yield state


def switches(cell):
    """(state, group, edge, state after, side) of every allowed switch of one input group."""
    for state in states(cell):
        for group in groups(cell):
            level = state[group.primary]
            edge = "rise" if level == 0 else "fall"
            if not allowed(cell, group, state, edge):
                continue
            after = dict(state)
            after.update(group.levels(1 - level))
            side = tuple(sorted((name, value) for name, value in state.items() if name not in group.pins))
            yield state, group, edge, after, side


def events(cell):
    """Every allowed switch that changes an output."""
    found = []
    for state, group, edge, after, side in switches(cell):
        for pin in cell.outputs():
            old, new = output_value(pin, state), output_value(pin, after)
            if old != new:
                found.append(Event(group, edge, side, pin.name, old, new))
    return found


def quiet(cell):
    """Allowed switches that change no output, for input-pin energy."""
    return [(group, edge, side) for state, group, edge, after, side in switches(cell)
            if all(output_value(pin, state) == output_value(pin, after) for pin in cell.outputs())]


def sense(kind, pairs):
    """Timing sense of an arc from its (input edge, output edge) pairs."""
    if kind != "combinational":
        edges = {edge for edge, _ in pairs}
        if edges == {"rise"}:
            return "positive_unate"
        if edges == {"fall"}:
            return "negative_unate"
        return "non_unate"
    if all(edge == output for edge, output in pairs):
        return "positive_unate"
    if all(edge != output for edge, output in pairs):
        return "negative_unate"
    return "non_unate"


def when(values):
    """Liberty condition of a state."""
    return " & ".join(name if value else f"!{name}" for name, value in values)
