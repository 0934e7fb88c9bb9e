# Device primitives from the SG13_dev PCells

import math
from dataclasses import dataclass, field

import pya

from . import rules
from .router import beyond, snap

LIBRARY = "SG13_dev"


@dataclass
class Access:
    """Where a terminal is reached: a via at a point on a metal, leaving in a direction to a grid node."""

    net: str
    metal: int
    x: float
    y: float
    dx: int = 0
    dy: int = 0
    vias: int = 1


@dataclass
class Frame:
    """Placement of a primitive: a local origin and an optional mirror about the vertical axis through it."""

    x: float
    y: float
    mirror: bool = False

    def point(self, x, y):
        return (self.x - x if self.mirror else self.x + x, self.y + y)

    def box(self, left, bottom, right, top):
        (x1, y1), (x2, y2) = self.point(left, bottom), self.point(right, top)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def direction(self, dx):
        return -dx if self.mirror else dx

    def trans(self):
        return pya.DTrans(pya.DTrans.M90 if self.mirror else pya.DTrans.R0, pya.DVector(self.x, self.y))


@dataclass
class Placed:
    """A drawn primitive in global coordinates: its bounding box and its terminals."""

    box: tuple
    terminals: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)


class Canvas:
    """The top cell and its layers, with the kit's PCells made once per parameter set."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cells = {}

    def layer(self, pair):
        return self.layout.layer(*pair)

    def rect(self, pair, box):
        left, bottom, right, top = box
        self.top.shapes(self.layer(pair)).insert(pya.DBox(left, bottom, right, top))

    def text(self, pair, string, x, y):
        self.top.shapes(self.layer(pair)).insert(pya.DText(string, x, y))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, parameters)
            if cell is None:
                raise RuntimeError(f"the kit library {LIBRARY} has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, frame):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), frame.trans()))

    def shapes_of(self, cell, pair):
        """Boxes of one layer of a cell, in its own coordinates, sorted by position."""
        found = []
        index = self.layout.find_layer(*pair)
        if index is None:
            return found
        for item in cell.begin_shapes_rec(index).each():
            box = item.shape().dbbox().transformed(item.dtrans())
            found.append((box.left, box.bottom, box.right, box.top))
        return sorted(found, key=lambda b: (round(b[1], 3), b[0]))

    def via(self, cut, lower, upper, x, y, along_x=True):
        """One via with its two pads, the endcap along x or y."""
        half = rules.V_A / 2
        self.rect(cut, (x - half, y - half, x + half, y + half))
        long, short = half + rules.V_C1, half + rules.V_C1
        for metal in (lower, upper):
            self.rect(metal, (x - long, y - short, x + long, y + short))


def um(value):
    return f"{value:.2f}u"


CUTS = {
    rules.VIA1: (rules.V_A, rules.V_B1, rules.V_C1),
    rules.VIA2: (rules.V_A, rules.V_B1, rules.V_C1),
    rules.VIA3: (rules.V_A, rules.V_B1, rules.V_C1),
    rules.VIA4: (rules.V_A, rules.V_B1, rules.V_C1),
    rules.TOPVIA1: (rules.TV1_A, rules.TV1_B, rules.TV1_D),
}
CUT_CLEARANCE = 0.1


def on_grid(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def cut_array(canvas, cut, box, avoid=()):
    """Fill a box with cuts at the array pitch, centred, leaving out any that would touch a box of avoid.

    Magic keeps one contact type at each point of a metal plane, so a cut that lands on a cut of the
    level below breaks both. Callers pass the cuts below as avoid. Returns the count, and at least one
    cut must fit.
    """
    size, space, enclosure = CUTS[cut]
    left, bottom, right, top = box
    columns = int((right - left - 2 * enclosure + space) // (size + space) + 1e-9)
    rows = int((top - bottom - 2 * enclosure + space) // (size + space) + 1e-9)
    pitch = size + space
    x0 = on_grid((left + right) / 2 - (columns - 1) * pitch / 2)
    y0 = on_grid((bottom + top) / 2 - (rows - 1) * pitch / 2)
    count = 0
    for column in range(max(columns, 0)):
        for row in range(max(rows, 0)):
            x, y = x0 + column * pitch, y0 + row * pitch
            cut_box = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            if any(touches(cut_box, other, CUT_CLEARANCE) for other in avoid):
                continue
            canvas.rect(cut, cut_box)
            count += 1
    if count == 0:
        raise RuntimeError(f"no cut of layer {cut[0]} fits in {box}")
    return count


def touches(first, second, clearance):
    return (first[0] < second[2] + clearance and second[0] < first[2] + clearance
            and first[1] < second[3] + clearance and second[1] < first[3] + clearance)


def stack(canvas, box, low, high, avoid=()):
    """Metal from level low to level high over one box, joined by via arrays at every step.

    Successive via levels use alternate halves of the box along its long side, so no two cuts stack. The
    lowest via level also keeps clear of the boxes in avoid, such as a resistor head's contact bar.
    """
    left, bottom, right, top = box
    if right - left >= top - bottom:
        middle = (left + right) / 2
        halves = ((left, bottom, middle, top), (middle, bottom, right, top))
    else:
        middle = (bottom + top) / 2
        halves = ((left, bottom, right, middle), (left, middle, right, top))
    for level in range(low, high + 1):
        canvas.rect(rules.METALS[level], box)
    for level in range(low, high):
        cut_array(canvas, rules.VIAS[level], halves[(level - low) % 2], avoid if level == low else ())


# Bipolar transistor

class Npn:
    """An npn13G2 PCell of nx emitters, with its shapes taken about the centre line of its emitters."""

    def __init__(self, canvas, nx):
        self.nx = nx
        self.cell = canvas.pcell("npn13G2", Nx=nx)
        self.shift = 1.85 * (nx - 1) / 2
        self.pitch = npn_pitch(nx)

        def centred(box):
            return (box[0] - self.shift, box[1], box[2] - self.shift, box[3])

        bars = [centred(b) for b in canvas.shapes_of(self.cell, rules.METAL1)]
        self.collector_bar = max(bars, key=lambda b: b[3])
        self.base_bar = min(bars, key=lambda b: b[1])
        self.plate = centred(canvas.shapes_of(self.cell, rules.METAL2)[0])
        self.cuts = [centred(c) for c in canvas.shapes_of(self.cell, rules.VIA1)]
        self.emitters = [(index - (nx - 1) / 2) * 1.85 for index in range(nx)]
        box = self.cell.dbbox()
        self.body = centred((box.left, box.bottom, box.right, box.top))


def npn(canvas, frame, nx, collector, base, emitter):
    """One npn13G2 of nx emitters. Its centre line is at local x = 0."""
    device = Npn(canvas, nx)
    canvas.place(device.cell, Frame(*frame.point(-device.shift, 0), frame.mirror))
    top_bar, low_bar = device.collector_bar, device.base_bar
    cx, _ = frame.point(0, 0)
    return Placed(frame.box(*device.body), [
        Access(collector, 1, cx, frame.y + (top_bar[1] + top_bar[3]) / 2, 0, 1),
        Access(base, 1, cx, frame.y + (low_bar[1] + low_bar[3]) / 2, 0, -1),
        Access(emitter, 2, snap(cx), frame.y),
    ], {"emitter": frame.box(*device.plate), "emitter_cuts": [frame.box(*cut) for cut in device.cuts]})


def npn_pitch(nx):
    """Centre spacing of npn13G2 in a row, so that their substrate rings merge."""
    return math.ceil((5.8 + 1.85 * (nx - 1)) / 0.5) * 0.5


# Resistor chain

def resistor_chain(canvas, frame, part, first, last, gap=1.2):
    """A kit resistor as straight segments side by side, joined head to head on Metal1.

    The chain starts at the bottom head of the leftmost segment (net first) and ends on the last segment,
    at its top head for an odd count and at its bottom head for an even one (net last).
    """
    cell = canvas.pcell(part.model, w=um(part.w), l=um(part.l))
    heads = canvas.shapes_of(cell, rules.METAL1)
    low_head, high_head = heads[0], heads[-1]
    pitch = part.w + gap
    for index in range(part.segments):
        canvas.place(cell, Frame(*frame.point(index * pitch, 0), frame.mirror))
    for index in range(part.segments - 1):
        head = high_head if index % 2 == 0 else low_head
        canvas.rect(rules.METAL1, frame.box(index * pitch + head[0], head[1], (index + 1) * pitch + head[2], head[3]))
    box = cell.dbbox()
    width = (part.segments - 1) * pitch
    end_head = high_head if part.segments % 2 else low_head
    across = max(1, int((low_head[2] - low_head[0] - 2 * rules.V_C1) // (rules.V_A + rules.V_B)))

    def terminal(net, index, head, up):
        x, y = frame.point(index * pitch + (head[0] + head[2]) / 2, (head[1] + head[3]) / 2)
        return Access(net, 1, x, y, 0, 1 if up else -1, across)

    def head_box(index, head):
        return frame.box(index * pitch + head[0], head[1], index * pitch + head[2], head[3])

    contacts = canvas.shapes_of(cell, rules.CONT)
    low_contact, high_contact = contacts[0], contacts[-1]
    end_contact = high_contact if part.segments % 2 else low_contact
    return Placed(frame.box(box.left, box.bottom, box.right + width, box.top), [
        terminal(first, 0, low_head, False),
        terminal(last, part.segments - 1, end_head, part.segments % 2 == 1),
    ], {"first": head_box(0, low_head), "last": head_box(part.segments - 1, end_head),
        "first_contact": head_box(0, low_contact), "last_contact": head_box(part.segments - 1, end_contact)})


def chain_width(part, gap=1.2):
    return (part.segments - 1) * (part.w + gap) + part.w


def chain_box(canvas, part, gap=1.2):
    """The box of a resistor chain drawn at the origin without a mirror."""
    box = canvas.pcell(part.model, w=um(part.w), l=um(part.l)).dbbox()
    return (box.left, box.bottom, box.right + (part.segments - 1) * (part.w + gap), box.top)


# MIM capacitor

def capacitor(canvas, frame, part, plus, minus, plus_side=-1, minus_side=1):
    """A square cmim. Its top plate leaves on TopMetal1 to one side, and its bottom plate is reached on the other."""
    side = part.side
    cell = canvas.pcell("cmim", w=um(side), l=um(side))
    canvas.place(cell, frame)
    middle = side / 2

    # Lead the top plate out to a TopVia1 landing beside the bottom plate
    plate_edge = side + rules.MIM_C if plus_side > 0 else -rules.MIM_C
    landing_half = rules.TV1_A / 2 + rules.TV1_C
    landing = plate_edge + plus_side * (rules.M2_B + landing_half)
    gx, gy = frame.point(landing, middle)
    gx = beyond(gx, frame.direction(plus_side), 0)
    gy = snap(gy)
    local_x = (gx - frame.x) * (-1 if frame.mirror else 1)
    local_y = gy - frame.y
    bar_end = local_x + plus_side * (rules.TV1_A / 2 + rules.TV1_D)
    plate = canvas.shapes_of(cell, rules.TOPMETAL1)[0]
    inner = plate[2] - rules.TM1_A if plus_side > 0 else plate[0] + rules.TM1_A
    canvas.rect(rules.TOPMETAL1, frame.box(min(inner, bar_end), local_y - rules.TM1_A / 2, max(inner, bar_end), local_y + rules.TM1_A / 2))
    half = rules.TV1_A / 2
    canvas.rect(rules.TOPVIA1, frame.box(local_x - half, local_y - half, local_x + half, local_y + half))
    canvas.rect(rules.METAL5, frame.box(local_x - landing_half, local_y - landing_half, local_x + landing_half, local_y + landing_half))

    # Reach the bottom plate in its margin outside the MIM
    margin = side + rules.MIM_C / 2 if minus_side > 0 else -rules.MIM_C / 2
    bx, by = frame.point(margin, middle)
    bx, by = snap(bx), snap(by)
    left = min(-rules.MIM_C, bar_end)
    right = max(side + rules.MIM_C, bar_end)
    return Placed(frame.box(left, -rules.MIM_C, right, side + rules.MIM_C), [
        Access(plus, 5, gx, gy),
        Access(minus, 5, bx, by),
    ])


def capacitor_box(part):
    """The box of a capacitor drawn at the origin without a mirror, with its top-plate lead at its longest.

    The lead's landing snaps outward to the routing grid, so it reaches up to one grid step further.
    """
    lead = rules.MIM_C + rules.M2_B + rules.TV1_A + rules.TV1_C + rules.GRID + rules.TV1_D
    return (-lead, -rules.MIM_C, part.side + rules.MIM_C, part.side + rules.MIM_C)


def bridge(canvas, frame, part, reach, landing=(3.4, 2.2)):
    """The emitter bridge CE, a square cmim whose two plates leave on opposite sides to landings at distance reach.

    The top plate leaves to the left on TopMetal1 and drops through TopVia1 to a Metal5 landing. The bottom plate
    leaves to the right on Metal5. Each landing is a Metal5 box centred reach outside the plate, and the anchors
    plus and minus are the halves of the landings nearer the plate, free of TopVia1, where Metal4 comes up.
    """
    side = part.side
    cell = canvas.pcell("cmim", w=um(side), l=um(side))
    canvas.place(cell, frame)
    middle = side / 2
    along, across = landing[0] / 2, landing[1] / 2
    plate = canvas.shapes_of(cell, rules.TOPMETAL1)[0]

    # Lead the top plate out to the left landing
    left = -reach
    canvas.rect(rules.TOPMETAL1, frame.box(left - along, middle - across, plate[0] + rules.TM1_A, middle + across))
    canvas.rect(rules.METAL5, frame.box(left - along, middle - across, left + along, middle + across))
    cut_array(canvas, rules.TOPVIA1, frame.box(left - along, middle - across, left, middle + across))

    # Lead the bottom plate out to the right landing
    right = side + reach
    canvas.rect(rules.METAL5, frame.box(side, middle - across, right + along, middle + across))

    return Placed(frame.box(left - along, -rules.MIM_C, right + along, side + rules.MIM_C), [], {
        "plus": frame.box(left, middle - across, left + along, middle + across),
        "minus": frame.box(right - along, middle - across, right, middle + across),
    })


# High-voltage NMOS

def nmos(canvas, frame, part, drain, gate, source):
    """An sg13_hv_nmos with its gates strapped on top, drains and sources joined by Metal2 buses."""
    cell = canvas.pcell("nmosHV", w=um(part.w), l=um(part.l), ng=str(part.ng))
    canvas.place(cell, frame)
    height = part.w / part.ng
    bars = sorted((b for b in canvas.shapes_of(cell, rules.METAL1)), key=lambda b: b[0])
    fingers = sorted((b for b in canvas.shapes_of(cell, rules.GATPOLY) if b[3] - b[1] > height), key=lambda b: b[0])
    sources = bars[0::2]
    drains = bars[1::2]

    # Strap the gates on GatPoly above the channel
    contact_bottom = height + rules.M1_B
    strap_bottom = height + rules.GAT_D
    strap_top = contact_bottom + rules.CNT_A + rules.CNT_D
    canvas.rect(rules.GATPOLY, frame.box(fingers[0][0], strap_bottom, fingers[-1][2], strap_top))
    gate_contacts = []
    for finger in fingers:
        centre = (finger[0] + finger[2]) / 2
        gate_contacts.append(frame.box(centre - rules.CNT_A / 2, contact_bottom, centre + rules.CNT_A / 2, contact_bottom + rules.CNT_A))
        canvas.rect(rules.CONT, gate_contacts[-1])
    metal_top = contact_bottom + rules.VIA_PAD
    first = (fingers[0][0] + fingers[0][2]) / 2 - rules.CNT_A / 2 - rules.V_C1
    last = (fingers[-1][0] + fingers[-1][2]) / 2 + rules.CNT_A / 2 + rules.V_C1
    shortfall = rules.M1_D / rules.VIA_PAD - (last - first)
    if shortfall > 0:
        first, last = first - shortfall / 2 - 0.01, last + shortfall / 2 + 0.01
    canvas.rect(rules.METAL1, frame.box(first, contact_bottom, last, metal_top))
    oxide = canvas.shapes_of(cell, rules.THICKGATEOX)[0]
    canvas.rect(rules.THICKGATEOX, frame.box(oxide[0], oxide[1], oxide[2], strap_top + (oxide[3] - fingers[0][3])))

    # Join drains near the top and sources near the bottom on Metal2
    def bus(group, y):
        half = rules.VIA_PAD / 2
        for bar in group:
            x = (bar[0] + bar[2]) / 2
            canvas.rect(rules.METAL1, frame.box(x - half, y - half, x + half, y + half))
            canvas.rect(rules.VIA1, frame.box(x - rules.V_A / 2, y - rules.V_A / 2, x + rules.V_A / 2, y + rules.V_A / 2))
        left = (group[0][0] + group[0][2]) / 2 - half - 0.2
        right = (group[-1][0] + group[-1][2]) / 2 + half + 0.2
        canvas.rect(rules.METAL2, frame.box(left, y - half, right, y + half))
        buses.append(frame.box(left, y - half, right, y + half))
        return (left + right) / 2

    buses = []

    drain_y = math.floor((height - 0.4) / rules.GRID) * rules.GRID
    source_y = math.ceil(0.4 / rules.GRID) * rules.GRID
    drain_x = bus(drains, drain_y)
    source_x = bus(sources, source_y)
    gate_x = (first + last) / 2
    box = cell.dbbox()
    dx, dy = frame.point(drain_x, drain_y)
    sx, sy = frame.point(source_x, source_y)
    gx, gy = frame.point(gate_x, contact_bottom + rules.VIA_PAD / 2)
    return Placed(frame.box(box.left, box.bottom, box.right, strap_top + 0.5), [
        Access(drain, 2, snap(dx), dy),
        Access(source, 2, snap(sx), sy),
        Access(gate, 1, gx, gy, 0, 1),
    ], {"drain": buses[0], "source": buses[1], "gate": frame.box(first, contact_bottom, last, metal_top),
                               "gate_contacts": gate_contacts})


# Device cover

def cover(cell):
    """Area in um2 that the boxes of a cell's instances cover, counting an overlap once."""
    boxes = pya.Region()
    for instance in cell.each_inst():
        boxes.insert(instance.bbox())
    if boxes.is_empty():
        raise ValueError(f"the cell {cell.name} holds no device")
    return boxes.merged().area() * cell.layout().dbu ** 2


# Substrate tie

def tie(canvas, x, bottom, top, side):
    """A straight vertical ptap strip centred on x, reached for gnd from its middle towards side."""
    half = 0.25
    margin = rules.PSD_C1 + 0.07
    canvas.rect(rules.ACTIV, (x - half, bottom, x + half, top))
    canvas.rect(rules.PSD, (x - half - margin, bottom - margin, x + half + margin, top + margin))
    canvas.rect(rules.METAL1, (x - half, bottom, x + half, top))
    pitch = rules.CNT_A + rules.CNT_B + 0.16
    count = int((top - bottom - 2 * rules.CNT_C - rules.CNT_A) // pitch) + 1
    start = (bottom + top) / 2 - (count - 1) * pitch / 2
    size = rules.CNT_A / 2
    for index in range(count):
        y = start + index * pitch
        canvas.rect(rules.CONT, (x - size, y - size, x + size, y + size))
    middle = snap((bottom + top) / 2)
    return Placed((x - half - margin, bottom - margin, x + half + margin, top + margin), [
        Access("gnd", 1, x, middle, side, 0),
    ])


# Substrate ring

def guard_ring(canvas, left, bottom, right, top, width=0.5):
    """A closed ptap ring, its centre line on the given box. Returns its outer box."""
    half = width / 2
    outer = (left - half, bottom - half, right + half, top + half)
    inner = (left + half, bottom + half, right - half, top - half)
    margin = rules.PSD_C1 + 0.07
    for pair, grow in ((rules.ACTIV, 0), (rules.PSD, margin)):
        region = pya.DBox(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        hole = pya.DBox(inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
        shape = pya.Region(region.to_itype(canvas.layout.dbu)) - pya.Region(hole.to_itype(canvas.layout.dbu))
        canvas.top.shapes(canvas.layer(pair)).insert(shape)
    metal = pya.Region(pya.DBox(*outer).to_itype(canvas.layout.dbu)) - pya.Region(pya.DBox(*inner).to_itype(canvas.layout.dbu))
    canvas.top.shapes(canvas.layer(rules.METAL1)).insert(metal)

    # Contacts along the four sides
    pitch = rules.CNT_A + rules.CNT_B + 0.16
    size = rules.CNT_A / 2
    for start, end, fixed, horizontal in ((left, right, bottom, True), (left, right, top, True),
                                          (bottom + pitch, top - pitch, left, False), (bottom + pitch, top - pitch, right, False)):
        count = int((end - start) // pitch) + 1
        offset = start + ((end - start) - (count - 1) * pitch) / 2
        for index in range(count):
            along = offset + index * pitch
            x, y = (along, fixed) if horizontal else (fixed, along)
            canvas.rect(rules.CONT, (x - size, y - size, x + size, y + size))
    return (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
