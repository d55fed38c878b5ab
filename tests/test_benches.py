import re
from pathlib import Path

import pytest

from coqara.noise import NoiseError, _part

ROOT = Path(__file__).parents[1]

# Whole-mixer decks simulate mixer_core as signoff supplies it, extracted once its layout exists.
WHOLE_MIXER = ("conversion", "compression", "ifz", "offset", "step", "enable", "startup")
OPENED_CORE = ("share_schematic", "compression_schematic", "ifz_schematic", "enable_schematic", "noise")

CORE_NETS = {
    "rf_p", "rf_n", "lo_p", "lo_n", "ifc_p", "ifc_n", "nb_gm", "nb_sw", "pb_load", "vdd", "vss",
    "gm_p", "gm_n", "gm_s1", "gm_s2",
}


def _netlist(path):
    """Element lines before .control, lower case, with end-of-line comments and continuations joined."""
    lines = []
    for line in path.read_text().lower().splitlines():
        if line.strip().startswith(".control"):
            break
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _core_instances(cell="mixer_core"):
    """The element lines of a core's subcircuit, with vss as a deck's ground."""
    body = []
    inside = False
    for line in _netlist(ROOT / "spice" / f"{cell}.spice"):
        if line.split()[:2] == [".subckt", cell]:
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside:
            body.append(" ".join("0" if word == "vss" else word for word in line.split()))
    return body


def _deck(name):
    return ROOT / "benches" / f"{name}.sp"


# OPENED CORE

def test_core_has_the_expected_instances():
    names = sorted(line.split()[0] for line in _core_instances())
    assert names == ["xcx_n", "xcx_p", "xgm", "xload", "xquad"]


def check_opened_core(bench, cell, top):
    lines = [" ".join(line.split()) for line in _netlist(_deck(bench))]
    for instance in _core_instances(cell):
        assert instance in lines, f"{bench}.sp lacks {cell}'s line {instance!r}"
    instantiated = {line.split()[-1] for line in lines if line.startswith("x")}
    assert not instantiated & {cell, top}


def check_core_nets_only(bench, cell, top, nets):
    text = _deck(bench).read_text().lower()
    code = "\n".join(line for line in text.splitlines() if not line.strip().startswith("*"))
    assert re.search(rf"\b({cell}|{top})\b", code)
    assert not re.search(r"@[a-z]\.[\w.]*x(core|bias|buf)", code), f"{bench}.sp reads a device of a drawn block"
    for path in re.findall(r"xcore\.([\w.]+)", code) + re.findall(r"\{\$core\}([\w.]+)", code):
        assert path in nets, f"{bench}.sp reads core net {path} inside a sub-block"


@pytest.mark.parametrize("bench", OPENED_CORE)
def test_opened_core_matches_mixer_core(bench):
    check_opened_core(bench, "mixer_core", "coqara")


# WHOLE MIXER

@pytest.mark.parametrize("bench", WHOLE_MIXER)
def test_whole_mixer_probes_core_nets_only(bench):
    check_core_nets_only(bench, "mixer_core", "coqara", CORE_NETS)


# NOISE PARTS

def test_noise_parts_follow_the_opened_core():
    assert _part("xquad.xmsw_2n.msky130_fd_pr__nfet_01v8") == "switch"
    assert _part("xquad.xmsrc_1.msky130_fd_pr__nfet_01v8") == "rf"
    assert _part("xquad.xrkeep_2.x0") == "rf"
    assert _part("xgm.xmip_p.msky130_fd_pr__pfet_01v8") == "rf"
    assert _part("xload.xrl_p.x0") == "if"
    assert _part("xbias.xmref.msky130_fd_pr__nfet_01v8") == "bias"
    with pytest.raises(NoiseError, match="no known part"):
        _part("xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8")
