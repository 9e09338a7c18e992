# ======================================================================
# trial_stability.py   authors' API stability statements in installed code
# ======================================================================

import pathlib
import re
from importlib.metadata import distribution

PATTERN = re.compile(
    r"unstable|not fixed|not finalized|not finaziled|deprecated|no backwards"
    r"|backwards incompatible|backwards guarantee|experimental code|API breakage",
    re.I,
)
DISTRIBUTIONS = ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2")

for name in DISTRIBUTIONS:
    dist = distribution(name)
    root = pathlib.Path(dist.locate_file(""))
    files = sorted(
        str(path) for path in dist.files
        if str(path).endswith(".py") or str(path).endswith("METADATA")
    )
    print(f"\n=== {name} {dist.version}")
    hits = 0
    for relative in files:
        lines = (root / relative).read_text(errors="replace").splitlines()
        for number, line in enumerate(lines, 1):
            if PATTERN.search(line):
                hits += 1
                print(f"{relative}:{number}: {line.strip()[:150]}")
    print(f"--- {hits} line(s)")
