# ======================================================================
# test_netlist.py   SPICE subcircuit reader checks
# ======================================================================

import pathlib

import pytest

from librampcell.netlist import Device, NetlistError, read

CASES = pathlib.Path(__file__).parent / "cases" / "netlist"


# ----------------------------------------------------------------------
# Accepted netlists
# ----------------------------------------------------------------------

def test_good():
    cell = read(CASES / "good.spice")
    assert cell.name == "rc_buf0_1"
    assert cell.ports == ("A", "Y", "PC", "VDD", "VSS")
    assert cell.nets() == ["A", "Y", "PC", "VDD", "VSS", "mid"]
    assert cell.devices == (
        Device("XMP1", "pmos", "mid", "A",   "PC", "VDD", 1.12, 0.13, 1),
        Device("XMN1", "nmos", "mid", "A",   "PC", "VSS", 0.74, 0.13, 1),
        Device("XMP2", "pmos", "Y",   "mid", "PC", "VDD", 2.24, 0.13, 2),
        Device("xmn2", "nmos", "Y",   "mid", "PC", "VSS", 1.48, 0.13, 2),
    )


def test_case_is_folded():
    cell = read(CASES / "mixed_case.spice")
    assert cell.nets() == ["A", "Y", "PC", "VDD", "VSS", "Mid"]
    assert [device.terminals() for device in cell.devices] == [
        ("Mid", "A",   "PC", "VDD"),
        ("Mid", "A",   "PC", "VSS"),
        ("Y",   "Mid", "PC", "VDD"),
        ("Y",   "Mid", "PC", "VSS"),
    ]


def test_port_without_device():
    cell = read(CASES / "port_no_device.spice")
    assert cell.ports[-1] == "SPARE"
    assert "SPARE" in cell.nets()
    assert len(cell.devices) == 2


# ----------------------------------------------------------------------
# Rejected netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, line, fragment", [
    ("other_device",      7, "only X instances"),
    ("hv_model",          6, "model or cell sg13_hv_nmos"),
    ("cell_instance",     7, "model or cell rc_tginv0_1"),
    ("multiplier",        5, "multiplier m=2"),
    ("multiplier_upper",  6, "multiplier m=2"),
    ("unknown_parameter", 6, "unknown parameter nf"),
    ("missing_width",     6, "missing w="),
    ("zero_size",         5, "w=0u must be positive"),
    ("undeclared_net",    6, "undeclared net Yy"),
    ("body_not_port",     5, "body net nwell is not a port"),
    ("garbled_fields",    6, "expected drain, gate, source and body"),
    ("garbled_number",    5, "cannot read w=1.1.2u"),
    ("no_unit",           6, "XMN: w=0.74 has no unit"),
    ("no_unit_exponent",  5, "XMP: l=1.3e-7 has no unit"),
    ("two_subckts",       8, "more than one .subckt"),
    ("no_subckt",         4, "no .subckt"),
    ("missing_ends",      4, "has no .ends"),
    ("duplicate_device",  7, "device XMN already defined at line 6"),
    ("duplicate_port",    4, "port A is listed twice"),
    ("duplicate_port_case", 4, "port a is listed twice"),
    ("device_outside",    7, "device outside the .subckt"),
])
def test_rejected(name, line, fragment):
    path = CASES / f"{name}.spice"
    with pytest.raises(NetlistError) as error:
        read(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert fragment in str(error.value)
