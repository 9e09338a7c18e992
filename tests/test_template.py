# ======================================================================
# test_template.py   row template values against the kit's rules
# ======================================================================

import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from librampcell import build, draw, kit as kits, route, template

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def moved(**changes):
    lengths = template.values()
    assert set(changes) <= set(lengths)
    lengths.update(changes)
    return lengths


# ----------------------------------------------------------------------
# Diffusion rows
# ----------------------------------------------------------------------

# Lower pad 1.60 - 0.15 - Gat.d 0.07, and n-well edge 2.52 + NW.c 0.31
def test_rows_of_the_library(kit):
    assert template.rows(kit) == {"n": (500, 1380), "p": (2830, 4020)}
    template.check(kit)


# Each bound wins in turn: the pad or the well, then NW.d or pSD.d, and
# NW.c or pSD.i, on a copy of the kit with the smaller rule made larger.
@pytest.mark.parametrize("changes, rules, row, expected", [
    ({"NWELL_BOTTOM": 1500},  {},               "n", (500, 1190)),
    ({"NWELL_BOTTOM": 1500},  {"pSD_d": 0.35},  "n", (500, 1150)),
    ({"UPPER_GATE_Y": 2700},  {},               "p", (2920, 4020)),
    ({},                      {"pSD_i": 0.4},   "p", (2920, 4020)),
    ({},                      {},               "p", (2830, 4020)),
])
def test_row_bounds_in_both_orders(kit, changes, rules, row, expected):
    copy = dataclasses.replace(kit, rules={**kit.rules, **rules})
    assert template.rows(copy, moved(**changes))[row] == expected


# ----------------------------------------------------------------------
# Values that leave no legal position
# ----------------------------------------------------------------------

# Each value sits on its limit, then one grid step past it.
LIMITS = [
    ("PC_RAIL_Y",       4200, 4203, "PC_RAIL_Y = 4203 nm leaves no legal position: off the 5 nm grid"),
    ("HEIGHT",          5040, 5045, "HEIGHT = 5045 nm, TRACKS = 12, TRACK_PITCH = 420 nm"),
    ("SITE_WIDTH",       480,    0, "SITE_WIDTH = 0 nm"),
    ("PCB_RAIL_Y",       545,  540, "PCB_RAIL_Y = 540 nm, SUPPLY_RAIL_WIDTH = 440 nm"),
    ("PC_RAIL_Y",       4495, 4500, "PC_RAIL_Y = 4500 nm, SUPPLY_RAIL_WIDTH = 440 nm"),
    ("NMOS_BOTTOM",      105,  100, "NMOS_BOTTOM = 100 nm leaves"),
    ("PMOS_TOP",        4935, 4940, "PMOS_TOP = 4940 nm, HEIGHT = 5040 nm"),
    ("NMOS_BOTTOM",     1080, 1085, "NMOS_BOTTOM = 1085 nm, LOWER_GATE_Y = 1600 nm, NWELL_BOTTOM = 2520 nm"),
    ("PMOS_TOP",        3130, 3125, "PMOS_TOP = 3125 nm, UPPER_GATE_Y = 2610 nm, NWELL_BOTTOM = 2520 nm"),
    ("UPPER_GATE_Y",    2080, 2075, "LOWER_GATE_Y = 1600 nm, UPPER_GATE_Y = 2075 nm leaves no legal position: "
                                    "the two GatPoly pads"),
    ("PIN_BOTTOM",      1470, 1475, "PIN_BOTTOM = 1475 nm, LOWER_GATE_Y = 1600 nm"),
    ("PIN_TOP",         2740, 2735, "PIN_TOP = 2735 nm, UPPER_GATE_Y = 2610 nm"),
    ("PIN_BOTTOM",      1040, 1035, "PIN_BOTTOM = 1035 nm, PCB_RAIL_Y = 840 nm"),
    ("PIN_TOP",         4000, 4005, "PIN_TOP = 4005 nm, PC_RAIL_Y = 4200 nm"),
    ("SUBSTRATE_TIE_Y",  255,  250, "SUBSTRATE_TIE_Y = 250 nm leaves"),
    ("SUBSTRATE_TIE_Y", 2130, 2135, "SUBSTRATE_TIE_Y = 2135 nm, NWELL_BOTTOM = 2520 nm"),
    ("WELL_TIE_Y",      2910, 2905, "WELL_TIE_Y = 2905 nm, NWELL_BOTTOM = 2520 nm"),
    ("WELL_TIE_Y",      4785, 4790, "WELL_TIE_Y = 4790 nm, HEIGHT = 5040 nm"),
]


@pytest.mark.parametrize("name, legal, past, message", LIMITS)
def test_value_on_its_limit(kit, name, legal, past, message):
    template.check(kit, moved(**{name: legal}))


@pytest.mark.parametrize("name, legal, past, message", LIMITS)
def test_value_past_its_limit(kit, name, legal, past, message):
    with pytest.raises(template.TemplateError) as error:
        template.check(kit, moved(**{name: past}))
    assert f"template value {message}" in str(error.value)


# The GatPoly pads bind before the Metal1 pads in this kit, so M1.b is
# widened on a copy of the kit to reach the Metal1 limit: 2 x 0.13 + 0.26.
# The column pitch grows with it, to 0.145 + 0.26 + 0.08.
def test_metal1_pads_past_their_limit(kit):
    copy = dataclasses.replace(kit, rules={**kit.rules, "M1_b": 0.26})
    template.check(copy, moved(UPPER_GATE_Y=2120, COLUMN_PITCH=485))
    with pytest.raises(template.TemplateError, match="UPPER_GATE_Y = 2115 nm leaves no legal position: the two Metal1"):
        template.check(copy, moved(UPPER_GATE_Y=2115, COLUMN_PITCH=485))
    with pytest.raises(template.TemplateError, match="COLUMN_PITCH = 480 nm leaves no legal position: a Via1 landing"):
        template.check(copy, moved(UPPER_GATE_Y=2120, COLUMN_PITCH=480))


def test_build_stops_on_a_copy_of_the_template(tmp_path):
    shutil.copytree(ROOT / "librampcell", tmp_path / "librampcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    source = tmp_path / "librampcell" / "template.py"
    text = source.read_text()
    assert text.count("LOWER_GATE_Y     = 1600") == 1
    source.write_text(text.replace("LOWER_GATE_Y     = 1600", "LOWER_GATE_Y     = 1200"))
    result = subprocess.run([sys.executable, "-m", "librampcell", "build"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tmp_path), "PDK_ROOT": os.environ["PDK_ROOT"]})
    assert result.returncode == 1
    assert "LOWER_GATE_Y = 1200 nm" in result.stderr
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------
# Contacts off their diffusion
# ----------------------------------------------------------------------

def _moved(drawing, layer, index, dx):
    shapes = [shape for shape in drawing.shapes if shape.layer == layer]
    shape = shapes[index]
    box = (shape.box[0] + dx, shape.box[1], shape.box[2] + dx, shape.box[3])
    drawing.shapes[drawing.shapes.index(shape)] = dataclasses.replace(shape, box=box)


# The drawing's own check runs before any file is written.  The first
# diffusion box of rc_tginv0_1 ends at its right contact column, and its
# gate lies left of the right contacts.
@pytest.mark.parametrize("layer, dx, reason", [
    ("Activ", -5, "is not enclosed by any diffusion by Cnt.c"),
    ("Activ", -50, "is not enclosed by any diffusion by Cnt.c"),
    ("GatPoly", 190, "lies closer than Cnt.f to a gate"),
    ("GatPoly", 250, "lies closer than Cnt.f to a gate"),
])
def test_contact_off_its_diffusion(tmp_path, kit, layer, dx, reason):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    view = build.views(tmp_path, "rc_tginv0_1", kit)
    drawing = view.drawing
    draw.check_contacts(drawing, route.rule_values(kit))
    _moved(drawing, layer, 0, dx)
    with pytest.raises(route.RouteError, match=f"the contact at x = .* {reason}"):
        draw.check_contacts(drawing, route.rule_values(kit))
