"""The pass block's layout: the pass device with stage2's diode load among its fingers, and the rhigh divider."""
import sys
from pathlib import Path

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, METAL3_TEXT, METAL4, METAL5,
                 NWELL, THICK_OXIDE, TOP_METAL1, TOP_METAL1_TEXT, TOP_VIA1, VIA1, VIA2, VIA3, VIA4,
                 Drawing, Kit, chain, dummy, pair, snap)

PORTS = ["VIN", "GATE", "VOUT", "FBD", "GND"]

# pass array in um
FINGER = 7.5
LENGTH = 0.4
GATE_GAP = 1.4
VIN_GAP = 5.0
TOP_GAP = 3.5
BUS_MARGIN = 0.5
DRAIN_METAL = 0.72
SLIT = 1.0
TOP_SLIT = 2.0
COLLECTOR = 2.0
VIN_SPINE = 12.0

# cut sizes, spacings and the metal margin kept around each array
VIA = (0.19, 0.29, 0.1)
TOP_VIA = (0.42, 0.42, 0.5)

# divider in um
UNIT_WIDTH = 20.0
UNIT_LENGTH = 220.0
UNIT_PITCH = 21.0
SENSE_INSET = 0.5

# the kit's technology LEF: ohm per square of metal2 to metal5 and per cut of via1 to via4
SHEET = 0.103
CUT_OHMS = 20.0
# the divider's current at tt
DIVIDER = 0.04


def rows():
    """Nine rows of 22 pass fingers, the middle one of 24 with the diode load's two fingers sharing their drain at its centre."""
    fingers = pair("VIN", "GATE", "VOUT")
    plain = chain(dummy("VIN"), *[fingers] * 11, dummy("VIN"))
    middle = chain(dummy("VIN"), *[fingers] * 6, pair("VIN", "GATE", "GATE"), *[fingers] * 6, dummy("VIN"))
    return [plain] * 4 + [middle] + [plain] * 4


def plan(count, y_base):
    """Row bottoms, the gaps between rows with the bus that each holds, and the array's top."""
    bottoms, gaps, y = [], [("GATE", y_base, y_base + GATE_GAP)], y_base + GATE_GAP
    for index in range(count):
        bottoms.append(y)
        y += FINGER
        kind = "VIN" if index % 2 == 0 else "GATE"
        height = TOP_GAP if index == count - 1 else (VIN_GAP if kind == "VIN" else GATE_GAP)
        gaps.append((kind, y, y + height))
        y += height
    return bottoms, gaps, y


def divider():
    """Units from left to right as (low, high) nets, in the order D A B B A B A A B D."""
    top = iter([("FBT", "VOUT"), ("FBT", "FBD"), ("FBT", "VOUT"), ("FBT", "FBD")])
    bottom = iter([("FBB", "FBD"), ("FBB", "GND"), ("FBB", "FBD"), ("FBB", "GND")])
    units = {"A": top, "B": bottom}
    return [("GND", "GND")] + [next(units[half]) for half in "ABBABAAB"] + [("GND", "GND")]


class Block(Drawing):

    def __init__(self, *args):
        super().__init__(*args)
        self.drain_cuts = 0

    def box(self, layer, box):
        self.rect(layer, *box)

    # metal2 to topmetal1 over one box, each cut layer filled
    def plate(self, box, top_box=None):
        counts = {}
        for layer in (METAL2, METAL3, METAL4, METAL5):
            self.box(layer, box)
        for layer in (VIA2, VIA3, VIA4):
            counts[layer] = self.cut_array(layer, box, *VIA)
        top_box = top_box or box
        counts[TOP_VIA1] = self.cut_array(TOP_VIA1, top_box, *TOP_VIA)
        self.box(TOP_METAL1, top_box)
        return counts

    def pass_array(self, x_centre, y_base):
        """Rows from the bottom up. Even rows have their gates below and VIN above, odd rows the reverse."""
        chains = rows()
        cells = [self.kit.cell("pmosHV", w=f"{FINGER * ((len(nets) - 1) // 2):g}u", l=f"{LENGTH:g}u",
                               ng=str((len(nets) - 1) // 2)) for nets in chains]
        widths = [max(box[2] for box in self.kit.boxes(name, ACTIV)) for name in cells]
        left = snap(x_centre - max(widths) / 2)
        right = snap(x_centre + max(widths) / 2)
        bottoms, gaps, top = plan(len(chains), y_base)

        for row, (nets, name, width, bottom) in enumerate(zip(chains, cells, widths, bottoms)):
            x0 = snap(x_centre - width / 2)
            self.place(name, x0, bottom)
            stripes = [(x0 + (box[0] + box[2]) / 2) for box in self.kit.boxes(name, METAL1)]
            gates = [(x0 + box[0], x0 + box[2]) for box in self.kit.boxes(name, GATPOLY)]
            assert len(stripes) == len(nets[0::2]) and len(gates) == len(nets[1::2]), name
            gate_below = row % 2 == 0
            ceiling = bottom + FINGER
            gate_edge, vin_edge = (bottom, ceiling) if gate_below else (ceiling, bottom)
            toward_gate = -1 if gate_below else 1

            # source stripes out to the VIN bus, the diode's drain out to the gate bus
            for x, net in zip(stripes, nets[0::2]):
                if net == "VIN":
                    self.stripe(x, vin_edge, vin_edge - toward_gate * BUS_MARGIN)
                elif net == "GATE":
                    self.stripe(x, gate_edge, gate_edge + toward_gate * 0.2)
                else:
                    self.drain(x, bottom)

            # gate contacts on the gate bus side, dummy gates on the VIN side
            for (x0_gate, x1_gate), net in zip(gates, nets[1::2]):
                edge, sign = (gate_edge, toward_gate) if net == "GATE" else (vin_edge, -toward_gate)
                self.gate_contact(x0_gate, x1_gate, edge, sign)
                if net == "VIN":
                    x = (x0_gate + x1_gate) / 2
                    self.box(METAL1, sorted_box(x - 0.47, edge + sign * 0.2, x + 0.47, edge + sign * BUS_MARGIN))

        # buses, spines and taps
        gate_spine = (left - 3.0, left - 2.0)
        vin_spine = (right + 2.0, right + 2.0 + VIN_SPINE)
        gate_span, vin_span = [], []
        for kind, low, high in gaps:
            if kind == "GATE":
                self.rect(METAL1, gate_spine[0], low + 0.2, right + 0.3, high - 0.2)
                gate_span += [low + 0.2, high - 0.2]
            else:
                self.rect(METAL1, left - 1.0, low + BUS_MARGIN, vin_spine[1], high - BUS_MARGIN)
                vin_span += [low + BUS_MARGIN, high - BUS_MARGIN]
                middle = (low + high) / 2
                length = snap(right - left + 1.0)
                tap = self.kit.cell("ntap1", w="1u", l=f"{length:g}u")
                self.place(tap, left - 0.5 + length, middle - 0.5, rotation=90)
        self.rect(METAL1, gate_spine[0], min(gate_span), gate_spine[1], max(gate_span))
        self.rect(METAL1, vin_spine[0], min(vin_span), vin_spine[1], max(vin_span))
        self.label("GATE", METAL1_TEXT, sum(gate_spine) / 2, (min(gate_span) + max(gate_span)) / 2)
        self.label("VIN", METAL1_TEXT, sum(vin_spine) / 2, (min(vin_span) + max(vin_span)) / 2)
        self.rect(NWELL, left - 1.5, y_base, right + 1.5, top)
        self.rect(THICK_OXIDE, left - 1.5, y_base, right + 1.5, top)

        # VOUT plates, split over the VIN buses because metal wider than 30 um needs slits
        slits = [(low + high) / 2 for kind, low, high in gaps[1:-1] if kind == "VIN"]
        edges = [y_base + 0.2, *slits, top - 0.2]
        x0, x1 = left - 0.3, right + 0.3
        collector = (x1, edges[0], x1 + COLLECTOR, edges[-1])
        counts = {}
        for index, (low, high) in enumerate(zip(edges, edges[1:])):
            inner_low = low + (SLIT / 2 if index else 0)
            inner_high = high - (SLIT / 2 if index < len(edges) - 2 else 0)
            top_low = low + (TOP_SLIT / 2 if index else 0)
            top_high = high - (TOP_SLIT / 2 if index < len(edges) - 2 else 0)
            for layer, count in self.plate((x0, inner_low, x1, inner_high), (x0, top_low, x1, top_high)).items():
                counts[layer] = counts.get(layer, 0) + count

        # The level above takes VOUT along the collector's whole outer edge. The
        # divider is not joined to it here, but at the level above's VOUT pin.
        self.box(TOP_METAL1, collector)
        self.label("VOUT", TOP_METAL1_TEXT, (collector[0] + collector[2]) / 2, (collector[1] + collector[3]) / 2)
        counts[VIA1] = self.drain_cuts
        return vin_spine, counts

    def stripe(self, x, y0, y1):
        self.rect(METAL1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))

    # Two columns of via1 on a widened drain stripe. They stand 0.32 um apart, which
    # leaves no cut with three neighbours within 0.311 um and keeps 0.22 um spacing legal.
    def drain(self, x, bottom):
        half = DRAIN_METAL / 2
        self.rect(METAL1, x - half, bottom + 0.05, x + half, bottom + FINGER - 0.05)
        for column in (x - half + 0.01, x + half - 0.01 - 0.19):
            self.drain_cuts += self.cut_array(VIA1, (column, bottom + 0.05, column + 0.19, bottom + FINGER - 0.05), 0.19, 0.22, 0.05)

    def gate_contact(self, x0, x1, edge, sign):
        x = (x0 + x1) / 2
        self.box(GATPOLY, sorted_box(x0, edge, x1, edge + sign * 0.48))
        self.box(CONT, sorted_box(x - 0.08, edge + sign * 0.25, x + 0.08, edge + sign * 0.41))
        self.box(METAL1, sorted_box(x - 0.13, edge + sign * 0.2, x + 0.13, edge + sign * 0.46))

    def divider(self, x_base, y_base):
        """Units standing side by side, pads at both ends joined over metal2 tracks above and below."""
        name = self.kit.cell("rhigh", w=f"{UNIT_WIDTH:g}u", l=f"{UNIT_LENGTH:g}u")
        units = divider()
        right = x_base + (len(units) - 1) * UNIT_PITCH + UNIT_WIDTH
        low_pad = y_base - 0.28
        high_pad = y_base + UNIT_LENGTH + 0.28
        below = {"FBT": y_base - 2.0, "FBB": y_base - 2.8}
        above = {"FBD": high_pad + 1.3}
        ground_low = y_base - 4.5
        ground_high = high_pad + 3.3
        points, sensed, feeds = {}, [], []

        for n, (low, high) in enumerate(units):
            x0 = x_base + n * UNIT_PITCH
            self.place(name, x0, y_base)
            x = x0 + UNIT_WIDTH / 2
            for net, pad, tracks, ground in ((low, low_pad, below, ground_low), (high, high_pad, above, ground_high)):
                if net == "VOUT":
                    sensed.append(x0)
                    continue
                end = ground if net == "GND" else tracks[net]
                self.rect(METAL1, x - 0.15, min(pad, end), x + 0.15, max(pad, end))
                if net != "GND":
                    self.via1(x, end)
                    points.setdefault(net, []).append(x)
                if net == "FBD":
                    feeds.append((x, 1 if low == "FBT" else -1))

        # the divider's tracks on metal2
        for net, xs in points.items():
            y = {**below, **above}[net]
            self.rect(METAL2, min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

        # FBD is read from its own line, which joins the track where the track
        # carries no current, between a unit that feeds it and one that draws
        # on it, so the drop along the track stays out of the reading.
        feeds.sort()
        flow = 0
        for (x, sign), (next_x, _) in zip(feeds, feeds[1:]):
            flow += sign
            if flow == 0:
                tap = (x + next_x) / 2
                break
        line = above["FBD"] + 0.8
        self.rect(METAL2, tap - 0.15, above["FBD"], tap + 0.15, line)
        self.rect(METAL2, tap - 0.15, line - 0.15, max(points["FBD"]) + 0.25, line + 0.15)
        self.label("FBD", METAL2_TEXT, max(points["FBD"]), line)

        # The vout ends take the divider's current through cut arrays along
        # their pads, below the fbd track, onto a metal3 strap that leaves by
        # the top edge. The level above joins it to VOUT at its pin only.
        strap = (min(sensed) + SENSE_INSET, high_pad - 0.13, max(sensed) + UNIT_WIDTH - SENSE_INSET, ground_high + 0.42)
        middle = (strap[0] + strap[2]) / 2
        self.box(METAL3, strap)
        self.label("VOUT", METAL3_TEXT, middle, strap[3] - 0.1)
        ends = []
        for x0 in sensed:
            box = (x0 + SENSE_INSET, high_pad - 0.13, x0 + UNIT_WIDTH - SENSE_INSET, high_pad + 0.77)
            self.box(METAL1, box)
            self.box(METAL2, box)
            cuts = [self.cut_array(layer, box, *VIA) for layer in (VIA1, VIA2)]
            distance = abs(x0 + UNIT_WIDTH / 2 - middle)
            ends.append((distance, cuts, SHEET * distance / (strap[3] - strap[1]) + sum(CUT_OHMS / count for count in cuts)))

        # substrate ties above and below, joined at the right
        length = snap(right - x_base + 2.0)
        tie = self.kit.cell("ptap1", w="1u", l=f"{length:g}u")
        for y in (ground_low, ground_high):
            self.place(tie, x_base - 1.0 + length, y - 0.5, rotation=90)
            self.rect(METAL1, x_base - 1.0, y - 0.42, x_base - 1.0 + length, y + 0.42)
        self.rect(METAL1, right + 0.2, ground_low - 0.42, right + 1.0, ground_high + 0.42)
        self.label("GND", METAL1_TEXT, right + 0.6, (ground_low + ground_high) / 2)
        return strap, ends


def sorted_box(x0, y0, x1, y1):
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pass.gds")
    block = Block(Kit(), "pass", PORTS)

    # array's top level with the divider's upper substrate tie
    divider_base = 5.0
    height = plan(len(rows()), 0.0)[2]
    vin_spine, counts = block.pass_array(22.0, divider_base + UNIT_LENGTH + 4.0 - height)
    strap, ends = block.divider(vin_spine[1] + 5.0, divider_base)

    output.parent.mkdir(parents=True, exist_ok=True)
    block.finish(output)
    print(f"wrote {output}")
    print("VOUT cuts: " + ", ".join(f"{layer[0]}/{layer[1]} {count}" for layer, count in counts.items()))

    # the vout ends share the divider's current, and the divider sees the mean of their drops
    print(f"VOUT sense strap, {strap[2] - strap[0]:.1f} um by {strap[3] - strap[1]:.2f} um,"
          " from its middle to the divider's vout ends:")
    for distance, (via1, via2), ohms in ends:
        print(f"  {distance:.1f} um, {via2} via2 and {via1} via1, {ohms * 1e3:.0f} mohm")
    ohms = sum(ohms for _, _, ohms in ends) / len(ends) ** 2
    print(f"  as one path at the whole current {ohms * 1e3:.0f} mohm, {ohms * DIVIDER * 1e3:.1f} uV at {DIVIDER * 1e3:g} uA")


if __name__ == "__main__":
    main()
