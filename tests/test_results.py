import json

import pytest

from coqara import results

CONFIG = """include = "limits.toml"

[[cell]]
name = "mixer_core"
layout = "build/layout/mixer_core.gds"

[[bench]]
name = "conversion"
deck = "whole.sp"

[[bench]]
name = "share_schematic"
deck = "opened.sp"

[[spec]]
name = "gain_schematic"
figure = "share_schematic.gain_db"
min = 18
stretch = true
"""

LIMITS = """[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 16
"""

WHOLE = "* whole mixer\nXdut rf_in lo_in if_p if_n iref en vdd 0 coqara\n.end\n"
OPENED = "* opened core\nXgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage\n.end\n"

REPORT = {
    "version": "1.0", "verdict": "OPEN",
    "checks": {"spec": {
        "items": [{"name": "gain", "status": "pass", "text": "17.5 dB (at least 16) at ss_cold; 3 values"}],
        "notes": ["stretch row gain_schematic, met on the schematic: 19.25 dB (at least 18) at ff_hot"],
    }},
}

VALUES = """row,where,value,unit,netlist
gain,tt,18.0,dB,schematic
gain,ss_cold,17.5,dB,schematic
gain,ff_hot,18.2,dB,schematic
gain_schematic,tt,20.5,dB,schematic
gain_schematic,ss_cold,19.5,dB,schematic
gain_schematic,ff_hot,19.25,dB,schematic
"""

LOW_SUPPLY = """gain_low_supply,tt vdd=1.62,17.0,dB,schematic
gain_low_supply,ss_cold vdd=1.62,17.5,dB,schematic
gain_low_supply,ff_hot vdd=1.62,16.5,dB,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "coqara.toml").write_text(CONFIG.replace("limits.toml", str(tmp_path / "limits.toml")))
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "whole.sp").write_text(WHOLE)
    (tmp_path / "opened.sp").write_text(OPENED)
    return tmp_path


def test_views_follow_the_deck(project):
    found = results.views(project / "coqara.toml", root=project)
    assert found == {"conversion": "extracted", "share_schematic": "schematic"}


def test_undrawn_core_is_schematic(project):
    config = project / "coqara.toml"
    config.write_text(config.read_text().replace('layout = "build/layout/mixer_core.gds"\n', ""))
    assert results.views(config, root=project)["conversion"] == "schematic"


def test_table_tags_each_row(project):
    text = results.table(REPORT, "2026-01-01", results.specs(project / "coqara.toml"),
                         results.views(project / "coqara.toml", root=project))
    assert "| gain | 17.5 dB (extracted) | at least 16 | ss_cold | met |" in text
    assert "| gain_schematic | 19.25 dB (schematic) | at least 18 | ff_hot | stretch, met |" in text


def test_extraction_loss(project):
    values = project / "values.csv"
    values.write_text(VALUES + LOW_SUPPLY)
    transfer = {"tt": 9.5, "ss_cold": 9.75, "ff_hot": 9.25}
    text = results.extraction_table(results.corner_values(values, "gain"),
                                    results.corner_values(values, "gain_schematic"),
                                    results.corner_values(values, "gain_low_supply", "vdd=1.62"), transfer, 26000.0, {"verdict": "PASS"},
                                    {"verdict": "PASS", "figures": {"mixer.area_um2": 48000.0}})
    assert "the assembled mixer 48,000 um2" in text
    assert "| tt | 20.50 dB | 18.00 dB | 2.50 dB | 17.00 dB | 9.50 dB |" in text
    assert "| ff_hot | 19.25 dB | 18.20 dB | 1.05 dB | 16.50 dB | 9.25 dB |" in text


def test_printed_values(project):
    for corner, value in (("tt", 9.5), ("ss_cold", 9.75), ("ff_hot", 9.25)):
        folder = project / "spec" / "conversion" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"gain_db = 18.0\ngate_transfer_db = {value}\n")
    found = results.printed_values(project / "spec", "conversion", "gate_transfer_db")
    assert found == {"tt": 9.5, "ss_cold": 9.75, "ff_hot": 9.25}
    (project / "spec" / "conversion" / "ff_hot" / "post.log").write_text("gain_db = 18.0\n")
    with pytest.raises(results.ResultsError, match="gate_transfer_db"):
        results.printed_values(project / "spec", "conversion", "gate_transfer_db")


def test_missing_corner_fails(project):
    values = project / "values.csv"
    values.write_text("\n".join(VALUES.splitlines()[:-1]) + "\n")
    with pytest.raises(results.ResultsError, match="ff_hot"):
        results.corner_values(values, "gain_schematic")


def test_report_without_spec_fails():
    with pytest.raises(results.ResultsError):
        results.rows({"version": "1", "verdict": "FAIL", "checks": {}})


def test_main_fails_without_core_report(project, tmp_path):
    report = project / "report.json"
    report.write_text(json.dumps(REPORT))
    readme = project / "README.md"
    readme.write_text(f"{results.START}\n{results.END}\n")
    code = results.main([str(report), "--core-report", str(project / "none.json"),
                         "--config", str(project / "coqara.toml"), "--readme", str(readme)])
    assert code == 1


def test_records_tag_each_value(project):
    values = project / "values.csv"
    values.write_text(VALUES)
    config = project / "coqara.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "model"\ncommand = "python3 -m coqara.model"\n')
    records = project / "records"
    results.write_records(records, REPORT, "2026-01-01", config, results.views(config, root=project), values)
    rows = (records / "run_rows.csv").read_text()
    assert "# run: signoff run" in rows
    assert "gain,17.5,dB,at least 16,ss_cold,met,extracted,no" in rows
    assert "gain_schematic,19.25,dB,at least 18,ff_hot,met,schematic,yes" in rows
    assert "gain_schematic,ff_hot,19.25,dB,schematic" in (records / "run_values.csv").read_text()
    assert results.views(config, root=project)["model"] == "model"


def test_records_refuse_an_unknown_row(project):
    values = project / "values.csv"
    values.write_text(VALUES + "mystery,tt,1.0,dB,schematic\n")
    config = project / "coqara.toml"
    with pytest.raises(results.ResultsError, match="mystery"):
        results.write_records(project / "records", REPORT, "2026-01-01", config,
                              results.views(config, root=project), values)


def test_compression_bench_tags_the_model_error_apart(project):
    config = project / "coqara.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "compression"\n'
                      'command = "python3 -m coqara.compression"\n')
    found = results.views(config, root=project)
    assert results.view_of(found, "compression.p1db_mv") == "extracted"
    assert results.view_of(found, "compression.p1db_error_db") == "model"
    assert results.view_of(found, "conversion.gain_db") == "extracted"
    assert results.view_of(found, "nothing.gain_db") is None


def test_lo_drive_bench_runs_the_whole_mixer(project):
    config = project / "coqara.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "lo_drive"\n'
                      'command = "python3 -m coqara.lo_drive"\n')
    assert results.views(config, root=project)["lo_drive"] == "extracted"
    config.write_text(config.read_text().replace('layout = "build/layout/mixer_core.gds"\n', ""))
    assert results.views(config, root=project)["lo_drive"] == "schematic"


# I/Q PAIR

def _log(folder, text, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_channel_values_keep_the_printed_order(tmp_path):
    _log(tmp_path / "conversion_iq" / "tt", "gain_db = 21.5\nimage_rejection_db = 40\ngain_db = 20.25\n")
    assert results.channel_values(tmp_path, "conversion_iq", "gain_db", "tt") == [21.5, 20.25]


def test_channel_values_read_a_deck_log(tmp_path):
    _log(tmp_path / "offset_iq" / "tt", "offset_lo_high_mv = -3.5\noffset_lo_high_mv = 4.0\n", "run.log")
    assert results.channel_values(tmp_path, "offset_iq", "offset_lo_high_mv", "tt") == [-3.5, 4.0]


@pytest.mark.parametrize("text", ["gain_db = 21.5\n", "gain_db = 1\ngain_db = 2\ngain_db = 3\n", "power_mw = 12\n"])
def test_channel_values_need_one_a_channel(tmp_path, text):
    _log(tmp_path / "conversion_iq" / "tt", text)
    with pytest.raises(results.ResultsError):
        results.channel_values(tmp_path, "conversion_iq", "gain_db", "tt")


def test_sample_values_by_sample(tmp_path):
    for sample, value in ((1, 41.0), (10, 33.5), (2, 38.25)):
        _log(tmp_path / "conversion_iq" / f"tt_sample_{sample}", f"image_rejection_db = {value}\n")
    _log(tmp_path / "conversion_iq" / "tt", "image_rejection_db = 80\n")
    assert results.sample_values(tmp_path, "conversion_iq", "image_rejection_db") == {1: 41.0, 2: 38.25, 10: 33.5}


def test_sample_values_fail_on_a_missing_figure(tmp_path):
    _log(tmp_path / "conversion_iq" / "tt_sample_1", "image_rejection_db = 41\n")
    _log(tmp_path / "conversion_iq" / "tt_sample_2", "gain_db = 20\n")
    with pytest.raises(results.ResultsError):
        results.sample_values(tmp_path, "conversion_iq", "image_rejection_db")
    with pytest.raises(results.ResultsError):
        results.sample_values(tmp_path / "nowhere", "conversion_iq", "image_rejection_db")


def test_printed_reads_the_ngspice_log(tmp_path):
    run = tmp_path / "conversion" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("if_dc_v             =  9.138300e-01 from=  5.0e-08 to=  1.0e-07\n")
    assert results.printed(tmp_path, "conversion", "if_dc_v", "tt") == pytest.approx(0.91383)


def test_printed_refuses_two_values_or_none(tmp_path):
    run = tmp_path / "conversion" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("power_mw = 9.2\npower_mw = 9.3\n")
    with pytest.raises(results.ResultsError, match="2 values of power_mw"):
        results.printed(tmp_path, "conversion", "power_mw", "tt")
    with pytest.raises(results.ResultsError, match="no if_dc_v printed"):
        results.printed(tmp_path, "conversion", "if_dc_v", "tt")
