# ======================================================================
# tap.py   n-well and substrate tie cell
# ======================================================================

from . import draw, gds, route, template


TAP_SITES = 2


def tap(cell, kit):
    rules = route.rule_values(kit)
    width = TAP_SITES * template.SITE_WIDTH
    drawing = gds.Drawing(cell.name, width)
    draw.frame(drawing, cell, rules)
    contact, enclosure = rules["Cnt_a"], rules["Cnt_c"]
    left, right = rules["Act_b"], width - rules["Act_b"]
    half = contact // 2 + enclosure

    for pin in cell.supplies():
        well = pin.role == "power"
        y = template.WELL_TIE_Y if well else template.SUBSTRATE_TIE_Y
        drawing.add("Activ", left, y - half, right, y + half)
        if not well:
            # The implant keeps half of pSD.b from the bottom edge, so that
            # taps in the flipped row below never leave a sliver of pSD
            # between them, and reaches up far enough for pSD.k.
            margin = rules["pSD_c1"]
            bottom, span = route.snap(-(-rules["pSD_b"] // 2), rules["grid"]), right - left + 2 * margin
            top = max(y + half + margin, bottom + route.snap(-(-kit.nm2("pSD_k") // span), rules["grid"]) + rules["grid"])
            drawing.add("pSD", left - margin, bottom, right + margin, top)
        centres = route.cuts(left + enclosure, right - enclosure, contact, rules["Cnt_b"])
        for x in centres:
            drawing.add("Cont", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
        strap = (centres[0] - contact // 2, centres[-1] + contact // 2)
        if well:
            drawing.add("Metal1", *strap[:1], y - contact // 2 - rules["M1_c1"], strap[1], template.HEIGHT, pin.name, pin=True)
        else:
            drawing.add("Metal1", strap[0], 0, strap[1], y + contact // 2 + rules["M1_c1"], pin.name, pin=True)
    return drawing
