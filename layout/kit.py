"""Kit cells and rows of multi-finger devices, shared by the block layouts.

Each block script lists its rows as Bands of Groups and hands them to Drawing."""
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_METAL1_TEXT = (126, 25)
MIM = (36, 0)
NWELL = (31, 0)
POLY_RESISTOR = (128, 0)
THICK_OXIDE = (44, 0)

# wiring pitches in um
TRACK = 0.3
TRACK_PITCH = 0.56
STUB = 0.16
PAD = 0.29
CUT = 0.19
GROUP_GAP = 2.5
COLUMN_PITCH = 0.6
MIN_TRACK = 0.6  # M2.d area
WELL_GAP = 2.0


def snap(value):
    return round(value / 0.005) * 0.005


# kit cells

class Kit:
    """PCell variants made one at a time in KLayout, then handed to gdstk."""

    def __init__(self):
        self.library = db.Library.library_by_name("SG13_dev")
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.made = {}

    def cell(self, device, **params):
        name = "_".join([device, *(f"{key}{value}".replace(".", "p") for key, value in sorted(params.items()))])
        if name not in self.made:
            declaration = self.library.layout().pcell_declaration(device)
            values = {parameter.name: parameter.default for parameter in declaration.get_parameters()} | params
            variant = self.layout.create_cell(device, "SG13_dev", values)
            static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
            static.name = name
            self.made[name] = static
        return name

    def boxes(self, name, layer):
        cell = self.made[name]
        found = []
        shapes = cell.begin_shapes_rec(self.layout.layer(*layer))
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes.next()
        return sorted(found)

    def export(self, library):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pcells.gds"
            options = db.SaveLayoutOptions()
            options.clear_cells()
            for cell in self.made.values():
                options.add_cell(cell.cell_index())
            self.layout.write(str(path), options)
            for cell in gdstk.read_gds(str(path)).cells:
                library.add(cell)
        return {cell.name: cell for cell in library.cells}


# circuit as rows of multi-finger devices

@dataclass
class Group:
    """One PCell. chain lists stripe, gate, stripe, ... nets from left to right."""

    device: str
    width: float
    length: float
    chain: list

    @property
    def fingers(self):
        return (len(self.chain) - 1) // 2


@dataclass
class Resistor:
    low: str
    high: str
    width: float
    length: float


@dataclass
class Gap:
    """Free room, as wide as the group given or of the width given."""

    like: Group = None
    width: float = 0.0


@dataclass
class Band:
    groups: list
    well: str = ""  # nwell net; empty for a substrate row tied to GND
    spacer: float = 0.0
    gap: float = GROUP_GAP
    centred: bool = False  # centred on the widest such band, for the common centroid


def chain(*parts):
    """Joins pieces that share their end stripes: chain(["A", "g", "B"], ["B", "h", "C"])."""
    nets = list(parts[0])
    for part in parts[1:]:
        assert nets[-1] == part[0], (nets[-1], part[0])
        nets += part[1:]
    return nets


def pair(outer, gate, inner):
    """Two fingers that share their inner stripe."""
    return [outer, gate, inner, gate, outer]


def dummy(net):
    return [net, net, net]


def private(net):
    return net.startswith("D_")


# drawing

@dataclass
class Channel:
    """Horizontal Metal2 tracks, one for each net, joined from Metal1 stubs at (x, net)."""

    bottom: float
    points: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    # private nodes are short, so they all share one track, which is put
    # between fl and fr to keep their coupling down
    def plan(self, nets):
        order = [net for net in nets if not private(net)]
        if len(order) < len(nets):
            order.insert(order.index("FR") if "FR" in order else len(order), "")
        for n, net in enumerate(order):
            self.tracks[net] = snap(self.bottom + TRACK_PITCH / 2 + n * TRACK_PITCH)
        for net in nets:
            if private(net):
                self.tracks[net] = self.tracks[""]
        self.tracks.pop("", None)

    @property
    def top(self):
        return snap(self.bottom + len(set(self.tracks.values())) * TRACK_PITCH)


class Drawing:
    """One block: its name, the nets that are ports, and nets joined locally over the rows at a given x."""

    def __init__(self, kit, name, ports, local=None):
        self.kit = kit
        self.ports = ports
        self.local = local or {}
        self.library = gdstk.Library(name)
        self.top = gdstk.Cell(name)
        self.placed = []
        self.blocks = []
        self.channels = []
        self.wells = []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def via2(self, x, y):
        self.rect(VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def cut_array(self, layer, box, size, space, margin):
        """Fills a box with a centred array of square cuts, keeping the margin from its edges; the count."""
        x0, y0, x1, y1 = box
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
        lines = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (lines - 1) * pitch - size) / 2)
        for column in range(columns):
            for line in range(lines):
                x, y = left + column * pitch, bottom + line * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * lines

    # metal3 column up to metal5 through two cuts, inside the column's width
    def drop(self, x, y):
        self.rect(METAL4, x - TRACK / 2, y - 0.5, x + TRACK / 2, y + 0.5)
        for dy in (-0.25, 0.25):
            self.rect(VIA3, x - CUT / 2, y + dy - CUT / 2, x + CUT / 2, y + dy + CUT / 2)
            self.rect(VIA4, x - CUT / 2, y + dy - CUT / 2, x + CUT / 2, y + dy + CUT / 2)

    def stub(self, x, y0, y1):
        self.rect(METAL1, x - STUB / 2, min(y0, y1), x + STUB / 2, max(y0, y1))

    def place(self, name, x, y, rotation=0):
        self.placed.append((name, (snap(x), snap(y)), rotation))

    # one row of devices with its tap below, source and drain tracks under it and gate tracks over it
    def band(self, band, y, measure=False):
        y = snap(y + band.spacer)
        bottom = y
        tap_net = band.well or "GND"
        sizes = []
        for group in band.groups:
            if isinstance(group, Gap) and group.like is None:
                sizes.append((group.width, 0.0))
            elif isinstance(group, Gap):
                active = self.kit.boxes(self.device_cell(group.like), ACTIV)
                sizes.append((max(box[2] for box in active), 0.0))
            elif isinstance(group, Resistor):
                sizes.append((group.length + 0.9, group.width))
            else:
                name = self.device_cell(group)
                active = self.kit.boxes(name, ACTIV)
                sizes.append((max(box[2] for box in active), group.width))
        right = 2.0 + sum(width for width, _ in sizes) + band.gap * (len(sizes) - 1) + 1.5
        if measure:
            return right

        # tap strip along the row, tied from its left end
        strip = snap(right - 1.0)
        tap = self.kit.cell("ntap1" if band.well else "ptap1", w="1u", l=f"{strip:g}u")
        tap_metal = self.kit.boxes(tap, METAL1)[0]
        self.place(tap, 0.5 + strip, y + 0.6, rotation=90)
        tap_top = y + 0.6 + tap_metal[2]
        sd = Channel(snap(y + 0.6 + 1.0 + 0.6))

        points, x = [], 2.0
        for group, (width, _) in zip(band.groups, sizes):
            points.append((group, x))
            x += width + band.gap

        sd_nets, gate_nets = [], []
        for group, x0 in points:
            if isinstance(group, Gap):
                continue
            if isinstance(group, Resistor):
                sd_nets += [group.low, group.high]
            else:
                sd_nets += group.chain[0::2]
                gate_nets += group.chain[1::2]
        sd.plan(list(dict.fromkeys([tap_net, *sd_nets])))
        device_bottom = snap(sd.top + 0.7)
        tallest = max(width for _, width in sizes)
        gate = Channel(snap(device_bottom + tallest + 0.46 + 0.6))
        gate.plan(list(dict.fromkeys(gate_nets)))

        # tap stub
        tap_x = 1.0
        self.stub(tap_x, tap_top - 0.2, sd.tracks[tap_net])
        self.via1(tap_x, sd.tracks[tap_net])
        sd.points.append((tap_x, tap_net))

        for group, x0 in points:
            if isinstance(group, Gap):
                continue
            if isinstance(group, Resistor):
                self.resistor(group, x0, device_bottom, sd)
            else:
                self.device(group, x0, device_bottom, sd, gate)

        top = snap(gate.top + 0.6)
        if band.well:
            self.wells.append([band.well, bottom, top, right])
        self.channels += [sd, gate]
        return top, right

    # abutting wells of one net become one rectangle, because a step in the
    # well edge leaves a notch in the derived nBuLay (NBL.b)
    def draw_wells(self):
        runs = []
        for net, bottom, top, right in self.wells:
            if runs and runs[-1][0] == net and runs[-1][2] == bottom:
                runs[-1][2] = top
                runs[-1][3] = max(runs[-1][3], right)
            else:
                runs.append([net, bottom, top, right])
        for _, bottom, top, right in runs:
            self.rect(NWELL, 0.0, bottom, right, top)

    def device_cell(self, group):
        return self.kit.cell(group.device, w=f"{group.width * group.fingers:g}u", l=f"{group.length:g}u", ng=str(group.fingers))

    def device(self, group, x0, y0, sd, gate):
        name = self.device_cell(group)
        self.place(name, x0, y0)
        stripes = self.kit.boxes(name, METAL1)
        polys = self.kit.boxes(name, GATPOLY)
        active = self.kit.boxes(name, ACTIV)
        right = max(box[2] for box in active)
        assert len(stripes) == group.fingers + 1 and len(polys) == group.fingers, name
        top = y0 + group.width

        for (left, _, right_edge, _), net in zip(stripes, group.chain[0::2]):
            x = x0 + (left + right_edge) / 2
            self.stub(x, sd.tracks[net], y0 + 0.1)
            self.via1(x, sd.tracks[net])
            sd.points.append((x, net))

        for (left, _, right_edge, _), net in zip(polys, group.chain[1::2]):
            x = x0 + (left + right_edge) / 2
            self.rect(GATPOLY, x0 + left, top + 0.1, x0 + right_edge, top + 0.48)
            self.rect(CONT, x - 0.08, top + 0.25, x + 0.08, top + 0.41)
            self.rect(METAL1, x - 0.13, top + 0.2, x + 0.13, top + 0.46)
            self.stub(x, top + 0.2, gate.tracks[net])
            self.via1(x, gate.tracks[net])
            gate.points.append((x, net))

        # thick oxide over the poly that the gate contacts add
        self.rect(THICK_OXIDE, x0 - 0.7, y0 - 0.7, x0 + right + 0.7, top + 0.9)

    def resistor(self, resistor, x0, y0, sd):
        name = self.kit.cell("rhigh", w=f"{resistor.width:g}u", l=f"{resistor.length:g}u")
        body = self.kit.boxes(name, POLY_RESISTOR)[0]
        pads = self.kit.boxes(name, METAL1)
        # turned a quarter left: (x, y) becomes (-y, x), so the body runs along x
        shift_x = x0 + 0.45 + body[3]
        shift_y = y0 - body[0]
        self.place(name, shift_x, shift_y, rotation=90)
        ends = sorted(((shift_x - (pad[1] + pad[3]) / 2, shift_y + pad[0]) for pad in pads))
        for (x, low), net in zip(ends, [resistor.low, resistor.high]):
            self.stub(x, sd.tracks[net], low + 0.1)
            self.via1(x, sd.tracks[net])
            sd.points.append((x, net))

    def spans(self):
        """The channels that each net has tracks in."""
        found = {}
        for channel in self.channels:
            for net in channel.tracks:
                found.setdefault(net, []).append(channel)
        return found

    def column_places(self, start):
        """A column for each net that spans channels and is not joined locally, ports first, right of the rows."""
        spans = self.spans()
        nets = [net for net in spans if len(spans[net]) > 1 and net not in self.local]
        nets = [net for net in self.ports if net in nets] + [net for net in nets if net not in self.ports]
        return {net: snap(start + n * COLUMN_PITCH) for n, net in enumerate(nets)}

    # metal3 columns join each net's tracks, right of the rows except for out1
    def columns(self, start):
        spans = self.spans()
        place = self.column_places(start) | dict(self.local)
        shared = []

        for channel in self.channels:
            for net, y in channel.tracks.items():
                xs = [x for x, named in channel.points if named == net]
                assert xs, net
                if net in place:
                    xs.append(place[net])
                    self.via2(place[net], y)
                elif net in self.ports:
                    self.label(net, METAL2_TEXT, max(xs), y)
                else:
                    assert len(xs) > 1, f"{net} ends in one channel at one point"
                left = min(xs) - 0.2
                self.rect(METAL2, left, y - TRACK / 2, max(max(xs) + 0.2, left + MIN_TRACK), y + TRACK / 2)
                if private(net):
                    shared.append((left, max(max(xs) + 0.2, left + MIN_TRACK), y))

        shared.sort(key=lambda span: (span[2], span[0]))
        for (_, end, y), (start, _, next_y) in zip(shared, shared[1:]):
            assert y != next_y or start - end >= 0.3, f"private tracks meet at {end:.2f}, {y:.2f}"

        for net, x in place.items():
            ys = [channel.tracks[net] for channel in spans[net]]
            self.rect(METAL3, x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)
            if net in self.ports:
                self.label(net, METAL3_TEXT, x, max(ys))

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # a drawn block's GDS placed whole, so that it is drawn once for all its
    # parents; its labels are taken off, so that the parent's LVS sees only the
    # joins that the parent draws, and their points are handed back instead
    def block(self, path, x, y, rotation=0):
        library = gdstk.read_gds(str(path))
        top = library.top_level()
        assert len(top) == 1, f"{path} has {len(top)} top cells"
        cell = top[0]
        turns = round(rotation / 90) % 4
        ports = {}
        for label in cell.labels:
            px, py = label.origin
            for _ in range(turns):
                px, py = -py, px
            ports.setdefault(label.text, []).append(((label.layer, label.texttype), snap(x + px), snap(y + py)))
        cell.remove(*cell.labels)
        self.blocks.append((library, cell, (snap(x), snap(y)), turns * 90))
        box = cell.bounding_box()
        corners = [box[0], (box[1][0], box[0][1]), box[1], (box[0][0], box[1][1])]
        for _ in range(turns):
            corners = [(-cy, cx) for cx, cy in corners]
        left, bottom = min(c[0] for c in corners), min(c[1] for c in corners)
        right, top_edge = max(c[0] for c in corners), max(c[1] for c in corners)
        return ports, (snap(x + left), snap(y + bottom), snap(x + right), snap(y + top_edge))

    def finish(self, path):
        cells = self.kit.export(self.library)
        for name, origin, rotation in self.placed:
            self.top.add(gdstk.Reference(cells[name], origin, rotation=rotation * 3.141592653589793 / 180))
        # kit cells of the same name are the same PCell variant, so one copy stands for all
        names = {cell.name for cell in self.library.cells}
        for library, cell, origin, rotation in self.blocks:
            for sub in library.cells:
                if sub.name not in names:
                    self.library.add(sub)
                    names.add(sub.name)
            self.top.add(gdstk.Reference(cell, origin, rotation=rotation * 3.141592653589793 / 180))
        self.library.add(self.top)
        self.library.write_gds(str(path))


def draw(drawing, rows, output):
    """Rows from the bottom up, centred rows on the widest of them, metal3 columns right of all."""
    y, widest = 0.0, 0.0
    array = [band for band in rows if band.centred]
    if array:
        widest_row = max(drawing.band(band, 0.0, measure=True) for band in array)
        for band in array:
            band.groups.insert(0, Gap(width=snap((widest_row - drawing.band(band, 0.0, measure=True)) / 2)))
    for band in rows:
        y, right = drawing.band(band, y)
        widest = max(widest, right)
    drawing.draw_wells()
    drawing.columns(widest + 1.5)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.finish(output)
    print(f"wrote {output}")
