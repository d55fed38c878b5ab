#!/usr/bin/env python3
import sys

from drawing import (MET2, MET3, MIM_GAP, ROW_GAP, Layout, Parts, Unit, draw_trunks, pair_count, stack, unit_split,
                     write)

TOP = "mixer_core"
PORTS = "rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd vss".split()
PAIRS = [("rf_p", "rf_n"), ("gm_p", "gm_n"), ("gm_s1", "gm_s2"), ("lo_p", "lo_n"), ("ifc_p", "ifc_n"),
         ("gate_p", "gate_n"), ("pg_p", "pg_n")]
# Lanes are packed from the core outwards in this order on each side.
LANES = ["gm_p", "gm_s1", "gate_p", "pg_p", "rf_p", "ifc_p", "lo_p", "rep_g", "cmfb", "nb_gm", "nb_sw",
         "pb_load", "vdd", "vss"]
UNDER_CX = 25.0           # longest segment under the coupling capacitors
SEGMENT = 20.0            # longest resistor segment, so the resistor rows fit under the MIMs
CX_GAP = -3.0             # the two Cx 2 um apart, capm to capm, with their bottom plate straps outside
CG_GAP = -1.0             # the two C_g 4 um apart, capm to capm, with their bottom plate straps facing


def build(parts):
    mos_pair, res, flipped, dummy = parts.mos_pair, parts.resistor, parts.resistor_flipped, parts.resistor_dummy
    mim = parts.capacitor

    plan = []

    rep = parts["XMrep"]
    cell = parts.mos("XMrep", 1, rep["w"])
    plan.append(("mos", [Unit(cell, None, True), Unit(cell, parts.nets("XMrep")), Unit(cell, None, True)],
                 ["rep_g", "nb_gm", "vss"], "vss", False))
    # The gm tracks run beside their own gates' tracks rather than beside a supply.
    plan.append(("mos", mos_pair("XMin_p", "XMin_n"), ["gm_p", "rf_p", "vss", "rf_n", "gm_n"], "vss", False))
    plan.append(("mos", mos_pair("XMip_p", "XMip_n"), ["gm_p", "pg_p", "vdd", "pg_n", "gm_n"], "vdd", True))

    # The coupling capacitors sit over the gm stage's resistors, between the gm pairs below and the
    # quad above. Each top plate lands on the gm track, the lowest under the row, next to the PMOS
    # pair and beside the rf track rather than the pg track, which costs more gain. Each bottom
    # plate leaves upwards to the quad's current sources. Both leave near the centre. The resistors
    # have an even count of segments, so every end and track lies below their bodies, and the band
    # rests on the bodies: no track runs under a plate.
    under_cx = [dummy("XRrep_p", UNDER_CX, True)]
    under_cx += [res(name, UNDER_CX, True) for name in ("XRrep_p", "XRg_p", "XRcm_p", "XRkeep_cm", "XRcm_n",
                                                         "XRg_n", "XRrep_n")]
    under_cx += [dummy("XRrep_n", UNDER_CX, True)]
    plan.append(("over", under_cx, "vss",
                 [mim("XCx_p", 0.5, 0.5, "down", "up"), mim("XCx_n", -0.5, -0.5, "down", "up")],
                 CX_GAP, "gm_p", True, True, ["pg_p", "rf_p"]))

    plan.append(("mos", mos_src(parts), ["vss", "gm_s1", "nb_sw", "gm_s2", "vss"], "vss", False))

    # Common-centroid quad, two units a switch in two rows with dummies at the ends. The sources
    # (gm_s) keep met1 along their strips; the drains (ifc), where a little resistance does no
    # harm, carry li alone, so no met1 of ifc runs beside the gm_s strips.
    switches = [["XMsw_1p", "XMsw_1n", "XMsw_2p", "XMsw_2n"], ["XMsw_2n", "XMsw_2p", "XMsw_1n", "XMsw_1p"]]
    cell = parts.mos("XMsw_1p", *unit_split(parts["XMsw_1p"], 2), bare="even")
    for row in switches:
        units = [Unit(cell, None, dummy=True)]
        for name in row:
            if parts.mos(name, *unit_split(parts[name], 2), bare="even") != cell:
                sys.exit(f"{name} differs from XMsw_1p")
            units.append(Unit(cell, parts.nets(name)))
        units.append(Unit(cell, None, dummy=True))
        plan.append(("mos", units, ["lo_p", "gm_s1", "ifc_p", "vss", "ifc_n", "gm_s2", "lo_n"], "vss", False, "s"))

    # The quad's keepers, then RL and R_B matched with dummies at both ends, under the gate
    # capacitors C_g, whose plates leave sideways. The keepers' gm_s track is the lowest under the
    # row, next to the quad. RL and R_B are turned so that ifc leaves below the row and the load
    # gates above it, outermost, towards ML.
    load = [res("XRkeep_1"), dummy("XRb_p")]
    load += [flipped(name) for name in ("XRb_p", "XRl_p", "XRl_n", "XRb_n")]
    load += [dummy("XRb_n"), res("XRkeep_2")]
    plan.append(("over", load, "vss", [mim("XCg_p", 0.5, -0.5, "left"), mim("XCg_n", 0.5, -0.5, "right")],
                 CG_GAP, "gm_s1", False, False, (), ["gate_p", "gate_n"]))

    # Common-centroid load pair, ABBA with dummies. Each gate track runs beside the other side's ifc,
    # which only adds to its own C_C, and never beside vdd.
    cell = parts.mos("XMcc_p", *unit_split(parts["XMcc_p"], 2))
    if parts.mos("XMcc_n", *unit_split(parts["XMcc_n"], 2)) != cell:
        sys.exit("XMcc_p and XMcc_n differ")
    a, b = Unit(cell, parts.nets("XMcc_p")), Unit(cell, parts.nets("XMcc_n"))
    plan.append(("mos", [Unit(cell, None, True), a, b, b, a, Unit(cell, None, True)],
                 ["gate_p", "ifc_n", "vdd", "ifc_p", "gate_n"], "vdd", True))
    return plan


def cross_coupling(parts):
    """The cross-coupling capacitors. Each gate plate leaves downwards beside the load pair and lands
    on its own gate track there, and each ifc plate leaves upwards and crosses over the other
    capacitor, one 1 um above the other, so no ifc wire runs under the gate plate of its own side.
    The gate tracks' heights go into the entry's landing dict once the load pair is placed."""
    top_p, bottom_p = parts.ends("XCc_p")
    top_n, bottom_n = parts.ends("XCc_n")
    return ("mim", [(parts.mim("XCc_p"), top_p, bottom_p, "up", "down", 0.5, 0.3),
                    (parts.mim("XCc_n"), top_n, bottom_n, "up", "down", -0.5, -0.3)],
            MIM_GAP, None, {}, False, {top_n: 1.0})


def gate_jogs(layout, nets):
    """Lifts the R_B ends under the load pair onto its gate tracks, so each gate net keeps to one height.

    The jog stays on met2 up to the lowest track of the row and climbs on met3 past the others, since
    they run out to their trunks across it. Returns the gate tracks' heights."""
    heights = {}
    floor = min(t[1] for t in layout.tracks if t[0] in nets)
    row_low = min(t[1] for t in layout.tracks if t[0] in nets and t[1] > floor)
    for net in nets:
        end = next(t for t in layout.tracks if t[0] == net and t[1] == floor)
        track = max((t for t in layout.tracks if t[0] == net), key=lambda t: t[1])
        x = (end[3] + end[4]) / 2
        layout.tracks.remove(end)
        layout.rect(MET2, x - 0.2, floor, x + 0.2, row_low)
        if track[1] > row_low:
            layout.via2(x, row_low)
            layout.rect(MET3, x - 0.2, row_low - 0.19, x + 0.2, track[1] + 0.19)
            layout.via2(x, track[1])
        track[3], track[4] = min(track[3], x - 0.3), max(track[4], x + 0.3)
        heights[net] = track[1]
    return heights


def mos_src(parts):
    """The quad's current sources interleaved, A B A B ..., with dummies."""
    device = parts["XMsrc_1"]
    count = pair_count(int(device["nf"]))
    split = unit_split(device, count)
    cell = parts.mos("XMsrc_1", *split, bare=True)
    if parts.mos("XMsrc_2", *unit_split(parts["XMsrc_2"], count), bare=True) != cell:
        sys.exit("XMsrc_1 and XMsrc_2 differ")
    a, b = Unit(cell, parts.nets("XMsrc_1")), Unit(cell, parts.nets("XMsrc_2"))
    return [Unit(cell, None, True)] + [a, b] * count + [Unit(cell, None, True)]


def main():
    parts = Parts(TOP, PORTS, segment=SEGMENT)
    plan = build(parts)
    coupling = cross_coupling(parts)
    layout = Layout(TOP, PORTS, PAIRS, LANES)
    geometry = parts.generate(layout)
    y = stack(layout, geometry, plan)
    coupling[4].update(gate_jogs(layout, ["gate_p", "gate_n"]))
    stack(layout, geometry, [coupling], y + ROW_GAP)
    draw_trunks(layout)
    write(layout)


if __name__ == "__main__":
    main()
