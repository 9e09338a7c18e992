# ======================================================================
# trial_rule_values.py   c4m-pdk-ihpsg13g2 rule values against kit table
# ======================================================================

import json
import os
import pathlib
import re

import c4m.pdk.ihpsg13g2.pdkmaster as _technology
from c4m.pdk import ihpsg13g2 as _kit

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
TABLES = {
    "default": PDK / "tech/drc/rule_decks/sg13g2_tech_default.json",
    "runner": PDK / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
}
NUMBER = r"-?\d+\.\d+"
RULE = r"[A-Za-z][A-Za-z0-9]*\.[a-z0-9]+R?(?:/[a-z0-9]+R?)*"

# The package labels these with names the kit table spells differently.
ALIASES = {"EXT_": "EXTB_", "TM2_b1R": "TM2_bR"}


def kit_key(name):
    for old, new in ALIASES.items():
        if name.startswith(old):
            return new + name[len(old):]
    return name


# ======================================================================
# Values the package labels with a rule name in its own source
# ======================================================================

def labelled_values(text):
    values = []

    # spacing rules carry the label on the opening line
    for match in re.finditer(
        rf"_prm\.Spacing\(\s*#\s*({RULE})\s*\n(.*?)min_space=({NUMBER})", text, re.S,
    ):
        values.append((match.group(1), [float(match.group(3))], False, "Spacing"))

    for line in text.splitlines():
        stripped = line.strip()
        commented = stripped.startswith("#")
        body = stripped.lstrip("#").strip()
        if "#" not in body or "_prm.Spacing(" in body:
            continue
        code, label = body.rsplit("#", 1)
        label = label.strip()
        if not re.fullmatch(RULE, label):
            continue
        numbers = [float(value) for value in re.findall(NUMBER, code)]
        if numbers:
            values.append((label, numbers, commented, code.strip()))
    return values


def expand(label, numbers):
    head, _, tail = label.partition(".")
    names = [f"{head}_{part}" for part in tail.split("/")]
    if len(numbers) == 3 and len(names) == 1:
        # space table entry ((width, run length), space)
        name = names[0]
        return [(name, numbers[2]), (f"{name}_w", numbers[0]), (f"{name}_cr", numbers[1])]
    if len(numbers) == len(names):
        return list(zip(names, numbers))
    if len(numbers) == 1:
        return [(name, numbers[0]) for name in names]
    return [(name, None) for name in names]


# ======================================================================
# Compare
# ======================================================================

tables = {key: json.loads(path.read_text())["drc_rules"] for key, path in TABLES.items()}
kit = tables["default"]
source_path = pathlib.Path(_technology.__file__)
text = source_path.read_text()
site = source_path.as_posix().split("site-packages/")[-1]
print(f"package source: {site}")
print(f"kit table:      {TABLES['default']}")

rows = []
for label, numbers, commented, code in labelled_values(text):
    for name, value in expand(label, numbers):
        key = kit_key(name)
        rows.append((key, name, value, kit.get(key), commented))

same = [row for row in rows if row[2] is not None and row[3] is not None and abs(row[2] - row[3]) < 1e-9]
differ = [row for row in rows if row[2] is not None and row[3] is not None and abs(row[2] - row[3]) >= 1e-9]
missing = [row for row in rows if row[3] is None]
unparsed = [row for row in rows if row[2] is None]

print(f"\nlabelled values: {len(rows)}, equal {len(same)}, differ {len(differ)},"
      f" no kit key {len(missing)}, unparsed {len(unparsed)}")
print("\nvalues that differ (package / kit):")
for key, name, value, kit_value, commented in differ:
    state = " (commented out in package)" if commented else ""
    alias = f" [package label {name}]" if name != key else ""
    print(f"  {key:<12} {value:>8.3f} / {kit_value:<8.3f}{alias}{state}")
print("\nlabels with no key in the kit table:")
for key, name, value, _, commented in missing:
    print(f"  {name:<12} package {value}{' (commented out)' if commented else ''}")
for key, name, value, _, _ in unparsed:
    print(f"  {name:<12} UNPARSED")
aliased = [row for row in rows if row[0] != row[1]]
for key, name, value, kit_value, _ in aliased:
    print(f"  alias used: package {name} -> kit {key} ({value} / {kit_value})")

# ======================================================================
# Loaded objects agree with the parsed source
# ======================================================================

prims = _kit.tech.primitives
checks = [
    ("TopVia1 bottom enclosure (TV1.c)", prims["TopVia1"].min_bottom_enclosure[0], kit["TV1_c"]),
    ("Via1 bottom enclosure (V1.c/c1)", prims["Via1"].min_bottom_enclosure[0], (kit["V1_c"], kit["V1_c1"])),
    ("Via1 top enclosure (Mn.c/c1)", prims["Via1"].min_top_enclosure[0], (kit["Mn_c"], kit.get("Mn_c1"))),
    ("Metal1 min width (M1.a)", prims["Metal1"].min_width, kit["M1_a"]),
    ("hv gate min_l (Gat.a3/a4)", prims["hvmosgate"].computed.min_l, (kit["Gat_a3"], kit["Gat_a4"])),
    ("hv gate oxide enclosure (unlabelled)", prims["hvmosgate"].min_gateoxide_enclosure,
     (kit["TGO_c"], kit["TGO_d"])),
]
print("\nloaded objects:")
for label, value, kit_value in checks:
    print(f"  {label:<40} package {value}  kit {kit_value}")

# ======================================================================
# Runner table against the default table for the compared keys
# ======================================================================

runner = tables["runner"]
keys = sorted({row[0] for row in rows if row[3] is not None})
changed = [key for key in keys if runner.get(key) != kit.get(key)]
print(f"\nrunner table {TABLES['runner'].name}: {len(keys) - len(changed)} of {len(keys)}"
      f" compared keys equal to the default table; differing: {changed or 'none'}")
