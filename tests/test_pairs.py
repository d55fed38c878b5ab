import subprocess
import sys
from pathlib import Path

import pytest

from coqara import pairs

ROOT = Path(__file__).parents[1]
HEADER = ".subckt mixer_core rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd vss\n"
BODY = """X0 gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6
C0 ifc_p vss 10f
C1 ifc_n vss 12f
C2 ifc_p ifc_n 1f
C3 lo_p vss 2.0e-15
C4 lo_n vss 2f
C5 gm_s1 vss 30f
C6 gm_s2 vss 0.03p
C7 gm_p gm_s1 5f
C8 gm_n gm_s2 5f
C9 gm_p vdd 40f
C10 gm_n vdd 35f
C11 rf_p vss 20f
C12 rf_n vss 20f
C13 xgm_pg_p vdd 50f
C14 xgm_pg_n vdd 51f
"""


def _figures(text, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(text)
    run = subprocess.run([sys.executable, "-m", "coqara.pairs", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    return run, dict((name, float(value)) for name, _, value in
                     (line.partition(" = ") for line in run.stdout.splitlines()))


# KNOWN ANSWER

def test_known_answer(tmp_path):
    run, figures = _figures(HEADER + BODY + ".ends\n", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["ifc_p_ff"] == pytest.approx(11, rel=1e-3)
    assert figures["ifc_n_ff"] == pytest.approx(13, rel=1e-3)
    assert figures["ifc_p_ifc_n_diff_pct"] == pytest.approx(-200 * 2 / 24, rel=1e-3)
    assert figures["lo_p_lo_n_diff_pct"] == pytest.approx(0, rel=1e-3)
    assert figures["gm_s1_ff"] == pytest.approx(35, rel=1e-3)
    assert figures["gm_p_ff"] == pytest.approx(45, rel=1e-3)
    assert figures["gm_n_ff"] == pytest.approx(40, rel=1e-3)
    assert figures["gm_p_gm_n_diff_pct"] == pytest.approx(200 * 5 / 85, rel=1e-3)
    assert figures["rf_p_rf_n_diff_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["xgm_pg_p_xgm_pg_n_diff_pct"] == pytest.approx(-200 * 1 / 101, rel=1e-3)
    assert figures["pair_diff_worst_pct"] == pytest.approx(200 * 2 / 24, rel=1e-3)


def test_both_orders():
    swapped = BODY.replace("ifc_p", "tmp").replace("ifc_n", "ifc_p").replace("tmp", "ifc_n")
    forward = dict(pairs.pair_figures(pairs.net_capacitance(HEADER + BODY + ".ends\n")))
    backward = dict(pairs.pair_figures(pairs.net_capacitance(HEADER + swapped + ".ends\n")))
    assert forward["ifc_p_ifc_n_diff_pct"] == pytest.approx(-backward["ifc_p_ifc_n_diff_pct"], rel=1e-3)
    assert forward["ifc_p_ifc_n_diff_pct"] < 0
    assert forward["pair_diff_worst_pct"] == pytest.approx(backward["pair_diff_worst_pct"], rel=1e-3)


def test_other_cells_are_left_out():
    other = ".subckt if_buffer in_p in_n\nC0 ifc_p vss 100f\n.ends\n"
    totals = pairs.net_capacitance(other + HEADER + BODY + ".ends\n")
    assert totals["ifc_p"] == pytest.approx(11e-15, rel=1e-3)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "coqara.pairs", str(tmp_path / "none.spice")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("text", [
    HEADER + BODY.replace("10f", "tenf") + ".ends\n",
    HEADER + BODY.replace("C4 lo_n vss 2f", "C4 lo_n vss") + ".ends\n",
    HEADER + BODY.replace("C3 lo_p vss 2.0e-15\n", "") + ".ends\n",
    BODY,
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    run, figures = _figures(text, tmp_path)
    assert run.returncode != 0
    assert figures == {}


# I/Q CORE
IQ_HEADER = (".subckt mixer_core_iq rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n "
             "nb_gm nb_sw pb_load vdd vss\n")
IQ_NETS = {"ifc_i_p": 10, "ifc_i_n": 10, "ifc_q_p": 11, "ifc_q_n": 10, "lo_i_p": 2, "lo_i_n": 2, "lo_q_p": 2,
           "lo_q_n": 2, "gm_i1": 30, "gm_i2": 30, "gm_q1": 30, "gm_q2": 30, "gm_p": 40, "gm_n": 40, "rf_p": 20,
           "rf_n": 20, "xgm_pg_p": 50, "xgm_pg_n": 48, "xload_i_gate_p": 5, "xload_i_gate_n": 5,
           "xload_q_gate_p": 5, "xload_q_gate_n": 5}


def _iq_body(nets):
    return "".join(f"C{index} {net} vss {value}f\n" for index, (net, value) in enumerate(nets.items()))


def test_iq_known_answer(tmp_path):
    path = tmp_path / "core_iq.spice"
    path.write_text(IQ_HEADER + _iq_body(IQ_NETS) + ".ends\n")
    run = subprocess.run([sys.executable, "-m", "coqara.pairs", "--cell", "mixer_core_iq", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = [line.partition(" = ")[0] for line in run.stdout.splitlines()]
    assert len(names) == len(set(names))
    figures = dict((name, float(value)) for name, _, value in
                   (line.partition(" = ") for line in run.stdout.splitlines()))
    assert figures["ifc_q_p_ff"] == pytest.approx(11, rel=1e-3)
    assert figures["ifc_q_p_ifc_q_n_diff_pct"] == pytest.approx(200 / 21, rel=1e-3)
    assert figures["xgm_pg_p_xgm_pg_n_diff_pct"] == pytest.approx(400 / 98, rel=1e-3)
    assert figures["pair_diff_worst_pct"] == pytest.approx(200 / 21, rel=1e-3)
    assert figures["ifc_i_p_ifc_q_p_diff_pct"] == pytest.approx(-200 / 21, rel=1e-3)
    assert figures["gm_i1_gm_q1_diff_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["iq_diff_worst_pct"] == pytest.approx(200 / 21, rel=1e-3)


@pytest.mark.parametrize("first, second", [("gm_i2", "gm_q2"), ("gm_q2", "gm_i2")])
def test_iq_worst_in_both_orders(first, second):
    nets = dict(IQ_NETS, ifc_q_p=10)
    nets[first], nets[second] = 30, 36
    figures = dict(pairs.cell_figures(pairs.net_capacitance(IQ_HEADER + _iq_body(nets) + ".ends\n",
                                                            "mixer_core_iq"), "mixer_core_iq"))
    assert figures["iq_diff_worst_pct"] == pytest.approx(200 * 6 / 66, rel=1e-3)
    assert figures["pair_diff_worst_pct"] == pytest.approx(200 * 6 / 66, rel=1e-3)


def test_iq_missing_net_fails(tmp_path):
    nets = dict(IQ_NETS)
    del nets["xload_q_gate_n"]
    path = tmp_path / "core_iq.spice"
    path.write_text(IQ_HEADER + _iq_body(nets) + ".ends\n")
    run = subprocess.run([sys.executable, "-m", "coqara.pairs", "--cell", "mixer_core_iq", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "xload_q_gate_n" in run.stderr
    assert run.stdout == ""


def test_single_core_is_the_default():
    text = HEADER + BODY + ".ends\n"
    assert pairs.cell_figures(pairs.net_capacitance(text)) == pairs.pair_figures(pairs.net_capacitance(text))
