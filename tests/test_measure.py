import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coqara import raw
from coqara.tone import WindowError, compression_point, dbv, largest_tone, tone, worst

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
FIGURE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")

F_RF = 2.44e9
F_LO = 2.34e9
F_IF = 100e6


# SIMULATION AND CLI HELPERS

def _simulate(folder, deck, substitutions=(), subfolders=()):
    text = (CASES / deck).read_text()
    for old, new in substitutions:
        assert old in text, f"{deck} has no {old!r}"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    for name in subfolders:
        (folder / name).mkdir(exist_ok=True)
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, env=environment,
        capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return folder


def _measure(*arguments, signoff_dir=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "coqara.measure", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def _figures(run):
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def _failed(run, *words):
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


CURRENTS = ("--current", "i_cx=@c_cx[i]", "--current", "i_gm=i(@r_gm[i])",
            "--current", "i_pmos=@c_pmos[i]")
SHARE = 2 * math.pi * F_RF * 0.1e-12 * 1e3  # against the NMOS current alone


# FIXTURES

@pytest.fixture(scope="module")
def tones(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("tones"), "tones.sp")


@pytest.fixture(scope="module")
def conversion(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conversion")
    return _simulate(folder, "conversion.sp", subfolders=["named"])


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return _simulate(
        tmp_path_factory.mktemp("swapped"), "conversion.sp",
        substitutions=[(".param lo_sign=1", ".param lo_sign=-1")], subfolders=["named"],
    )


@pytest.fixture(scope="module")
def compression(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("compression"), "compression.sp", subfolders=["plots"])


@pytest.fixture(scope="module")
def supply_step(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("step"), "step.sp")


# TONE MEASUREMENT

def test_known_tones_on_uneven_grid(tones):
    plot = raw.read_tran(tones / "tones.raw")
    time = plot.scale
    wave = plot.find("V(A)")
    steps = np.diff(time)
    assert steps.max() > 1e3 * steps.min()
    start, end = time[-1] - 100e-9, time[-1]

    intermediate = tone(time, wave, F_IF, start, end)
    assert abs(intermediate) == pytest.approx(37e-3, rel=1e-2)
    assert abs(intermediate) == pytest.approx(37e-3, rel=1e-4)
    assert math.degrees(np.angle(intermediate)) == pytest.approx(-90, abs=0.1)
    shifted = tone(time, wave, F_IF, 12.5e-9, 102.5e-9)
    assert math.degrees(np.angle(shifted)) == pytest.approx(0, abs=0.1)
    assert dbv(abs(intermediate)) == pytest.approx(20 * math.log10(37e-3 / math.sqrt(2)), abs=0.01)
    assert abs(tone(time, wave, F_LO, start, end)) == pytest.approx(60e-3, rel=1e-2)
    assert abs(tone(time, wave, F_RF, start, end)) == pytest.approx(45e-3, rel=1e-2)


def test_dbv_refers_to_one_volt_rms():
    assert dbv(1.41421356e-3) == pytest.approx(-60, abs=1e-6)
    assert dbv(math.sqrt(2)) == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError):
        dbv(0)


def test_largest_tone_stays_in_band(tones):
    plot = raw.read_tran(tones / "tones.raw")
    time = plot.scale
    frequency, peak = largest_tone(time, plot.find("a"), time[-1] - 77e-9, time[-1], 10e6, 1e9)
    assert frequency == pytest.approx(F_IF, rel=1e-3)
    assert peak == pytest.approx(37e-3, rel=2e-3)


def test_window_of_broken_periods_fails(tones):
    plot = raw.read_tran(tones / "tones.raw")
    time = plot.scale
    wave = plot.find("a")
    with pytest.raises(WindowError, match="not a whole number"):
        tone(time, wave, F_IF, time[-1] - 95e-9, time[-1])
    with pytest.raises(WindowError, match="not a whole number"):
        tone(time, wave, F_RF, time[-1] - 99.9e-9, time[-1])
    with pytest.raises(WindowError, match="outside the record"):
        tone(time, wave, F_IF, time[-1] - 200e-9, time[-1])


def test_worst_pick_ignores_order():
    leakage = [3e-3, 1e-3, 4e-3, 2e-3]
    assert worst(leakage, "largest") == worst(leakage[::-1], "largest") == 4e-3
    isolation = {"load_p": 40.5, "load_n": 49.2, "diff": 37.9}
    reordered = dict(reversed(list(isolation.items())))
    assert worst(isolation, "smallest") == worst(reordered, "smallest") == 37.9
    with pytest.raises(ValueError, match="NaN"):
        worst([1.0, float("nan")], "largest")
    with pytest.raises(ValueError, match="NaN"):
        worst([float("nan"), 1.0], "largest")


# RAW FILES

def test_ascii_and_binary_agree(tones):
    binary = raw.read_tran(tones / "tones.raw")
    ascii = raw.read_tran(tones / "tones_ascii.raw")
    assert binary.names == ascii.names
    assert np.allclose(binary.data, ascii.data, rtol=1e-14, atol=0)


def test_truncated_raw_fails(tones, conversion, tmp_path):
    content = (tones / "tones.raw").read_bytes()
    cut = tmp_path / "tones.raw"
    cut.write_bytes(content[: len(content) * 3 // 5])
    with pytest.raises(raw.RawFileError, match=r"truncated, \d+ of \d+ points"):
        raw.read(cut)

    content = (conversion / "conversion.raw").read_bytes()
    (tmp_path / "conversion.raw").write_bytes(content[:-100])
    _failed(_measure("conversion", signoff_dir=tmp_path), "truncated")


def test_garbled_ascii_raw_fails(tones, tmp_path):
    lines = (tones / "tones_ascii.raw").read_text().splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.startswith(" 500\t"))
    lines[index + 1] = "\t3.2e-0x\n"
    garbled = tmp_path / "tones_ascii.raw"
    garbled.write_text("".join(lines))
    with pytest.raises(raw.RawFileError, match="garbled"):
        raw.read(garbled)


# CONVERSION BENCH

def test_conversion_figures(conversion):
    figures = _figures(_measure("conversion", signoff_dir=conversion))
    assert set(figures) == {
        "gain_db", "lo_if_isolation_db", "lo_rf_isolation_db", "if_phase_deg", "gate_rf_mv",
        "cm_spur_mv", "gate_transfer_db",
    }
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    # 20 mV between the gates from a 5 mV EMF, 2.5 mV available
    assert figures["gate_transfer_db"] == pytest.approx(20 * math.log10(8), abs=0.02)
    lo_if = 20 * math.log10(0.316228 / 4e-3)
    lo_rf = 20 * math.log10(0.316228 / 1e-3)
    assert figures["lo_if_isolation_db"] == pytest.approx(lo_if, abs=0.05)
    assert figures["lo_rf_isolation_db"] == pytest.approx(lo_rf, abs=0.05)
    assert figures["if_phase_deg"] == pytest.approx(0, abs=1)
    assert figures["gate_rf_mv"] == pytest.approx(20, rel=1e-3)


def test_common_mode_spur_is_the_largest(conversion):
    figures = _figures(_measure("conversion", signoff_dir=conversion))
    assert figures["cm_spur_mv"] == pytest.approx(4, rel=0.03)


def test_common_mode_spur_in_the_other_order(tmp_path):
    # The quad-source tone now exceeds the LO gates' one, which must then be picked instead.
    folder = _simulate(tmp_path, "conversion.sp", substitutions=[(".param spur_gs=2m", ".param spur_gs=6m")],
                       subfolders=["named"])
    figures = _figures(_measure("conversion", signoff_dir=folder))
    assert figures["cm_spur_mv"] == pytest.approx(6, rel=0.03)


def test_conversion_without_quad_sources_fails(tmp_path):
    folder = _simulate(tmp_path, "conversion.sp", subfolders=["named"], substitutions=[
        ("write conversion.raw rf_p rf_n load_p load_n rf_in rf_src lo_p lo_n gm_s1 gm_s2",
         "write conversion.raw rf_p rf_n load_p load_n rf_in rf_src lo_p lo_n"),
    ])
    _failed(_measure("conversion", signoff_dir=folder), "gm_s1")


def test_conversion_without_rf_source_fails(tmp_path):
    folder = _simulate(tmp_path, "conversion.sp", subfolders=["named"], substitutions=[
        ("write conversion.raw rf_p rf_n load_p load_n rf_in rf_src lo_p",
         "write conversion.raw rf_p rf_n load_p load_n rf_in lo_p"),
    ])
    _failed(_measure("conversion", signoff_dir=folder), "rf_src")


def test_missing_raw_fails(tmp_path):
    _failed(_measure("conversion", signoff_dir=tmp_path), "conversion.raw")
    _failed(_measure("share_schematic", *CURRENTS, signoff_dir=tmp_path), "share_schematic.raw")


def test_swapped_lo_flips_if_phase(conversion, swapped):
    normal = _figures(_measure("conversion", signoff_dir=conversion))
    flipped = _figures(_measure("conversion", signoff_dir=swapped))
    difference = (flipped["if_phase_deg"] - normal["if_phase_deg"]) % 360
    assert difference == pytest.approx(180, abs=3)
    assert flipped["gain_db"] == pytest.approx(normal["gain_db"], abs=0.01)


# RF SHARE BENCH

def test_share_figure(conversion):
    # The PMOS current is in quadrature with the NMOS one, so a sum of magnitudes would read 0.605.
    figures = _figures(_measure("share_schematic", *CURRENTS, signoff_dir=conversion))
    assert set(figures) == {"rf_share", "gain_db"}
    assert figures["rf_share"] == pytest.approx(SHARE / math.sqrt(1 + SHARE**2), rel=1e-2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_share_finds_named_currents(conversion):
    figures = _figures(_measure("share_schematic", "--dir", str(conversion / "named")))
    assert figures["rf_share"] == pytest.approx(SHARE / math.sqrt(1 + SHARE**2), rel=1e-2)


def test_share_without_currents_fails(conversion):
    _failed(_measure("share_schematic", "--dir", str(conversion)), "i_cx")


def test_share_without_the_pmos_current_fails(conversion):
    nmos_only = CURRENTS[:4]
    _failed(_measure("share_schematic", *nmos_only, signoff_dir=conversion), "i_pmos")


# COMPRESSION BENCH

def _tanh_p1db_mv(slope=10):
    # Fundamental of tanh(slope * x) against its small-signal gain, by bisection.
    angle = np.linspace(0, 2 * math.pi, 20000, endpoint=False)

    def relative_gain(amplitude):
        drive = slope * amplitude
        return 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive

    low, high = 1e-3, 0.3
    for _ in range(60):
        middle = (low + high) / 2
        if relative_gain(middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return 1e3 * middle


def test_compression_point(compression):
    figures = _figures(_measure("compression", signoff_dir=compression))
    assert set(figures) == {"gain_small_db", "p1db_mv"}
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert figures["p1db_mv"] == pytest.approx(_tanh_p1db_mv(), rel=1e-2)


def test_compression_margins(compression):
    figures = _figures(_measure("compression_schematic", signoff_dir=compression))
    whole = _figures(_measure("compression", signoff_dir=compression))
    assert set(figures) == set(whole) | {
        "gm_pair_margin_mv", "pmos_margin_mv", "switch_margin_mv", "load_pair_margin_mv",
        "sink_margin_mv",
    }
    assert figures["p1db_mv"] == pytest.approx(whole["p1db_mv"], rel=1e-9)

    # margins of the 72 mV level, the first past the compression point
    assert figures["gm_pair_margin_mv"] == pytest.approx(228, abs=0.5)
    assert figures["pmos_margin_mv"] == pytest.approx(142, abs=0.5)
    assert figures["switch_margin_mv"] == pytest.approx(344, abs=0.5)
    assert figures["load_pair_margin_mv"] == pytest.approx(200, abs=0.5)
    assert figures["sink_margin_mv"] == pytest.approx(356, abs=0.5)

    plots = _figures(_measure("compression_schematic", "--dir", str(compression / "plots")))
    assert plots == pytest.approx(figures, rel=1e-9)


def test_compression_without_margins_fails(compression, tmp_path):
    for index in range(1, 7):
        shutil.copy(compression / f"compression_{index}.raw",
                    tmp_path / f"compression_schematic_{index}.raw")
    _failed(_measure("compression_schematic", signoff_dir=tmp_path), "gm_pair_p")


def test_compression_not_reached_fails(compression, tmp_path):
    for index in (1, 2, 3):
        shutil.copy(compression / f"compression_{index}.raw", tmp_path)
    _failed(_measure("compression", signoff_dir=tmp_path), "don't reach compression")
    with pytest.raises(ValueError, match="don't reach compression"):
        compression_point([5, 30, 50], [6.0, 5.8, 5.5])
    level, small = compression_point([50, 5, 30, 72], [5.5, 6.0, 5.8, 4.5])
    assert small == 6.0
    assert level == pytest.approx(math.exp(math.log(50) + 0.5 * math.log(72 / 50)))


# SUPPLY STEP BENCH

def test_supply_step_figures(supply_step):
    figures = _figures(_measure("step", "--step-at", "50n", signoff_dir=supply_step))
    assert set(figures) == {"if_tone_dbv", "step_mv"}
    assert figures["if_tone_dbv"] == pytest.approx(dbv(2e-3), abs=0.05)
    assert figures["step_mv"] == pytest.approx(100, abs=0.01)


def test_supply_step_short_window_fails(supply_step):
    _failed(_measure("step", "--step-at", "120e-9", signoff_dir=supply_step), "50 ns")
    _failed(_measure("step", signoff_dir=supply_step), "--step-at")
