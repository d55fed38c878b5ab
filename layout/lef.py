#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# readspice takes the port order from the netlist, which also turns the labels into ports.
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell} -dereference
readspice {spice}
port vdd use power
port vdd class inout
port vss use ground
port vss class inout
lef write {lef} -hide
quit -noprompt
"""


def main(cell="mixer"):
    ports = None
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            ports = line.split()[2:]
    if not ports:
        sys.exit(f"spice/{cell}.spice has no subcircuit {cell}")
    lef = BUILD / f"{cell}.lef"
    lef.unlink(missing_ok=True)
    script = BUILD / f"{cell}_lef.tcl"
    script.write_text(SCRIPT.format(gds=BUILD / f"{cell}.gds", cell=cell, spice=ROOT / "spice" / f"{cell}.spice",
                                    lef=lef))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(BUILD / f"{cell}_lef.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=BUILD,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode or not lef.is_file():
        sys.exit(f"magic wrote no {lef} (exit {result.returncode}), see {BUILD / f'{cell}_lef.log'}")
    pins = re.findall(r"^\s*PIN (\S+)", lef.read_text(), re.M)
    if sorted(pins) != sorted(ports):
        sys.exit(f"{lef}: pins {' '.join(pins)} against the ports {' '.join(ports)}")
    size = re.search(r"SIZE (\S+) BY (\S+) ;", lef.read_text())
    print(f"{lef.relative_to(ROOT)}: {len(pins)} pins, {size.group(1)} x {size.group(2)} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
