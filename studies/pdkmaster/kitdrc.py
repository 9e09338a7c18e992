# ======================================================================
# kitdrc.py   kit KLayout DRC run and violation count
# ======================================================================

import collections
import os
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

# ======================================================================
# Runner options
# ======================================================================

# The deck takes its thread count from --density_thr for every table, not
# only density, so it is pinned to one to stay within the shared core budget.
# Density is off because a single cell is far below the density window.
OPTIONS = ["--mp=1", "--density_thr=1", "--no_density"]
TIMEOUT = 900


def runner():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    script = pathlib.Path(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    if not script.is_file():
        raise FileNotFoundError(script)
    return python, script


# ======================================================================
# Report parsing
# ======================================================================

def count_report(path):
    root = ElementTree.parse(path).getroot()
    counts = collections.Counter()
    for item in root.iter("item"):
        category = item.findtext("category", default="?").strip().strip("'")
        counts[category] += 1
    return counts


# ======================================================================
# Run
# ======================================================================

def run(gds, topcell, run_dir):
    python, script = runner()
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [
        python, str(script), f"--path={gds}", f"--topcell={topcell}",
        f"--run_dir={run_dir}", *OPTIONS,
    ]
    print("drc command:", " ".join(command))
    try:
        result = subprocess.run(
            command, capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        print(f"drc TIMEOUT after {TIMEOUT} s")
        raise
    (run_dir / "runner.log").write_text(result.stdout + result.stderr)
    # run_drc.py exits with 1 when it finds violations, so only an exit
    # without its verdict line counts as a failed run.
    text = result.stdout + result.stderr
    verdict = "Violations were detected" in text or "No DRC violations detected" in text
    print(f"drc exit code {result.returncode}, verdict line {'found' if verdict else 'MISSING'}")
    if not verdict:
        print(result.stdout[-2000:], result.stderr[-2000:], file=sys.stderr)
        raise RuntimeError(f"run_drc.py exit code {result.returncode}")

    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"no .lyrdb report in {run_dir}")
    counts = count_report(reports[-1])
    print(f"drc report: {reports[-1]}")
    print(f"drc total:  {sum(counts.values())}")
    for rule, count in sorted(counts.items()):
        print(f"  {rule:<24} {count}")
    return counts
