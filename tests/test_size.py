import math

import numpy as np
import pytest

from coqara.size import SizingError, finger_width, main
from coqara.tables import HEADER, Curve, TableError, finger_geometry, load_table

NETLIST = """* gm stage
.subckt gm_stage gm_p rf_p tail vss
XMin_p gm_p rf_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=1 $ stale
XMbias tail tail vss vss sky130_fd_pr__nfet_01v8
+ nf=1 l=0.15 sa=0
.ends
"""

TARGETS = """[[device]]
file = "spice/gm_stage.spice"
instance = "xmin_p"
gm_id = 10
id = 8e-4
why = "common centroid"

[[device]]
file = "spice/gm_stage.spice"
instance = "XMbias"
w = 2.0
why = "bias clamp"
"""

# gm/ID falls from 25 to 2 over the sweep, and the density at 10 1/V is 1e-5 A/um times the
# width's own factor.
SWEEP = ((0.4, 1e-7, 25.0), (0.6, 1e-6, 20.0), (0.8, 1e-5, 10.0), (1.0, 5e-5, 5.0), (1.2, 1e-4, 2.0))

# Interpolated in 1/W, the density at 5 um is a quarter of the way from 10 um to 2 um, so
# 16 ** 0.75 = 8 times 1e-5 A/um, and 8e-4 A in two fingers needs exactly 5 um each.
FACTORS = {2.0: 1.0, 10.0: 16.0}


def table_rows(length, factors):
    return [
        f"{length:.3f},{width:.3f},{vgs:.3f},{id_w * factor:.6e},{gm_id:.6e},1.0e10,20.0"
        for width, factor in factors.items()
        for vgs, id_w, gm_id in SWEEP
    ]


def write_table(folder, factors=FACTORS):
    folder.mkdir(exist_ok=True)
    lines = [HEADER, *table_rows(0.15, factors)]
    (folder / "nfet_01v8_tt.csv").write_text("\n".join(lines) + "\n")


def curves(factors):
    vgs, id_w, gm_id = (np.array(column) for column in zip(*SWEEP))
    return {
        width: Curve(vgs, id_w * factor, gm_id, np.full(len(vgs), 1e10), np.full(len(vgs), 20.0))
        for width, factor in factors.items()
    }


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_table(tmp_path / "tables")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "gm_stage.spice").write_text(NETLIST)
    (tmp_path / "targets.toml").write_text(TARGETS)
    return tmp_path


def size(*extra):
    return main(["--tables", "tables", "--targets", "targets.toml", *extra])


# GEOMETRY

def test_finger_geometry():
    geometry = finger_geometry(10.0, 2)
    assert geometry["ad"] == pytest.approx(1 * 5 * 0.29)
    assert geometry["as"] == pytest.approx(2 * 5 * 0.29)
    assert geometry["pd"] == pytest.approx(2 * 1 * 5.29)
    assert geometry["ps"] == pytest.approx(2 * 2 * 5.29)
    assert finger_geometry(9.0, 3)["ad"] == pytest.approx(2 * 3 * 0.29)


# FINGER WIDTH

def test_finger_width_between_tabulated_widths():
    width, vgs, ft = finger_width(curves(FACTORS), 10.0, 4e-4, "XM")
    assert width == pytest.approx(5.0, rel=1e-9)
    assert vgs == pytest.approx(0.8)
    assert ft == pytest.approx(1e10)


def test_finger_width_at_a_tabulated_width():
    width, _, _ = finger_width(curves(FACTORS), 10.0, 2e-5, "XM")
    assert width == pytest.approx(2.0, rel=1e-9)
    width, _, _ = finger_width(curves(FACTORS), 10.0, 1.6e-3, "XM")
    assert width == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_finger_width_takes_the_narrowest_crossing(reverse):
    # One finger carries 2, 5, 9 and 6 (times 1e-5 A) at 2, 5, 8 and 10 um, so 7e-5 A is met twice
    factors = {2.0: 1.0, 5.0: 1.0, 8.0: 9 / 8, 10.0: 0.6}
    if reverse:
        factors = dict(reversed(factors.items()))
    width, _, _ = finger_width(curves(factors), 10.0, 7e-5, "XM")
    share = (1 / 5 - 1 / width) / (1 / 5 - 1 / 8)
    assert 5.0 < width < 8.0
    assert width * 1e-5 * (9 / 8) ** share == pytest.approx(7e-5, rel=1e-9)


@pytest.mark.parametrize(
    ("current", "message"),
    [(1e-5, "under the narrowest tabulated 2 um, use fewer fingers"), (2e-3, "over the widest tabulated 10 um, use more fingers")],
)
def test_finger_width_outside_the_table_fails(current, message):
    with pytest.raises(SizingError, match=message):
        finger_width(curves(FACTORS), 10.0, current, "XM")


def test_finger_width_needs_two_widths():
    with pytest.raises(SizingError, match="at least 2"):
        finger_width(curves({5.0: 1.0}), 10.0, 5e-5, "XM")


# NETLISTS

def test_width_between_tabulated_widths(project):
    assert size() == 0
    lines = (project / "spice" / "gm_stage.spice").read_text().splitlines()
    assert lines[2] == (
        "XMin_p gm_p rf_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=10 ad=1.45 as=2.9 "
        "pd=10.58 ps=21.16 $ gm/ID 10 at 0.8 mA, common centroid"
    )
    assert lines[3] == "XMbias tail tail vss vss sky130_fd_pr__nfet_01v8"
    assert lines[4] == "+ l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 $ bias clamp"


def test_check_fails_on_stale_netlist(project, capsys):
    assert size("--check") == 1
    assert "+++ b/spice/gm_stage.spice" in capsys.readouterr().out
    assert (project / "spice" / "gm_stage.spice").read_text() == NETLIST

    assert size() == 0
    assert size("--check") == 0


def test_missing_instance_fails(project, capsys):
    (project / "targets.toml").write_text(TARGETS.replace('"XMbias"', '"XMcascode"'))
    assert size() == 2
    assert "XMcascode: found 0 times" in capsys.readouterr().err
    assert (project / "spice" / "gm_stage.spice").read_text() == NETLIST


def test_gm_id_above_peak_fails(project, capsys):
    (project / "targets.toml").write_text(TARGETS.replace("gm_id = 10", "gm_id = 30"))
    assert size() == 2
    assert "above the strong-inversion peak" in capsys.readouterr().err


# TABLES

def test_missing_table_fails(project, capsys):
    (project / "tables" / "nfet_01v8_tt.csv").unlink()
    assert size() == 2
    assert "not found (run `make tables`)" in capsys.readouterr().err
    assert (project / "spice" / "gm_stage.spice").read_text() == NETLIST


def test_table_of_one_width_fails(project, capsys):
    write_table(project / "tables", {5.0: 1.0})
    assert size() == 2
    assert "at least 2 are needed" in capsys.readouterr().err


def test_table_without_finger_width_fails(project, capsys):
    old = "l_um,vgs_v,id_w_a_per_um,gm_id_per_v,ft_hz,gm_gds\n0.150,0.800,1.0e-5,1.0e1,1.0e10,20.0\n"
    (project / "tables" / "nfet_01v8_tt.csv").write_text(old)
    assert size() == 2
    assert "header is not" in capsys.readouterr().err


@pytest.mark.parametrize(
    "row",
    [
        "0.150,5.000,0.800,nan,1.0e1,1.0e10,20.0",
        "0.150,5.000,0.800,1.0e-5,ten,1.0e10,20.0",
        "0.150,5.000,0.800,1.0e-5,1.0e1,1.0e10",
        "0.150,5.000,0.800,-1.0e-5,1.0e1,1.0e10,20.0",
    ],
)
def test_garbled_table_fails(tmp_path, row):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(f"{HEADER}\n0.150,5.000,0.700,1.0e-6,1.5e1,1.0e10,20.0\n{row}\n")
    with pytest.raises(TableError):
        load_table(path)


def test_load_table_keys_length_and_width(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    rows = table_rows(0.15, FACTORS) + table_rows(0.5, {3.0: 2.0})
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    table = load_table(path)
    assert sorted(table) == [0.15, 0.5]
    assert sorted(table[0.15]) == [2.0, 10.0]
    assert table[0.15][10.0].id_w[2] == pytest.approx(1.6e-4)
    assert table[0.5][3.0].id_w[2] == pytest.approx(2e-5)
    assert math.isclose(table[0.15][2.0].vgs[-1], 1.2)
