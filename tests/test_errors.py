# ======================================================================
# test_errors.py   geometry failures stop the build by name
# ======================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from librampcell import cell, gds, kit as kits, netlist, place, route

ROOT = pathlib.Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------
# Empty and garbled boxes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("layer, box, net, message", [
    ("Cont", (100, 200, 100, 360), None, "rc_unit_1: empty Cont box (100, 200, 100, 360) nm"),
    ("Metal1", (100, 200, 260, 200), "A", "rc_unit_1: empty Metal1 box (100, 200, 260, 200) nm of net A"),
    ("Metal2", (260, 360, 100, 200), "Y", "rc_unit_1: empty Metal2 box (260, 360, 100, 200) nm of net Y"),
    ("Metal2", (100, 360, 260, 200), None, "rc_unit_1: empty Metal2 box (100, 360, 260, 200) nm"),
    ("Metal2", (260, 200, 100, 360), None, "rc_unit_1: empty Metal2 box (260, 200, 100, 360) nm"),
])
def test_empty_box_names_cell_and_shape(layer, box, net, message):
    drawing = gds.Drawing("rc_unit_1", 960)
    with pytest.raises(gds.DrawingError) as error:
        drawing.add(layer, *box, net)
    assert str(error.value) == message
    assert drawing.shapes == []


def test_box_of_one_nanometre_is_kept():
    drawing = gds.Drawing("rc_unit_1", 960)
    drawing.add("Cont", 100, 200, 101, 201, "A")
    assert drawing.shapes == [gds.Shape("Cont", (100, 200, 101, 201), "A")]


@pytest.mark.parametrize("box", [(100, 200, 260), (100, 200, 260, 360, 400), (100, 200, 260.0, 360),
                                 (100, None, 260, 360), (100, 200, True, 360), [100, 200, 260, 360], None])
def test_garbled_box_is_refused(box):
    with pytest.raises(gds.DrawingError, match=r"^Metal1 box .* nm of net A is not four whole nanometres$"):
        gds.Shape("Metal1", box, "A")


# ----------------------------------------------------------------------
# Via1 landing distance
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def router():
    folder = ROOT / "cells"
    described = cell.read(folder / "rc_tginv0_1.toml")
    schematic = netlist.read(folder / "rc_tginv0_1.spice")
    kit = kits.load()
    found, _ = route.routing(described, schematic, next(iter(place.orders(described, schematic, kit))), kit)
    return found


@pytest.mark.parametrize("low, high", [(1470, 1890), (1890, 1470)])
def test_landing_distance_either_way(router, low, high):
    first, second = route.Strip(145, low - 105, low + 105, "A", low), route.Strip(145, high - 105, high + 105, "Y", high)
    assert router.landing_distance(1, first, second) == 420


@pytest.mark.parametrize("first, second", [(1470, None), (None, 1470), (None, None)])
def test_landing_distance_without_a_height(router, first, second):
    strips = [route.Strip(80, 1000, 2000, net, y) for net, y in (("A", first), ("Y", second))]
    with pytest.raises(route.RouteError) as error:
        router.landing_distance(1, *strips)
    left, right = (f"x = {router.found[index].x} nm" for index in (0, 1))
    message = str(error.value)
    assert message.startswith("rc_tginv0_1: Metal1 of A at " + left) and "Metal1 of Y at " + right in message
    assert message.count("no landing") == (first is None) + (second is None)


# ----------------------------------------------------------------------
# Forced geometry failures in a scratch copy
# ----------------------------------------------------------------------

def scratch(tmp_path, path, old, new):
    """A copy of the project's code and cells with one text in one file replaced."""
    shutil.copytree(ROOT / "librampcell", tmp_path / "librampcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    source = tmp_path / path
    text = source.read_text()
    found = sum(file.read_text().count(old) for file in (tmp_path / "librampcell").rglob("*.py"))
    assert found == 1 and text.count(old) == 1
    source.write_text(text.replace(old, new))
    return tmp_path


def built(root):
    return subprocess.run([sys.executable, "-m", "librampcell", "build"], cwd=root, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(root), "PDK_ROOT": os.environ["PDK_ROOT"]},
                          timeout=60)


GUARD = "if strip.landing is not None and other.landing is not None and"
STRIP = r"Metal1 of \w+ at x = \d+ nm \(y = \d+ to \d+ nm, (no landing|landing at y = \d+ nm)\)"


@pytest.mark.parametrize("path, old, new, pattern", [
    ("librampcell/route.py", GUARD, "if strip.landing is None and other.landing is None and",
     rf"rc_tginv0_1: {STRIP} and {STRIP} are spaced as two Via1 landings"),
    ("librampcell/route.py", GUARD, "if strip.landing is None and other.landing is not None and",
     rf"rc_tginv0_1: {STRIP} and {STRIP} are spaced as two Via1 landings"),
    ("librampcell/route.py", GUARD, "if strip.landing is not None and other.landing is None and",
     rf"rc_tginv0_1: {STRIP} and {STRIP} are spaced as two Via1 landings"),
    ("librampcell/draw.py", 'drawing.add("Cont", x - cut, y - cut, x + cut, y + cut)',
     'drawing.add("Cont", x - cut, y - cut, x - cut, y + cut)',
     r"rc_tginv0_1: empty Cont box \(\d+, \d+, \d+, \d+\) nm"),
    ("librampcell/route.py", "return (left, y - half, right, y + half)", "return (left, y - half, left, y + half)",
     r"rc_tgo21ai_1: empty Metal2 box \(\d+, \d+, \d+, \d+\) nm of net \w+"),
], ids=["both without landing", "first without landing", "second without landing", "contact", "trunk"])
def test_geometry_failure_is_a_build_error(tmp_path, path, old, new, pattern):
    root = scratch(tmp_path, path, old, new)
    result = built(root)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert re.fullmatch(rf"librampcell: {pattern}\n", result.stderr), result.stderr
    assert not (root / "build").exists()
