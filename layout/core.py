"""The regulator core: the drawn leaves placed whole, joined over them on Metal4 to TopMetal1."""
import math
import sys
from pathlib import Path

from kit import (METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1, TOP_METAL1_TEXT, TOP_VIA1, VIA1, VIA2, VIA3,
                 VIA4, Drawing, Kit, snap)

PORTS = ["VIN", "VDDL", "GND", "IBIAS", "REF", "CLK", "CAL", "HALF",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "DOUT", "VOUT"]

METAL4_TEXT = (50, 25)
METAL5_TEXT = (67, 25)
LEVELS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOP_METAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOP_VIA1]
NAMES = {VIA1: "via1", VIA2: "via2", VIA3: "via3", VIA4: "via4", TOP_VIA1: "topvia1"}
TEXT = {METAL4: METAL4_TEXT, METAL5: METAL5_TEXT, TOP_METAL1: TOP_METAL1_TEXT}

# cut size, space in an array and margin inside the metal, in um
ARRAY = {VIA1: (0.19, 0.29, 0.1), VIA2: (0.19, 0.29, 0.1), VIA3: (0.19, 0.29, 0.1), VIA4: (0.19, 0.29, 0.1),
         TOP_VIA1: (0.42, 0.42, 0.5)}

WIRE = 0.3
GAP = 2.0
STRAP = 5.5
SENSE = 20.0

# the kit's technology LEF: ohm per square, ohm per cut, mA per um of width, mA per cut
SHEET = {METAL2: 0.103, METAL3: 0.103, METAL4: 0.103, METAL5: 0.103, TOP_METAL1: 0.021}
CUT_OHMS = {VIA1: 20.0, VIA2: 20.0, VIA3: 20.0, VIA4: 20.0, TOP_VIA1: 4.0}
DENSITY = {METAL2: 2.0, TOP_METAL1: 15.0}
CUT_DENSITY = {VIA1: 0.4 * 0.19 ** 2, VIA2: 0.4 * 0.19 ** 2, VIA3: 0.4 * 0.19 ** 2, VIA4: 0.4 * 0.19 ** 2,
               TOP_VIA1: 1.4 * 0.42 ** 2}

# the supplies are sized for the short-circuit row's 60 mA, the drops given at
# full load; the divider's current at tt is all that the vout sense line carries
LIMIT = 60.0
LOAD = 10.0
DIVIDER = 0.04

# the vout plate from the collector's edge to the pin, in squares: a relaxation
# of the plate as drawn on a 0.5 um grid, with the current entering along the
# collector's edge and leaving by a landing as wide as the sense line at the pin
VOUT_SQUARES = 1.55
# the pass block's drains to its collector (Layout, output path resistance),
# and its sense strap from the middle to the divider's vout ends as one path
# at the whole current, as its script prints it
PASS_OHMS = 0.0159
PASS_SENSE_OHMS = 0.959


class Core(Drawing):

    def __init__(self, kit, folder):
        super().__init__(kit, "ldo_core", PORTS)
        self.folder = folder
        self.found = {}

    # a drawn leaf, with the metal under each of its port labels in the core's frame
    def leaf(self, name, x, y, rotation=0):
        ports, box = self.block(self.folder / f"{name}.gds", x, y, rotation)
        metal = {}
        for net, points in ports.items():
            for (layer, _), px, py in points:
                metal.setdefault(net, []).extend((layer, *shape) for shape in self.shapes(name, (layer, 0))
                                                 if shape[0] <= px <= shape[2] and shape[1] <= py <= shape[3])
        self.found[name] = box
        return box, metal

    def shapes(self, name, layer):
        _, cell, (x, y), rotation = next(entry for entry in self.blocks if entry[1].name == name)
        found = []
        for polygon in cell.get_polygons(depth=None, layer=layer[0], datatype=layer[1]):
            corners = polygon.bounding_box()
            for _ in range(rotation // 90):
                corners = [(-cy, cx) for cx, cy in corners]
            xs, ys = [x + cx for cx, _ in corners], [y + cy for _, cy in corners]
            found.append((snap(min(xs)), snap(min(ys)), snap(max(xs)), snap(max(ys))))
        return found

    def box(self, layer, x0, y0, x1, y1):
        self.rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    # straight run, its ends half a width past the points
    def run(self, layer, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        assert x0 == x1 or y0 == y1, (x0, y0, x1, y1)
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def path(self, layers, points, width=WIRE):
        """Runs through the points, each on its own layer, with a via stack where the layer changes."""
        for layer, (x0, y0), (x1, y1) in zip(layers, points, points[1:]):
            self.run(layer, x0, y0, x1, y1, width)
        for (low, high), (x, y) in zip(zip(layers, layers[1:]), points[1:-1]):
            if low != high:
                self.stack(x, y, low, high)

    # cuts on each level between two metals, with pads on the metals; a pair
    # along the column or stub, or one cut on a port that is a short stub
    def stack(self, x, y, low, high, along="y", count=2):
        bottom, top = sorted((LEVELS.index(low), LEVELS.index(high)))
        offsets = (-0.205, 0.205) if count == 2 else (0.0,)
        reach = 0.4 if count == 2 else 0.25
        for level in range(bottom, top):
            if CUTS[level] == TOP_VIA1:
                self.box(METAL5, x - 0.32, y - 0.32, x + 0.32, y + 0.32)
                self.box(TOP_VIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box(TOP_METAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
                continue
            for offset in offsets:
                cx, cy = (x, y + offset) if along == "y" else (x + offset, y)
                self.box(CUTS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            for metal in LEVELS[max(level, 1):level + 2]:
                if along == "y":
                    self.box(metal, x - 0.15, y - reach, x + 0.15, y + reach)
                else:
                    self.box(metal, x - reach, y - 0.15, x + reach, y + 0.15)

    def cuts(self, cut, x0, y0, x1, y1):
        """A centred array of cuts over a box; the count."""
        return self.cut_array(cut, (x0, y0, x1, y1), *ARRAY[cut])

    def plate(self, box, low, high):
        """Metal on every level from low to high over one box, each cut level filled; the cut counts."""
        bottom, top = LEVELS.index(low), LEVELS.index(high)
        for level in range(bottom, top + 1):
            self.box(LEVELS[level], *box)
        return {CUTS[level]: self.cuts(CUTS[level], *box) for level in range(bottom, top)}

    def pin(self, net, layer, x, y):
        self.label(net, TEXT[layer], x, y)


def middle(shape):
    """A column's x and its span in y, or a stub's y and its span in x."""
    _, x0, y0, x1, y1 = shape
    if y1 - y0 >= x1 - x0:
        return snap((x0 + x1) / 2), y0, y1
    return snap((y0 + y1) / 2), x0, x1


def merged(shapes, layer=METAL3):
    boxes = [shape for shape in shapes if shape[0] == layer[0]]
    return (layer[0], min(box[1] for box in boxes), min(box[2] for box in boxes),
            max(box[3] for box in boxes), max(box[4] for box in boxes))


def place(core):
    """The leaves' metal under their port labels, by leaf."""
    probe = Core(core.kit, core.folder)
    leaves = {}

    # stage2 at the origin, the ota over it with the two out1 columns in line
    stage2_box, leaves["stage2"] = core.leaf("stage2", 0.0, 0.0)
    ota_box, ota = probe.leaf("ota", 0.0, 0.0)
    trunk = middle(leaves["stage2"]["OUT1"][0])[0]
    ota_box, leaves["ota"] = core.leaf("ota", snap(trunk - middle(ota["OUT1"][0])[0]), snap(stage2_box[3] + GAP - ota_box[1]))

    # the pass block right of stage2, bottoms in line
    pass_box, _ = probe.leaf("pass", 0.0, 0.0)
    _, leaves["pass"] = core.leaf("pass", snap(stage2_box[2] + GAP - pass_box[0]), snap(stage2_box[1] - pass_box[1]))

    # the comparator and calsw left of them, turned so that their top edges,
    # where every port leaves, face the out1 trunk; the comparator's out1
    # meets the trunk just under the top of stage2's column
    box, comparator = probe.leaf("comparator", 0.0, 0.0, 270)
    join = snap(middle(leaves["stage2"]["OUT1"][0])[2] - 2.4)
    comparator_box, leaves["comparator"] = core.leaf(
        "comparator", snap(stage2_box[0] - GAP - box[2]), snap(join - middle(merged(comparator["OUT1"]))[0]), 270)
    box, _ = probe.leaf("calsw", 0.0, 0.0, 270)
    _, leaves["calsw"] = core.leaf("calsw", snap(ota_box[0] - GAP - box[2]), snap(comparator_box[3] + GAP - box[1]), 270)
    return leaves


def signals(core, leaves, outline):
    stage2, ota, pass_, comparator, calsw = (leaves[name] for name in ("stage2", "ota", "pass", "comparator", "calsw"))
    left, bottom, right, top = outline

    # out1: a trunk from stage2's column up to the ota's, the comparator's stub
    # at its foot and calsw's stub onto the ota's column
    trunk, _, stage2_top = middle(stage2["OUT1"][0])
    _, ota_low, ota_high = middle(ota["OUT1"][0])
    join, _, comparator_edge = middle(merged(comparator["OUT1"]))
    tap = snap(comparator_edge - 0.5)
    core.stack(tap, join, METAL3, METAL5, along="x")
    core.run(METAL5, tap, join, trunk, join)
    core.stack(trunk, join, METAL4, METAL5)
    core.run(METAL4, trunk, join, trunk, ota_low + 0.45)
    core.stack(trunk, stage2_top - 0.45, METAL3, METAL4)
    core.stack(trunk, ota_low + 0.45, METAL3, METAL4)
    calsw_out1, _, calsw_edge = middle(merged(calsw["OUT1"]))
    assert ota_low + 1.0 < calsw_out1 < ota_high - 1.0
    stub = snap(calsw_edge - 0.6)
    core.stack(stub, calsw_out1, METAL3, METAL4, along="x")
    core.run(METAL4, stub, calsw_out1, trunk, calsw_out1)
    core.stack(trunk, calsw_out1, METAL3, METAL4)

    # calsw's other switch nodes leave on metal4 for metal5 lanes between calsw
    # and the ota; a lane that turns lower lies further left, so that no turn
    # crosses another lane
    lanes = {"VREP": calsw_edge + 2.6, "GATE": calsw_edge + 5.6, "FBD": calsw_edge + 8.6,
             "FBA": calsw_edge + 14.6, "REF": calsw_edge + 16.6}
    ports = {net: middle(merged(calsw[net]))[0] for net in lanes}
    for net, lane in lanes.items():
        core.stack(stub, ports[net], METAL3, METAL4, along="x")
        core.run(METAL4, stub, ports[net], lane, ports[net])
        core.stack(lane, ports[net], METAL4, METAL5, along="x")

    # vrep: the comparator's stub straight to stage2's column; calsw's down its
    # lane, through the gap over the comparator and down the corridor beside it
    vrep, _, _ = middle(merged(comparator["VREP"]))
    column, low, high = middle(stage2["VREP"][0])
    assert low + 0.5 < vrep < high - 0.5
    core.stack(tap, vrep, METAL3, METAL5, along="x")
    core.run(METAL5, tap, vrep, column, vrep)
    core.stack(column, vrep, METAL3, METAL5)
    gap = snap((core.found["comparator"][3] + core.found["calsw"][1]) / 2)
    corridor = snap((comparator_edge + core.found["stage2"][0]) / 2)
    core.path([METAL5, METAL5, METAL4], [(lanes["VREP"], ports["VREP"]), (lanes["VREP"], gap), (corridor, gap), (corridor, vrep)])
    core.stack(corridor, vrep, METAL4, METAL5)

    # gate: down its lane, across to stage2's column, up over stage2's top
    # edge and along it to the pass block's gate spine
    column, low, high = middle(stage2["GATE"][0])
    turn = snap(high - 6.7)
    core.path([METAL5, METAL5], [(lanes["GATE"], ports["GATE"]), (lanes["GATE"], turn), (column, turn)])
    core.stack(column, turn, METAL3, METAL5)
    spine_x, spine_low, _ = middle(next(shape for shape in pass_["GATE"] if shape[4] - shape[2] > shape[3] - shape[1]))
    channel = snap(core.found["stage2"][3] + 1.05)
    core.path([METAL4, METAL5, METAL4], [(column, turn), (column, channel), (spine_x, channel), (spine_x, spine_low + 8.0)])
    core.stack(spine_x, spine_low + 8.0, METAL1, METAL4)

    # fbd: down its lane, along the ota's foot, up between the ota and the pass
    # block and over the pass block's top to the end of the divider's fbd line,
    # clear of the sense strap
    shape = pass_["FBD"][0]
    fbd_x, fbd_y = snap(shape[3] - 1.0), snap((shape[2] + shape[4]) / 2)
    between = snap((core.found["ota"][2] + core.found["pass"][0]) / 2 + 0.5)
    over = snap(core.found["pass"][3] + 2.3)
    low = snap(channel + 6.2)
    core.path([METAL5, METAL5, METAL4, METAL5, METAL4],
              [(lanes["FBD"], ports["FBD"]), (lanes["FBD"], low), (between, low), (between, over), (fbd_x, over), (fbd_x, fbd_y)])
    core.stack(fbd_x, fbd_y, METAL2, METAL4, along="x")

    # fba and ref up their lanes onto the ota's input tracks; ref goes on over
    # the fba lane's top and over calsw to its pin
    tracks = {}
    for net in ("FBA", "REF"):
        shape = ota[net][0]
        tracks[net] = snap((shape[2] + shape[4]) / 2)
        assert shape[1] + 0.5 < lanes[net] < shape[3] - 0.5
        core.run(METAL5, lanes[net], ports[net], lanes[net], tracks[net])
        core.stack(lanes[net], tracks[net], METAL2, METAL5, along="x")
    ref_pin = snap(max(core.found["calsw"][3] + 5.8, tracks["FBA"] + 2.5))
    core.path([METAL5, METAL5], [(lanes["REF"], ports["REF"]), (lanes["REF"], ref_pin), (left + WIRE / 2, ref_pin)])
    core.pin("REF", METAL5, left + 0.1, ref_pin)

    # ibout between the ota's track and stage2's column
    column, low, high = middle(stage2["IBOUT"][0])
    shape = ota["IBOUT"][0]
    y = snap((shape[2] + shape[4]) / 2)
    core.stack(column, high - 0.45, METAL3, METAL4)
    core.run(METAL4, column, high - 0.45, column, y)
    core.stack(column, y, METAL2, METAL4, along="x")

    # trim, half and ibias up to the top edge; ibias by the channel beside the
    # pass block, away from the trim columns
    for net in ("TRIM0", "HALF", "TRIM1"):
        shape = ota[net][0]
        long = shape[3] - shape[1] > 1.0
        x, y = snap(shape[3] - 0.3) if long else snap((shape[1] + shape[3]) / 2), snap((shape[2] + shape[4]) / 2)
        core.stack(x, y, METAL2, METAL4, along="x", count=2 if long else 1)
        core.run(METAL4, x, y, x, top - WIRE / 2)
        core.pin(net, METAL4, x, top - 0.1)
    for net in ("TRIM2", "TRIM3", "TRIM4", "TRIM5"):
        x, low, high = middle(ota[net][0])
        core.stack(x, high - 0.45, METAL3, METAL4)
        core.run(METAL4, x, high - 0.45, x, top - WIRE / 2)
        core.pin(net, METAL4, x, top - 0.1)
    x, low, high = middle(ota["IBIAS"][0])
    core.stack(x, high - 0.45, METAL3, METAL4)
    core.path([METAL4, METAL5, METAL4], [(x, high - 0.45), (x, high + 40.0), (between - 11.0, high + 40.0),
                                         (between - 11.0, top - WIRE / 2)])
    core.pin("IBIAS", METAL4, between - 11.0, top - 0.1)

    # run, a switch drive, from calsw's far end round the comparator and under
    # stage2, away from out1
    y, x0, _ = middle(merged(calsw["RUN"]))
    column, low, _ = middle(stage2["RUN"][0])
    outside = snap(core.found["comparator"][0] - 1.2)
    under = snap(bottom + STRAP + 1.0)
    core.stack(x0 + 0.6, y, METAL3, METAL5, along="x")
    core.path([METAL5, METAL4, METAL5, METAL4], [(x0 + 0.6, y), (outside, y), (outside, under), (column, under), (column, low + 0.45)])
    core.stack(column, low + 0.45, METAL3, METAL4)

    # logic between the comparator and calsw over the comparator's logic end,
    # pins at the left edge
    logic = max(middle(merged(comparator[net]))[0] for net in ("VALID", "CLK", "CAL", "VDDL", "DOUT"))
    for net, shift, pin in (("VALID", 0.6, None), ("CLK", 0.6, 24.0), ("CAL", 1.9, 28.0), ("VDDL", 0.6, 20.0)):
        upper, upper_x0, _ = middle(merged(calsw[net]))
        lower, lower_x0, _ = middle(merged(comparator[net]))
        x = snap(max(upper_x0, lower_x0) + shift)
        core.stack(x, lower, METAL3, METAL4, along="x")
        core.run(METAL4, x, lower, x, upper)
        core.stack(x, upper, METAL3, METAL4, along="x")
        if pin:
            core.stack(x, logic + pin, METAL4, METAL5)
            core.run(METAL5, x, logic + pin, left + WIRE / 2, logic + pin)
            core.pin(net, METAL5, left + 0.1, logic + pin)
    y, x0, _ = middle(merged(comparator["DOUT"]))
    core.stack(x0 + 0.6, y, METAL3, METAL4, along="x")
    core.path([METAL4, METAL5], [(x0 + 0.6, y), (x0 + 0.6, logic + 16.0), (left + WIRE / 2, logic + 16.0)])
    core.pin("DOUT", METAL5, left + 0.1, logic + 16.0)


def power(core, leaves, outline):
    stage2, ota, pass_, comparator, calsw = (leaves[name] for name in ("stage2", "ota", "pass", "comparator", "calsw"))
    left, bottom, right, top = outline
    gnd_y, vin_y = snap(bottom + STRAP / 2), snap(bottom + 1.5 * STRAP + 2.0)
    spine = next(shape[1:] for shape in pass_["VIN"] if shape[4] - shape[2] > 20.0)
    collector = next(shape[1:] for shape in pass_["VOUT"] if shape[4] - shape[2] > 20.0)
    strips = sorted((box for box in core.shapes("pass", TOP_METAL1) if box[2] <= collector[0] + 0.01), key=lambda box: box[1])
    pocket = snap(core.found["pass"][0] + 1.9)
    riser = [(pocket, bottom, snap(pocket + 26.0), snap(strips[0][1] - 2.3)),
             (snap(pocket + 27.9), bottom, snap(spine[2] + 4.0), snap(strips[0][1] - 2.3))]

    # stage2's release sink: its vout strap along the ota's foot to the vout
    # plate, its ground strap down to the gnd strip
    shape = next(shape for shape in stage2["VOUT"] if shape[0] == METAL3[0])
    core.plate((shape[1] + 0.2, shape[2] + 0.4, shape[3] - 0.2, shape[4] - 0.4), METAL3, METAL5)
    x = snap((shape[1] + shape[3]) / 2)
    sink = snap(core.found["stage2"][3] + 4.25)
    drop = snap(riser[1][2] + 4.0)
    core.path([METAL5, METAL5], [(x, shape[4] - 0.4), (x, sink), (drop, sink)], width=1.0)
    core.stack(drop, sink, METAL5, TOP_METAL1)
    shape = next(shape for shape in stage2["GND"] if shape[3] - shape[1] > 1.0)
    core.plate((shape[1] + 0.2, shape[2] + 0.4, shape[3] - 0.2, shape[4] - 0.4), METAL3, METAL4)
    x = snap((shape[1] + shape[3]) / 2)
    core.run(METAL4, x, shape[2] + 0.4, x, gnd_y, width=1.0)
    core.stack(x, gnd_y, METAL4, TOP_METAL1)

    # vin: two topmetal1 bars from the pin up the pass block's empty corner,
    # then plates of metal2 to metal5 up its vin spine
    for box in riser:
        core.box(TOP_METAL1, *box)
    landing = (pocket, snap(sink + 1.5), riser[1][2], snap(strips[0][1] - 0.8))
    counts = {TOP_VIA1: sum(core.cuts(TOP_VIA1, box[0], landing[1], box[2], box[3]) for box in riser)}
    column = (snap(collector[2] + 0.6), snap(spine[2] - 0.15))
    pieces = [landing, (column[0], landing[3], column[1], snap(spine[3] - 0.2))]
    for box in pieces:
        for cut, count in core.plate(box, METAL2, METAL5).items():
            counts[cut] = counts.get(cut, 0) + count
    counts[VIA1] = core.cuts(VIA1, column[0], snap(spine[1] + 0.2), column[1], snap(spine[3] - 0.2))
    core.pin("VIN", TOP_METAL1, snap(riser[1][0] + 5.0), bottom + 0.1)

    # supply strips along the bottom, gnd outermost, and straps up the left side
    core.box(TOP_METAL1, left, bottom, pocket - 2.0, bottom + STRAP)
    core.box(TOP_METAL1, left + STRAP + 2.0, bottom + STRAP + 2.0, pocket, bottom + 2 * STRAP + 2.0)
    reach = snap(core.found["calsw"][3] + 4.0)
    core.box(TOP_METAL1, left, bottom, left + STRAP, reach)
    core.box(TOP_METAL1, left + STRAP + 2.0, bottom + STRAP + 2.0, left + 2 * STRAP + 2.0, reach)
    gnd_x, vin_x = snap(left + STRAP / 2), snap(left + 1.5 * STRAP + 2.0)

    # gnd pin at the foot of a bar over the pass block's ground strap, joined
    # to the strip under the vin bars
    outer = snap(riser[1][2] + 2.0)
    ground = next(shape[1:] for shape in pass_["GND"])
    tie = (ground[0] + 0.05, ground[1] + 0.4, ground[2] - 0.05, snap(landing[1] - 5.0))
    counts_ground = core.plate(tie, METAL1, METAL5)
    counts_ground[TOP_VIA1] = core.cuts(TOP_VIA1, tie[0] - 0.4, tie[1], tie[2] + 0.4, tie[3])
    bar = (snap(right - 6.0), bottom, right, tie[3])
    core.box(TOP_METAL1, *bar)
    core.box(TOP_METAL1, outer, bottom, right, bottom + STRAP)
    core.run(METAL5, pocket - 3.0, gnd_y, outer + 2.0, gnd_y, width=2.0)
    core.stack(pocket - 3.0, gnd_y, METAL5, TOP_METAL1)
    core.stack(outer + 2.0, gnd_y, METAL5, TOP_METAL1)
    core.pin("GND", TOP_METAL1, snap(right - 3.0), bottom + 0.1)

    # the leaves' own supplies onto the strips and straps; calsw's leave over
    # its top edge, clear of its blanking capacitor
    for shape, strip in ((stage2["GND"][0], gnd_y), (stage2["VIN"][0], vin_y), (ota["GND"][0], gnd_y), (ota["VIN"][0], vin_y)):
        x, low, _ = middle(shape)
        core.stack(x, low + 0.45, METAL3, METAL4)
        core.run(METAL4, x, low + 0.45, x, strip)
        core.stack(x, strip, METAL4, TOP_METAL1)
    for net, strap in (("GND", gnd_x), ("VIN", vin_x)):
        y, x0, _ = middle(merged(comparator[net]))
        core.stack(x0 + 0.6, y, METAL3, METAL5, along="x")
        core.run(METAL5, x0 + 0.6, y, strap, y)
        core.stack(strap, y, METAL5, TOP_METAL1)
    for net, strap, rise in (("GND", gnd_x, 1.6), ("VIN", vin_x, 2.8)):
        y, x0, _ = middle(merged(calsw[net]))
        over = snap(core.found["calsw"][3] + rise)
        core.stack(x0 + 0.6, y, METAL3, METAL4, along="x")
        core.path([METAL4, METAL5], [(x0 + 0.6, y), (x0 + 0.6, over), (strap, over)])
        core.stack(strap, over, METAL5, TOP_METAL1)

    # vout: the plate takes the collector's whole outer edge and runs up to
    # the top edge, parted along at the pass block's own slits and every 28 um
    # across, so that no part of it is 30 um wide both ways
    slits = [(low[3], high[1]) for low, high in zip(strips, strips[1:])]
    base = slits[-1][1]
    count = math.ceil((top - base) / 24.0)
    step = (top - base) / count
    slits += [(snap(base + n * step - 1.0), snap(base + n * step + 1.0)) for n in range(1, count)]
    edges = [strips[0][1]] + [edge for slit in slits for edge in slit] + [top]
    for low, high in zip(edges[0::2], edges[1::2]):
        core.box(TOP_METAL1, collector[2], low, right, high)
    x = collector[2]
    while x < right:
        core.box(TOP_METAL1, x, strips[0][1], min(x + 26.0, right), top)
        x = snap(x + 28.0)
    core.box(TOP_METAL1, outer, landing[1] - 2.0, right, strips[0][1])

    # The vout pin sits on the top edge over the middle of the pass block's
    # sense strap. The sense line drops from cuts under the pin to the strap on
    # metal4 and touches the plate nowhere else, so the drop on the plate lies
    # inside the loop and only the divider's current flows in the line.
    strap = next(shape[1:] for shape in pass_["VOUT"] if shape[0] == METAL3[0])
    x = snap((strap[0] + strap[2]) / 2)
    pin = (x - SENSE / 2, snap(top - 4.5), x + SENSE / 2, snap(top - 0.5))
    feed = (pin[0], strap[1], pin[2], strap[3])
    sense = core.plate(pin, METAL4, TOP_METAL1) | core.plate(feed, METAL3, METAL4)
    core.box(METAL4, pin[0], feed[1], pin[2], pin[3])
    core.pin("VOUT", TOP_METAL1, x, top - 0.1)

    report(counts, counts_ground, riser, pieces, tie, bar)
    report_sense(sense, pin, feed)


def report(counts, counts_ground, riser, pieces, tie, bar):
    """Widths and cuts against the LEF's densities at 60 mA, and the drops at 10 mA from sheet and cut resistance."""
    lines, total = [], 0.0

    def part(name, ohms, check=""):
        nonlocal total
        total += ohms
        lines.append(f"  {name:40} {ohms * 1e3:8.2f} mohm  {check}")

    width = sum(box[2] - box[0] for box in riser)
    length = (pieces[0][1] + pieces[0][3]) / 2 - riser[0][1]
    part(f"topmetal1 bars, {width:.1f} um by {length:.1f} um", SHEET[TOP_METAL1] * length / width,
         f"{LIMIT / DENSITY[TOP_METAL1]:.1f} um needed")
    for cut in (TOP_VIA1, VIA4, VIA3, VIA2, VIA1):
        part(f"{NAMES[cut]}, {counts[cut]} cuts", CUT_OHMS[cut] / counts[cut], f"{LIMIT / CUT_DENSITY[cut]:.0f} needed")

    # the spine takes its current all along its length, so a third of the plates' length counts
    column = pieces[1][2] - pieces[1][0]
    sheet = 1 / sum(1 / SHEET[layer] for layer in (METAL2, METAL3, METAL4, METAL5))
    length = pieces[1][3] - pieces[1][1]
    part(f"metal2 to metal5 plates, {column:.1f} um by {length:.1f} um", sheet * (length / 3) / column,
         f"{LIMIT / (4 * DENSITY[METAL2]):.1f} um needed")
    print("vin, pin to the pass block's vin spine:")
    print("\n".join(lines))
    print(f"  total {total * 1e3:.1f} mohm, {total * LOAD:.2f} mV at {LOAD:g} mA, {total * LIMIT:.1f} mV at {LIMIT:g} mA")

    lines, total = [], 0.0
    for cut in (VIA1, VIA2, VIA3, VIA4, TOP_VIA1):
        part(f"{NAMES[cut]}, {counts_ground[cut]} cuts along the strap", CUT_OHMS[cut] / counts_ground[cut])
    length = (tie[1] + tie[3]) / 2 - bar[1]
    part(f"topmetal1 bar, {bar[2] - bar[0]:.1f} um by {length:.1f} um", SHEET[TOP_METAL1] * length / (bar[2] - bar[0]),
         f"{LIMIT / DENSITY[TOP_METAL1]:.1f} um needed; strips {STRAP:.1f} um")
    print("gnd, the pass block's ground strap to the pin:")
    print("\n".join(lines))
    print(f"  total {total * 1e3:.1f} mohm, {total * LOAD:.2f} mV at {LOAD:g} mA; the strap carries only the divider's"
          f" {DIVIDER * 1e3:g} uA ({total * DIVIDER * 1e3:.1f} uV), since the load current returns outside the core")

    ohms = PASS_OHMS + VOUT_SQUARES * SHEET[TOP_METAL1]
    print(f"vout, the pass drains to the pin, inside the loop: {PASS_OHMS * 1e3:.1f} mohm in the pass block and"
          f" {VOUT_SQUARES:g} squares of topmetal1 plate, {ohms * 1e3:.1f} mohm, {ohms * LOAD:.2f} mV at {LOAD:g} mA")


def report_sense(cuts, pin, feed):
    """The sense line's drop at the divider's current, which lies outside the loop."""
    lines, total = [], 0.0

    def part(name, ohms):
        nonlocal total
        total += ohms
        lines.append(f"  {name:50} {ohms * 1e3:8.2f} mohm")

    part(f"{NAMES[TOP_VIA1]}, {cuts[TOP_VIA1]} cuts", CUT_OHMS[TOP_VIA1] / cuts[TOP_VIA1])
    part(f"{NAMES[VIA4]}, {cuts[VIA4]} cuts", CUT_OHMS[VIA4] / cuts[VIA4])
    length = (pin[1] + pin[3]) / 2 - (feed[1] + feed[3]) / 2
    part(f"metal4, {SENSE:.1f} um by {length:.1f} um", SHEET[METAL4] * length / SENSE)
    part(f"{NAMES[VIA3]}, {cuts[VIA3]} cuts", CUT_OHMS[VIA3] / cuts[VIA3])
    part("the pass block's strap and cuts to the vout ends", PASS_SENSE_OHMS)
    print("vout sense line, the pin to the divider's vout ends, outside the loop:")
    print("\n".join(lines))
    print(f"  total {total * 1e3:.1f} mohm, {total * DIVIDER * 1e3:.1f} uV at the divider's {DIVIDER * 1e3:g} uA")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
    core = Core(Kit(), Path(sys.argv[2] if len(sys.argv) > 2 else "build/layout"))
    leaves = place(core)

    # outline: the leaves, the supply strips along the bottom and straps up
    # the left side, pins on every edge
    boxes = core.found.values()
    outline = (snap(min(box[0] for box in boxes) - 2 * STRAP - 4.0), snap(min(box[1] for box in boxes) - 2 * STRAP - 4.0),
               snap(max(box[2] for box in boxes) + 0.5), max(box[3] for box in boxes))
    signals(core, leaves, outline)
    power(core, leaves, outline)

    output.parent.mkdir(parents=True, exist_ok=True)
    core.finish(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
