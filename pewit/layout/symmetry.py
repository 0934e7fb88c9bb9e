# Quad block symmetry check

"""Confirms that the quad block of a mixer layout is its own mirror image about x = 0.

The block is meant to mirror onto itself with k_p and k_n swapped, c1 and c2 swapped and lb_p and lb_n kept,
so that each LO net couples alike to both IF nets. Inside the window that the layout generator prints, every
npn13G2 instance must have its mirror instance, and Activ, Metal1 and Via1 must be their own mirror image to
the database unit. On Metal1 and Metal2, every shape of a quad net, mirrored, must land on its partner net
and on no other quad net. Via2 to Metal5 are reported and not judged, since either k or c has to cross the
axis somewhere and the emitter lanes carry c1 and c2 on different metals.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import guard_ring
from .rules import ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4

LAYERS = {"Activ": ACTIV, "Metal1": METAL1, "Via1": VIA1, "Metal2": METAL2, "Via2": VIA2, "Metal3": METAL3,
          "Via3": VIA3, "Metal4": METAL4, "Via4": VIA4, "Metal5": METAL5}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
EXACT_LAYERS = ("Activ", "Metal1", "Via1")
NET_LAYERS = ("Metal1", "Metal2")
REPORT_LAYERS = ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

# Unit terminals, and the quad nets by role, each named _a and _b in the order of the units, top row first
TERMINALS = ("collector", "base", "emitter")
TERMINAL_LAYERS = ("Metal1", "Metal1", "Metal2")
ROLES = {"lo": "base", "k": "collector", "c": "emitter"}
DEVICE = re.compile(r"npn13G2(\$\d+)?")
WINDOW_PREFIX = "layout: quad block"
WINDOW_LINE = re.compile(r"layout: quad block (\S+) (\S+) (\S+) (\S+) um")

# Mirror about x = 0
MIRROR = db.ICplxTrans(db.Trans.M90)

# Pieces listed per failing layer
LISTED = 20


class SymmetryError(RuntimeError):
    """A layout or window that can't be judged, with the reason."""


@dataclass
class Finding(guard_ring.Finding):
    """The lines and faults of a run, and the reported areas in um2 as {(layer, net): (off, total)}."""

    report: dict = field(default_factory=dict)


@dataclass
class Unit:
    """One npn13G2 instance in the window and the nets of its collector, base and emitter."""

    cell: int
    name: str
    trans: db.ICplxTrans
    box: db.Box
    nets: tuple = ()

    @property
    def dummy(self):
        return len({net.cluster_id for net in self.nets}) == 1


# Window

def parse_window(text):
    """The window "X0 Y0 X1 Y1" in um as four floats."""
    fields = text.split()
    if len(fields) != 4:
        raise SymmetryError(f"window {text!r}: {len(fields)} fields, not X0 Y0 X1 Y1")
    try:
        values = tuple(float(value) for value in fields)
    except ValueError:
        raise SymmetryError(f"window {text!r}: not four numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise SymmetryError(f"window {text!r}: not four finite numbers")
    left, bottom, right, top = values
    if not (left < right and bottom < top):
        raise SymmetryError(f"window {text!r}: empty, X0 must be under X1 and Y0 under Y1")
    return values


def window_from_text(text):
    """The window from the layout generator's printed 'layout: quad block X0 Y0 X1 Y1 um' line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(WINDOW_PREFIX)]
    if not lines:
        raise SymmetryError(f"no '{WINDOW_PREFIX}' line in the layout generator's output")
    if len(lines) > 1:
        raise SymmetryError(f"{len(lines)} '{WINDOW_PREFIX}' lines in the layout generator's output, not one")
    match = WINDOW_LINE.fullmatch(lines[0])
    if not match:
        raise SymmetryError(f"garbled window line {lines[0]!r}")
    return parse_window(" ".join(match.groups()))


def window_box(window, dbu):
    """The window in database units. It must lie on the database grid and be centred on x = 0."""
    values = []
    for value in window:
        units = round(value / dbu)
        if abs(value / dbu - units) > 1e-6:
            raise SymmetryError(f"window edge {value} um is off the {dbu} um database grid")
        values.append(units)
    box = db.Box(*values)
    if box.left != -box.right:
        raise SymmetryError(f"window {window[0]} to {window[2]} um is not centred on x = 0")
    return box


# Formatting

def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def point(place, dbu):
    return f"({um(place.x, dbu)}, {um(place.y, dbu)})"


def placement(trans, dbu):
    return f"{str(trans.s_trans()).split()[0]} at {point(trans.disp, dbu)}"


def area(region, dbu):
    return region.area() * dbu * dbu


def listed(finding, lines):
    """Print the pieces under the fault that counts them."""
    for line in lines[:LISTED]:
        finding.say(line)
    if len(lines) > LISTED:
        finding.say(f"  and {len(lines) - LISTED} more")


# Devices

def read(path):
    try:
        return guard_ring.read(path)
    except guard_ring.RingError as error:
        raise SymmetryError(str(error)) from None


def flat(layout, cell, pair):
    """The shapes of one layer of a cell and everything below it, flattened into the cell's coordinates.

    Build the region by insertion, since a region made straight from the iterator of a child cell also
    counts that cell's placements in the top cell.
    """
    region = db.Region()
    index = layout.find_layer(*pair)
    if index is not None:
        region.insert(layout.cell(cell).begin_shapes_rec(index))
    return region


def inner_point(polygon):
    """A point inside a polygon, the mean of the corners of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def terminals(layout, cell):
    """Points on the collector bar (highest Metal1 bar), base bar (lowest) and emitter plate (Metal2) of a cell."""
    name = layout.cell(cell).name
    bars = list(flat(layout, cell, METAL1).each())
    if len(bars) < 2:
        raise SymmetryError(f"cell {name} has {len(bars)} Metal1 shapes, too few for a collector and a base bar")
    collector = max(bars, key=lambda polygon: (polygon.bbox().top, polygon.bbox().bottom))
    base = min(bars, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().top))
    plates = flat(layout, cell, METAL2).merged()
    if plates.count() != 1:
        raise SymmetryError(f"cell {name} has {plates.count()} Metal2 plates, not one emitter plate")
    return tuple(inner_point(polygon) for polygon in (collector, base, list(plates.each())[0]))


def instances(layout, top, window):
    """The npn13G2 instances whose boxes reach into the window."""
    cells = [cell.cell_index() for cell in layout.each_cell() if DEVICE.fullmatch(cell.name)]
    found = []
    if not cells:
        return found
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = cells
    for item in iterator.each():
        element = item.current_inst_element()
        trans = item.trans() * element.specific_cplx_trans()
        cell = item.inst_cell().cell_index()
        box = layout.cell(cell).bbox().transformed(trans)
        if box.overlaps(window):
            found.append(Unit(cell, layout.cell(cell).name, trans, box))
    return found


def mirror_instances(units, dbu, finding):
    """Report each instance in the window that has no instance of the same cell at its mirror image."""
    placed = {(unit.cell, unit.trans) for unit in units}
    missing = []
    for unit in units:
        image = MIRROR * unit.trans
        if (unit.cell, image) in placed:
            continue
        twins = [other for other in units if other.cell == unit.cell]
        nearest = min(twins, key=lambda other: (other.trans.disp - image.disp).sq_length())
        missing.append(f"  {unit.name} {placement(unit.trans, dbu)} has no mirror instance "
                       f"{placement(image, dbu)}, the nearest is {placement(nearest.trans, dbu)}")
    if missing:
        finding.fail(f"npn13G2: {len(missing)} of {len(units)} instances in the window have no mirror image")
        listed(finding, missing)
    else:
        finding.say(f"npn13G2: all {len(units)} instances in the window have their mirror instance")


# Shapes

def exact_layers(layout, top, window, finding):
    """Report every layer of EXACT_LAYERS that is not its own mirror image in the window."""
    dbu = layout.dbu
    for name in EXACT_LAYERS:
        region = (flat(layout, top.cell_index(), LAYERS[name]) & db.Region(window)).merged()
        if region.is_empty():
            finding.fail(f"{name}: nothing drawn in the window")
            continue
        difference = region ^ region.transformed(MIRROR)
        if difference.is_empty():
            finding.say(f"{name}: {region.count()} polygons, {area(region, dbu):.3f} um2, their own mirror image")
            continue
        pieces = sorted(difference.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        finding.fail(f"{name}: {len(pieces)} pieces, {area(difference, dbu):.6f} um2, differ from the mirror image")
        listed(finding, [f"  {name}: at {at(polygon.bbox(), dbu)}" for polygon in pieces])


# Nets

def extract(layout, top):
    """Connectivity over Metal1 to Metal5 and Via1 to Via4 of the whole cell, and a region per layer."""
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK:
        index = layout.find_layer(*LAYERS[name])
        regions[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)
    for name in STACK:
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def name_nets(l2n, regions, units, points, dbu):
    """The six quad nets by role, from the terminals of the units that are not dummies."""
    for unit in units:
        nets = []
        for place, layer, terminal in zip(points[unit.cell], TERMINAL_LAYERS, TERMINALS):
            net = l2n.probe_net(regions[layer], unit.trans * place)
            if net is None:
                raise SymmetryError(f"the {terminal} of {unit.name} {placement(unit.trans, dbu)} lies on no net")
            nets.append(net)
        unit.nets = tuple(nets)
    working = [unit for unit in units if not unit.dummy]
    working.sort(key=lambda unit: (-unit.trans.disp.y, unit.trans.disp.x))
    if not working:
        raise SymmetryError(f"all {len(units)} npn13G2 in the window are dummies")
    named, seen = {}, {}
    for role, terminal in ROLES.items():
        found = []
        for unit in working:
            net = unit.nets[TERMINALS.index(terminal)]
            if net.cluster_id not in [other.cluster_id for other, _ in found]:
                found.append((net, unit))
        if len(found) != 2:
            raise SymmetryError(f"the {len(working)} units in the window have {len(found)} {terminal} nets, "
                                "not two")
        for suffix, (net, unit) in zip("ab", found):
            name = f"{role}_{suffix}"
            if net.cluster_id in seen:
                raise SymmetryError(f"{name} is also {seen[net.cluster_id]}, the roles share a net")
            seen[net.cluster_id] = name
            named[name] = (net, unit)
    return named, len(units) - len(working)


def partners(name):
    """The nets that the mirror image of a quad net's shape may land on."""
    role = name.split("_")[0]
    if role == "lo":
        return ("lo_a", "lo_b")
    return (f"{role}_b",) if name.endswith("_a") else (f"{role}_a",)


def net_shapes(l2n, regions, nets, layer, window):
    return {name: (l2n.shapes_of_net(net, regions[layer], True) & db.Region(window)).merged()
            for name, net in nets.items()}


def joined(shapes, names):
    region = db.Region()
    for name in names:
        region += shapes[name]
    return region.merged()


def by_net(l2n, regions, nets, layers, window, dbu, finding):
    """Report every shape of a quad net whose mirror image misses its partners or lands on another quad net."""
    for layer in layers:
        shapes = net_shapes(l2n, regions, nets, layer, window)
        count, wrong = 0, []
        for name in nets:
            allowed = partners(name)
            others = [other for other in nets if other not in allowed]
            partner = joined(shapes, allowed)
            for polygon in shapes[name].each():
                count += 1
                image = db.Region(polygon.transformed(MIRROR))
                problems = []
                if image.overlapping(partner).is_empty():
                    problems.append(f"lands on no {' or '.join(allowed)} shape")
                hits = [other for other in others if not image.overlapping(shapes[other]).is_empty()]
                if hits:
                    problems.append(f"lands on {' and '.join(hits)}")
                if problems:
                    wrong.append(f"  {layer}: {name} at {at(polygon.bbox(), dbu)} mirrored {', '.join(problems)}")
        if not count:
            finding.fail(f"{layer}: no shape of a quad net in the window")
        elif wrong:
            finding.fail(f"{layer}: {len(wrong)} of {count} shapes of the quad nets do not mirror onto their partners")
            listed(finding, wrong)
        else:
            finding.say(f"{layer}: all {count} shapes of the quad nets mirror onto their partners")


def report(l2n, regions, nets, window, dbu, finding):
    """Print per quad net the area of its shapes in each of REPORT_LAYERS whose mirror image misses its partners."""
    totals = {name: 0.0 for name in nets}
    for layer in REPORT_LAYERS:
        shapes = net_shapes(l2n, regions, nets, layer, window)
        parts = []
        for name in nets:
            off = area(shapes[name].transformed(MIRROR) - joined(shapes, partners(name)), dbu)
            finding.report[(layer, name)] = (off, area(shapes[name], dbu))
            totals[name] += off
            parts.append(f"{name} {off:.3f} of {area(shapes[name], dbu):.3f}")
        finding.say(f"report {layer}: mirror image off the partner net, {', '.join(parts)} um2")
    finding.say("report Via2 to Metal5: " + ", ".join(f"{name} {value:.3f}" for name, value in totals.items()) + " um2")


# Check

def check(path, window, net_layers=NET_LAYERS):
    """Judge the quad block of one GDS within a window (X0, Y0, X1, Y1) in um. Returns a Finding."""
    finding = Finding()
    layout, top = read(path)
    dbu = layout.dbu
    box = window_box(window, dbu)
    finding.say(f"top cell {top.name}, window {at(box, dbu)} um")

    # Pair the device instances
    units = instances(layout, top, box)
    if not units:
        raise SymmetryError(f"no npn13G2 instance in the window {at(box, dbu)}")
    mirror_instances(units, dbu, finding)
    points = {unit.cell: terminals(layout, unit.cell) for unit in units}

    # Compare the exact layers with their mirror image
    exact_layers(layout, top, box, finding)

    # Name the quad nets and follow them across the axis
    l2n, regions = extract(layout, top)
    nets, dummies = name_nets(l2n, regions, units, points, dbu)
    finding.say(f"npn13G2: {len(units) - dummies} quad units and {dummies} dummies, "
                "whose three terminals share one net")
    for name, (net, unit) in nets.items():
        finding.say(f"net {name}: {net.expanded_name()}, first on the unit at {point(unit.trans.disp, dbu)}")
    nets = {name: net for name, (net, _) in nets.items()}
    by_net(l2n, regions, nets, net_layers, box, dbu, finding)
    report(l2n, regions, nets, box, dbu, finding)
    return finding


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="the layout, such as build/gds/mixer.gds")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--window", help='the quad block as "X0 Y0 X1 Y1" in um')
    source.add_argument("--log", help="the layout generator's printed output, which holds the quad block line")
    arguments = parser.parse_args(argv)
    print(f"symmetry-check: reading {arguments.gds}")
    try:
        if arguments.window is not None:
            window = parse_window(arguments.window)
        elif arguments.log is not None:
            try:
                window = window_from_text(Path(arguments.log).read_text())
            except (OSError, UnicodeDecodeError) as error:
                raise SymmetryError(f"{arguments.log}: unreadable: {error}") from None
        else:
            raise SymmetryError("no window, give --window or --log")
        finding = check(arguments.gds, window)
    except SymmetryError as error:
        print(f"symmetry-check: FAIL, {error}")
        return 1
    return finding.verdict("symmetry-check")


if __name__ == "__main__":
    sys.exit(main())
