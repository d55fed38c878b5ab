import math
from pathlib import Path

import numpy as np
import pytest

from coqara import compression, measure, raw

ROOT = Path(__file__).parents[1]
STEP = 10e-12
RECORD = 200e-9


def _plot(emf=3e-3, gate=4.5e-3, intermediate=(52e-3, 51e-3), products=(70e-6, 64e-6), record=RECORD):
    time = np.arange(round(record / STEP) + 1) * STEP
    tones, if_tones, if_products = measure.two_tone_frequencies()
    source = sum(emf * np.sin(2 * math.pi * frequency * time) for frequency in tones)
    rf = sum(gate * np.sin(2 * math.pi * frequency * time + 0.3) for frequency in tones)
    load = sum(amplitude * np.cos(2 * math.pi * frequency * time + 1.1)
               for amplitude, frequency in zip(intermediate + products, if_tones + if_products))
    columns = [time, source, rf / 2, -rf / 2, load / 2, -load / 2]
    names = ["time", "rf_src", "rf_p", "rf_n", "load_p", "load_n"]
    return raw.Plot("synthetic", "Transient Analysis", "real", names, ["time"] + ["voltage"] * 5,
                    np.stack(columns, axis=1), source="synthetic.raw")


# TWO-TONE INTERCEPT

def test_the_intercept_of_known_tones():
    found = measure.two_tone_tones(_plot())
    assert found["source"] == pytest.approx([3e-3, 3e-3], rel=1e-4)
    assert found["gate"] == pytest.approx([4.5e-3, 4.5e-3], rel=1e-4)
    assert found["products"] == pytest.approx([70e-6, 64e-6], rel=1e-3)

    # The lower product's side is the worse one
    suppression = 20 * math.log10(52e-3 / 70e-6)
    figures = measure.intercept(found)
    assert figures["iip3_dbm"] == pytest.approx(measure.available_dbm(3e-3) + suppression / 2, abs=1e-3)
    assert figures["iip3_gate_mv"] == pytest.approx(4.5 * 10 ** (suppression / 40), rel=1e-3)


def test_the_slope_of_a_third_order_product():
    lower = measure.two_tone_tones(_plot())
    upper = measure.two_tone_tones(_plot(emf=6e-3, gate=9e-3, intermediate=(104e-3, 102e-3),
                                         products=(560e-6, 512e-6)))
    assert measure.im3_slope(lower, upper) == pytest.approx(3, abs=1e-3)


def test_a_missing_product_fails():
    with pytest.raises(measure.MeasureError, match="90 MHz"):
        measure.two_tone_tones(_plot(products=(0.0, 64e-6)))
    with pytest.raises(measure.MeasureError, match="120 MHz"):
        measure.two_tone_tones(_plot(products=(70e-6, 2e-6)))


def test_a_missing_tone_fails():
    with pytest.raises(measure.MeasureError, match="IF tone"):
        measure.two_tone_tones(_plot(intermediate=(52e-3, 0.0)))
    with pytest.raises(measure.MeasureError, match="RF tone"):
        measure.two_tone_tones(_plot(gate=0.0))


def test_the_window_holds_whole_periods():
    measure.check_two_tone_window(measure.TWO_TONE_WINDOW)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.check_two_tone_window(50e-9)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.two_tone_tones(_plot(record=80e-9))


def test_available_power():
    assert measure.available_dbm(0.632456) == pytest.approx(0, abs=1e-4)
    assert measure.available_dbm(3e-3) == pytest.approx(-46.478, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.available_dbm(0.0)


# RF INPUT

def _ac_plot(frequency, transfer, reflection):
    data = np.stack([frequency + 0j, transfer, reflection], axis=1)
    return raw.Plot("synthetic", "AC Analysis", "complex", ["frequency", "transfer", "reflection"],
                    ["frequency", "voltage", "voltage"], data, source="synthetic.raw")


def test_rf_input_figures():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    transfer = 10 ** ((9 + (frequency - 2.3e9) / 0.3e9) / 20) * np.exp(1j * 0.4)
    reflection = 10 ** (-(10 + 10 * np.abs(frequency - 2.44e9) / 0.3e9) / 20) * 1j
    figures, rows = measure.rf_input(_ac_plot(frequency, transfer, reflection))
    assert figures["rf_reflection_2440mhz_db"] == pytest.approx(-10)
    assert figures["rf_reflection_db"] == pytest.approx(-10)
    assert figures["rf_transfer_2440mhz_db"] == pytest.approx(9 + 0.14 / 0.3)
    assert figures["rf_transfer_min_db"] == pytest.approx(9)
    assert figures["rf_transfer_max_db"] == pytest.approx(10)
    assert len(rows) == 31


def test_rf_input_without_the_rf_frequency_fails():
    frequency = np.linspace(2.3e9, 2.6e9, 4)
    with pytest.raises(measure.MeasureError, match="2.44 GHz"):
        measure.rf_input(_ac_plot(frequency, np.ones(4) + 0j, 0.5 * np.ones(4) + 0j))


def test_rf_input_with_a_dead_transfer_fails():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.rf_input(_ac_plot(frequency, np.zeros(31) + 0j, 0.5 * np.ones(31) + 0j))


# DECKS

def test_the_committed_two_tone_deck_takes_the_levels():
    text = (ROOT / "benches" / "two_tone.sp").read_text()
    deck = compression.level_deck(text, 0.006, compression.TWO_TONE_LINE)
    assert ".param f_rf=2.44g f_rf2=2.45g f_lo=2.34g a_rf=0.006\n" in deck
    assert list(compression.TWO_TONE_LEVELS) == sorted(compression.TWO_TONE_LEVELS)


def test_the_decks_probe_no_net_inside_the_mixer():
    for name in ("rf_input.sp", "two_tone.sp"):
        text = (ROOT / "benches" / name).read_text().lower()
        assert "xdut.xmixer" not in text
        assert "xdut.xcore" not in text
