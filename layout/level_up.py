"""The level shifter's layout, drawn once and placed by the comparator and calsw, with the shared kit-cell code of layout/kit.py."""
import sys
from pathlib import Path

from kit import WELL_GAP, Band, Drawing, Group, Kit, draw

PORTS = ["VIN", "VDDL", "GND", "IN", "OUT", "OUTB"]


def bands():
    def nmos(width, length, nets):
        return Group("nmosHV", width, length, nets)

    def pmos(width, length, nets):
        return Group("pmosHV", width, length, nets)

    # the two pull-downs mirror each other about the middle, with the output
    # inverters' nmos at the ends beside their own side
    return [
        Band([nmos(1.5, 0.45, ["OUT", "X", "GND"]), nmos(4.0, 0.45, ["X", "IN", "GND", "IN", "X"]),
              nmos(4.0, 0.45, ["Y", "INB", "GND", "INB", "Y"]), nmos(1.5, 0.45, ["GND", "Y", "OUTB"]),
              nmos(1.0, 0.45, ["INB", "IN", "GND"])], gap=1.0),
        Band([pmos(3.0, 0.4, ["OUT", "X", "VIN"]), pmos(0.5, 1.5, ["X", "Y", "VIN"]),
              pmos(0.5, 1.5, ["VIN", "X", "Y"]), pmos(3.0, 0.4, ["VIN", "Y", "OUTB"])],
             well="VIN", spacer=WELL_GAP, gap=1.0),
        # the input inverter's pmos on its own well at vddl
        Band([pmos(2.0, 0.4, ["INB", "IN", "VDDL"])], well="VDDL", spacer=WELL_GAP),
    ]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/level_up.gds")
    draw(Drawing(Kit(), "level_up", PORTS), bands(), output)


if __name__ == "__main__":
    main()
