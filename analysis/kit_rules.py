#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a GDS: LU.b and the wide-metal spacing rules."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 256
MAX_PLACES = 40


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float

    @property
    def figure(self):
        return self.name.lower().replace(".", "_") + "_space_um"


# The rules as the SG13G2 layout rules word them: a space applies when at
# least one line is wider than `width` and the parallel run is more than `run`.
WIDE_SPACE_RULES = [WideSpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
                    WideSpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_SPACE_RULES += [WideSpaceRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                         WideSpaceRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_SPACE_RULES.append(WideSpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Cont.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
               "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]


class InputError(Exception):
    pass


def kit_layer_file():
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(path=None):
    """GDS layer and datatype of each layer that we use, from the kit's KLayout layer table."""
    path = Path(path) if path else kit_layer_file()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"cannot read the kit's layer table {path}: {error}") from error

    table = {}
    for entry in tree.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].strip().split("/")[:2]
            table[name.strip()] = (int(number), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise InputError(f"the kit's layer table {path} lacks {', '.join(missing)}")
    return {name: table[name] for name in LAYER_NAMES}


def read_layout(files, top_name):
    layout = db.Layout()
    for file in files:
        if not os.path.isfile(file):
            raise InputError(f"{file}: no such file")
        try:
            layout.read(str(file))
        except RuntimeError as error:
            raise InputError(f"{file}: not a readable layout ({str(error).splitlines()[0]})") from error
    top = layout.cell(top_name)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        raise InputError(f"no cell {top_name} in {', '.join(map(str, files))} "
                         f"(top cells: {', '.join(names) or 'none'})")
    if top.bbox().empty():
        raise InputError(f"cell {top_name} holds no shapes")
    return layout, top


class Checker:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.layers = layers
        self.lines = []
        self.broken = []

    def region(self, name):
        number, datatype = self.layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, um):
        return int(round(um / self.dbu))

    def um(self, value):
        return value * self.dbu

    def say(self, text):
        self.lines.append(text)

    def figure(self, name, value):
        self.lines.append(f"{name} = {value:.4f}")

    def places(self, rule, items):
        for item in items[:MAX_PLACES]:
            self.say(f"  {rule} at {item}")
        if len(items) > MAX_PLACES:
            self.say(f"  {rule}: {len(items) - MAX_PLACES} more places not listed")

    def box_text(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}) to "
                f"({self.um(box.right):.3f}, {self.um(box.top):.3f}) um")

    # LU.b
    def circle(self, radius):
        # Vertices lie on the circle, one on each axis, so the cover stays inside
        # the radius and a distance along an axis comes out exactly.
        points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                           int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
                  for k in range(CIRCLE_POINTS)]
        return db.Polygon(points)

    def uncovered(self, nplus, ties, radius):
        if radius <= 0:
            return nplus - ties
        return nplus - ties.minkowski_sum(self.circle(radius))

    def farthest_distance(self, nplus, ties):
        """Smallest radius, to one database unit, whose cover of the ties holds all the N+."""
        low, high = 0, self.to_dbu(LU_B_DISTANCE)
        while not self.uncovered(nplus, ties, high).is_empty():
            low, high = high, 2 * high
        while high - low > 1:
            middle = (low + high) // 2
            if self.uncovered(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        return high

    def check_lu_b(self):
        # N+ is active without pSD or an nSD block. A p+ tap counts as a tie only
        # with a contact on it, because an unconnected tap ties nothing.
        active = self.region("Activ.drawing")
        outside_well = self.region("NWell.drawing") + self.region("PWell.block")
        outside_well.merge()
        psd = self.region("pSD.drawing")
        nplus = active - psd - self.region("nSD.block") - outside_well
        taps = (active & psd) - outside_well
        ties = taps.interacting(self.region("Cont.drawing"))
        ties.merge()

        if nplus.is_empty():
            self.say("LU.b: no N+ active outside an NWell, nothing to judge")
            return
        if ties.is_empty():
            what = "p+ taps without a contact" if not taps.is_empty() else "no p+ tap"
            self.say(f"LU.b broken: N+ active in the substrate but no substrate tie ({what})")
            self.places("LU.b", [self.box_text(polygon.bbox()) for polygon in nplus.each()])
            self.broken.append("LU.b")
            return

        distance = self.um(self.farthest_distance(nplus, ties))
        self.figure("lu_b_distance_um", distance)
        far = self.uncovered(nplus, ties, self.to_dbu(LU_B_DISTANCE))
        if far.is_empty():
            self.say(f"LU.b met: every N+ active in the substrate lies within {LU_B_DISTANCE:g} um "
                     f"of a substrate tie, the farthest at {distance:.3f} um")
            return
        self.say(f"LU.b broken: N+ active lies up to {distance:.3f} um from a substrate tie, "
                 f"more than {LU_B_DISTANCE:g} um")
        self.places("LU.b", [f"N+ beyond {LU_B_DISTANCE:g} um, {self.box_text(polygon.bbox())}"
                             for polygon in far.each()])
        self.broken.append("LU.b")

    # wide-metal spacing
    def check_wide_space(self, rule, metal):
        if metal.is_empty():
            self.say(f"{rule.name}: no {rule.layer}, nothing to judge")
            return
        half = self.to_dbu(rule.width) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            self.say(f"{rule.name}: no {rule.layer} line wider than {rule.width:g} um, nothing to judge")
            return

        # Spaces are searched up to twice the rule, over projected runs only,
        # and with the run strictly longer than the rule's.
        window = 2 * self.to_dbu(rule.space)
        pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None,
                                       self.to_dbu(rule.run) + 1, None)
        found = sorted(pairs.each(), key=lambda pair: pair.distance())
        if not found:
            self.say(f"{rule.name}: no space under {self.um(window):g} um beside a {rule.layer} line "
                     f"wider than {rule.width:g} um over a run of more than {rule.run:g} um")
            return

        smallest = self.um(found[0].distance())
        self.figure(rule.figure, smallest)
        short = [pair for pair in found if pair.distance() < self.to_dbu(rule.space)]
        if not short:
            self.say(f"{rule.name} met: the smallest space beside a wide {rule.layer} line is "
                     f"{smallest:.3f} um, at least {rule.space:g} um")
            return
        count = f"{len(short)} space" + ("s" if len(short) > 1 else "")
        self.say(f"{rule.name} broken: {count} under {rule.space:g} um beside a "
                 f"{rule.layer} line wider than {rule.width:g} um, the smallest {smallest:.3f} um")
        self.places(rule.name, [f"{self.um(pair.distance()):.3f} um, {self.box_text(pair.bbox())}"
                                for pair in short])
        self.broken.append(rule.name)

    def run(self):
        self.check_lu_b()
        metals = {}
        for rule in WIDE_SPACE_RULES:
            if rule.layer not in metals:
                metals[rule.layer] = self.region(rule.layer + ".drawing")
            self.check_wide_space(rule, metals[rule.layer])
        return self.broken


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a layout. "
                    "Exits 1 when a rule is broken and 2 when the layout can't be judged.")
    parser.add_argument("--top", required=True, help="cell to judge, with everything below it")
    parser.add_argument("--layers", help="KLayout layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("gds", nargs="+", help="GDS files that together hold the top cell")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers(args.layers)
        layout, top = read_layout(args.gds, args.top)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    checker = Checker(layout, top, layers)
    broken = checker.run()
    print(f"kit_rules: {args.top} from {', '.join(args.gds)}")
    for line in checker.lines:
        print(line)
    if broken:
        print(f"kit_rules: {args.top} breaks {', '.join(broken)}")
        return 1
    print(f"kit_rules: {args.top} meets LU.b and the wide-metal spacing rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
