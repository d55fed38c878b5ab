from pathlib import Path

import pytest

from coqara import lo_power, model, sweeps, timestep

ROOT = Path(__file__).parents[1]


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
