# ======================================================================
# kit.py   kit layers and rule values from PDK_ROOT
# ======================================================================

import dataclasses
import json
import os
import pathlib
import re
import xml.etree.ElementTree as ElementTree

USED_RULES = (
    "grid",
    "Act_a", "Act_b",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_d",
    "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_i", "pSD_k",
)

# Areas in um2, which are not on the grid
AREA_RULES = ("M1_d", "Mn_d", "pSD_k")

USED_LAYERS = (
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "pSD.drawing", "NWell.drawing", "prBoundary.boundary",
)


class KitError(Exception):
    pass


# ----------------------------------------------------------------------
# Known kits
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class KitFiles:
    layers: str
    rules: str
    deck: str


KITS = {
    "ihp-sg13g2": KitFiles(
        layers = "libs.tech/klayout/tech/sg13g2.lyp",
        rules  = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        deck   = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    ),
}


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    root: pathlib.Path
    layers: dict
    rules: dict

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"{self._file('layers')}: no layer {key}")
        return self.layers[key]

    def rule(self, name):
        # Only listed rules may shape a layout, since only they are
        # compared with the DRC deck.
        if name not in USED_RULES:
            raise KitError(f"{name} is not in USED_RULES, so the synthesiser may not use it")
        if name not in self.rules:
            raise KitError(f"{self._file('rules')}: no numeric rule {name}")
        return self.rules[name]

    @property
    def grid(self):
        """The manufacturing grid in nm."""
        return round(self.rule("grid") * 1000)

    def um(self, name):
        if name in AREA_RULES:
            raise KitError(f"{name} is an area; read it with nm2")
        value = self.rule(name)
        nm = round(value * 1000)
        if abs(value * 1000 - nm) > 1e-6 or nm % self.grid:
            raise KitError(f"{self._file('rules')}: {name} = {value} um "
                           f"is not on the {self.grid} nm grid")
        return nm

    def nm2(self, name):
        if name not in AREA_RULES:
            raise KitError(f"{name} is no area rule")
        return round(self.rule(name) * 1e6)

    def _file(self, role):
        return self.root / getattr(KITS[self.name], role)


# ----------------------------------------------------------------------
# File readers
# ----------------------------------------------------------------------

def _read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read ({error})") from None


def _read_json(path, key):
    try:
        data = json.loads(_read_text(path))
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: not valid JSON ({error})") from None
    table = data.get(key) if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise KitError(f"{path}: no \"{key}\" table")
    return table


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _read_layers(path):
    try:
        root = ElementTree.fromstring(_read_text(path))
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: not valid XML ({error})") from None

    layers = {}
    for entry in root.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None or source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if match:
            layers.setdefault(name.strip(), (int(match[1]), int(match[2])))
        elif name.strip() in USED_LAYERS:
            raise KitError(f"{path}: layer {name.strip()} has source "
                           f"{source!r}, expected layer/datatype such as 8/0")

    for name in USED_LAYERS:
        if name not in layers:
            raise KitError(f"{path}: layer {name} is missing")
    return layers


def _read_rules(path):
    table = _read_json(path, "techParams")
    for name in USED_RULES:
        if name not in table:
            raise KitError(f"{path}: rule {name} is missing from techParams")
        if not _is_number(table[name]):
            raise KitError(f"{path}: rule {name} = {table[name]!r} is not a number")
    if table["grid"] <= 0:
        raise KitError(f"{path}: grid = {table['grid']} must be positive")
    return {name: value for name, value in table.items() if _is_number(value)}


# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

def load(name="ihp-sg13g2", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, known kits: {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = pathlib.Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"{root}: kit folder not found")

    files = KITS[name]
    kit = Kit(name=name, root=root,
              layers=_read_layers(root / files.layers),
              rules=_read_rules(root / files.rules))

    # Check every used rule against the grid now, so a bad kit stops the
    # build here rather than part way through a layout.
    for rule in USED_RULES:
        if rule not in AREA_RULES:
            kit.um(rule)
    return kit


def deck_rules(kit):
    return _read_json(kit.root / KITS[kit.name].deck, "drc_rules")


def compare_rules(used, pcell, deck):
    tables = (("PCell technology file", pcell), ("DRC deck", deck))
    differences = []
    for name in used:
        found = True
        for label, table in tables:
            if name not in table:
                differences.append(f"{name}: missing from the {label}")
                found = False
            elif not _is_number(table[name]):
                differences.append(f"{name}: {label} value {table[name]!r} is not a number")
                found = False
        if found and pcell[name] != deck[name]:
            differences.append(f"{name}: PCell technology file has {pcell[name]}, "
                               f"DRC deck has {deck[name]}")
    return differences
