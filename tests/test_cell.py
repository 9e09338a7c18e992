# ======================================================================
# test_cell.py   cell description reader
# ======================================================================

import pathlib

import pytest

from librampcell import cell, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "descriptions"


def test_library_descriptions():
    tginv = cell.read(ROOT / "cells" / "rc_tginv0_1.toml")
    assert tginv.pins["Y"].three_state == "A" and tginv.pins["PC"].role == "clock"
    assert [pin.name for pin in tginv.supplies()] == ["VDD", "VSS"]
    assert cell.read(ROOT / "cells" / "rc_tap_1.toml").kind == "tap"


@pytest.mark.parametrize("case, message", [
    ("unknown_key", "unknown key colour"),
    ("no_description", "description is missing"),
    ("bad_direction", "direction 'sideways'"),
    ("bad_base", "base 2"),
    ("unknown_pin_in_function", "names B, which is no pin"),
    ("garbled_function", "is no Boolean expression"),
    ("output_without_function", "an output with no function"),
    ("tap_with_signal", "a tap has supply pins only"),
    ("unknown_rail", "pin PC45 asks for rail 'PC45', which the template lacks"),
    ("rail_on_signal", "pin A has a rail but is no clock"),
    ("rail_taken_twice", "pin CLK asks for rail PC, which pin PC already takes"),
    ("pins_differ_in_case", "pin a differs from pin A only in case"),
    ("garbled_toml", "garbled_toml.toml"),
])
def test_bad_descriptions(case, message):
    with pytest.raises(cell.CellError, match=message):
        cell.read(CASES / f"{case}.toml")


def test_missing_description():
    with pytest.raises(cell.CellError, match="No such file"):
        cell.read(CASES / "absent.toml")


def test_ports_against_schematic():
    described = cell.read(ROOT / "cells" / "rc_tginv0_1.toml")
    schematic = netlist.parse(".subckt rc_tginv0_1 A PC Y VDD VSS Z\n.ends\n")
    with pytest.raises(cell.CellError, match="ports Z are not described; pins A_N are no port"):
        cell.match_ports(described, schematic, "here")


def test_ports_match_pins_without_case():
    described = cell.read(ROOT / "cells" / "rc_tginv0_1.toml")
    schematic = netlist.parse(".subckt rc_tginv0_1 a a_n pc y vdd vss\n"
                              "xmp y a pc vdd sg13_lv_pmos w=1.12u l=0.13u\n"
                              "xmn y a_n pc vss sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    matched = cell.match_ports(described, schematic, "here")
    assert matched.ports == ("A", "A_N", "PC", "Y", "VDD", "VSS")
    assert [device.terminals() for device in matched.devices] == [("Y", "A", "PC", "VDD"), ("Y", "A_N", "PC", "VSS")]


def test_clock_rails_come_from_the_description():
    tginv = cell.read(ROOT / "cells" / "rc_tginv0_1.toml")
    assert tginv.pins["PC"].rail == "PC" and tginv.pins["PC"].layout_role == "clock"
    stage = cell.read(ROOT / "tests" / "cases" / "layout" / "case_stage90.toml")
    assert stage.pins["PC90"].rail is None and stage.pins["PC90"].layout_role == "signal"
