# ======================================================================
# test_characterise_units.py   events, tables and models without ngspice
# ======================================================================

import itertools
import json
import math
import pathlib
import re
import shutil

import pytest

from librampcell import build, characterise, liberty, netlist, verilog
from librampcell import cell as cells
from librampcell.characterise import decks, events, measure, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "characterise"
Z     = events.Z

# Path delays in the Verilog are taken at 0.5 ns and 5 fF
SLEW = 2
LOAD = 2


def described(name):
    return cells.read(CELLS / f"{name}.toml"), netlist.read(CELLS / f"{name}.spice")


def characterisation(corner="tt"):
    return json.loads((CASES / f"rc_tginv0_1.{corner}.json").read_text())


def arc(data, related, kind):
    return next(entry for entry in data["arcs"] if entry["related"] == related and entry["type"] == kind)


# ----------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------

# Rows run over A B C = 000, 001, 010, ... 111
@pytest.mark.parametrize("expression, column", [
    ("A | B & C", "00011111"),
    ("!A & B",    "00110000"),
    ("A ^ B & C", "00011110"),
    ("A | B ^ C", "01101111"),
])
def test_precedence(expression, column):
    rows = itertools.product((0, 1), repeat=3)
    assert "".join(str(events.evaluate(expression, dict(zip("ABC", row)))) for row in rows) == column


@pytest.mark.parametrize("expression, value", [
    ("0",     0),
    ("1",     1),
    ("!0",    1),
    ("A & 0", 0),
    ("A & 1", 1),
    ("A ^ 1", 0),
])
def test_constants(expression, value):
    assert events.evaluate(expression, {"A": 1}) == value


def test_unknown_pin():
    with pytest.raises(events.EventError, match="names C"):
        events.evaluate("A & C", {"A": 1, "B": 0})


@pytest.mark.parametrize("expression", [
    "A &",
    "A $ B",
    "A B",
    "",
    "A (B)",
    "()",
])
def test_garbled_expression(expression):
    with pytest.raises(events.EventError):
        events.evaluate(expression, {"A": 1, "B": 0})


# ----------------------------------------------------------------------
# Events of the clocked inverter
# ----------------------------------------------------------------------

CLOCKED = {
    # group        edge    side                      before  after  kind                   table edge
    (("PC",),      "rise", (("A", 0), ("A_N", 1)),   0,      1,     "combinational",       "rise"),
    (("PC",),      "fall", (("A", 0), ("A_N", 1)),   1,      0,     "combinational",       "fall"),
    (("A", "A_N"), "rise", (("PC", 0),),             0,      Z,     "three_state_disable", "rise"),
    (("A", "A_N"), "rise", (("PC", 1),),             1,      Z,     "three_state_disable", "fall"),
    (("A", "A_N"), "fall", (("PC", 0),),             Z,      0,     "three_state_enable",  "fall"),
}


def test_events_of_clocked_inverter():
    found = events.events(cells.read(CELLS / "rc_tginv0_1.toml"))
    assert len(found) == 5
    assert {event.output for event in found} == {"Y"}
    assert {(event.group.pins, event.edge, event.side, event.before, event.after, event.kind, event.output_edge)
            for event in found} == CLOCKED


def test_base_0_input_only_rises_while_clock_high():
    cell = cells.read(CELLS / "rc_tginv0_1.toml")
    pair = events.Group("A", "A_N")
    assert not events.allowed(cell, pair, {"A": 1, "A_N": 0, "PC": 1}, "fall")
    assert events.allowed(cell, pair, {"A": 0, "A_N": 1, "PC": 1}, "rise")
    assert events.allowed(cell, pair, {"A": 1, "A_N": 0, "PC": 0}, "fall")


def test_quiet_clock_edges():
    found = events.quiet(cells.read(CELLS / "rc_tginv0_1.toml"))
    assert set(found) == {(events.Group("PC"), "rise", (("A", 1), ("A_N", 0))),
                          (events.Group("PC"), "fall", (("A", 1), ("A_N", 0)))}


# ----------------------------------------------------------------------
# Events and runs of the clocked OR-AND-invert
# ----------------------------------------------------------------------

PAIRS = ("A1", "A2", "B1")


def o21ai():
    return cells.read(CELLS / "rc_tgo21ai_1.toml")


def fake_setup(name):
    ports = netlist.read(CELLS / f"{name}.spice").ports
    return decks.Setup(name, ports, pathlib.Path("cell.spice"), pathlib.Path("models.lib"), "mos_tt", 1.2, 25)


def parse_when(text):
    return {term.lstrip("!"): int(not term.startswith("!")) for term in text.split(" & ")}


def test_groups_of_o21ai():
    assert [group.pins for group in events.groups(o21ai())] == [
        ("A1", "A1_N"), ("A2", "A2_N"), ("B1", "B1_N"), ("PC",)]
    assert len(list(events.states(o21ai()))) == 16


def test_events_of_o21ai():
    found = events.events(o21ai())
    count = {group: sum(event.group.primary == group for event in found) for group in (*PAIRS, "PC")}
    assert count == {"A1": 1, "A2": 1, "B1": 3, "PC": 10}
    assert {event.kind for event in found} == {"combinational"}
    for event in found:
        if event.group.primary == "PC":
            assert event.output_edge == event.edge
        else:
            assert (event.edge, event.output_edge, dict(event.side)["PC"]) == ("rise", "fall", 1)


# Every pair moves both ways while PC is low, and only up while it is high
@pytest.mark.parametrize("pair", PAIRS)
def test_pair_moves_only_up_while_clock_high(pair):
    cell, group = o21ai(), events.Group(pair, f"{pair}_N")
    moves = [(state["PC"], edge) for state, moved, edge, _, _ in events.switches(cell) if moved == group]
    assert sorted(moves) == sorted([(0, "rise")] * 4 + [(0, "fall")] * 4 + [(1, "rise")] * 4)


def test_quiet_switches_of_o21ai():
    found = events.quiet(o21ai())
    assert len(list(events.switches(o21ai()))) == 52
    assert {group: sum(moved.primary == group for moved, _, _ in found) for group in (*PAIRS, "PC")} == {
        "A1": 11, "A2": 11, "B1": 9, "PC": 6}


@pytest.mark.parametrize("name, count", [("rc_tginv0_1", {"arc": 15, "disable": 10, "pin": 15, "off": 4, "leakage": 4}),
                                         ("rc_tgo21ai_1", {"arc": 75, "pin": 200, "leakage": 16})])
def test_number_of_runs(name, count):
    cell = cells.read(CELLS / f"{name}.toml")
    found = characterise.jobs(cell, fake_setup(name))
    kinds = [key[0] for key, _ in found]
    assert {kind: kinds.count(kind) for kind in set(kinds)} == count


# A switch that moves Y is run at the pin slew alone, and a quiet one at every slew
def test_pin_runs_of_switches_that_move_the_output():
    found = characterise.jobs(o21ai(), fake_setup("rc_tgo21ai_1"))
    slews, pin_index = {}, decks.SLEWS_NS.index(decks.PIN_SLEW)
    for (kind, *key), _ in found:
        if kind == "pin":
            group, edge, side, index, quiet = key
            slews.setdefault((group, edge, side, quiet), []).append(index)
    assert {tuple(indices) for (*_, quiet), indices in slews.items() if not quiet} == {(pin_index,)}
    assert {tuple(indices) for (*_, quiet), indices in slews.items() if quiet} == {tuple(range(len(decks.SLEWS_NS)))}
    assert sum(not quiet for *_, quiet in slews) == 15

# ----------------------------------------------------------------------
# Timing sense
# ----------------------------------------------------------------------

INVERTER = """
description = "Static inverter."

[pins]
A   = {direction = "input"}
Y   = {direction = "output", function = "!A"}
VDD = {role = "power"}
VSS = {role = "ground"}
"""


def test_static_inverter_is_negative_unate():
    found = events.events(cells.parse(INVERTER, "inverter"))
    pairs = {(event.edge, event.output_edge) for event in found}
    assert len(found) == 2 and {event.kind for event in found} == {"combinational"}
    assert pairs == {("rise", "fall"), ("fall", "rise")}
    assert events.sense("combinational", pairs) == "negative_unate"


def test_both_output_edges_from_one_input_edge_is_non_unate():
    assert events.sense("combinational", {("rise", "rise"), ("rise", "fall")}) == "non_unate"


# A three-state arc takes its sense from the edge of the related pin alone
@pytest.mark.parametrize("kind, pairs, sense", [
    ("three_state_enable",  {("fall", "fall")},                   "negative_unate"),
    ("three_state_enable",  {("rise", "rise")},                   "positive_unate"),
    ("three_state_disable", {("rise", "rise"), ("rise", "fall")}, "positive_unate"),
    ("three_state_disable", {("fall", "rise"), ("fall", "fall")}, "negative_unate"),
    ("three_state_disable", {("rise", "rise"), ("fall", "rise")}, "non_unate"),
])
def test_three_state_sense(kind, pairs, sense):
    assert events.sense(kind, pairs) == sense


# ----------------------------------------------------------------------
# Side states of one arc
# ----------------------------------------------------------------------

GATE = """
description = "And-or-invert with an enable."

[pins]
A   = {direction = "input"}
B   = {direction = "input"}
C   = {direction = "input"}
D   = {direction = "input"}
Y   = {direction = "output", function = "!(A & (B | C))", three_state = "D"}
VDD = {role = "power"}
VSS = {role = "ground"}
"""

SLEWS     = range(len(decks.SLEWS_NS))
LOADS     = range(len(decks.LOADS_PF))
PIN_INDEX = decks.SLEWS_NS.index(decks.PIN_SLEW)

# Y falls as A rises with B or C high, and floats from high as D rises
A_RISE = [events.Event(events.Group("A"), "rise", side, "Y", 1, 0)
          for side in ((("B", 0), ("C", 1), ("D", 0)), (("B", 1), ("C", 0), ("D", 0)))]
D_RISE = [events.Event(events.Group("D"), "rise", side, "Y", 1, Z)
          for side in ((("A", 0), ("B", 0), ("C", 0)), (("A", 0), ("B", 1), ("C", 0)))]
WHEN   = {A_RISE[0].side: "!B & C & !D", A_RISE[1].side: "B & !C & !D",
          D_RISE[0].side: "!A & !B & !C", D_RISE[1].side: "!A & B & !C"}

WORST  = 0.03
ORDERS = pytest.mark.parametrize("pair", [(0.01, WORST), (WORST, 0.01)], ids=["worst last", "worst first"])


def gate():
    return cells.parse(GATE, "gate")


def arc_runs(pair, energy=0.001):
    return [(("arc", event, slew), [{"delay": delay + 10 * slew + load, "slew": 0.05, "energy": energy}
                                    for load in LOADS])
            for event, delay in zip(A_RISE, pair) for slew in SLEWS]


@ORDERS
def test_side_states_of_an_edge_split_an_arc(pair):
    found = characterise.tables(gate(), arc_runs(pair))["arcs"]
    assert [entry["when"] for entry in found] == ["!B & C & !D", "B & !C & !D"]
    for entry, event, delay in zip(found, A_RISE, pair):
        assert entry["type"] == "combinational" and entry["sense"] == "negative_unate"
        assert entry["when"] == WHEN[event.side]
        assert entry["tables"]["cell_fall"] == [[delay + 10 * slew + load for load in LOADS] for slew in SLEWS]


@ORDERS
def test_side_states_of_a_disable_split_it(pair):
    found = [(("disable", event, slew), [{"delay": delay + slew, "slew": 0.05}])
             for event, delay in zip(D_RISE, pair) for slew in SLEWS]
    arcs = characterise.tables(gate(), found)["arcs"]
    assert [entry["when"] for entry in arcs] == ["!A & !B & !C", "!A & B & !C"]
    assert {entry["type"] for entry in arcs} == {"three_state_disable"}
    assert {entry["when"]: entry["tables"]["cell_fall"] for entry in arcs} == {
        WHEN[event.side]: [delay + slew for slew in SLEWS] for event, delay in zip(D_RISE, pair)}


# One side state on each edge is no reason to split, even if the edges differ
def test_one_side_state_on_each_edge_keeps_one_arc():
    rising = events.Event(events.Group("D"), "rise", (("A", 0), ("B", 0), ("C", 0)), "Y", 0, Z)
    found = [(("disable", event, slew), [{"delay": 0.02, "slew": 0.05}]) for event in (rising, D_RISE[0])
             for slew in SLEWS]
    (entry,) = characterise.tables(gate(), found)["arcs"]
    assert "when" not in entry and set(entry["tables"]) == {"cell_rise", "rise_transition", "cell_fall",
                                                           "fall_transition"}


def test_energy_follows_the_side_state():
    found = [(("arc", event, slew), [{"delay": 0.02, "slew": 0.05, "energy": energy} for _ in LOADS])
             for event, energy in zip(A_RISE, (0.004, -0.002)) for slew in SLEWS]
    power = characterise.tables(gate(), found)["power"]
    assert [(entry["when"], entry["fall_power"][0][0]) for entry in power] == [("!B & C & !D", 0.004),
                                                                               ("B & !C & !D", -0.002)]


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None, "0.02", True])
def test_garbled_delay_fails(garbled):
    found = arc_runs((0.01, 0.02))
    found[-1][1][0]["delay"] = garbled
    with pytest.raises(measure.MeasureError, match="delay 0"):
        characterise.tables(gate(), found)


@ORDERS
def test_greatest_pin_capacitance(pair):
    found = [(("pin", events.Group("A"), "rise", event.side, PIN_INDEX, False),
              [{"capacitance": {"A": capacitance}, "energy": 0.0}])
             for event, capacitance in zip(A_RISE, pair)]
    assert characterise.tables(gate(), found)["capacitance"] == {"A": WORST}


# A switch that moves the output carries Miller charge, so a quiet switch
# sets the capacitance whichever is larger and in either order.
@pytest.mark.parametrize("calm, moving", [(0.002, 0.004), (0.004, 0.002)])
@pytest.mark.parametrize("reverse", [False, True])
def test_capacitance_from_quiet_switches(calm, moving, reverse):
    quiet = [(("B", 0), ("C", 0), ("D", 0)), A_RISE[0].side]
    found = [(("pin", events.Group("A"), "rise", quiet[0], slew, True), [{"capacitance": {"A": calm}, "energy": 0.0}])
             for slew in SLEWS]
    found.append((("pin", events.Group("A"), "rise", quiet[1], PIN_INDEX, False),
                  [{"capacitance": {"A": moving}, "energy": 0.0}]))
    if reverse:
        found.reverse()
    assert characterise.tables(gate(), found)["capacitance"] == {"A": calm}


@ORDERS
def test_worst_quiet_energy_of_a_pin(pair):
    quiet = [(("B", 0), ("C", 0), ("D", 0)), (("B", 0), ("C", 0), ("D", 1))]
    found = [(("pin", events.Group("A"), "rise", side, slew, True), [{"capacitance": {"A": 0.001}, "energy": energy}])
             for side, energy in zip(quiet, pair) for slew in SLEWS]
    assert characterise.tables(gate(), found)["input_power"] == {"A": {"rise_power": [WORST] * len(SLEWS)}}


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def pin_groups(text):
    return dict(re.findall(r"^    pin \((\w+)\) \{\n(.*?)^    \}$", text, re.MULTILINE | re.DOTALL))


def printed(text):
    """Every number inside a values attribute."""
    return [number for body in re.findall(r"values \((.*?)\);", text, re.DOTALL)
            for row in re.findall(r'"([^"]*)"', body) for number in row.split(", ")]


def flat(values):
    for value in values:
        yield from flat(value) if isinstance(value, list) else (value,)


def table_values(data):
    tables = [table for entry in data["arcs"] for table in entry["tables"].values()]
    tables += [entry[name] for entry in data["power"] for name in ("rise_power", "fall_power") if name in entry]
    tables += [table for edges in data["input_power"].values() for table in edges.values()]
    return list(flat(tables))


def typical_group():
    cell, subcircuit = described("rc_tginv0_1")
    return liberty.cell_group(cell, subcircuit, 7.26, characterisation())


def test_liberty_timing_groups():
    found = re.findall(r'timing \(\) \{\s+related_pin : "(\w+)";\s+timing_sense : (\w+);\s+timing_type : (\w+);',
                       typical_group())
    assert sorted(found) == [
        ("A",   "negative_unate", "three_state_enable"),
        ("A",   "positive_unate", "three_state_disable"),
        ("A_N", "negative_unate", "three_state_disable"),
        ("A_N", "positive_unate", "three_state_enable"),
        ("PC",  "positive_unate", "combinational"),
    ]


def test_liberty_capacitance_of_every_pin():
    data, pins = characterisation(), pin_groups(typical_group())
    assert set(pins) == {"A", "A_N", "PC", "Y"}
    for name, group in pins.items():
        assert f"      capacitance : {data['capacitance'][name]:.5g};\n" in group


def test_liberty_leakage_is_mean_of_states():
    data, text = characterisation(), typical_group()
    states = re.findall(r'leakage_power \(\) \{\s+when : "([^"]+)";\s+value : (\S+);', text)
    assert sorted(when for when, _ in states) == sorted(state["when"] for state in data["leakage"])
    values = [float(value) for _, value in states]
    mean = float(re.search(r"cell_leakage_power : (\S+);", text).group(1))
    assert len(values) == 4 and mean == pytest.approx(sum(values) / 4, rel=1e-4)


def test_liberty_tables_to_five_digits():
    numbers = printed(typical_group())
    assert all(number == f"{float(number):.5g}" for number in numbers)
    assert {f"{value:.5g}" for value in table_values(characterisation())} <= set(numbers)


def test_liberty_header_index():
    text = liberty.header(liberty.CORNERS[0], decks.SLEWS_NS, decks.LOADS_PF)
    slews = ", ".join(f"{value:g}" for value in decks.SLEWS_NS)
    loads = ", ".join(f"{value:g}" for value in decks.LOADS_PF)
    assert text.count(f'index_1 ("{slews}");') == 4
    assert text.count(f'index_2 ("{loads}");') == 2


def test_liberty_tap_has_no_timing():
    cell, subcircuit = described("rc_tap_1")
    text = liberty.cell_group(cell, subcircuit, 1.0, None)
    assert "cell (rc_tap_1)" in text and "timing" not in text


def o21ai_characterisation(corner="tt"):
    return json.loads((CASES / f"rc_tgo21ai_1.{corner}.json").read_text())


def o21ai_group(corner="tt"):
    cell, subcircuit = described("rc_tgo21ai_1")
    return liberty.cell_group(cell, subcircuit, 31.45, o21ai_characterisation(corner))


TIMING = re.compile(r'timing \(\) \{\s+related_pin : "(\w+)";\s+timing_sense : (\w+);\s+timing_type : (\w+);'
                    r'(?:\s+when : "([^"]+)";)?')


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_arcs_of_o21ai(corner):
    found = TIMING.findall(o21ai_group(corner))
    count = {}
    for related, sense, kind, _ in found:
        count[related, sense, kind] = count.get((related, sense, kind), 0) + 1
    assert count == {
        ("A1", "negative_unate", "combinational"): 1, ("A1_N", "positive_unate", "combinational"): 1,
        ("A2", "negative_unate", "combinational"): 1, ("A2_N", "positive_unate", "combinational"): 1,
        ("B1", "negative_unate", "combinational"): 3, ("B1_N", "positive_unate", "combinational"): 3,
        ("PC", "positive_unate", "combinational"): 5}
    assert all(bool(when) == related.startswith(("B1", "PC")) for related, _, _, when in found)


# Each condition is one legal state in which the related pair moves Y
def test_liberty_conditions_move_the_output():
    cell = o21ai()
    pin = cell.pins["Y"]
    for related, _, _, when in TIMING.findall(o21ai_group()):
        if not when:
            continue
        state = parse_when(when)
        group = next(group for group in events.groups(cell) if related in group.pins)
        assert set(state) == set(cell.pins) - {"Y", "VDD", "VSS"} - set(group.pins)
        assert all(state[pair] != state[f"{pair}_N"] for pair in PAIRS if pair in state)
        before, after = dict(state), dict(state)
        before.update(group.levels(0))
        after.update(group.levels(1))
        assert events.output_value(pin, before) != events.output_value(pin, after)


def test_liberty_energy_of_o21ai_follows_conditions():
    text = o21ai_group()
    timing = [when for related, _, _, when in TIMING.findall(text) if related in ("PC", "B1") and when]
    power = re.findall(r'internal_power \(\) \{\s+related_pin : "(\w+)";\s+when : "([^"]+)";', text)
    assert sorted(when for _, when in power) == sorted(timing)
    assert text.count('related_pin : "A1";') == 2


def test_liberty_driven_output_of_o21ai():
    pins = pin_groups(o21ai_group())
    assert set(pins) == {"A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "PC", "Y"}
    assert '      function : "PC & !(B1 & (A1 | A2))";\n' in pins["Y"]
    assert "three_state" not in pins["Y"] and "capacitance" not in pins["Y"]
    assert all("      capacitance : " in group for name, group in pins.items() if name != "Y")
    assert "      clock : true;\n" in pins["PC"]


def test_liberty_leakage_of_o21ai():
    data, text = o21ai_characterisation(), o21ai_group()
    states = re.findall(r'leakage_power \(\) \{\s+when : "([^"]+)";\s+value : (\S+);', text)
    assert len({when for when, _ in states}) == 16
    assert all(all(parse_when(when)[pair] != parse_when(when)[f"{pair}_N"] for pair in PAIRS) for when, _ in states)
    mean = float(re.search(r"cell_leakage_power : (\S+);", text).group(1))
    assert mean == pytest.approx(sum(state["value"] for state in data["leakage"]) / 16, rel=1e-4)


# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------

def paths(text):
    """Delays of each path to Y, as printed, by related pin."""
    return {related: tuple(delays.split(", "))
            for related, delays in re.findall(r"^    \((\w+) => Y\) = \(([^)]*)\);$", text, re.MULTILINE)}


def typical_model():
    cell, subcircuit = described("rc_tginv0_1")
    return verilog.write(cell, subcircuit, characterisation())


def test_verilog_clock_path():
    tables = arc(characterisation(), "PC", "combinational")["tables"]
    assert paths(typical_model())["PC"] == (f"{tables['cell_rise'][SLEW][LOAD]:.3f}",
                                            f"{tables['cell_fall'][SLEW][LOAD]:.3f}")


# Order of six delays: 0-1, 1-0, 0-z, z-1, 1-z, z-0
def test_verilog_three_state_path():
    data = characterisation()
    disable = arc(data, "A", "three_state_disable")["tables"]
    enable = arc(data, "A", "three_state_enable")["tables"]
    delays = paths(typical_model())["A"]
    assert len(delays) == 6
    assert delays[2] == f"{disable['cell_rise'][SLEW]:.3f}"
    assert delays[4] == f"{disable['cell_fall'][SLEW]:.3f}"
    assert delays[5] == f"{enable['cell_fall'][SLEW][LOAD]:.3f}"


def test_verilog_enable_edges_kept_apart():
    data = characterisation()
    enable = arc(data, "A", "three_state_enable")["tables"]
    enable["cell_rise"] = [[value + 1 for value in row] for row in enable["cell_fall"]]
    cell, subcircuit = described("rc_tginv0_1")
    delays = paths(verilog.write(cell, subcircuit, data))["A"]
    assert delays[3] == f"{enable['cell_rise'][SLEW][LOAD]:.3f}"
    assert delays[5] == f"{enable['cell_fall'][SLEW][LOAD]:.3f}"


def test_verilog_without_data_has_no_specify():
    cell, subcircuit = described("rc_tginv0_1")
    text = verilog.write(cell, subcircuit)
    assert "module rc_tginv0_1" in text and "specify" not in text


def o21ai_model(data=None):
    cell, subcircuit = described("rc_tgo21ai_1")
    return verilog.write(cell, subcircuit, data or o21ai_characterisation())


def entries(data, related, name):
    return [entry["tables"][name][SLEW][LOAD] for entry in data["arcs"] if entry["related"] == related]


def test_verilog_paths_of_o21ai():
    data, found = o21ai_characterisation(), paths(o21ai_model())
    assert set(found) == {"A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "PC"}
    assert found["PC"] == (f"{max(entries(data, 'PC', 'cell_rise')):.3f}", f"{max(entries(data, 'PC', 'cell_fall')):.3f}")
    for pair in PAIRS:
        slowest = f"{max(entries(data, pair, 'cell_fall')):.3f}"
        assert found[pair] == found[f"{pair}_N"] == (slowest, slowest)


# A path takes the slowest of the conditional arcs, in whichever order they come
@ORDERS
def test_verilog_slowest_conditional_arc(pair):
    data = o21ai_characterisation()
    clock = [entry for entry in data["arcs"] if entry["related"] == "PC"][:2]
    for entry, delay in zip(clock, pair):
        entry["tables"]["cell_rise"][SLEW][LOAD] = delay
    for entry in [entry for entry in data["arcs"] if entry["related"] == "PC"][2:]:
        entry["tables"]["cell_rise"][SLEW][LOAD] = 0.0
    assert paths(o21ai_model(data))["PC"][0] == f"{WORST:.3f}"


def test_verilog_function_of_o21ai():
    assert "  assign Y = (PC & ~(B1 & (A1 | A2)));\n" in o21ai_model()


def test_verilog_arc_without_delay_fails():
    data = o21ai_characterisation()
    for entry in data["arcs"]:
        if entry["related"] == "A1":
            entry["tables"] = {"fall_transition": entry["tables"]["fall_transition"]}
    with pytest.raises(KeyError, match="no table for a path delay"):
        o21ai_model(data)


# ----------------------------------------------------------------------
# Models of a scratch project
# ----------------------------------------------------------------------

LIBRARIES = ("rampcell_tt_1p20V_25C", "rampcell_ss_1p08V_125C")


def characterised(tmp_path):
    """A scratch project, built, with the committed characterisations."""
    shutil.copytree(CELLS, tmp_path / "cells")
    build.build(tmp_path)
    folder = tmp_path / "build" / "characterise"
    folder.mkdir()
    for path in CASES.glob("*.json"):
        shutil.copy(path, folder)
    return tmp_path


def test_models_of_every_cell(tmp_path):
    root = characterised(tmp_path)
    build.models(root)

    for name in ("rc_tap_1", "rc_tginv0_1", "rc_tgo21ai_1"):
        assert f"module {name}" in (root / "build" / "verilog" / f"{name}.v").read_text()
    for name in ("rc_tginv0_1", "rc_tgo21ai_1"):
        assert "specify" in (root / "build" / "verilog" / f"{name}.v").read_text()

    for corner, library in zip(("tt", "ss"), LIBRARIES):
        text = (root / "build" / "lib" / f"{library}.lib").read_text()
        assert "cell (rc_tap_1)" in text and "cell (rc_tginv0_1)" in text and "cell (rc_tgo21ai_1)" in text
        assert "timing ()" in text.split("cell (rc_tginv0_1)")[1]
        assert 'when : "' in text.split("cell (rc_tgo21ai_1)")[1]
        assert f"capacitance : {characterisation(corner)['capacitance']['A']:.5g};" in text


def test_models_need_every_corner(tmp_path):
    root = characterised(tmp_path)
    (root / "build" / "characterise" / "rc_tginv0_1.ss.json").unlink()
    with pytest.raises(build.BuildError, match=r"rc_tginv0_1\.ss\.json is missing"):
        build.models(root)
    assert not (root / "build" / "lib").exists()


@pytest.mark.parametrize("damage", [
    lambda data: "not json {",
    lambda data: json.dumps({**data, "version": characterise.VERSION + 1}),
    lambda data: json.dumps({**data, "cell": "rc_tap_1"}),
    lambda data: json.dumps({**data, "corner": "ss"}),
    lambda data: "[]",
], ids=["garbled", "version", "cell", "corner", "list"])
def test_models_refuse_foreign_characterisation(tmp_path, damage):
    root = characterised(tmp_path)
    path = root / "build" / "characterise" / "rc_tginv0_1.tt.json"
    path.write_text(damage(characterisation()))
    with pytest.raises(build.BuildError, match=r"rc_tginv0_1\.tt\.json"):
        build.models(root)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

DECK = """* cell arc
.control
alter cload = 1e-12
tran 0.0002n 4.13333n 0 0.0002n
wrdata load0.txt v(y)
alter cload = 2e-12
tran 0.0002n 4.13333n 0 0.0002n
wrdata load1.txt v(y)
.endc
"""


def test_lengthened_deck():
    longer = decks.lengthened(DECK, 12.0)
    assert longer.count("tran 0.0002n 16.1333n 0 0.0002n\n") == 2
    assert longer.replace("16.1333n", "4.13333n") == DECK


@pytest.fixture
def ngspice_stand_in(tmp_path, monkeypatch):
    """No ngspice: every run succeeds and the decks are kept in order."""
    (tmp_path / "kit" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "kit" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    decks_run = []

    def simulate(command, cwd, **options):
        decks_run.append((pathlib.Path(cwd) / "deck.sp").read_text())
        return run.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(run.subprocess, "run", simulate)
    return tmp_path / "kit", decks_run


def settling_after(runs):
    calls = []

    def figures(folder):
        calls.append(folder)
        if len(calls) <= runs:
            raise measure.Unsettled("ends at 0.12, more than 0.108 from 0")
        return [{"delay": 0.5}]
    return figures


@pytest.mark.parametrize("again, runs, count", [(True, 0, 1), (True, 1, 2), (False, 0, 1)])
def test_unsettled_arc_runs_again_once(tmp_path, ngspice_stand_in, again, runs, count):
    kit_root, decks_run = ngspice_stand_in
    job = run.Job("arc", DECK, ["load0.txt"], settling_after(runs), settle_again=again)
    assert run.execute(job, tmp_path / "arc", kit_root) == [{"delay": 0.5}]
    assert len(decks_run) == count
    if count == 2:
        assert decks_run[1] == decks.lengthened(DECK, decks.SETTLE_NS * (decks.LONGER - 1))


@pytest.mark.parametrize("again, runs", [(True, 2), (False, 1)])
def test_arc_unsettled_twice_fails(tmp_path, ngspice_stand_in, again, runs):
    kit_root, decks_run = ngspice_stand_in
    job = run.Job("arc", DECK, ["load0.txt"], settling_after(runs), settle_again=again)
    with pytest.raises(run.CharacteriseError, match="ends at 0.12"):
        run.execute(job, tmp_path / "arc", kit_root)
    assert len(decks_run) == runs


def test_only_arc_runs_settle_again():
    cell = cells.read(CELLS / "rc_tginv0_1.toml")
    found = characterise.jobs(cell, fake_setup("rc_tginv0_1"))
    assert {key[0] for key, job in found if job.settle_again} == {"arc"}


def test_runs_never_share_a_folder(tmp_path):
    twins = [run.Job("pin-A-rise", "", [], None), run.Job("pin-A-rise", "", [], None)]
    with pytest.raises(run.CharacteriseError, match="share the folder pin-A-rise"):
        run.run_jobs(twins, tmp_path, tmp_path, 1)
    assert not any(tmp_path.iterdir())
