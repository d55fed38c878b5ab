import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results start: written by python3 -m coqara.results -->"
END = "<!-- results end -->"
PAIR_START = "<!-- I/Q results start: written by python3 -m coqara.results --pair -->"
PAIR_END = "<!-- I/Q results end -->"
ITEM = re.compile(r"(?P<value>\S+) (?P<unit>\S+ )?\((?P<limit>[^)]*)\) at (?P<where>[^;,]+)(?P<rest>.*)")
STRETCH = re.compile(r"stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)")
WHOLE_MIXER = re.compile(r"^x\S*\s.*\s(coqara|mixer_core|coqara_iq|mixer_core_iq)\s*$", re.IGNORECASE | re.MULTILINE)
CORNERS = ("tt", "ss_cold", "ff_hot")


class ResultsError(Exception):
    pass


# CONFIGURATION

def _toml(path):
    return tomllib.loads(Path(path).read_text())


def specs(config):
    """Row name to figure, over the configuration and the files it includes."""
    return {name: row["figure"] for name, row in spec_rows(config).items()}


def spec_rows(config):
    data = _toml(config)
    rows = {}
    if "include" in data:
        rows |= spec_rows(data["include"])
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return rows


def views(config, root=Path(".")):
    """Figure to the netlist it comes from, keyed by BENCH for every figure of a bench and by
    BENCH.FIGURE where one figure differs: extracted when the testbench simulates the drawn
    mixer_core, schematic when it opens the core into its sub-blocks, model for the model's
    figures."""
    data = _toml(config)
    drawn = any(cell.get("name") in ("mixer", "mixer_core", "mixer_core_iq") and cell.get("layout")
                for cell in data.get("cell", []))
    whole = "extracted" if drawn else "schematic"
    found = {}
    for bench in data.get("bench", []):
        name = bench["name"]
        if "deck" not in bench:
            command = bench.get("command", "")
            if "coqara.model" in command:
                found[name] = "model"
            elif "coqara.lo_drive" in command:
                found[name] = whole
            elif "coqara.compression" in command:
                found[name] = whole
                found[f"{name}.p1db_error_db"] = "model"
                found[f"{name}.iip3_error_db"] = "model"
            continue
        deck = (root / bench["deck"]).read_text()
        found[name] = whole if WHOLE_MIXER.search(deck) else "schematic"
    return found


def view_of(bench_views, figure):
    return bench_views.get(figure, bench_views.get(figure.split(".")[0]))


# REPORT

def rows(report):
    spec = report["checks"].get("spec")
    if not spec:
        raise ResultsError("the report has no spec check")
    found = [_row(item["name"], item["status"], item["text"], stretch=False) for item in spec["items"]]
    for note in spec.get("notes", []):
        if match := STRETCH.match(note):
            found.append(_row(match["name"], match["status"], match["text"], stretch=True))
    return found


def _row(name, status, text, stretch):
    match = ITEM.match(text)
    if not match:
        return {"row": name, "worst": "", "limit": "", "where": "", "status": status, "detail": text,
                "stretch": stretch}
    unit = (match["unit"] or "").strip()
    value = f"{float(match['value']):.4g} {unit}".strip()
    if not stretch:
        status = "met" if status == "pass" else status
    return {"row": name, "worst": value, "limit": match["limit"], "where": match["where"].strip(),
            "status": status, "detail": "", "stretch": stretch}


def pending_rows(path):
    if not path.is_file():
        return set()
    keys = (line.split(None, 1)[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#"))
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def corner_values(values_csv, row, held=""):
    """Value of a row at each locked corner, from the run's spec/values.csv, with held naming a
    setting that the row holds at every corner (vdd=1.62 for gain_low_supply)."""
    found = {}
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(handle):
            corner, _, setting = line["where"].partition(" ")
            if line["row"] == row and setting == held and corner in CORNERS:
                found[corner] = float(line["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        at = f" at {held}" if held else ""
        raise ResultsError(f"{values_csv}: no value of {row}{at} at {', '.join(missing)}")
    return found


def printed_values(spec_folder, bench, figure):
    """A figure that a testbench printed at each locked corner, from its post.log in the run."""
    found = {}
    for corner in CORNERS:
        log = spec_folder / bench / corner / "post.log"
        if not log.is_file():
            raise ResultsError(f"{log}: missing")
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() == figure:
                found[corner] = float(value)
        if corner not in found:
            raise ResultsError(f"{log}: no {figure}")
    return found


def channel_values(spec_folder, bench, figure, where):
    """The values that a testbench printed for a figure in one run, I channel first."""
    folder = spec_folder / bench / where
    for name in ("post.log", "command.log", "run.log"):
        found = []
        log = folder / name
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            key, separator, value = line.partition(" = ")
            if separator and key.strip() == figure:
                found.append(float(value.split()[0]))
        if found:
            if len(found) != 2:
                raise ResultsError(f"{log}: {len(found)} values of {figure}, expected one a channel")
            return found
    raise ResultsError(f"{folder}: no {figure} printed")


def sample_values(spec_folder, bench, figure, corner="tt"):
    """A figure that a testbench printed once in each mismatch sample at a corner, by sample."""
    folder = spec_folder / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        match = pattern.fullmatch(run.name)
        if not match:
            continue
        log = run / "post.log"
        values = [float(line.partition(" = ")[2]) for line in (log.read_text().splitlines() if log.is_file() else [])
                  if line.partition(" = ")[0].strip() == figure]
        if len(values) != 1:
            raise ResultsError(f"{log}: {len(values)} values of {figure}, expected one")
        found[int(match.group(1))] = values[0]
    if not found:
        raise ResultsError(f"{folder}: no mismatch samples at {corner}")
    return dict(sorted(found.items()))


# TABLES

def table(report, date, figures, bench_views, pending=frozenset(), config="signoff/coqara.toml"):
    lines = [
        f"From the whole `signoff run {config}` of {date} (signoff {report['version']}), "
        f"verdict SIGNOFF {report['verdict']}. Each figure names the netlist it comes from.",
        "",
        "| Row | Worst figure | Limit | Where | Status |",
        "|---|---|---|---|---|",
    ]
    for row in rows(report):
        view = view_of(bench_views, figures.get(row["row"], ""))
        if row["row"] in pending:
            row["status"] = "open, in signoff/pending"
        elif row["stretch"]:
            row["status"] = "stretch, " + row["status"].replace(" on the schematic", "")
        if row["worst"]:
            if view is None:
                raise ResultsError(f"row {row['row']} has a figure but no known testbench")
            worst = f"{row['worst']} ({view})"
        else:
            worst = row["detail"]
        lines.append(f"| {row['row']} | {worst} | {row['limit']} | {row['where']} | {row['status']} |")
    return "\n".join(lines)


def channel_table(spec_folder, bench_views, area, core_report):
    """Each channel's figures at each corner, from the runs of the whole run."""
    view = bench_views.get("conversion_iq", "schematic")
    gains = {corner: channel_values(spec_folder, "conversion_iq", "gain_db", corner) for corner in CORNERS}
    low = {corner: channel_values(spec_folder, "conversion_iq", "gain_db", f"{corner}_vdd_1.62")
           for corner in CORNERS}
    p1db = {corner: channel_values(spec_folder, "compression_iq", "p1db_mv", corner) for corner in CORNERS}
    isolation = {corner: channel_values(spec_folder, "conversion_iq", "lo_if_isolation_db", corner)
                 for corner in CORNERS}
    lines = [
        f"The drawn I/Q core takes {area:,.0f} um2. Its own run, `signoff run signoff/core_iq.toml`, "
        f"ended SIGNOFF {core_report['verdict']}. Each channel at each corner from the same whole run "
        f"({view} core, I / Q):",
        "",
        "| Corner | Gain | Gain at 1.62 V | P1dB | LO-IF isolation |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {gains[corner][0]:.2f} / {gains[corner][1]:.2f} dB | "
                     f"{low[corner][0]:.2f} / {low[corner][1]:.2f} dB | "
                     f"{p1db[corner][0]:.1f} / {p1db[corner][1]:.1f} mV | "
                     f"{isolation[corner][0]:.1f} / {isolation[corner][1]:.1f} dB |")
    return "\n".join(lines)


def extraction_table(extracted, schematic, low_supply, transfer, area, core_report, mixer_report):
    mixer_area = mixer_report["figures"]["mixer.area_um2"]
    lines = [
        f"The drawn core takes {area:,.0f} um2 and the assembled mixer {mixer_area:,.0f} um2. Their own "
        f"runs, `signoff run signoff/core.toml` and `signoff run signoff/mixer.toml`, ended SIGNOFF "
        f"{core_report['verdict']} and SIGNOFF {mixer_report['verdict']}. The conversion gain at each "
        "corner from the same whole run, with the core opened into its schematic sub-blocks (beside "
        "the drawn bias network and buffer), on the extracted mixer and on the extracted mixer at "
        "1.62 V, and the transfer from the RF source's available voltage to the gates at 2.44 GHz "
        "that the conversion testbench prints:",
        "",
        "| Corner | Schematic core | Extracted mixer | Extraction loss | Extracted mixer at 1.62 V | RF source to gates |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {schematic[corner]:.2f} dB | {extracted[corner]:.2f} dB | "
                     f"{schematic[corner] - extracted[corner]:.2f} dB | {low_supply[corner]:.2f} dB | "
                     f"{transfer[corner]:.2f} dB |")
    return "\n".join(lines)


# RECORDS FOR THE DATASHEET

def write_records(folder, report, date, config, bench_views, values_csv, pending=frozenset()):
    """The run's rows and per-corner values, each tagged with its netlist, for make datasheet."""
    rows_by_name = spec_rows(config)
    figures = {name: row["figure"] for name, row in rows_by_name.items()}
    run = f"signoff run {config}, {date}, signoff {report['version']}, SIGNOFF {report['verdict']}"
    header = [f"# Generated by python3 -m coqara.results from the whole run's report; do not edit by hand.",
              f"# run: {run}"]
    folder.mkdir(parents=True, exist_ok=True)

    lines = []
    abouts = []
    for row in rows(report):
        view = view_of(bench_views, figures.get(row["row"], "")) or ""
        status = "open, in signoff/pending" if row["row"] in pending else row["status"]
        worst, _, unit = row["worst"].partition(" ")
        lines.append([row["row"], worst, unit or rows_by_name.get(row["row"], {}).get("unit", ""),
                      row["limit"], row["where"], status.replace(" on the schematic", ""), view,
                      "yes" if row["stretch"] else "no"])
        about = rows_by_name.get(row["row"], {}).get("about", "")
        abouts.append(f"# about: {row['row']}: {' '.join(about.split())}")
    _write_csv(folder / "run_rows.csv", header + abouts,
               ["row", "worst", "unit", "limit", "where", "status", "netlist", "stretch"], lines)

    values = []
    with open(values_csv, newline="") as handle:
        for line in csv.DictReader(handle):
            view = view_of(bench_views, figures.get(line["row"], ""))
            if view is None:
                raise ResultsError(f"{values_csv}: row {line['row']} has no known testbench")
            values.append([line["row"], line["where"], line["value"], line["unit"], view])
    _write_csv(folder / "run_values.csv", header, ["row", "where", "value", "unit", "netlist"], values)


def _write_csv(path, comments, columns, lines):
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(comments) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(lines)


# ENTRY POINT

def quadrature_records(folder, spec_folder, date, report, config):
    """The image rejection and the I/Q errors at each corner and in each mismatch sample at tt."""
    run = f"signoff run {config}, {date}, signoff {report['version']}, SIGNOFF {report['verdict']}"
    header = ["# Generated by python3 -m coqara.results --pair from the whole run; do not edit by hand.",
              f"# run: {run}"]
    figures = ("image_rejection_db", "iq_gain_error_db", "iq_phase_error_deg")
    lines = []
    for corner in CORNERS:
        lines.append([corner, ""] + [_single(spec_folder, "conversion_iq", figure, corner) for figure in figures])
    by_figure = {figure: sample_values(spec_folder, "conversion_iq", figure) for figure in figures}
    for sample in by_figure[figures[0]]:
        lines.append(["tt", sample] + [by_figure[figure][sample] for figure in figures])
    _write_csv(folder / "quadrature.csv", header, ["corner", "sample", *figures], lines)


def operating_records(folder, spec_folder, date, report, config):
    """The IF outputs' DC level, the power and the supply current of each block at each corner."""
    run = f"signoff run {config}, {date}, signoff {report['version']}, SIGNOFF {report['verdict']}"
    header = ["# Generated by python3 -m coqara.results from the whole run; do not edit by hand.",
              f"# run: {run}",
              "# if_dc_v and power_mw: conversion on the extracted mixer; supply_*: share_schematic, the core opened",
              "# into its schematic sub-blocks beside the extracted bias network and buffer"]
    conversion = ("if_dc_v", "power_mw")
    branches = ("supply_total_ma", "supply_gm_ma", "supply_load_ma", "supply_buffer_ma", "supply_bias_ma",
                "supply_reference_ma")
    lines = []
    for corner in CORNERS:
        lines.append([corner] + [printed(spec_folder, "conversion", figure, corner) for figure in conversion]
                     + [printed(spec_folder, "share_schematic", figure, corner) for figure in branches])
    _write_csv(folder / "operating_point.csv", header, ["corner", *conversion, *branches], lines)


INPUT_FIGURES = ("p1db_mv", "p1db_dbm", "iip3_dbm", "iip3_gate_mv", "im3_slope", "iip3_model_dbm", "iip3_error_db",
                 "rf_reflection_db", "rf_reflection_2440mhz_db", "rf_transfer_2440mhz_db")


def input_records(folder, spec_folder, date, report, config):
    """The receiver's view of rf_in at each corner from the compression testbench: the figures, and
    the transfer and reflection curves that it wrote."""
    run = f"signoff run {config}, {date}, signoff {report['version']}, SIGNOFF {report['verdict']}"
    header = ["# Generated by python3 -m coqara.results from the whole run's compression testbench; "
              "do not edit by hand.", f"# run: {run}",
              "# extracted mixer, and the fitted model for iip3_model_dbm and iip3_error_db"]
    lines = [[corner] + [printed(spec_folder, "compression", figure, corner) for figure in INPUT_FIGURES]
             for corner in CORNERS]
    _write_csv(folder / "input.csv", header, ["corner", *INPUT_FIGURES], lines)

    curves = []
    for corner in CORNERS:
        path = spec_folder / "compression" / corner / "rf_input.csv"
        if not path.is_file():
            raise ResultsError(f"{path}: missing")
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise ResultsError(f"{path}: no points")
        curves += [[corner, row["frequency_hz"], row["transfer_db"], row["reflection_db"]] for row in rows]
    _write_csv(folder / "rf_input.csv", header[:2] + ["# extracted mixer, LO source at rest"],
               ["corner", "f_hz", "transfer_db", "reflection_db"], curves)


def printed(spec_folder, bench, figure, where):
    """The one value of a figure that a run printed, from its post-processing, command or ngspice log."""
    folder = spec_folder / bench / where
    for name in ("post.log", "command.log", "run.log"):
        log = folder / name
        values = [float(value.split()[0]) for key, separator, value
                  in (line.partition(" = ") for line in (log.read_text().splitlines() if log.is_file() else []))
                  if separator and key.strip() == figure]
        if len(values) > 1:
            raise ResultsError(f"{log}: {len(values)} values of {figure}, expected one")
        if values:
            return values[0]
    raise ResultsError(f"{folder}: no {figure} printed")


def _single(spec_folder, bench, figure, where):
    log = spec_folder / bench / where / "post.log"
    values = [float(line.partition(" = ")[2]) for line in (log.read_text().splitlines() if log.is_file() else [])
              if line.partition(" = ")[0].strip() == figure]
    if len(values) != 1:
        raise ResultsError(f"{log}: {len(values)} values of {figure}, expected one")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqara.results")
    parser.add_argument("report", type=Path)
    parser.add_argument("--pair", action="store_true",
                        help="the I/Q pair's run: its own configuration, core report and README table")
    parser.add_argument("--core-report", type=Path)
    parser.add_argument("--mixer-report", type=Path, default=Path("build/signoff/mixer/report.json"))
    parser.add_argument("--config", type=Path)
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--records", type=Path, help="also write the run's records here")
    options = parser.parse_args(argv)
    core = "core_iq" if options.pair else "core"
    options.core_report = options.core_report or Path(f"build/signoff/{core}/report.json")
    options.config = options.config or Path("signoff/coqara_iq.toml" if options.pair else "signoff/coqara.toml")
    start, end = (PAIR_START, PAIR_END) if options.pair else (START, END)
    try:
        report = json.loads(options.report.read_text())
        core_report = json.loads(options.core_report.read_text())
        date = datetime.date.fromtimestamp(options.report.stat().st_mtime).isoformat()
        values = options.report.parent / "spec" / "values.csv"
        bench_views = views(options.config)
        text = options.readme.read_text()
        if start not in text or end not in text:
            raise ResultsError(f"{options.readme} has no results markers {start}")
        head, rest = text.split(start, 1)
        tail = rest.split(end, 1)[1]
        rows_table = table(report, date, specs(options.config), bench_views, pending_rows(options.pending),
                           str(options.config))
        if options.pair:
            area = core_report["figures"]["mixer_core_iq.area_um2"]
            body = "\n\n".join([rows_table, channel_table(values.parent, bench_views, area, core_report)])
        else:
            area = core_report["figures"]["mixer_core.area_um2"]
            body = "\n\n".join([
                rows_table,
                extraction_table(corner_values(values, "gain"), corner_values(values, "gain_schematic"),
                                 corner_values(values, "gain_low_supply", "vdd=1.62"),
                                 printed_values(values.parent, "conversion", "gate_transfer_db"),
                                 area, core_report, json.loads(options.mixer_report.read_text())),
            ])
        options.readme.write_text(f"{head}{start}\n{body}\n{end}{tail}")
        if options.records:
            write_records(options.records, report, date, options.config, bench_views, values,
                          pending_rows(options.pending))
            if options.pair:
                quadrature_records(options.records, values.parent, date, report, options.config)
            else:
                operating_records(options.records, values.parent, date, report, options.config)
                input_records(options.records, values.parent, date, report, options.config)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError, ResultsError) as error:
        print(f"coqara.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
