# ======================================================================
# trial_default_inv.py   flexcell inverter at default height, kit DRC
# ======================================================================

import sys
import time
from importlib.metadata import version

import flexgen
import kitdrc

for package in ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "klayout"):
    print(f"{package:<20} {version(package)}")

# ======================================================================
# Generate
# ======================================================================

stdcanvas = flexgen.canvas()
print(f"canvas: cell_height {stdcanvas._cell_height} um,"
      f" well_edge_height {stdcanvas._well_edge_height} um,"
      f" rails {stdcanvas._m1_vssrail_width}/{stdcanvas._m1_vddrail_width} um,"
      f" grid {stdcanvas._cell_horplacement_grid} um")

start = time.monotonic()
lib, fab = flexgen.library("TrialDefault", stdcanvas)
names = sys.argv[1:] or ["inv_x1"]
for name in names:
    flexgen.make(fab, name)
print(f"generation: {time.monotonic() - start:.1f} s")
for cell in lib.cells:
    flexgen.describe(cell)
paths = flexgen.write_gds(lib, names, "default")

# ======================================================================
# DRC
# ======================================================================

for name, path in paths.items():
    kitdrc.run(path, name, flexgen.OUT / f"drc_default_{name}")

# ======================================================================
# Control: the same inverter with a 0.10 um Metal1 bar must fail M1.a
# ======================================================================

import klayout.db as db

control = db.Layout()
control.read(str(paths["inv_x1"]))
top = control.cell("inv_x1")
top.shapes(control.layer(8, 0)).insert(db.DBox(0.0, -3.0, 0.10, -1.0))
control_path = flexgen.OUT / "default_inv_x1_control.gds"
control.write(str(control_path))
counts = kitdrc.run(control_path, "inv_x1", flexgen.OUT / "drc_default_control")
print("control", "CAUGHT" if counts.get("M1.a", 0) > 0 else "MISSED", "injected M1.a violation")
