# ======================================================================
# test_characterise_units.py   events, tables and models without ngspice
# ======================================================================

import itertools
import json
import pathlib
import re
import shutil

import pytest

from librampcell import build, characterise, liberty, netlist, verilog
from librampcell import cell as cells
from librampcell.characterise import decks, events, run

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
# Worst of two side states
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

WORST  = 0.03
ORDERS = pytest.mark.parametrize("pair", [(0.01, WORST), (WORST, 0.01)], ids=["worst last", "worst first"])


def gate():
    return cells.parse(GATE, "gate")


@ORDERS
def test_worst_side_state_of_an_arc(pair):
    found = [(("arc", event, slew), [{"delay": delay + 10 * slew + load, "slew": 0.05, "energy": 0.001}
                                     for load in LOADS])
             for event, delay in zip(A_RISE, pair) for slew in SLEWS]
    (entry,) = characterise.tables(gate(), found)["arcs"]
    assert entry["type"] == "combinational" and entry["related"] == "A"
    assert entry["tables"]["cell_fall"] == [[WORST + 10 * slew + load for load in LOADS] for slew in SLEWS]


@ORDERS
def test_worst_side_state_of_a_disable(pair):
    found = [(("disable", event, slew), [{"delay": delay + slew, "slew": 0.05}])
             for event, delay in zip(D_RISE, pair) for slew in SLEWS]
    (entry,) = characterise.tables(gate(), found)["arcs"]
    assert entry["type"] == "three_state_disable"
    assert entry["tables"]["cell_fall"] == [WORST + slew for slew in SLEWS]


@ORDERS
def test_greatest_pin_capacitance(pair):
    found = [(("pin", events.Group("A"), "rise", event.side, PIN_INDEX, False),
              [{"capacitance": {"A": capacitance}, "energy": 0.0}])
             for event, capacitance in zip(A_RISE, pair)]
    assert characterise.tables(gate(), found)["capacitance"] == {"A": WORST}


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


# ----------------------------------------------------------------------
# Models of a scratch project
# ----------------------------------------------------------------------

LIBRARIES = ("rampcell_tt_1p20V_25C", "rampcell_ss_1p08V_125C")


def characterised(tmp_path):
    """A scratch project, built, with the committed characterisations of rc_tginv0_1."""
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

    for name in ("rc_tap_1", "rc_tginv0_1"):
        assert f"module {name}" in (root / "build" / "verilog" / f"{name}.v").read_text()
    assert "specify" in (root / "build" / "verilog" / "rc_tginv0_1.v").read_text()

    for corner, library in zip(("tt", "ss"), LIBRARIES):
        text = (root / "build" / "lib" / f"{library}.lib").read_text()
        assert "cell (rc_tap_1)" in text and "cell (rc_tginv0_1)" in text
        assert "timing ()" in text.split("cell (rc_tginv0_1)")[1]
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


def test_runs_never_share_a_folder(tmp_path):
    twins = [run.Job("pin-A-rise", "", [], None), run.Job("pin-A-rise", "", [], None)]
    with pytest.raises(run.CharacteriseError, match="share the folder pin-A-rise"):
        run.run_jobs(twins, tmp_path, tmp_path, 1)
    assert not any(tmp_path.iterdir())
