import argparse
import math
import os
import re
import sys
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from coqara import iq, raw
from coqara.tone import WindowError, compression_point, dbv, largest_tone, mean, tone, whole_periods, worst

F_RF = 2.44e9
F_LO = 2.34e9
F_IF = 100e6
LO_AVAILABLE = 0.316228  # V peak, 0 dBm available into 50 ohm

# Last part of each tran record, a whole number of 20 MHz periods
WINDOW = 50e-9
STEP_SETTLE = 100e-9
STEP_MIN_WINDOW = 50e-9
STEP_BEFORE = (20e-9, 2e-9)
STEP_AFTER = 20e-9

BAND = (10e6, 1e9)

# Common mode of the gate and quad-source pairs, searched above every driven tone's useful
# harmonics for a parasitic oscillation
COMMON_MODE = (("rf_p", "rf_n"), ("lo_p", "lo_n"), ("gm_s1", "gm_s2"))
SPUR_BAND = (10e9, 100e9)

# Load nets of each channel of the I/Q pair, I first, and the core ports whose common mode is
# searched for a spur
IQ_LOADS = {"i": ("load_i_p", "load_i_n"), "q": ("load_q_p", "load_q_n")}
IQ_COMMON_MODE = (("rf_p", "rf_n"), ("lo_i_p", "lo_i_n"), ("lo_q_p", "lo_q_n"))

# An IF tone under this is read as none, since a dead channel still shows numerical residue
IF_FLOOR = 1e-6

# Whole LO periods at the end of the LO-to-LO record
LO_LO_WINDOW = 47 / F_LO

SOURCE_OHM = 50

# Two equal RF tones 10 MHz apart, so every tone and product below falls on the 10 MHz grid
TWO_TONES = (2.44e9, 2.45e9)
TWO_TONE_WINDOW = 100e-9

# A third-order product this far under its neighbouring IF tone is read as none, since the
# settling of the IF tones leaks up to about -90 dBc into the neighbouring bins
PRODUCT_FLOOR_DB = 80

# Vds less Vgs - Vth of each device group, as compression_schematic writes them, and Vsd less
# Vsg - |Vth| for the PMOS ones
MARGINS = {
    "gm_pair": ("gm_pair_p", "gm_pair_n"),
    "pmos": ("gm_pmos_p", "gm_pmos_n"),
    "switch": ("switch_1p", "switch_1n", "switch_2p", "switch_2n"),
    "load_pair": ("load_pair_p", "load_pair_n"),
    "sink": ("sink_p", "sink_n"),
}

# Drain currents of one side of the gm stage, both into the drain, as share_schematic writes them
STAGE_CURRENTS = ("i_gm", "i_pmos")
CURRENTS = ("i_cx",) + STAGE_CURRENTS

SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
}
TIME = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?")


class MeasureError(Exception):
    pass


# WAVEFORM ACCESS

def _differential(plot, positive, negative):
    return plot.find(positive) - plot.find(negative)


def _window(plot, span):
    time = plot.scale.real
    end = time[-1]
    if end - time[0] < span * (1 - 1e-9):
        raise MeasureError(
            f"{plot.source}: record of {(end - time[0]) * 1e9:.1f} ns is shorter than "
            f"the {span * 1e9:.0f} ns window"
        )
    return time, end - span, end


def _current(plot, currents, name):
    spelled = currents.get(name, name)
    if not plot.has(spelled):
        raise MeasureError(
            f"{plot.source}: no current vector {spelled!r} for {name} "
            f"(map one with --current {name}=NAME)"
        )
    return plot.find(spelled)


def _conversion_tones(plot, span):
    time, start, end = _window(plot, span)
    rf = tone(time, _differential(plot, "rf_p", "rf_n"), F_RF, start, end)
    intermediate = tone(time, _differential(plot, "load_p", "load_n"), F_IF, start, end)
    if abs(rf) == 0 or abs(intermediate) == 0:
        raise MeasureError(f"{plot.source}: no RF tone at the gates or no IF tone at the loads")
    return rf, intermediate


def _gain_db(rf, intermediate):
    return 20 * math.log10(abs(intermediate) / abs(rf))


# BENCHES

def conversion(plots, options):
    plot = _single_tran(plots)
    figures = conversion_figures(plot)
    figures["gate_transfer_db"] = gate_transfer_db(plot)
    return figures


def gate_transfer_db(plot, window=WINDOW):
    """Differential RF at the gates over the RF source's available voltage, half its EMF."""
    time, start, end = _window(plot, window)
    rf = tone(time, _differential(plot, "rf_p", "rf_n"), F_RF, start, end)
    source = tone(time, plot.find("rf_src"), F_RF, start, end)
    return _ratio_db(abs(rf), abs(source) / 2, "RF source")


def conversion_figures(plot, window=WINDOW):
    time, start, end = _window(plot, window)
    rf, intermediate = _conversion_tones(plot, window)

    load_p = plot.find("load_p")
    load_n = plot.find("load_n")
    leakage = worst(
        [abs(tone(time, wave, F_LO, start, end)) for wave in (load_p, load_n, load_p - load_n)],
        "largest",
    )
    lo_at_rf = abs(tone(time, plot.find("rf_in"), F_LO, start, end))

    spurs = []
    for positive, negative in COMMON_MODE:
        common = (plot.find(positive) + plot.find(negative)) / 2
        spurs.append(largest_tone(time, common, start, end, *SPUR_BAND)[1])

    return {
        "gain_db": _gain_db(rf, intermediate),
        "lo_if_isolation_db": _ratio_db(LO_AVAILABLE, leakage, "LO at the IF loads"),
        "lo_rf_isolation_db": _ratio_db(LO_AVAILABLE, lo_at_rf, "LO at the RF port"),
        "if_phase_deg": math.degrees(math.atan2(intermediate.imag, intermediate.real)),
        "gate_rf_mv": 1e3 * abs(rf),
        "cm_spur_mv": 1e3 * worst(spurs, "largest"),
    }


def share_schematic(plots, options):
    plot = _single_tran(plots)
    time, start, end = _window(plot, WINDOW)
    i_cx = tone(time, _current(plot, options.currents, "i_cx"), F_RF, start, end)
    i_gm = sum(tone(time, _current(plot, options.currents, name), F_RF, start, end)
               for name in STAGE_CURRENTS)
    if abs(i_gm) == 0:
        raise MeasureError(f"{plot.source}: no RF current in {' + '.join(STAGE_CURRENTS)}")
    rf, intermediate = _conversion_tones(plot, WINDOW)
    return {"rf_share": abs(i_cx) / abs(i_gm), "gain_db": _gain_db(rf, intermediate)}


def _least_margin(plot, names):
    time, start, end = _window(plot, WINDOW)
    inside = (time >= start) & (time <= end)
    return min(float(plot.find(name)[inside].real.min()) for name in names)


def _compression(plots, options, margins):
    levels = []
    gains = []
    least = []
    for plot in plots:
        rf, intermediate = _conversion_tones(plot, WINDOW)
        levels.append(1e3 * abs(rf))
        gains.append(_gain_db(rf, intermediate))
        least.append({group: 1e3 * _least_margin(plot, names) for group, names in margins.items()})
    try:
        p1db, small_signal = compression_point(levels, gains)
    except ValueError as error:
        raise MeasureError(str(error)) from None

    # Margins at the first level that reaches the compression point
    at_p1db = min((level, index) for index, level in enumerate(levels) if level >= p1db)[1]
    figures = {"gain_small_db": small_signal, "p1db_mv": p1db}
    figures |= {f"{group}_margin_mv": value for group, value in least[at_p1db].items()}
    if options.details:
        for index, (level, gain) in enumerate(sorted(zip(levels, gains)), start=1):
            figures[f"level_{index}_mv"] = level
            figures[f"level_{index}_gain_db"] = gain
    return figures


def compression(plots, options):
    return _compression(plots, options, {})


def compression_schematic(plots, options):
    return _compression(plots, options, MARGINS)


# RF INPUT

def rf_input(plot):
    """Transfer from the RF source's available voltage to the gates and reflection at rf_in, each
    in dB at every frequency of the AC sweep, as (figures, rows)."""
    if plot.types[0].lower() != "frequency":
        raise MeasureError(f"{plot.source}: expected an AC plot, found a {plot.types[0]} plot")
    frequency = plot.scale.real
    transfer = _decibels(plot.find("transfer"), "transfer to the gates", plot.source)
    reflection = _decibels(plot.find("reflection"), "reflection at rf_in", plot.source)

    nearest = int(np.argmin(np.abs(frequency - F_RF)))
    if abs(frequency[nearest] - F_RF) > 1:
        raise MeasureError(f"{plot.source}: the sweep has no point at {F_RF / 1e9:g} GHz")

    figures = {
        "rf_reflection_db": float(reflection.max()),
        "rf_reflection_2440mhz_db": float(reflection[nearest]),
        "rf_transfer_2440mhz_db": float(transfer[nearest]),
        "rf_transfer_min_db": float(transfer.min()),
        "rf_transfer_max_db": float(transfer.max()),
    }
    return figures, list(zip(frequency.tolist(), transfer.tolist(), reflection.tolist()))


def _decibels(values, what, source):
    magnitude = np.abs(values)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError(f"{source}: the {what} is zero or not finite")
    return 20 * np.log10(magnitude)


def available_dbm(emf):
    """Available power in dBm of a source of this peak EMF behind 50 ohm."""
    if not emf > 0:
        raise MeasureError(f"a source EMF of {emf!r} V has no power in dBm")
    return 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHM) / 1e-3)


# TWO TONES

def two_tone_frequencies():
    """The RF tones, their IF tones and the IF third-order products, 2 f1 - f2 beside the first
    tone and 2 f2 - f1 beside the second."""
    first, second = TWO_TONES
    intermediate = (first - F_LO, second - F_LO)
    products = (2 * first - second - F_LO, 2 * second - first - F_LO)
    return TWO_TONES, intermediate, products


def check_two_tone_window(span):
    """Refuse a window that does not hold whole periods of every tone, the LO and every product."""
    tones, intermediate, products = two_tone_frequencies()
    for frequency in tones + (F_LO,) + intermediate + products:
        try:
            whole_periods(frequency, 0.0, span)
        except WindowError as error:
            raise MeasureError(f"two-tone window: {error}") from None


def two_tone_tones(plot, span=TWO_TONE_WINDOW):
    """Per-tone source EMF, gate and IF amplitudes and the two IF products of one two-tone record."""
    check_two_tone_window(span)
    time, start, end = _window(plot, span)
    tones, intermediate, products = two_tone_frequencies()
    gate = _differential(plot, "rf_p", "rf_n")
    load = _differential(plot, "load_p", "load_n")

    # Linear interpolation reads an RF tone about 0.02 dB low at a 10 ps step, so each RF reading
    # is divided by that of a unit sine on the same time grid.
    grid = [abs(tone(time, np.sin(2 * math.pi * frequency * time), frequency, start, end)) for frequency in tones]
    found = {
        "source": [abs(tone(time, plot.find("rf_src"), frequency, start, end)) / loss
                   for frequency, loss in zip(tones, grid)],
        "gate": [abs(tone(time, gate, frequency, start, end)) / loss for frequency, loss in zip(tones, grid)],
        "intermediate": [abs(tone(time, load, frequency, start, end)) for frequency in intermediate],
        "products": [abs(tone(time, load, frequency, start, end)) for frequency in products],
    }

    for name in ("source", "gate", "intermediate", "products"):
        if not all(math.isfinite(value) for value in found[name]):
            raise MeasureError(f"{plot.source}: a two-tone {name} amplitude is not finite")
    if min(found["source"]) == 0 or min(found["gate"]) == 0:
        raise MeasureError(f"{plot.source}: an RF tone is missing at the source or the gates")
    if min(found["intermediate"]) < IF_FLOOR:
        raise MeasureError(f"{plot.source}: an IF tone is missing at the loads (under {IF_FLOOR:.0e} V)")
    for frequency, product, beside in zip(products, found["products"], found["intermediate"]):
        if product < beside * 10 ** (-PRODUCT_FLOOR_DB / 20):
            raise MeasureError(
                f"{plot.source}: no third-order product at {frequency / 1e6:g} MHz "
                f"({product:.3g} V, more than {PRODUCT_FLOOR_DB} dB under its IF tone)"
            )
    return found


def intercept(found):
    """Input third-order intercept from one level, on the side whose product is the larger against
    its neighbouring IF tone: the per-tone available power in dBm and the per-tone peak at the
    gates in mV."""
    suppression = min(20 * math.log10(beside / product)
                      for beside, product in zip(found["intermediate"], found["products"]))
    source = sum(found["source"]) / len(found["source"])
    gate = sum(found["gate"]) / len(found["gate"])
    return {
        "iip3_dbm": available_dbm(source) + suppression / 2,
        "iip3_gate_mv": float(1e3 * gate * 10 ** (suppression / 40)),
    }


def im3_slope(lower, upper):
    """Rise of the larger product in dB over the rise of the per-tone source level in dB."""
    rise = 20 * math.log10(max(upper["products"]) / max(lower["products"]))
    step = 20 * math.log10(sum(upper["source"]) / sum(lower["source"]))
    if abs(step) < 1:
        raise MeasureError(f"two-tone levels only {step:.2f} dB apart")
    return rise / step


def _step_record(plots, options):
    """The record after a supply step, and the supply's move across it in mV."""
    if options.step_at is None:
        raise MeasureError("step bench needs --step-at T")
    plot = _single_tran(plots)
    time = plot.scale.real
    instant = options.step_at
    start = instant + STEP_SETTLE
    end = time[-1]
    if end - start < STEP_MIN_WINDOW:
        raise MeasureError(
            f"{plot.source}: only {max(end - start, 0) * 1e9:.1f} ns of record after the "
            f"step settles, at least {STEP_MIN_WINDOW * 1e9:.0f} ns needed"
        )
    supply = plot.find("vdd")
    before = mean(time, supply, instant - STEP_BEFORE[0], instant - STEP_BEFORE[1])
    after = mean(time, supply, end - STEP_AFTER, end)
    return plot, time, start, end, 1e3 * (before - after)


def step(plots, options):
    plot, time, start, end, step_mv = _step_record(plots, options)

    output = _differential(plot, "load_p", "load_n")
    frequency, peak = largest_tone(time, output, start, end, *BAND)

    figures = {"if_tone_dbv": dbv(peak), "step_mv": step_mv}
    if options.details:
        figures["if_tone_hz"] = frequency
    return figures


# I/Q PAIR
# Figures of the pair are lists of (name, value), each channel's value under the same name and
# the I channel first, because signoff judges every value printed under a name.

def _per_channel(name, values):
    return [(name, values[channel]) for channel in iq.CHANNELS]


def _iq_tones(plot, span):
    time, start, end = _window(plot, span)
    rf = tone(time, _differential(plot, "rf_p", "rf_n"), F_RF, start, end)
    if not abs(rf) > 0 or not math.isfinite(abs(rf)):
        raise MeasureError(f"{plot.source}: no finite RF tone at the gates")
    intermediate = {}
    for channel, (positive, negative) in IQ_LOADS.items():
        intermediate[channel] = tone(time, _differential(plot, positive, negative), F_IF, start, end)
        if not math.isfinite(abs(intermediate[channel])):
            raise MeasureError(f"{plot.source}: the {channel.upper()} channel's IF tone is not finite")
        if abs(intermediate[channel]) < IF_FLOOR:
            raise MeasureError(
                f"{plot.source}: no IF tone at the {channel.upper()} channel's loads "
                f"({abs(intermediate[channel]):.3g} V, under {IF_FLOOR:.0e} V)"
            )
    return rf, intermediate


def conversion_iq(plots, options):
    plot = _single_tran(plots)
    time, start, end = _window(plot, WINDOW)
    rf, intermediate = _iq_tones(plot, WINDOW)

    gains = {channel: _gain_db(rf, phasor) for channel, phasor in intermediate.items()}
    phases = {channel: math.degrees(math.atan2(phasor.imag, phasor.real))
              for channel, phasor in intermediate.items()}

    isolation = {}
    for channel, (positive, negative) in IQ_LOADS.items():
        load_p = plot.find(positive)
        load_n = plot.find(negative)
        leakage = worst(
            [abs(tone(time, wave, F_LO, start, end)) for wave in (load_p, load_n, load_p - load_n)],
            "largest",
        )
        isolation[channel] = _ratio_db(LO_AVAILABLE, leakage, f"LO at the {channel.upper()} loads")
    lo_at_rf = abs(tone(time, plot.find("rf_in"), F_LO, start, end))

    spurs = []
    for positive, negative in IQ_COMMON_MODE:
        common = (plot.find(positive) + plot.find(negative)) / 2
        spurs.append(largest_tone(time, common, start, end, *SPUR_BAND)[1])

    quadrature = iq.quadrature_figures(intermediate["i"], intermediate["q"])
    figures = _per_channel("gain_db", gains)
    figures += _per_channel("lo_if_isolation_db", isolation)
    figures += [("lo_rf_isolation_db", _ratio_db(LO_AVAILABLE, lo_at_rf, "LO at the RF port"))]
    figures += list(quadrature.items())
    figures += _per_channel("if_phase_deg", phases)
    figures += [
        ("gate_rf_mv", 1e3 * abs(rf)),
        ("gate_transfer_db", gate_transfer_db(plot)),
        ("cm_spur_mv", 1e3 * worst(spurs, "largest")),
    ]
    return figures


def lo_lo_iq(plots, options):
    """LO-frequency voltage at the idle Q port below the I source's available voltage, half its EMF."""
    plot = _single_tran(plots)
    time, start, end = _window(plot, LO_LO_WINDOW)
    source = abs(tone(time, plot.find("lo_i_src"), F_LO, start, end))
    if source == 0:
        raise MeasureError(f"{plot.source}: the I LO source is not running")
    leakage = abs(tone(time, plot.find("lo_q_in"), F_LO, start, end))
    return [("lo_lo_isolation_db", _ratio_db(source / 2, leakage, "LO at the Q port"))]


def compression_iq_figures(plots):
    levels = []
    gains = {channel: [] for channel in iq.CHANNELS}
    for plot in plots:
        rf, intermediate = _iq_tones(plot, WINDOW)
        levels.append(1e3 * abs(rf))
        for channel, phasor in intermediate.items():
            gains[channel].append(_gain_db(rf, phasor))

    points = {}
    small = {}
    for channel in iq.CHANNELS:
        try:
            points[channel], small[channel] = compression_point(levels, gains[channel])
        except ValueError as error:
            raise MeasureError(f"{channel.upper()} channel: {error}") from None
    return _per_channel("p1db_mv", points) + _per_channel("gain_small_db", small)


def compression_iq(plots, options):
    return compression_iq_figures(plots)


def step_iq(plots, options):
    plot, time, start, end, step_mv = _step_record(plots, options)

    tones = {}
    for channel, (positive, negative) in IQ_LOADS.items():
        tones[channel] = largest_tone(time, _differential(plot, positive, negative), start, end, *BAND)

    figures = _per_channel("if_tone_dbv", {channel: dbv(peak) for channel, (_, peak) in tones.items()})
    figures += [("step_mv", step_mv)]
    if options.details:
        figures += _per_channel("if_tone_hz", {channel: hertz for channel, (hertz, _) in tones.items()})
    return figures


BENCHES = {
    "conversion": conversion,
    "share_schematic": share_schematic,
    "compression": compression,
    "compression_schematic": compression_schematic,
    "step": step,
    "conversion_iq": conversion_iq,
    "lo_lo_iq": lo_lo_iq,
    "compression_iq": compression_iq,
    "step_iq": step_iq,
}


# HELPERS

def _ratio_db(reference, amplitude, what):
    if amplitude <= 0:
        raise MeasureError(f"{what} measures exactly zero, so the ratio in dB is undefined")
    return 20 * math.log10(reference / amplitude)


def _number(value):
    text = f"{value:.9g}"
    if not any(mark in text for mark in ".e"):
        text += ".0"
    return text


def _single_tran(plots):
    tran = [plot for plot in plots if plot.types[0].lower() == "time"]
    if len(tran) != 1:
        source = plots[0].source if plots else "raw file"
        raise MeasureError(f"{source}: expected one transient plot, found {len(tran)}")
    return tran[0]


def _load(directory, bench):
    """Plots of a bench, either BENCH.raw or BENCH_1.raw .. BENCH_N.raw."""
    single = directory / f"{bench}.raw"
    pattern = re.compile(rf"{re.escape(bench)}_(\d+)\.raw")
    numbered = []
    if directory.is_dir():
        for path in directory.iterdir():
            match = pattern.fullmatch(path.name)
            if match:
                numbered.append((int(match.group(1)), path))
    numbered.sort()

    if bench.startswith("compression") and numbered:
        if single.exists():
            raise MeasureError(f"{directory}: both {single.name} and {bench}_N.raw exist")
        plots = []
        for _, path in numbered:
            plots.append(_single_tran(raw.read(path)))
        return plots

    if not single.exists():
        raise MeasureError(f"{single}: no such raw file")
    plots = raw.read(single)
    if bench.startswith("compression"):
        plots = [plot for plot in plots if plot.types[0].lower() == "time"]
    return plots


def _seconds(text):
    """A time in seconds, plain or with a SPICE suffix (50n)."""
    match = TIME.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"expected a time in seconds, got {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"expected a finite time, got {text!r}")
    return value


def _current_option(text):
    name, separator, vector = text.partition("=")
    name = name.strip().lower()
    if not separator or name not in CURRENTS or not vector.strip():
        raise argparse.ArgumentTypeError(f"expected NAME=VECTOR with NAME one of {', '.join(CURRENTS)}, got {text!r}")
    return name, vector.strip()


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _parser():
    parser = _Parser(prog="python3 -m coqara.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="raw file folder when SIGNOFF_DIR is not set")
    parser.add_argument("--current", action="append", default=[], type=_current_option,
                        metavar="i_cx=NAME", help=f"raw vector carrying one of {', '.join(CURRENTS)}")
    parser.add_argument("--step-at", type=_seconds, help="supply step instant in seconds")
    parser.add_argument("--details", action="store_true",
                        help="also print per-level and frequency figures")
    return parser


# ENTRY POINT

def figure_lines(figures):
    """The lines 'name = number' that the sign-off tool reads, from a mapping or from (name, value)
    pairs; a figure that is not finite is an error."""
    lines = []
    pairs = figures.items() if isinstance(figures, Mapping) else figures
    for name, value in pairs:
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")
        lines.append(f"{name} = {_number(value)}")
    return lines


def run_folder(explicit):
    """The folder of a run's raw files. An explicit --dir wins, so a hand run is never redirected by a stale environment."""
    folder = explicit or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def main(argv=None):
    options = _parser().parse_args(argv)
    options.currents = dict(options.current)
    try:
        plots = _load(run_folder(options.dir), options.bench)
        lines = figure_lines(BENCHES[options.bench](plots, options))
    except Exception as error:
        known = isinstance(error, (MeasureError, raw.RawFileError, ValueError))
        kind = "" if known else f"{type(error).__name__}: "
        message = " ".join(str(error).split())
        print(f"coqara.measure {options.bench}: {kind}{message}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
