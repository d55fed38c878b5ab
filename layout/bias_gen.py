#!/usr/bin/env python3
import sys

from drawing import ROW_GAP, Layout, Parts, Unit, draw_trunks, mim_band, snap, stack, write

TOP = "bias_gen"
PORTS = "iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss".split()
# Each pair's first net has its trunk on the left only, the second on the right only.
PAIRS = [("cm_rf", "cm_lo"), ("vcm_rf", "vcm_lo"), ("rs", "rep_lo"), ("nb_c", "pc"), ("rd", "st"),
         ("nb_gm", "sd"), ("nb_sw", "pbias"), ("iref", "en"), ("en_b", "su"), ("pb_load", "nb_buf")]
LANES = ["rs", "nb_gm", "rd", "nb_c", "en_b", "iref", "nb_sw", "pb_load", "cm_rf", "vcm_rf", "vdd", "vss"]
DECOUPLING_GAP = -3.0     # XCd_rf and XCd_lo 2 um apart, capm to capm
DROP_CLEARANCE = 1.65     # capm edge to the track that a plate drops to, for the capm and met3 spacings


def fingers(parts, name):
    """The device as single-finger units, one for each finger."""
    device = parts[name]
    count = int(device["nf"])
    cell = parts.mos(name, 1, round(device["w"] / count, 3))
    return [Unit(cell, parts.nets(name)) for _ in range(count)]


def whole(parts, name):
    """The device as one unit with all its fingers."""
    device = parts[name]
    count = int(device["nf"])
    return Unit(parts.mos(name, count, round(device["w"] / count, 3)), parts.nets(name))


def same(units, name):
    if len({u.cell for u in units}) != 1:
        sys.exit(f"{name}: units differ")
    return units[0].cell


def build(parts):
    """The sections from the bottom up: rows, or rows under a band of MIMs."""
    res, dummy = parts.resistor, parts.resistor_dummy

    # XRs between dummies, the centre taps outermost. XRv_lo stays in one piece: each segment adds
    # its own contact heads, and three segments read 8% more, lifting rep_lo and cm_lo.
    units = [res("XRct_rf"), dummy("XRs"), res("XRs"), dummy("XRs"), res("XRv_lo"), res("XRct_lo")]
    resistors = ("res", units, "vss")

    # Enable clamps and the start-up devices
    names = ["XMinv_n", "XMoff_ref", "XMoff_c", "XMst_sense", "XMst_kick", "XMoff_su", "XMoff_sw", "XMoff_buf",
             "XMoff_rf", "XMoff_lo"]
    units = [fingers(parts, name)[0] for name in names]
    clamps = ("small", units, ["en_b", "nb_c", "su", "nb_sw", "cm_rf"], "vss", False,
              ["en", "iref", "pc", "nb_buf", "cm_lo"])
    names = ["XMinv_p", "XMoff_pq", "XMoff_pc", "XMoff_pb", "XMoff_gm", "XMoff_rd", "XMst_pu"]
    units = [fingers(parts, name)[0] for name in names]
    switches = ("small", units, ["en_b", "pbias", "pb_load", "rd"], "vdd", True, ["en", "pc", "nb_gm", "su"])

    # Beta multiplier NMOS in a row that is its own mirror image, which puts every device's
    # centroid at the row's centre
    d, k, load = fingers(parts, "XMc_d"), fingers(parts, "XMc_k"), fingers(parts, "XMc_l")
    sink = fingers(parts, "XMr_sink")
    cell = same(d + k + load, "XMc_d, XMc_k and XMc_l")
    left = [sink[0], load[0], k[0], k[1], d[0], k[2], k[3]]
    right = [k[4], k[5], d[1], k[6], k[7], load[1], sink[1]]
    core_n = ("mos", [Unit(cell, None, True)] + left + right + [Unit(cell, None, True)],
              ["pb_load", "rd", "nb_c", "vss", "rs", "pc"], "vss", False)

    # Reference mirror in common centroid, the other NMOS masters and the servo mirror beside it
    ref, ref_q, sw = fingers(parts, "XMref"), fingers(parts, "XMref_q"), fingers(parts, "XMd_sw")
    cell = same(ref + ref_q + sw, "XMref, XMref_q and XMd_sw")
    servo_d, servo_o = fingers(parts, "XMs_d"), fingers(parts, "XMs_o")
    servo = same(servo_d + servo_o, "XMs_d and XMs_o")
    units = [Unit(cell, None, True), ref_q[0], ref[0], ref[1], ref_q[1], Unit(cell, None, True)]
    units += sw + fingers(parts, "XMd_buf") + [whole(parts, "XMr_lo")]
    units += [Unit(servo, None, True)] + servo_d + servo_o + [Unit(servo, None, True)]
    masters_n = ("mos", units, ["iref", "pbias", "nb_sw", "nb_buf", "vss", "cm_lo", "rep_lo", "sd", "cm_rf"], "vss",
                 False)

    # Beta multiplier PMOS, interdigitated, the servo tail at both ends
    pd, pk, tail = fingers(parts, "XMc_pd"), fingers(parts, "XMc_pk"), fingers(parts, "XMs_tail")
    cell = same(pd + pk + tail, "XMc_pd, XMc_pk and XMs_tail")
    a, b = pd[0], pk[0]
    core_p = ("mos", [Unit(cell, None, True), tail[0], a, b, b, a, b, a, a, b, tail[1], Unit(cell, None, True)],
              ["st", "nb_c", "vdd", "pc"], "vdd", True)

    # Servo input pair, replica and reference diodes, the load pair master
    rep, ref = fingers(parts, "XMr_p"), fingers(parts, "XMr_ref")
    cell = same(rep + ref, "XMr_p and XMr_ref")
    units = parts.mos_pair("XMs_ref", "XMs_rep")
    units += [Unit(cell, None, True)] + rep + ref + [Unit(cell, None, True), whole(parts, "XMpd")]
    servo = ("mos", units, ["cm_rf", "st", "rd", "vdd", "nb_gm", "sd", "pb_load"], "vdd", True)

    # Branch master among its branches, mirror-symmetric
    pq, psw, pbuf, plo = (fingers(parts, name) for name in ("XMpq", "XMp_sw", "XMp_buf", "XMp_lo"))
    cell = same(pq + psw + pbuf + plo, "XMpq and its branches")
    units = [plo[0], pbuf[0], psw[0], pq[0], pq[1], pq[2], pq[3], psw[1], pbuf[1], plo[1]]
    branches = ("mos", [Unit(cell, None, True)] + units + [Unit(cell, None, True)],
                ["cm_lo", "nb_buf", "pbias", "vdd", "nb_sw"], "vdd", True)

    # The top plates drop to the centre taps' track under the row, outside the taps.
    decoupling = [band(parts, "XCd_rf", "down", "left", -0.5), band(parts, "XCd_lo", "down", "right", 0.5)]
    return [([resistors], decoupling, DECOUPLING_GAP), ([clamps, switches], [band(parts, "XCd_sw", "left", "right")], 0.0),
            ([masters_n, core_n, core_p, servo, branches], [], 0.0)]


def band(parts, name, top_exit, bottom_exit, top_offset=0.0, bottom_offset=0.0):
    """A MIM over rows. A plate that leaves sideways lands on its net's track nearest the band's
    centre; one that leaves up or down, at its offset along the capm edge, on the nearest track there."""
    top, bottom = parts.ends(name)
    return parts.mim(name), top, bottom, top_exit, bottom_exit, top_offset, bottom_offset


def covered(layout, geometry, rows, caps, gap, y):
    """Stacks rows from y, centred under a band of MIMs whose plates land on the rows' own tracks.
    Returns the top."""
    if not caps:
        return stack(layout, geometry, rows, y)
    height = stack(Layout(TOP, PORTS, PAIRS, LANES), geometry, rows)
    band_height = max(geometry[c[0]].box.height for c in caps) + 1.0
    lift = max(0.0, (band_height - height) / 2)
    mark = len(layout.tracks)
    top = stack(layout, geometry, rows, y + lift)
    centre = y + lift + height / 2

    # A row shorter than the band would leave a downward plate no room to drop, so the band rises.
    for cell, top_net, bottom_net, top_exit, bottom_exit, *_ in caps:
        half = geometry[cell].capm.height / 2
        for net, exit in ((top_net, top_exit), (bottom_net, bottom_exit)):
            if exit == "down":
                lowest = min(t[1] for t in layout.tracks[mark:] if t[0] == net)
                centre = max(centre, lowest + DROP_CLEARANCE + half)

    entries = []
    landing = {}
    for cell, top_net, bottom_net, top_exit, bottom_exit, *offsets in caps:
        half = geometry[cell].capm.height / 2
        for index, (net, exit) in enumerate(((top_net, top_exit), (bottom_net, bottom_exit))):
            heights = [t[1] for t in layout.tracks[mark:] if t[0] == net]
            if exit in ("left", "right"):
                offsets[index] = (min(heights, key=lambda v: abs(v - centre)) - centre) / half
            elif exit == "down":
                landing[net] = max(v for v in heights if v < centre - half)
            else:
                landing[net] = min(v for v in heights if v > centre + half)
        entries.append((cell, top_net, bottom_net, top_exit, bottom_exit, *offsets))
    return max(top, mim_band(layout, geometry, entries, y, gap, centre=centre, exit_y=landing))


def settle(layout):
    """Moves the drawing and its trunks so that the cell's lower edge lies on y = 0."""
    (_, low), _ = layout.top.bounding_box()
    for polygon in layout.top.polygons:
        polygon.translate(0, -low)
    for item in layout.top.references + layout.top.labels:
        item.origin = (item.origin[0], snap(item.origin[1] - low))
    for trunk in layout.trunks:
        trunk[2], trunk[3] = snap(trunk[2] - low), snap(trunk[3] - low)


def main():
    parts = Parts(TOP, PORTS)
    sections = build(parts)
    layout = Layout(TOP, PORTS, PAIRS, LANES)
    geometry = parts.generate(layout)
    y = 0.0
    for rows, caps, gap in sections:
        y = covered(layout, geometry, rows, caps, gap, y) + ROW_GAP
    draw_trunks(layout)
    settle(layout)
    write(layout)


if __name__ == "__main__":
    main()
