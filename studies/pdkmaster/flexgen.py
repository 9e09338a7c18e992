# ======================================================================
# flexgen.py   flexcell library build and GDS export
# ======================================================================

import os
import pathlib
import re
import time

from pdkmaster.design import library as _library
from pdkmaster.io.klayout import export2db, merge
from pdkmaster.technology import primitive as _primitive
from c4m.flexcell import factory as _factory
from c4m.pdk import ihpsg13g2 as _kit

# GDS and DRC runs stay outside the repository
OUT = pathlib.Path(os.environ.get("PDKMASTER_TRIAL_OUT", "/tmp/pdkmaster-trial"))


# ======================================================================
# Canvas
# ======================================================================

def canvas(cell_height=None, well_edge_height=None):
    base = _kit.stdcellcanvas
    nmos = _kit.tech.primitives["sg13g2_lv_nmos"]
    pmos = _kit.tech.primitives["sg13g2_lv_pmos"]
    assert isinstance(nmos, _primitive.MOSFET) and isinstance(pmos, _primitive.MOSFET)
    if cell_height is None:
        return base
    return _factory.StdCellCanvas(
        tech=_kit.tech,
        nmos=nmos, nmos_min_w=base._nmos_min_w,
        pmos=pmos, pmos_min_w=base._pmos_min_w,
        cell_height=cell_height,
        cell_horplacement_grid=base._cell_horplacement_grid,
        m1_vssrail_width=base._m1_vssrail_width,
        m1_vddrail_width=base._m1_vddrail_width,
        well_edge_height=(
            well_edge_height if well_edge_height is not None
            else round(0.5*cell_height/_kit.tech.grid)*_kit.tech.grid
        ),
    )


# ======================================================================
# Library
# ======================================================================

def library(name, stdcanvas):
    lib = _library.RoutingGaugeLibrary(
        name=name, tech=_kit.tech, routinggauge=stdcanvas.routinggauge,
    )
    fab = _factory.StdCellFactory(
        lib=lib, cktfab=_kit.cktfab, layoutfab=_kit.layoutfab, canvas=stdcanvas,
    )
    return lib, fab


def make(fab, name):
    match = re.fullmatch(r"([a-z]+?)(\d*)_x(\d+)", name)
    kind, inputs, drive = match.group(1), match.group(2), int(match.group(3))
    if inputs:
        return getattr(fab, kind)(drive=drive, inputs=int(inputs))
    return getattr(fab, kind)(drive=drive)


def describe(cell):
    bound = cell.layout.boundary
    print(f"cell {cell.name}: width {bound.right - bound.left:.3f} um,"
          f" height {bound.top - bound.bottom:.3f} um")
    print("  nets:", ", ".join(sorted(net.name for net in cell.circuit.nets)))
    for instance in cell.circuit.instances:
        params = {key: instance.params[key] for key in ("l", "w") if key in instance.params}
        print(f"  device {instance.name:<10} {instance.prim.name:<16} {params}")


def write_gds(lib, cell_names, stem):
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    for cell in lib.cells:
        cell.layout
    merge(lib)
    layout = export2db(
        lib, gds_layers=_kit.gds_layers, textgds_layers=_kit.textgds_layers,
        merge=False, add_pin_label=True,
    )
    paths = {}
    for name in cell_names:
        path = OUT / f"{stem}_{name}.gds"
        layout.cell(name).write(str(path))
        paths[name] = path
    print(f"gds export: {len(paths)} cell(s) in {time.monotonic() - start:.1f} s")
    return paths
