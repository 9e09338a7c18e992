# ======================================================================
# draw.py   shapes of a routed cell
# ======================================================================

import collections

from . import gds, place, route, template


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
        if pin.rail:
            y, half_rail = template.CLOCK_RAILS[pin.rail], template.CLOCK_RAIL_WIDTH // 2
            drawing.add("Metal2", 0, y - half_rail, width, y + half_rail, pin.name, pin=True)
            drawing.labels.append(gds.Label("Metal2", pin.name, width // 2, y))

    # The well runs past both sides by NW.c, so that p-diffusion at the
    # cell edge stays enclosed, and it is continuous across abutment.
    overhang = rules["NW_c"]
    drawing.add("NWell", -overhang, template.NWELL_BOTTOM, width + overhang, template.HEIGHT)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def draw(cell, router, found):
    rules, geometry = router.rules, router.geometry
    drawing = gds.Drawing(cell.name, found.width)
    frame(drawing, cell, rules)
    columns, least = found.columns, router.least
    half_contact = rules["Cnt_a"] // 2 + rules["Cnt_c"]

    # Diffusion
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        left, right = route.neighbour(columns, index, -1).x, route.neighbour(columns, index, 1).x
        for row, gate in column.gates():
            bottom, top = place.row_span(row, route.width_nm(gate))
            if route.width_nm(gate) >= least:
                drawing.add("Activ", left - half_contact, bottom, right + half_contact, top)
                continue
            drawing.add("Activ", left, bottom, right, top)
            bottom, top = place.row_span(row, least)
            for x in (left, right):
                drawing.add("Activ", x - half_contact, bottom, x + half_contact, top)
    if any(column.p for column in columns if column.kind == "gate"):
        top = template.PMOS_TOP + max(rules["pSD_c"], rules["pSD_i"])
        drawing.add("pSD", 0, template.NWELL_BOTTOM, found.width, top)

    # Diffusion contacts
    cut = rules["Cnt_a"] // 2
    for row, index, centres in found.straps:
        x = columns[index].x
        for y in centres:
            drawing.add("Cont", x - cut, y - cut, x + cut, y + cut)

    # Gates and their pads
    pads = {(piece.column, piece.place): piece.pad for piece in found.pieces if piece.pad is not None}
    poly = rules["Cnt_a"] // 2 + rules["Cnt_d"]
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        x = column.x
        for row, gate in column.gates():
            pad = pads.get((index, "gate"), pads.get((index, f"gate-{row}")))
            bottom, top = place.row_span(row, route.width_nm(gate))
            half = route.length_nm(gate) // 2
            if row == "n":
                drawing.add("GatPoly", x - half, bottom - rules["Gat_c"], x + half, pad + poly)
            else:
                drawing.add("GatPoly", x - half, pad - poly, x + half, top + rules["Gat_c"])
            width = max(poly, half)
            drawing.add("GatPoly", x - width, pad - poly, x + width, pad + poly)
            drawing.add("Cont", x - cut, pad - cut, x + cut, pad + cut)

    # Metal1 verticals, Via1 landings and the bridges between landings
    landings = collections.defaultdict(list)
    wire = rules["M1_a"] // 2
    for piece in found.pieces:
        x = columns[piece.column].x
        signal = router.role(piece.net) == "signal"
        drawing.add("Metal1", x - wire, piece.low, x + wire, piece.high, piece.net, pin=signal)
        for y in sorted(set(piece.vias)):
            drawing.add("Metal1", x - geometry.side, y - geometry.reach, x + geometry.side, y + geometry.reach,
                        piece.net, pin=signal)
            via = rules["V1_a"] // 2
            drawing.add("Via1", x - via, y - via, x + via, y + via)
            landings[piece.net, y].append(x)
    for (net, y), xs in landings.items():
        xs = sorted(set(xs))
        for left, right in zip(xs, xs[1:]):
            if right - left - 2 * geometry.side < rules["M1_b"]:
                drawing.add("Metal1", left, y - geometry.reach, right, y + geometry.reach, net,
                            pin=router.role(net) == "signal")

    # Metal2 trunks and the straps of far phase terminals
    for box, net in router.trunk_metal2():
        drawing.add("Metal2", *box, net)

    # Pin labels on their landings
    for net, (index, box) in sorted(found.landings.items()):
        drawing.labels.append(gds.Label("Metal1", net, columns[index].x, (box[1] + box[3]) // 2))
        drawing.landings.append((net, box))
    check_contacts(drawing, rules)
    return drawing


def check_contacts(drawing, rules):
    """Every diffusion contact lies inside one diffusion box by Cnt.c, and clear of every gate."""
    activ, poly = drawing.on("Activ"), drawing.on("GatPoly")
    enclosure = rules["Cnt_c"]
    for shape in drawing.on("Cont"):
        left, bottom, right, top = shape.box
        if not any(other.box[0] <= left - enclosure and other.box[2] >= right + enclosure and
                   other.box[1] <= bottom - enclosure and other.box[3] >= top + enclosure for other in activ):
            if any(other.box[0] <= left and right <= other.box[2] and other.box[1] <= bottom and top <= other.box[3]
                   for other in poly):
                continue
            raise route.RouteError(f"{drawing.name}: the contact at x = {(left + right) // 2} nm, "
                                   f"y = {(bottom + top) // 2} nm is not enclosed by any diffusion by Cnt.c")
        for other in poly:
            if other.box[1] < top and bottom < other.box[3] and \
                    other.box[0] < right + rules["Cnt_f"] and left - rules["Cnt_f"] < other.box[2]:
                raise route.RouteError(f"{drawing.name}: the contact at x = {(left + right) // 2} nm, "
                                       f"y = {(bottom + top) // 2} nm lies closer than Cnt.f to a gate")


# ----------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------

def logic(cell, subcircuit, kit):
    """The drawing of a logic cell, from the first placement that routes."""
    first = None
    for placement in place.orders(cell, subcircuit, kit):
        try:
            router, found = route.routing(cell, subcircuit, placement, kit)
        except route.Congestion as error:
            first = first or error
            continue
        return draw(cell, router, found)
    raise route.RouteError(f"{first} in every one of the placements tried")
