# ======================================================================
# trial_heights.py   flexcell library at custom heights, kit DRC
# ======================================================================

import collections
import sys
import time
import traceback
import xml.etree.ElementTree as ElementTree

import klayout.db as db

import flexgen
import kitdrc

# ======================================================================
# Cell list (same set as StdCellFactory.add_default, one call per cell)
# ======================================================================

CALLS = [
    ("fill", dict()), ("fill", dict(well_tie=True)),
    ("fill", dict(well_tie=True, max_diff=True)), ("fill", dict(well_tie=True, max_poly=True)),
    *[("fill", dict(width=width)) for width in (2, 4)],
    *[("fill", dict(well_tie=True, width=width)) for width in (2, 4)],
    ("diode", dict()), ("zero", dict()), ("one", dict()), ("zeroone", dict()), ("decap", dict()),
    *[("inv", dict(drive=drive)) for drive in (0, 1, 2, 4)],
    *[("buf", dict(drive=drive)) for drive in (1, 2, 4)],
    *[(kind, dict(drive=drive, inputs=inputs))
      for kind in ("nand", "nor") for inputs in (2, 3, 4) for drive in (0, 1)],
    *[(kind, dict(drive=1, inputs=inputs)) for kind in ("and_", "or_") for inputs in (2, 3, 4)],
    ("mux", dict()),
    *[(kind, dict(drive=drive)) for kind in ("and21nor", "or21nand") for drive in (0, 1)],
    ("xor", dict(inverted=False, drive=0)), ("xor", dict(inverted=True, drive=0)),
    ("nsnrlatch", dict(drive=0)), ("nsnrlatch", dict(drive=1)),
    ("dff", dict()), ("dffnr", dict()),
]

GAP = 3.0


def build(height, label, **canvas_args):
    stdcanvas = flexgen.canvas(cell_height=height, **canvas_args) if height else flexgen.canvas()
    print(f"\n=== {label}: cell_height {stdcanvas._cell_height} um,"
          f" well_edge_height {stdcanvas._well_edge_height} um,"
          f" rails {stdcanvas._m1_vssrail_width}/{stdcanvas._m1_vddrail_width} um")
    lib, fab = flexgen.library(f"Trial_{label}", stdcanvas)
    made, failed = [], []
    start = time.monotonic()
    for method, args in CALLS:
        try:
            cell = getattr(fab, method)(**args)
            cell.layout
        except Exception as error:
            failed.append((method, args, error))
            print(f"  FAILED {method}({args}): {type(error).__name__}: {error}")
            last = traceback.extract_tb(error.__traceback__)[-1]
            print(f"         at {last.filename.split('site-packages/')[-1]}:{last.lineno}")
        else:
            made.append(cell.name)
    print(f"  generated {len(made)} of {len(CALLS)} cells in {time.monotonic() - start:.1f} s")
    return lib, made, failed


# ======================================================================
# One GDS with every cell apart, so each marker names its own cell
# ======================================================================

def assemble(lib, made, label):
    paths = flexgen.write_gds(lib, made, f"h_{label}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"TRIAL_{label}")
    x = 0.0
    for name in made:
        source = db.Layout()
        source.read(str(paths[name]))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0.0)))
        x += box.width() + GAP
    path = flexgen.OUT / f"h_{label}_all.gds"
    layout.write(str(path))
    for stale in paths.values():
        stale.unlink()
    return path, top.name


def by_cell(report):
    counts = collections.Counter()
    root = ElementTree.parse(report).getroot()
    for item in root.iter("item"):
        rule = item.findtext("category", default="?").strip().strip("'")
        cell = item.findtext("cell", default="?").strip()
        counts[(cell, rule)] += 1
    return counts


# ======================================================================
# Run
# ======================================================================

HEIGHTS = [
    (None, "default"),
    (5.04, "5p04"),
    (4.62, "4p62"),
    (6.30, "6p30"),
]

selected = sys.argv[1:]
summary = []
for height, label in HEIGHTS:
    if selected and label not in selected:
        continue
    lib, made, failed = build(height, label)
    path, topcell = assemble(lib, made, label)
    run_dir = flexgen.OUT / f"drc_h_{label}"
    counts = kitdrc.run(path, topcell, run_dir)
    report = sorted(run_dir.glob("*_full.lyrdb"))[-1]
    cells = by_cell(report)
    bad = sorted({cell for cell, _ in cells})
    print(f"  cells with violations: {len(bad)} of {len(made)}")
    for (cell, rule), count in sorted(cells.items()):
        print(f"    {cell:<16} {rule:<16} {count}")
    summary.append((label, height, len(made), len(failed), sum(counts.values()), len(bad), dict(counts)))

print("\n=== summary")
for label, height, made, failed, total, bad, counts in summary:
    rules = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "none"
    print(f"{label:<8} height {height or 5.31}: cells {made} made, {failed} failed;"
          f" violations {total} in {bad} cells; {rules}")
