import argparse
import csv
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from coqara.tone import compression_point

CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = ("extracted", "schematic", "model")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
NETLIST_STYLES = {"extracted": "-", "schematic": ":", "model": "--"}
SIZE = (6.4, 4.0)
DPI = 100
DROP_DB = 1.0
# Largest gain difference between the model and the transistors at which the datasheet gives the
# model's LO-power figures
LO_POWER_AGREEMENT_DB = 0.2

MODEL_FIGURES = ("gain_model_db", "gain_transistors_db", "gain_error_db",
                 "p1db_model_mv", "p1db_transistors_mv", "p1db_error_db")

# Columns of each record and the ones that hold numbers
RECORDS = {
    "run_rows.csv": (("row", "worst", "unit", "limit", "where", "status", "netlist", "stretch"),
                     ("worst",)),
    "run_values.csv": (("row", "where", "value", "unit", "netlist"), ("value",)),
    "band.csv": (("corner", "f_rf_hz", "f_lo_hz", "gain_db", "status"),
                 ("f_rf_hz", "f_lo_hz", "gain_db")),
    "lo_power.csv": (("corner", "lo_dbm", "netlist", "gain_db", "lo_if_isolation_db", "status"),
                     ("lo_dbm", "gain_db", "lo_if_isolation_db")),
    "desense.csv": (("corner", "blocker_hz", "blocker_gate_mv", "blocker_dbm", "wanted_gain_db",
                     "desense_db", "status"),
                    ("blocker_hz", "blocker_gate_mv", "blocker_dbm", "wanted_gain_db", "desense_db")),
    "compression.csv": (("corner", "netlist", "level_mv", "gain_db", "status"), ("level_mv", "gain_db")),
    "load_z.csv": (("corner", "f_hz", "re_z_ohm", "im_z_ohm", "status"), ("f_hz", "re_z_ohm", "im_z_ohm")),
    "fit.csv": (("corner", "parameter", "value", "unit"), ("value",)),
    "pins.csv": (("pin", "layer", "x0_um", "y0_um", "x1_um", "y1_um"), ("x0_um", "y0_um", "x1_um", "y1_um")),
    "operating_point.csv": (("corner", "if_dc_v", "power_mw", "supply_total_ma", "supply_gm_ma", "supply_load_ma",
                             "supply_buffer_ma", "supply_bias_ma", "supply_reference_ma"),
                            ("if_dc_v", "power_mw", "supply_total_ma", "supply_gm_ma", "supply_load_ma",
                             "supply_buffer_ma", "supply_bias_ma", "supply_reference_ma")),
    "input.csv": (("corner", "p1db_mv", "p1db_dbm", "iip3_dbm", "iip3_gate_mv", "im3_slope", "iip3_model_dbm",
                   "iip3_error_db", "rf_reflection_db", "rf_reflection_2440mhz_db", "rf_transfer_2440mhz_db"),
                  ("p1db_mv", "p1db_dbm", "iip3_dbm", "iip3_gate_mv", "im3_slope", "iip3_model_dbm",
                   "iip3_error_db", "rf_reflection_db", "rf_reflection_2440mhz_db", "rf_transfer_2440mhz_db")),
    "rf_input.csv": (("corner", "f_hz", "transfer_db", "reflection_db"), ("f_hz", "transfer_db", "reflection_db")),
    "iq/run_rows.csv": (("row", "worst", "unit", "limit", "where", "status", "netlist", "stretch"),
                        ("worst",)),
    "iq/quadrature.csv": (("corner", "sample", "image_rejection_db", "iq_gain_error_db", "iq_phase_error_deg"),
                          ("image_rejection_db", "iq_gain_error_db", "iq_phase_error_deg")),
}
IMAGE_REJECTION_LIMIT_DB = 30

# Sweep coordinates that identify a failed point
POINTS = {
    "band.csv": (("f_rf_hz", "RF"),),
    "lo_power.csv": (("netlist", None), ("lo_dbm", "LO")),
    "desense.csv": (("blocker_hz", "blocker"), ("blocker_gate_mv", "level")),
    "compression.csv": (("netlist", None), ("level_mv", "level")),
    "load_z.csv": (("f_hz", "f"),),
}


class DatasheetError(Exception):
    pass


@dataclass
class Record:
    name: str
    run: str
    rows: list
    about: dict = field(default_factory=dict)

    def ok(self):
        return [row for row in self.rows if row["status"] == "ok"]

    def failed(self):
        return [row for row in self.rows if row["status"] != "ok"]


# RECORDS

def read_record(folder, name):
    columns, numbers = RECORDS[name]
    path = Path(folder) / name
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")

    runs = []
    about = {}
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            comment = stripped[1:].strip()
            if comment.startswith("run:"):
                runs.append(comment[4:].strip())
            elif comment.startswith("about:"):
                row, _, description = comment[6:].partition(":")
                about[row.strip()] = description.strip()
            continue
        lines.append((number, text))
    if not runs:
        raise DatasheetError(f"{path}: no '# run:' line names the run that made it")
    if not lines:
        raise DatasheetError(f"{path}: no header line")

    parsed = csv.reader([text for _, text in lines])
    header = [column.strip() for column in next(parsed)]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for (number, _), fields in zip(lines[1:], parsed):
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields under {len(header)} columns")
        row = {column: value.strip() for column, value in zip(header, fields)}
        row.setdefault("status", "ok")
        row["line"] = number
        for column in numbers:
            row[column] = _number(row[column], row["status"], f"{path} line {number}", column)
        if "netlist" in row and row["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: unknown netlist {row['netlist']!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: the record is empty")
    return Record(name, "; ".join(runs), rows, about)


def _number(text, status, where, column):
    # Failed points and open rows may leave their figures empty, but never garbled.
    if not text:
        if status in ("ok", "met"):
            raise DatasheetError(f"{where}: {column} is empty")
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {column} {text!r} is not a finite number")
    return value


def read_records(folder):
    records = {name: read_record(folder, name) for name in RECORDS}
    for name in ("band.csv", "lo_power.csv", "desense.csv", "compression.csv", "load_z.csv"):
        if not records[name].ok():
            raise DatasheetError(f"{Path(folder) / name}: every point failed")
    return records


def corner_order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def series(record, group, columns):
    """Ok points of a record as one array per group, rows in the order of columns, sorted on the first."""
    found = {}
    for row in record.ok():
        key = tuple(row[column] for column in group)
        found.setdefault(key, []).append(tuple(row[column] for column in columns))
    ordered = sorted(found, key=lambda key: (corner_order(key[0]), key[1:]))
    return {key: np.array(sorted(found[key])).T for key in ordered}


# ONE DB POINTS

@dataclass
class OneDb:
    level: float  # mV, or the largest level when the sweep stops short
    dbm: float | None
    state: str  # at, beyond or below


def one_db_point(levels, losses, dbm=None, drop=DROP_DB):
    """Level where the loss first reaches drop, linear in level between the two points around it."""
    for index, loss in enumerate(losses):
        if loss < drop:
            continue
        if index == 0:
            return OneDb(levels[0], None if dbm is None else dbm[0], "below")
        fraction = (drop - losses[index - 1]) / (loss - losses[index - 1])
        level = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
        power = None if dbm is None else dbm[index - 1] + fraction * (dbm[index] - dbm[index - 1])
        return OneDb(level, power, "at")
    return OneDb(levels[-1], None, "beyond")


def desense_points(record):
    points = {}
    for key, (levels, desense, dbm) in series(
            record, ("corner", "blocker_hz"), ("blocker_gate_mv", "desense_db", "blocker_dbm")).items():
        points[key] = one_db_point(levels, desense, dbm)
    return points


def compression_points(record):
    """1 dB compression by the same rule as the compression testbench, linear in log(level)."""
    points = {}
    for key, (levels, gains) in series(record, ("corner", "netlist"), ("level_mv", "gain_db")).items():
        try:
            level, _ = compression_point(levels, gains, DROP_DB)
            points[key] = (gains[0], OneDb(level, None, "at"))
        except ValueError:
            points[key] = (gains[0], OneDb(levels[-1], None, "beyond"))
    return points


# FORMATTING

def quantity(value, unit=""):
    if value is None:
        return ""
    text = f"{value:.2f}" if unit in ("dB", "dBm") else f"{value:.4g}"
    return f"{text} {unit}".strip()


def frequency(hertz):
    if hertz is None:
        return ""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(hertz) >= scale:
            return f"{hertz / scale:.4g} {unit}"
    return f"{hertz:.4g} Hz"


def level_text(point, dbm=False):
    if point.state == "beyond":
        return f"beyond {point.level:.4g} mV"
    if point.state == "below":
        return f"at or below {point.level:.4g} mV"
    if dbm:
        return f"{point.level:.4g} mV, {point.dbm:.2f} dBm"
    return f"{point.level:.4g} mV"


def run_text(record):
    return "`" + record.run.replace("`", "'") + "`"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def image(text, path, base):
    return f"![{text}]({Path(os.path.relpath(path, base)).as_posix()})"


# PLOTS

def _figure(rows=1):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, format="png")


def plot_gain_corner(values, path):
    corners = sorted({corner for (_, _), data in values.items() for corner in data}, key=corner_order)
    figure, (axis,) = _figure()
    step = 0.3 / len(values)
    for index, ((row, netlist), data) in enumerate(values.items()):
        positions = [corners.index(corner) + (index - (len(values) - 1) / 2) * step for corner in data]
        axis.plot(positions, list(data.values()), "o", markersize=8, label=f"{row} ({netlist})")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.grid(axis="y", alpha=0.3)
    axis.set_xlabel("Corner")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Conversion gain per corner")
    axis.legend()
    _save(figure, path)


def plot_band(curves, path):
    figure, (axis,) = _figure()
    for (corner,), (f_rf, gain) in curves.items():
        axis.plot(f_rf / 1e9, gain, "o-", color=COLOURS.get(corner), label=f"{corner}, model")
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Gain across the band")
    axis.legend()
    _save(figure, path)


def plot_lo_power(curves, path):
    figure, (gain_axis, isolation_axis) = _figure(2)
    for (corner, netlist), (lo_dbm, gain, isolation) in curves.items():
        style = NETLIST_STYLES.get(netlist, "-")
        gain_axis.plot(lo_dbm, gain, "o" + style, color=COLOURS.get(corner), label=f"{corner}, {netlist}")
        isolation_axis.plot(lo_dbm, isolation, "o" + style, color=COLOURS.get(corner))
    gain_axis.set_ylabel("Gain (dB)")
    isolation_axis.set_ylabel("LO-IF isolation (dB)")
    isolation_axis.set_xlabel("LO power available from 50 ohm (dBm)")
    gain_axis.set_title("Gain and isolation against LO power")
    gain_axis.legend(fontsize="small", ncol=2)
    _save(figure, path)


def plot_desense(curves, path):
    figure, (axis,) = _figure()
    blockers = sorted({blocker for _, blocker in curves})
    styles = ("o-", "s--", "^:", "d-.")
    for (corner, blocker), (level, desense, _) in curves.items():
        style = styles[blockers.index(blocker) % len(styles)]
        axis.plot(level, desense, style, color=COLOURS.get(corner),
                  label=f"{corner}, {frequency(blocker)} blocker, model")
    axis.axhline(DROP_DB, color="grey", linewidth=0.8)
    axis.set_xlabel("Blocker at the gates (mV peak differential)")
    axis.set_ylabel("Desense of the wanted tone (dB)")
    axis.set_title("Blocker desense")
    axis.legend(fontsize="small")
    _save(figure, path)


def plot_compression(curves, path):
    figure, (axis,) = _figure()
    for (corner, netlist), (level, gain) in curves.items():
        axis.plot(level, gain, "o" + NETLIST_STYLES[netlist], color=COLOURS.get(corner),
                  label=f"{corner}, {netlist}")
    axis.set_xscale("log")
    axis.set_xlabel("RF at the gates (mV peak differential)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Compression")
    axis.legend(fontsize="small")
    _save(figure, path)


def plot_load_z(curves, path):
    figure, (axis,) = _figure()
    for (corner,), (f_hz, re_z) in curves.items():
        axis.plot(f_hz, re_z, "o-", color=COLOURS.get(corner), label=f"{corner}, extracted")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Re Z at the IF node (ohm)")
    axis.set_title("IF-node impedance, quad static")
    axis.legend()
    _save(figure, path)


# DATASHEET SECTIONS

DESIGN = """# coqara datasheet

coqara is a folded double-balanced downconversion mixer for the receiver of a low-power 2.4 GHz
radio, built on SKY130 at the transistor level. A complementary current-reuse gm stage, an NMOS
pair and a PMOS pair driven by the same RF, is AC-coupled through MIM capacitors into an NMOS
switching quad that has its own current sources, and each stage is biased alone. Each side of the
IF is loaded by a res_high_po resistor in parallel with a PMOS pair whose gates are cross-coupled
through capacitors. The pair raises the load at the IF and leaves it unchanged at DC. NMOS source
followers buffer the IF outputs, and lumped baluns feed the RF and LO ports.

RF from 2.400 to 2.4835 GHz is mixed with a low-side LO 100 MHz below it, to a 100 MHz IF.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input from a 50 ohm source, through balun_rf |
| lo_in | input | LO input, 0 dBm available from 50 ohm, through balun_lo |
| if_p, if_n | output | Differential 100 MHz IF from the source followers, DC-coupled |
| iref | input | Bias reference, takes 100 uA from vdd |
| en | input | Enable, asserted high. Every bias branch is off while en is low |
| vdd | supply | 1.8 V nominal |
| vss | supply | Ground |

The IF output does not settle within 200 ns of en at every corner. Its DC level follows the gm-stage
servo, which settles within servo_start, and then the IF load's coupling capacitor.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| RF source | 50 ohm |
| LO | 0 dBm available from 50 ohm, 100 MHz below RF |
| IF load | each output AC-coupled into 1 kohm in parallel with 1 pF |

We sign off at three corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |"""

def plot_image_rejection(points, path):
    samples, corners = points
    figure, (axis,) = _figure()
    axis.plot([sample for sample, _ in samples], [value for _, value in samples], "o", markersize=8,
              label="tt, mismatch samples")
    for corner, value in corners:
        axis.axhline(value, linestyle=":", color=COLOURS.get(corner, "grey"), label=f"{corner}, no mismatch")
    axis.axhline(IMAGE_REJECTION_LIMIT_DB, color="black", label="limit of the image-rejection rows")
    axis.set_xticks([sample for sample, _ in samples])
    axis.grid(axis="y", alpha=0.3)
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Image rejection (dB)")
    axis.set_title("Image rejection of an ideal IF combiner")
    axis.legend(fontsize="small")
    _save(figure, path)


NETLIST_NOTE = (
    "A figure tagged extracted comes from the whole mixer with the core extracted from its layout, "
    "one tagged schematic from a testbench that opens the core into its schematic sub-blocks, and "
    "one tagged model from the behavioural model's testbench."
)

NOISE_NOTE = (
    "The noise figure is an estimate from `.noise` with the quad frozen at its LO phases, because "
    "ngspice has no periodic noise analysis."
)


# MACRO, OPERATING POINT AND RF INPUT

PIN_ROLES = {
    "rf_p": ("input", "RF, from balun_rf's secondary"), "rf_n": ("input", "RF, from balun_rf's secondary"),
    "lo_p": ("input", "LO, from balun_lo's secondary"), "lo_n": ("input", "LO, from balun_lo's secondary"),
    "vcm_rf": ("output", "Common mode for balun_rf's centre tap"),
    "vcm_lo": ("output", "Common mode for balun_lo's centre tap"),
    "if_p": ("output", "IF, DC-coupled"), "if_n": ("output", "IF, DC-coupled"),
    "iref": ("input", "Bias reference, 100 uA from vdd"), "en": ("input", "Enable, asserted high"),
    "vdd": ("supply", "1.8 V nominal"), "vss": ("supply", "Ground"),
}
INPUT_AGREEMENT_DB = 1.0


def macro_size(folder):
    for line in (Path(folder) / "pins.csv").read_text().splitlines():
        if line.startswith("# size:"):
            width, _, height = line[7:].replace("um", "").partition(" x ")
            return float(width), float(height)
    raise DatasheetError(f"{Path(folder) / 'pins.csv'}: no '# size:' line")


def macro_section(record, size, layout, base):
    unknown = [row["pin"] for row in record.rows if row["pin"] not in PIN_ROLES]
    if unknown:
        raise DatasheetError(f"{record.name}: no role for {', '.join(unknown)}")
    rows = [(row["pin"], PIN_ROLES[row["pin"]][0], PIN_ROLES[row["pin"]][1], row["layer"],
             f"{row['x0_um']:.2f} to {row['x1_um']:.2f}", f"{row['y0_um']:.2f} to {row['y1_um']:.2f}")
            for row in record.rows]
    lines = ["## On-chip macro", "",
             "The on-chip part of coqara is the macro mixer: bias_gen below, mixer_core in the middle and "
             "if_buffer on top, joined by straight wires in a channel on each side and fed by a supply grid "
             "of met3 runners and met5 straps. The two baluns are off the macro. "
             f"The macro is {size[0]:.2f} by {size[1]:.2f} um ({size[0] * size[1]:,.0f} um2). "
             "`make layout` writes its LEF abstract to build/layout/mixer.lef.", "",
             f"Pin positions are in um from the macro's lower left corner ({run_text(record)}). The RF "
             "and LO pins are met4 wires from the core straight to the side edges, the IF outputs met3 "
             "runners that reach the top edge, and the bias network's pins met3 runners that reach the "
             "bottom edge. vdd and vss are met3 runners the full height of both sides, joined across "
             "by met5 straps, and the table gives the left ones.", ""]
    lines += table(("Pin", "Direction", "Description", "Layer", "x (um)", "y (um)"), rows)
    return lines + ["", image("Layout of the mixer macro", layout, base)]


def operating_section(record):
    corners = {row["corner"]: row for row in record.rows}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"{record.name}: no {', '.join(missing)}")
    lines = ["## Operating point", "",
             f"These figures come from {run_text(record)}. The IF outputs are DC-coupled, so a following "
             "stage that takes them directly must accept their DC level.", ""]
    lines += table(("Corner", "IF output DC level", "Power"),
                   [(corner, quantity(corners[corner]["if_dc_v"], "V"), quantity(corners[corner]["power_mw"], "mW"))
                    for corner in CORNERS])
    lines += ["", "Both come from the conversion testbench on the extracted mixer, and the power includes the "
              "100 uA reference. The supply current of each block comes from share_schematic, which opens "
              "the core into its schematic sub-blocks and feeds the drawn bias network and buffer from their "
              "own sensing sources. The gm stage draws its current through the PMOS pair, and the quad "
              "through the load.", ""]
    branches = (("supply_gm_ma", "gm stage"), ("supply_load_ma", "quad and load"),
                ("supply_buffer_ma", "IF buffer"), ("supply_bias_ma", "bias network"),
                ("supply_reference_ma", "iref"), ("supply_total_ma", "total from vdd"))
    lines += table(["Branch"] + list(CORNERS),
                   [[label] + [quantity(corners[corner][column], "mA") for corner in CORNERS]
                    for column, label in branches])
    return lines


def plot_rf_input(curves, path):
    figure, (transfer, reflection) = _figure(2)
    for (corner,), (f_hz, gain, loss) in curves.items():
        transfer.plot(f_hz / 1e9, gain, color=COLOURS.get(corner, "grey"), label=corner)
        reflection.plot(f_hz / 1e9, loss, color=COLOURS.get(corner, "grey"), label=corner)
    transfer.set_ylabel("Transfer to the gates (dB)")
    reflection.set_ylabel("Reflection at rf_in (dB)")
    reflection.set_xlabel("Frequency (GHz)")
    for axis in (transfer, reflection):
        axis.grid(alpha=0.3)
        axis.legend(fontsize="small")
    transfer.set_title("RF input, extracted mixer, LO at rest")
    _save(figure, path)


def input_section(record, curves_record, plot, base):
    corners = {row["corner"]: row for row in record.rows}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise DatasheetError(f"{record.name}: no {', '.join(missing)}")
    agree = all(abs(corners[corner]["iip3_error_db"]) <= INPUT_AGREEMENT_DB for corner in CORNERS)
    lines = ["## RF input", "",
             f"These figures come from the compression testbench of {run_text(record)}, on the extracted "
             "mixer behind balun_rf. Powers are the RF source's available power at rf_in from 50 ohm. The "
             "transfer runs from the source's available voltage to the differential voltage at the gm-stage "
             "gates, and the reflection is (Zin - 50) / (Zin + 50) at rf_in, with the LO source at rest. "
             "rf_in is not matched to 50 ohm, so a receiver that needs a match must add it.", "",
             image("Transfer and reflection at rf_in", plot, base), ""]
    header = ("Corner", "Transfer at 2.44 GHz", "Reflection at 2.44 GHz", "Worst reflection, 2.3 to 2.6 GHz",
              "P1dB at the gates", "Input P1dB")
    lines += table(header, [(corner, quantity(row["rf_transfer_2440mhz_db"], "dB"),
                             quantity(row["rf_reflection_2440mhz_db"], "dB"), quantity(row["rf_reflection_db"], "dB"),
                             quantity(row["p1db_mv"], "mV"), quantity(row["p1db_dbm"], "dBm"))
                            for corner, row in ((c, corners[c]) for c in CORNERS)])
    lines += ["", "The two-tone IIP3 uses equal tones at 2.440 and 2.450 GHz with the LO at 2.34 GHz, and reads "
              "the products at 90 and 120 MHz in a window that holds whole periods of every tone. It is taken "
              "on the worse side from the lower of two levels, and the slope between the levels is given. "
              "The model runs through the same decks.", ""]
    header = ("Corner", "IIP3, transistors", "IIP3 at the gates", "Slope", "IIP3, model", "Model less transistors")
    lines += table(header, [(corner, quantity(row["iip3_dbm"], "dBm"), quantity(row["iip3_gate_mv"], "mV"),
                             quantity(row["im3_slope"]), quantity(row["iip3_model_dbm"], "dBm"),
                             quantity(row["iip3_error_db"], "dB"))
                            for corner, row in ((c, corners[c]) for c in CORNERS)])
    lines += ["", "The model's IIP3 is within 1 dB of the transistors' at every corner, which the stretch row "
              "model_iip3 holds." if agree else
              "The model's IIP3 is not within 1 dB of the transistors' at every corner (stretch row model_iip3, "
              "listed in signoff/pending), so the transistor figures are the datasheet's IIP3. The model is "
              "fitted to gain and compression only."]
    return lines


def results_section(record, heading="## Results"):
    binding = [row for row in record.rows if row["stretch"] == "no"]
    stretch = [row for row in record.rows if row["stretch"] == "yes"]
    unknown = [row for row in record.rows if row["stretch"] not in ("yes", "no")]
    if unknown:
        raise DatasheetError(f"{record.name} line {unknown[0]['line']}: stretch must be yes or no")
    if not binding:
        raise DatasheetError(f"{record.name}: no binding rows")
    undescribed = [row["row"] for row in record.rows if row["row"] not in record.about]
    if undescribed:
        raise DatasheetError(f"{record.name}: no '# about:' line for {', '.join(undescribed)}")

    def rows(selection):
        return [(row["row"], record.about[row["row"]], quantity(row["worst"], row["unit"]), row["limit"],
                 row["where"], row["status"], row["netlist"]) for row in selection]

    header = ("Row", "Description", "Worst", "Limit", "Where", "Status", "Netlist")
    lines = [heading, "",
             f"These figures come from the last whole sign-off run, {run_text(record)}. Each row gives its "
             "worst figure over the corners, samples and supplies, and where it was found.", "",
             NETLIST_NOTE, ""]
    lines += table(header, rows(binding))
    unmet = [f"{row['row']} ({row['status']})" for row in binding if row["status"] != "met"]
    lines += ["", "Every binding row is met." if not unmet
              else "These binding rows are not met: " + ", ".join(unmet) + "."]
    if stretch:
        lines += ["", "#" * (heading.count("#") + 1) + " Stretch rows", "",
                  f"Stretch rows come from the same run, {run_text(record)}, and do not decide the "
                  "verdict.", ""]
        lines += table(header, rows(stretch))
    lines += ["", NOISE_NOTE]
    return lines


def gain_corner_values(record):
    values = {}
    for row in record.rows:
        if row["row"] in ("gain", "gain_schematic") and row["where"] in CORNERS:
            values.setdefault((row["row"], row["netlist"]), {})[row["where"]] = row["value"]
    if not any(row == "gain" for row, _ in values):
        raise DatasheetError(f"{record.name}: no gain at any corner")
    ordered = sorted(values, key=lambda key: (key[0] != "gain", NETLISTS.index(key[1])))
    return {key: dict(sorted(values[key].items(), key=lambda item: corner_order(item[0])))
            for key in ordered}


def gain_corner_section(record, values, plot, base):
    corners = sorted({corner for data in values.values() for corner in data}, key=corner_order)
    header = ["Corner"] + [f"{row} ({netlist})" for row, netlist in values]
    rows = [[corner] + [quantity(data.get(corner), "dB") for data in values.values()] for corner in corners]
    lines = ["### Gain per corner", "",
             f"The conversion gain at each corner, from {run_text(record)}.", "",
             image("Conversion gain per corner", plot, base), ""]
    return lines + table(header, rows)


def model_section(record):
    figures = {}
    parameters = {}
    units = {}
    for row in record.rows:
        if row["parameter"] in MODEL_FIGURES:
            figures.setdefault(row["corner"], {})[row["parameter"]] = (row["value"], row["unit"])
            continue
        parameters.setdefault(row["parameter"], {})[row["corner"]] = row["value"]
        if units.setdefault(row["parameter"], row["unit"]) != row["unit"]:
            raise DatasheetError(f"{record.name} line {row['line']}: {row['parameter']} changes unit")
    if not figures:
        raise DatasheetError(f"{record.name}: no model testbench figures")
    corners = sorted({row["corner"] for row in record.rows}, key=corner_order)
    for corner in corners:
        missing = [name for name in MODEL_FIGURES if name not in figures.get(corner, {})]
        if missing:
            raise DatasheetError(f"{record.name}: no {', '.join(missing)} at {corner}")

    lines = ["## Model", "",
             "The behavioural model is fitted at each corner from block testbenches and then checked "
             "against the transistor testbenches for gain and 1 dB compression. The figures and "
             f"parameters below come from {run_text(record)}.", ""]
    header = ("Corner", "Gain, model", "Gain, transistors", "Gain error",
              "P1dB, model", "P1dB, transistors", "P1dB error")
    lines += table(header, [[corner] + [quantity(*figures[corner][name]) for name in MODEL_FIGURES]
                            for corner in corners])
    if parameters:
        lines += ["", "The fitted parameters:", ""]
        lines += table(["Parameter", "Unit"] + corners,
                       [[name, units[name]] + [quantity(values.get(corner)) for corner in corners]
                        for name, values in parameters.items()])
    return lines


def band_section(record, curves, plot, base):
    spans = {corner: (gain.min(), gain.max()) for (corner,), (_, gain) in curves.items()}
    least = min(spans.items(), key=lambda item: item[1][0])
    most = max(spans.items(), key=lambda item: item[1][1])
    lines = ["### Gain across the band", "",
             f"The model's gain from 2.400 to 2.4835 GHz with the LO 100 MHz below, from {run_text(record)}. "
             f"Over the band and every corner the gain spans {most[1][1] - least[1][0]:.2f} dB, from "
             f"{least[1][0]:.2f} dB at {least[0]} to {most[1][1]:.2f} dB at {most[0]}. Note that the "
             "model's gm stage and quad carry no frequency dependence of their own, so across the band "
             "it shows the baluns, the gate capacitance and the IF load alone.", "",
             image("Gain across the band, model", plot, base), ""]
    return lines + table(("Corner", "Least gain", "Greatest gain", "Spread"),
                         [(corner, quantity(low, "dB"), quantity(high, "dB"), quantity(high - low, "dB"))
                          for corner, (low, high) in spans.items()])


def lo_power_differences(curves):
    """The model's gain less the extracted transistors' at each LO power that both ran, per corner."""
    found = {}
    for (corner, netlist), (lo_dbm, gain, isolation) in curves.items():
        if netlist != "model" or (corner, "extracted") not in curves:
            continue
        points, gains, isolations = curves[(corner, "extracted")]
        for index, dbm in enumerate(points):
            match = np.flatnonzero(np.isclose(lo_dbm, dbm))
            if len(match):
                found.setdefault(corner, []).append(
                    (dbm, gains[index], gain[match[0]], isolations[index], isolation[match[0]]))
    if not found:
        raise DatasheetError("lo_power.csv: no LO power that both the model and the extracted transistors ran")
    return found


STRONG_LO = ("Above 0 dBm the ON switches near or leave saturation at the LO peaks, and the model "
             "carries that as one IF conductance, g_t cosh(v_lo / v_t), fitted at 0, 3 and 6 dBm, which "
             "does not follow the transistors where the switches go deeper into triode.")
WEAK_LO = ("At weak LO drive the model's commutation is a tanh whose width is fitted against a static LO, "
           "not against the switching quad.")


def lo_text(dbm):
    return f"{dbm:+.0f} dBm" if dbm else "0 dBm"


def lo_drive_range(curves):
    """The extracted gain's largest move from its own 0 dBm figure over the LO powers run at every
    corner, with its corner and power, and the lowest and highest power of that common range."""
    extracted = {corner: (points, gains) for (corner, netlist), (points, gains, _) in curves.items()
                 if netlist == "extracted"}
    if not extracted:
        raise DatasheetError("lo_power.csv: no LO power of the extracted transistors")
    common = set.intersection(*(set(points.tolist()) for points, _ in extracted.values()))
    if 0 not in common or len(common) < 2:
        raise DatasheetError("lo_power.csv: the extracted transistors lack 0 dBm or another common LO power")
    worst = None
    for corner, (points, gains) in extracted.items():
        reference = gains[list(points).index(0)]
        for dbm, gain in zip(points, gains):
            if dbm in common and (worst is None or abs(gain - reference) > abs(worst[0])):
                worst = (gain - reference, corner, dbm)
    return worst, min(common), max(common)


def lo_power_section(record, curves, plot, base):
    differences = lo_power_differences(curves)
    worst = max(((corner, point) for corner, points in differences.items() for point in points),
                key=lambda item: abs(item[1][2] - item[1][1]))
    corner, (dbm, extracted, fitted, _, _) = worst
    lines = ["### LO power", "",
             f"The gain and LO-IF isolation against the LO power available at lo_in, of the model and of "
             f"the extracted transistors, from {run_text(record)}. The isolation is taken against the "
             "available voltage of the LO source at each power.", "",
             image("Gain and LO-IF isolation against LO power", plot, base), ""]
    if abs(fitted - extracted) <= LO_POWER_AGREEMENT_DB:
        lines += [f"The model follows the transistors' gain within {abs(fitted - extracted):.2f} dB at "
                  "every corner and LO power, the largest difference being at "
                  f"{corner} and {lo_text(dbm)}. The model's LO feedthrough is linear in the LO voltage, "
                  "so its isolation against the available LO voltage hardly moves with LO power, and the "
                  "isolation figures below are the transistors'.", ""]
    else:
        lines += [f"At {corner} and {lo_text(dbm)} the model's gain differs from the transistors' by "
                  f"{fitted - extracted:+.2f} dB, more than {LO_POWER_AGREEMENT_DB} dB, so the LO-power "
                  "figures that this datasheet gives are the transistors' in the table below, and the "
                  "model's curve is shown for comparison only. " + (STRONG_LO if dbm > 0 else WEAK_LO), ""]
    (move, far_corner, far_dbm), low, high = lo_drive_range(curves)
    lines += [f"From {lo_text(low)} to {lo_text(high)} of LO the extracted gain stays within "
              f"{abs(move):.2f} dB of its own 0 dBm figure at every corner, the largest move being "
              f"{move:+.2f} dB at {far_corner} and {lo_text(far_dbm)}.", ""]
    rows = [(corner, lo_text(dbm), quantity(extracted, "dB"), quantity(fitted, "dB"),
             f"{fitted - extracted:+.2f} dB", quantity(isolation, "dB"))
            for corner, points in differences.items()
            for dbm, extracted, fitted, isolation, _ in points]
    return lines + table(("Corner", "LO power", "Gain, extracted", "Gain, model", "Model less extracted",
                          "LO-IF isolation, extracted"), rows)


def desense_section(record, points, plot, base):
    lines = ["### Blocker desense", "",
             "The wanted tone's gain drop against a blocker at the gates, on the model, from "
             f"{run_text(record)}. "
             "The 1 dB desense point is interpolated linearly in blocker level between the two points "
             "around it and is given at the gates (mV peak differential) and as the power available at "
             "rf_in (dBm).", "",
             image("Blocker desense, model", plot, base), ""]
    rows = []
    for (corner, blocker), point in points.items():
        gates = level_text(point)
        port = f"{point.dbm:.2f} dBm" if point.state == "at" else ""
        rows.append((corner, frequency(blocker), gates, port))
    return lines + table(("Corner", "Blocker", "1 dB desense at the gates", "At rf_in"), rows)


def compression_section(record, points, plot, base):
    lines = ["### Compression", "",
             f"Gain against the RF level at the gm-stage gates on the model and the extracted netlist, "
             f"from {run_text(record)}. The 1 dB point is where the gain falls 1 dB below its value at "
             "the lowest level, interpolated linearly in the logarithm of the level, as the compression "
             "testbench does. The model runs at more levels than the transistors, so its 1 dB point here "
             "can differ slightly from the model table above, which compares both at the compression "
             "testbench's own levels.", "",
             image("Compression, model and extracted", plot, base), ""]
    rows = [(corner, netlist, quantity(small, "dB"), level_text(point))
            for (corner, netlist), (small, point) in points.items()]
    return lines + table(("Corner", "Netlist", "Gain at the lowest level", "1 dB compression"), rows)


def load_z_section(record, curves, plot, base):
    rows = []
    negative = []
    for (corner,), (f_hz, re_z) in curves.items():
        worst = int(np.argmin(re_z))
        rows.append((corner, quantity(re_z[worst], "ohm"), frequency(f_hz[worst])))
        if re_z[worst] < 0:
            negative.append(corner)
    verdict = ("Re Z stays positive at every corner." if not negative
               else "Re Z goes negative at " + ", ".join(negative) + ".")
    lines = ["### IF-node impedance", "",
             "The differential impedance at the IF node with the quad static, on the extracted netlist, "
             f"from {run_text(record)}. {verdict}", "",
             image("Re Z at the IF node, extracted", plot, base), ""]
    return lines + table(("Corner", "Least Re Z", "At"), rows)


IQ_DESIGN = (
    "coqara_iq shares one current-reuse gm stage between two quads, each with its own current sources, "
    "load and IF buffers, so the pair gives an I and a Q output from one RF input. The quadrature LO is "
    "outside the IP. The testbenches drive lo_i_in and lo_q_in from two 50 ohm sources of 0 dBm "
    "available, the Q source 90 degrees behind the I source. For RF above the LO, the I output then "
    "leads the Q output by 90 degrees at the IF, and an IF combiner that adds I to Q shifted by "
    "90 degrees keeps the wanted sideband. The image rejection below is that of an ideal combiner, "
    "10 log((1 + g^2 + 2 g cos phi) / (1 + g^2 - 2 g cos phi)), with g the amplitude ratio of the "
    "channels and phi their phase error."
)


def quadrature_points(record):
    samples = sorted((int(row["sample"]), row["image_rejection_db"]) for row in record.ok() if row["sample"])
    corners = sorted(((row["corner"], row["image_rejection_db"]) for row in record.ok() if not row["sample"]),
                     key=lambda item: corner_order(item[0]))
    if not samples or not corners:
        raise DatasheetError(f"{record.name}: needs the corners and the mismatch samples")
    return samples, corners


def quadrature_section(record, points, plot, base):
    rows = [(row["corner"] + (f", sample {row['sample']}" if row["sample"] else ""),
             quantity(row["image_rejection_db"], "dB"), quantity(row["iq_gain_error_db"], "dB"),
             quantity(row["iq_phase_error_deg"], "deg")) for row in record.ok()]
    samples, _ = points
    lines = ["### Quadrature", "",
             f"The image rejection, gain error and phase error at each corner and in each mismatch sample "
             f"at tt, from {run_text(record)}. The least over the samples is "
             f"{quantity(min(value for _, value in samples), 'dB')}.", "",
             image("Image rejection over the mismatch samples", plot, base), ""]
    return lines + table(("Run", "Image rejection", "Gain error (Q less I)", "Phase error"), rows)


def pair_section(rows_record, quadrature_record, points, plot, layout, base):
    lines = ["## The I/Q pair", "", IQ_DESIGN, ""]
    lines += results_section(rows_record, "### Results of the pair")
    lines += [""] + quadrature_section(quadrature_record, points, plot, base)
    lines += ["", "### Layout of the I/Q core", "",
              "The I and Q halves are mirror images about the load group in the middle of the gm stage. The four ML devices and their "
              "pb_load master form one common-centroid group.", "",
              image("Layout of mixer_core_iq", layout, base)]
    return lines


def layout_section(layout, base):
    return ["## Layout", "",
            "The drawn core contains the gm stage, the two Cx capacitors, the quad with its sources "
            "and the load.", "",
            image("Layout of mixer_core", layout, base)]


def failed_point(record, row):
    words = []
    for column, label in POINTS[record.name]:
        value = row[column]
        if value is None or value == "":
            continue
        if column.endswith("_hz"):
            value = frequency(value)
        elif column == "lo_dbm":
            value = f"{value:.4g} dBm"
        elif column.endswith("_mv"):
            value = f"{value:.4g} mV"
        words.append(f"{label} {value}" if label else value)
    return ", ".join(words)


def failed_section(records):
    rows = [(name, row["line"], row.get("corner", ""), failed_point(record, row), row["status"])
            for name, record in records.items() if name in POINTS for row in record.failed()]
    lines = ["## Failed points", ""]
    if not rows:
        return lines + ["Every point of the sweeps was measured, and none failed."]
    lines += ["These points failed in their run. They are left out of the plots and the tables above.", ""]
    return lines + table(("Record", "Line", "Corner", "Point", "Reason"), rows)


# DATASHEET

def build(records, records_folder, layout, out, plots, pair_layout, macro_layout):
    base = out.parent
    paths = {name: plots / name for name in (
        "gain_corner.png", "gain_band.png", "lo_power.png", "desense.png", "compression.png", "load_z.png",
        "image_rejection.png", "rf_input.png")}
    quadrature = quadrature_points(records["iq/quadrature.csv"])

    gain_values = gain_corner_values(records["run_values.csv"])
    band = series(records["band.csv"], ("corner",), ("f_rf_hz", "gain_db"))
    lo_power = series(records["lo_power.csv"], ("corner", "netlist"), ("lo_dbm", "gain_db", "lo_if_isolation_db"))
    desense = series(records["desense.csv"], ("corner", "blocker_hz"),
                     ("blocker_gate_mv", "desense_db", "blocker_dbm"))
    compression = series(records["compression.csv"], ("corner", "netlist"), ("level_mv", "gain_db"))
    load_z = series(records["load_z.csv"], ("corner",), ("f_hz", "re_z_ohm"))
    rf_input = series(records["rf_input.csv"], ("corner",), ("f_hz", "transfer_db", "reflection_db"))

    sections = [
        [f"<!-- Generated by python3 -m coqara.datasheet from {records_folder}; do not edit by hand. -->",
         "", DESIGN],
        macro_section(records["pins.csv"], macro_size(records_folder), macro_layout, base),
        operating_section(records["operating_point.csv"]),
        results_section(records["run_rows.csv"]),
        input_section(records["input.csv"], records["rf_input.csv"], paths["rf_input.png"], base),
        gain_corner_section(records["run_values.csv"], gain_values, paths["gain_corner.png"], base),
        model_section(records["fit.csv"]),
        ["## Sweeps", "",
         "We run the long sweeps on the model, except the IF-node impedance, which runs on the extracted "
         "netlist. Compression and LO power are run on both, to check the model against the transistors."],
        band_section(records["band.csv"], band, paths["gain_band.png"], base),
        lo_power_section(records["lo_power.csv"], lo_power, paths["lo_power.png"], base),
        desense_section(records["desense.csv"], desense_points(records["desense.csv"]),
                        paths["desense.png"], base),
        compression_section(records["compression.csv"], compression_points(records["compression.csv"]),
                            paths["compression.png"], base),
        load_z_section(records["load_z.csv"], load_z, paths["load_z.png"], base),
        layout_section(layout, base),
        pair_section(records["iq/run_rows.csv"], records["iq/quadrature.csv"], quadrature,
                     paths["image_rejection.png"], pair_layout, base),
        failed_section(records),
    ]
    text = "\n\n".join("\n".join(section) for section in sections) + "\n"

    drawings = {
        "gain_corner.png": (plot_gain_corner, gain_values),
        "gain_band.png": (plot_band, band),
        "lo_power.png": (plot_lo_power, lo_power),
        "desense.png": (plot_desense, desense),
        "compression.png": (plot_compression, compression),
        "load_z.png": (plot_load_z, load_z),
        "image_rejection.png": (plot_image_rejection, quadrature),
        "rf_input.png": (plot_rf_input, rf_input),
    }
    return text, drawings


def publish(text, drawings, out, plots):
    # Draw everything into a staging folder beside the datasheet and rename only at the end, so a
    # failure leaves the previous datasheet in place.
    out.parent.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".datasheet-", dir=out.parent))
    try:
        for name, (draw, data) in drawings.items():
            draw(data, staging / name)
        (staging / out.name).write_text(text)
        for name in drawings:
            os.replace(staging / name, plots / name)
        os.replace(staging / out.name, out)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqara.datasheet")
    parser.add_argument("--records", type=Path, default=Path("doc/records"))
    parser.add_argument("--layout", type=Path, default=Path("doc/mixer_core.png"))
    parser.add_argument("--pair-layout", type=Path, default=Path("doc/mixer_core_iq.png"))
    parser.add_argument("--macro-layout", type=Path, default=Path("doc/mixer.png"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(argv)
    try:
        for layout in (options.layout, options.pair_layout, options.macro_layout):
            if not layout.is_file():
                raise DatasheetError(f"{layout}: no layout image")
        records = read_records(options.records)
        text, drawings = build(records, options.records, options.layout, options.out, options.plots,
                               options.pair_layout, options.macro_layout)
        publish(text, drawings, options.out, options.plots)
    except (OSError, csv.Error, DatasheetError) as error:
        message = " ".join(str(error).split())
        print(f"coqara.datasheet: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
