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
        cell.check_ports(described, schematic, "here")
