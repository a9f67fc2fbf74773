#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS, as the rules read."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LATCHUP_DISTANCE = 20.0

# layer, wider than (um), space (um), parallel run above (um)
WIDE_METAL = [
    ("Metal1", 0.3, 0.22, 1.0),
    ("Metal2", 0.39, 0.24, 1.0),
    ("Metal3", 0.39, 0.24, 1.0),
    ("Metal4", 0.39, 0.24, 1.0),
    ("Metal5", 0.39, 0.24, 1.0),
    ("Metal1", 10.0, 0.6, 10.0),
    ("Metal2", 10.0, 0.6, 10.0),
    ("Metal3", 10.0, 0.6, 10.0),
    ("Metal4", 10.0, 0.6, 10.0),
    ("Metal5", 10.0, 0.6, 10.0),
    ("TopMetal2", 5.0, 5.0, 50.0),
]

# a layout without these is no layout of this kit
REQUIRED = ("Activ", "Metal1")


class RuleError(Exception):
    pass


def layer_numbers(path=None):
    """Drawing layers by name, from the kit's KLayout layer properties."""
    if path is None:
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if not os.path.isfile(path):
        raise RuleError(f"no layer properties at {path}")
    numbers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[: -len(".drawing")]] = (int(layer), int(datatype))
    return numbers


class Layout:
    def __init__(self, path, numbers):
        if not os.path.isfile(path):
            raise RuleError(f"no GDS at {path}")
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.numbers = numbers
        self.dbu = self.layout.dbu

    def region(self, name, required=False):
        if name not in self.numbers:
            raise RuleError(f"layer {name} is not in the kit's layer map")
        index = self.layout.find_layer(*self.numbers[name])
        region = db.Region()
        if index is not None:
            region = db.Region(self.top.begin_shapes_rec(index))
        if required and region.is_empty():
            raise RuleError(f"layer {name} ({'/'.join(map(str, self.numbers[name]))}) has no shapes")
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))


def disc(radius):
    """Polygon inscribed in a circle, so that distances read at most 0.1% long."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 96)),
                       round(radius * math.sin(2 * math.pi * k / 96))) for k in range(96)]
    return db.Polygon(points)


def latchup(gds):
    """LU.b: every part of N+ outside NWell within 20 um of a p+ substrate tie."""
    active = gds.region("Activ", required=True)
    psd = gds.region("pSD")
    nwell = gds.region("NWell")
    poly = gds.region("GatPoly")
    contact = gds.region("Cont")

    nplus = (active - psd) - nwell
    ties = ((active & psd) - nwell - poly).interacting(contact)
    checked = nplus.count()

    if checked == 0:
        return checked, "no N+ outside NWell", 0
    if ties.is_empty():
        return checked, "no substrate tie", checked

    def outside(distance):
        return nplus - ties.minkowski_sum(disc(gds.units(distance)))

    violations = outside(LATCHUP_DISTANCE).count()

    # farthest N+ point from a tie, by bisection to 10 nm
    low, high = 0.0, LATCHUP_DISTANCE
    while not outside(high).is_empty():
        low, high = high, high * 2
    while high - low > 0.01:
        middle = (low + high) / 2
        if outside(middle).is_empty():
            high = middle
        else:
            low = middle
    return checked, f"farthest N+ {high:.2f} um from a tie (limit {LATCHUP_DISTANCE:g})", violations


def wide_spacing(gds, name, width, space, run):
    metal = gds.region(name, required=name in REQUIRED)
    if metal.is_empty():
        return 0, "layer absent", 0

    # wide parts: what survives an opening by half the width
    half = gds.units(width / 2)
    wide = metal.sized(-half).sized(half) & metal
    checked = wide.count()
    if checked == 0:
        return 0, f"nothing wider than {width:g} um", 0

    # spaces in the merged metal over a run above the limit, kept where one side is wide metal
    search = gds.units(space * 2 + 1)
    pairs = metal.space_check(search, False, db.Region.Projection, None,
                              gds.units(run) + 1, None)
    wide_edges = wide.edges()
    worst = None
    violations = 0
    for pair in pairs.each():
        sides = db.Edges([pair.first]) + db.Edges([pair.second])
        if (sides & wide_edges).length() == 0:
            continue
        distance = pair.distance() * gds.dbu
        worst = distance if worst is None else min(worst, distance)
        if distance < space - gds.dbu / 2:
            violations += 1
    if worst is None:
        return checked, f"no neighbour within {search * gds.dbu:g} um over a run above {run:g} um", 0
    return checked, f"closest neighbour {worst:.3f} um (limit {space:g})", violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        gds = Layout(args.gds, layer_numbers(args.layers))
        results = [("LU.b", *latchup(gds))]
        for name, width, space, run in WIDE_METAL:
            label = f"{name} space beside width > {width:g} um, run > {run:g} um"
            results.append((label, *wide_spacing(gds, name, width, space, run)))
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    print(f"{args.gds} ({gds.top.name})")
    failed = 0
    for label, checked, worst, violations in results:
        print(f"  {label}: {checked} shapes checked, {worst}, {violations} violations")
        failed += violations
    print("kit_rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
