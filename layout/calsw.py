"""calsw's layout: its gates in rows of nmos over pmos, the switches, the blanking rc and the two level shifters, drawn with the shared kit-cell code of layout/kit.py."""
import sys
from pathlib import Path

from kit import (ACTIV, METAL1, METAL2, METAL3, METAL3_TEXT, METAL5, TOP_METAL1, TOP_VIA1,
                 TRACK, TRACK_PITCH, WELL_GAP, Band, Drawing, Gap, Group, Kit, draw, snap)

PORTS = ["VIN", "VDDL", "GND", "CAL", "CLK", "VALID", "GATE", "FBD", "FBA", "REF", "OUT1", "VREP", "RUN"]

LEVEL_UP = Path("build/layout/level_up.gds")

# Every port leaves by the top edge on metal3: the switch nodes right of the
# switch row, VIN and GND from the left-hand columns, the logic ports and VDDL
# from the columns between the reset gates and the clock shifter, and RUN from
# the right-hand column. The switch nodes stand 1.2 um apart to keep OUT1's
# coupling to VREP down.
STUBS = ["VREP", "OUT1", "FBD", "FBA", "REF", "GATE"]
STUB_PITCH = 1.2

# the switch drives join the switch and hold rows from the left, so that none
# crosses the switch nodes
LEFT = ["HOLDN", "RSTG", "DUMG", "REFG", "FBDG", "GND", "VIN"]
MIDDLE = ["CALH", "CALB", "VDDL", "CAL", "CLK", "VALID"]
TO_TOP = ["GND", "VIN", "VDDL", "CAL", "CLK", "VALID", "RUN"]
assert sorted(STUBS + TO_TOP) == sorted(PORTS)

# other nets between rows get a column beside their own devices, because the
# delay and blanking nodes are weakly driven
NEAR = ["BLANK1", "CLKB", "CLKN", "BLANK2", "CLKDB", "VX", "REF1", "REFL", "FBD1", "FBDL", "FBD3"]

# blanking resistor, 20 units of 26 um in series, which LVS merges into the
# schematic's one 520 um rhigh
UNITS = 20
UNIT_LENGTH = 26.0
UNIT_PITCH = 2.0
RESISTOR_BASE = 2.5
CAPACITOR = 12.0

# channels of metal2 tracks, each listed from the bottom: the lower one over
# the units, the upper one over the gates
LOWER = ["BLANK1", "CLKB", "CLKN", "VDDL", "GND", "VIN"]
UPPER = ["VIN", "GND", "VDDL", "CAL", "CALH", "CALB"]

# The clock shifter sits beside the reset gates and joins the lower channel,
# so that clkb rises well before VALID falls. The cal shifter joins the upper.
CLOCK_SHIFTER = {"IN": "CLKN", "OUT": "CLKB", "VIN": "VIN", "VDDL": "VDDL", "GND": "GND"}
CAL_SHIFTER = {"IN": "CAL", "OUT": "CALH", "OUTB": "CALB", "VIN": "VIN", "VDDL": "VDDL", "GND": "GND"}
SHIFTER_TOP = 37.88
SHIFTER_WIDTH = 19.51


def nmos(width, length, nets):
    return Group("nmosHV", width, length, nets)


def pmos(width, length, nets):
    return Group("pmosHV", width, length, nets)


# Each gate's nmos and pmos are placed one above the other. Series devices
# whose middle node has no other use are drawn apart, one finger each as the
# schematic has them, and joined on a track.

def reset_gates():
    return [
        ([nmos(0.5, 0.45, ["DUMG", "RSTG", "GND"])], [pmos(1.0, 0.4, ["DUMG", "RSTG", "VIN"])]),
        ([nmos(1.0, 0.45, ["RSTG", "CLKDB", "GND", "VX", "RSTG", "CALB", "GND"])],
         [pmos(3.0, 0.4, ["RSTG", "CLKDB", "RSTB"]), pmos(3.0, 0.4, ["RSTB", "VX", "RSTA"]),
          pmos(3.0, 0.4, ["RSTA", "CALB", "VIN"])]),
        ([nmos(0.5, 0.45, ["VX", "VALID", "GND", "CLKB", "VX"])],
         [pmos(2.0, 0.4, ["VX", "CLKB", "VXA"]), pmos(2.0, 0.4, ["VXA", "VALID", "VIN"])]),
        ([nmos(0.5, 0.45, ["BLANK2", "BLANK1", "GND", "BLANK2", "CLKDB"])],
         [pmos(1.0, 0.4, ["BLANK2", "BLANK1", "VIN", "BLANK2", "CLKDB"])]),
        ([nmos(2.0, 0.45, ["GND", "CAL", "GMID"]), nmos(2.0, 0.45, ["GMID", "CLK", "CLKN"])], []),
    ]


# the ref and fbd enables with their delays, in a ring where only the strongly
# driven refg takes the long way round
def sequence_gates():
    return [
        ([nmos(2.0, 0.45, ["HOLDN", "CALH", "GND"])], [pmos(2.0, 0.4, ["HOLDN", "CALH", "VIN"])]),
        ([nmos(2.0, 0.45, ["RUN", "CALH", "GND", "FBD3", "RUN"])],
         [pmos(4.0, 0.4, ["VIN", "CALH", "RUNP"]), pmos(4.0, 0.4, ["RUNP", "FBD3", "RUN"])]),
        ([nmos(0.5, 0.45, ["FBD3", "FBDL", "GND"])], [pmos(1.0, 0.4, ["FBD3", "FBDL", "VIN"])]),
        ([nmos(2.0, 0.45, ["REFG", "CALB", "GND", "FBDL", "REFG"])],
         [pmos(4.0, 0.4, ["VIN", "CALB", "REFP"]), pmos(4.0, 0.4, ["REFP", "FBDL", "REFG"])]),
        ([nmos(0.5, 8.0, ["FBDL", "FBD1", "GND", "FBDG", "FBD1"])], [pmos(0.5, 8.0, ["FBDL", "FBD1", "VIN", "FBDG", "FBD1"])]),
        ([nmos(2.0, 0.45, ["FBDG", "REFL", "GND", "CALH", "FBDG"])],
         [pmos(4.0, 0.4, ["FBDG", "REFL", "FBDP"]), pmos(4.0, 0.4, ["FBDP", "CALH", "VIN"])]),
        ([nmos(0.5, 8.0, ["REFL", "REF1", "GND", "REFG", "REF1"])], [pmos(0.5, 8.0, ["REFL", "REF1", "VIN", "REFG", "REF1"])]),
    ]


# a gap between gates is at least this wide, so that their thick oxide either
# merges or clears TGO.e
SPREAD = 0.5


def aligned(drawing, gates, gap):
    """Groups of the nmos and the pmos row, with gaps that start each gate at the same x in both."""
    def width(group):
        return max(box[2] for box in drawing.kit.boxes(drawing.device_cell(group), ACTIV))

    rows, ends, starts = ([], []), [2.0, 2.0], []
    for gate in gates:
        target = max(ends)
        while any(0 < target - end < 2 * gap + SPREAD for end in ends):
            target += gap
        starts.append(target)
        for side, groups in enumerate(gate):
            if not groups:
                continue
            if target > ends[side]:
                rows[side].append(Gap(width=snap(target - ends[side] - gap)))
                ends[side] = target
            for group in groups:
                rows[side].append(group)
                ends[side] = snap(ends[side] + width(group) + gap)
    return rows, starts


def bands(drawing):
    gap = 1.0
    (reset_n, reset_p), starts = aligned(drawing, reset_gates(), gap)
    (sequence_n, sequence_p), _ = aligned(drawing, sequence_gates(), gap)

    # the clock gate's pmos on its own well at vddl, under its nmos
    clock_gate = Band([Gap(width=snap(starts[-1] - 2.0 - gap)), pmos(2.0, 0.4, ["VDDL", "CLK", "CLKN", "CAL", "VDDL"])],
                      well="VDDL")

    hold = Band([pmos(10.0, 0.4, ["VIN", "HOLDN", "GATE", "HOLDN", "VIN"])], well="VIN")

    # the reset switch beside its dummy, which shares its out1 side
    switches = Band([nmos(5.0, 0.45, ["REF", "REFG", "FBA", "FBDG", "FBD", "FBDG", "FBA", "REFG", "REF"]),
                     nmos(0.7, 0.45, ["OUT1", "DUMG", "OUT1"]), nmos(1.0, 0.45, ["OUT1", "RSTG", "VREP"])],
                    spacer=WELL_GAP, gap=gap)
    return [clock_gate,
            Band(reset_n, spacer=WELL_GAP, gap=gap), Band(reset_p, well="VIN", spacer=WELL_GAP, gap=gap),
            Band(sequence_n, spacer=WELL_GAP, gap=gap), Band(sequence_p, well="VIN", spacer=WELL_GAP, gap=gap),
            hold, switches]


class Calsw(Drawing):
    """The kit's drawing, with the blanking rc below the rows and the level shifters above them."""

    def __init__(self, kit, plan):
        super().__init__(kit, "calsw", [])
        self.plan = plan

    def track_span(self, net):
        ys = [channel.tracks[net] for channel in self.channels if net in channel.tracks]
        return min(ys), max(ys)

    def extent(self, net):
        low, high = self.track_span(net)
        ys = [low, high, *self.plan["reach"].get(net, [])]
        return min(ys), max(ys)

    # columns of the nets in NEAR go to the free place nearest the middle of their points
    def columns(self, start):
        spans = {}
        for channel in self.channels:
            for net in channel.tracks:
                spans[net] = spans.get(net, 0) + 1
        loose = [net for net, count in spans.items() if count > 1 and net not in self.local and net not in NEAR]
        assert not loose, f"no column for {loose}"

        taken = [(x, *self.extent(net)) for net, x in self.local.items()] + self.plan["risers"]
        for net in NEAR:
            low, high = self.extent(net)
            xs = sorted(x for channel in self.channels for x, named in channel.points if named == net)
            middle = xs[len(xs) // 2]
            for step in sorted(range(-200, 200), key=abs):
                x = snap(middle + step * 0.3)
                if all(abs(x - other) >= 0.6 or high + 0.6 < bottom or low - 0.6 > top for other, bottom, top in taken):
                    break
            else:
                raise ValueError(f"no room for a column of {net}")
            self.local[net] = x
            taken.append((x, low, high))
        super().columns(start)

    def via2_on(self, x, y):
        self.rect(METAL2, x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2)
        self.rect(METAL3, x - TRACK / 2, y - 0.3, x + TRACK / 2, y + 0.3)
        self.via2(x, y)

    def riser(self, x, y0, y1):
        self.rect(METAL3, x - TRACK / 2, min(y0, y1) - 0.2, x + TRACK / 2, max(y0, y1) + 0.2)

    # metal2 track across a channel, with a via2 at each metal3 riser on it
    def channel_track(self, y, risers, ends=()):
        xs = [*risers, *ends]
        self.rect(METAL2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        for x in risers:
            self.via2(x, y)

    def draw_strip(self):
        plan = self.plan
        tracks = plan["lower"]
        ground = self.local["GND"]

        # substrate tie along the bottom, to the gnd column at the left
        left = plan["units"]
        length = snap(UNITS * UNIT_PITCH + 1.0)
        tie = self.kit.cell("ptap1", w="1u", l=f"{length:g}u")
        self.place(tie, left - 1.0 + length, 0.0, rotation=90)
        self.via1(left - 0.5, 0.5)
        self.rect(METAL2, ground - 0.3, 0.35, left - 0.2, 0.65)
        self.via2(ground, 0.5)
        self.riser(ground, 0.5, self.track_span("GND")[0])

        # units joined at alternate ends, so both ends of the chain are at the top
        name = self.kit.cell("rhigh", w="1u", l=f"{UNIT_LENGTH:g}u")
        pads = self.kit.boxes(name, METAL1)
        low_pad, high_pad = pads[0], pads[-1]
        xs = [snap(left + n * UNIT_PITCH) for n in range(UNITS)]
        for n, x in enumerate(xs):
            self.place(name, x, RESISTOR_BASE)
            if n + 1 < UNITS:
                pad = low_pad if n % 2 == 0 else high_pad
                self.rect(METAL1, x + pad[0], RESISTOR_BASE + pad[1], xs[n + 1] + pad[2], RESISTOR_BASE + pad[3])
        for x, net in ((xs[0], "BLANK1"), (xs[-1], "CLKB")):
            middle = x + (high_pad[0] + high_pad[2]) / 2
            self.stub(middle, RESISTOR_BASE + high_pad[1], tracks[net])
            self.via1(middle, tracks[net])
            plan["lower_ends"][net].append(middle)

        # capacitor left of the units, its bottom plate to the gnd column, its top
        # plate to blank1 through topmetal1 and an island of metal5
        cell = self.kit.cell("cmim", w=f"{CAPACITOR:g}u", l=f"{CAPACITOR:g}u")
        x, y = plan["capacitor"]
        self.place(cell, x, y)
        bottom = y + 3.0
        self.drop(ground, bottom)
        self.rect(METAL5, ground - TRACK / 2, bottom - 1.0, x, bottom + 1.0)
        riser = plan["capacitor_riser"]
        plate = y + CAPACITOR - 3.0
        self.drop(riser, plate)
        self.rect(METAL5, riser - TRACK / 2, plate - 0.8, riser + 1.6, plate + 0.8)
        self.rect(TOP_VIA1, riser + 0.8 - 0.21, plate - 0.21, riser + 0.8 + 0.21, plate + 0.21)
        self.rect(TOP_METAL1, x + CAPACITOR - 2.0, plate - 1.5, riser + 1.7, plate + 1.5)
        self.riser(riser, plate - 0.5, tracks["BLANK1"])
        plan["lower_points"]["BLANK1"].append(riser)

    def draw_shifters(self):
        plan = self.plan
        for nets, (x, y), key in plan["shifters"]:
            tracks = plan[key]
            ports, _ = self.block(LEVEL_UP, x, y)
            for port, net in nets.items():
                layer, px, py = ports[port][0]
                # supplies are on metal2 tracks inside the shifter, so each gets a
                # via2 a little left of its label, clear of the via1 under it
                if layer[0] == METAL2[0]:
                    px = snap(px - 0.5)
                    self.via2_on(px, py)
                self.riser(px, py, tracks[net])
                plan[key + "_points"][net].append(px)

    def finish(self, path):
        plan = self.plan
        top = plan["top"]
        self.draw_strip()
        self.draw_shifters()

        # channel tracks, each to the column of its net
        for key in ("lower", "upper"):
            for net, y in plan[key].items():
                column = self.local[net]
                low, high = self.track_span(net)
                self.riser(column, min(low, y), max(high, y))
                self.channel_track(y, plan[key + "_points"][net] + [column], plan[key + "_ends"][net])

        # ports up to the top edge, labelled there
        for net in STUBS + TO_TOP:
            x = self.local[net]
            low, _ = self.track_span(net)
            self.rect(METAL3, x - TRACK / 2, low - 0.2, x + TRACK / 2, top)
            self.label(net, METAL3_TEXT, x, top - 0.2)
        super().finish(path)


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/calsw.gds")
    kit = Kit()
    probe = Drawing(kit, "probe", [])
    rows = bands(probe)
    clock_gate, hold, switches = rows[0], rows[-2], rows[-1]
    sequence = rows[3]

    widths = [probe.band(band, 0.0, measure=True) for band in rows]
    heights = [probe.band(band, 0.0)[0] - band.spacer for band in rows]

    # fixed columns: drives and supplies left of the rows, switch nodes right of
    # the switch row, the middle ones right of the reset gates with the clock
    # shifter beside them, and RUN right of the cal shifter
    local = {net: snap(-0.6 * (n + 1)) for n, net in enumerate(LEFT)}
    local |= {net: snap(widths[-1] + n * STUB_PITCH) for n, net in enumerate(STUBS)}
    middle = snap(max(max(widths[:3]) + 1.5, local["GATE"] + 2.0))
    local |= {net: snap(middle + n * 0.6) for n, net in enumerate(MIDDLE)}
    beside = snap(local[MIDDLE[-1]] + 1.5)
    local["RUN"] = snap(max(max(widths[3:5]) + 1.5, beside + SHIFTER_WIDTH + 1.5))

    # the blanking rc's strip: the capacitor at the left, the units from
    # under the blanking inverter, the units' channel above them
    capacitor = (1.2, 4.0)
    capacitor_riser = snap(capacitor[0] + CAPACITOR + 1.6)
    units = snap(capacitor_riser + 2.5)
    resistor_top = RESISTOR_BASE + UNIT_LENGTH + 0.41
    lower = {net: snap(resistor_top + 0.8 + n * TRACK_PITCH) for n, net in enumerate(LOWER)}
    clock_gate.spacer = snap(max(lower.values()) + 1.5)
    clock_shifter = (beside, snap(max(lower.values()) + 1.0))
    y = clock_gate.spacer + sum(heights[:3]) + sum(band.spacer for band in rows[1:3])
    sequence.spacer = snap(max(WELL_GAP, clock_shifter[1] + SHIFTER_TOP + 1.5 - y))
    y += sequence.spacer + heights[3] + rows[4].spacer + heights[4]

    # channel above the rows, then the cal shifter, with the hold and switch rows
    # raised so that the switch row's top meets the shifter's top
    upper = {net: snap(y + 1.2 + n * TRACK_PITCH) for n, net in enumerate(UPPER)}
    cal_shifter = (beside, snap(max(upper.values()) + 1.2))
    top = snap(cal_shifter[1] + SHIFTER_TOP)
    hold.spacer = snap(top - heights[6] - switches.spacer - heights[5] - y)
    assert hold.spacer >= max(upper.values()) + 1.0 - y, hold.spacer

    reach = {}
    for channel in (lower, upper):
        for net, level in channel.items():
            reach.setdefault(net, []).append(level)
    for net in STUBS + TO_TOP:
        reach.setdefault(net, []).append(top)
    reach.setdefault("GND", []).append(0.5)

    # metal3 already spoken for: the capacitor's riser and the clock shifter
    risers = [(capacitor_riser, 0.0, lower["BLANK1"])]
    risers += [(snap(clock_shifter[0] + n * 0.3), lower["BLANK1"], clock_shifter[1] + SHIFTER_TOP)
               for n in range(round(SHIFTER_WIDTH / 0.3) + 1)]

    plan = {
        "top": top, "lower": lower, "upper": upper, "reach": reach,
        "shifters": [(CLOCK_SHIFTER, clock_shifter, "lower"), (CAL_SHIFTER, cal_shifter, "upper")],
        "capacitor": capacitor, "capacitor_riser": capacitor_riser, "units": units, "risers": risers,
        "lower_points": {net: [] for net in LOWER}, "upper_points": {net: [] for net in UPPER},
        "lower_ends": {net: [] for net in LOWER}, "upper_ends": {net: [] for net in UPPER},
    }
    drawing = Calsw(kit, plan)
    drawing.local = local
    draw(drawing, rows, output)


if __name__ == "__main__":
    main()
