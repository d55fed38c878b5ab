import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import CancelledError, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coqara import measure, raw
from coqara.tone import tone

F_RF = 2.44e9
F_LO = 2.34e9
F_IF = 100e6

# LO difference at the quad gates that steers it fully, and the sweeps that map its steering
# and its own conductance across the IF node
LO_STATIC = 0.6
LO_SWEEP = (0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.6)
CROSSING_SWEEP = (0.0, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.6)

# Peak differential IF current through the load for its compression, LO running
IF_LEVELS = (10e-6, 150e-6, 250e-6, 300e-6)
IF_SETTLE = 40e-9
IF_WINDOW = 2 / F_IF

# Conversion with the LO running and the IF nodes at AC ground, small signal first
CONVERSION_LEVELS = (5e-3, 80e-3, 160e-3)
CONVERSION_SETTLE = 30e-9
CONVERSION_WINDOW = 2 / F_IF
LO_WINDOW = 47 / F_LO
LO_EMF = 0.632456  # twice the 316 mV available from 50 ohm at 0 dBm

# LO power of the load runs beyond 0 dBm, for the switches' conductance at strong LO drive
STRONG_LO_DBM = (3, 6)

LOAD_BAND = (1e6, 1e9)
TIME_STEP = "10p"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ModelError(Exception):
    pass


# NGSPICE

def _spice_init(folder):
    """Write the folder's .spiceinit once. Rewriting it while another ngspice of the same folder
    starts can hand that run an empty file, and so other options."""
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != SPICE_INIT:
        temporary = folder / ".spiceinit.new"
        temporary.write_text(SPICE_INIT)
        temporary.replace(path)


def run(folder, name, text):
    """Run one deck in batch mode; any ngspice error voids the run."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    _spice_init(folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return _check(name, result.returncode, log.read_text())


def run_all(jobs, workers=None):
    """Run (folder, name, text) decks side by side, each in its own folder and on one thread, at most
    workers at a time. After a failure the decks not yet started are dropped, and the first failure
    is raised once the running ones have ended."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs)) or 1) as pool:
        futures = [pool.submit(_run_in, folder, name, text) for folder, name, text in jobs]
        results = []
        failure = None
        for future in futures:
            try:
                results.append(future.result())
            except ModelError as error:
                failure = failure or error
                for waiting in futures:
                    waiting.cancel()
                results.append(None)
            except CancelledError:
                results.append(None)
    if failure:
        raise failure
    return results


def _run_in(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    return run(folder, name, text)


def _check(name, code, text):
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "no such vector" in line.lower()]
    if code != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {code}"
        raise ModelError(f"{name}: ngspice failed ({reason})")
    return {key: float(value) for key, value in FIGURE.findall(text)}


def need(figures, name, deck):
    if name not in figures:
        raise ModelError(f"{deck}: ngspice printed no {name}")
    return figures[name]


# DECKS
# Each block deck runs the blocks through the netlist of this corner, with the bias generator of
# the mixer and its 100 uA reference, so they carry the extracted core where signoff supplies it.

def _head(title, header, netlist):
    return f"""* {title}
.include {header}
.include {netlist}

* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Ven en 0 {{vdd}}
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
"""


BENCH_LOADS = """
* BENCH LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p
"""


def lo_drive(emf=None):
    return f"""
* LO FROM 50 OHM, THROUGH THE MIXER'S BALUN
Vlo lo_src 0 dc 0 sin(0 {emf or LO_EMF:.6g} {F_LO:g})
Rlo lo_src lo_in 50
Xbalun_lo lo_in vcm_lo lo_p lo_n 0 balun_lo
"""


def _echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\"\n"


def _complex(name, expression):
    return (f"let {name}_c = {expression}\n" + _echo(f"{name}_re", f"real({name}_c)")
            + _echo(f"{name}_im", f"imag({name}_c)"))


def quad_deck(header, netlist):
    """Quad steering, gate admittances and LO feedthrough, with the IF nodes held at AC ground
    through current sensors."""
    text = _head("coqara model fit: gm stage and quad, IF nodes at AC ground", header, netlist)
    text += f"""
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer
{BENCH_LOADS}
* GATE DRIVE
Vrf_p rf_p vcm_rf dc 0 ac 0.5
Vrf_n rf_n vcm_rf dc 0 ac -0.5
Vlo_p lo_p vcm_lo dc {LO_STATIC / 2:g} ac 0
Vlo_n lo_n vcm_lo dc {-LO_STATIC / 2:g} ac 0

* IF SENSE
Vs_p ifc_p sense_p 0
Cs_p sense_p 0 10n
Vs_n ifc_n sense_n 0
Cs_n sense_n 0 10n

.control
set noaskquit
"""
    for index, vd in enumerate(LO_SWEEP):
        text += f"alter vlo_p dc = {vd / 2:g}\nalter vlo_n dc = {-vd / 2:g}\n"
        text += f"ac lin 1 {F_RF:g} {F_RF:g}\n"
        text += _complex(f"steer_{index}", "(i(vs_n) - i(vs_p)) / 2")
        if vd == LO_STATIC:
            text += _complex("rf_gate", "-i(vrf_p) / 0.5")

    # LO drive at the crossing, RF off
    text += "alter vrf_p acmag = 0\nalter vrf_n acmag = 0\n"
    text += "alter vlo_p dc = 0\nalter vlo_n dc = 0\nalter vlo_p acmag = 0.5\nalter vlo_n acmag = 0.5\n"
    text += "alter vlo_n acphase = 180\n"
    text += f"ac lin 1 {F_LO:g} {F_LO:g}\n"
    text += _complex("lo_gate", "-i(vlo_p) / 0.5")
    text += _complex("feedthrough", "(i(vs_n) - i(vs_p)) / 2")

    return text + ".endc\n.end\n"


def gm_deck(header, netlist, root):
    """The gm stage's own small-signal transconductance, its drains at AC ground. The drawn core
    has no gm drain port, so this block runs on its schematic."""
    text = _head("coqara model fit: gm stage alone", header, netlist)
    text += f"""
.include {root / "spice" / "gm_stage.spice"}
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Vrf_p rf_p vcm_rf dc 0 ac 0.5
Vrf_n rf_n vcm_rf dc 0 ac -0.5
Vs_p gm_p sense_p 0
Cs_p sense_p 0 10n
Vs_n gm_n sense_n 0
Cs_n sense_n 0 10n

.control
set noaskquit
ac lin 1 {F_RF:g} {F_RF:g}
"""
    text += _complex("gm", "i(vs_n) - i(vs_p)")
    return text + ".endc\n.end\n"


def load_deck(header, netlist):
    """The IF load with the quad static and the buffers on their bench loads, driven by a
    current through the load from ifc_p to ifc_n."""
    text = _head("coqara model fit: IF load and buffer", header, netlist)
    text += f"""
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vbuf 0 if_buffer
Vbuf vbuf 0 {{vdd}}
{BENCH_LOADS}
* GATES AT REST, QUAD STATIC
Vrf_p rf_p vcm_rf 0
Vrf_n rf_n vcm_rf 0
Vlo_p lo_p vcm_lo dc {LO_STATIC / 2:g}
Vlo_n lo_n vcm_lo dc {-LO_STATIC / 2:g}

* IF CURRENT
Iif_p 0 ifc_p dc 0 ac 1
Iif_n ifc_n 0 dc 0 ac 1

.control
set noaskquit
op
"""
    text += _echo("v_ifc", "(v(ifc_p) + v(ifc_n)) / 2")
    text += _echo("v_out", "(v(if_p) + v(if_n)) / 2")
    text += _echo("i_supply", "-i(vdd) - i(vbuf)")
    text += _echo("i_buffer", "-i(vbuf)")
    text += _echo("v_iref", "v(iref)")
    text += _echo("v_cm_rf", "v(vcm_rf)")
    text += _echo("v_cm_lo", "v(vcm_lo)")
    text += "ac dec 20 1meg 5g\nlet zd = v(ifc_p) - v(ifc_n)\nlet zl = v(load_p) - v(load_n)\n"
    text += "write load_ac.raw zd zl\n"
    for index, vd in enumerate(CROSSING_SWEEP):
        text += f"alter vlo_p dc = {vd / 2:g}\nalter vlo_n dc = {-vd / 2:g}\n"
        text += f"ac lin 1 {F_IF:g} {F_IF:g}\n"
        text += _complex(f"cross_{index}", "v(ifc_p) - v(ifc_n)")
    return text + ".endc\n.end\n"


def switching_deck(header, netlist, arf=0.0, iif=0.0, lo_emf=None):
    """The core with the LO running, since the quad's switching sets both parts of the fit: an RF
    level at the gates into IF nodes shorted by the sense sources, or an IF current through the
    load with RF off."""
    converting = arf > 0
    settle = CONVERSION_SETTLE if converting else IF_SETTLE
    window = CONVERSION_WINDOW if converting else IF_WINDOW
    text = _head("coqara model fit: quad switching", header, netlist)
    text += f"""
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer
{BENCH_LOADS}{lo_drive(lo_emf)}
* RF AT THE GATES
Vrf_p rf_p vcm_rf dc 0 sin(0 {arf / 2:g} {F_RF:g})
Vrf_n rf_n vcm_rf dc 0 sin(0 {-arf / 2:g} {F_RF:g})

* IF SENSE
Vs_p ifc_p sense_p 0
Rs_p sense_p hold_p {"1m" if converting else "1g"}
Cs_p hold_p 0 10n
Vs_n ifc_n sense_n 0
Rs_n sense_n hold_n {"1m" if converting else "1g"}
Cs_n hold_n 0 10n

* IF CURRENT
Iif_p 0 ifc_p dc 0 sin(0 {iif:g} {F_IF:g})
Iif_n ifc_n 0 dc 0 sin(0 {iif:g} {F_IF:g})

.control
set noaskquit
tran {TIME_STEP} {settle + window:.6g} {0.9 * settle:.6g} {TIME_STEP}
let lo = v(lo_p) - v(lo_n)
let sense = (i(vs_n) - i(vs_p)) / 2
let vd_ifc = v(ifc_p) - v(ifc_n)
write switching.raw lo sense vd_ifc
.endc
.end
"""
    return text


def buffer_deck(header, netlist, v_ifc):
    """The buffer alone, its inputs at the IF node's rest level and no output load."""
    text = _head("coqara model fit: buffer", header, netlist)
    text += f"""
Xbuf in_p in_n if_p if_n nb_buf vdd 0 if_buffer
Vin_p in_p 0 dc {v_ifc:.6g} ac 0.5
Vin_n in_n 0 dc {v_ifc:.6g} ac -0.5
Iout_p 0 if_p dc 0 ac 0

.control
set noaskquit
ac lin 1 {F_IF:g} {F_IF:g}
"""
    text += _complex("gain_open", "(v(if_p) - v(if_n))")
    text += "alter vin_p acmag = 0\nalter vin_n acmag = 0\nalter iout_p acmag = 1\n"
    text += f"ac lin 1 {F_IF:g} {F_IF:g}\n"
    text += _complex("z_out", "v(if_p)")
    return text + ".endc\n.end\n"


# FIT

def _c(figures, name, deck):
    return complex(need(figures, f"{name}_re", deck), need(figures, f"{name}_im", deck))


def tanh_fundamental(x):
    """Fundamental amplitude of tanh(x sin t), for an array of x."""
    theta = (np.arange(256) + 0.5) * (2 * np.pi / 256)
    x = np.atleast_1d(np.asarray(x, dtype=float))
    return 2 * np.mean(np.tanh(np.outer(x, np.sin(theta))) * np.sin(theta), axis=1)


def fit_scale(values, shape, candidates):
    """The candidate whose shape(values, candidate) has the least squared error, refined on a
    log grid around the best."""
    best = None
    grid = np.asarray(candidates, dtype=float)
    for _ in range(3):
        errors = [float(np.sum(shape(candidate) ** 2)) for candidate in grid]
        index = int(np.argmin(errors))
        best = grid[index]
        low = grid[max(index - 1, 0)]
        high = grid[min(index + 1, len(grid) - 1)]
        grid = np.geomspace(low, high, 41)
    if best is None or not math.isfinite(best):
        raise ModelError("fit found no value")
    return float(best)


def fit_saturation(levels, currents, gain):
    """isat of share/2 isat tanh(gm v / isat) against the fundamental of the sensed current, given
    the small-signal transconductance at the quad gain = share gm / 2."""
    levels = np.asarray(levels)
    relative = np.asarray(currents) / (gain * levels)

    def error(isat_share):
        x = gain * levels / isat_share
        return 20 * np.log10(isat_share * tanh_fundamental(x) / (gain * levels)) - 20 * np.log10(relative)

    return fit_scale(levels, error, np.geomspace(1e-5, 1e-1, 80))


def fit_load(frequency, admittance):
    """r_l0, c_l, g_n and tau of Y = 1/r_l0 + j w c_l - g_n j w tau / (1 + j w tau), least squares
    relative to |Y|, with tau on a grid."""
    omega = 2 * np.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    weight = 1 / np.abs(admittance)
    best = None
    for tau in np.geomspace(0.5e-9, 100e-9, 400):
        high_pass = 1j * omega * tau / (1 + 1j * omega * tau)
        columns = np.stack([np.ones_like(omega) + 0j, 1j * omega, -high_pass], axis=1) * weight[:, None]
        target = admittance * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        residual = float(np.sum((matrix @ solution - vector) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    _, tau, (g_0, c_l, g_n) = best
    if g_0 <= 0 or c_l < 0 or g_n < 0:
        raise ModelError(f"load fit out of range (g0 {g_0:.3g} S, c {c_l:.3g} F, g_n {g_n:.3g} S)")
    return {"r_l0": 1 / g_0, "c_l": c_l, "g_n": g_n, "tau": tau}


def load_admittance(load, frequency):
    omega = 2 * np.pi * frequency
    return (1 / load["r_l0"] + 1j * omega * load["c_l"]
            - load["g_n"] * 1j * omega * load["tau"] / (1 + 1j * omega * load["tau"]))


def limit_current(swing, i_l, v_l):
    x = np.clip(swing / v_l, -20, 20)
    return i_l * (np.sinh(x) - x)


def limited_swing(current, linear, i_l, v_l):
    """Fundamental of the differential swing when the load's limit adds
    i_l (sinh(v / v_l) - v / v_l), by a describing function."""
    theta = (np.arange(256) + 0.5) * (2 * np.pi / 256)

    def excess(swing):
        limit = 2 * np.mean(limit_current(swing * np.sin(theta), i_l, v_l) * np.sin(theta)) / swing
        return swing * abs(linear + limit) - current

    low, high = 1e-9, current / abs(linear) * 1.000001
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_limit(currents, swings, linear):
    """i_l and v_l of the load's limit, least squares on the compression in dB."""
    currents = np.asarray(currents)
    measured = 20 * np.log10(np.asarray(swings) / currents)
    measured -= measured[0]
    if measured.min() > -0.2:
        raise ModelError(f"the load compresses by only {-measured.min():.2f} dB over the sweep")

    def error(i_l, v_l):
        model = np.array([20 * np.log10(limited_swing(i, linear, i_l, v_l) / i) for i in currents])
        return float(np.sum((model - model[0] - measured) ** 2))

    best = None
    for i_l in np.geomspace(1e-9, 1e-3, 31):
        for v_l in np.geomspace(0.02, 1.0, 31):
            found = error(i_l, v_l)
            if best is None or found < best[0]:
                best = (found, i_l, v_l)

    # Refine around the best grid point
    _, i_l, v_l = best
    for i_scale in np.geomspace(0.6, 1.6, 11):
        for v_scale in np.geomspace(0.88, 1.12, 11):
            found = error(i_l * i_scale, v_l * v_scale)
            if found < best[0]:
                best = (found, i_l * i_scale, v_l * v_scale)
    return {"i_l": best[1], "v_l": best[2]}


def fit_switch_conductance(drives, excess, v_x):
    """c_x, g_t and v_t of the quad's IF conductance with the LO running, 2 f_LO c_x tanh(A / v_x)
    + g_t I0(A / v_t) at the LO amplitude A, least squares on the excess over the static load. With
    one LO level there is no g_t."""
    drives = np.asarray(drives, dtype=float)
    excess = np.asarray(excess, dtype=float)
    crossing = 2 * F_LO * np.tanh(drives / v_x)
    if len(drives) == 1:
        return {"c_x": max(float(excess[0]), 0.0) / float(crossing[0]), "g_t": 0.0, "v_t": 0.3}
    best = None
    for v_t in np.geomspace(0.02, 2.0, 400):
        peaks = np.i0(np.minimum(drives / v_t, 700))
        matrix = np.stack([crossing, peaks], axis=1) / excess.max()
        solution, *_ = np.linalg.lstsq(matrix, excess / excess.max(), rcond=None)
        if (solution < 0).any():
            continue
        residual = float(np.sum((matrix @ solution - excess / excess.max()) ** 2))
        if best is None or residual < best[0]:
            best = (residual, v_t, solution)
    shown = ", ".join(f"{value:.3g}" for value in excess)
    if best is None or math.sqrt(best[0] / len(excess)) > 0.05:
        raise ModelError(f"no switch conductance fits the excess {shown} S within 5%")
    _, v_t, (c_x, g_t) = best
    return {"c_x": float(c_x), "g_t": float(g_t), "v_t": float(v_t)}


def fit_crossing(levels, conductance):
    """g_x and v_x of g_x / cosh(v / v_x)^2 against the quad's own IF conductance, LO static."""
    levels = np.asarray(levels)
    conductance = np.asarray(conductance)
    g_x = max(float(conductance[0]), 0.0)
    if g_x == 0:
        return {"g_x": 0.0, "v_x": 0.05}
    v_x = fit_scale(levels, lambda v_x: (g_x / np.cosh(levels / v_x) ** 2 - conductance) / g_x,
                    np.geomspace(5e-3, 1.0, 60))
    return {"g_x": g_x, "v_x": v_x}


def _tone_of(plot, name, frequency, window):
    time = plot.scale.real
    end = time[-1]
    return tone(time, plot.find(name).real, frequency, end - window, end)


def fit_steering(levels, steer):
    """v_k of tanh(v / v_k) against the steered part of the full transconductance."""
    levels = np.asarray(levels)
    steer = np.asarray(steer)
    if not (0.9 < steer[-1] < 1.1) or abs(steer[0]) > 0.05:
        raise ModelError(f"the quad does not steer from 0 to 1 over the sweep ({steer[0]:.3g} to {steer[-1]:.3g})")
    return fit_scale(levels, lambda v_k: np.tanh(levels / v_k) - steer, np.geomspace(5e-3, 1.0, 60))


def _sine_reference(plot, amplitude, frequency, window):
    time = plot.scale.real
    end = time[-1]
    return tone(time, amplitude * np.sin(2 * np.pi * frequency * time), frequency, end - window, end)


def fit_jobs(folder, header, netlist, root, large_signal=True):
    """The block decks of the fit, each in a folder of its own. The small-signal fit takes the first
    RF level and the first IF current only."""
    jobs = [(folder / "fit_quad", "fit_quad", quad_deck(header, netlist)),
            (folder / "fit_gm", "fit_gm", gm_deck(header, netlist, root)),
            (folder / "fit_load", "fit_load", load_deck(header, netlist))]
    levels = CONVERSION_LEVELS if large_signal else CONVERSION_LEVELS[:1]
    currents = IF_LEVELS if large_signal else IF_LEVELS[:1]
    jobs += [(folder / f"switching_{index}", "switching", switching_deck(header, netlist, arf=level))
             for index, level in enumerate(levels, start=1)]
    jobs += [(folder / f"limit_{index}", "switching", switching_deck(header, netlist, iif=current))
             for index, current in enumerate(currents, start=1)]
    if large_signal:
        jobs += [(folder / f"strong_lo_{dbm}", "switching",
                  switching_deck(header, netlist, iif=IF_LEVELS[0], lo_emf=LO_EMF * 10 ** (dbm / 20)))
                 for dbm in STRONG_LO_DBM]
    return jobs


def fit(folder, header, netlist, root, large_signal=True, others=()):
    """Every model parameter from the block decks of this corner, run side by side with the decks
    in others, whose figures are returned beside the parameters.

    Without large_signal the card has no amplitude limits (isat of 1 A and no load knee), which
    serves the gain comparison at the conversion testbench's 3 mV at the gates."""
    jobs = list(others) + fit_jobs(folder, header, netlist, root, large_signal)
    results = run_all(jobs)
    figures = {job[0].name: result for job, result in zip(jobs, results)}
    quad, gm_stage, load = (figures[name] for name in ("fit_quad", "fit_gm", "fit_load"))
    buffer = run_all([(folder / "fit_buffer", "fit_buffer",
                       buffer_deck(header, netlist, need(load, "v_ifc", "fit_load")))])[0]
    levels = CONVERSION_LEVELS if large_signal else CONVERSION_LEVELS[:1]
    currents = IF_LEVELS if large_signal else IF_LEVELS[:1]

    parameters = {
        "idd": need(load, "i_supply", "fit_load") - 100e-6,
        "v_iref": need(load, "v_iref", "fit_load"),
        "vcm_rf_dc": need(load, "v_cm_rf", "fit_load"),
        "vcm_lo_dc": need(load, "v_cm_lo", "fit_load"),
        "v_ifc": need(load, "v_ifc", "fit_load"),
        "v_out": need(load, "v_out", "fit_load"),
        "i_sink": need(load, "i_buffer", "fit_load") / 2,
    }

    # Gates, per gate to ground
    rf_gate = _c(quad, "rf_gate", "fit_quad")
    lo_gate = _c(quad, "lo_gate", "fit_quad")
    parameters |= {
        "g_rf": max(rf_gate.real, 0.0), "c_rf": rf_gate.imag / (2 * np.pi * F_RF),
        "g_lo": max(lo_gate.real, 0.0), "c_lo": lo_gate.imag / (2 * np.pi * F_LO),
    }
    feedthrough = _c(quad, "feedthrough", "fit_quad")
    parameters |= {"g_ft": feedthrough.real, "c_ft": feedthrough.imag / (2 * np.pi * F_LO)}

    # Quad steering against a static LO, projected on the fully steered phase
    steering = [_c(quad, f"steer_{index}", "fit_quad") for index in range(len(LO_SWEEP))]
    full = steering[LO_SWEEP.index(LO_STATIC)]
    steer = [(value * full.conjugate()).real / abs(full) ** 2 for value in steering]
    parameters["v_k"] = fit_steering(LO_SWEEP, steer)

    # gm stage: share and saturation from the IF current of the switching quad and its compression
    gm = abs(_c(gm_stage, "gm", "fit_gm"))
    plots = [raw.read_tran(folder / f"switching_{index}" / "switching.raw") for index in range(1, len(levels) + 1)]
    currents_if = [abs(_tone_of(plot, "sense", F_IF, CONVERSION_WINDOW)) for plot in plots]
    lo_amplitude = abs(_tone_of(plots[0], "lo", F_LO, LO_WINDOW))
    commutation = tanh_fundamental(lo_amplitude / parameters["v_k"])[0]
    small = currents_if[0] / levels[0]
    parameters["gm"] = gm
    parameters["share"] = 4 * small / (gm * commutation)
    parameters["isat"] = fit_saturation(levels, currents_if, small) * gm / small if large_signal else 1.0

    # Load, from its differential impedance across the IF band, quad static
    found = [plot for plot in raw.read(folder / "fit_load" / "load_ac.raw") if plot.types[0].lower() == "frequency"]
    if len(found) != 1:
        raise ModelError(f"load_ac.raw: expected one AC plot, found {len(found)}")
    frequency = found[0].scale.real
    impedance = found[0].find("zd")
    band = (frequency >= LOAD_BAND[0]) & (frequency <= LOAD_BAND[1])
    load_fit = fit_load(frequency[band], 1 / impedance[band])
    parameters |= load_fit

    # The quad's own conductance across the IF node: its shape against a static LO, its size
    # from the load with the LO running
    static = 1 / _c(load, f"cross_{len(CROSSING_SWEEP) - 1}", "fit_load")
    crossing = [(1 / _c(load, f"cross_{index}", "fit_load") - static).real for index in range(len(CROSSING_SWEEP))]
    v_x = fit_crossing(CROSSING_SWEEP, crossing)["v_x"]
    swings = []
    admittances = []
    for index, current in enumerate(currents, start=1):
        plot = raw.read_tran(folder / f"limit_{index}" / "switching.raw")
        swing = _tone_of(plot, "vd_ifc", F_IF, IF_WINDOW)
        swings.append(abs(swing))
        admittances.append(_sine_reference(plot, current, F_IF, IF_WINDOW) / swing)
        if index == 1:
            lo_running = abs(_tone_of(plot, "lo", F_LO, LO_WINDOW))
    running = admittances[0]
    static_load = load_admittance(load_fit, F_IF).real
    parameters["v_x"] = v_x
    drives = [lo_running]
    excess = [running.real - static_load]
    if large_signal:
        for dbm in STRONG_LO_DBM:
            plot = raw.read_tran(folder / f"strong_lo_{dbm}" / "switching.raw")
            drives.append(abs(_tone_of(plot, "lo", F_LO, LO_WINDOW)))
            swing = _tone_of(plot, "vd_ifc", F_IF, IF_WINDOW)
            excess.append((_sine_reference(plot, IF_LEVELS[0], F_IF, IF_WINDOW) / swing).real - static_load)
    parameters |= fit_switch_conductance(drives, excess, v_x)

    # Load limit, with the LO running
    parameters |= fit_limit(currents, swings, running) if large_signal else {"i_l": 0.0, "v_l": 1.0}

    # Buffer: open-circuit gain behind r_out in parallel with c_out
    z_out = _c(buffer, "z_out", "fit_buffer")
    admittance = 1 / z_out
    omega = 2 * np.pi * F_IF
    parameters["r_out"] = 1 / admittance.real
    parameters["c_out"] = max(admittance.imag / omega, 0.0)
    gain_open = _c(buffer, "gain_open", "fit_buffer")
    parameters["a_buf"] = abs(gain_open * (1 + 1j * omega * parameters["r_out"] * parameters["c_out"]))

    return parameters, [figures[job[0].name] for job in others]


def model_card(parameters, name="coqara_fit"):
    lines = [f".model {name} coqara_va"]
    for key in sorted(parameters):
        lines.append(f"+ {key}={parameters[key]:.6e}")
    return "\n".join(lines) + "\n"


# WHOLE MIXER
# The model and the transistors run through the same testbench decks. Only the coqara subcircuit
# differs: the top of spice/coqara.spice around the netlist's cells, or the model behind the same
# baluns.

def top_subcircuit(root, name="coqara"):
    text = (root / "spice" / f"{name}.spice").read_text()
    pattern = rf"^\.subckt {name}\b.*?^\.ends {name}\b.*$"
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"spice/{name}.spice holds no subcircuit {name}")
    return match.group(0) + "\n"


def model_subcircuit(root):
    return (root / "model" / "coqara_model.spice").read_text()


def whole_deck(deck, header, netlist, top, osdi=None, card=""):
    text = deck.read_text()
    lines = text.splitlines()
    title, body = lines[0], [line for line in lines[1:] if not line.lower().startswith(".include")]
    parts = [title]
    if osdi:
        parts += [".control", f"pre_osdi {osdi}", ".endc"]
    parts += [f".include {header}", f".include {netlist}", top, card]
    return "\n".join(parts + body) + "\n"


def conversion_gain(path):
    plot = measure._single_tran(raw.read(path))
    rf, intermediate = measure._conversion_tones(plot, measure.WINDOW)
    return measure._gain_db(rf, intermediate)


def compile_model(root, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(root / "model" / "coqara.va"), "-o", str(out)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return out


def bench(root, folder, header, netlist):
    """The model's conversion gain against the transistors', both through the conversion testbench
    without probes inside the core. The transistor run goes beside the small-signal fit."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(root, folder / "coqara.osdi")
    conversion = root / "benches" / "model_conversion.sp"
    transistors = (folder / "transistor_conversion", "conversion",
                   whole_deck(conversion, header, netlist, top_subcircuit(root)))
    parameters, _ = fit(folder, header, netlist, root, large_signal=False, others=[transistors])
    card = model_card(parameters)
    (folder / "coqara_fit.model").write_text(card)
    run_all([(folder / "model_conversion", "conversion",
              whole_deck(conversion, header, netlist, model_subcircuit(root), osdi, card))])

    gain_model = conversion_gain(folder / "model_conversion" / "conversion.raw")
    gain_transistors = conversion_gain(folder / "transistor_conversion" / "conversion.raw")
    return fit_figures(parameters, large_signal=False) | {
        "gain_error_db": gain_model - gain_transistors,
        "gain_model_db": gain_model,
        "gain_transistors_db": gain_transistors,
    }


def fit_figures(parameters, large_signal=True):
    figures = {
        "fit_gm_ms": 1e3 * parameters["gm"],
        "fit_share": parameters["share"],
        "fit_v_k_mv": 1e3 * parameters["v_k"],
        "fit_r_l0_kohm": 1e-3 * parameters["r_l0"],
        "fit_g_n_ms": 1e3 * parameters["g_n"],
        "fit_tau_ns": 1e9 * parameters["tau"],
        "fit_c_l_ff": 1e15 * parameters["c_l"],
        "fit_c_x_ff": 1e15 * parameters["c_x"],
        "fit_a_buf": parameters["a_buf"],
        "fit_r_out_ohm": parameters["r_out"],
        "fit_i_sink_ma": 1e3 * parameters["i_sink"],
    }
    if large_signal:
        figures |= {"fit_isat_ma": 1e3 * parameters["isat"], "fit_v_l_mv": 1e3 * parameters["v_l"],
                    "fit_i_l_ua": 1e6 * parameters["i_l"], "fit_g_t_us": 1e6 * parameters["g_t"],
                    "fit_v_t_mv": 1e3 * parameters["v_t"]}
    return figures


# ENTRY POINT

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run through signoff")
    return value


def serve(program, function, argv=None):
    """A command testbench: function(root, folder, header, netlist) in signoff's run folder, its
    figures printed as signoff reads them, and exit status 1 on any failure."""
    argparse.ArgumentParser(prog=f"python3 -m {program}").parse_args(argv)
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = Path(_environment("SIGNOFF_HEADER"))
        netlist = Path(_environment("SIGNOFF_NETLIST"))
        figures = function(Path.cwd(), folder, header, netlist)
        lines = measure.figure_lines(figures)
    except Exception as error:
        known = isinstance(error, (ModelError, measure.MeasureError, raw.RawFileError, ValueError))
        kind = "" if known else f"{type(error).__name__}: "
        print(f"{program}: {kind}{' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return serve("coqara.model", bench, argv)


if __name__ == "__main__":
    sys.exit(main())
