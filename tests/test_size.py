import math

import pytest

from coqara.size import main
from coqara.tables import HEADER, TableError, finger_geometry, load_table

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
id = 1e-4
why = "common centroid"

[[device]]
file = "spice/gm_stage.spice"
instance = "XMbias"
w = 2.0
why = "bias clamp"
"""


def write_table(folder):
    rows = [
        (0.4, 1e-7, 25.0),
        (0.6, 1e-6, 20.0),
        (0.8, 1e-5, 10.0),
        (1.0, 5e-5, 5.0),
        (1.2, 1e-4, 2.0),
    ]
    lines = [HEADER] + [f"0.150,{vgs:.3f},{id_w:.6e},{gm_id:.6e},1.0e10,20.0" for vgs, id_w, gm_id in rows]
    folder.mkdir()
    (folder / "nfet_01v8_tt.csv").write_text("\n".join(lines) + "\n")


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


def test_finger_geometry():
    geometry = finger_geometry(10.0, 2)
    assert geometry["ad"] == pytest.approx(1 * 5 * 0.29)
    assert geometry["as"] == pytest.approx(2 * 5 * 0.29)
    assert geometry["pd"] == pytest.approx(2 * 1 * 5.29)
    assert geometry["ps"] == pytest.approx(2 * 2 * 5.29)
    assert finger_geometry(9.0, 3)["ad"] == pytest.approx(2 * 3 * 0.29)


def test_width_at_table_point(project):
    assert size() == 0
    lines = (project / "spice" / "gm_stage.spice").read_text().splitlines()
    assert lines[2] == (
        "XMin_p gm_p rf_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=10 ad=1.45 as=2.9 "
        "pd=10.58 ps=21.16 $ gm/ID 10 at 0.1 mA, common centroid"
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


def test_table_with_nan_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(HEADER + "\n0.150,0.800,nan,1.0e1,1.0e10,20.0\n")
    with pytest.raises(TableError):
        load_table(path)
