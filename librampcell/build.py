# ======================================================================
# build.py   every view of the named cells
# ======================================================================

import dataclasses
import json
import pathlib

from . import cell as cells
from . import characterise as characterisation
from . import draw, gds, kit as kits, lef, liberty, netlist, place, route, tap, template, verilog
from .characterise import events

ERRORS = (kits.KitError, template.TemplateError, netlist.NetlistError, cells.CellError, place.PlaceError,
          route.RouteError, gds.DrawingError, lef.LefError, characterisation.CharacteriseError, events.EventError)


class BuildError(Exception):
    pass


@dataclasses.dataclass
class Views:
    cell: object
    subcircuit: object
    drawing: object
    lef: str

    @property
    def area_um2(self):
        return self.drawing.width * template.HEIGHT / 1e6


@dataclasses.dataclass
class Model:
    cell: object
    subcircuit: object
    area_um2: float


def described(root, folder="cells"):
    return sorted(path.stem for path in (pathlib.Path(root) / folder).glob("*.toml"))


def schematic(root, name, folder="cells"):
    """A cell's description and subcircuit, checked against each other."""
    folder = pathlib.Path(root) / folder
    spice, toml = folder / f"{name}.spice", folder / f"{name}.toml"
    for path in (spice, toml):
        if not path.exists():
            raise BuildError(f"{path}: no such file")
    subcircuit = netlist.read(spice)
    if subcircuit.name != name:
        raise BuildError(f"{spice}: the subcircuit is {subcircuit.name}, not {name}")
    cell = cells.read(toml)
    subcircuit = cells.match_ports(cell, subcircuit, str(toml))
    if cell.kind == "tap" and subcircuit.devices:
        raise BuildError(f"{spice}: a tap holds no device")
    return cell, subcircuit


def views(root, name, kit, folder="cells"):
    cell, subcircuit = schematic(root, name, folder)
    if cell.kind == "tap":
        drawing = tap.tap(cell, kit)
    else:
        drawing = draw.logic(cell, subcircuit, kit)
    return Views(cell, subcircuit, drawing, lef.write(cell, subcircuit, drawing, kit))


def build(root=".", names=None, out="build", kit_name="ihp-sg13g2", folder="cells"):
    """Make the layout and LEF of the named cells (default: all described), or nothing if any fails."""
    root, out = pathlib.Path(root), pathlib.Path(root) / out
    try:
        kit = kits.load(kit_name)
        template.check(kit)
        every = described(root, folder)
        names = list(names or every)
        if unknown := [name for name in names if name not in every]:
            raise BuildError(f"no description {folder}/{unknown[0]}.toml")
        made = {name: views(root, name, kit, folder) for name in names}
        layouts = {name: gds.layout(view.drawing, kit) for name, view in made.items()}
    except (*ERRORS, BuildError) as error:
        raise BuildError(str(error)) from None

    # Files are written only once every cell has been made
    for folder in ("gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / "rampsite.lef").write_text(lef.site())
    for name, view in made.items():
        gds.save(layouts[name], out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(view.lef)
    return made


def timing(root, out, cell, corner):
    """A cell's characterisation at a corner, None for a cell with no output."""
    if not cell.outputs():
        return None
    path = characterisation.result_path(pathlib.Path(root) / out, cell.name, corner)
    if not path.exists():
        raise BuildError(f"{path} is missing: characterise {cell.name} first (make characterise)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BuildError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("version") != characterisation.VERSION \
            or data.get("cell") != cell.name or data.get("corner") != corner.name:
        raise BuildError(f"{path} is not a characterisation of {cell.name} at {corner.name} by this characteriser")
    return data


def models(root=".", out="build", kit_name="ihp-sg13g2"):
    """Write the Verilog of every cell and the Liberty of every corner from the characterisations."""
    root = pathlib.Path(root)
    try:
        kits.load(kit_name)
        made = {}
        for name in described(root):
            cell, subcircuit = schematic(root, name)
            width, height = lef.footprint(root / out / "lef" / f"{name}.lef", name)
            made[name] = Model(cell, subcircuit, width * height / 1e6)
        found = {(name, corner.name): timing(root, out, model.cell, corner)
                 for name, model in made.items() for corner in liberty.CORNERS}
    except (*ERRORS, BuildError) as error:
        raise BuildError(str(error)) from None

    typical = liberty.CORNERS[0]
    for folder in ("verilog", "lib"):
        (root / out / folder).mkdir(parents=True, exist_ok=True)
    for name, model in made.items():
        text = verilog.write(model.cell, model.subcircuit, found[name, typical.name])
        (root / out / "verilog" / f"{name}.v").write_text(text)
    for corner in liberty.CORNERS:
        groups = [liberty.cell_group(model.cell, model.subcircuit, model.area_um2, found[name, corner.name])
                  for name, model in made.items()]
        text = liberty.header(corner, characterisation.decks.SLEWS_NS, characterisation.decks.LOADS_PF)
        (root / out / "lib" / f"{corner.library}.lib").write_text(text + "".join(groups) + "}\n")
    return made


def characterise(root=".", names=None, out="build", kit_name="ihp-sg13g2", workers=1, corners=None):
    """Characterise the named cells (default: every logic cell) at each corner, one after another."""
    root = pathlib.Path(root)
    try:
        kit = kits.load(kit_name)
        every = described(root)
        names = list(names or every)
        if unknown := [name for name in names if name not in every]:
            raise BuildError(f"no description cells/{unknown[0]}.toml")
        known = [corner.name for corner in liberty.CORNERS]
        if unknown := [name for name in corners or () if name not in known]:
            raise BuildError(f"no corner {unknown[0]} (corners: {', '.join(known)})")
        chosen = [corner for corner in liberty.CORNERS if not corners or corner.name in corners]
        for name in names:
            cell = cells.read(root / "cells" / f"{name}.toml")
            if cell.kind != "logic":
                continue
            for corner in chosen:
                yield name, corner.name, characterisation.characterise(root, out, cell, corner, kit, workers)
    except (*ERRORS, BuildError) as error:
        raise BuildError(str(error)) from None
