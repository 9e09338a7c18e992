# ======================================================================
# models_table.py   logic items of the models run as an RST table
# ======================================================================

import json
import pathlib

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


def table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join([rule, text[0], rule, *text[1:], rule])


def main():
    report = json.loads(REPORT.read_text())
    lines = [HEADER, *rows(report)]
    if len(lines) == 1:
        raise SystemExit(f"{REPORT}: the logic check has no items")
    print(table(lines))


if __name__ == "__main__":
    main()
