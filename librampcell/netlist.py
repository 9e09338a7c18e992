# ======================================================================
# netlist.py   SPICE subcircuit reader for SG13G2 LV transistors
# ======================================================================

import collections
import dataclasses
import pathlib
import re

MODELS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
IGNORED = {"as", "ad", "ps", "pd"}
SCALE   = {"u": 1.0, "n": 1e-3}
NUMBER  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([un]?)", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1

    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        nets = dict.fromkeys(self.ports)
        for device in self.devices:
            nets.update(dict.fromkeys(device.terminals()))
        return list(nets)


# ----------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------

def _statements(text, fail):
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                fail(number, "continuation line with nothing to continue")
            statements[-1][1].append(stripped[1:])
            continue
        statements.append((number, [stripped]))

    # Spaces around "=" are legal SPICE, so close them up before splitting.
    return [(number, re.sub(r"\s*=\s*", "=", " ".join(parts)).split())
            for number, parts in statements]


# ----------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------

def _size(name, key, text, line, fail):
    match = NUMBER.fullmatch(text)
    if not match:
        fail(line, f"{name}: cannot read {key}={text} as a size in u or n")

    # A bare number is metres in SPICE, so w=0.74 would be a 0.74 m device.
    if not match[2]:
        fail(line, f"{name}: {key}={text} has no unit; write it in u or n, as the kit's netlists do")
    value = round(float(match[1]) * SCALE[match[2].lower()], 6)
    if value <= 0:
        fail(line, f"{name}: {key}={text} must be positive")
    return value


def _device(fields, line, fail):
    name, rest = fields[0], fields[1:]
    positional = [field for field in rest if "=" not in field]
    parameters = [field.split("=", 1) for field in rest if "=" in field]

    model = positional[-1] if positional else "(none)"
    if model.lower() not in MODELS:
        fail(line, f"{name}: model or cell {model} is not allowed, "
                   f"only {' and '.join(MODELS)}")
    if len(positional) != 5 or rest[:5] != positional:
        fail(line, f"{name}: expected drain, gate, source and body nets, "
                   f"then the model, then parameters")

    values = {}
    for key, value in parameters:
        key = key.lower()
        if not value or "=" in value:
            fail(line, f"{name}: cannot read parameter {key}={value}")
        if key == "m":
            fail(line, f"{name}: multiplier m={value} is not supported, draw fingers (ng) instead")
        if key in IGNORED:
            continue
        if key not in ("w", "l", "ng"):
            fail(line, f"{name}: unknown parameter {key}={value}")
        if key in values:
            fail(line, f"{name}: parameter {key} given twice")
        values[key] = value

    for key in ("w", "l"):
        if key not in values:
            fail(line, f"{name}: missing {key}=")
    fingers = values.get("ng", "1")
    if not (fingers.isascii() and fingers.isdigit()) or int(fingers) < 1:
        fail(line, f"{name}: ng={fingers} must be a positive integer")

    drain, gate, source, body = positional[:4]
    return Device(name=name, kind=MODELS[model.lower()],
                  drain=drain, gate=gate, source=source, body=body,
                  width=_size(name, "w", values["w"], line, fail),
                  length=_size(name, "l", values["l"], line, fail),
                  fingers=int(fingers))


# ----------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------

def parse(text, source="<text>"):
    def fail(line, message):
        raise NetlistError(f"{source}:{line}: {message}")

    statements = _statements(text, fail)
    last_line = max(1, len(text.splitlines()))

    name, ports, start = None, (), None
    devices, lines = [], []
    state = "before"
    for line, fields in statements:
        keyword = fields[0].lower()

        if state == "after":
            fail(line, "text after .end")

        elif keyword == ".subckt":
            if name is not None:
                fail(line, f"more than one .subckt (first is {name} at line {start})")
            if len(fields) < 2:
                fail(line, ".subckt without a name")
            if any("=" in field for field in fields):
                fail(line, ".subckt parameters are not supported")
            name, ports, start = fields[1], tuple(fields[2:]), line
            seen_ports = set()
            for port in ports:
                if port.lower() in seen_ports:
                    fail(line, f"port {port} is listed twice")
                seen_ports.add(port.lower())
            state = "inside"

        elif keyword == ".ends":
            if state != "inside":
                fail(line, ".ends without .subckt")
            if [field.lower() for field in fields[1:]] not in ([], [name.lower()]):
                fail(line, f"'{' '.join(fields)}' does not match .subckt {name}")
            state = "closed"

        elif keyword == ".end":
            if state == "inside":
                fail(line, f".end before the .ends of .subckt {name}")
            if len(fields) > 1:
                fail(line, "text after .end")
            state = "after"

        elif keyword.startswith("."):
            fail(line, f"control line {fields[0]} is not supported")

        elif keyword[0] != "x":
            fail(line, f"{fields[0]}: only X instances of "
                       f"{' and '.join(MODELS)} are allowed")

        elif state == "before":
            fail(line, f"{fields[0]}: device line but no .subckt before it")

        elif state != "inside":
            fail(line, f"{fields[0]}: device outside the .subckt")

        else:
            devices.append(_device(fields, line, fail))
            lines.append(line)

    if name is None:
        fail(last_line, "no .subckt found")
    if state == "inside":
        fail(start, f".subckt {name} has no .ends")

    # SPICE folds case, so y and Y are one net. A port keeps its own
    # spelling, and an inner net the spelling it is first written with.
    spelling = {port.lower(): port for port in ports}
    for device in devices:
        for net in device.terminals():
            spelling.setdefault(net.lower(), net)
    devices = [dataclasses.replace(device, **{terminal: spelling[getattr(device, terminal).lower()]
                                              for terminal in ("drain", "gate", "source", "body")})
               for device in devices]

    # Device names
    seen = {}
    for device, line in zip(devices, lines):
        key = device.name.lower()
        if key in seen:
            fail(line, f"device {device.name} already defined at line {seen[key]}")
        seen[key] = line

    # Nets that no port or second terminal declares are taken as typos
    uses = collections.Counter(net for device in devices for net in device.terminals())
    for device, line in zip(devices, lines):
        if device.body not in ports:
            fail(line, f"{device.name}: body net {device.body} is not a port")
        for net in device.terminals():
            if net not in ports and uses[net] < 2:
                fail(line, f"{device.name}: undeclared net {net} "
                           f"(not a port and on no other terminal)")

    return Subcircuit(name=name, ports=ports, devices=tuple(devices))


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None
    return parse(text, str(path))
