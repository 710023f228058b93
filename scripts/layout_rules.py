#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing checks on a flattened SG13G2 layout.

usage: layout_rules.py LAYOUT.gds TOPCELL
"""
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# PDK in the environment often names another kit, so only PDK_ROOT is taken from it
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

SPACING = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
SPACING += [(f"M{n}.{kind}", f"Metal{n}", f"Mn_{kind}") for n in range(2, 6) for kind in "ef"]
SPACING += [("TM2.bR", "TopMetal2", "TM2_bR")]

DISK_POINTS = 256


def kit():
    layers = {}
    for entry in ElementTree.parse(TECH / "sg13g2.lyp").iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    with open(TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json") as handle:
        rules = json.load(handle)["drc_rules"]
    return layers, rules


def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def worst_distance(nplus, ties):
    """Smallest radius, to one database unit, at which ties grown by a disk cover every N+ area."""
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    box = (nplus | ties).bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


def where(box, dbu):
    return f"at {box.left * dbu:.3f},{box.bottom * dbu:.3f} {box.right * dbu:.3f},{box.top * dbu:.3f}"


def check(path, name):
    layers, rules = kit()
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None or not top.is_top():
        raise ValueError(f"{path} has no top cell {name}")
    dbu = layout.dbu

    def shapes(layer_name):
        index = layout.find_layer(*layers[layer_name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def units(microns):
        return round(microns / dbu)

    activ = shapes("Activ.drawing")
    metals = {layer: shapes(f"{layer}.drawing") for _, layer, _ in SPACING}
    if activ.is_empty() and all(metal.is_empty() for metal in metals.values()):
        raise ValueError(f"{name} has no shapes on Activ or the metal layers")
    violations = []
    figures = {}

    # wells and implants as defined in the layout rules, section 4.2
    extent = db.Region(top.bbox())
    pwell = (extent - (shapes("NWell.drawing") | shapes("PWell.block"))) | shapes("PWell.drawing")
    psd = shapes("pSD.drawing")
    nsd = (extent - (psd | shapes("nSD.block"))) | shapes("nSD.drawing")
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell

    # LU.b
    limit = rules["LU_b"]
    far = nplus - ties.minkowski_sum(disk(units(limit)))
    for polygon in far.each():
        violations.append(f"LU.b Activ N+ beyond {limit:.2f} um of a substrate tie {where(polygon.bbox(), dbu)}")
    figures["lu_b_nplus_areas"] = nplus.count()
    figures["lu_b_ties"] = ties.count()
    figures["lu_b_worst_um"] = worst_distance(nplus, ties) * dbu
    figures["lu_b_violations"] = len(violations)

    # wide-metal spacing
    inductor = shapes("IND.drawing")
    count = 0
    for rule, layer, key in SPACING:
        space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
        metal = metals[layer]
        lines = metal - inductor if layer == "TopMetal2" else metal
        half = units(width / 2)
        wide = lines.sized(-half).sized(half)

        # Gaps are searched 2 um past the limit so a clean layout still shows its margin. Shielding is
        # off because a metal edge lying on a wide edge shields it and hides the gap between two wide lines.
        pairs = metal.separation_check(wide, units(space + 2), metrics=db.Metrics.Euclidian,
                                       min_projection=units(run) + 1, shielded=False)
        gaps = {}
        for pair in pairs.each():
            gaps[pair.bbox()] = min(pair.distance(), gaps.get(pair.bbox(), math.inf))
        for box, gap in sorted(gaps.items(), key=lambda item: (item[1], item[0].left, item[0].bottom)):
            if gap < units(space):
                violations.append(f"{rule} {layer} space {gap * dbu:.3f} below {space:.2f} um {where(box, dbu)}")
                count += 1
        smallest = min(gaps.values(), default=math.inf)
        figures[rule.lower().replace(".", "_") + "_margin_um"] = smallest * dbu - space
    figures["metal_space_violations"] = count

    return violations, figures


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        violations, figures = check(argv[1], argv[2])
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
