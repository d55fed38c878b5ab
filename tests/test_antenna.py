import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SPEC = importlib.util.spec_from_file_location("antenna", ROOT / "layout" / "antenna.py")
antenna = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(antenna)

# A minimum nfet whose gate pad carries a met1 wire 600 um long, far over the kit's ratio for met1,
# or no wire at all.
DEVICE = """load {cell} -silent
box values 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {{w 0.42 l 0.15 nf 1 guard 0}}]
sky130::sky130_fd_pr__nfet_01v8_draw $parameters
{wire}
gds write {cell}.gds
quit -noprompt
"""
WIRE = "box -0.145um 0.37um 0.145um 600um\npaint metal1"


def _draw(folder, cell, wire):
    (folder / "draw.tcl").write_text(DEVICE.format(cell=cell, wire=WIRE if wire else ""))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "draw.tcl"], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return folder / f"{cell}.gds"


def test_long_gate_wire_is_found(tmp_path):
    areas = antenna.check(_draw(tmp_path, "long_gate_wire", True), tmp_path / "check")
    assert areas
    assert all("metal1" in reason for reason, _ in areas)


def test_bare_device_is_clean(tmp_path):
    assert antenna.check(_draw(tmp_path, "bare_device", False), tmp_path / "check") == []


def test_cell_not_in_file_fails(tmp_path):
    gds = _draw(tmp_path, "bare_device", False)
    renamed = gds.with_name("other_name.gds")
    gds.rename(renamed)
    with pytest.raises(antenna.AntennaError, match="did not finish"):
        antenna.check(renamed, tmp_path / "check")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no such layout"):
        antenna.check(tmp_path / "absent.gds", tmp_path / "check")


def test_command_fails_on_a_violation(tmp_path, capsys):
    gds = _draw(tmp_path, "long_gate_wire", True)
    assert antenna.main([str(gds), "--out", str(tmp_path / "out")]) == 1
    assert "long_gate_wire:" in capsys.readouterr().out
