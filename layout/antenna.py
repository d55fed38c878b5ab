#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Magic marks each violation with feedback areas, several to a wire, and prints the plane of each
# as it finds the area.
SCRIPT = """crashbackups stop
drc off
snap internal
gds read {gds}
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all
antennacheck
set count [feedback count]
set scale [cif scale out]
for {{set i 1}} {{$i <= $count}} {{incr i}} {{
    feedback find $i
    puts "antenna area $i at [lmap value [box values] {{format %.3f [expr {{$value * $scale}}]}}] um"
}}
puts "antenna areas: $count"
quit -noprompt
"""
REASON = re.compile(r"^Feedback #(\d+): (.*)$", re.M)
AREA = re.compile(r"^antenna area (\d+) at ((?:-?[\d.]+ ){3}-?[\d.]+ um)$", re.M)
COUNT = re.compile(r"^antenna areas: (\d+)$", re.M)


class AntennaError(Exception):
    pass


def check(gds, folder):
    """Feedback areas of Magic's antenna check on the top cell of gds, named as the file."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such layout")
    cell = gds.stem
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds, cell=cell))
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "antenna.log").write_text(log)
    counts = COUNT.findall(log)
    if result.returncode or "antennacheck finished" not in log or len(counts) != 1:
        raise AntennaError(f"{cell}: Magic's antenna check did not finish (exit {result.returncode}), "
                           f"see {folder / 'antenna.log'}")
    reasons = dict(REASON.findall(log))
    areas = [(reasons.get(index, ""), box) for index, box in AREA.findall(log)]
    if len(areas) != int(counts[0]) or not all(reason for reason, _ in areas):
        raise AntennaError(f"{cell}: {counts[0]} areas counted, {len(areas)} read, see {folder / 'antenna.log'}")
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/antenna.py")
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "antenna")
    options = parser.parse_args(argv)
    failed = False
    for gds in options.layouts:
        try:
            areas = check(gds, options.out / gds.stem)
        except AntennaError as error:
            print(f"antenna: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{gds.stem}: {len(areas)} antenna areas")
        for reason, box in areas:
            print(f"  {reason} at {box}")
        failed |= bool(areas)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
