import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from coqara import lo_power, measure, model, raw
from coqara.lo_power import LO_DBM, emf_of
from coqara.tone import tone

F_IF = 100e6
BAND = (2.400e9, 2.410e9, 2.420e9, 2.430e9, 2.440e9, 2.450e9, 2.460e9, 2.470e9, 2.480e9, 2.4835e9)
BLOCKERS = (2.48e9, 2.55e9)
BLOCKER_EMF = (0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.13, 0.17, 0.22, 0.3)
RF_EMF = 2.5e-3
# The model's compression at the RF source EMF of the landed testbench's ten levels, closer than the
# compression testbench's six at small signal
MODEL_LEVELS = (2.5e-3, 8e-3, 14e-3, 20e-3, 26e-3, 32e-3, 40e-3, 50e-3, 65e-3, 85e-3)
SETTLE = 100e-9
WINDOW = 200e-9
SOURCE = 50.0

UNITS = {
    "idd": "A", "v_iref": "V", "vcm_rf_dc": "V", "vcm_lo_dc": "V", "v_ifc": "V", "v_out": "V",
    "i_sink": "A", "g_rf": "S", "c_rf": "F", "g_lo": "S", "c_lo": "F", "g_ft": "S", "c_ft": "F",
    "v_k": "V", "gm": "S", "share": "", "isat": "A", "r_l0": "ohm", "c_l": "F", "g_n": "S",
    "tau": "s", "v_x": "V", "c_x": "F", "i_l": "A", "v_l": "V", "r_out": "ohm", "c_out": "F",
    "a_buf": "V/V", "gain_error_db": "dB", "p1db_error_db": "dB", "gain_model_db": "dB",
    "gain_transistors_db": "dB", "p1db_model_mv": "mV", "p1db_transistors_mv": "mV",
}
# Figures kept from the model testbench and from the compression testbench
MODEL_FIGURES = ("gain_model_db", "gain_transistors_db", "gain_error_db")
COMPRESSION_FIGURES = {"p1db_model_mv": "p1db_model_mv", "p1db_transistors_mv": "p1db_mv",
                       "p1db_error_db": "p1db_error_db"}
BENCH_FIGURES = MODEL_FIGURES + tuple(COMPRESSION_FIGURES)
# The testbenches that make sweeps runs at each corner
FIT_BENCHES = ("compression", "model", "lo_power")


class SweepError(Exception):
    pass


def available_dbm(emf):
    """Available power of a source of this peak EMF into 50 ohm."""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE) / 1e-3)


def corners(config):
    data = tomllib.loads(Path(config).read_text())
    found = {}
    if "include" in data:
        found |= corners(data["include"])
    found |= {corner["name"]: corner for corner in data.get("corner", [])}
    return found


def _date():
    return datetime.date.today().isoformat()


def _signoff_version():
    result = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) < 2:
        raise SweepError("signoff --version gave no version")
    return words[1]


# FIT AT ONE CORNER

def _sim(config, bench, corner):
    """One testbench at one corner through signoff sim; its run folder, or the reason it failed."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    folder = Path("build") / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner
    return folder, result.stdout + result.stderr, result.returncode


def fit(corner, config, out):
    """The compression, model and LO-power testbenches at one corner side by side, and their
    results kept in out/CORNER."""
    place = out / corner
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    done = {}
    threads = [threading.Thread(target=lambda bench=bench: done.__setitem__(bench, _sim(config, bench, corner)))
               for bench in FIT_BENCHES]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for bench in FIT_BENCHES:
        (place / f"{bench}_sim.log").write_text(done[bench][1])
        if done[bench][2] != 0:
            raise SweepError(f"signoff sim {config} {bench} --corner {corner} failed, see {place / f'{bench}_sim.log'}")
    run = (f"signoff sim {config} compression, model and lo_power --corner {corner}, {_date()}, "
           f"signoff {_signoff_version()}")
    return collect({bench: done[bench][0] for bench in FIT_BENCHES}, place, run)


def _figures_of(folder, bench, names):
    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"{log}: no output of the {bench} testbench")
    figures = dict(measure_lines(log.read_text()))
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"{log}: the {bench} testbench printed no {', '.join(missing)}")
    return figures


def collect(folders, place, run):
    """Keep the card, the figures and the records of the testbenches of one corner."""
    compression = _figures_of(folders["compression"], "compression", COMPRESSION_FIGURES.values())
    gain = _figures_of(folders["model"], "model", MODEL_FIGURES)
    transistors = _figures_of(folders["lo_power"], "lo_power",
                              [f"{lo_power.name_of(dbm)}_{key}" for dbm in LO_DBM
                               for key in ("gain_db", "lo_if_isolation_db")])
    figures = {name: gain[name] for name in MODEL_FIGURES}
    figures |= {name: compression[source] for name, source in COMPRESSION_FIGURES.items()}

    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(folders["compression"] / "coqara_fit.model", place / "coqara_fit.model")
    shutil.copy(folders["compression"] / "fit_load" / "load_ac.raw", place / "load_ac.raw")
    for bench, folder in folders.items():
        shutil.copy(folder / "command.log", place / f"{bench}.log")
    target = place / "compression_extracted"
    target.mkdir(exist_ok=True)
    for source in folders["compression"].glob("transistor_*"):
        shutil.copy(source / "compression.raw", target / f"compression_{source.name.split('_')[1]}.raw")
    (place / "lo_power.csv").write_text("lo_dbm,gain_db,lo_if_isolation_db\n" + "".join(
        f"{dbm},{transistors[f'{lo_power.name_of(dbm)}_gain_db']!r},"
        f"{transistors[f'{lo_power.name_of(dbm)}_lo_if_isolation_db']!r}\n" for dbm in LO_DBM))
    (place / "run.txt").write_text(run + "\n")
    (place / "figures.csv").write_text("".join(f"{name},{value!r}\n" for name, value in figures.items()))
    return figures


def measure_lines(text):
    for match in model.FIGURE.finditer(text):
        yield match.group(1), float(match.group(2))


def card_parameters(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\+\s*(\w+)=(\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SweepError("model card holds no parameter")
    return found


# SWEEP DECK

def points():
    """Every sweep point as (record, key, parameters)."""
    found = []
    for f_rf in BAND:
        found.append(("band", f_rf, {"f_rf": f_rf, "f_lo": f_rf - F_IF}))
    for dbm in LO_DBM:
        found.append(("lo_power", dbm, {"a_lo": emf_of(dbm)}))
    for level in MODEL_LEVELS:
        found.append(("compression", level, {"a_rf": level}))
    for blocker in BLOCKERS:
        found.append(("desense", (blocker, 0.0), {"f_bl": blocker, "a_bl": 0.0}))
        for emf in BLOCKER_EMF:
            found.append(("desense", (blocker, emf), {"f_bl": blocker, "a_bl": emf}))
    return found


def sweep_deck(root, card_path, osdi, vdd, sweep):
    text = (root / "benches" / "model_sweep.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    head = [lines[0], ".control", f"pre_osdi {osdi}", ".endc", f".param vdd={vdd:g}",
            f".include {root / 'spice' / 'balun_rf.spice'}", f".include {root / 'spice' / 'balun_lo.spice'}",
            f".include {root / 'model' / 'coqara_model.spice'}", f".include {card_path}"]
    control = [".control", "set noaskquit", "save v(xdut.rf_p) v(xdut.rf_n) v(load_p) v(load_n)"]
    defaults = {"f_rf": 2.44e9, "f_lo": 2.34e9, "a_rf": RF_EMF, "a_lo": emf_of(0), "f_bl": 2.48e9, "a_bl": 0.0}
    for index, (_, _, values) in enumerate(sweep, start=1):
        for key, value in (defaults | values).items():
            control.append(f"alterparam {key} = {value:.9g}")
        control += ["reset", f"tran 5p {SETTLE + WINDOW:.6g} {0.9 * SETTLE:.6g} 5p",
                    "let rf_p = v(xdut.rf_p)", "let rf_n = v(xdut.rf_n)",
                    f"write sweep_{index}.raw rf_p rf_n load_p load_n"]
    control += [".endc", ".end"]
    return "\n".join(head + body + control) + "\n"


def _whole_tone(time, wave, frequency):
    end = time[-1]
    periods = math.floor(frequency * WINDOW * (1 + 1e-9))
    return tone(time, wave, frequency, end - periods / frequency, end)


def point_figures(path, values):
    plot = raw.read_tran(path)
    time = plot.scale.real
    gate = (plot.find("rf_p") - plot.find("rf_n")).real
    load = (plot.find("load_p") - plot.find("load_n")).real
    f_rf = values.get("f_rf", 2.44e9)
    f_lo = values.get("f_lo", 2.34e9)
    rf = abs(_whole_tone(time, gate, f_rf))
    intermediate = abs(_whole_tone(time, load, f_rf - f_lo))
    if rf == 0 or intermediate == 0:
        raise SweepError(f"{path.name}: no RF at the gates or no IF at the loads")
    figures = {"gain_db": 20 * math.log10(intermediate / rf), "gate_mv": 1e3 * rf}
    leak = max(abs(_whole_tone(time, wave, f_lo)) for wave in
               (plot.find("load_p").real, plot.find("load_n").real, load))
    # Against the LO source's available voltage, half its EMF
    figures["lo_if_isolation_db"] = 20 * math.log10(values.get("a_lo", emf_of(0)) / 2 / leak)
    if values.get("a_bl"):
        figures["blocker_gate_mv"] = 1e3 * abs(_whole_tone(time, gate, values["f_bl"]))
    return figures


def run_corner(root, place, vdd, osdi, results):
    sweep = points()
    try:
        deck = sweep_deck(root, (place / "coqara_fit.model").resolve(), osdi, vdd, sweep)
        work = place / "sweeps"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir()
        model.run(work, "sweep", deck)
        outcome = []
        for index, (record, key, values) in enumerate(sweep, start=1):
            try:
                outcome.append((record, key, values, point_figures(work / f"sweep_{index}.raw", values), "ok"))
            except (SweepError, raw.RawFileError, ValueError) as error:
                outcome.append((record, key, values, {}, f"failed: {error}"))
    except (model.ModelError, OSError) as error:
        outcome = [(record, key, values, {}, f"failed: {' '.join(str(error).split())}")
                   for record, key, values in sweep]
    results[place.name] = outcome


# RECORDS

def _write(path, generator, run_lines, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {generator}; do not edit by hand.\n")
        for line in run_lines:
            handle.write(f"# run: {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def combined_run(runs):
    """One run text for the corners run in turn with the same command, date and version."""
    corners = []
    shapes = set()
    for run in runs:
        match = re.search(r"--corner (\S+),", run)
        if not match:
            return "; ".join(runs)
        corners.append(match.group(1))
        shapes.add(run.replace(match.group(0), "--corner {},"))
    if len(shapes) != 1:
        return "; ".join(runs)
    listed = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    return shapes.pop().format(listed + " in turn")


def _number(value):
    return "" if value is None else f"{value:.6g}"


def fit_records(out, records, corner_names):
    runs = []
    fit_rows = []
    load_rows = []
    compression_rows = []
    for corner in corner_names:
        place = out / corner
        runs.append((place / "run.txt").read_text().strip())
        parameters = card_parameters((place / "coqara_fit.model").read_text())
        figures = {name: float(value) for name, value in
                   (line.split(",") for line in (place / "figures.csv").read_text().splitlines())}
        for name in sorted(parameters):
            fit_rows.append([corner, name, _number(parameters[name]), UNITS.get(name, "")])
        for name in BENCH_FIGURES:
            fit_rows.append([corner, name, _number(figures[name]), UNITS[name]])

        plots = [plot for plot in raw.read(place / "load_ac.raw") if plot.types[0].lower() == "frequency"]
        if len(plots) != 1:
            raise SweepError(f"{place / 'load_ac.raw'}: expected one AC plot")
        impedance = plots[0].find("zd")
        for frequency, value in zip(plots[0].scale.real, impedance):
            load_rows.append([corner, _number(frequency), _number(value.real), _number(value.imag), "ok"])

        paths = sorted((place / "compression_extracted").glob("compression_*.raw"),
                       key=lambda path: int(path.stem.split("_")[1]))
        if not paths:
            raise SweepError(f"{place}: no extracted compression records")
        for path in paths:
            try:
                plot = measure._single_tran(raw.read(path))
                rf, intermediate = measure._conversion_tones(plot, measure.WINDOW)
                compression_rows.append([corner, "extracted", _number(1e3 * abs(rf)),
                                         _number(measure._gain_db(rf, intermediate)), "ok"])
            except (measure.MeasureError, raw.RawFileError, ValueError) as error:
                compression_rows.append([corner, "extracted", "", "", f"failed: {error}"])

    generator = "make sweeps (python3 -m coqara.sweeps run) from the compression and model testbenches at each corner"
    runs = [combined_run(runs)]
    _write(records / "fit.csv", generator, runs, ["corner", "parameter", "value", "unit"], fit_rows)
    _write(records / "load_z.csv", generator, runs, ["corner", "f_hz", "re_z_ohm", "im_z_ohm", "status"], load_rows)
    return runs, compression_rows


def transistor_lo_power(out, corner_names):
    """The extracted transistors' gain and LO-IF isolation at each LO power, as the LO-power
    testbench of each corner printed them."""
    found = {}
    for corner in corner_names:
        lines = (out / corner / "lo_power.csv").read_text().splitlines()[1:]
        found[corner] = [tuple(float(value) for value in line.split(",")) for line in lines]
        if [point[0] for point in found[corner]] != [float(dbm) for dbm in LO_DBM]:
            raise SweepError(f"{out / corner / 'lo_power.csv'}: not the LO powers {LO_DBM}")
    return found


def sweep_records(results, records, runs, transistors=None, compression=()):
    band = []
    lo_power = []
    desense = []
    levels = []
    for corner, points in (transistors or {}).items():
        for dbm, gain, isolation in points:
            lo_power.append([corner, _number(dbm), "extracted", _number(gain), _number(isolation), "ok"])
    for corner, outcome in results.items():
        reference = {}
        for record, key, values, figures, status in outcome:
            if record == "desense" and key[1] == 0.0 and status == "ok":
                reference[key[0]] = figures["gain_db"]
        for record, key, values, figures, status in outcome:
            gain = figures.get("gain_db")
            if record == "band":
                band.append([corner, _number(key), _number(key - F_IF), _number(gain), status])
            elif record == "compression":
                levels.append([corner, "model", _number(figures.get("gate_mv")), _number(gain), status])
            elif record == "lo_power":
                lo_power.append([corner, _number(key), "model", _number(gain),
                                 _number(figures.get("lo_if_isolation_db")), status])
            elif key[1] > 0:
                blocker, emf = key
                if status == "ok" and blocker not in reference:
                    status = "failed: no reference run without the blocker"
                drop = reference[blocker] - gain if status == "ok" else None
                desense.append([corner, _number(blocker), _number(figures.get("blocker_gate_mv")),
                                _number(available_dbm(emf)), _number(gain), _number(drop), status])

    generator = "make sweeps (python3 -m coqara.sweeps run) on the model fitted at each corner"
    lines = [f"python3 -m coqara.sweeps run of {_date()} on the model cards fitted by {run}" for run in runs]
    _write(records / "band.csv", generator, lines, ["corner", "f_rf_hz", "f_lo_hz", "gain_db", "status"], band)
    lo_power.sort(key=lambda row: (list(results).index(row[0]) if row[0] in results else -1, row[2] != "model",
                                   float(row[1])))
    _write(records / "lo_power.csv", generator + ", and the LO-power testbench on the extracted transistors",
           lines, ["corner", "lo_dbm", "netlist", "gain_db", "lo_if_isolation_db", "status"], lo_power)
    _write(records / "compression.csv", generator + ", beside the compression testbench's levels of the extracted "
           "transistors", lines, ["corner", "netlist", "level_mv", "gain_db", "status"], levels + list(compression))
    _write(records / "desense.csv", generator, lines,
           ["corner", "blocker_hz", "blocker_gate_mv", "blocker_dbm", "wanted_gain_db", "desense_db", "status"], desense)
    return sum(1 for outcome in results.values() for item in outcome if item[4] != "ok")


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqara.sweeps")
    parser.add_argument("step", choices=("fit", "run"))
    parser.add_argument("--corner", action="append", help="corner to fit or sweep (default: every locked corner)")
    parser.add_argument("--config", type=Path, default=Path("signoff/coqara.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/model"))
    parser.add_argument("--records", type=Path, default=Path("doc/records"))
    options = parser.parse_args(argv)
    root = Path.cwd()
    try:
        known = corners(options.config)
        names = options.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise SweepError(f"no corner {', '.join(unknown)} in {options.config}")
        if options.step == "fit":
            for name in names:
                figures = fit(name, options.config, options.out)
                print(f"{name}: gain_error_db = {figures['gain_error_db']:.3f}, "
                      f"p1db_error_db = {figures['p1db_error_db']:.3f}")
            return 0

        missing = [name for name in names if not (options.out / name / "coqara_fit.model").is_file()]
        if missing:
            raise SweepError(f"no fitted model at {', '.join(missing)}; run make model CORNER=... first")
        osdi = model.compile_model(root, (options.out / "coqara.osdi").resolve())
        runs, compression = fit_records(options.out, options.records, names)
        results = {}
        threads = [threading.Thread(target=run_corner,
                                    args=(root, options.out / name, known[name]["vdd"], osdi, results))
                   for name in names]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        results = {name: results[name] for name in names}
        failed = sweep_records(results, options.records, runs, transistor_lo_power(options.out, names), compression)
    except (SweepError, model.ModelError, raw.RawFileError, measure.MeasureError, OSError, KeyError) as error:
        print(f"coqara.sweeps: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    if failed:
        print(f"coqara.sweeps: {failed} sweep points failed, recorded with their reason", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
