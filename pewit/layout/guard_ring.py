# Guard-ring check

"""Confirms that a layout's ptap guard ring is drawn, closed around every device and labelled gnd.

The ring is drawn in the top cell, and every cell instance placed in the top cell counts as a device of
the core. Extraction can't see a ring that is open or missing, so this check reads the GDS itself.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .rules import ACTIV, CONT, METAL1, NWELL, PSD, TEXT

METAL1_TEXT = (METAL1[0], TEXT)
LABEL = "gnd"

# A GDSII stream opens with a six-byte HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

SIDES = ("bottom", "top", "left", "right")


class RingError(RuntimeError):
    """A layout that can't be judged, with the reason."""


@dataclass
class Finding:
    """What the check found, line by line, and what it failed on."""

    lines: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    def say(self, text):
        self.lines.append(text)

    def fail(self, text):
        self.lines.append(text)
        self.faults.append(text)

    @property
    def passed(self):
        return not self.faults

    def verdict(self, prefix):
        """Print every line and the verdict under a prefix, and return the exit status."""
        for line in self.lines:
            print(f"{prefix}: {line}")
        if self.passed:
            print(f"{prefix}: PASS")
            return 0
        print(f"{prefix}: FAIL, {len(self.faults)} faults")
        return 1


def read(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    with path.open("rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RingError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def shapes(layout, cell, pair, deep=False):
    """The merged region of one layer, of the cell alone or of its whole hierarchy."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    source = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(source).merged()


def filled(polygon):
    """A polygon with its holes filled in."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def outside(polygon, devices):
    """The devices that a polygon does not enclose."""
    inner = filled(polygon)
    return [device for device in devices if not (db.Region(device[1]) - inner).is_empty()]


def enclosing(polygons, devices):
    """The ring among polygons that encloses every device, or None, and the fewest devices that any ring leaves out."""
    fewest = list(devices)
    for polygon in polygons:
        if polygon.holes() == 0:
            continue
        left = outside(polygon, devices)
        if not left:
            return polygon, []
        if len(left) < len(fewest):
            fewest = left
    return None, fewest


def um(value, layout):
    return f"{value * layout.dbu:.2f}"


def where(device, layout):
    name, box = device
    return f"{name} at ({um(box.center().x, layout)}, {um(box.center().y, layout)})"


def closure(layout, name, region, devices, finding):
    """Report whether one layer holds a polygon closed around every device, and return it."""
    polygon, left = enclosing(region.each(), devices)
    if polygon is None:
        if region.is_empty():
            finding.fail(f"{name}: nothing drawn in the top cell")
        elif len(left) == len(devices):
            finding.fail(f"{name}: not closed, none of its {region.count()} polygons is a ring around any of the "
                         f"{len(devices)} devices")
        else:
            finding.fail(f"{name}: not closed around all {len(devices)} devices, the best ring leaves {len(left)} "
                         f"outside, first {where(left[0], layout)}")
        return None
    box = polygon.bbox()
    finding.say(f"{name}: closed around all {len(devices)} devices, outer box "
                f"{um(box.width(), layout)} x {um(box.height(), layout)} um")
    return polygon


def bands(ring):
    """The four sides of a rectangular ring, as boxes between its outer edge and its largest hole."""
    outer = ring.bbox()
    holes = [db.Polygon(list(ring.each_point_hole(index))).bbox() for index in range(ring.holes())]
    inner = max(holes, key=lambda box: box.area())
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def check(path):
    """Judge the guard ring of one GDS. Returns a Finding."""
    finding = Finding()
    layout, top = read(path)
    devices = [(layout.cell(instance.cell_index).name, instance.bbox()) for instance in top.each_inst()]
    finding.say(f"top cell {top.name}, {len(devices)} device instances")
    if not devices:
        finding.fail("no device is placed in the top cell, so there is nothing for the ring to enclose")
        return finding

    # Find the closed ring on Activ and on Metal1
    activ = closure(layout, "Activ", shapes(layout, top, ACTIV), devices, finding)
    metal = closure(layout, "Metal1", shapes(layout, top, METAL1), devices, finding)

    # Confirm that the Activ ring is a ptap, under pSD and out of every NWell
    if activ is not None:
        ring = db.Region(activ)
        bare = ring - shapes(layout, top, PSD)
        welled = ring & shapes(layout, top, NWELL, deep=True)
        if not bare.is_empty():
            finding.fail(f"pSD: leaves {bare.area() * layout.dbu ** 2:.3f} um2 of the Activ ring uncovered, "
                         f"first at {um(bare.bbox().left, layout)}, {um(bare.bbox().bottom, layout)}")
        else:
            finding.say("pSD: covers the Activ ring")
        if not welled.is_empty():
            finding.fail(f"NWell: lies over {welled.area() * layout.dbu ** 2:.3f} um2 of the Activ ring, "
                         "which makes it no ptap")
        else:
            finding.say("NWell: none over the Activ ring")

    # Count the contacts on each side, between the Activ ring and the Metal1 ring
    if activ is not None and metal is not None:
        landing = db.Region(activ) & db.Region(metal)
        contacts = shapes(layout, top, CONT).inside(landing)
        sides = bands(activ)
        counts = {side: 0 for side in SIDES}
        for contact in contacts.each():
            centre = contact.bbox().center()
            for side, band in sides.items():
                if band.contains(centre):
                    counts[side] += 1
                    break
        text = ", ".join(f"{counts[side]} {side}" for side in SIDES)
        empty = [side for side in SIDES if counts[side] == 0]
        if empty:
            finding.fail(f"Cont: no contact joins the rings on the {' and '.join(empty)} side, {text}")
        else:
            finding.say(f"Cont: {contacts.count()} contacts join the rings, {text}")

    # Find the gnd label on the Metal1 ring
    if metal is not None:
        index = layout.find_layer(*METAL1_TEXT)
        texts = [] if index is None else [shape.text for shape in top.shapes(index).each() if shape.is_text()]
        named = [text for text in texts if text.string == LABEL]
        placed = [text for text in named if metal.inside(db.Point(text.x, text.y))]
        if placed:
            finding.say(f"label: {LABEL} on the Metal1 ring at ({um(placed[0].x, layout)}, {um(placed[0].y, layout)})")
        elif named:
            finding.fail(f"label: {LABEL} is drawn {len(named)} times on Metal1 text, none of them on the ring")
        else:
            finding.fail(f"label: no {LABEL} text on Metal1 text {METAL1_TEXT[0]}/{METAL1_TEXT[1]}")
    return finding


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the layout, such as build/gds/mixer.gds")
    arguments = parser.parse_args(argv)
    print(f"ring-check: reading {arguments.gds}")
    try:
        finding = check(arguments.gds)
    except RingError as error:
        print(f"ring-check: FAIL, {error}")
        return 1
    return finding.verdict("ring-check")


if __name__ == "__main__":
    sys.exit(main())
