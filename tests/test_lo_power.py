import os
import subprocess
from pathlib import Path

import pytest

from coqara import lo_drive, lo_power, model, sweeps, timestep

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def test_each_power_replaces_the_lo_source():
    text = (ROOT / "benches" / "model_conversion.sp").read_text()
    deck = lo_power.lo_deck(text, 6)
    assert "sin(0 1.26191 {f_lo})" in deck
    assert "0.632456" not in deck
    assert lo_power.emf_of(0) == pytest.approx(0.632456, rel=1e-5)
    with pytest.raises(model.ModelError, match="Vlo"):
        lo_power.lo_deck("* bench\nVlo lo_src 0 sin(0 1 1g)\n", 3)


def test_names_keep_the_sign():
    assert [lo_power.name_of(dbm) for dbm in (-6, 0, 3)] == ["lo_m6", "lo_p0", "lo_p3"]


def test_transistor_records_beside_the_model(tmp_path):
    place = tmp_path / "tt"
    place.mkdir()
    place.joinpath("lo_power.csv").write_text(
        "lo_dbm,gain_db,lo_if_isolation_db\n" + "".join(f"{dbm},{18 + dbm / 10},{62 - dbm}\n" for dbm in lo_power.LO_DBM))
    transistors = sweeps.transistor_lo_power(tmp_path, ["tt"])
    results = {"tt": [("lo_power", dbm, {}, {"gain_db": 18.5, "lo_if_isolation_db": 61.0}, "ok")
                      for dbm in lo_power.LO_DBM]}
    sweeps.sweep_records(results, tmp_path / "records", ["test run"], transistors)
    lines = (tmp_path / "records" / "lo_power.csv").read_text().splitlines()
    assert "corner,lo_dbm,netlist,gain_db,lo_if_isolation_db,status" in lines
    assert "tt,-6,model,18.5,61,ok" in lines
    assert "tt,3,extracted,18.3,59,ok" in lines
    assert lines.index("tt,6,model,18.5,61,ok") < lines.index("tt,-6,extracted,17.4,68,ok")


def test_transistor_records_at_other_powers_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "lo_power.csv").write_text("lo_dbm,gain_db,lo_if_isolation_db\n0,18,62\n")
    with pytest.raises(sweeps.SweepError, match="LO powers"):
        sweeps.transistor_lo_power(tmp_path, ["tt"])


def test_time_step_runs_change_only_the_tran_lines():
    text = (ROOT / "benches" / "conversion.sp").read_text()
    for tran, meas, _ in timestep.CONVERSION.values():
        deck = timestep.replaced(timestep.replaced(text, timestep.CONVERSION_TRAN, tran), timestep.CONVERSION_MEAS, meas)
        assert deck.count(tran) == 1 and deck.count(meas) == 1
    assert timestep.STEP_TRAN in (ROOT / "benches" / "step.sp").read_text()
    assert timestep.COMPRESSION_TRAN in (ROOT / "benches" / "compression.sp").read_text()
    with pytest.raises(model.ModelError):
        timestep.replaced(text, "tran 1p 1n", "tran 2p 2n")


# LO DRIVE ROW

def test_drive_change_is_strong_less_nominal():
    figures = {"lo_p0_gain_db": 20.84, "lo_p6_gain_db": 20.05, "lo_m6_gain_db": 19.0}
    assert lo_drive.gain_change(figures) == pytest.approx(-0.79)


def test_drive_change_keeps_the_sign_of_a_rise():
    assert lo_drive.gain_change({"lo_p0_gain_db": 18.0, "lo_p6_gain_db": 18.4}) == pytest.approx(0.4)


def test_drive_change_without_either_point_fails():
    with pytest.raises(model.ModelError, match="at 6 dBm"):
        lo_drive.gain_change({"lo_p0_gain_db": 20.0, "lo_m6_gain_db": 19.0})
    with pytest.raises(model.ModelError, match="at 0 dBm"):
        lo_drive.gain_change({"lo_p6_gain_db": 20.0})


def _ideal_run(folder, gain):
    text = (CASES / "conversion.sp").read_text()
    for old in ("{2*lo_sign}", "{-2*lo_sign}"):
        assert old in text
        text = text.replace(old, old.replace("2", f"{gain:g}"))
    folder.mkdir(parents=True)
    (folder / "conversion.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "conversion.raw"


def test_drive_change_of_an_ideal_mixer(tmp_path):
    figures = {}
    for dbm, gain in ((0, 2), (6, 1)):
        for key, value in lo_power.point_figures(_ideal_run(tmp_path / lo_power.name_of(dbm), gain), dbm).items():
            figures[f"{lo_power.name_of(dbm)}_{key}"] = value
    assert figures["lo_p0_gain_db"] == pytest.approx(6.0206, abs=0.01)
    assert lo_drive.gain_change(figures) == pytest.approx(-6.0206, abs=0.01)


def test_drive_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lo_drive.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_timestep_conversion_deck_gets_the_probe_variables(tmp_path):
    config = tmp_path / "coqara.toml"
    config.write_text('[spice]\ninit = ["set core = xdut.xmixer.xcore_"]\n')
    deck = timestep.with_init((ROOT / "benches" / "conversion.sp").read_text(), config)
    control = deck.split("\n.control\n", 1)[1]
    assert control.startswith("set core = xdut.xmixer.xcore_\n")
    config.write_text("[spice]\n")
    with pytest.raises(model.ModelError, match="sets no spice init"):
        timestep.with_init(deck, config)
