import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BUILD = ROOT / "build" / "layout"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
MET3_LABEL = (70, 5)

# RULES AND PITCHES
GRID = 0.005
UNIT_GAP = 0.6            # between unit rings
ROW_GAP = 2.5             # between rows, clears n-well to p-tap
SAME_WELL_GAP = 0.8       # between rows without n-well
PLATE_LIFT = 0.5          # from the bottom of a resistor row's bodies to a lifted capm
PIN_CLEAR = 2.8           # from a track that a MIM plate lands on to the capm edge, so its trunk clears the band
TRACK_MAX = 0.8
TRACK_MIN = 0.32
TRACK_SPACE = 0.22
OUTER_PITCH = 1.0         # tracks above and below a resistor row
TRUNK_WIDTH = 0.6
SUPPLY_WIDTH = 0.8        # trunks and tracks of the supplies, which carry the core's current
SIGNAL_TRACK = 0.4        # widest track of a signal inside a MOS row
TRUNK_PITCH = 1.2
MIM_CLEAR = 2.0           # via stacks and tabs off a capm edge; the kit asks for 1.34 um
MIM_GAP = 8.0
SEGMENT_MAX = 30.0        # longer poly resistors are split into series segments
PAIR_UNITS_MAX = 8        # units per device in an interdigitated pair


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# NETLIST
def read_subckts():
    subckts = {}
    for path in sorted(SPICE.glob("*.spice")):
        current = None
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "devices": {}, "instances": {}, "ideal": []}
                subckts[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                models = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
                if models:
                    index = models[0]
                    params = {}
                    for word in words[index + 1:]:
                        key, _, value = word.partition("=")
                        params[key.lower()] = float(value)
                    current["devices"][words[0]] = {"nodes": words[1:index], "model": words[index], **params}
                else:
                    current["instances"][words[0]] = {"nodes": words[1:-1], "subckt": words[-1]}
            elif current is not None and not keyword.startswith("."):
                current["ideal"].append(words[0])
    return subckts


def cell_devices(top, ports, qualified=False):
    """The devices of subcircuit top and of the blocks it holds, with their nodes on top's nets.

    With qualified, a block's devices are named INSTANCE.DEVICE and its inner nets instance_net in
    lower case, as in the flat extracted netlist, so that a block may be placed more than once."""
    subckts = read_subckts()
    core = subckts[top]
    if core["ports"] != ports:
        sys.exit(f"{top} ports changed: {' '.join(core['ports'])}")
    devices = {}
    for name, device in core["devices"].items():
        devices[name] = dict(device)
    for instance, entry in core["instances"].items():
        block = subckts[entry["subckt"]]
        if block["ideal"]:
            sys.exit(f"{entry['subckt']}: ideal elements {' '.join(block['ideal'])} cannot be drawn")
        ports = dict(zip(block["ports"], entry["nodes"]))
        for name, device in block["devices"].items():
            mapped = dict(device)
            if qualified:
                mapped["nodes"] = [ports.get(node, f"{instance.lower()}_{node}") for node in device["nodes"]]
                devices[f"{instance}.{name}"] = mapped
            else:
                mapped["nodes"] = [ports.get(node, node) for node in device["nodes"]]
                devices[name] = mapped
    return devices


# DEVICE CELLS
class Generator:
    def __init__(self):
        self.cells = {}

    def mos(self, model, fingers, finger_width, length, bare=False):
        name = f"{model[14:]}_w{finger_width:g}_l{length:g}_nf{fingers}".replace(".", "p")
        params = {"w": finger_width, "l": length, "nf": fingers}
        if bare == "even":
            # The generator's drain strips are the even ones, which carry the outer net here.
            name += "_bare_even"
            params["viadrn"] = 0
        elif bare:
            # The generator's source strips are the odd ones, which carry the inner net here.
            name += "_bare"
            params["viasrc"] = 0
        self.cells[name] = (model, params)
        return name

    def res(self, model, length, segments):
        name = f"{model[14:]}_l{length:g}_nx{segments}".replace(".", "p")
        self.cells[name] = (model, {"l": length, "nx": segments})
        return name

    def mim(self, width, length):
        name = f"mim_w{width:g}_l{length:g}".replace(".", "p")
        self.cells[name] = ("sky130_fd_pr__cap_mim_m3_1", {"w": width, "l": length})
        return name

    def run(self):
        BUILD.mkdir(parents=True, exist_ok=True)
        script = []
        for name, (model, params) in sorted(self.cells.items()):
            values = " ".join(f"{key} {value:g}" for key, value in params.items())
            script += [f"load {name} -silent", "box values 0 0 0 0",
                       f"set parameters [dict merge [sky130::{model}_defaults] {{{values}}}]",
                       f"sky130::{model}_draw $parameters", f"gds write {name}.gds"]
        script.append("quit -noprompt")
        (BUILD / "gen.tcl").write_text("\n".join(script) + "\n")
        for name in self.cells:
            (BUILD / f"{name}.gds").unlink(missing_ok=True)
        rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        with open(BUILD / "gen.log", "w") as log:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "gen.tcl"],
                                    cwd=BUILD, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        missing = [name for name in self.cells if not (BUILD / f"{name}.gds").exists()]
        if result.returncode or missing:
            sys.exit(f"magic failed (exit {result.returncode}, missing {missing}), see {BUILD / 'gen.log'}")


# GEOMETRY OF THE GENERATED CELLS
class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @classmethod
    def of(cls, shape):
        (x0, y0), (x1, y1) = shape.bounding_box()
        return cls(x0, y0, x1, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy, mirror=False):
        if mirror:
            return Box(dx - self.x1, self.y0 + dy, dx - self.x0, self.y1 + dy)
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def shapes(cell, layer):
    return [Box.of(p) for p in cell.polygons if (p.layer, p.datatype) == layer]


class Device:
    def __init__(self, cell):
        self.cell = cell
        self.box = Box.of(cell)
        # The n-well of a long, narrow PMOS reaches well past its ring, so the sides are measured loosely.
        self.sides = sorted((b for b in shapes(cell, LI) if b.height > 0.6 * self.box.height
                             and (b.x0 < self.box.x0 + 0.4 or b.x1 > self.box.x1 - 0.4)), key=lambda b: b.cx)
        if len(self.sides) != 2:
            sys.exit(f"{cell.name}: expected two ring sides on li1, found {len(self.sides)}")
        self.metal1 = shapes(cell, MET1)


class Mos(Device):
    def __init__(self, cell, fingers):
        super().__init__(cell)
        diff = shapes(cell, DIFF)[0]

        # A long gate's contacts are as tall as a narrow finger's strips, but wider than tall.
        def strips(layer):
            return sorted((b for b in shapes(cell, layer) if b.x0 >= diff.x0 - 0.01 and b.x1 <= diff.x1 + 0.01
                           and b.height > 0.5 * diff.height and b.height > b.width), key=lambda b: b.cx)

        self.strips = strips(LI)
        if len(self.strips) != fingers + 1:
            sys.exit(f"{cell.name}: {len(self.strips)} source and drain strips for {fingers} fingers")
        metal = strips(MET1)
        self.metal = [any(m.x0 < b.cx < m.x1 for m in metal) for b in self.strips]
        top = min(b.y1 for b in self.strips)
        bottom = max(b.y0 for b in self.strips)
        self.span = (bottom, top)
        top_metal = max(b.y1 for b in metal)
        bottom_metal = min(b.y0 for b in metal)
        self.pads_top = [b for b in self.metal1 if b.y0 > top_metal]
        self.pads_bottom = [b for b in self.metal1 if b.y1 < bottom_metal]


class Resistor(Device):
    def __init__(self, cell, segments):
        super().__init__(cell)
        self.pads_top = sorted((b for b in self.metal1 if b.cy > 0), key=lambda b: b.cx)
        self.pads_bottom = sorted((b for b in self.metal1 if b.cy < 0), key=lambda b: b.cx)
        if len(self.pads_top) != segments or len(self.pads_bottom) != segments:
            sys.exit(f"{cell.name}: terminal pads do not match {segments} segments")
        self.span = (max(b.y1 for b in self.pads_bottom), min(b.y0 for b in self.pads_top))


class Mim:
    def __init__(self, cell):
        self.cell = cell
        self.capm = shapes(cell, CAPM)[0]
        self.plate = shapes(cell, MET3)[0]
        plates = sorted(shapes(cell, MET4), key=lambda b: b.width * b.height)
        self.top = plates[-1]
        self.strip = plates[0] if len(plates) > 1 else None
        self.box = Box.of(cell)


# DRAWING
class Layout:
    """The top cell, its tracks and blocks, and the cell's nets: ports, left-hand nets and partners.

    pairs lists (left net, right net); a left net's trunk runs on the left only, its partner's on
    the right only, and every other net gets a trunk on both sides. lanes orders the trunks from
    the core outwards, by their left-hand names. Two trunks share a lane when their ends are at
    least end_gap apart."""

    def __init__(self, top, ports, pairs, lanes, supplies=("vdd", "vss"), end_gap=1.0):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.name = top
        self.top = gdstk.Cell(top)
        self.lib.add(self.top)
        self.ports = ports
        self.partner = {}
        for left, right in pairs:
            self.partner[left], self.partner[right] = right, left
        self.left = {left for left, _ in pairs}
        self.right = {right for _, right in pairs}
        self.lanes = lanes
        self.supplies = set(supplies)
        self.end_gap = end_gap
        self.tracks = []        # [net, y, width, x0, x1]
        self.blocks = []        # [y0, y1, half width] of every row and band
        self.trunks = []        # [net, x, y0, y1, width] of every vertical met3 trunk

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def ring_tie(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.via1(x, y)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.26, 0.32)
        self.square(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.38)
        self.square(MET3, x, y, 0.38)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.6)
        self.square(MET4, x, y, 0.6)

    def place(self, cell, x, y, mirror=False):
        if mirror:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def track(self, net, y, width, x0, x1):
        self.tracks.append([net, snap(y), width, x0, x1])

    def mark(self):
        return len(self.top.polygons), len(self.top.references), len(self.tracks), len(self.blocks)

    def reflect(self, mark, axis):
        """Reflects all that was drawn since mark about the line y = axis."""
        polygons, references, tracks, blocks = mark
        axis = snap(axis)
        for polygon in self.top.polygons[polygons:]:
            polygon.mirror((0, axis), (1, axis))
        for reference in self.top.references[references:]:
            x, y = reference.origin
            reference.origin = (x, snap(2 * axis - y))
            reference.rotation = -reference.rotation
            reference.x_reflection = not reference.x_reflection
        for track in self.tracks[tracks:]:
            track[1] = snap(2 * axis - track[1])
        self.blocks[blocks:] = [(2 * axis - y1, 2 * axis - y0, half) for y0, y1, half in self.blocks[blocks:]]


def fit_tracks(count, low, high):
    """Centres and width of count evenly spaced tracks between low and high, or None."""
    if count == 1:
        return [(low + high) / 2], TRACK_MAX
    for width in (0.8, 0.7, 0.6, 0.5, 0.4, TRACK_MIN):
        first, last = low + width / 2, high - width / 2
        pitch = (last - first) / (count - 1)
        if pitch >= width + TRACK_SPACE:
            return [first + i * pitch for i in range(count)], width
    return None


# ROWS
class Unit:
    def __init__(self, cell, nets, dummy=False):
        self.cell, self.nets, self.dummy = cell, nets, dummy


def mos_row(layout, geometry, units, order, bulk, y_base, pmos, inner="d", diodes=()):
    """Places a row of MOS units at y_base (its lowest edge) and returns its top edge.

    diodes lists gate nets that are drains too, which keep their track among the fingers."""
    outer = "s" if inner == "d" else "d"
    # Units of unequal finger width share the tracks that the narrowest of them can hold.
    cells = [geometry[cell] for cell in dict.fromkeys(u.cell for u in units if not u.dummy)]
    low = max(c.span[0] for c in cells)
    high = min(c.span[1] for c in cells)
    gate_low = min((b.y0 for c in cells for b in c.pads_top), default=high + 0.16)
    gate_high = max((b.y1 for c in cells for b in c.pads_bottom), default=low - 0.16)
    mid_low = max(low + 0.16, gate_high + 0.32 + TRACK_SPACE)
    mid_high = min(high - 0.16, gate_low - 0.32 - TRACK_SPACE)

    gates = {u.nets["g"] for u in units if not u.dummy}
    mid = list(order)
    aside = []
    fit = fit_tracks(len(mid), mid_low, mid_high)
    if fit is None:
        # Gate nets leave for tracks above and below the row when the fingers are too short.
        mid = [net for net in order if net not in gates or net == bulk or net in diodes]
        aside = [net for net in order if net in gates and net != bulk and net not in diodes]
        fit = fit_tracks(len(mid), mid_low, mid_high)
        if fit is None:
            mid = list(dict.fromkeys(mid))
            fit = fit_tracks(len(mid), mid_low, mid_high)
        if fit is None:
            sys.exit(f"row {' '.join(order)}: fingers too short for {len(mid)} tracks")
    centres, width = fit

    box = Box(0.0, min(c.box.y0 for c in cells), 0.0, max(c.box.y1 for c in cells))
    above = [net for i, net in enumerate(aside) if i % 2 == 0]
    below = [net for i, net in enumerate(aside) if i % 2 == 1]
    y0 = y_base - box.y0 + len(below) * OUTER_PITCH
    ys = {}
    for net, centre in zip(mid, centres):
        ys.setdefault(net, []).append(y0 + centre)
    for i, net in enumerate(above):
        ys[net] = [y0 + box.y1 + (i + 0.6) * OUTER_PITCH]
    for i, net in enumerate(below):
        ys[net] = [y0 + box.y0 - (i + 0.6) * OUTER_PITCH]

    widths = [geometry[u.cell].box.width for u in units]
    x = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
    reached = {}            # (net, y) of a track: x of the strips, ties and gates it serves

    def reach(net, y, x):
        reached.setdefault((net, y), []).append(x)

    for unit, cell_width in zip(units, widths):
        device = geometry[unit.cell]
        # Units right of the centre are mirror images, so the row is its own mirror image.
        mirror = x + cell_width / 2 > 1e-6
        dx = x + device.box.x1 if mirror else x - device.box.x0
        fx = (lambda v: dx - v) if mirror else (lambda v: dx + v)
        layout.place(device.cell, dx, y0, mirror)
        nets = unit.nets if not unit.dummy else {"d": bulk, "s": bulk, "g": bulk}

        # source and drain strips, the quieter net outside
        for k, strip in enumerate(device.strips):
            net = nets[outer] if k % 2 == 0 else nets[inner]
            for y in ys[net]:
                if not device.metal[k]:
                    layout.square(MCON, fx(strip.cx), y, 0.17)
                layout.via1(fx(strip.cx), y)
                reach(net, y, fx(strip.cx))

        # ring ties
        for side in device.sides:
            for y in ys[bulk]:
                layout.ring_tie(fx(side.cx), y)
                reach(bulk, y, fx(side.cx))

        # gate straps, joined on met3
        xg = fx(device.box.cx)
        ends = []
        for pads, outward in ((device.pads_top, 1), (device.pads_bottom, -1)):
            if not pads:
                continue
            edge = min(b.y0 for b in pads) if outward > 0 else max(b.y1 for b in pads)
            xs = [fx(b.x0) for b in pads] + [fx(b.x1) for b in pads]
            x0 = min(min(xs), xg - 0.16)
            x1 = max(max(xs), xg + 0.16)
            layout.rect(MET1, x0, y0 + edge, x1, y0 + edge + outward * 0.32)
            yv = y0 + edge + outward * 0.16
            layout.via1(xg, yv)
            layout.via2(xg, yv)
            ends.append(yv)
        for y in ys[nets["g"]]:
            layout.via2(xg, y)
            reach(nets["g"], y, xg)
            ends.append(y)
        layout.rect(MET3, xg - 0.2, min(ends) - 0.19, xg + 0.2, max(ends) + 0.19)
        x += cell_width + UNIT_GAP

    row_x0 = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
    row_x1 = -row_x0
    for net, values in ys.items():
        for y in values:
            xs = reached[(net, y)]
            wide = net == bulk or net in layout.supplies
            layout.track(net, y, (width if wide else min(width, SIGNAL_TRACK)) if net in mid else 0.5,
                         min(xs) - 0.3, max(xs) + 0.3)
    if pmos:
        layout.rect(NWELL, row_x0, y0 + box.y0, row_x1, y0 + box.y1)
    top = y0 + box.y1 + len(above) * OUTER_PITCH
    layout.blocks.append((y_base, top, row_x1 + 0.3))
    return top


SMALL_GAP = 0.9           # between unit boxes in a row of small devices, room for a drain jog


def small_row(layout, geometry, units, above, bulk, y_base, pmos, below=()):
    """Places single-finger MOS units too short for tracks among their fingers; returns the top edge.

    Every track runs outside the row, the nets of above over it and those of below under it, nearest
    first. Each source is the bulk and is tied to the ring's left side, where the bulk track runs.
    The drain leaves to the right across the ring and the gate from its top or bottom contact, both
    on met1, which crosses the met2 tracks freely up to its own. The row has no met3, so a MIM may
    sit over it."""
    boxes = [geometry[u.cell].box for u in units]
    box_low = min(b.y0 for b in boxes)
    box_high = max(b.y1 for b in boxes)
    y0 = y_base - box_low + len(below) * OUTER_PITCH
    ys = {net: y0 + box_high + (i + 0.6) * OUTER_PITCH for i, net in enumerate(above)}
    ys.update({net: y0 + box_low - (i + 0.6) * OUTER_PITCH for i, net in enumerate(below)})
    ys[bulk] = y0

    widths = [b.width for b in boxes]
    x = -(sum(widths) + SMALL_GAP * (len(units) - 1)) / 2
    row_x0 = x
    reached = {}            # net: x of the ties, drains and gates its track serves
    for unit, cell_width in zip(units, widths):
        device = geometry[unit.cell]
        nets = unit.nets
        if len(device.strips) != 2 or nets["s"] != bulk:
            sys.exit(f"{unit.cell}: a small unit needs one finger and its source on {bulk}")
        dx = x - device.box.x0
        layout.place(device.cell, dx, y0)
        yc = y0 + sum(device.span) / 2

        # source to the ring, ring to the bulk track
        source, drain = device.strips
        side = device.sides[0]
        layout.rect(MET1, dx + side.cx - 0.13, yc - 0.13, dx + source.cx + 0.115, yc + 0.13)
        layout.ring_tie(dx + side.cx, yc)
        reached.setdefault(bulk, []).append(dx + side.cx)

        # drain out past the right side of the ring
        xd = dx + device.box.x1 + 0.35
        yd = ys[nets["d"]]
        layout.rect(MET1, dx + drain.cx - 0.115, yc - 0.13, xd + 0.13, yc + 0.13)
        layout.rect(MET1, xd - 0.13, min(yc, yd) - 0.13, xd + 0.13, max(yc, yd) + 0.13)
        layout.via1(xd, yd)
        reached.setdefault(nets["d"], []).append(xd)

        # gate from the contact that faces its track
        yg = ys[nets["g"]]
        pads = device.pads_top if yg > yc else device.pads_bottom
        pad = max(pads, key=lambda b: b.width)
        xg = dx + pad.cx
        if yg > yc:
            layout.rect(MET1, xg - 0.13, y0 + pad.cy, xg + 0.13, yg + 0.13)
        else:
            layout.rect(MET1, xg - 0.13, yg - 0.13, xg + 0.13, y0 + pad.cy)
        layout.via1(xg, yg)
        reached.setdefault(nets["g"], []).append(xg)

        # The other contact is left alone, so it grows outwards to the least area of met1.
        for other in device.pads_bottom if yg > yc else device.pads_top:
            low, high = (other.y0 - 0.09, other.y1) if yg > yc else (other.y0, other.y1 + 0.09)
            layout.rect(MET1, dx + other.x0, y0 + low, dx + other.x1, y0 + high)
        x += cell_width + SMALL_GAP

    row_x1 = x - SMALL_GAP
    for net, y in ys.items():
        xs = reached.get(net)
        if xs:
            layout.track(net, y, SUPPLY_WIDTH if net == bulk else 0.5, min(xs) - 0.3, max(xs) + 0.3)
    if pmos:
        layout.rect(NWELL, row_x0, y0 + box_low, row_x1, y0 + box_high)
    top = y0 + box_high + len(above) * OUTER_PITCH
    layout.blocks.append((y_base, top, max(-row_x0, row_x1) + 0.5))
    return top


def res_slots(layout, units, geometry, outer=(), top=()):
    """Track slots below and above a resistor row, nearest first, each a net and maybe its partner.

    A pair's nets share a slot, since each track runs only from its own side's trunk to its pads.
    Nets in outer take the outermost slots below the row, and nets in top those above it, the last
    one outermost."""
    above, below = [], []
    for unit in units:
        if unit.dummy:
            continue
        first, last = unit.nets
        end_top = len(geometry[unit.cell].pads_top) % 2 == 1
        for net, target in ((first, below), (last, above if end_top else below)):
            if any(net in slot for slot in target):
                continue
            partner = layout.partner.get(net)
            slot = next((slot for slot in target if partner in slot), None)
            if slot is None:
                target.append([net])
            else:
                slot.append(net)
    # A net in outer that no pad of the row reaches still gets a slot, for the MIM plates that land on it.
    for net in outer:
        if not any(net in slot for slot in below):
            below.append([net] + [layout.partner[net]] * (net in layout.partner))
    for slots, nets in ((below, list(outer)), (above, list(top))):
        slots.sort(key=lambda slot: max((nets.index(net) for net in slot if net in nets), default=-1))
    return above, below


def res_row_shape(layout, geometry, units, outer=(), top=()):
    """Slots below and above a resistor row, and the height of its cells."""
    above, below = res_slots(layout, units, geometry, outer, top)
    boxes = [geometry[u.cell].box for u in units]
    return below, above, max(b.y1 for b in boxes) - min(b.y0 for b in boxes)


def res_row(layout, geometry, units, bulk, y_base, outer=(), top=()):
    """Places resistors whose segments are chained in series; nets are (first, last) or a dummy."""
    plan = [(unit, geometry[unit.cell]) + ((None, None) if unit.dummy else tuple(unit.nets)) for unit in units]
    above, below = res_slots(layout, units, geometry, outer, top)

    box_low = min(d.box.y0 for _, d, _, _ in plan)
    box_high = max(d.box.y1 for _, d, _, _ in plan)
    y0 = y_base - box_low + len(below) * OUTER_PITCH
    ys = {net: y0 + box_high + (i + 0.6) * OUTER_PITCH for i, slot in enumerate(above) for net in slot}
    ys_below = {net: y0 + box_low - (i + 0.6) * OUTER_PITCH for i, slot in enumerate(below) for net in slot}
    mid_y = y0 + sum(plan[0][1].span) / 2

    widths = [d.box.width for _, d, _, _ in plan]
    x = -(sum(widths) + UNIT_GAP * (len(plan) - 1)) / 2
    row_x0 = x
    reached = {}            # (net, y) of a track: x of the pads it serves
    for (unit, device, first, last), cell_width in zip(plan, widths):
        # Units right of the centre are mirror images, so the row is its own mirror image.
        mirror = x + cell_width / 2 > 1e-6
        dx = x + device.box.x1 if mirror else x - device.box.x0
        fx = (lambda v: dx - v) if mirror else (lambda v: dx + v)
        layout.place(device.cell, dx, y0, mirror)
        for side in device.sides:
            layout.ring_tie(fx(side.cx), mid_y)
        # In a mirrored unit the chain starts at the mirror image of its partner's first pad.
        tops = [(fx(b.cx), y0 + b.cy) for b in device.pads_top]
        bottoms = [(fx(b.cx), y0 + b.cy) for b in device.pads_bottom]
        for point in tops + bottoms:
            layout.via1(*point)
        # No met3 in a resistor row, so a MIM may sit over it: the ends leave on met1.
        if first is None:
            for (xt, yt), (xb, yb) in zip(tops, bottoms):
                layout.rect(MET1, xt - 0.15, yb, xt + 0.15, yt)
                layout.via1(xt, mid_y)
        else:
            # The chain starts at the first bottom pad and turns at alternate ends.
            for k in range(len(tops) - 1):
                xa, ya = (tops if k % 2 == 0 else bottoms)[k]
                xb, _ = (tops if k % 2 == 0 else bottoms)[k + 1]
                layout.rect(MET2, min(xa, xb) - 0.16, ya - 0.16, max(xa, xb) + 0.16, ya + 0.16)
            ends = [(bottoms[0], first, ys_below[first])]
            last_pad = tops[-1] if len(tops) % 2 == 1 else bottoms[-1]
            ends.append((last_pad, last, ys[last] if len(tops) % 2 == 1 else ys_below[last]))
            for (xp, yp), net, yt in ends:
                layout.rect(MET1, xp - 0.15, min(yp, yt), xp + 0.15, max(yp, yt))
                layout.via1(xp, yt)
                reached.setdefault((net, yt), []).append(xp)
        x += cell_width + UNIT_GAP
    row_x1 = x - UNIT_GAP
    layout.track(bulk, mid_y, 0.8, row_x0 - 0.3, row_x1 + 0.3)
    for net, y in list(ys.items()) + list(ys_below.items()):
        xs = reached.get((net, y))
        if xs:
            layout.track(net, y, 0.5, min(xs) - 0.3, max(xs) + 0.3)
    top = y0 + box_high + len(above) * OUTER_PITCH
    layout.blocks.append((y_base, top, row_x1 + 0.3))
    return top


def mim_band(layout, geometry, caps, y_base, gap=MIM_GAP, centre=None, exit_y=None, straps_out=False, farther=None):
    """caps: (cell, top net, bottom net, top exit, bottom exit, top offset, bottom offset) from left to right.

    An exit is left, right, up or down; the offset places it along the capm edge, in half lengths.
    gap is the room between two slots, each of which holds a capm and its clearance on both sides.
    With centre, the band is centred there (over a row without met3) instead of resting on y_base.
    exit_y gives the height at which a net's plate that leaves up or down lands, such as a track of
    the row below. Where no plate leaves sideways, the bottom plates' met4 straps face the band's
    centre, or its edges with straps_out, which lets the two capms sit closer. farther moves a net's up or down exit that
    much farther out, so two exits on the same side can cross each other's MIM at two heights."""
    exit_y = exit_y or {}
    farther = farther or {}
    mims = [geometry[c[0]] for c in caps]
    height = max(m.box.height for m in mims)
    # A plate that lands on a given height needs no room of its own beside the band.
    exits = [exit for c in caps for net, exit in ((c[1], c[3]), (c[2], c[4])) if net not in exit_y]
    reach = MIM_CLEAR + 1.5
    extra = max(farther.values(), default=0.0)
    below = reach + extra + 0.5 if "down" in exits else 0.0
    above = reach + extra + 0.5 if "up" in exits else 0.0
    cy = y_base + below + height / 2 + 0.5 if centre is None else centre
    widths = [m.capm.width + 2 * (MIM_CLEAR + 0.5) for m in mims]
    x = -(sum(widths) + gap * (len(mims) - 1)) / 2
    outer = 0.0
    for (name, top_net, bottom_net, top_exit, bottom_exit, top_offset, bottom_offset), mim, slot in zip(caps, mims, widths):
        # The bottom plate's met4 strap must face away from a sideways top plate exit, and the
        # centre of the band otherwise, so the two plates of a pair are mirror images.
        strap_right = mim.strip is not None and mim.strip.cx > 0
        if top_exit in ("left", "right"):
            mirror = strap_right == (top_exit == "right")
        else:
            mirror = strap_right == ((x + slot / 2 > 0) != straps_out)
        centre_x = x + slot / 2
        dx = centre_x + mim.capm.cx if mirror else centre_x - mim.capm.cx
        dy = cy - mim.capm.cy
        layout.place(mim.cell, dx, dy, mirror)
        capm = mim.capm.moved(dx, dy, mirror)
        top = mim.top.moved(dx, dy, mirror)
        plate = mim.plate.moved(dx, dy, mirror)

        for net, exit, offset, layer, inside in ((top_net, top_exit, top_offset, MET4, top),
                                                 (bottom_net, bottom_exit, bottom_offset, MET3, plate)):
            if exit in ("left", "right"):
                sign = 1 if exit == "right" else -1
                xe = (capm.x1 if sign > 0 else capm.x0) + sign * MIM_CLEAR
                ye = cy + offset * capm.height / 2
                edge = inside.x1 if sign > 0 else inside.x0
                layout.rect(layer, edge - sign * 1.0, ye - 0.5, xe + sign * 0.3, ye + 0.5)
                outer = max(outer, abs(xe) + 0.3)
            else:
                sign = 1 if exit == "up" else -1
                xe = capm.cx + offset * capm.width / 2
                ye = exit_y.get(net, (capm.y1 if sign > 0 else capm.y0) + sign * (reach + farther.get(net, 0.0)))
                edge = inside.y1 if sign > 0 else inside.y0
                layout.rect(layer, xe - 0.5, edge - sign * 1.0, xe + 0.5, ye + sign * 0.3)
                low, high = sorted((capm.y1 if sign > 0 else capm.y0, ye + sign * 0.6))
                layout.blocks.append((low, high, abs(xe) + 0.6))
            if layer == MET4:
                layout.via3(xe, ye)
            layout.via2(xe, ye)
            layout.track(net, ye, 0.5, xe, xe)
        outer = max(outer, abs(capm.x0), abs(capm.x1), abs(plate.x0) - 1.0, abs(plate.x1) - 1.0)
        x += slot + gap
    layout.blocks.append((cy - height / 2 - 0.5, cy + height / 2 + 0.5, outer + MIM_CLEAR))
    return cy + height / 2 + 0.5 + above


# STACK
def stack(layout, geometry, plan, y=0.0):
    """Places the plan's entries from y upwards, each centred on x = 0, and returns the top.

    Entries: ("mos", units, order, bulk, pmos[, inner]), ("small", units, above, bulk, pmos, below),
    ("res", units, bulk), ("mim", caps, ...) with the further arguments of mim_band, and ("over",
    units, bulk, caps, ...) with those of over(), a resistor row with a band of MIMs over it. Rows
    without n-well sit closer together."""
    previous = None
    for entry in plan:
        kind = entry[0]
        pmos = kind in ("mos", "small") and entry[4]
        if previous is not None:
            y += ROW_GAP if pmos or previous else SAME_WELL_GAP
        if kind == "mos":
            _, units, order, bulk, *options = entry
            y = mos_row(layout, geometry, units, order, bulk, y, *options)
        elif kind == "small":
            _, units, above, bulk, *options = entry
            y = small_row(layout, geometry, units, above, bulk, y, *options)
        elif kind == "res":
            _, units, bulk = entry
            y = res_row(layout, geometry, units, bulk, y)
        elif kind == "mim":
            y = mim_band(layout, geometry, entry[1], y, *entry[2:])
        else:
            _, units, bulk, caps, *options = entry
            y = over(layout, geometry, units, bulk, caps, y, *options)
        previous = pmos
    return y


def over(layout, geometry, units, bulk, caps, y, gap=MIM_GAP, pin=None, straps_out=False, lifted=False,
         beside=(), top=()):
    """A resistor row with a band of MIMs over it; returns the top.

    The band is centred on the resistors' bodies, so its sideways exits leave between the row's
    tracks. With pin, that net's track runs outermost below the row, the band moves up until its
    capm clears that track, and a MIM plate on that net that leaves downwards lands on it. With
    lifted, the band rests on the resistors' bodies, so no track below the row runs under a plate.
    beside lists the nets whose tracks run next to the pinned one, nearest last, and top the nets
    whose tracks run outermost above the row."""
    band = max(geometry[c[0]].box.height for c in caps) + 1.0
    capm = max(geometry[c[0]].capm.height for c in caps)
    outer = list(beside) + [pin] if pin else []
    below, above, body = res_row_shape(layout, geometry, units, outer, top)
    y_row = max(y, y + band / 2 - len(below) * OUTER_PITCH - body / 2)
    centre = y_row + len(below) * OUTER_PITCH + body / 2
    exit_y = {}
    if pin:
        pin_y = y_row + 0.4 * OUTER_PITCH
        centre = max(centre, pin_y + PIN_CLEAR + capm / 2)
        exit_y = {net: pin_y for net in below[-1]}
    if lifted:
        centre = max(centre, y_row + len(below) * OUTER_PITCH + PLATE_LIFT + capm / 2)
    row_top = res_row(layout, geometry, units, bulk, y_row, outer, top)
    return max(row_top, mim_band(layout, geometry, caps, y, gap, centre=centre, exit_y=exit_y, straps_out=straps_out))


# TRUNKS
def draw_trunks(layout):
    # A net that is no port and whose tracks all lie at one height is joined by that track alone.
    heights = {}
    for net, y, width, x0, x1 in layout.tracks:
        heights.setdefault(net, set()).add(y)
    local = {net for net, ys in heights.items() if len(ys) == 1 and net not in layout.ports}
    for net in local:
        tracks = [t for t in layout.tracks if t[0] == net]
        layout.tracks = [t for t in layout.tracks if t[0] != net]
        y = tracks[0][1]
        layout.rect(MET2, min(t[3] for t in tracks), y - max(t[2] for t in tracks) / 2,
                    max(t[4] for t in tracks), y + max(t[2] for t in tracks) / 2)

    sides = {}
    for net, y, width, x0, x1 in layout.tracks:
        if net in layout.left:
            wanted = [-1]
        elif net in layout.right:
            wanted = [1]
        else:
            wanted = [-1, 1]
        for side in wanted:
            sides.setdefault((side, net), []).append(y)

    # Each trunk runs just clear of the widest row or band beside it.
    lanes = {}
    for side in (-1, 1):
        placed = []
        order = [n if side < 0 else layout.partner.get(n, n) for n in layout.lanes]
        nets = [n for n in order if (side, n) in sides]
        nets += sorted(n for s, n in sides if s == side and n not in nets)
        for net in nets:
            low, high = min(sides[(side, net)]) - 1.0, max(sides[(side, net)]) + 1.0
            reach = max(half for y0, y1, half in layout.blocks if y1 > low - 1.0 and y0 < high + 1.0)
            offset = reach + 2.0
            while any(abs(offset - other) < TRUNK_PITCH - 1e-6
                      and high + layout.end_gap > a and low - layout.end_gap < b
                      for other, a, b in placed):
                offset += TRUNK_PITCH / 2
            placed.append((offset, low, high))
            lanes[(side, net)] = (side * offset, low, high)

    for track in layout.tracks:
        net, y, width, x0, x1 = track
        for side in (-1, 1):
            if (side, net) in lanes:
                x = lanes[(side, net)][0]
                x0, x1 = min(x0, x - 0.3), max(x1, x + 0.3)
                layout.via2(x, y)
        layout.rect(MET2, x0, y - width / 2, x1, y + width / 2)

    for (side, net), (x, low, high) in lanes.items():
        width = SUPPLY_WIDTH if net in layout.supplies else TRUNK_WIDTH
        layout.rect(MET3, x - width / 2, low, x + width / 2, high)
        layout.trunks.append([net, snap(x), snap(low), snap(high), width])

    for net in layout.ports:
        side = 1 if net in layout.right else -1
        if (side, net) not in lanes:
            sys.exit(f"port {net} has no wire")
        x, low, high = lanes[(side, net)]
        layout.top.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                   layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


# DEVICES OF A CELL
class Parts:
    """A cell's devices and the generated cells that draw them; remembers which were placed."""

    def __init__(self, top, ports, qualified=False, segment=SEGMENT_MAX):
        self.devices = cell_devices(top, ports, qualified)
        self.generator = Generator()
        self.used = set()
        self.segment = segment

    def __getitem__(self, name):
        return self.devices[name]

    def mos(self, name, fingers, width, bare=False):
        self.used.add(name)
        device = self.devices[name]
        return self.generator.mos(device["model"], fingers, width, device["l"], bare)

    def res(self, name, longest=SEGMENT_MAX, even=False):
        self.used.add(name)
        device = self.devices[name]
        count, length = segments(device, longest, even)
        return self.generator.res(device["model"], length, count)

    def mim(self, name):
        self.used.add(name)
        device = self.devices[name]
        return self.generator.mim(device["w"], device["l"])

    def nets(self, name):
        return mos_nets(self.devices[name])

    # PLACED UNITS

    def mos_pair(self, name_a, name_b):
        """Common centroid and mirror image at once: A B B A B A A B, or A B B A, with dummies."""
        fingers = int(self[name_a]["nf"])
        count = 4 if fingers % 4 == 0 else 2
        split = unit_split(self[name_a], count)
        cell = self.mos(name_a, *split, bare=True)
        if self.mos(name_b, *unit_split(self[name_b], count), bare=True) != cell:
            sys.exit(f"{name_a} and {name_b} differ")
        dummy = self.mos(name_a, 2, split[1], bare=True)
        a, b = Unit(cell, self.nets(name_a)), Unit(cell, self.nets(name_b))
        order = [a, b, b, a, b, a, a, b] if count == 4 else [a, b, b, a]
        return [Unit(dummy, None, True)] + order + [Unit(dummy, None, True)]

    def resistor(self, name, longest=None, even=False):
        return Unit(self.res(name, longest or self.segment, even), self.ends(name))

    def resistor_flipped(self, name):
        """Last terminal first, so an odd count of segments puts the first terminal above the row."""
        return Unit(self.res(name, self.segment), self.ends(name)[::-1])

    def resistor_dummy(self, name, longest=None, even=False):
        return Unit(self.res(name, longest or self.segment, even), None, dummy=True)

    def capacitor(self, name, top_offset, bottom_offset, top_exit, bottom_exit=None):
        top, bottom = self.ends(name)
        return (self.mim(name), top, bottom, top_exit, bottom_exit or top_exit, top_offset, bottom_offset)

    def ends(self, name):
        """The two terminals of a resistor or a MIM, first terminal first."""
        return tuple(self.devices[name]["nodes"][:2])

    def generate(self, layout):
        """Checks that every device was used, runs Magic and loads the cells into the layout."""
        missing = sorted(set(self.devices) - self.used)
        if missing:
            sys.exit(f"not placed: {' '.join(missing)}")
        self.generator.run()
        geometry = {}
        for name, (model, params) in self.generator.cells.items():
            cell = gdstk.read_gds(str(BUILD / f"{name}.gds")).cells[0]
            layout.lib.add(cell)
            if "fet" in model:
                geometry[name] = Mos(cell, int(params["nf"]))
            elif "res" in model:
                geometry[name] = Resistor(cell, int(params["nx"]))
            else:
                geometry[name] = Mim(cell)
        return geometry


# FLOORPLAN
def unit_split(device, count):
    """Fingers and finger width of count equal units that add up to the device."""
    fingers, width = int(device["nf"]), device["w"]
    if fingers % count == 0:
        return fingers // count, round(width / fingers, 3)
    return fingers, round(width / fingers / count, 3)


def pair_count(fingers):
    for size in range(2, fingers + 1):
        if fingers % size == 0 and fingers // size <= PAIR_UNITS_MAX:
            return fingers // size
    return 1


def segments(device, longest=SEGMENT_MAX, even=False):
    """Series segments of at most longest um that add up to the resistor; an even count puts both
    of its ends below the row."""
    count = max(1, math.ceil(device["l"] / longest - 1e-9))
    if even and count % 2:
        count += 1
    return count, round(device["l"] / count, 3)


def mos_nets(device):
    drain, gate, source, _ = device["nodes"]
    return {"d": drain, "g": gate, "s": source}




def write(layout):
    """The cell's GDS, and beside it its trunks, where a level above joins the cell's nets."""
    BUILD.mkdir(parents=True, exist_ok=True)
    layout.lib.write_gds(str(BUILD / f"{layout.name}.gds"))
    trunks = [dict(zip(("net", "x", "y0", "y1", "width"), trunk)) for trunk in layout.trunks]
    (BUILD / f"{layout.name}.trunks.json").write_text(json.dumps(trunks, indent=1) + "\n")
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"{layout.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(layout.top.references)} devices")
