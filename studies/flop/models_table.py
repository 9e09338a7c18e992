# ======================================================================
# models_table.py   signoff items of the flip-flop models runs
# ======================================================================

import argparse
import json
import pathlib
import re

from studies.gates.run import rst

ROOT   = pathlib.Path(__file__).resolve().parents[2]
RESULT = {"pass": "passed", "fail": "failed"}
CHECKS = ("logic", "liberty", "arcs")


def report(name):
    path = ROOT / "build" / "signoff" / name / "report.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no report")
    return path, json.loads(path.read_text())


def items(path, data):
    for check in CHECKS:
        found = data["checks"].get(check)
        if not found or not found.get("items"):
            raise SystemExit(f"{path}: the {check} check has no items")
        for item in found["items"]:
            if item["status"] not in RESULT:
                raise SystemExit(f"{path}: item {item['name']} is {item['status']}")
            yield check, item


def summary(path, data):
    """One row a check and corner: items passed, and the first failure."""
    rows = {}
    for check, item in items(path, data):
        corner = next((part for part in item["name"].split("/") if part in ("tt", "ss")), "-")
        row = rows.setdefault((check, corner), [0, 0, ""])
        row[0 if item["status"] == "pass" else 1] += 1
        if item["status"] == "fail" and not row[2]:
            row[2] = item["name"]
    return [(check, corner, passed, failed, first or "-") for (check, corner), (passed, failed, first) in rows.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies.flop.models_table")
    parser.add_argument("name", help="signoff run name, as in build/signoff/NAME")
    parser.add_argument("--items", action="store_true", help="every item with its message")
    arguments = parser.parse_args(argv)
    path, data = report(arguments.name)

    if arguments.items:
        rows = [(check, item["name"], RESULT[item["status"]], re.sub(r"\s+", " ", item["text"]))
                for check, item in items(path, data)]
        print(rst(("check", "item", "result", "signoff's message"), rows), end="")
    else:
        print(rst(("check", "corner", "passed", "failed", "first failure"), summary(path, data)), end="")

    # Notes
    print()
    for check in CHECKS:
        for note in data["checks"][check].get("notes", []):
            print(f"- {check}: note: {note}")


if __name__ == "__main__":
    main()
