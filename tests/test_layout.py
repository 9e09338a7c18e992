# ======================================================================
# test_layout.py   placer and channel router on the layout cases
# ======================================================================

import pathlib
import re
import shutil

import pytest

from librampcell import build, cell, draw, kit as kits, netlist, place, route, template

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def read(name):
    folder = ROOT / "cells" if name.startswith("rc_") else CASES
    return cell.read(folder / f"{name}.toml"), netlist.read(folder / f"{name}.spice")


def drawn(kit, name):
    described, schematic = read(name)
    return draw.logic(described, schematic, kit)


def router(kit, name):
    described, schematic = read(name)
    return route.Router(described, schematic, kit, place.place(described, schematic, kit), [])


def metal2(drawing):
    return [shape.box for shape in drawing.on("Metal2")]


def near(box, other, gap):
    return box[0] - gap < other[2] and other[0] < box[2] + gap and box[1] - gap < other[3] and other[1] < box[3] + gap


# ----------------------------------------------------------------------
# Pin landings
# ----------------------------------------------------------------------

LAID = ["rc_tginv0_1", "rc_tgo21ai_1", "case_dff16", "case_dff24", "case_dff26", "case_dogleg", "case_alone",
        "case_gate_vss", "case_pcb_source", "case_stage90"]


@pytest.mark.parametrize("name", LAID)
def test_every_pin_has_a_free_landing(kit, name):
    described, _ = read(name)
    drawing = drawn(kit, name)
    landings = dict(drawing.landings)
    signals = {pin.name for pin in described.pins.values() if pin.layout_role == "signal"}
    assert set(landings) == signals
    tracks = template.tracks()
    for net, box in landings.items():
        assert box[2] - box[0] >= template.LANDING_LENGTH and box[3] - box[1] >= template.LANDING_WIDTH
        assert (box[1] + box[3]) // 2 in tracks
        assert 0 < box[0] and box[2] < drawing.width
        assert not any(near(box, other, template.LANDING_SPACE) for other in metal2(drawing))
        assert not any(near(box, other, template.LANDING_SPACE) for other_net, other in landings.items() if other_net != net)

        # The pin's own Metal1 crosses the landing's track at its column
        y = (box[1] + box[3]) // 2
        assert any(shape.net == net and shape.pin and shape.box[0] >= box[0] and shape.box[2] <= box[2]
                   and shape.box[1] <= y - 145 and shape.box[3] >= y + 145 for shape in drawing.on("Metal1"))


@pytest.mark.parametrize("name", LAID)
def test_trunks_sit_on_tracks_and_stay_obstructions(kit, name):
    drawing = drawn(kit, name)
    rails = {template.PC_RAIL_Y, template.PCB_RAIL_Y}
    for shape in drawing.on("Metal2"):
        middle = (shape.box[1] + shape.box[3]) // 2
        if shape.pin:
            assert middle in rails and shape.box[2] - shape.box[0] == drawing.width
        elif shape.box[3] - shape.box[1] == 200:
            assert middle in template.tracks()
    described, schematic = read(name)
    text = route_lef(kit, described, schematic, drawing)
    trunks = [shape for shape in drawing.on("Metal2") if not shape.pin]
    if trunks:
        assert "OBS\n    LAYER Metal1 ;" in text and "    LAYER Metal2 ;" in text.split("OBS")[1]


def route_lef(kit, described, schematic, drawing):
    from librampcell import lef
    return lef.write(described, schematic, drawing, kit)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def test_flip_flop_supply_reaches_its_rail_by_a_trunk(kit):
    described, schematic = read("case_dff16")
    router, found = route.routing(described, schematic, place.place(described, schematic, kit), kit)
    assert set(router.phase) == {"PCB"}
    assert found.trunks["PCB"][1] == template.tracks()[0]
    drawing = draw.draw(described, router, found)
    x = found.trunks["PCB"][0][0]
    assert (x - 100, template.PCB_RAIL_Y, x + 100, template.tracks()[0]) in metal2(drawing)


def test_pcb_source_in_the_far_row(kit):
    described, schematic = read("case_pcb_source")
    router, found = route.routing(described, schematic, place.place(described, schematic, kit), kit)
    assert set(router.phase) == {"PCB"} and found.trunks["PCB"][1] == template.tracks()[0]


def test_crossed_drains_need_a_dogleg(kit, monkeypatch):
    described, schematic = read("case_dogleg")
    placement = place.place(described, schematic, kit)
    assert placement.cost == 0
    router, found = route.routing(described, schematic, placement, kit)
    assert [net for _, net in router.jogs] == ["A"]
    assert found.trunks["A~0"][1] != found.trunks["A~1"][1]
    assert [column.kind for column in found.columns].count("jog") == 1

    monkeypatch.setattr(route, "DOGLEG_LIMIT", 0)
    with pytest.raises(route.Congestion, match="0 doglegs leave the vertical constraints in a loop"):
        route.routing(described, schematic, placement, kit)


def test_device_with_no_partner_gets_an_empty_slot(kit):
    described, schematic = read("case_alone")
    placement = place.place(described, schematic, kit)
    alone = [slot for slot in placement.slots if slot.nmos is None]
    assert [slot.pmos.device.name for slot in alone] == ["XP2"]
    drawn(kit, "case_alone")


def test_gate_tied_to_vss_reaches_the_rail(kit):
    drawing = drawn(kit, "case_gate_vss")
    straps = [shape for shape in drawing.on("Metal1") if shape.net == "VSS" and shape.box[1] == 0
              and shape.box[3] >= template.LOWER_GATE_Y]
    assert straps


def test_clock_pin_without_rail_is_drawn_like_a_signal(kit):
    described, schematic = read("case_stage90")
    drawing = drawn(kit, "case_stage90")
    assert "PC90" in dict(drawing.landings)
    pins = [shape for shape in drawing.pins() if shape.net == "PC90"]
    assert pins and {shape.layer for shape in pins} == {"Metal1"}
    assert all(template.PIN_BOTTOM <= shape.box[1] and shape.box[3] <= template.PIN_TOP for shape in pins)
    text = route_lef(kit, described, schematic, drawing)
    pin = text[text.index("PIN PC90"):text.index("END PC90")]
    assert "USE CLOCK ;" in pin and "SHAPE ABUTMENT" not in pin and "LAYER Metal2" not in pin


def failed_build(tmp_path, kit, name):
    """The build's error for a layout case, which ends the first placement's own error."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    for suffix in (".spice", ".toml"):
        shutil.copy(CASES / f"{name}{suffix}", tmp_path / "cells")
    with pytest.raises(build.BuildError) as error:
        build.build(tmp_path, [name])
    assert not (tmp_path / "build").exists()
    described, schematic = read(name)
    with pytest.raises(route.Congestion) as first:
        route.routing(described, schematic, place.place(described, schematic, kit), kit)
    assert str(error.value) == f"{first.value} in every one of the placements tried"
    return str(error.value)


def test_too_dense_names_the_net(tmp_path, kit):
    message = failed_build(tmp_path, kit, "case_dense")
    found = re.fullmatch(r"case_dense: the densest column, at x = (\d+\.\d+) um, holds (\d+) trunks \(([\w, ]+)\), "
                         r"which need \2 Metal2 tracks where only 6 lie between the rails \(columns in case_dense\.toml, "
                         r"a list of \[nMOS, pMOS\] device-name pairs, can fix an order with fewer nets across a "
                         r"column\), so net (\w+) finds no free track in every one of the placements tried", message)
    assert found, message
    count, nets, net = int(found[2]), found[3].split(", "), found[4]
    assert count > 6 and len(nets) == count and net in nets


def test_chained_trunks_are_no_density(tmp_path, kit):
    message = failed_build(tmp_path, kit, "case_chain")
    assert message == ("case_chain: the densest column, at x = 1.17 um, holds 2 trunks (N1, N2), which need 2 of the "
                       "6 Metal2 tracks between the rails, so the cause is not density but the vertical constraints "
                       "(which net must lie above which in a column) on 5 tracks and other trunks too close on 1 "
                       "track, which leave net N7 no free track in every one of the placements tried")


# Six trunks across one column of case_alone still fit its six tracks.
@pytest.mark.parametrize("count, cause", [
    (6, "which need 6 of the 6 Metal2 tracks between the rails, so the cause is not density but the vertical "
        "constraints"),
    (7, "which need 7 Metal2 tracks where only 6 lie between the rails (columns in case_alone.toml"),
])
def test_density_at_the_track_count(kit, count, cause):
    span = {f"N{number}": (330, 750) for number in range(count)}
    message = router(kit, "case_alone").crowded(span, ["N0"], {"N0": {"constraints": 6}})
    assert f"the densest column, at x = 0.33 um, holds {count} trunks (N0, N1, N2, N3, N4, N5" in message
    assert cause in message and message.endswith("net N0 no free track" if count == 6 else "net N0 finds no free track")


CONSTRAINTS = "the vertical constraints (which net must lie above which in a column)"


@pytest.mark.parametrize("refused, reasons", [
    ({"trunks": 4, "constraints": 2}, f"other trunks too close on 4 tracks and {CONSTRAINTS} on 2 tracks"),
    ({"trunks": 2, "constraints": 4}, f"{CONSTRAINTS} on 4 tracks and other trunks too close on 2 tracks"),
    ({"metal1": 1, "trunks": 2, "constraints": 3},
     f"{CONSTRAINTS} on 3 tracks, other trunks too close on 2 tracks and Metal1 of other nets fixed in its columns "
     "on 1 track"),
])
def test_refusals_most_first(kit, refused, reasons):
    message = router(kit, "case_alone").crowded({"N0": (330, 750)}, ["N0"], {"N0": refused})
    assert "holds 1 trunk (N0), which needs 1 of the 6 Metal2 tracks" in message
    assert message.endswith(f"so the cause is not density but {reasons}, which leave net N0 no free track")


# Two columns hold unequal numbers of trunks, the busier one on either side.
@pytest.mark.parametrize("mirror", [False, True])
def test_densest_column(mirror):
    span = {"A": (0, 400), "B": (400, 800), "C": (400, 1200), "D": (1200, 1600)}
    xs = [0, 400, 800, 1200, 1600]
    if mirror:
        span = {key: (1600 - right, 1600 - left) for key, (left, right) in span.items()}
    assert route.densest(span, xs) == ((1200, ["A", "B", "C"]) if mirror else (400, ["A", "B", "C"]))


def test_densest_column_of_a_tie_is_the_leftmost():
    assert route.densest({"A": (0, 400), "B": (800, 1200)}, [1200, 800, 400, 0]) == (0, ["A"])


@pytest.mark.parametrize("span, xs, message", [
    ({}, [0, 400], "no trunk or no column"),
    ({"A": (0, 400)}, [], "no trunk or no column"),
    ({"A": (400, 0)}, [0, 400], "trunk A ends left of its start"),
    ({"A": (100, 300)}, [0, 400], "no trunk reaches any column"),
])
def test_densest_column_of_bad_spans(span, xs, message):
    with pytest.raises(route.RouteError, match=message):
        route.densest(span, xs)


# ----------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------

# Width in sites of every cell that builds.  A cell that grows has lost
# some of its compaction, and one that shrinks has changed its layout, so
# either way the table changes only with the layout.
SITES = {
    "rc_tap_1":         2,
    "rc_tginv0_1":      3,
    "rc_tgo21ai_1":    12,
    "case_dff16":      23,
    "case_dff24":      29,
    "case_dff26":      33,
    "case_dogleg":      6,
    "case_alone":       5,
    "case_gate_vss":    5,
    "case_pcb_source":  4,
    "case_stage90":     8,
}

# Layout cases that must stop the build
FAILING = {"case_dense", "case_chain"}


@pytest.mark.parametrize("name", sorted(SITES))
def test_width_in_sites(kit, name):
    folder = "cells" if name.startswith("rc_") else "tests/cases/layout"
    width = build.views(ROOT, name, kit, folder).drawing.width
    assert width % template.SITE_WIDTH == 0, f"{name} is {width} nm wide, no whole number of sites"
    sites, expected = width // template.SITE_WIDTH, SITES[name]
    assert sites <= expected, f"{name} grew from {expected} to {sites} sites"
    assert sites >= expected, f"{name} shrank from {expected} to {sites} sites"


def test_every_cell_has_a_width():
    library = build.described(ROOT)
    cases = [name for name in build.described(ROOT, "tests/cases/layout") if name.startswith("case_")]
    missing = [name for name in library + cases if name not in SITES and name not in FAILING]
    assert not missing, f"no width in SITES for {', '.join(missing)}"


# ----------------------------------------------------------------------
# Spacing rules
# ----------------------------------------------------------------------

GAP = 210
BOX = (1000, 3000, 1400, 3200)


# Each box lies beyond BOX in one axis only and overlaps it in the other.
@pytest.mark.parametrize("other, near", [
    ((1400 + GAP - 5, 3100, 1900, 3500), True),
    ((1400 + GAP, 3100, 1900, 3500), False),
    ((300, 2900, 1000 - GAP + 5, 3100), True),
    ((300, 2900, 1000 - GAP, 3100), False),
    ((1200, 3200 + GAP - 5, 1700, 3600), True),
    ((1200, 3200 + GAP, 1700, 3600), False),
    ((800, 2400, 1100, 3000 - GAP + 5), True),
    ((800, 2400, 1100, 3000 - GAP), False),
])
def test_near_in_one_axis(other, near):
    assert route._near(BOX, other, GAP) is near
    assert route._near(other, BOX, GAP) is near


# Columns 0 and 1 of case_alone are a contact and a gate, whose devices
# alone allow 0.34 um.  Two Via1 landings of other nets at one height keep
# their Metal1 M1.b apart, and closer than V1.a + V1.b in height they keep
# their vias V1.b apart.
@pytest.mark.parametrize("rise, least", [
    (0, 2 * 145 + 180),
    (190 + 220 - 5, 190 + 220),
    (190 + 220, 340),
    (190 + 220 + 5, 340),
])
@pytest.mark.parametrize("left_higher", [False, True])
def test_via_spacing_of_neighbouring_columns(kit, rise, least, left_higher):
    found = router(kit, "case_alone")
    rules, geometry = found.rules, found.geometry
    assert (rules["V1_a"], rules["V1_b"], rules["M1_b"], geometry.side) == (190, 220, 180, 145)
    assert route.snap(route.device_space(found.found[0], found.found[1], rules, found.least), rules["grid"]) == 340
    low, high = template.tracks()[0], template.tracks()[0] + rise
    heights = (high, low) if left_higher else (low, high)
    pieces = [route.Piece(column, net, "n", y - geometry.reach, y + geometry.reach, vias=[y])
              for column, net, y in zip((0, 1), ("A", "B"), heights)]
    assert found.spaces(pieces, {})[0] == least


# ----------------------------------------------------------------------
# Placer
# ----------------------------------------------------------------------

# The best order wins whichever way round the schematic lists the devices.
@pytest.mark.parametrize("reverse", [False, True])
def test_complex_gate_needs_no_break(kit, reverse):
    described, schematic = read("rc_tgo21ai_1")
    if reverse:
        schematic = netlist.Subcircuit(schematic.name, schematic.ports, tuple(reversed(schematic.devices)))
    orders = place.orders(described, schematic, kit)
    assert orders[0].cost == 0
    assert [order.cost for order in orders] == sorted(order.cost for order in orders)


def test_search_limit_fails_loudly(kit, monkeypatch):
    described, schematic = read("rc_tgo21ai_1")
    monkeypatch.setattr(place, "SEARCH_LIMIT", 1)
    with pytest.raises(place.PlaceError, match="no order within 1 search steps"):
        place.orders(described, schematic, kit)


def test_pairs_by_gate_net():
    described, schematic = read("rc_tgo21ai_1")
    found = {(n.name if n else None, p.name if p else None) for n, p in place.pairs(described, schematic)}
    assert found == {("XNB1", None), ("XNA1", None), ("XNA2", None),
                     ("XCB1", "XPB1"), ("XCA1", "XPA1"), ("XCA2", "XPA2")}
