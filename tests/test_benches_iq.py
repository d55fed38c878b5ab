import re

import pytest

from coqara import iq
from coqara.noise import NoiseError, _part
from coqara.noise_iq import CHANNELS
from test_benches import ROOT, _core_instances, _deck, _netlist, check_core_nets_only, check_opened_core

# Whole-pair decks simulate mixer_core_iq as signoff supplies it, extracted once its layout exists.
WHOLE_PAIR = ("conversion_iq", "lo_lo_iq", "compression_iq", "offset_iq", "ifz_iq", "step_iq")
OPENED_CORE = ("ifz_iq_schematic", "noise_iq")

CORE_PORTS = {
    "rf_p", "rf_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "ifc_i_p", "ifc_i_n", "ifc_q_p", "ifc_q_n",
    "nb_gm", "nb_sw", "pb_load", "vdd", "vss",
}

# Devices that make no noise of their own
QUIET = re.compile(r"^(c|l|k|v|i|b)|sky130_fd_pr__cap_")


# OPENED CORE

def test_core_has_the_expected_instances():
    names = sorted(line.split()[0] for line in _core_instances("mixer_core_iq"))
    assert names == ["xcx_in", "xcx_ip", "xcx_qn", "xcx_qp", "xgm", "xload_i", "xload_q", "xmpd_iq",
                     "xquad_i", "xquad_q"]


@pytest.mark.parametrize("bench", OPENED_CORE)
def test_opened_core_matches_mixer_core_iq(bench):
    check_opened_core(bench, "mixer_core_iq", "coqara_iq")


# WHOLE PAIR

@pytest.mark.parametrize("bench", WHOLE_PAIR)
def test_whole_pair_probes_core_ports_only(bench):
    check_core_nets_only(bench, "mixer_core_iq", "coqara_iq", CORE_PORTS)


# NOISE PARTS

def _subcircuits():
    bodies = {}
    for path in (ROOT / "spice").glob("*.spice"):
        name = None
        for line in _netlist(path):
            if line.startswith(".subckt"):
                name = line.split()[1]
                bodies[name] = []
            elif line.startswith(".ends"):
                name = None
            elif name and not line.startswith("."):
                bodies[name].append(line)
    return bodies


def _noisy_paths(lines, bodies, prefix=""):
    """Instance paths of every device that can make noise, opened down to the kit's devices."""
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        name = words[0]
        if QUIET.search(name) or "sky130_fd_pr__cap_" in line:
            continue
        cell = next((word for word in reversed(words) if "=" not in word), "")
        if name.startswith("x") and cell in bodies:
            yield from _noisy_paths(bodies[cell], bodies, f"{prefix}{name}.")
        elif name.startswith("x"):
            yield f"{prefix}{name}.{cell}"
        else:
            yield f"{prefix}{name}"


@pytest.mark.parametrize("channel", iq.CHANNELS)
def test_noise_parts_place_every_device_of_the_deck(channel):
    paths = list(_noisy_paths(_netlist(_deck("noise_iq")), _subcircuits()))
    assert "xquad_q.xmsrc_1.sky130_fd_pr__nfet_01v8" in paths and "rrf" in paths
    for path in paths:
        _part(path, CHANNELS[channel].parts)


def test_noise_parts_split_the_channels():
    i_parts = CHANNELS["i"].parts
    q_parts = CHANNELS["q"].parts
    assert _part("xquad_i.xmsw_1p.msky130_fd_pr__nfet_01v8", i_parts) == "switch"
    assert _part("xquad_i.xmsw_1p.msky130_fd_pr__nfet_01v8", q_parts) == "rf"
    assert _part("xquad_q.xmsrc_2.msky130_fd_pr__nfet_01v8", q_parts) == "rf"
    assert _part("xload_q.xrl_p.x0.rbody", q_parts) == "if"
    assert _part("xload_q.xrl_p.x0.rbody", i_parts) == "rf"
    assert _part("xbuf_i.xmsf_p.msky130_fd_pr__nfet_01v8_lvt", i_parts) == "if"
    assert _part("rlo_qn", q_parts) == "switch"
    assert _part("rlqn", i_parts) == "rf"
    assert _part("xmpd_iq.msky130_fd_pr__pfet_01v8", i_parts) == "bias"
    with pytest.raises(NoiseError, match="no known part"):
        _part("xcore.xquad_i.xmsw_1p.msky130_fd_pr__nfet_01v8", i_parts)
