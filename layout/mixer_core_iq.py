#!/usr/bin/env python3
import sys

from drawing import (MIM_GAP, ROW_GAP, SAME_WELL_GAP, Layout, Parts, Unit, draw_trunks, pair_count, read_subckts,
                     stack, unit_split, write)

TOP = "mixer_core_iq"
PORTS = ("rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_gm nb_sw pb_load "
         "vdd vss").split()
PAIRS = [("rf_p", "rf_n"), ("gm_p", "gm_n"), ("gm_i1", "gm_i2"), ("gm_q1", "gm_q2"), ("lo_i_p", "lo_i_n"),
         ("lo_q_p", "lo_q_n"), ("ifc_i_p", "ifc_i_n"), ("ifc_q_p", "ifc_q_n"), ("xgm_pg_p", "xgm_pg_n"),
         ("xload_i_gate_p", "xload_i_gate_n"), ("xload_q_gate_p", "xload_q_gate_n")]
# Lanes are packed from the core outwards in this order on each side. The I and Q nets keep to
# their own halves, so their trunks share lanes. The nets that reach one half only (the PMOS gate
# and RF trunks to C_g, the replica's) run outside the supplies, so no I net and its Q twin see
# different neighbours.
LANES = ["gm_p", "gm_i1", "gm_q1", "ifc_i_p", "ifc_q_p", "lo_i_p", "lo_q_p", "xload_i_gate_p", "xload_q_gate_p",
         "xgm_cmfb", "nb_sw", "pb_load", "vdd", "vss", "nb_gm", "xgm_rep_g", "xgm_pg_p", "rf_p"]
UNDER_CX = 25.0           # longest segment under the coupling capacitors
SEGMENT = 20.0            # longest resistor segment, so the resistor rows fit under the MIMs
CX_GAP = -3.0             # two Cx 2 um apart, capm to capm, with their bottom plate straps outside
CG_GAP = -1.0
END_GAP = 0.4             # lets an I trunk and its Q twin, which end 0.8 um apart at the load group, share a lane


def quad_nets(side):
    """The I or Q quad's ports on the core's nets, by the quad's own port names."""
    subckts = read_subckts()
    instance = subckts[TOP]["instances"][f"Xquad_{side}"]
    return dict(zip(subckts[instance["subckt"]]["ports"], instance["nodes"]))


def build(parts):
    mos_pair, res, flipped, dummy = parts.mos_pair, parts.resistor, parts.resistor_flipped, parts.resistor_dummy
    mim = parts.capacitor

    def sources(side):
        quad = f"Xquad_{side}"
        device = parts[f"{quad}.XMsrc_1"]
        count = pair_count(int(device["nf"]))
        split = unit_split(device, count)
        cell = parts.mos(f"{quad}.XMsrc_1", *split, bare=True)
        if parts.mos(f"{quad}.XMsrc_2", *unit_split(parts[f"{quad}.XMsrc_2"], count), bare=True) != cell:
            sys.exit(f"{quad}: XMsrc_1 and XMsrc_2 differ")
        a, b = Unit(cell, parts.nets(f"{quad}.XMsrc_1")), Unit(cell, parts.nets(f"{quad}.XMsrc_2"))
        nets = quad_nets(side)
        return ("mos", [Unit(cell, None, True)] + [a, b] * count + [Unit(cell, None, True)],
                ["vss", nets["gm_s1"], "nb_sw", nets["gm_s2"], "vss"], "vss", False)

    def quad(side):
        """Common-centroid quad in two rows, outer row last, as in the single core."""
        quad = f"Xquad_{side}"
        nets = quad_nets(side)
        order = [nets["lo_p"], nets["gm_s1"], f"ifc_{side}_p", "vss", f"ifc_{side}_n", nets["gm_s2"], nets["lo_n"]]
        switches = [["XMsw_1p", "XMsw_1n", "XMsw_2p", "XMsw_2n"], ["XMsw_2n", "XMsw_2p", "XMsw_1n", "XMsw_1p"]]
        # The Q quad drives its load crossed over. Its rows take the two source pairs in the other
        # order, so every switch has the drain and gate nets of the I switch in its place.
        if nets["ifc_p"] != f"ifc_{side}_p":
            switches = [[name.replace("1", "x").replace("2", "1").replace("x", "2") for name in row]
                        for row in switches]
        cell = parts.mos(f"{quad}.XMsw_1p", *unit_split(parts[f"{quad}.XMsw_1p"], 2), bare="even")
        rows = []
        for row in switches:
            units = [Unit(cell, None, dummy=True)]
            for name in row:
                name = f"{quad}.{name}"
                if parts.mos(name, *unit_split(parts[name], 2), bare="even") != cell:
                    sys.exit(f"{name} differs from {quad}.XMsw_1p")
                units.append(Unit(cell, parts.nets(name)))
            units.append(Unit(cell, None, dummy=True))
            rows.append(("mos", units, order, "vss", False, "s"))
        return rows

    def load(side, gate_cap, exit):
        """Keepers, R_B and RL with dummies, under one C_g whose plates leave sideways."""
        quad, block = f"Xquad_{side}", f"Xload_{side}"
        units = [res(f"{quad}.XRkeep_1"), dummy(f"{block}.XRb_p")]
        units += [flipped(f"{block}.{name}") for name in ("XRb_p", "XRl_p", "XRl_n", "XRb_n")]
        units += [dummy(f"{block}.XRb_n"), res(f"{quad}.XRkeep_2")]
        gates = [f"x{block.lower()}_gate_p", f"x{block.lower()}_gate_n"]
        return ("over", units, "vss", [mim(gate_cap, 0.5, -0.5, exit)], CG_GAP, quad_nets(side)["gm_s1"],
                False, False, (), gates)

    def coupling(side):
        """The load's C_C pair at the outer end. The ifc plates leave outwards, one 1 um farther than
        the other, so the two cross without touching; the gate plates leave towards the core."""
        block = f"Xload_{side}"
        top_p, bottom_p = parts.ends(f"{block}.XCc_p")
        top_n, bottom_n = parts.ends(f"{block}.XCc_n")
        return ("mim", [(parts.mim(f"{block}.XCc_p"), top_p, bottom_p, "up", "down", 0.5, 0.3),
                        (parts.mim(f"{block}.XCc_n"), top_n, bottom_n, "up", "down", -0.5, -0.3)],
                MIM_GAP, None, {}, False, {top_n: 1.0})

    def load_group():
        """The four ML and the pb_load master in one common-centroid row with dummies."""
        names = {"ip": "Xload_i.XMcc_p", "in": "Xload_i.XMcc_n", "qp": "Xload_q.XMcc_p", "qn": "Xload_q.XMcc_n",
                 "m": "XMpd_iq"}
        cell = parts.mos("XMpd_iq", *unit_split(parts["XMpd_iq"], 2))
        units = {}
        for key, name in names.items():
            if parts.mos(name, *unit_split(parts[name], 2)) != cell:
                sys.exit(f"{name} differs from XMpd_iq")
            units[key] = Unit(cell, parts.nets(name))
        order = ["ip", "qp", "in", "qn", "m", "m", "qn", "in", "qp", "ip"]
        row = [Unit(cell, None, True)] + [units[key] for key in order] + [Unit(cell, None, True)]
        # The Q gates take the tracks above the row and the I gates those below it, so the row is
        # the axis of the two halves.
        tracks = ["xload_q_gate_p", "xload_i_gate_p", "ifc_i_p", "ifc_i_n", "vdd", "pb_load", "vdd", "ifc_q_n",
                  "ifc_q_p", "xload_q_gate_n", "xload_i_gate_n"]
        return ("mos", row, tracks, "vdd", True, "d", ["pb_load"])

    def half(side, under_cx, gate_cap, exit):
        """Cx pair, quad sources, quad rows, load and C_C from the middle outwards. The Cx top plates
        land on a gm track pinned between their resistor row and the gm stage, and the bottom plates
        leave outwards to the sources."""
        caps = [mim(f"XCx_{side}p", 0.5, 0.5, "down", "up"), mim(f"XCx_{side}n", -0.5, -0.5, "down", "up")]
        plan = [("over", under_cx, "vss", caps, CX_GAP, "gm_p", True, True), sources(side)]
        plan += quad(side)
        plan.append(load(side, gate_cap, exit))
        plan.append(coupling(side))
        return plan

    # GM STAGE AND THE LOAD GROUP
    rep = parts["Xgm.XMrep"]
    cell = parts.mos("Xgm.XMrep", 1, rep["w"])
    lower = [("mos", mos_pair("Xgm.XMin_p", "Xgm.XMin_n"), ["gm_p", "rf_p", "vss", "rf_n", "gm_n"], "vss", False),
             ("mos", [Unit(cell, None, True), Unit(cell, parts.nets("Xgm.XMrep")), Unit(cell, None, True)],
              ["xgm_rep_g", "nb_gm", "vss"], "vss", False)]
    upper = [("mos", mos_pair("Xgm.XMip_p", "Xgm.XMip_n"), ["gm_p", "xgm_pg_p", "vdd", "xgm_pg_n", "gm_n"], "vdd",
              True)]

    # HALVES
    # The I half is drawn as the Q half and then reflected about the load group. Its Cx sit over the
    # replica and gate resistors, whose row has no gm pad, and the Q Cx over the common-mode resistors.
    under_i = [dummy("Xgm.XRrep_p", UNDER_CX, True)]
    under_i += [res(f"Xgm.{name}", UNDER_CX, True) for name in ("XRrep_p", "XRg_p", "XRg_n", "XRrep_n")]
    under_i += [dummy("Xgm.XRrep_n", UNDER_CX, True)]
    under_q = [dummy("Xgm.XRcm_p", UNDER_CX, True)]
    under_q += [res(f"Xgm.{name}", UNDER_CX, True) for name in ("XRcm_p", "XRkeep_cm", "XRcm_n")]
    under_q += [dummy("Xgm.XRcm_n", UNDER_CX, True)]
    return lower, load_group(), upper, half("q", under_q, "Xgm.XCg_p", "left"), half("i", under_i, "Xgm.XCg_n", "right")


def draw(layout, geometry, lower, group, upper, half_q, half_i):
    """The gm stage around the load group, the Q half above and the I half reflected below."""
    base = stack(layout, geometry, lower) + ROW_GAP
    top = stack(layout, geometry, [group], base)
    axis = (base + top) / 2
    upper_top = stack(layout, geometry, upper, top + ROW_GAP)

    # Both halves start at the same distance from the axis, clear of the taller side.
    start = axis + max(upper_top + ROW_GAP - axis, axis + SAME_WELL_GAP)
    stack(layout, geometry, half_q, start)
    mark = layout.mark()
    stack(layout, geometry, half_i, start)
    layout.reflect(mark, axis)


def main():
    parts = Parts(TOP, PORTS, qualified=True, segment=SEGMENT)
    plan = build(parts)
    layout = Layout(TOP, PORTS, PAIRS, LANES, end_gap=END_GAP)
    geometry = parts.generate(layout)
    draw(layout, geometry, *plan)
    draw_trunks(layout)
    write(layout)


if __name__ == "__main__":
    main()
