from pathlib import Path

import pytest

from coqara import landing
from coqara.landing import Landing, LandingError, build_deck, landings_from_vectors, main, probes_from_targets, vector_names
from coqara.size import read_targets

NETLIST = """* loads
.subckt loads a b c vdd vss
XMn a b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=10 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gm/ID 10 at 0.1 mA
XMp c b vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 nf=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12 at 0.05 mA
XMclamp b a vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 $ clamp
.ends
"""

TARGETS = """[[device]]
file = "spice/loads.spice"
instance = "XMn"
gm_id = 10
id = 1e-4

[[device]]
file = "spice/loads.spice"
instance = "XMp"
gm_id = 12
id = 5e-5

[[device]]
file = "spice/loads.spice"
instance = "XMclamp"
w = 1
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "loads.spice").write_text(NETLIST)
    (tmp_path / "targets.toml").write_text(TARGETS)
    return tmp_path


def probes():
    return probes_from_targets(read_targets(Path("targets.toml"), None))


def vectors(probe_list, gm=(1.2e-3, 0.6e-3), current=(1e-4, 5e-5), drain=(0.9, -0.9), gate=(0.7, -0.6)):
    values = {}
    for index, probe in enumerate(probe_list):
        names = vector_names(index, probe)
        values[names["gm"]] = [gm[index]]
        values[names["id"]] = [current[index]]
        values[names["drain"]] = [drain[index]]
        values[names["gate"]] = [gate[index]]
    return values


def test_probes_skip_fixed_widths(project):
    found = probes()
    assert [probe.instance for probe in found] == ["XMn", "XMp"]
    assert [probe.polarity for probe in found] == ["n", "p"]


def test_deck_servos_each_polarity(project):
    deck = build_deck(probes(), Path("sky130.lib.spice")).splitlines()
    assert "i0 0 d0 1.000000e-04" in deck
    assert "e0 g0 0 d0 rn 10000" in deck
    assert "i1 d1 0 5.000000e-05" in deck
    assert "e1 g1 0 d1 rp 10000" in deck
    assert "vrp rp 0 -0.9" in deck
    assert (
        "xp0 d0 g0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=10 ad=1.45 as=2.9 pd=10.58 ps=21.16" in deck
    )


def test_landing_known_answer(project):
    found = landings_from_vectors(vectors(probes()), probes())
    assert found[0].gm_id == pytest.approx(12.0)
    assert found[0].error == pytest.approx(20.0)
    assert found[1].gm_id == pytest.approx(12.0)
    assert found[1].error == pytest.approx(0.0)
    assert found[1].vgs == pytest.approx(0.6)


@pytest.mark.parametrize(
    ("change", "message"),
    [
        ({"drain": (0.95, -0.9)}, "servo left VDS"),
        ({"drain": (0.9, 0.9)}, "servo left VDS"),
        ({"gate": (2.5, -0.6)}, "needs a |VGS|"),
        ({"current": (1e-4, -5e-5)}, "non-positive"),
        ({"current": (2e-4, 5e-5)}, "intended"),
    ],
)
def test_unsettled_operating_point_fails(project, change, message):
    with pytest.raises(LandingError, match=message):
        landings_from_vectors(vectors(probes(), **change), probes())


def test_missing_vector_fails(project):
    found = probes()
    values = vectors(found)
    del values[vector_names(1, found[1])["gm"]]
    with pytest.raises(LandingError, match="missing"):
        landings_from_vectors(values, found)


def test_missing_netlist_fails(project, capsys):
    (project / "spice" / "loads.spice").unlink()
    assert main(["--targets", "targets.toml"]) == 2
    assert "loads.spice not found" in capsys.readouterr().err


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_either_order(project, monkeypatch, capsys, reverse):
    def simulate(found):
        landed = [Landing(found[0], 9.7, 0.7), Landing(found[1], 12.12, 0.6)]
        return landed[::-1] if reverse else landed

    monkeypatch.setattr(landing, "simulate", simulate)
    assert main(["--targets", "targets.toml"]) == 1
    captured = capsys.readouterr()
    assert "worst XMn at -3.00 %" in captured.out
    assert "1 device(s) off" in captured.err

    assert main(["--targets", "targets.toml", "--tolerance", "3.5"]) == 0
