"""Stage2's layout: its rows of devices, Rz and Cz, drawn with the shared kit-cell code of layout/kit.py."""
import sys
from pathlib import Path

from kit import (COLUMN_PITCH, CUT, METAL1, METAL2, METAL3, METAL3_TEXT, METAL5, MIM, TOP_METAL1, TOP_VIA1,
                 TRACK, VIA1, VIA2, WELL_GAP,
                 Band, Drawing, Group, Kit, Resistor, chain, draw, dummy, pair, snap)

PORTS = ["VIN", "GND", "OUT1", "GATE", "IBOUT", "RUN", "VREP", "VOUT"]

# out1 and the joins between rz units stay at the left-hand end of the rows,
# away from the columns, because out1 sets the loop's non-dominant pole
LEFT = {"OUT1": 1.6, "RZB": 1.6}

# every other net between rows gets a column just right of the device rows,
# so its tracks do not run out along the rz rows
COLUMNS = ["GND", "VIN", "RUN", "IBOUT", "GATE", "VREP", "X", "SNS", "VPARK", "LS", "LIM", "PARK", "CLS", "CLD"]

STRAP = 2.0


class Stage2(Drawing):
    """The kit's drawing, with wide metal for the release sink and Cz beside the rows."""

    def __init__(self, kit, sink, heavy, capacitor):
        super().__init__(kit, "stage2", PORTS)
        self.sink = sink
        self.heavy = heavy
        self.capacitor = capacitor
        self.origins = {}
        self.rows = []

    def band(self, band, y, measure=False):
        result = super().band(band, y, measure)
        if not measure:
            self.rows.append((band, result[0]))
        return result

    def device(self, group, x0, y0, sd, gate):
        super().device(group, x0, y0, sd, gate)
        self.origins[id(group)] = (x0, y0)

        # the common source's stripes carry about 0.22 mA at the limit, so
        # their metal1 is widened from the track to near the stripe's top
        if any(group is one for one in self.heavy):
            for (left, _, right, _), net in zip(self.kit.boxes(self.device_cell(group), METAL1), group.chain[0::2]):
                x = x0 + (left + right) / 2
                self.rect(METAL1, x - 0.2, sd.tracks[net] - 0.145, x + 0.2, y0 + group.width - 0.3)

    # metal2 over every stripe, a via1 every 0.5 um along it, so no stripe
    # carries its current lengthwise on its 0.16 um of metal1
    def strapped_stripes(self, group, width):
        x0, y0 = self.origins[id(group)]
        stripes = []
        for (left, _, right, _), net in zip(self.kit.boxes(self.device_cell(group), METAL1), group.chain[0::2]):
            x = x0 + (left + right) / 2
            self.rect(METAL1, x - 0.145, y0 + 0.3, x + 0.145, y0 + group.width - 0.3)
            self.rect(METAL2, x - width / 2, y0 + 0.3, x + width / 2, y0 + group.width - 0.3)
            y = y0 + 0.45
            while y < y0 + group.width - 0.4:
                self.rect(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
                y += 0.5
            stripes.append((x, net))
        return stripes

    def strap(self, stripes, net, y, left, right):
        self.rect(METAL3, left, y - STRAP / 2, right, y + STRAP / 2)
        for x, named in stripes:
            if named == net:
                for dy in (-0.5, 0.0, 0.5):
                    self.rect(VIA2, x - CUT / 2, y + dy - CUT / 2, x + CUT / 2, y + dy + CUT / 2)

    # release sink, up to 0.6 mA from vout, on straps of 2 um metal3 that
    # leave at the top edge as its own vout and gnd pins
    def draw_sink(self):
        mirror, enable = self.sink
        drains = self.strapped_stripes(mirror, 0.3)
        switches = self.strapped_stripes(enable, 0.5)
        stripes = drains + switches
        y0 = self.origins[id(mirror)][1]
        mirror_left, mirror_right = drains[0][0] - 0.5, drains[-1][0] + 0.5
        enable_left, enable_right = switches[0][0] - 0.5, switches[-1][0] + 0.5
        low, high = y0 + 2.0, y0 + mirror.width - 2.0
        self.strap(stripes, "SKS", low, mirror_left, enable_right)
        self.strap(stripes, "VOUT", high, mirror_left, mirror_right)
        self.strap(stripes, "GND", high, enable_left, enable_right)

        top = self.rows[-1][1]
        for net, left, right in [("VOUT", mirror_left, mirror_right), ("GND", enable_left, enable_right)]:
            middle = snap((left + right) / 2)
            self.rect(METAL3, middle - STRAP / 2, high, middle + STRAP / 2, top)
            self.label(net, METAL3_TEXT, middle, top - 0.5)

    # cz right of the columns and above the rz rows, its top plate to the cz
    # column through topvia1 and its bottom plate to the gnd column
    def draw_capacitor(self):
        cell, x, cz_column, gnd_column = self.capacitor
        y = max(top for band, top in self.rows if isinstance(band.groups[0], Resistor)) + 2.0
        side = max(box[3] for box in self.kit.boxes(cell, MIM))
        self.place(cell, x, y)

        ground = y + 8.0
        self.drop(gnd_column, ground)
        self.rect(METAL5, gnd_column - TRACK / 2, ground - 1.0, x, ground + 1.0)

        track = next(channel.tracks["CZ"] for channel in self.channels if "CZ" in channel.tracks)
        top = y + side - 8.0
        self.rect(METAL3, cz_column - TRACK / 2, track, cz_column + TRACK / 2, top + 0.5)
        self.drop(cz_column, top)
        self.rect(METAL5, cz_column - TRACK / 2, top - 0.8, cz_column + 1.6, top + 0.8)
        self.rect(TOP_VIA1, cz_column + 0.8 - 0.21, top - 0.21, cz_column + 0.8 + 0.21, top + 0.21)
        self.rect(TOP_METAL1, cz_column - 0.1, top - 1.5, x + 2.0, top + 1.5)

    def finish(self, path):
        self.draw_sink()
        self.draw_capacitor()
        super().finish(path)


def bands():
    # one finger for each device up to 10 um, as in the schematic, because the
    # models treat a finger's width on its own: four 2 um fingers of the common
    # source gave 10 % more current than its 8 um finger at tt and 21 % at slow
    def nmos(width, length, nets):
        return Group("nmosHV", width, length, nets)

    def pmos(width, length, nets):
        return Group("pmosHV", width, length, nets)

    # common source between its vrep replica and its sense copy, then the
    # limit's copy and the park replica
    source = nmos(8.0, 1.0, ["X", "OUT1", "GND"])
    common = [nmos(4.0, 1.0, chain(dummy("GND"), ["GND", "VREP", "VREP"])), source,
              nmos(4.0, 1.0, ["SNS", "OUT1", "GND"]), nmos(2.0, 1.0, chain(["LS", "OUT1", "GND"], dummy("GND"))),
              nmos(1.0, 2.5, ["GND", "VPARK", "VPARK"])]

    # vin mirror outputs on ibout beside their reference, the limit's 55 uA first
    bank = [pmos(10.0, 2.0, chain(dummy("VIN"), *[pair("VIN", "IBOUT", "LS")] * 5, ["VIN", "IBOUT", "LS"])),
            pmos(9.5, 2.0, pair("VIN", "IBOUT", "VREP")), pmos(9.0, 2.0, pair("VIN", "IBOUT", "GATE")),
            pmos(4.0, 2.0, ["IBOUT", "IBOUT", "VIN"]), pmos(5.45, 2.0, pair("VIN", "IBOUT", "VPARK")),
            pmos(4.5, 2.0, ["VIN", "IBOUT", "SNS"]), pmos(1.0, 2.0, chain(["LIM", "IBOUT", "VIN"], dummy("VIN"))),
            pmos(1.0, 0.4, ["PARK", "RUN", "VIN", "LIM", "PARK"])]

    mirror = nmos(10.0, 1.0, chain(*[pair("SKS", "SNS", "VOUT")] * 10))
    enable = nmos(10.0, 0.45, ["GND", "RUN", "SKS", "RUN", "GND"])
    switch = nmos(10.0, 0.45, ["GATE", "RUN", "X", "RUN", "GATE"])

    rows = [
        Band([nmos(2.0, 0.45, ["RZC", "RUN", "CZ", "PARK", "VPARK"]), nmos(4.0, 0.45, ["CLD", "RUN", "CLS"]),
              nmos(1.0, 2.0, ["LIM", "CLS", "GND", "CLS", "CLS"]),
              nmos(1.0, 0.45, ["PARK", "RUN", "PN"]), nmos(1.0, 0.45, ["PN", "LIM", "GND"])]),
        Band([Resistor("RZB", "RZC", 1.0, 289.0)]),
        Band([Resistor("RZB", "RZA", 1.0, 289.0)]),
        Band([Resistor("OUT1", "RZA", 1.0, 289.0)]),
        Band(common, gap=1.0),

        # the clamp on its own well at out1
        Band([pmos(2.0, 0.5, ["OUT1", "LS", "CLD"])], well="OUT1", spacer=WELL_GAP),
        Band(bank, well="VIN", spacer=WELL_GAP, gap=1.0),
        Band([nmos(0.5, 1.0, ["GND", "SNS", "SNS"]), mirror, enable, switch], spacer=WELL_GAP),
    ]
    return rows, (mirror, enable), (source, switch)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stage2.gds")
    kit = Kit()
    rows, sink, heavy = bands()

    # columns start right of the widest device row, cz right of them
    probe = Drawing(kit, "probe", PORTS)
    devices = max(probe.band(band, 0.0, measure=True) for band in rows
                  if not any(isinstance(group, Resistor) for group in band.groups))
    place = {net: snap(devices + 1.5 + n * COLUMN_PITCH) for n, net in enumerate(COLUMNS)}
    cz_column = snap(devices + 1.5 + len(COLUMNS) * COLUMN_PITCH + 1.0)
    capacitor = (kit.cell("cmim", w="71.6u", l="71.6u"), snap(cz_column + 6.0), cz_column, place["GND"])

    drawing = Stage2(kit, sink, heavy, capacitor)
    drawing.local = LEFT | place | {"CZ": cz_column}
    draw(drawing, rows, output)


if __name__ == "__main__":
    main()
