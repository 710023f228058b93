"""The comparator's layout: its rows of devices and rhigh arrays, drawn with the shared kit-cell code of layout/kit.py,
and the level shifter placed whole from its own GDS."""
import sys
from dataclasses import dataclass
from pathlib import Path

from kit import (ACTIV, GATPOLY, METAL1, METAL3, NWELL, TRACK, TRACK_PITCH, WELL_GAP,
                 Band, Channel, Drawing, Gap, Group, Kit, chain, dummy, private, snap)

PORTS = ["VIN", "VDDL", "GND", "OUT1", "VREP", "CLK", "CAL", "DOUT", "VALID"]

LEVEL_UP = Path("build/layout/level_up.gds")

# every port leaves by the top edge on metal3, out1 and vrep straight up from
# the pair's gates and the others up their columns right of the rows

# nets of the two halves, given the same track where their spans allow, so
# that each sees the same neighbours as its twin
TWINS = [("OUT1", "VREP"), ("A1", "A2"), ("S1", "S2"), ("OUTP", "OUTN"), ("OUTPB", "OUTNB"), ("SETL", "CLRL")]
TWIN = {a: b for a, b in TWINS} | {b: a for a, b in TWINS}

MARGIN = 2.0        # from a well or tap edge to the first device
ISLAND_GAP = 2.0    # between wells of different nets
UNIT_GAP = 1.0      # between rhigh units
CLEARANCE = 0.8     # between the ends of two tracks on one level


@dataclass
class Island:
    """Groups of a row that stand in their own nwell."""

    well: str
    groups: list
    span: float = 0.0  # least width of its devices


@dataclass
class Array:
    """Rhigh units standing side by side, each given as its (bottom, top) nets from left to right."""

    units: list
    width: float
    length: float
    spacer: float = 0.0


def serpentine(first, last, count, name):
    """One resistor as count units in series, from first at the bottom of its first unit, joined top and bottom in turn."""
    joins = [f"D_{name}{n}" for n in range(count - 1)]
    ends = [first, *joins, last]
    units = []
    for n in range(count):
        low, high = ends[n], ends[n + 1]
        units.append((low, high) if n % 2 == 0 else (high, low))
    return units


class Comparator(Drawing):
    """The kit's drawing, with rows that hold several wells and centre on one axis, and standing rhigh arrays."""

    def __init__(self, kit, local, axis):
        super().__init__(kit, "comparator", PORTS, local)
        self.axis = axis
        self.offset = 0.0
        self.islands = []

    def band(self, band, y, measure=False):
        if isinstance(band, Array):
            return self.array(band, y, measure)
        return self.row(band, y, measure)

    def width(self, group):
        if isinstance(group, Gap):
            return group.width if group.like is None else self.width(group.like)
        return max(box[2] for box in self.kit.boxes(self.device_cell(group), ACTIV))

    def stripes(self, group, x0):
        name = self.device_cell(group)
        sd = [(x0 + (box[0] + box[2]) / 2, net) for box, net in zip(self.kit.boxes(name, METAL1), group.chain[0::2])]
        gates = [(x0 + (box[0] + box[2]) / 2, net) for box, net in zip(self.kit.boxes(name, GATPOLY), group.chain[1::2])]
        return sd, gates

    # tracks in order of first use, twins sharing one where their spans out to
    # their columns stay apart; twins that cross take two neighbouring tracks
    # between two gnd shields as long as the row
    def plan(self, channel, points, ends):
        spans = {}
        for x, net in points:
            xs = [x] + ([self.local[net]] if net in self.local else [])
            low, high = spans.get(net, (min(xs), max(xs)))
            spans[net] = (min(low, *xs), max(high, *xs))
        nets = list(dict.fromkeys(net for _, net in points))
        levels, shields = [], {}
        for net in nets:
            if any(net in names for names in levels):
                continue
            twin = TWIN.get(net)
            if twin not in nets:
                levels.append([net])
            elif net in self.local and twin in self.local and (spans[net][0] > spans[twin][1] + CLEARANCE
                                                               or spans[twin][0] > spans[net][1] + CLEARANCE):
                levels.append([net, twin])
            else:
                shields[len(levels)] = shields[len(levels) + 3] = ends
                levels += [[], [net], [twin], []]
        channel.shields = []
        for n, names in enumerate(levels):
            y = snap(channel.bottom + TRACK_PITCH / 2 + n * TRACK_PITCH)
            for net in names:
                channel.tracks[net] = y
            if n in shields:
                channel.shields.append(Channel(channel.bottom, points=[(shields[n][0], "GND"), (shields[n][1], "GND")],
                                               tracks={"GND": y}))
        channel.levels = len(levels)

    def tap(self, well, left, right, y, sd, side):
        strip = snap(right - left - 1.0)
        cell = self.kit.cell("ntap1" if well else "ptap1", w="1u", l=f"{strip:g}u")
        self.place(cell, left + 0.5 + strip, y + 0.6, rotation=90)
        tap_top = y + 0.6 + self.kit.boxes(cell, METAL1)[0][2]
        net = well or "GND"
        for x in {"left": [left + 1.0], "right": [right - 1.0], "both": [left + 1.0, right - 1.0]}[side]:
            self.stub(x, tap_top - 0.2, sd.tracks[net])
            self.via1(x, sd.tracks[net])
            sd.points.append((x, net))

    # one row of devices, as the kit draws it, but in one or more wells
    def row(self, band, y, measure=False):
        y = snap(y + band.spacer)
        islands = band.groups if isinstance(band.groups[0], Island) else [Island(band.well, band.groups)]
        spans, placed, x = [], [], self.offset + MARGIN
        for island in islands:
            left = x - MARGIN
            for group in island.groups:
                placed.append((group, x))
                x += self.width(group) + band.gap
            right = max(x - band.gap, left + MARGIN + island.span) + MARGIN
            spans.append((island, left, right))
            x = right + ISLAND_GAP + MARGIN
        right = spans[-1][2]
        if measure:
            return right - self.offset

        sd = Channel(snap(y + 0.6 + 1.0 + 0.6))
        sd_points = [(x, island.well or "GND") for island, left, right_end in spans for x in (left + 1.0, right_end - 1.0)]
        gate_points = []
        for group, x0 in placed:
            if not isinstance(group, Gap):
                stripes, gates = self.stripes(group, x0)
                sd_points += stripes
                gate_points += gates
        ends = (spans[0][1] + 1.0, right - 1.0)
        self.plan(sd, sd_points, ends)
        tallest = max(group.width for group, _ in placed if not isinstance(group, Gap))
        device_bottom = snap(sd.bottom + sd.levels * TRACK_PITCH + 0.7)
        gate = Channel(snap(device_bottom + tallest + 0.46 + 0.6))
        self.plan(gate, gate_points, ends)

        for island, left, island_right in spans:
            middle = (left + island_right) / 2 - self.axis
            side = "both" if abs(middle) < 1.0 else "right" if middle > 0 else "left"
            self.tap(island.well, left, island_right, y, sd, side)
        for group, x0 in placed:
            if not isinstance(group, Gap):
                self.device(group, x0, device_bottom, sd, gate)

        # a track that runs out to the columns on the right runs as far to the
        # left, so the twins on either side see the same neighbours
        for channel in (sd, gate):
            for net in channel.tracks:
                if net not in self.local:
                    channel.points.append((ends[0], net))

        # wells end above the devices, so that the gate tracks couple to the
        # substrate and not to a well that moves with the latch
        top = snap(gate.bottom + gate.levels * TRACK_PITCH + 0.6)
        for island, left, island_right in spans:
            if island.well:
                self.islands.append((left, y, island_right, snap(device_bottom + tallest + 1.0)))
        self.channels += [sd, gate, *sd.shields, *gate.shields]
        return top, right

    # units stand on a substrate tap, their bottom ends joined on the tracks
    # below them and their top ends on the tracks above
    def array(self, array, y, measure=False):
        pitch = array.width + UNIT_GAP
        right = self.offset + 2 * MARGIN + len(array.units) * pitch - UNIT_GAP
        if measure:
            return right - self.offset
        y = snap(y + array.spacer)
        xs = [self.offset + MARGIN + n * pitch + array.width / 2 for n in range(len(array.units))]
        bottom_points = [(x, low) for x, (low, _) in zip(xs, array.units)]
        top_points = [(x, high) for x, (_, high) in zip(xs, array.units)]

        below = Channel(snap(y + 0.6 + 1.0 + 0.6))
        self.array_plan(below, bottom_points, outer_first=True)
        body = snap(below.top + 0.7 + 0.41)
        above = Channel(snap(body + array.length + 0.41 + 0.7))
        self.array_plan(above, top_points, outer_first=False)

        self.tap("", self.offset, right, y, below, "left")
        cell = self.kit.cell("rhigh", w=f"{array.width:g}u", l=f"{array.length:g}u")
        for x, (low, high) in zip(xs, array.units):
            self.place(cell, x - array.width / 2, body)
            for channel, net, pad in ((below, low, body - 0.2), (above, high, body + array.length + 0.2)):
                self.stub(x, pad, channel.tracks[net])
                self.via1(x, channel.tracks[net])
                channel.points.append((x, net))

        self.channels += [below, above]
        return snap(above.top + 0.6), right

    # joins inside the array take the levels next to the units, each level
    # filled from the outside in with a join and its mirror image together
    def array_plan(self, channel, points, outer_first):
        outer = [net for net in dict.fromkeys(net for _, net in points) if not private(net)]
        if outer_first and "GND" in outer:
            outer.remove("GND")
            outer.insert(0, "GND")
        joins = {}
        for x, net in points:
            if private(net):
                joins.setdefault(net, []).append(x)
        centre = sum(x for x, _ in points) / len(points)
        order = sorted(joins, key=lambda net: -abs((min(joins[net]) + max(joins[net])) / 2 - centre))
        levels, done = [], set()
        for net in order:
            if net in done:
                continue
            low, high = min(joins[net]), max(joins[net])
            mirror = next((other for other in order if other not in done and other != net
                           and abs(min(joins[other]) - (2 * centre - high)) < 0.01), None)
            apart = mirror and (min(joins[mirror]) > high + CLEARANCE or low > max(joins[mirror]) + CLEARANCE)
            for group in [[net, mirror]] if apart else [[net], [mirror]] if mirror else [[net]]:
                for level in levels:
                    if all(min(joins[new]) > max(joins[old]) + CLEARANCE or min(joins[old]) > max(joins[new]) + CLEARANCE
                           for new in group for old in level):
                        level += group
                        break
                else:
                    levels.append(group)
                done.update(group)

        # outer nets other than twins each take a level of their own
        outer_levels = []
        for net in outer:
            level = next((names for names in outer_levels if TWIN.get(net) in names), None)
            if level is not None:
                level.append(net)
            else:
                outer_levels.append([net])
        stack = outer_levels + levels if outer_first else levels + outer_levels[::-1]
        for n, names in enumerate(stack):
            for net in names:
                channel.tracks[net] = snap(channel.bottom + TRACK_PITCH / 2 + n * TRACK_PITCH)

    def draw_wells(self):
        for left, bottom, right, top in self.islands:
            self.rect(NWELL, left, bottom, right, top)


def bands():
    def nmos(width, length, nets):
        return Group("nmosHV", width, length, nets)

    def pmos(width, length, nets):
        return Group("pmosHV", width, length, nets)

    # the inverters on outp and outn at the middle, then valid, the hold
    # drive and the hold latch, each beside its twin; clock gate and output
    # at the ends
    logic_n = Band([nmos(2.0, 0.45, ["ENB", "CLK", "GATE"]), nmos(2.0, 0.45, ["GATE", "CAL", "GND", "CAL", "SW"]),
                    nmos(1.0, 0.45, ["QB", "SETL", "GND"]), nmos(3.0, 0.45, ["VALID", "OUTPB", "VMID"]),
                    nmos(0.5, 0.45, ["OUTPB", "OUTP", "GND", "OUTPB", "SETL"]),
                    nmos(0.5, 0.45, ["CLRL", "OUTNB", "GND", "OUTN", "OUTNB"]),
                    nmos(3.0, 0.45, ["VMID", "OUTNB", "GND"]), nmos(1.0, 0.45, ["GND", "CLRL", "Q"]),
                    nmos(0.6, 0.45, ["Q", "QB", "GND", "Q", "QB"]), nmos(1.0, 0.45, ["GND", "QB", "DOUT"])], gap=1.0)
    gate = pmos(2.0, 0.4, ["VDDL", "CLK", "ENB", "CAL", "VDDL", "QB", "DOUT"])
    keeper = pmos(0.6, 0.4, ["Q", "QB", "VDDL", "Q", "QB"])
    logic_p = Band([Island("VDDL", [gate]),
                    Island("VIN", [pmos(3.0, 0.4, ["VIN", "OUTPB", "VALID"]),
                                   pmos(1.0, 0.4, ["OUTPB", "OUTP", "VIN", "OUTPB", "SETL"]),
                                   pmos(1.0, 0.4, ["CLRL", "OUTNB", "VIN", "OUTN", "OUTNB"]),
                                   pmos(3.0, 0.4, ["VALID", "OUTNB", "VIN"])]),
                    Island("VDDL", [keeper])], spacer=WELL_GAP, gap=1.0)

    # latch and its reset. A twin's stripe is never shared with a dummy on its
    # own net, because the extraction then splits the junctions unevenly: with
    # the pair's dummies on its drains, a1 was given 1.2 um2 and 8 um of edge
    # more than a2.
    latch_n = Band([nmos(1.0, 0.45, dummy("GND")), nmos(1.0, 0.45, ["S1", "RESET", "GND", "RESET", "OUTP"]),
                    nmos(2.0, 1.0, ["OUTP", "OUTN", "GND", "OUTP", "OUTN"]),
                    nmos(1.0, 0.45, ["OUTN", "RESET", "GND", "RESET", "S2"]), nmos(1.0, 0.45, dummy("GND"))],
                   spacer=WELL_GAP)
    latch_p = Band([Island("S1", [pmos(2.0, 1.0, chain(dummy("S1"), ["S1", "OUTN", "OUTP"]))]),
                    Island("STAIL", [pmos(4.0, 1.0, ["S1", "A1", "STAIL", "A2", "S2"])]),
                    Island("S2", [pmos(2.0, 1.0, chain(["OUTN", "OUTP", "S2"], dummy("S2")))])],
                   spacer=WELL_GAP)
    tail = Band([pmos(1.0, 4.0, ["STAIL", "RESET", "VIN"])], well="VIN", spacer=WELL_GAP)

    # loads, 340 um of rhigh each in eight units, mirrored, with a1 and a2 at
    # the middle
    loads = Array([("GND", "GND"), *serpentine("A1", "GND", 8, "L")[::-1], *serpentine("A2", "GND", 8, "R"),
                   ("GND", "GND")], 2.0, 42.5, spacer=1.0)

    # bias resistor, 300 um of rhigh in twelve units, under the mirror that it
    # feeds, so that bias never runs beside the logic's columns
    bias = Array([("GND", "GND"), *serpentine("BIAS", "SW", 12, "B"), ("GND", "GND")], 1.0, 25.0, spacer=1.0)

    # preamplifier bias mirror under the pair, so the tail stays short
    mirror = Band([pmos(2.0, 4.0, ["BIAS", "BIAS", "VIN", "BIAS", "TAIL"])], well="VIN", spacer=1.0)

    # input pair, mirrored, drains at the middle and tails shared with the dummies
    pair = Band([Island("TAIL", [pmos(8.0, 1.0, chain(dummy("TAIL"), ["TAIL", "OUT1", "A1"])),
                                 pmos(8.0, 1.0, chain(["A2", "VREP", "TAIL"], dummy("TAIL")))])],
                spacer=WELL_GAP, gap=1.0)
    return [logic_n, logic_p, latch_n, latch_p, tail, loads, bias, mirror, pair], (gate, keeper)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")
    kit = Kit()
    rows, (gate, keeper) = bands()
    logic_n, logic_p, latch_n, latch_p, tail, loads, bias, mirror, pair = rows

    # the keeper's well is as wide as the clock gate's, so that the inverters
    # on outp and outn stand on the axis
    probe = Comparator(kit, {}, 0.0)
    logic_p.groups[2].span = probe.width(gate)
    widths = [probe.band(band, 0.0, measure=True) for band in rows]
    widest = max(widths)
    axis = snap(widest / 2)

    # columns of the two halves' nets in mirror image about the axis, each
    # beside the devices it joins
    pair_offset = snap((widest - widths[rows.index(pair)]) / 2)
    polys = kit.boxes(probe.device_cell(pair.groups[0].groups[0]), GATPOLY)
    out1 = snap(pair_offset + MARGIN + (polys[1][0] + polys[1][2]) / 2 + 0.2)
    sides = {("SETL", "CLRL"): 0.6, ("S1", "S2"): 1.2, ("OUTP", "OUTN"): 1.8, ("OUTPB", "OUTNB"): 2.4,
             ("A1", "A2"): 2.4, ("OUT1", "VREP"): snap(axis - out1)}
    bias_offset = snap((widest - widths[rows.index(bias)]) / 2)
    local = {"STAIL": axis, "TAIL": axis, "BIAS": snap(bias_offset + MARGIN + 1.5 * bias.width + UNIT_GAP)}
    for (left, right), distance in sides.items():
        local |= {left: snap(axis - distance), right: snap(axis + distance)}

    drawing = Comparator(kit, local, axis)
    y = 0.0
    for band, width in zip(rows, widths):
        drawing.offset = snap((widest - width) / 2)
        if band is loads:
            loads_bottom = y
        y, _ = drawing.band(band, y)
    top = y
    drawing.draw_wells()

    # level shifter right of the columns and beside the loads, where no track
    # of the rows runs out to the columns. Its supplies are joined on its own
    # metal2 tracks, which run out to their columns, and its input and output
    # on metal2 from its columns, at heights free of its own metal2.
    start = snap(widest + 1.5)
    joins = {"VIN": "VIN", "VDDL": "VDDL", "GND": "GND", "ENB": "IN", "RESET": "OUT"}
    crossings = {"IN": 16.0, "OUT": 8.0}
    probe_channel = Channel(0.0, tracks=dict.fromkeys(joins, 0.0))
    drawing.channels.append(probe_channel)
    columns = drawing.column_places(start)
    drawing.channels.remove(probe_channel)
    shifter_x = snap(max(columns.values()) + 2.0)
    shifter_y = snap(loads_bottom + 8.0)
    ports, box = drawing.block(LEVEL_UP, shifter_x, shifter_y)
    link = Channel(0.0)
    for net, port in joins.items():
        _, x, y = ports[port][0]
        if port in crossings:
            y = snap(shifter_y + crossings[port])
            drawing.via2(x, y)
        link.tracks[net] = y
        link.points.append((x, net))
    drawing.channels.append(link)
    drawing.columns(start)
    top = max(top, box[3])

    # ports up to the top edge
    for net in PORTS:
        x = columns.get(net, local.get(net))
        ys = [channel.tracks[net] for channel in drawing.channels if net in channel.tracks]
        drawing.rect(METAL3, x - TRACK / 2, max(ys), x + TRACK / 2, top)

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.finish(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
