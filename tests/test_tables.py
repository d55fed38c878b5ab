import math
from pathlib import Path

import numpy as np
import pytest

from coqara.tables import (
    DEVICES,
    FINGER_WIDTHS,
    VGS_POINTS,
    VGS_STEP,
    TableError,
    build_deck,
    curves_from_vectors,
    load_table,
    sweep_points,
    vector_names,
    write_tables,
)


def fake_vectors(points=None, drop=None):
    vgs = np.arange(VGS_POINTS) * VGS_STEP
    vectors = {"v-sweep": vgs}
    for index, (device, length, width) in enumerate(points or sweep_points()):
        # The density depends on the finger width, so a division by any other width shows
        density = 1e-6 * (1 + vgs) * (1 + 1 / width)
        drain_current = density * width
        gm = 10 * drain_current
        names = vector_names(index, device)
        vectors[names["id"]] = drain_current
        vectors[names["gm"]] = gm
        vectors[names["cgg"]] = gm / (2 * math.pi * 1e10)
        vectors[names["gds"]] = gm / 20
    if drop is not None:
        del vectors[drop]
    return vectors


def test_every_device_is_swept_at_every_finger_width():
    points = sweep_points()
    assert len(points) == sum(len(spec["lengths"]) for spec in DEVICES.values()) * len(FINGER_WIDTHS)
    assert ("pfet_01v8_lvt", 0.35, 0.42) in points
    assert ("nfet_01v8", 0.15, 100.0) in points
    assert min(spec["lengths"][0] for name, spec in DEVICES.items() if name.endswith("_lvt")) == 0.35


def test_deck_places_each_finger_width():
    deck = build_deck("tt", Path("sky130.lib.spice"))
    instances = [line for line in deck.splitlines() if line.startswith("xd")]
    assert len(instances) == len(sweep_points())
    assert "xd0 dn gn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200" in instances
    lvt = [line for line in instances if "pfet_01v8_lvt l=0.35 w=7.0 " in line]
    assert len(lvt) == 1 and lvt[0].split()[1:3] == ["dp", "gp"]


def test_density_uses_the_finger_width():
    curves = curves_from_vectors(fake_vectors(), "tt")
    for width in (0.42, 5.0, 100.0):
        curve = curves[("pfet_01v8_lvt", 0.35, width)]
        assert curve.id_w[0] == pytest.approx(1e-6 * (1 + 1 / width))
        assert curve.gm_id[0] == pytest.approx(10)
        assert curve.ft[0] == pytest.approx(1e10)
        assert curve.gm_gds[0] == pytest.approx(20)


def test_missing_vector_fails():
    index = len(sweep_points()) - 1
    device = sweep_points()[index][0]
    with pytest.raises(TableError, match="missing"):
        curves_from_vectors(fake_vectors(drop=vector_names(index, device)["gm"]), "tt")


def test_negative_current_fails():
    vectors = fake_vectors()
    name = vector_names(3, sweep_points()[3][0])["id"]
    vectors[name] = -vectors[name]
    with pytest.raises(TableError, match="non-positive id_w"):
        curves_from_vectors(vectors, "tt")


def test_tables_read_back(tmp_path):
    curves = curves_from_vectors(fake_vectors(), "tt")
    write_tables(curves, "tt", tmp_path)
    table = load_table(tmp_path / "pfet_01v8_lvt_tt.csv")
    assert sorted(table) == list(DEVICES["pfet_01v8_lvt"]["lengths"])
    assert tuple(sorted(table[0.35])) == FINGER_WIDTHS
    assert table[0.5][0.42].id_w[0] == pytest.approx(1e-6 * (1 + 1 / 0.42), rel=1e-6)
    assert len(table[0.5][0.42].vgs) == VGS_POINTS
