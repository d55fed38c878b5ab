import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from coqara import raw
from coqara.measure import F_IF, F_LO, F_RF, figure_lines, run_folder

BOLTZMANN = 1.380649e-23
SIDEBANDS = (F_LO - F_IF, F_RF)
STATES = ("high", "low")

# Weights per frozen state, so that the mean of the two states is the output density at IF.
COMMUTED = (2 / math.pi) ** 2  # each sideband, commuted by a square wave of +-1
GATED_SIDEBAND = 2 / math.pi**2  # each sideband, gated by 0/1 and counted in one state of two
GATED_IF = 0.5  # the gate's mean of 1/2, squared, counted in one state of two

# Instance paths of the noise deck by the part of the mixer they sit in, first match first. The
# deck opens mixer_core into Xgm, Xquad and Xload. bias_gen feeds both sides, so it is kept in both
# runs; its lines are common mode and add almost nothing. A new device fails the run until it is
# placed here.
PARTS = (
    ("check", ("xrcheck.",)),
    ("switch", ("xquad.xmsw", "rlo_p", "rlo_n")),
    ("bias", ("xbias.",)),
    ("rf", ("rrf", "xbalun_rf.", "xgm.", "xquad.xmsrc", "xquad.xrkeep")),
    ("if", ("xload.", "xbuf.", "rlp", "rln")),
)
SOURCE = "rrf"


@dataclass(frozen=True)
class Channel:
    """Where one channel's estimate reads its raw files, nets and device parts."""
    name: str  # tag in the raw file names, empty for the single mixer
    ifc: tuple[str, str]
    load: tuple[str, str]
    parts: tuple


SINGLE = Channel("", ("ifc_p", "ifc_n"), ("load_p", "load_n"), PARTS)

RESISTOR_TOLERANCE = 0.02
SUM_TOLERANCE = 1e-3


class NoiseError(Exception):
    pass


# RAW FILES

def _plot(folder, name, kind):
    path = folder / f"{name}.raw"
    if not path.exists():
        raise NoiseError(f"{path}: no such raw file")
    plots = [plot for plot in raw.read(path) if kind in plot.plotname.lower()]
    if len(plots) != 1:
        raise NoiseError(f"{path}: expected one {kind} plot, found {len(plots)}")
    return plots[0]


def _at(plot, frequencies):
    scale = plot.scale.real
    rows = []
    for frequency in frequencies:
        hits = np.flatnonzero(np.abs(scale - frequency) < 1.0)
        if len(hits) != 1:
            raise NoiseError(f"{plot.source}: no point at {frequency:.6g} Hz")
        rows.append(hits[0])
    return rows


def _differential(plot, positive, negative, rows):
    return (plot.find(positive) - plot.find(negative))[rows]


# NOISE CONTRIBUTIONS

def _contributions(plot, rows):
    """Squared output density of each device (V^2/Hz) at the given rows, keyed by instance path."""
    names = [name for name in plot.names if name.lower().startswith("onoise")]
    if "onoise_spectrum" not in [name.lower() for name in names]:
        raise NoiseError(f"{plot.source}: no onoise_spectrum")
    devices = {}
    for name in names:
        lowered = name.lower()
        if lowered == "onoise_spectrum":
            continue
        # A device's own sources (thermal, 1overf, id, rbpb ...) extend its total's name.
        if any(other != name and lowered.startswith((other.lower() + ".", other.lower() + "_"))
               for other in names):
            continue
        path = lowered[len("onoise"):].lstrip("._")
        if path[:2] in ("m.", "r."):
            path = path[2:]
        density = plot.find(name).real[rows]
        if np.any(density < 0):
            raise NoiseError(f"{plot.source}: {name} is negative")
        devices[path] = density**2
    if not devices:
        raise NoiseError(
            f"{plot.source}: no device contributions (run noise with pts_per_summary)"
        )

    total = plot.find("onoise_spectrum").real[rows] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise NoiseError(f"{plot.source}: device contributions do not add up to onoise_spectrum")
    return devices


def _part(path, parts=PARTS):
    for part, prefixes in parts:
        if path.startswith(prefixes):
            return part
    raise NoiseError(f"device {path} belongs to no known part of the mixer")


# ESTIMATE

def _state(folder, state, channel=SINGLE):
    tag = f"{channel.name}_{state}" if channel.name else state
    rf_noise = _plot(folder, f"noise_rf_{tag}", "noise spectral density")
    if_noise = _plot(folder, f"noise_if_{tag}", "noise spectral density")
    rf_impedance = _plot(folder, f"z_rf_{tag}", "ac")
    if_impedance = _plot(folder, f"z_if_{tag}", "ac")
    gain = _plot(folder, f"gain_rf_{state}", "ac")

    # Transimpedances from a differential current into ifc.
    z_rf = _differential(rf_impedance, *channel.ifc, _at(rf_impedance, SIDEBANDS))
    z_if = _differential(if_impedance, *channel.load, _at(if_impedance, (F_IF,)))[0]
    if np.any(np.abs(z_rf) == 0) or abs(z_if) == 0:
        raise NoiseError(f"{state}: a transimpedance is zero")
    to_output = abs(z_if) ** 2 / np.abs(z_rf) ** 2

    rf_devices = _contributions(rf_noise, _at(rf_noise, SIDEBANDS))
    if_devices = _contributions(if_noise, _at(if_noise, (F_IF,)))
    if SOURCE not in rf_devices:
        raise NoiseError(f"{rf_noise.source}: no contribution of the source resistor {SOURCE}")

    parts = {"source": 0.0, "rf": 0.0, "switch": 0.0, "if": 0.0}
    for path, density in rf_devices.items():
        part = _part(path, channel.parts)
        converted = float(np.sum(density * to_output))
        if part in ("rf", "bias"):
            parts["rf"] += COMMUTED * converted
        elif part == "switch":
            parts["switch"] += GATED_SIDEBAND * converted
        if path == SOURCE:
            parts["source"] = COMMUTED * converted
    for path, density in if_devices.items():
        part = _part(path, channel.parts)
        if part in ("if", "bias"):
            parts["if"] += float(density[0])
        elif part == "switch":
            parts["switch"] += GATED_IF * float(density[0])

    # Conversion gain from the gates to the load with the same commutation.
    rows = _at(gain, SIDEBANDS)
    gates = _differential(gain, "rf_p", "rf_n", rows)
    current = _differential(gain, *channel.ifc, rows) / z_rf
    parts["gain"] = 20 * math.log10((2 / math.pi) * abs(current[-1] / gates[-1]) * abs(z_if))
    return parts


def _resistor_ratio(folder, temperature):
    """Output density of the lone poly resistor over 4kT Re(Z) of its node."""
    noise = _plot(folder, "noise_check", "noise spectral density")
    impedance = _plot(folder, "z_check", "ac")
    density = noise.find("onoise_spectrum").real[_at(noise, (F_IF,))][0] ** 2
    resistance = impedance.find("rcheck")[_at(impedance, (F_IF,))][0].real
    kelvin = temperature + 273.15
    return density / (4 * BOLTZMANN * kelvin * resistance)


def resistor_ratio(folder, temperature):
    ratio = _resistor_ratio(folder, temperature)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise NoiseError(
            f"res_high_po gives {ratio:.3f} of its thermal noise in .noise, so the estimate "
            "would miss the poly resistors"
        )
    return ratio


def channel_estimate(folder, channel=SINGLE):
    states = [_state(folder, state, channel) for state in STATES]
    mean = {key: sum(state[key] for state in states) / len(states) for key in states[0]}
    if mean["source"] <= 0:
        raise NoiseError("the source resistor makes no output noise")
    total = mean["rf"] + mean["switch"] + mean["if"]
    return {
        "nf_dsb_db": 10 * math.log10(total / mean["source"]),
        "nf_rf_side_db": 10 * math.log10(mean["rf"] / mean["source"]),
        "if_side_share": (mean["switch"] + mean["if"]) / total,
        "frozen_gain_db": mean["gain"],
    }


def estimate(folder, temperature):
    ratio = resistor_ratio(folder, temperature)
    return channel_estimate(folder) | {"resistor_noise_ratio": ratio}


# ENTRY POINT

def _parser(program="python3 -m coqara.noise"):
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--dir", help="raw file folder when SIGNOFF_DIR is not set")
    parser.add_argument("--temp", type=float, help="circuit temperature in C when SIGNOFF_TEMP is not set")
    return parser


def serve(program, function, argv=None):
    """Figures of function(folder, temperature) printed as signoff reads them, exit status 1 on any
    failure."""
    options = _parser(f"python3 -m {program}").parse_args(argv)
    try:
        folder = run_folder(options.dir)
        temperature = options.temp
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise NoiseError("set SIGNOFF_TEMP or pass --temp")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        lines = figure_lines(function(folder, temperature))
    except (NoiseError, raw.RawFileError, ValueError) as error:
        print(f"{program}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return serve("coqara.noise", estimate, argv)


if __name__ == "__main__":
    sys.exit(main())
