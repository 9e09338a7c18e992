# ======================================================================
# build.py   every view of the named cells
# ======================================================================

import dataclasses
import pathlib

from . import cell as cells
from . import gds, kit as kits, lef, liberty, netlist, place, route, template, verilog

ERRORS = (kits.KitError, template.TemplateError, netlist.NetlistError, cells.CellError, place.PlaceError,
          route.RouteError)


class BuildError(Exception):
    pass


@dataclasses.dataclass
class Views:
    cell: object
    subcircuit: object
    drawing: object
    lef: str
    verilog: str

    @property
    def area_um2(self):
        return self.drawing.width * template.HEIGHT / 1e6


def described(root):
    return sorted(path.stem for path in (pathlib.Path(root) / "cells").glob("*.toml"))


def views(root, name, kit):
    folder = pathlib.Path(root) / "cells"
    spice, toml = folder / f"{name}.spice", folder / f"{name}.toml"
    for path in (spice, toml):
        if not path.exists():
            raise BuildError(f"{path}: no such file")
    subcircuit = netlist.read(spice)
    if subcircuit.name != name:
        raise BuildError(f"{spice}: the subcircuit is {subcircuit.name}, not {name}")
    cell = cells.read(toml)
    cells.check_ports(cell, subcircuit, str(toml))
    if cell.kind == "tap":
        if subcircuit.devices:
            raise BuildError(f"{spice}: a tap holds no device")
        drawing = route.tap(cell, kit)
    else:
        drawing = route.logic(cell, subcircuit, place.place(cell, subcircuit, kit), kit)
    return Views(cell, subcircuit, drawing, lef.write(cell, subcircuit, drawing, kit), verilog.write(cell, subcircuit))


def fragment_path(out, name, corner):
    return pathlib.Path(out) / "lib" / "cells" / f"{name}.{corner.name}.lib"


def build(root=".", names=None, out="build", kit_name="ihp-sg13g2"):
    """Make every view of the named cells (default: all described), or nothing if any fails."""
    root, out = pathlib.Path(root), pathlib.Path(root) / out
    try:
        kit = kits.load(kit_name)
        template.check(kit)
        every = described(root)
        names = list(names or every)
        if unknown := [name for name in names if name not in every]:
            raise BuildError(f"no description cells/{unknown[0]}.toml")
        made = {name: views(root, name, kit) for name in names}
        layouts = {name: gds.layout(view.drawing, kit) for name, view in made.items()}
        for corner in liberty.CORNERS:
            kept = [fragment_path(out, name, corner) for name in every if name not in made]
            if missing := [path for path in kept if not path.exists()]:
                raise BuildError(f"{missing[0]} is missing: build every cell once before building a few")
    except (*ERRORS, BuildError) as error:
        raise BuildError(str(error)) from None

    # Files are written only once every cell has been made
    for folder in ("gds", "lef", "verilog", "lib/cells"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "rampsite.lef").write_text(lef.site())
    for name, view in made.items():
        gds.save(layouts[name], out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(view.lef)
        (out / "verilog" / f"{name}.v").write_text(view.verilog)
        for corner in liberty.CORNERS:
            fragment_path(out, name, corner).write_text(liberty.cell_group(view.cell, view.subcircuit, view.area_um2))
    for corner in liberty.CORNERS:
        parts = [fragment_path(out, name, corner) for name in every]
        text = liberty.header(corner) + "".join(path.read_text() for path in parts) + "}\n"
        (out / "lib" / f"{corner.library}.lib").write_text(text)
    return made
