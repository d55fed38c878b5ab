import argparse
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results start: written by python3 -m coqara.results -->"
END = "<!-- results end -->"
ITEM = re.compile(r"(?P<value>\S+) (?P<unit>\S+ )?\((?P<limit>[^)]*)\) at (?P<where>[^;,]+)(?P<rest>.*)")
STRETCH = re.compile(r"stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)")


class ResultsError(Exception):
    pass


def rows(report):
    spec = report["checks"].get("spec")
    if not spec:
        raise ResultsError("the report has no spec check")
    found = []
    for item in spec["items"]:
        found.append(_row(item["name"], item["status"], item["text"], stretch=False))
    for note in spec.get("notes", []):
        if match := STRETCH.match(note):
            found.append(_row(match["name"], "stretch, " + match["status"], match["text"], stretch=True))
    return found


def _row(name, status, text, stretch):
    match = ITEM.match(text)
    if not match:
        return {"row": name, "worst": "", "limit": "", "where": "", "status": status, "detail": text}
    unit = (match["unit"] or "").strip()
    value = f"{float(match['value']):.4g} {unit}".strip()
    view = "schematic" if "schematic" in status or not stretch else ""
    return {"row": name, "worst": value, "limit": match["limit"], "where": match["where"].strip(),
            "status": status if stretch else ("met" if status == "pass" else status), "detail": view}


def pending_rows(path):
    if not path.is_file():
        return set()
    keys = (line.split(None, 1)[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#"))
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def extracted_rows(path):
    """Rows that the specification holds on the extracted core."""
    if not path.is_file():
        return set()
    specs = tomllib.loads(path.read_text()).get("spec", [])
    return {row["name"] for row in specs if "extracted" in row.get("about", "")}


def table(report, date, pending=frozenset(), extracted=frozenset()):
    lines = [
        f"From the whole `signoff run signoff/coqara.toml` of {date} (signoff {report['version']}), "
        f"verdict SIGNOFF {report['verdict']}. Every figure is from the schematic.",
        "",
        "| Row | Worst figure | Limit | Where | Status |",
        "|---|---|---|---|---|",
    ]
    for row in rows(report):
        if row["row"] in pending:
            row["status"] = "open, in signoff/pending"
        elif row["row"] in extracted and row["status"] == "met":
            row["status"] = "met on the schematic, open until the core is extracted"
        worst = f"{row['worst']} (schematic)" if row["worst"] else row["detail"]
        lines.append(f"| {row['row']} | {worst} | {row['limit']} | {row['where']} | {row['status']} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqara.results")
    parser.add_argument("report", type=Path)
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/coqara.limits.toml"))
    options = parser.parse_args(argv)
    try:
        report = json.loads(options.report.read_text())
        date = datetime.date.fromtimestamp(options.report.stat().st_mtime).isoformat()
        text = options.readme.read_text()
        if START not in text or END not in text:
            raise ResultsError(f"{options.readme} has no results markers")
        head, rest = text.split(START, 1)
        tail = rest.split(END, 1)[1]
        options.readme.write_text(f"{head}{START}\n{table(report, date, pending_rows(options.pending), extracted_rows(options.limits))}\n{END}{tail}")
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, ResultsError) as error:
        print(f"coqara.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
