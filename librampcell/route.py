# ======================================================================
# route.py   wiring of placed columns on GatPoly and Metal1
# ======================================================================

import collections

from . import gds, place, template


class RouteError(Exception):
    pass


def _rules(kit):
    names = ("Act_b", "Gat_b", "Gat_c", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "M1_b", "M1_c1",
             "V1_a", "V1_c", "V1_c1", "NW_c", "pSD_c", "pSD_c1", "pSD_i")
    return {name: kit.um(name) for name in names}


# ----------------------------------------------------------------------
# Frame common to every cell
# ----------------------------------------------------------------------

def frame(drawing, cell, rules):
    width, half = drawing.width, template.SUPPLY_RAIL_WIDTH // 2
    for pin in cell.supplies():
        y = template.HEIGHT if pin.role == "power" else 0
        drawing.add("Metal1", 0, y - half, width, y + half, pin.name, pin=True)
        drawing.labels.append(gds.Label("Metal1", pin.name, width // 2, y))

    for pin in cell.pins.values():
        if pin.role == "clock":
            if pin.name not in template.CLOCK_RAILS:
                raise RouteError(f"{cell.name}: clock pin {pin.name} has no rail in the template")
            y, half_rail = template.CLOCK_RAILS[pin.name], template.CLOCK_RAIL_WIDTH // 2
            drawing.add("Metal2", 0, y - half_rail, width, y + half_rail, pin.name, pin=True)
            drawing.labels.append(gds.Label("Metal2", pin.name, width // 2, y))

    # The well runs past both sides by NW.c, so that p-diffusion at the
    # cell edge stays enclosed, and it is continuous across abutment.
    overhang = rules["NW_c"]
    drawing.add("NWell", -overhang, template.NWELL_BOTTOM, width + overhang, template.HEIGHT)


def _cuts(low, high, size, space):
    """Centres of as many cuts as fit in [low, high], spread about the middle."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise RouteError(f"no {size} nm cut fits in {high - low} nm")
    first = (low + high) // 2 - (count * size + (count - 1) * space) // 2 + size // 2
    return [first + n * (size + space) for n in range(count)]


# ----------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------

def _width(gate):
    return round(gate.device.width * 1000)


def _length(gate):
    return round(gate.device.length * 1000)


def logic(cell, subcircuit, placement, kit):
    """The drawing of a logic cell of at most one column."""
    rules = _rules(kit)
    contact, to_gate = rules["Cnt_a"], kit.um("Cnt_f")
    if len(placement.columns) > 1:
        raise RouteError(f"{cell.name}: {len(placement.columns)} columns need a channel router, which is not written yet")

    # Pin column left of the diffusion: a gate pad clears the first strap by M1.b.
    pad_half = contact // 2 + rules["Cnt_d"]
    pad_x = max(pad_half + rules["Gat_b"] // 2, contact // 2 + rules["M1_b"] // 2)
    pad_x = -(-pad_x // 10) * 10
    shift = pad_x + contact + rules["M1_b"] - min((c.x for c in placement.contacts), default=0)
    diffusion_right = placement.right + shift
    width = template.cell_width(max(diffusion_right + rules["Act_b"] // 2, 2 * pad_x + template.SITE_WIDTH))
    drawing = gds.Drawing(cell.name, width)
    pmos = any(column.pmos for column in placement.columns)
    frame(drawing, cell, rules)

    # Diffusion, gates and diffusion contacts
    diffusion, channels = collections.defaultdict(list), collections.defaultdict(list)
    for column in placement.columns:
        x = column.x + shift
        for row, gate in (("n", column.nmos), ("p", column.pmos)):
            if not gate:
                continue
            bottom, top = place.row_span(row, _width(gate))
            reach = _length(gate) // 2 + to_gate + contact + rules["Cnt_c"]
            drawing.add("Activ", x - reach, bottom, x + reach, top)
            diffusion[row].append((x - reach, bottom, x + reach, top))
            channels[row].append((x - _length(gate) // 2, x + _length(gate) // 2))
    if pmos:
        top = template.PMOS_TOP + max(rules["pSD_c"], rules["pSD_i"])
        drawing.add("pSD", 0, template.NWELL_BOTTOM, width, top)

    straps = collections.defaultdict(list)
    for found in placement.contacts:
        x = found.x + shift
        left, right = x - contact // 2 - rules["Cnt_c"], x + contact // 2 + rules["Cnt_c"]
        under = [box for box in diffusion[found.row] if box[0] <= left and right <= box[2]]
        where = f"{cell.name}: the {found.row} contact of net {found.net} at x = {x} nm"
        if not under:
            raise RouteError(f"{where} is not enclosed by any diffusion by Cnt.c")
        if any(x - contact // 2 - to_gate < high and low < x + contact // 2 + to_gate for low, high in channels[found.row]):
            raise RouteError(f"{where} lies closer than Cnt.f to a gate")
        bottom, top = max(box[1] for box in under), min(box[3] for box in under)
        centres = _cuts(bottom + rules["Cnt_c"], top - rules["Cnt_c"], contact, rules["Cnt_b"])
        for y in centres:
            drawing.add("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        straps[found.net, x].append((centres[0] - contact // 2 - rules["M1_c1"], centres[-1] + contact // 2 + rules["M1_c1"]))

    # Straps, and their drops to the rails
    pins = {pin.name: pin for pin in cell.pins.values()}
    wired = collections.Counter(net for net, _ in straps)
    for (net, x), pieces in straps.items():
        low, high = min(piece[0] for piece in pieces), max(piece[1] for piece in pieces)
        pin = pins.get(net)
        role = pin.role if pin else "internal"
        if wired[net] > 1 and role != "clock":
            raise RouteError(f"{cell.name}: net {net} has contacts in {wired[net]} places; joining them needs the channel router")
        if role == "power":
            high = template.HEIGHT
        elif role == "ground":
            low = 0
        elif role == "clock":
            y = template.CLOCK_RAILS[net]
            via, end = rules["V1_a"] // 2, rules["V1_a"] // 2 + rules["V1_c1"]
            side = via + rules["V1_c"]
            drawing.add("Via1", x - via, y - via, x + via, y + via)
            drawing.add("Metal1", x - side, y - end, x + side, y + end, net)
            low, high = min(low, y), max(high, y)
        drawing.add("Metal1", x - contact // 2, low, x + contact // 2, high, net, pin=role == "signal")
        if role == "signal":
            drawing.labels.append(gds.Label("Metal1", net, x, (max(low, template.PIN_BOTTOM) + min(high, template.PIN_TOP)) // 2))

    # Gate pads in the pin column
    slots = {"lower": template.LOWER_GATE_Y, "upper": template.UPPER_GATE_Y}
    used = {}
    for column in placement.columns:
        x = column.x + shift
        nets = {row: gate.device.gate for row, gate in (("n", column.nmos), ("p", column.pmos)) if gate}
        if len(set(nets.values())) == 1 and len(nets) == 2:
            net = nets["n"]
            used[net] = "lower"
            _gate_poly(drawing, x, column.nmos, "n", slots["upper"], rules)
            _gate_poly(drawing, x, column.pmos, "p", slots["lower"], rules)
            _gate_pad(drawing, pad_x, x, slots["lower"], column.nmos, rules)
        for row, gate in (("n", column.nmos), ("p", column.pmos)):
            if gate and gate.device.gate not in used:
                slot = "lower" if row == "n" else "upper"
                used[gate.device.gate] = slot
                _gate_poly(drawing, x, gate, row, slots[slot], rules)
                _gate_pad(drawing, pad_x, x, slots[slot], gate, rules)

    # Ports that reach no device are drawn as pins alone
    wired_nets = set(used) | {net for net, _ in straps}
    for pin in cell.pins.values():
        if pin.role == "signal" and pin.name not in wired_nets:
            free = [slot for slot in ("lower", "upper") if slot not in used.values()]
            if not free:
                raise RouteError(f"{cell.name}: no free place for the pin {pin.name}, which reaches no device")
            used[pin.name] = free[0]

    for net, slot in used.items():
        _pin_pad(drawing, pad_x, slots[slot], slot, net, rules)
    return drawing


def _gate_poly(drawing, x, gate, row, pad_y, rules):
    bottom, top = place.row_span(row, _width(gate))
    half, pad = _length(gate) // 2, rules["Cnt_a"] // 2 + rules["Cnt_d"]
    if row == "n":
        drawing.add("GatPoly", x - half, bottom - rules["Gat_c"], x + half, max(top + rules["Gat_c"], pad_y + pad))
    else:
        drawing.add("GatPoly", x - half, min(pad_y - pad, bottom - rules["Gat_c"]), x + half, top + rules["Gat_c"])


def _gate_pad(drawing, pad_x, x, y, gate, rules):
    pad, cut = rules["Cnt_a"] // 2 + rules["Cnt_d"], rules["Cnt_a"] // 2
    drawing.add("GatPoly", pad_x - pad, y - pad, x + _length(gate) // 2, y + pad)
    drawing.add("Cont", pad_x - cut, y - cut, pad_x + cut, y + cut)


def _pin_pad(drawing, pad_x, y, slot, net, rules):
    half, end = rules["Cnt_a"] // 2, rules["Cnt_a"] // 2 + rules["M1_c1"]
    if slot == "lower":
        bottom, top = template.PIN_BOTTOM, y + end
    else:
        bottom, top = y - end, template.PIN_TOP
    drawing.add("Metal1", pad_x - half, bottom, pad_x + half, top, net, pin=True)
    drawing.labels.append(gds.Label("Metal1", net, pad_x, (bottom + top) // 2))


# ----------------------------------------------------------------------
# Tap cell
# ----------------------------------------------------------------------

TAP_SITES = 2


def tap(cell, kit):
    rules = _rules(kit)
    width = TAP_SITES * template.SITE_WIDTH
    drawing = gds.Drawing(cell.name, width)
    frame(drawing, cell, rules)
    contact, enclosure = rules["Cnt_a"], rules["Cnt_c"]
    left, right = rules["Act_b"], width - rules["Act_b"]
    half = contact // 2 + enclosure

    for pin in cell.supplies():
        well = pin.role == "power"
        y = template.WELL_TIE_Y if well else template.SUBSTRATE_TIE_Y
        drawing.add("Activ", left, y - half, right, y + half)
        if not well:
            # The implant runs down to the cell edge to meet pSD.k.
            margin = rules["pSD_c1"]
            drawing.add("pSD", left - margin, 0, right + margin, y + half + margin)
        centres = _cuts(left + enclosure, right - enclosure, contact, rules["Cnt_b"])
        for x in centres:
            drawing.add("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        strap = (centres[0] - contact // 2, centres[-1] + contact // 2)
        if well:
            drawing.add("Metal1", *strap[:1], y - contact // 2 - rules["M1_c1"], strap[1], template.HEIGHT, pin.name, pin=True)
        else:
            drawing.add("Metal1", strap[0], 0, strap[1], y + contact // 2 + rules["M1_c1"], pin.name, pin=True)
    return drawing
