#!/usr/bin/env python3
import sys

from drawing import (MET1, UNIT_GAP, Layout, Parts, Unit, draw_trunks, stack, write)

TOP = "if_buffer"
PORTS = "in_p in_n out_p out_n nb_buf vdd vss".split()
PAIRS = [("in_p", "in_n"), ("out_p", "out_n"), ("gate_p", "gate_n")]
LANES = ["in_p", "out_p", "nb_buf", "vdd", "vss"]
# Each gate track runs between its own source track and vdd, never beside the other side's nets.
FOLLOWER_TRACKS = ["vdd", "gate_p", "out_p", "vss", "out_n", "gate_n", "vdd"]
SINK_TRACKS = ["vss", "out_p", "nb_buf", "out_n", "vss"]
SINK_UNITS = [3, 3, 3, 4]     # fingers of each unit pair, from the row's end to its centre
VIA_CLEAR = 0.32              # from a via's centre to the edge of another net's track


def sinks(parts):
    """The two sinks as A B B A B A A B with dummies, in units of 3, 3, 3 and 4 fingers.

    Each sink keeps 13 fingers of the nb_buf master's width, so its units cannot all be equal. The
    4-finger units take the centre, which leaves the two centroids 0.2 um apart."""
    device = parts["XMsink_p"]
    finger = round(device["w"] / device["nf"], 3)
    if sum(SINK_UNITS) != device["nf"]:
        sys.exit(f"sink units add up to {sum(SINK_UNITS)} fingers, XMsink_p has {device['nf']:g}")
    other = parts["XMsink_n"]
    if (other["w"], other["nf"], other["l"]) != (device["w"], device["nf"], device["l"]):
        sys.exit("XMsink_n differs from XMsink_p")
    a, b = parts.nets("XMsink_p"), parts.nets("XMsink_n")
    half = [Unit(parts.mos("XMsink_p", 2, finger, bare=True), None, True)]
    for fingers, net in zip(SINK_UNITS, (a, b, b, a)):
        half.append(Unit(parts.mos("XMsink_p" if net is a else "XMsink_n", fingers, finger, bare=True), net))
    right = [Unit(unit.cell, b if unit.nets is a else a, unit.dummy) if unit.nets else unit for unit in half[::-1]]
    return half + right


def gate_resistor_cell(parts):
    cell = parts.res("XRg_p")
    if parts.res("XRg_n") != cell:
        sys.exit("XRg_p and XRg_n differ")
    return cell


def gate_resistors(layout, geometry, parts, cell, row):
    """Places XRg_p left of the follower row and XRg_n right of it, each with its gate end on its own
    gate track and its input end on a track of its own that leaves sideways."""
    y_low, y_high, half = row
    tracks = {}
    for track in layout.tracks:
        if y_low <= track[1] <= y_high:
            tracks.setdefault(track[0], []).append(track)
    resistor = geometry[cell]
    if len(resistor.pads_top) != 1:
        sys.exit(f"{cell}: a gate resistor must be one segment")
    centre = (y_low + y_high) / 2
    dx = half + UNIT_GAP - resistor.box.x0 - 0.3
    outer = 0.0

    for side, name in ((-1, "XRg_p"), (1, "XRg_n")):
        source, gate = parts.ends(name)
        x = side * dx
        mirror = side > 0
        layout.place(resistor.cell, x, centre, mirror)
        fx = (lambda v: x - v) if mirror else (lambda v: x + v)
        gate_y = tracks[gate][0][1]
        pads = [resistor.pads_bottom[0], resistor.pads_top[0]]
        gate_pad = min(pads, key=lambda pad: abs(centre + pad.cy - gate_y))
        source_pad = pads[1] if gate_pad is pads[0] else pads[0]

        # gate end, lifted on met1 to its track
        xp = fx(gate_pad.cx)
        if abs(centre + gate_pad.cy - gate_y) > 0.2:
            layout.rect(MET1, xp - 0.15, centre + gate_pad.cy, xp + 0.15, gate_y)
        layout.via1(xp, gate_y)
        track = tracks[gate][0]
        track[3], track[4] = min(track[3], xp - 0.3), max(track[4], xp + 0.3)

        # input end, at a height that no other track crossing the pad holds
        xp = fx(source_pad.cx)
        far = layout.right if side < 0 else layout.left
        crossing = [t for t in layout.tracks if t[0] != source
                    and (t[3] - 0.3 < xp < t[4] + 0.3 or t[0] in layout.ports and t[0] not in far)]
        low, high = centre + source_pad.y0 + 0.16, centre + source_pad.y1 - 0.16
        y = free_height(low, high, [(t[1] - t[2] / 2, t[1] + t[2] / 2) for t in crossing])
        layout.via1(xp, y)
        layout.track(source, y, 0.5, xp, xp)

        # ring to vss on the bulk track
        vss = min(tracks["vss"], key=lambda t: abs(t[1] - centre))
        for ring in resistor.sides:
            layout.ring_tie(fx(ring.cx), vss[1])
            vss[3], vss[4] = min(vss[3], fx(ring.cx) - 0.3), max(vss[4], fx(ring.cx) + 0.3)
        outer = max(outer, abs(x) + resistor.box.x1)

    layout.blocks.append((centre + resistor.box.y0, centre + resistor.box.y1, outer + 0.3))


def free_height(low, high, taken):
    """The centre of the widest stretch of [low, high] that keeps VIA_CLEAR from every taken band."""
    best, start = None, low
    for band_low, band_high in sorted(taken) + [(high + VIA_CLEAR, high + VIA_CLEAR)]:
        stop = min(band_low - VIA_CLEAR, high)
        if stop >= start and (best is None or stop - start > best[1] - best[0]):
            best = (start, stop)
        start = max(start, band_high + VIA_CLEAR)
    if best is None:
        sys.exit(f"no room for a via between {low:.2f} and {high:.2f}")
    return (best[0] + best[1]) / 2


def main():
    parts = Parts(TOP, PORTS)
    followers = parts.mos_pair("XMsf_p", "XMsf_n")
    sink_units = sinks(parts)
    resistor = gate_resistor_cell(parts)
    layout = Layout(TOP, PORTS, PAIRS, LANES)
    geometry = parts.generate(layout)

    # followers nearest the core, whose ifc nets feed them
    top = stack(layout, geometry, [("mos", followers, FOLLOWER_TRACKS, "vss", False)])
    gate_resistors(layout, geometry, parts, resistor, layout.blocks[-1])
    stack(layout, geometry, [("mos", sink_units, SINK_TRACKS, "vss", False)], top + 0.8)
    draw_trunks(layout)
    write(layout)


if __name__ == "__main__":
    main()
