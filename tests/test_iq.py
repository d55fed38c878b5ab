import argparse
import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from coqara import compression, compression_iq, iq, measure, raw
from test_measure import CASES, ROOT, _failed, _figures, _measure, _simulate, _tanh_p1db_mv

LO_AVAILABLE = 0.316228


def _combiner_rejection(in_phase, quadrature):
    """Wanted over image power of I + jQ, the image found by mirroring Q's phase about I's."""
    mirrored = in_phase * (quadrature / in_phase).conjugate()
    wanted = abs(in_phase + 1j * quadrature) ** 2
    image = abs(in_phase + 1j * mirrored) ** 2
    return 10 * math.log10(wanted / image)


def _pair(ratio, lead_deg, reference_deg=30.0):
    """I and Q phasors with Q/I = ratio and I ahead of Q by lead_deg."""
    in_phase = 0.02 * cmath.exp(1j * math.radians(reference_deg))
    quadrature = ratio * in_phase * cmath.exp(-1j * math.radians(lead_deg))
    return in_phase, quadrature


def _pairs(run):
    assert run.returncode == 0, run.stderr
    pairs = []
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        pairs.append((name, float(value)))
    return pairs


# FIXTURES

@pytest.fixture(scope="module")
def conversion_iq(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("conversion_iq"), "conversion_iq.sp")


@pytest.fixture(scope="module")
def compression_levels(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("compression_iq"), "compression_iq.sp")


# QUADRATURE FIGURES

def test_known_pair_gives_known_rejection():
    ratio = 10 ** (0.5 / 20)
    in_phase, quadrature = _pair(ratio, 92.0)
    figures = iq.quadrature_figures(in_phase, quadrature)
    assert figures["iq_gain_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert figures["iq_phase_error_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(_combiner_rejection(in_phase, quadrature), abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(29.45, abs=0.01)


def test_pure_phase_error_matches_the_cotangent():
    # Equal gains and 1 degree of error leave cot(0.5 deg) of the image in amplitude, 41.18 dB.
    in_phase, quadrature = _pair(1.0, 89.0)
    figures = iq.quadrature_figures(in_phase, quadrature)
    assert figures["iq_phase_error_deg"] == pytest.approx(-1.0, abs=1e-9)
    expected = 20 * math.log10(1 / math.tan(math.radians(0.5)))
    assert figures["image_rejection_db"] == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(41.18, abs=0.01)


def test_q_ahead_of_i_reads_as_the_image():
    in_phase, quadrature = _pair(0.9, -88.0)
    figures = iq.quadrature_figures(in_phase, quadrature)
    assert figures["iq_phase_error_deg"] == pytest.approx(-178.0, abs=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(-_combiner_rejection(*_pair(0.9, 88.0)), abs=1e-6)
    assert figures["image_rejection_db"] < -20

    exact = iq.quadrature_figures(*_pair(0.9, -90.0))
    assert exact["iq_phase_error_deg"] == pytest.approx(180.0, abs=1e-9)
    assert exact["image_rejection_db"] == pytest.approx(20 * math.log10(0.1 / 1.9), abs=1e-6)


def test_phase_error_wraps_across_the_branch_cut():
    assert iq.wrap_deg(-180.0) == 180.0
    assert iq.wrap_deg(180.0) == 180.0
    assert iq.wrap_deg(190.0) == pytest.approx(-170.0)
    assert iq.wrap_deg(-190.0) == pytest.approx(170.0)
    assert iq.wrap_deg(-270.0) == pytest.approx(90.0)
    # I at -100 deg and Q at 170 deg: I leads by 90 once wrapped.
    in_phase = cmath.exp(1j * math.radians(-100))
    quadrature = cmath.exp(1j * math.radians(170))
    assert iq.phase_error_deg(in_phase, quadrature) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("in_phase, quadrature, words", [
    (0.0, 1j, "I phasor is zero"),
    (1.0, 0j, "Q phasor is zero"),
    (complex(math.nan, 0), 1j, "not finite"),
    (1.0, complex(0, math.inf), "not finite"),
    ([1.0], 1j, "not a number"),
    (None, 1j, "not a number"),
])
def test_bad_phasors_fail(in_phase, quadrature, words):
    with pytest.raises(iq.QuadratureError, match=words):
        iq.quadrature_figures(in_phase, quadrature)


def test_bad_ratio_or_phase_fails():
    with pytest.raises(iq.QuadratureError, match="positive"):
        iq.image_rejection_db(0.0, 1.0)
    with pytest.raises(iq.QuadratureError, match="finite"):
        iq.image_rejection_db(1.0, math.nan)
    with pytest.raises(iq.QuadratureError, match="unbounded"):
        iq.image_rejection_db(1.0, 0.0)


# CONVERSION BENCH

def test_conversion_iq_figures(conversion_iq):
    pairs = _pairs(_measure("conversion_iq", signoff_dir=conversion_iq))
    names = [name for name, _ in pairs]
    assert names == [
        "gain_db", "gain_db", "lo_if_isolation_db", "lo_if_isolation_db", "lo_rf_isolation_db",
        "iq_gain_error_db", "iq_phase_error_deg", "image_rejection_db", "if_phase_deg", "if_phase_deg",
        "gate_rf_mv", "gate_transfer_db", "cm_spur_mv",
    ]
    figures = dict(pairs)
    values = {name: [value for other, value in pairs if other == name] for name in names}
    assert values["gain_db"][0] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert values["gain_db"][1] == pytest.approx(20 * math.log10(2 * 0.9), abs=0.02)
    assert figures["iq_gain_error_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert figures["iq_phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["image_rejection_db"] == pytest.approx(iq.image_rejection_db(0.9, 2.0), abs=0.1)
    assert values["if_phase_deg"][0] - values["if_phase_deg"][1] == pytest.approx(92.0, abs=0.05)
    assert figures["lo_rf_isolation_db"] == pytest.approx(20 * math.log10(LO_AVAILABLE / 1e-3), abs=0.05)
    assert figures["gate_transfer_db"] == pytest.approx(20 * math.log10(8), abs=0.02)
    assert figures["gate_rf_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["cm_spur_mv"] == pytest.approx(4, rel=0.03)


@pytest.mark.parametrize("leak_i, leak_q", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_each_channel_keeps_its_own_worst_leakage(tmp_path, leak_i, leak_q):
    # The difference of the loads leaks most, and each channel's pick must follow its own loads.
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[
        (".param leak_i=4m", f".param leak_i={leak_i}"),
        (".param leak_q=2m", f".param leak_q={leak_q}"),
    ])
    pairs = _pairs(_measure("conversion_iq", signoff_dir=folder))
    isolation = [value for name, value in pairs if name == "lo_if_isolation_db"]
    assert isolation == pytest.approx(
        [20 * math.log10(LO_AVAILABLE / leak_i), 20 * math.log10(LO_AVAILABLE / leak_q)], abs=0.05)


def test_common_mode_spur_of_the_q_lo(tmp_path):
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[(".param spur_q=2m", ".param spur_q=6m")])
    figures = dict(_pairs(_measure("conversion_iq", signoff_dir=folder)))
    assert figures["cm_spur_mv"] == pytest.approx(6, rel=0.03)


def test_q_lo_ahead_reads_as_the_image(tmp_path):
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[(".param q_lag=88", ".param q_lag=-92")])
    figures = dict(_pairs(_measure("conversion_iq", signoff_dir=folder)))
    assert figures["iq_phase_error_deg"] == pytest.approx(-178.0, abs=0.05)
    assert figures["image_rejection_db"] < -20


def test_conversion_iq_without_a_q_load_fails(tmp_path):
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[
        ("load_q_p load_q_n rf_in rf_src lo_i_p", "load_q_p rf_in rf_src lo_i_p"),
    ])
    _failed(_measure("conversion_iq", signoff_dir=folder), "load_q_n")


@pytest.mark.parametrize("q_gain", ["0", "1e-6"])
def test_conversion_iq_with_a_silent_channel_fails(tmp_path, q_gain):
    # A gain of 1e-6 leaves 40 nV at the IF, under the 1 uV floor.
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[(".param q_gain=0.9", f".param q_gain={q_gain}")])
    _failed(_measure("conversion_iq", signoff_dir=folder), "Q channel")


def test_conversion_iq_short_record_fails(tmp_path):
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[("tran 4p 110n 0 4p", "tran 4p 40n 0 4p")])
    _failed(_measure("conversion_iq", signoff_dir=folder), "shorter than the 50 ns window")


def test_conversion_iq_missing_raw_fails(tmp_path):
    _failed(_measure("conversion_iq", signoff_dir=tmp_path), "conversion_iq.raw")


def test_conversion_iq_not_finite_tone_fails(conversion_iq):
    plot = measure._single_tran(raw.read(conversion_iq / "conversion_iq.raw"))
    column = [raw._bare(name) for name in plot.names].index("load_q_p")
    plot.data = plot.data.copy()
    plot.data[9 * len(plot) // 10, column] = math.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.conversion_iq([plot], argparse.Namespace())


# LO-TO-LO BENCH

def test_lo_lo_isolation(conversion_iq):
    pairs = _pairs(_measure("lo_lo_iq", signoff_dir=conversion_iq))
    assert [name for name, _ in pairs] == ["lo_lo_isolation_db"]
    assert pairs[0][1] == pytest.approx(20 * math.log10(LO_AVAILABLE / 0.5e-3), abs=0.05)


def test_lo_lo_without_the_i_source_fails(tmp_path):
    folder = _simulate(tmp_path, "conversion_iq.sp", substitutions=[
        ("write lo_lo_iq.raw lo_i_src lo_q_in", "write lo_lo_iq.raw lo_q_in"),
    ])
    _failed(_measure("lo_lo_iq", signoff_dir=folder), "lo_i_src")


# COMPRESSION BENCH

def test_compression_of_each_channel(compression_levels):
    pairs = _pairs(_measure("compression_iq", signoff_dir=compression_levels))
    assert [name for name, _ in pairs] == ["p1db_mv", "p1db_mv", "gain_small_db", "gain_small_db"]
    assert pairs[0][1] == pytest.approx(_tanh_p1db_mv(10), rel=1e-2)
    assert pairs[1][1] == pytest.approx(_tanh_p1db_mv(14), rel=1e-2)
    assert pairs[2][1] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert pairs[3][1] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_compression_not_reached_names_the_channel(compression_levels, tmp_path):
    for index in (1, 2, 3):
        name = f"compression_iq_{index}.raw"
        (tmp_path / name).write_bytes((compression_levels / name).read_bytes())
    _failed(_measure("compression_iq", signoff_dir=tmp_path), "I channel", "don't reach compression")


def test_compression_levels_are_ascending_and_fit_the_deck():
    assert list(compression_iq.LEVELS) == sorted(set(compression_iq.LEVELS))
    text = (ROOT / "benches" / "compression_iq.sp").read_text()
    assert "a_rf=0.04" in compression.level_deck(text, compression_iq.LEVELS[-1])


def test_compression_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    run = subprocess.run([sys.executable, "-m", "coqara.compression_iq"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr


# SUPPLY STEP BENCH

def test_supply_step_of_each_channel(tmp_path):
    folder = _simulate(tmp_path, "step_iq.sp")
    pairs = _pairs(_measure("step_iq", "--step-at", "50n", signoff_dir=folder))
    assert [name for name, _ in pairs] == ["if_tone_dbv", "if_tone_dbv", "step_mv"]
    assert pairs[0][1] == pytest.approx(20 * math.log10(2e-3 / math.sqrt(2)), abs=0.05)
    assert pairs[1][1] == pytest.approx(20 * math.log10(3e-3 / math.sqrt(2)), abs=0.05)
    assert pairs[2][1] == pytest.approx(100, abs=0.01)


def test_supply_step_without_vdd_fails(tmp_path):
    folder = _simulate(tmp_path, "step_iq.sp", substitutions=[
        ("write step_iq.raw load_i_p load_i_n load_q_p load_q_n vdd",
         "write step_iq.raw load_i_p load_i_n load_q_p load_q_n"),
    ])
    _failed(_measure("step_iq", "--step-at", "50n", signoff_dir=folder), "vdd")
    _failed(_measure("step_iq", signoff_dir=folder), "--step-at")
