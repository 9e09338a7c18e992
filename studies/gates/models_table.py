# ======================================================================
# models_table.py   logic items of the models run as an RST table
# ======================================================================

import json
import pathlib

from studies.gates.run import rst

ROOT   = pathlib.Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "models" / "report.json"
HEADER = ("cell", "corner", "model", "result", "signoff's message")
RESULT = {"pass": "passed", "fail": "failed"}


def rows(report):
    for item in report["checks"]["logic"]["items"]:
        cell, corner, model, pin = item["name"].split("/")
        if pin != "Y" or item["status"] not in RESULT:
            raise SystemExit(f"{REPORT}: unexpected item {item['name']} ({item['status']})")
        yield cell, corner, model, RESULT[item["status"]], item["text"]


def main():
    report = json.loads(REPORT.read_text())
    found = list(rows(report))
    if not found:
        raise SystemExit(f"{REPORT}: the logic check has no items")
    print(rst(HEADER, found), end="")


if __name__ == "__main__":
    main()
