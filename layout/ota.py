"""The ota's layout: its rows of devices, drawn with the shared kit-cell code of layout/kit.py."""
import sys
from pathlib import Path

from kit import Band, Drawing, Group, Kit, Resistor, WELL_GAP, chain, draw, dummy, pair

# out1 is joined over the rows and not at the right-hand columns, which cut its
# wiring from about 90 fF to 12 fF, because out1 sets the lag network's pole
LOCAL = {"OUT1": 20.2}

PORTS = ["VIN", "GND", "IBIAS", "REF", "FBA", "OUT1", "IBOUT",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "HALF"]

def dac_rows():
    """Unit cells and the reference in a 5 by 11 array of finger pairs, each unit's steering pair beside it."""
    rows, columns = 5, 11
    middle = (rows // 2, columns // 2)
    couples = sorted({tuple(sorted([(row, column), (rows - 1 - row, columns - 1 - column)]))
                      for row in range(rows) for column in range(columns)} - {(middle, middle)},
                     key=lambda couple: (abs(couple[0][0] - middle[0]) ** 2 + (couple[0][1] - middle[1]) ** 2, couple))
    wanted = {2: 1, 3: 2, 4: 4, 5: 8, "DR": 11}
    slots = {middle: 1, (0, 0): "VIN", (rows - 1, columns - 1): "VIN"}
    given = dict.fromkeys(wanted, 0)
    for couple in couples:
        if couple[0] in slots:
            continue
        net = min(wanted, key=lambda net: ((given[net] + 0.5) / wanted[net], -wanted[net]))
        given[net] += 1
        for slot in couple:
            slots[slot] = net
    assert given == wanted

    # units, reference fingers and dummies of 2 um by 8 um, as analog/ota.spice
    def source(nets, length=8.0):
        return Group("pmosHV", 2.0, length, nets)

    # steering pair on the unit's own node, which takes the middle stripe
    def switch(bit, node, mirrored=False):
        nets = ["FL", f"TRIM{bit}", node, "VSW", "FR"]
        return Group("pmosHV", 1.0, 0.5, nets[::-1] if mirrored else nets)

    count = dict.fromkeys(range(6), 0)

    def unit(bit):
        count[bit] += 1
        return f"D_{bit}_{count[bit] - 1}"

    # the lsb unit, one of the 45 reference fingers and the half unit, which
    # is twice as long and steered the other way, lie below the array
    node = unit(0)
    bands = [Band([source(dummy("VIN")), switch(0, node), source([node, "DR", "VIN", "DR", "DR"]),
                   Group("pmosHV", 1.0, 0.5, ["FL", "VSW", "D_H", "HALF", "FR"]),
                   source(["D_H", "DR", "VIN"] + dummy("VIN")[1:], 16.0)], well="VIN", gap=1.0)]

    # rows of unequal width, each centred, keep the array point symmetric
    for row in range(rows):
        groups = [source(dummy("VIN"))]
        for column in range(columns):
            slot = slots[row, column]
            if slot == "VIN":
                groups.append(source(["VIN"] * 5))
            elif slot == "DR":
                groups.append(source(["DR", "DR", "VIN", "DR", "DR"]))
            else:
                left, right = unit(slot), unit(slot)
                groups += [switch(slot, left), source([left, "DR", "VIN", "DR", right]), switch(slot, right, True)]
        groups.append(source(dummy("VIN")))
        bands.append(Band(groups, well="VIN", gap=1.0, centred=True))
    assert count == {bit: 2 ** bit for bit in range(6)}, count
    return bands


def bands():
    # folding sinks, abba
    fold = chain(dummy("GND"), pair("GND", "B", "FL"), pair("GND", "B", "FR"), pair("GND", "B", "FR"), pair("GND", "B", "FL"), dummy("GND"))

    # nmos cascodes split ab-ba, with the cascode bias diode and rdeg
    left = chain(dummy("FL"), pair("FL", "VCN", "DL"), dummy("FL"))
    right = chain(dummy("FR"), pair("FR", "VCN", "OUT1"), pair("FR", "VCN", "OUT1"), dummy("FR"))

    # nmos mirrors at l = 4u: cell, cascode bias, dac reference, ibias, switch level
    mirrors = chain(dummy("GND"),
                    pair("GND", "B", "A"), pair("GND", "B", "B"), pair("GND", "B", "A"), pair("GND", "B", "B"),
                    pair("GND", "B", "VCP"), ["GND", "B", "DR", "IBIAS", "GND"],
                    pair("GND", "IBIAS", "IBIAS"), pair("GND", "IBIAS", "IBOUT"),
                    pair("GND", "IBIAS", "IBIAS"), pair("GND", "IBIAS", "IBOUT"),
                    pair("GND", "VSW", "VSW"), ["GND", "IBIAS", "SU"], dummy("SU"))

    # input pair, common centroid a bb aa bb aa bb a, on its own well at the tail
    inputs = chain(dummy("FL"), ["FL", "REF", "T", "FBA", "FR", "FBA", "T", "REF", "FL", "REF", "T", "FBA", "FR",
                                 "FBA", "T", "REF", "FL", "REF", "T", "FBA", "FR", "FBA", "T", "REF", "FL"], dummy("FL"))

    # constant-gm cell's degenerated device, on its own well at s2
    degenerated = chain(dummy("S2"), *[pair("S2", "A", "B")] * 4, dummy("S2"))

    # vin-sourced devices on node a, the cell unit among the tail fingers
    tail = pair("VIN", "A", "T")
    on_a = chain(dummy("VIN"), tail, tail, tail, pair("VIN", "A", "A"), tail, tail, tail, pair("VIN", "A", "SU"),
                 ["VIN", "A", "VCN"], dummy("VCN"))
    level = chain(dummy("VIN"), pair("VIN", "A", "VSW"), dummy("VIN"))
    slow = ["B", "SU", "VIN", "VCP", "VCP", "VCP", "VIN"]

    # cascoded load, common centroid on both levels
    load = chain(dummy("PX"), ["PX", "VCP", "DL", "VCP", "PX", "DL", "VIN", "DL", "PY", "VCP", "OUT1", "VCP", "PY",
                               "VCP", "OUT1", "VCP", "PY", "DL", "VIN", "DL", "PX", "VCP", "DL", "VCP", "PX"], dummy("PX"))

    return [
        Band([Group("nmosHV", 10.0, 8.0, fold)]),
        Band([Group("nmosHV", 5.0, 2.0, left), Group("nmosHV", 5.0, 2.0, right), Group("nmosHV", 5.0, 2.0, left),
              Group("nmosHV", 1.0, 7.0, ["GND", "VCN", "VCN"]), Resistor("VIN", "S2", 1.0, 42.2)]),
        Band([Group("nmosHV", 1.0, 4.0, mirrors)]),
        Band([Group("pmosHV", 5.0, 2.0, inputs)], well="T", spacer=WELL_GAP),
        Band([Group("pmosHV", 5.0, 2.0, degenerated)], well="S2", spacer=WELL_GAP),
        Band([Group("pmosHV", 5.0, 2.0, on_a), Group("pmosHV", 1.25, 2.0, level), Group("pmosHV", 0.5, 10.0, slow)],
             well="VIN", spacer=WELL_GAP),
        Band([Group("pmosHV", 5.0, 2.0, load)], well="VIN"),
        *dac_rows(),
    ]


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
    draw(Drawing(Kit(), "ota", PORTS, LOCAL), bands(), output)


if __name__ == "__main__":
    main()
