# ======================================================================
# test_build.py   librampcell build and models, and their failures
# ======================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from librampcell import build, kit, template

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"


def project(tmp_path, *names):
    """A scratch project holding the library's cells and the named cases."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    for name in names:
        for suffix in (".spice", ".toml"):
            shutil.copy(CASES / f"{name}{suffix}", tmp_path / "cells")
    return tmp_path


def run(root, *arguments, **environment):
    return subprocess.run([sys.executable, "-m", "librampcell", *arguments], cwd=root, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), **environment}, timeout=60)


# ----------------------------------------------------------------------
# Views of the library
# ----------------------------------------------------------------------

def test_views_of_every_cell(tmp_path):
    made = build.build(project(tmp_path))
    assert set(made) == {"rc_tap_1", "rc_tginv0_1", "rc_tgo21ai_1"}
    for name, view in made.items():
        assert view.drawing.width % template.SITE_WIDTH == 0
        layout = db.Layout()
        layout.read(str(tmp_path / "build" / "gds" / f"{name}.gds"))
        assert layout.cell(name).bbox().height() >= template.HEIGHT
        assert f"MACRO {name}" in view.lef
        assert (tmp_path / "build" / "lef" / f"{name}.lef").read_text() == view.lef
    assert sorted(folder.name for folder in (tmp_path / "build").iterdir()) == ["gds", "lef"]


def test_clock_rail_and_pins(tmp_path):
    view = build.build(project(tmp_path))["rc_tginv0_1"]
    rails = [shape for shape in view.drawing.on("Metal2") if shape.net == "PC"]
    assert [shape.box for shape in rails] == [(0, template.PC_RAIL_Y - 200, view.drawing.width, template.PC_RAIL_Y + 200)]
    assert {shape.net for shape in view.drawing.pins()} == {"A", "A_N", "PC", "Y", "VDD", "VSS"}
    assert "USE CLOCK ;\n    SHAPE ABUTMENT" in view.lef


def test_port_with_no_device_is_a_pin_alone(tmp_path):
    view = build.build(project(tmp_path, "rc_pinonly_1"))["rc_pinonly_1"]
    alone = [shape for shape in view.drawing.pins() if shape.net == "A"]
    assert len(alone) == 1 and alone[0].layer == "Metal1"
    assert not view.drawing.on("pSD")


# Nets in both cases, and ports all in lower case against the description's
# upper-case pins, draw rc_tginv0_1 itself.
@pytest.mark.parametrize("case", ["rc_mixedcase_1", "rc_lowercase_1"])
def test_spelling_of_nets_leaves_the_layout(tmp_path, case):
    made = build.build(project(tmp_path, case))
    spelt, library = made[case].drawing, made["rc_tginv0_1"].drawing
    assert spelt.shapes == library.shapes
    assert spelt.labels == library.labels
    assert made[case].lef.replace(case, "rc_tginv0_1") == made["rc_tginv0_1"].lef


def test_rail_the_template_lacks_writes_nothing(tmp_path):
    root = project(tmp_path, "rc_lowercase_1")
    toml = root / "cells" / "rc_lowercase_1.toml"
    text = toml.read_text()
    assert text.count('rail = "PC"') == 1
    toml.write_text(text.replace('rail = "PC"', 'rail = "PC45"'))
    result = run(root, "build", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1
    assert "pin PC asks for rail 'PC45', which the template lacks" in result.stderr
    assert written(root) == []


def test_named_cells_only(tmp_path):
    root = project(tmp_path)
    build.build(root)
    tap = root / "build" / "gds" / "rc_tap_1.gds"
    before = tap.stat().st_mtime_ns
    build.build(root, ["rc_tginv0_1"])
    assert tap.stat().st_mtime_ns == before


# ----------------------------------------------------------------------
# Failures stop the build and write nothing
# ----------------------------------------------------------------------

def written(root):
    return sorted(path for path in (root / "build").rglob("*") if path.is_file()) if (root / "build").exists() else []


@pytest.mark.parametrize("case, message", [
    ("rc_badport_1", "ports A_N are not described"),
    ("rc_garbled_1", "rc_garbled_1.spice:6"),
])
def test_bad_cell_writes_nothing(tmp_path, case, message):
    root = project(tmp_path, case)
    result = run(root, "build", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1
    assert message in result.stderr
    assert written(root) == []


# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------

def resized(root, old, new):
    """rc_tginv0_1 in the scratch project with one size changed."""
    spice = root / "cells" / "rc_tginv0_1.spice"
    text = spice.read_text()
    assert text.count(old) == 1
    spice.write_text(text.replace(old, new))
    return root


# The nMOS row ends at Gat.d below the lower gate pad, the pMOS row at
# NW.c above the well edge, 0.30 um holds one contact with Cnt.c, and a
# narrower device down to Act.a is drawn as a dogbone.
@pytest.mark.parametrize("old, new", [
    ("w=0.74u", "w=0.88u"), ("w=1.12u", "w=1.19u"),
    ("w=0.74u", "w=0.30u"), ("w=1.12u", "w=0.30u"),
    ("w=0.74u", "w=0.295u"), ("w=1.12u", "w=0.295u"),
    ("w=0.74u", "w=0.15u"), ("w=1.12u", "w=0.15u"),
])
def test_width_inside_row(tmp_path, old, new):
    made = build.build(resized(project(tmp_path), old, new), ["rc_tap_1", "rc_tginv0_1"])
    device = "XMN" if old == "w=0.74u" else "XMP"
    width = next(shape for shape in made["rc_tginv0_1"].drawing.on("Activ")
                 if (shape.box[1] < template.NWELL_BOTTOM) == (device == "XMN"))
    assert width.box[3] - width.box[1] == round(float(new[2:-1]) * 1000)


@pytest.mark.parametrize("old, new, message", [
    ("w=0.74u", "w=0.885u", "XMN is 0.885 um wide, more than the 0.88 um of the nmos row"),
    ("w=1.12u", "w=1.195u", "XMP is 1.195 um wide, more than the 1.19 um of the pmos row"),
    ("w=0.74u", "w=0.145u", "XMN is 0.145 um wide, less than the 0.15 um of Act.a"),
    ("w=1.12u", "w=0.145u", "XMP is 0.145 um wide, less than the 0.15 um of Act.a"),
    ("w=0.74u", "w=0.742u", "XMN: w=0.742u is not on the 5 nm grid"),
    # A bare 0.74 is 0.74 m, which once kept the build busy without end
    ("w=0.74u", "w=0.74", "XMN: w=0.74 has no unit"),
    ("l=0.13u ng=1\nXMN", "l=0.13 ng=1\nXMN", "XMP: l=0.13 has no unit"),
])
def test_size_outside_row_writes_nothing(tmp_path, old, new, message):
    root = resized(project(tmp_path), old, new)
    result = run(root, "build", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1
    assert message in result.stderr
    assert written(root) == []


def test_unknown_kit_writes_nothing(tmp_path):
    root = project(tmp_path)
    result = run(root, "build", "--kit", "nokit", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1 and "nokit" in result.stderr
    assert written(root) == []


def test_missing_kit_writes_nothing(tmp_path):
    root = project(tmp_path)
    result = run(root, "build", PDK_ROOT=str(tmp_path / "nothing"))
    assert result.returncode == 1 and "kit folder not found" in result.stderr
    assert written(root) == []


@pytest.mark.parametrize("damage", ["truncate", "garble"])
def test_damaged_rule_table_writes_nothing(tmp_path, damage):
    source = pathlib.Path(kit.load().root)
    files = kit.KITS["ihp-sg13g2"]
    fake = tmp_path / "pdk" / "ihp-sg13g2"
    for relative in (files.layers, files.rules):
        (fake / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, fake / relative)
    table = fake / files.rules
    text = table.read_text()
    table.write_text(text[: len(text) // 2] if damage == "truncate" else text.replace('"Cnt_a": 0.16', '"Cnt_a": "0.16um"'))
    root = project(tmp_path / "project")
    result = run(root, "build", PDK_ROOT=str(tmp_path / "pdk"))
    assert result.returncode == 1 and str(table) in result.stderr
    assert written(root) == []


# ----------------------------------------------------------------------
# Models from the built LEF and the characterisations
# ----------------------------------------------------------------------

def modelled(tmp_path):
    """A scratch project holding the committed LEF and the saved characterisations, as if built."""
    root = project(tmp_path)
    shutil.copytree(ROOT / "lef", root / "build" / "lef")
    (root / "build" / "characterise").mkdir()
    for path in (ROOT / "tests" / "cases" / "characterise").glob("*.json"):
        shutil.copy(path, root / "build" / "characterise")
    return root


def models_written(root):
    return [folder for folder in ("verilog", "lib") if (root / "build" / folder).exists()]


def test_models_take_the_area_from_the_lef(tmp_path):
    root = modelled(tmp_path)
    lef = root / "build" / "lef" / "rc_tgo21ai_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 5.76 BY 5.04 ;", "SIZE 6.24 BY 5.04 ;"))
    result = run(root, "models", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 0, result.stderr
    for path in (root / "build" / "lib").glob("*.lib"):
        text = path.read_text()
        assert "cell (rc_tgo21ai_1) {\n    area : 31.4496;" in text
        assert "cell (rc_tginv0_1) {\n    area : 7.2576;" in text
    model = (root / "build" / "verilog" / "rc_tginv0_1.v").read_text()
    assert "`celldefine\nmodule rc_tginv0_1 (" in model and model.endswith("endmodule\n`endcelldefine\n")
    assert not (root / "build" / "gds").exists()


# The template is 5.04 um high and its site 0.48 um wide
@pytest.mark.parametrize("old, new, message", [
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.44 BY 5.045 ;", ":10: the macro is 5.045 um high, not the 5.04 um of a row"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.44 BY 5.035 ;", ":10: the macro is 5.035 um high"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.445 BY 5.04 ;", ":10: the macro is 1.445 um wide, not a whole number of 0.48 um"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.435 BY 5.04 ;", ":10: the macro is 1.435 um wide"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 0 BY 5.04 ;", ":10: the macro is 0 um wide"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.44 BY ;", ":10: 'SIZE 1.44 BY ;' is no SIZE w BY h"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1,44 BY 5.04 ;", ":10: 'SIZE 1,44 BY 5.04 ;' is no SIZE w BY h"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.4400001 BY 5.04 ;",
     ":10: 'SIZE 1.4400001 BY 5.04 ;' is no SIZE w BY h ; in whole nanometres"),
    ("  SIZE 1.44 BY 5.04 ;\n", "", ": 0 SIZE lines, not one"),
    ("SIZE 1.44 BY 5.04 ;", "SIZE 1.44 BY 5.04 ;\n  SIZE 1.44 BY 5.04 ;", ": 2 SIZE lines, not one"),
    ("MACRO rc_tginv0_1", "MACRO rc_tap_1", ": holds rc_tap_1, not the one macro rc_tginv0_1"),
    ("MACRO rc_tginv0_1\n", "", ": holds no MACRO, not the one macro rc_tginv0_1"),
])
def test_bad_lef_stops_the_models(tmp_path, old, new, message):
    root = modelled(tmp_path)
    lef = root / "build" / "lef" / "rc_tginv0_1.lef"
    text = lef.read_text()
    assert text.count(old) == 1
    lef.write_text(text.replace(old, new))
    result = run(root, "models", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1
    assert f"build/lef/rc_tginv0_1.lef{message}" in result.stderr
    assert models_written(root) == []


def test_missing_lef_stops_the_models(tmp_path):
    root = modelled(tmp_path)
    (root / "build" / "lef" / "rc_tginv0_1.lef").unlink()
    result = run(root, "models", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1
    assert "build/lef/rc_tginv0_1.lef: no such file" in result.stderr
    assert models_written(root) == []


def test_models_need_a_characterisation(tmp_path):
    root = project(tmp_path)
    assert run(root, "build", PDK_ROOT=os.environ["PDK_ROOT"]).returncode == 0
    result = run(root, "models", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1 and "rc_tginv0_1.tt.json is missing" in result.stderr
    assert not (root / "build" / "lib").exists() and not (root / "build" / "verilog").exists()


def test_unknown_cell_name(tmp_path):
    root = project(tmp_path)
    result = run(root, "build", "rc_nothing_1", PDK_ROOT=os.environ["PDK_ROOT"])
    assert result.returncode == 1 and "cells/rc_nothing_1.toml" in result.stderr
    assert written(root) == []
