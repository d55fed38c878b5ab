import argparse
import os
import re
import sys
from pathlib import Path

CELL = "mixer_core"
# The PMOS gates are inner nets of the gm stage, which the flat extracted netlist names xgm_pg_p
# and xgm_pg_n.
PAIRS = [("ifc_p", "ifc_n"), ("lo_p", "lo_n"), ("gm_s1", "gm_s2"), ("gm_p", "gm_n"), ("rf_p", "rf_n"),
         ("xgm_pg_p", "xgm_pg_n")]
IQ_PAIRS = [("ifc_i_p", "ifc_i_n"), ("ifc_q_p", "ifc_q_n"), ("lo_i_p", "lo_i_n"), ("lo_q_p", "lo_q_n"),
            ("gm_i1", "gm_i2"), ("gm_q1", "gm_q2"), ("gm_p", "gm_n"), ("rf_p", "rf_n"), ("xgm_pg_p", "xgm_pg_n"),
            ("xload_i_gate_p", "xload_i_gate_n"), ("xload_q_gate_p", "xload_q_gate_n")]
# Each net of the I half against its Q counterpart. The Q quad drives the Q load crossed over, so
# ifc_q_p is the Q load's positive side, as ifc_i_p is the I load's.
IQ_TWINS = [("ifc_i_p", "ifc_q_p"), ("ifc_i_n", "ifc_q_n"), ("lo_i_p", "lo_q_p"), ("lo_i_n", "lo_q_n"),
            ("gm_i1", "gm_q1"), ("gm_i2", "gm_q2"), ("xload_i_gate_p", "xload_q_gate_p"),
            ("xload_i_gate_n", "xload_q_gate_n")]
# Differential pairs and I/Q twins of each cell, with the name of each kind's worst figure
CELLS = {
    "mixer_core": [(PAIRS, "pair_diff_worst_pct")],
    "mixer_core_iq": [(IQ_PAIRS, "pair_diff_worst_pct"), (IQ_TWINS, "iq_diff_worst_pct")],
}

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum])?f?", re.IGNORECASE)


class PairsError(Exception):
    pass


def _value(text, line):
    match = NUMBER.fullmatch(text)
    if not match:
        raise PairsError(f"unreadable capacitance {text!r} in: {line}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def net_capacitance(text, cell=CELL):
    """Total capacitance on each net of the cell, from its C lines, in farads."""
    totals = {}
    inside = False
    seen = False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            for port in words[2:] if inside else []:
                totals.setdefault(port, 0.0)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise PairsError(f"capacitor without a value: {line}")
        value = _value(words[3], line)
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not seen:
        raise PairsError(f"no subcircuit {cell}")
    return totals


def pair_figures(totals, pairs=PAIRS, worst_name="pair_diff_worst_pct", printed=None):
    """Each pair's capacitances in fF and difference in percent of their mean, then the worst
    difference. A net already in printed is not printed again."""
    printed = set() if printed is None else printed
    figures = []
    worst = None
    for positive, negative in pairs:
        for net in (positive, negative):
            if net not in totals:
                raise PairsError(f"net {net} is not in the netlist")
        a, b = totals[positive], totals[negative]
        if a <= 0 or b <= 0:
            raise PairsError(f"no wiring capacitance on {positive} or {negative}")
        difference = 200 * (a - b) / (a + b)
        for net, value in ((positive, a), (negative, b)):
            if net not in printed:
                figures.append((f"{net}_ff", value * 1e15))
                printed.add(net)
        figures.append((f"{positive}_{negative}_diff_pct", difference))
        if worst is None or abs(difference) > abs(worst):
            worst = difference
    figures.append((worst_name, abs(worst)))
    return figures


def cell_figures(totals, cell=CELL):
    """The figures of every kind of pair that the cell has."""
    if cell not in CELLS:
        raise PairsError(f"no pairs known for cell {cell}")
    printed = set()
    figures = []
    for pairs, worst_name in CELLS[cell]:
        figures += pair_figures(totals, pairs, worst_name, printed)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the differential pairs of the extracted core")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default=CELL, choices=sorted(CELLS), help=f"top cell (default: {CELL})")
    options = parser.parse_args(argv)
    if not options.netlist:
        parser.error("no netlist given and SIGNOFF_NETLIST is not set")
    try:
        text = Path(options.netlist).read_text()
        figures = cell_figures(net_capacitance(text, options.cell), options.cell)
    except (OSError, PairsError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
