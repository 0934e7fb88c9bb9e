# Mixer layout generator

import math
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pewit import design  # noqa: E402
from pewit.layout import devices, rules  # noqa: E402
from pewit.layout.devices import Access, Canvas, Frame  # noqa: E402
from pewit.layout.router import Grid, RoutingError, beyond, snap  # noqa: E402

# Spacing in um
BAND_GAP = 3.0
SIDE_GAP = 4.0
RING_CLEARANCE = 3.0
RING_WIDTH = 0.5
TAP_SPACING = 8.0
TIE_GAP = 1.0
SINK_GAP = 2.0
RESISTOR_GAP = 2.0
RE_GAP = 1.0
BASE_CHANNEL = 3.4
PORT_CLEARANCE = 2.0

# Hand-drawn low-resistance paths
HEAD_EXTENSION = 0.9
RISER_HALF = 0.75

# The emitter straps span two routing steps either side of the row's centre line plus half a track,
# so that their edges fall on track edges and the router's one-step halo keeps other nets clear.
STRAP_HALF = 2 * rules.GRID + rules.TRACK / 2

# Metal area and drawing grid
AREA_MARGIN = 0.01
DRAWING_GRID = 0.005


def up(value):
    return beyond(value, 1, 0)


def part_half(part):
    return devices.chain_width(part) / 2


def outward(box):
    """Grow a box to the 5 nm drawing grid."""
    left, bottom, right, top = box
    return (math.floor(left / DRAWING_GRID + 1e-6) * DRAWING_GRID, math.floor(bottom / DRAWING_GRID + 1e-6) * DRAWING_GRID,
            math.ceil(right / DRAWING_GRID - 1e-6) * DRAWING_GRID, math.ceil(top / DRAWING_GRID - 1e-6) * DRAWING_GRID)


class Mixer:
    def __init__(self, sizing):
        self.sizing = design.load(sizing)
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mixer")
        self.canvas = Canvas(self.layout, self.top)
        self.placed = []

    def add(self, placed):
        self.placed.append(placed)
        return placed

    # Bipolar rows

    def npn_row(self, y, names, nx, nets):
        pitch = devices.npn_pitch(nx)
        count = len(names)
        top = bottom = y
        for index, name in enumerate(names):
            x = (index - (count - 1) / 2) * pitch
            frame = Frame(x, y, mirror=x > 0)
            placed = self.add(devices.npn(self.canvas, frame, nx, *nets[name]))
            top, bottom = max(top, placed.box[3]), min(bottom, placed.box[1])
        return bottom, top, count * pitch / 2

    def quad(self, y):
        units = self.sizing.q_lo.units
        names = ["dummy"] + ["q3"] * units + ["q6"] * units + ["q5"] * units + ["q4"] * units + ["dummy"]
        nets = {"q3": ("if_p", "lb_p", "c1"), "q4": ("if_n", "lb_n", "c1"), "q5": ("if_n", "lb_p", "c2"),
                "q6": ("if_p", "lb_n", "c2"), "dummy": ("gnd", "gnd", "gnd")}
        return self.npn_row(y, names, self.sizing.q_lo.nx, nets)

    def transconductor(self, y):
        units = self.sizing.q_rf.units
        names = ["q1"] * units + ["q2"] * units
        nets = {"q1": ("c1", "b1", "e1"), "q2": ("c2", "b2", "e2")}
        first = len(self.placed)
        row = self.npn_row(y, names, self.sizing.q_rf.nx, nets)
        self.plates = {"e1": [], "e2": []}
        for placed, name in zip(self.placed[first:], names):
            net = nets[name][2]
            self.drop_nets(placed, net)
            self.plates[net].append((placed.anchors["emitter"], placed.anchors["emitter_cuts"]))
        return row

    # Pairs either side of the axis

    def pair(self, draw, x, y, left_nets, right_nets, **options):
        """Draw a primitive at (-x, y) for the p side and its mirror image at (x, y) for the n side."""
        first = self.add(draw(self.canvas, Frame(-x, y), *left_nets, **options))
        second = self.add(draw(self.canvas, Frame(x, y, mirror=True), *right_nets, **options))
        return first, second

    def chain(self, part):
        def draw(canvas, frame, first, last):
            return devices.resistor_chain(canvas, frame, part, first, last)
        return draw

    def cap(self, part):
        def draw(canvas, frame, plus, minus):
            return devices.capacitor(canvas, frame, part, plus, minus)
        return draw

    def sink(self, part):
        def draw(canvas, frame, drain, gate, source):
            return devices.nmos(canvas, frame, part, drain, gate, source)
        return draw

    # Floor plan

    def build(self):
        """Place every device from the bottom up, with the symmetry axis at x = 0.

        The centre column holds RS1, RSR, RS2 and RREF, the sinks MT1, MR and MT2, the bridge CE, the
        transconductor row Q1 Q1 Q2 Q2 with RE1 and RE2 at its ends, the quad row D Q3 Q6 Q5 Q4 D, and the
        loads RL1 and RL2. The side columns hold CLO, RLO, CRF, RB and RBL, with the LO divider and the base
        divider below them. Every paired device is mirrored about the axis, and so are the routes of the
        pairs if, lo, rf, b and x. The quad's c1, c2, lb_p and lb_n cross the axis and are routed as they fall.
        """
        parts = self.sizing
        y = up(RING_CLEARANCE)
        self.claims = []
        self.drops = []

        # Sinks and the mirror reference, above the resistors that degenerate them
        resistor_height = max(part.l for part in (parts.rs, parts.rsr, parts.rref)) + 1.22
        sink_y = up(y + resistor_height + BAND_GAP)
        sink_width = self._nmos_width(parts.sink)
        reference_width = self._nmos_width(parts.reference)
        sink_x = up(reference_width / 2 + SINK_GAP) + sink_width
        left_sink, right_sink = self.pair(self.sink(parts.sink), sink_x, sink_y, ("x1", "g", "s1"), ("x2", "g", "s2"))
        reference = self.add(devices.nmos(self.canvas, Frame(-reference_width / 2, sink_y), parts.reference, "g", "g", "sr"))
        self.drop_nets(left_sink, "s1")
        self.drop_nets(right_sink, "s2")
        self.drop_nets(reference, "sr")

        # Tie the substrate beside the sinks, within the latch-up reach of every NMOS diffusion
        tie_x = snap(left_sink.box[0] - TIE_GAP)
        for side in (-1, 1):
            self.add(devices.tie(self.canvas, side * tie_x, left_sink.box[1], left_sink.box[3] - 0.5, side))

        # Hang RS1, RS2 and RSR straight below the source buses, gnd end down
        for sink, part, net, mirror in ((left_sink, parts.rs, "s1", False), (right_sink, parts.rs, "s2", True),
                                        (reference, parts.rsr, "sr", False)):
            self._source_resistor(sink, part, net, y, mirror)

        # Feed the reference from vcc, left of RS1
        rref_x = snap(-sink_x - part_half(parts.rs) - RESISTOR_GAP - devices.chain_width(parts.rref))
        self.add(devices.resistor_chain(self.canvas, Frame(rref_x, y), parts.rref, "g", "vcc"))
        y = up(max(p.box[3] for p in self.placed) + BAND_GAP)

        # Place the bridge so that its landings sit under RE1 and RE2 at the row ends
        row_half = self._row_half(self.sizing.q_rf.nx, 2 * parts.q_rf.units)
        re_x = up(row_half + RE_GAP + parts.re.w / 2 + 0.2)
        side = parts.ce.side
        ce = self.add(devices.bridge(self.canvas, Frame(-side / 2, y + rules.MIM_C), parts.ce, re_x - side / 2))
        y = up(ce.box[3] + BAND_GAP)

        # Transconductor row with RE1 and RE2 at its ends
        row_y = up(y + BASE_CHANNEL)
        _, top, _ = self.transconductor(row_y)
        self._degeneration(row_y, re_x, ce)
        y = up(top + BAND_GAP)

        # Quad row
        row_y = up(y + 3.4)
        _, top, _ = self.quad(row_y)
        y = up(top + BAND_GAP)

        # Loads above the if_p and if_n halves of the quad
        load_x = snap(devices.npn_pitch(parts.q_lo.nx) * (parts.q_lo.units + 0.5) + devices.chain_width(parts.rl) / 2)
        self.pair(self.chain(parts.rl), load_x, up(y + 0.6), ("if_p", "vcc"), ("if_n", "vcc"))
        core_top = max(p.box[3] for p in self.placed)

        # Side columns, from the top down
        centre_half = max(max(abs(p.box[0]), abs(p.box[2])) for p in self.placed)
        column = up(centre_half + SIDE_GAP)
        y = core_top
        cap_side = parts.clo.side
        y = snap(y - cap_side - rules.MIM_C)
        self.pair(self.cap(parts.clo), column + 2.5 + cap_side, y, ("lo_p", "lb_p"), ("lo_n", "lb_n"))
        y = snap(y - BAND_GAP - parts.rlo.l - 1.0)
        self.pair(self.chain(parts.rlo), column + 3.0, y, ("nl", "lb_p"), ("nl", "lb_n"))
        y = snap(y - BAND_GAP - parts.crf.side - 2 * rules.MIM_C)
        self.pair(self.cap(parts.crf), column + 2.5 + parts.crf.side, y, ("rf_p", "b1"), ("rf_n", "b2"))
        y = snap(y - BAND_GAP - parts.rb.l - 1.0)
        self.pair(self.chain(parts.rb), column + 3.0, y, ("nb", "b1"), ("nb", "b2"))
        y = snap(y - BAND_GAP - parts.rbl.l - 1.0)
        self.pair(self.chain(parts.rbl), column + devices.chain_width(parts.rbl) + 1.0, y, ("vcc", "c1"), ("vcc", "c2"))

        # Dividers below the side columns
        y = snap(y - BAND_GAP - max(parts.rd_top.l, parts.rd_bottom.l, parts.rb_top.l, parts.rb_bottom.l) - 1.0)
        y = max(y, up(RING_CLEARANCE))
        x = -(column + devices.chain_width(parts.rd_bottom) + devices.chain_width(parts.rd_top) + 2.5)
        self.add(devices.resistor_chain(self.canvas, Frame(snap(x), y), parts.rd_top, "nl", "vcc"))
        self.add(devices.resistor_chain(self.canvas, Frame(snap(x + devices.chain_width(parts.rd_top) + 2.5), y), parts.rd_bottom, "gnd", "nl"))
        x = column
        self.add(devices.resistor_chain(self.canvas, Frame(snap(x), y), parts.rb_top, "nb", "vcc"))
        self.add(devices.resistor_chain(self.canvas, Frame(snap(x + devices.chain_width(parts.rb_top) + 2.5), y), parts.rb_bottom, "gnd", "nb"))

        self._finish()

    # Low-resistance paths drawn by hand

    def drop_nets(self, placed, *nets):
        """Take terminals out of routing where the floor plan draws the connection itself."""
        placed.terminals = [access for access in placed.terminals if access.net not in nets]

    def claim(self, net, layer, box):
        """Remember a drawn Metal3 or Metal4 box, so that the router keeps other nets clear of it."""
        self.claims.append((net, layer, box))

    def _source_resistor(self, sink, part, net, y, mirror):
        """A source resistor centred under a sink, joined to its source bus on wide Metal2 and dropped to the ring."""
        if part.segments % 2 == 0:
            raise SystemExit(f"layout: the {net} resistor needs an odd number of segments, so its ends are top and bottom")
        bus = sink.anchors["source"]
        centre = (bus[0] + bus[2]) / 2
        origin = centre + part.w / 2 if mirror else centre - part.w / 2
        placed = self.add(devices.resistor_chain(self.canvas, Frame(origin, y, mirror), part, "gnd", net))
        self.drop_nets(placed, "gnd", net)
        head = placed.anchors["last"]
        pad = (head[0], head[1], head[2], head[3] + HEAD_EXTENSION)
        self.canvas.rect(rules.METAL1, pad)
        self.canvas.rect(rules.METAL2, (head[0], head[1], head[2], bus[3]))
        devices.cut_array(self.canvas, rules.VIA1, pad, avoid=[placed.anchors["last_contact"]])
        self.drops.append(placed.anchors["first"])

    def _row_half(self, nx, count):
        cell = self.canvas.pcell("npn13G2", Nx=nx)
        return (count - 1) / 2 * devices.npn_pitch(nx) + cell.dbbox().width() / 2

    def _degeneration(self, row_y, re_x, ce):
        """RE1 and RE2 at the transconductor row ends, with e1, e2, x1 and x2 on wide metal and via arrays."""
        parts = self.sizing
        w, l = parts.re.w, parts.re.l
        if parts.re.segments != 1:
            raise SystemExit("layout: RE must be one straight segment")
        frame_y = row_y - (l + 0.28)
        for side, emitter, bridge_net, landing in ((-1, "e1", "x1", "plus"), (1, "e2", "x2", "minus")):
            frame = Frame(side * re_x - w / 2, frame_y) if side < 0 else Frame(re_x + w / 2, frame_y, mirror=True)
            placed = self.add(devices.resistor_chain(self.canvas, frame, parts.re, bridge_net, emitter))
            self.drop_nets(placed, emitter, bridge_net)
            top_head, low_head = placed.anchors["last"], placed.anchors["first"]

            # Join the emitter plates and the top head on Metal3
            upper = (top_head[0], top_head[1], top_head[2], top_head[3] + HEAD_EXTENSION)
            self.canvas.rect(rules.METAL1, upper)
            self.canvas.rect(rules.METAL2, upper)
            devices.cut_array(self.canvas, rules.VIA1, upper, avoid=[placed.anchors["last_contact"]])
            devices.cut_array(self.canvas, rules.VIA2, (upper[0], upper[1], upper[2], row_y + STRAP_HALF))
            plates = self.plates[emitter]
            outer = max(abs(top_head[0]), abs(top_head[2]))
            inner = min(min(abs(b[0]), abs(b[2])) for b, _ in plates)
            strap = (min(side * inner, side * outer), row_y - STRAP_HALF, max(side * inner, side * outer), row_y + STRAP_HALF)
            self.canvas.rect(rules.METAL3, strap)
            self.claim(emitter, 3, strap)
            for plate, cuts in plates:
                devices.cut_array(self.canvas, rules.VIA2, plate, avoid=cuts)

            # Drop the bottom head to Metal4 and run down to the bridge landing
            lower = (low_head[0], low_head[1] - HEAD_EXTENSION, low_head[2], low_head[3])
            devices.stack(self.canvas, lower, 1, 4, avoid=[placed.anchors["first_contact"]])
            self.claim(bridge_net, 3, lower)
            land = ce.anchors[landing]
            centre = (land[0] + land[2]) / 2
            riser = (centre - RISER_HALF, land[1], centre + RISER_HALF, lower[3])
            self.canvas.rect(rules.METAL4, riser)
            devices.cut_array(self.canvas, rules.VIA4, land)
            self.canvas.rect(rules.METAL4, land)
            self.claim(bridge_net, 4, riser)
            self.claim(bridge_net, 4, land)
            self.claim(bridge_net, 4, lower)

    def _nmos_width(self, part):
        cell = self.canvas.pcell("nmosHV", w=devices.um(part.w), l=devices.um(part.l), ng=str(part.ng))
        return cell.dbbox().width()

    # Ring, pins, routes and ports

    def _finish(self):
        left = min(p.box[0] for p in self.placed)
        right = max(p.box[2] for p in self.placed)
        bottom = min(p.box[1] for p in self.placed)
        top = max(p.box[3] for p in self.placed)
        half = up(max(-left, right) + RING_CLEARANCE)
        ring_bottom = -up(-bottom + RING_CLEARANCE) if bottom < 0 else snap(bottom - RING_CLEARANCE)
        ring_top = up(top + RING_CLEARANCE)
        outer = devices.guard_ring(self.canvas, -half, ring_bottom, half, ring_top, RING_WIDTH)
        self.outer = outer
        grid = Grid(half, ring_bottom, ring_top)
        self.grid = grid

        # Keep the router clear of the hand-drawn paths
        strap_nodes = {}
        for net, layer, box in self.claims:
            nodes = grid.claim_box(net, layer, box)
            if layer == 4:
                strap_nodes.setdefault(net, []).extend(nodes)

        # Drop the source resistors' gnd heads onto the ring
        ring_inner = ring_bottom + RING_WIDTH / 2
        for head in self.drops:
            self.canvas.rect(rules.METAL1, (head[0], ring_inner - RING_WIDTH, head[2], head[3]))

        # Reach every terminal from the grid
        for placed in self.placed:
            for access in placed.terminals:
                self._reach(access)

        # Ports on the cell edge
        ports = {
            "if_p": (-snap(half / 3), ring_top, 0, 1), "if_n": (snap(half / 3), ring_top, 0, 1),
            "vcc": (0.0, ring_top, 0, 1),
            "lo_p": (-half, snap(ring_top - (ring_top - ring_bottom) / 4), -1, 0),
            "lo_n": (half, snap(ring_top - (ring_top - ring_bottom) / 4), 1, 0),
            "rf_p": (-half, snap((ring_top + ring_bottom) / 2), -1, 0),
            "rf_n": (half, snap((ring_top + ring_bottom) / 2), 1, 0),
        }
        # Tap the ring for gnd
        taps = []
        for side in (-1, 1):
            for y in self._spread(ring_bottom + 2.0, ring_top - 2.0):
                taps.append(Access("gnd", 1, side * half, y, -side, 0))
        for y_edge, inward in ((ring_bottom, 1), (ring_top, -1)):
            for x in self._spread(-half + 2.0, half - 2.0):
                taps.append(Access("gnd", 1, x, y_edge, 0, inward))
        taps = [tap for tap in taps if all(abs(tap.x - x) + abs(tap.y - y) > PORT_CLEARANCE for x, y, _, _ in ports.values())]
        tap_nodes = [self._reach(tap, draw=False) for tap in taps]

        # Lead the ports out
        for net, (x, y, dx, dy) in ports.items():
            self._port(net, x, y, dx, dy)

        # Route, mirrored pairs first
        try:
            for net, partner in (("if_p", "if_n"), ("lo_p", "lo_n"), ("rf_p", "rf_n"), ("b1", "b2")):
                grid.route(net, partner=partner)
            grid.route("x1", tree=strap_nodes["x1"], partner="x2")
            for net in ("lb_p", "lb_n", "c1", "c2", "g", "nb", "nl", "vcc"):
                grid.route(net)
            grid.route("gnd", tree=tap_nodes)
        except RoutingError as error:
            raise SystemExit(f"layout: {error}") from None

        # Draw only the ring taps that a gnd route reached, so no lone pad is left below the least area
        used = {node for net, path in grid.paths if net == "gnd" for node in path}
        for tap, node in zip(taps, tap_nodes):
            if node in used:
                self._reach(tap)
        for layer, box in grid.shapes():
            self.canvas.rect(layer, box)

        # Label gnd on the ring
        self.canvas.text((rules.METAL1[0], rules.TEXT), "gnd", 0.0, ring_bottom)

    def _spread(self, start, end):
        count = max(2, int((end - start) // TAP_SPACING) + 1)
        step = (end - start) / (count - 1)
        return [snap(start + index * step) for index in range(count)]

    def _reach(self, access, draw=True):
        """Draw the vias from a terminal up to its grid node, and register the node as a pin."""
        if not draw:
            return self.grid.add_pin(access.net, 3, *self._landing(access))
        c = self.canvas
        pad = rules.VIA_PAD / 2
        if access.metal == 5:
            c.via(rules.VIA4, rules.METAL4, rules.METAL5, access.x, access.y)
            return self.grid.add_pin(access.net, 4, access.x, access.y)
        if access.metal == 2:
            x, y = snap(access.x), snap(access.y)
            c.via(rules.VIA2, rules.METAL2, rules.METAL3, x, y)
            return self.grid.add_pin(access.net, 3, x, y)
        x, y = self._landing(access)
        spread = (access.vias - 1) * (rules.V_A + rules.V_B) / 2
        for index in range(access.vias):
            offset = -spread + index * (rules.V_A + rules.V_B)
            vx, vy = (access.x + offset, access.y) if access.dy else (access.x, access.y + offset)
            half = rules.V_A / 2
            c.rect(rules.VIA1, (vx - half, vy - half, vx + half, vy + half))
        # Stretch the Metal2 stub along its direction so that it meets the least area
        if access.dy:
            left, right = min(access.x - spread, x) - pad, max(access.x + spread, x) + pad
            length = rules.M_D / (right - left) + AREA_MARGIN
            if access.dy > 0:
                low = access.y - pad
                box = (left, low, right, max(y + pad, low + length))
            else:
                high = access.y + pad
                box = (left, min(y - pad, high - length), right, high)
        else:
            low, high = min(access.y - spread, y) - pad, max(access.y + spread, y) + pad
            length = rules.M_D / (high - low) + AREA_MARGIN
            if access.dx > 0:
                left = access.x - pad
                box = (left, low, max(x + pad, left + length), high)
            else:
                right = access.x + pad
                box = (min(x - pad, right - length), low, right, high)
        c.rect(rules.METAL2, outward(box))
        c.via(rules.VIA2, rules.METAL2, rules.METAL3, x, y)
        return self.grid.add_pin(access.net, 3, x, y)

    def _landing(self, access):
        if access.dy:
            return snap(access.x), beyond(access.y, access.dy, 0)
        return beyond(access.x, access.dx, 0), snap(access.y)

    def _port(self, net, x, y, dx, dy):
        """A port: a grid pin on Metal3 at the cell edge, led out to the outer edge and labelled."""
        node = self.grid.add_pin(net, 3, x, y)
        half = rules.TRACK / 2
        if dy:
            edge = self.outer[3] if dy > 0 else self.outer[1]
            box = (x - half, min(y, edge), x + half, max(y, edge))
        else:
            edge = self.outer[2] if dx > 0 else self.outer[0]
            box = (min(x, edge), y - half, max(x, edge), y + half)
        self.canvas.rect(rules.METAL3, box)
        self.canvas.rect((rules.METAL3[0], rules.PIN), box)
        self.canvas.text((rules.METAL3[0], rules.TEXT), net, x, y)
        return node

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"layout: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


def main():
    sizing = globals().get("sizing", "design/mixer.toml")
    output = globals().get("output", "build/gds/mixer.gds")
    mixer = Mixer(sizing)
    mixer.build()
    mixer.write(output)


main()
