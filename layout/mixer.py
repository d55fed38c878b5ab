#!/usr/bin/env python3
import json
import sys

import gdstk

from drawing import BUILD, MET3, MET3_LABEL, MET4, VIA3, read_subckts, snap

TOP = "mixer"
PORTS = "rf_p rf_n lo_p lo_n vcm_rf vcm_lo if_p if_n iref en vdd vss".split()
STACK = ["Xbias", "Xcore", "Xbuf"]     # from the bottom up, centred on x = 0
SUPPLIES = ("vss", "vdd")              # outermost runners, vdd last

# Each net runs in one channel beside the stack. Nets that a cell brings out on both sides go to
# the side named here; a differential pair is split by its cells' own trunks.
LEFT = {"ifc_p", "if_p", "nb_gm", "nb_sw", "pb_load", "vcm_rf", "iref"}
RIGHT = {"ifc_n", "if_n", "nb_buf", "vcm_lo", "en"}
# The RF and LO pins leave the core sideways on met4 straight to the macro's edge, because runners
# beside each other down the channel coupled LO into RF and IF. The IF outputs leave at the top
# edge and the other pins at the bottom.
EDGE_PINS = {"rf_p", "rf_n", "lo_p", "lo_n"}
LO_PINS = ("lo_p", "lo_n")
TOP_PINS = {"if_p", "if_n"}
MET4_LABEL = (71, 5)

# Each LO exit crosses the core's RF, PMOS gate and IF trunks on a met5 bridge over a met4 shield on
# vss. A met4 stub put 0.14 to 0.18 fF between each LO net and each of those nets on its own side,
# where nothing cancels between p and n. The shield reaches well past the bridge, because Magic
# still finds a few aF around a narrower one.
SHIELDED = {"rf_p", "rf_n", "pg_p", "pg_n", "ifc_p", "ifc_n"}
BRIDGE_WIDTH = 1.6      # met5 minimum
SHIELD_MARGIN = 4.0     # beyond the outer edges of the trunks it covers
SHIELD_OVERLAP = 6.0    # beyond the bridge's edges
SHIELD_SPACE = 0.6      # to the LO pads
VIA4_PAD = 1.2

MET5 = (72, 20)
VIA4 = (71, 44)

CELL_GAP = 6.0          # between the cells of the stack
CHANNEL_CLEAR = 2.0     # from the widest cell to the first runner
RUNNER_WIDTH = 0.6
RUNNER_PITCH = 1.2
SUPPLY_RUNNER = 2.0
SUPPLY_PITCH = 3.0
STUB_WIDTH = 0.6
SUPPLY_STUB = 1.2
SUPPLY_STUB_STEP = 20.0   # most spacing of the stubs along a supply trunk
MET4_SPACE = 0.3
WIDE_MET4_SPACE = 0.4   # to met4 wider than 3 um
STRAP_WIDTH = 2.0
STRAP_STEP = 40.0
# The LO exits keep this far from a strap, since a strap beside one LO exit and not the other
# loaded lo_n 1.9 fF more than lo_p and turned the LO into common mode at vcm_lo.
STRAP_CLEAR = 4.0
EDGE = 1.0              # from the pins' runner ends to the macro's edge


class Cell:
    """A drawn cell as placed in the stack: its reference, trunks and first metal above the rows."""

    def __init__(self, instance, subckt, net_of, library, y):
        self.instance = instance
        self.name = subckt
        found = [cell for cell in library.cells if cell.name == subckt]
        if not found:
            sys.exit(f"{subckt}: not in build/layout/{subckt}.gds")
        self.cell = found[0]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.dy = snap(y - y0)
        self.box = (x0, y0 + self.dy, x1, y1 + self.dy)
        trunks = json.loads((BUILD / f"{subckt}.trunks.json").read_text())
        self.trunks = [dict(t, net=net_of[t["net"]], y0=t["y0"] + self.dy, y1=t["y1"] + self.dy)
                       for t in trunks if t["net"] in net_of]
        self.inner = [dict(t, y0=t["y0"] + self.dy, y1=t["y1"] + self.dy) for t in trunks]    # by the cell's own names
        self.met4 = [gdstk_box(p, self.dy) for p in self.cell.get_polygons(layer=MET4[0], datatype=MET4[1])]


def gdstk_box(polygon, dy):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0, y0 + dy, x1, y1 + dy)


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


class Assembly:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(TOP)
        self.lib.add(self.top)
        self.met4 = []      # boxes of met4 already drawn or in the cells, none of which a stub may touch
        self.met5 = []      # (y0, y1) of the LO bridges, which the straps keep clear of
        self.stubs = {}     # (net, side) -> [y, ...]

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via3(self, x, y, rows=1):
        for row in range(rows):
            yv = y + (row - (rows - 1) / 2) * 0.5
            self.rect(VIA3, x - 0.1, yv - 0.1, x + 0.1, yv + 0.1)
        half = 0.3 + (rows - 1) * 0.25
        self.rect(MET3, x - 0.3, y - half, x + 0.3, y + half)

    def stub(self, net, side, trunk, runner_x, width, rows, runner=True):
        """A met4 stub from a trunk out to its runner, or to the edge for a pin, at the height nearest
        the trunk's middle that keeps clear of every other met4."""
        low, high = trunk["y0"] + width / 2 + 0.3, trunk["y1"] - width / 2 - 0.3
        middle = (low + high) / 2
        candidates = sorted((snap(low + step * 0.1) for step in range(int((high - low) / 0.1) + 1)),
                            key=lambda y: abs(y - middle)) or [snap(middle)]
        for y in candidates:
            box = (min(trunk["x"], runner_x) - 0.3, y - width / 2, max(trunk["x"], runner_x) + 0.3, y + width / 2)
            if not any(overlaps(box, other, MET4_SPACE) for other in self.met4):
                self.met4.append(box)
                self.rect(MET4, *box)
                self.via3(trunk["x"], y, rows)
                if runner:
                    self.via3(runner_x, y, rows)
                self.stubs.setdefault((net, side), []).append(y)
                return y
        sys.exit(f"{net}: no room for a stub from the trunk at x = {trunk['x']}")

    def lo_exits(self, cell, edge):
        """Both LO pins at one height, so that each exit is the mirror image of the other, with the
        core's RF, PMOS gate and IF trunks crossed on a shielded met5 bridge."""
        trunks = [t for t in cell.trunks if t["net"] in LO_PINS]
        if sorted(t["net"] for t in trunks) != sorted(LO_PINS):
            sys.exit(f"{cell.name}: one LO trunk a side expected")
        low = max(t["y0"] for t in trunks) + STUB_WIDTH / 2 + 0.3
        high = min(t["y1"] for t in trunks) - STUB_WIDTH / 2 - 0.3
        if low > high:
            sys.exit(f"{cell.name}: the LO trunks share no height for a pair of exits")
        y = snap((low + high) / 2)
        for trunk in trunks:
            side = 1 if trunk["x"] > 0 else -1
            start = abs(trunk["x"])
            crossed = [t for t in cell.inner if (t["x"] > 0) == (side > 0) and abs(t["x"]) > start
                       and t["y0"] < y < t["y1"]]
            quiet = [t for t in crossed if t["net"] in SHIELDED]
            if not quiet:
                sys.exit(f"{trunk['net']}: no RF or IF trunk to shield")
            ground = [t for t in crossed if t["net"] == "vss" and abs(t["x"]) > max(abs(q["x"]) for q in quiet)]
            if not ground:
                sys.exit(f"{trunk['net']}: no vss trunk beyond the RF and IF trunks to tie the shield to")
            ground = min(ground, key=lambda t: abs(t["x"]))
            inner = min(abs(t["x"]) - t["width"] / 2 for t in quiet) - SHIELD_MARGIN
            outer = abs(ground["x"]) + ground["width"] / 2
            pads = (inner - SHIELD_SPACE - VIA4_PAD / 2, outer + SHIELD_SPACE + VIA4_PAD / 2)
            if pads[0] - VIA4_PAD / 2 < start + 0.3:
                sys.exit(f"{trunk['net']}: no room for the bridge inside the RF and IF trunks")

            # Stubs, pads and shield
            shield_half = BRIDGE_WIDTH / 2 + SHIELD_OVERLAP
            boxes = [(start - 0.3, y - STUB_WIDTH / 2, pads[0], y + STUB_WIDTH / 2),
                     (pads[1], y - STUB_WIDTH / 2, edge + 0.3, y + STUB_WIDTH / 2),
                     (inner, y - shield_half, outer, y + shield_half)]
            boxes += [(x - VIA4_PAD / 2, y - VIA4_PAD / 2, x + VIA4_PAD / 2, y + VIA4_PAD / 2) for x in pads]
            boxes = [(min(side * x0, side * x1), y0, max(side * x0, side * x1), y1) for x0, y0, x1, y1 in boxes]
            if any(overlaps(box, other, MET4_SPACE) for box in boxes for other in self.met4):
                sys.exit(f"{trunk['net']}: the LO exit meets met4 of a cell at y = {y}")
            for box in boxes:
                self.rect(MET4, *box)
            grow = WIDE_MET4_SPACE - MET4_SPACE
            x0, y0, x1, y1 = boxes[2]
            self.met4 += boxes[:2] + [(x0 - grow, y0 - grow, x1 + grow, y1 + grow)] + boxes[3:]
            self.via3(trunk["x"], y)
            self.via3(ground["x"], y, 3)

            # Bridge
            for x in pads:
                self.rect(VIA4, side * x - 0.4, y - 0.4, side * x + 0.4, y + 0.4)
            self.rect(MET5, side * (pads[0] - BRIDGE_WIDTH / 2), y - BRIDGE_WIDTH / 2,
                      side * (pads[1] + BRIDGE_WIDTH / 2), y + BRIDGE_WIDTH / 2)
            self.met5.append((y - BRIDGE_WIDTH / 2, y + BRIDGE_WIDTH / 2))
            self.stubs.setdefault((trunk["net"], side), []).append(y)
            self.top.add(gdstk.Label(trunk["net"], (snap(side * (edge - 0.3)), y), layer=MET4_LABEL[0],
                                     texttype=MET4_LABEL[1]))


def nets_of(instances):
    subckts = read_subckts()
    nets = {}
    for instance in STACK:
        entry = instances[instance]
        ports = subckts[entry["subckt"]]["ports"]
        nets[instance] = dict(zip(ports, entry["nodes"]))
    return nets


def main():
    subckts = read_subckts()
    if subckts[TOP]["ports"] != PORTS:
        sys.exit(f"{TOP} ports changed: {' '.join(subckts[TOP]['ports'])}")
    instances = subckts[TOP]["instances"]
    net_of = nets_of(instances)
    assembly = Assembly()

    # STACK
    cells = []
    y = 0.0
    for instance in STACK:
        subckt = instances[instance]["subckt"]
        library = gdstk.read_gds(str(BUILD / f"{subckt}.gds"))
        cell = Cell(instance, subckt, net_of[instance], library, y)
        for other in library.cells:
            if other.name not in [c.name for c in assembly.lib.cells]:
                assembly.lib.add(other)
        assembly.top.add(gdstk.Reference(cell.cell, (0, cell.dy)))
        assembly.met4 += cell.met4
        cells.append(cell)
        y = cell.box[3] + CELL_GAP

    # RUNNERS
    # Signal runners from the stack outwards in the order met, then the supplies outermost.
    reach = max(max(-c.box[0], c.box[2]) for c in cells) + CHANNEL_CLEAR
    runners = {}
    for side in (-1, 1):
        offset = reach
        for cell in cells:
            for trunk in sorted(cell.trunks, key=lambda t: -t["y0"]):
                net = trunk["net"]
                if net in SUPPLIES or net in EDGE_PINS or (trunk["x"] > 0) != (side > 0) or (net, side) in runners:
                    continue
                both = any(t["net"] == net and (t["x"] > 0) != (side > 0) for t in cell.trunks)
                if both and net not in (LEFT if side < 0 else RIGHT):
                    continue
                runners[(net, side)] = side * (offset + RUNNER_WIDTH / 2)
                offset += RUNNER_PITCH
        offset += SUPPLY_PITCH - RUNNER_PITCH
        for net in SUPPLIES:
            runners[(net, side)] = side * (offset + SUPPLY_RUNNER / 2)
            offset += SUPPLY_PITCH

    # STUBS
    edge = max(abs(x) for x in runners.values()) + SUPPLY_RUNNER / 2
    core = [cell for cell in cells if any(t["net"] in LO_PINS for t in cell.trunks)]
    if len(core) != 1:
        sys.exit("the LO pins must come from one cell")
    assembly.lo_exits(core[0], edge)
    for cell in cells:
        for trunk in cell.trunks:
            if trunk["net"] in EDGE_PINS and trunk["net"] not in LO_PINS:
                side = 1 if trunk["x"] > 0 else -1
                y = assembly.stub(trunk["net"], side, trunk, side * edge, STUB_WIDTH, 1, runner=False)
                assembly.top.add(gdstk.Label(trunk["net"], (snap(side * (edge - 0.3)), y), layer=MET4_LABEL[0],
                                             texttype=MET4_LABEL[1]))
    for cell in cells:
        for trunk in cell.trunks:
            side = 1 if trunk["x"] > 0 else -1
            net = trunk["net"]
            if (net, side) not in runners or net in EDGE_PINS:
                continue
            if net in SUPPLIES:
                count = max(1, round((trunk["y1"] - trunk["y0"]) / SUPPLY_STUB_STEP))
                span = (trunk["y1"] - trunk["y0"]) / count
                for index in range(count):
                    part = dict(trunk, y0=trunk["y0"] + index * span, y1=trunk["y0"] + (index + 1) * span)
                    assembly.stub(net, side, part, runners[(net, side)], SUPPLY_STUB, 2)
            else:
                assembly.stub(net, side, trunk, runners[(net, side)], STUB_WIDTH, 1)

    # Every port of every cell reaches a runner, and every net joins two cells or is a pin.
    for cell in cells:
        for net in set(net_of[cell.instance].values()):
            if net not in EDGE_PINS and not any(t["net"] == net and (net, 1 if t["x"] > 0 else -1) in runners
                                                for t in cell.trunks):
                sys.exit(f"{cell.name}: net {net} reaches no runner")
    for (net, side), x in runners.items():
        joined = len(assembly.stubs.get((net, side), []))
        if joined < 2 and net not in PORTS:
            sys.exit(f"{net}: joined at {joined} trunk only")
    for net in PORTS:
        if not any(n == net for n, _ in runners) and not any(n == net for n, _ in assembly.stubs):
            sys.exit(f"pin {net} has no runner")

    # RUNNER WIRES AND PINS
    bottom = min(c.box[1] for c in cells) - EDGE - STRAP_WIDTH
    top = max(c.box[3] for c in cells) + EDGE + STRAP_WIDTH
    for (net, side), x in runners.items():
        ys = assembly.stubs.get((net, side), [])
        if net in SUPPLIES:
            low, high, width = bottom, top, SUPPLY_RUNNER
        elif net in PORTS:
            low, high = (min(ys), top) if net in TOP_PINS else (bottom, max(ys))
            width = RUNNER_WIDTH
        else:
            low, high, width = min(ys), max(ys), RUNNER_WIDTH
        assembly.rect(MET3, x - width / 2, low - 0.3, x + width / 2, high + 0.3)
        if net in PORTS and (net not in SUPPLIES or side < 0):
            label_y = high - 0.5 if net in TOP_PINS or net in SUPPLIES else low + 0.5
            assembly.top.add(gdstk.Label(net, (snap(x), snap(label_y)), layer=MET3_LABEL[0],
                                         texttype=MET3_LABEL[1]))

    # SUPPLY GRID
    # met5 straps across the whole macro join the left and right supply runners, dropped onto each
    # through a via4 and via3 stack where no stub passes.
    half = max(abs(x) for x in runners.values()) + SUPPLY_RUNNER / 2
    strap_y = bottom + STRAP_WIDTH / 2
    index = 0
    while strap_y + STRAP_WIDTH / 2 <= top:
        net = SUPPLIES[index % 2]
        box = [(runners[(net, side)] - 0.6, strap_y - 0.6, runners[(net, side)] + 0.6, strap_y + 0.6)
               for side in (-1, 1)]
        if any(overlaps(b, other, MET4_SPACE) for b in box for other in assembly.met4) or any(
                strap_y - STRAP_WIDTH / 2 < y1 + STRAP_CLEAR and y0 - STRAP_CLEAR < strap_y + STRAP_WIDTH / 2
                for y0, y1 in assembly.met5):
            strap_y += 0.5
            continue
        assembly.rect(MET5, -half, strap_y - STRAP_WIDTH / 2, half, strap_y + STRAP_WIDTH / 2)
        for b in box:
            x = (b[0] + b[2]) / 2
            assembly.met4.append(b)
            assembly.rect(MET4, *b)
            assembly.rect(VIA4, x - 0.4, strap_y - 0.4, x + 0.4, strap_y + 0.4)
            assembly.via3(x, strap_y, 2)
        index += 1
        strap_y += STRAP_STEP / 2
    if index < 2:
        sys.exit("no room for the supply straps")

    BUILD.mkdir(parents=True, exist_ok=True)
    assembly.lib.write_gds(str(BUILD / f"{TOP}.gds"))
    (x0, y0), (x1, y1) = assembly.top.bounding_box()
    print(f"{TOP}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{len(runners)} runners, {sum(len(v) for v in assembly.stubs.values())} stubs")


if __name__ == "__main__":
    main()
