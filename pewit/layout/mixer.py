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
from pewit.layout.devices import Access, Canvas, Frame, Placed  # noqa: E402
from pewit.layout.packing import Packer  # noqa: E402
from pewit.layout.router import Grid, RoutingError, beyond, snap  # noqa: E402

# Spacing in um
BAND_GAP = 3.0
RING_CLEARANCE = 3.0
RING_WIDTH = 0.5
TAP_SPACING = 8.0
TIE_GAP = 1.0
SINK_GAP = 3.0
RESISTOR_GAP = 2.0
RE_GAP = 1.0
BASE_CHANNEL = 3.4
PORT_CLEARANCE = 2.0
PACK_GAP = 1.5

# Height in um of the sink gate bus above the gate contacts' Metal1
GATE_BUS_LIFT = 0.06

# Distances in um from the c pins and the followers within which the bleeds and the follower bias go first,
# even where they grow the cell
BLEED_REACH = 30.0
FOLLOWER_REACH = 25.0

# Least distance in um from the bridge's plate edge to the centre of each landing, which keeps the
# landings of a narrow transconductor row clear of a wide CE
BRIDGE_REACH = 4.0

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
        self.parts = []

    def add(self, placed, name=None):
        self.placed.append(placed)
        if name:
            self.parts.append((name, placed.box))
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
        """Q3 to Q6 as two rows of units with a dummy at each end, hand-routed, and the cascodes Q7 and Q8 above.

        Row A and row B below it, flipped so that the bases of both rows face each other across the LO band,
        follow QuadBlock.PATTERNS. With two units per device row A holds Q3 Q6 Q4 Q5 and row B Q5 Q4 Q6 Q3,
        so each device's units share one centroid. The rows, their bases and their straps up to Metal2 are
        their own mirror image with k_p and k_n, c1 and c2 swapped and lb_p and lb_n kept, which gives each
        LO net the same coupling to k_p as to k_n. The emitter lanes above take c1 and c2 on different
        metals. y is the bottom of the block. Returns its top.
        """
        block = QuadBlock(self, y)
        self.band_y = block.band
        self.c_pin_y = block.low - block.STRAP_OFFSET
        return block.draw()

    def transconductor(self, y):
        units = self.sizing.q_rf.units
        names = ["q1"] * units + ["q2"] * units
        nets = {"q1": ("c1", "b1", "e1"), "q2": ("c2", "b2", "e2")}
        first = len(self.placed)
        row = self.npn_row(y, names, self.sizing.q_rf.nx, nets)
        self.parts.append(("Q1 Q2", (-row[2], row[0], row[2], row[1])))
        self.plates = {"e1": [], "e2": []}
        for placed, name in zip(self.placed[first:], names):
            net = nets[name][2]
            self.drop_nets(placed, net)
            self.plates[net].append((placed.anchors["emitter"], placed.anchors["emitter_cuts"]))
        return row

    # Pairs either side of the axis

    def pair(self, draw, x, y, left_nets, right_nets, names=(None, None), **options):
        """Draw a primitive at (-x, y) for the p side and its mirror image at (x, y) for the n side."""
        first = self.add(draw(self.canvas, Frame(-x, y), *left_nets, **options), names[0])
        second = self.add(draw(self.canvas, Frame(x, y, mirror=True), *right_nets, **options), names[1])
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

        The centre column holds RS1 and RS2 under the sinks MT1, MR and MT2, the bridge CE, the transconductor
        row of Q1 units then Q2 units with RE1 and RE2 at its ends, the quad block, CC between the loads RL1 and
        RL2, and the filter row. The other parts are packed around the column by _pack. Every paired device is
        mirrored about the axis, and so are the routes of the pairs if, lo, rf, b and x. The quad's c1, c2,
        lb_p and lb_n cross the axis and are routed as they fall.
        """
        parts = self.sizing
        y = up(RING_CLEARANCE)
        self.claims = []
        self.drops = []
        self.hand_pins = []

        # Sinks and the mirror reference, above the resistors that degenerate them
        self.floor = y
        sink_y = up(y + parts.rs.l + 1.22 + BAND_GAP)
        sink_width = self._nmos_width(parts.sink)
        reference_width = self._nmos_width(parts.reference)
        sink_x = up(reference_width / 2 + SINK_GAP) + sink_width
        left_sink, right_sink = self.pair(self.sink(parts.sink), sink_x, sink_y, ("x1", "g", "s1"), ("x2", "g", "s2"),
                                           ("MT1", "MT2"))
        reference = self.add(devices.nmos(self.canvas, Frame(-reference_width / 2, sink_y), parts.reference, "g", "g", "sr"), "MR")
        self.drop_nets(left_sink, "s1")
        self.drop_nets(right_sink, "s2")

        # Join the sink gates on one Metal2 bus across the row, which meets the Metal2 stub of the reference's
        # routed gate, and leave only the reference's gate and drain to the router. A routed gate tree let
        # RREF's current pass one sink's gate branch, and its drop set MT1 and MT2 apart by enough to read
        # as LO leakage.
        self.drop_nets(left_sink, "g")
        self.drop_nets(right_sink, "g")

        # Take each sink's gate up on a Metal1 tab above its contacts, where a Via1 can't land on a Cont
        low = left_sink.anchors["gate"][3] + GATE_BUS_LIFT
        bus = (left_sink.anchors["gate"][0], low, right_sink.anchors["gate"][2], low + rules.VIA_PAD)
        self.canvas.rect(rules.METAL2, bus)
        for sink in (left_sink, right_sink):
            gate = sink.anchors["gate"]
            centre = (gate[0] + gate[2]) / 2
            self.canvas.rect(rules.METAL1, (centre - rules.VIA_PAD / 2, gate[1], centre + rules.VIA_PAD / 2, bus[3]))
            self.canvas.via(rules.VIA1, rules.METAL1, rules.METAL2, centre, (bus[1] + bus[3]) / 2)

        # Join the reference's gate via, which the router draws at its pin, up to the bus on Metal2
        pin = next(access for access in reference.terminals if access.metal == 1)
        self.canvas.rect(rules.METAL2, (pin.x - rules.VIA_PAD / 2, pin.y - rules.VIA_PAD / 2, pin.x + rules.VIA_PAD / 2, bus[3]))

        # Tie the substrate beside the sinks, within the latch-up reach of every NMOS diffusion
        tie_x = snap(left_sink.box[0] - TIE_GAP)
        for side in (-1, 1):
            self.add(devices.tie(self.canvas, side * tie_x, left_sink.box[1], left_sink.box[3] - 0.5, side))

        # Tie it between the reference and each sink too, since the wide sinks put the reference out of reach
        gap_x = snap((reference.box[2] + right_sink.box[0]) / 2)
        for side in (-1, 1):
            self.add(devices.tie(self.canvas, side * gap_x, left_sink.box[1], left_sink.box[3] - 0.5, side))

        # Hang RS1 and RS2 straight below the source buses, gnd end down
        for sink, net, mirror, name in ((left_sink, "s1", False, "RS1"), (right_sink, "s2", True, "RS2")):
            self._source_resistor(sink, parts.rs, net, y, mirror, name)
        y = up(max(p.box[3] for p in self.placed) + BAND_GAP)

        # Place the bridge so that its landings sit under RE1 and RE2 at the row ends
        row_half = self._row_half(self.sizing.q_rf.nx, 2 * parts.q_rf.units)
        side = parts.ce.side
        re_x = max(up(row_half + RE_GAP + parts.re.w / 2 + 0.2), up(side / 2 + BRIDGE_REACH))
        ce = self.add(devices.bridge(self.canvas, Frame(-side / 2, y + rules.MIM_C), parts.ce, re_x - side / 2), "CE")
        y = up(ce.box[3] + BAND_GAP)

        # Transconductor row with RE1 and RE2 at its ends
        row_y = up(y + BASE_CHANNEL)
        self.transconductor_y = row_y
        _, top, _ = self.transconductor(row_y)
        self._degeneration(row_y, re_x, ce)
        y = up(top + BAND_GAP)

        # Quad block and cascodes
        y = self.quad(up(top + BAND_GAP))
        y = up(y + BAND_GAP)

        # Put CC on the axis just above the cascode bases, with the loads either side of it
        left, bottom, right, top = devices.capacitor_box(parts.cc)
        bypass = self.add(devices.capacitor(self.canvas, Frame(snap(-(left + right) / 2), up(y - bottom)), parts.cc, "nc", "gnd"), "CC")
        load_x = snap(bypass.box[2] + PACK_GAP + devices.chain_box(self.canvas, parts.rl)[2])
        loads = self.pair(self.chain(parts.rl), load_x, up(y + 0.6), ("ld_p", "vcc"), ("ld_n", "vcc"), ("RL1", "RL2"))
        y = up(max(p.box[3] for p in (*loads, bypass)) + BAND_GAP)

        # Sallen-Key filters and followers above the loads
        y = self._filter(y)

        self._pack()
        self._finish()

    def _filter(self, y):
        """Per side, from the axis out: the follower, RFA, RFB, CFA and CFB, with RFC on the axis. Returns the top."""
        parts = self.sizing
        row = up(y + 3.4)
        first = len(self.placed)
        self.pair(lambda canvas, frame, *nets: devices.npn(canvas, frame, parts.q_follower.nx, *nets), 6.0, row,
                  ("nf", "fb_p", "if_p"), ("nf", "fb_n", "if_n"), ("Q9", "Q10"))
        x = 10.0
        self.pair(self.chain(parts.rfa), x + parts.rfa.w, y, ("ld_p", "fa_p"), ("ld_n", "fa_n"), ("RFA1", "RFA2"))
        x = snap(x + parts.rfa.w + RESISTOR_GAP)
        self.pair(self.chain(parts.rfb), x + parts.rfb.w, y, ("fa_p", "fb_p"), ("fa_n", "fb_n"), ("RFB1", "RFB2"))
        x = snap(x + parts.rfb.w + RESISTOR_GAP + 2.5)
        self.pair(self.cap(parts.cfa), x + parts.cfa.side, y + rules.MIM_C, ("fa_p", "if_p"), ("fa_n", "if_n"), ("CFA1", "CFA2"))
        x = snap(x + parts.cfa.side + 2 * rules.MIM_C + 4.0)
        self.pair(self.cap(parts.cfb), x + parts.cfb.side, y + rules.MIM_C, ("fb_p", "gnd"), ("fb_n", "gnd"), ("CFB1", "CFB2"))
        self.follower_y = row
        self.add(devices.resistor_chain(self.canvas, Frame(snap(-devices.chain_width(parts.rfc) / 2), y), parts.rfc, "nf", "vcc"), "RFC")
        return max(p.box[3] for p in self.placed[first:])

    def _pack(self):
        """Pack the feeds, couplings, dividers and bypass around the core, each near what it serves.

        The couplings stay level with the rows that they feed, so that b and lb run short and apart, and
        the bleed resistors reach up to the quad's c pins. The other parts go where they grow the cell
        least. Pairs are mirror images about the axis.
        """
        parts = self.sizing
        packer = Packer([p.box for p in self.placed], self.floor, PACK_GAP)
        half = max(max(-p.box[0], p.box[2]) for p in self.placed)

        def put(box, target, draw, nets, names, pair=False, level=None, reach=None, below=None):
            left, bottom, right, top = box
            x, y = packer.place(right - left, top - bottom, target, pair, level, reach, below)
            if pair:
                placed = self.pair(draw, snap(x + right), snap(y - bottom), *nets, names=names)
            else:
                placed = [self.add(draw(self.canvas, Frame(snap(x - left), snap(y - bottom)), *nets), names)]
            for item in placed:
                packer.add(item.box)
            return placed[0]

        # Couplings level with what they feed
        crf = put(devices.capacitor_box(parts.crf), (half, self.transconductor_y), self.cap(parts.crf),
                  (("rf_p", "b1"), ("rf_n", "b2")), ("CRF1", "CRF2"), pair=True, level=self.transconductor_y)
        self.rf_y = snap((crf.box[1] + crf.box[3]) / 2)
        clo = put(devices.capacitor_box(parts.clo), (half, self.band_y), self.cap(parts.clo),
                  (("lo_p", "lb_p"), ("lo_n", "lb_n")), ("CLO1", "CLO2"), pair=True, level=self.band_y)
        self.lo_y = snap((clo.box[1] + clo.box[3]) / 2)

        # Bleeds and follower bias near what they serve, the bleeds below the quad block, since its hand-drawn
        # straps leave c1 and c2 no way through it
        put(devices.chain_box(self.canvas, parts.rbl), (0.0, self.c_pin_y), self.chain(parts.rbl),
            (("vcc", "c1"), ("vcc", "c2")), ("RBL1", "RBL2"), pair=True, reach=BLEED_REACH, below=self.quad_window[1])
        put(devices.chain_box(self.canvas, parts.rfe), (0.0, self.follower_y), self.chain(parts.rfe),
            (("if_p", "gnd"), ("if_n", "gnd")), ("RFE1", "RFE2"), pair=True, reach=FOLLOWER_REACH)

        # Feeds beside the couplings
        put(devices.chain_box(self.canvas, parts.rb), (half, self.rf_y), self.chain(parts.rb),
            (("nb", "b1"), ("nb", "b2")), ("RB1", "RB2"), pair=True)
        put(devices.chain_box(self.canvas, parts.rlo), (half, self.lo_y), self.chain(parts.rlo),
            (("nl", "lb_p"), ("nl", "lb_n")), ("RLO1", "RLO2"), pair=True)

        # Dividers and the mirror reference wherever they grow the cell least
        for part, nets, name, target in ((parts.rc_bottom, ("gnd", "nc"), "RCB", (0.0, self.cascode_y)),
                                         (parts.rc_top, ("nc", "vcc"), "RCT", (0.0, self.cascode_y)),
                                         (parts.rsr, ("gnd", "sr"), "RSR", (0.0, self.floor)),
                                         (parts.rref, ("g", "vcc"), "RREF", (0.0, self.floor)),
                                         (parts.rd_bottom, ("gnd", "nl"), "RDB", (-half, self.lo_y)),
                                         (parts.rd_top, ("nl", "vcc"), "RDT", (-half, self.lo_y)),
                                         (parts.rb_bottom, ("gnd", "nb"), "RBB", (half, self.rf_y)),
                                         (parts.rb_top, ("nb", "vcc"), "RBT", (half, self.rf_y))):
            put(devices.chain_box(self.canvas, part), target, self.chain(part), nets, name)

        # IF-pin shunts last, into what room is left near the followers
        put(devices.capacitor_box(parts.cif), (0.0, self.follower_y), self.cap(parts.cif),
            (("if_p", "gnd"), ("if_n", "gnd")), ("CIF1", "CIF2"), pair=True, reach=FOLLOWER_REACH)

    # Low-resistance paths drawn by hand

    def drop_nets(self, placed, *nets):
        """Take terminals out of routing where the floor plan draws the connection itself."""
        placed.terminals = [access for access in placed.terminals if access.net not in nets]

    def claim(self, net, layer, box):
        """Remember a drawn Metal3 or Metal4 box, so that the router keeps other nets clear of it."""
        self.claims.append((net, layer, box))

    def _source_resistor(self, sink, part, net, y, mirror, name):
        """A source resistor centred under a sink, joined to its source bus on wide Metal2 and dropped to the ring."""
        if part.segments % 2 == 0:
            raise SystemExit(f"layout: the {net} resistor needs an odd number of segments, so its ends are top and bottom")
        bus = sink.anchors["source"]
        centre = (bus[0] + bus[2]) / 2
        origin = centre + part.w / 2 if mirror else centre - part.w / 2
        placed = self.add(devices.resistor_chain(self.canvas, Frame(origin, y, mirror), part, "gnd", net), name)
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
        for side, emitter, bridge_net, landing, name in ((-1, "e1", "x1", "plus", "RE1"), (1, "e2", "x2", "minus", "RE2")):
            frame = Frame(side * re_x - w / 2, frame_y) if side < 0 else Frame(re_x + w / 2, frame_y, mirror=True)
            placed = self.add(devices.resistor_chain(self.canvas, frame, parts.re, bridge_net, emitter), name)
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
            strap_nodes.setdefault((net, layer), []).extend(nodes)
        for net, layer, x, y in self.hand_pins:
            grid.add_pin(net, layer, x, y)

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
            "lo_p": (-half, self.lo_y, -1, 0),
            "lo_n": (half, self.lo_y, 1, 0),
            "rf_p": (-half, self.rf_y, -1, 0),
            "rf_n": (half, self.rf_y, 1, 0),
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
            grid.route("x1", tree=strap_nodes[("x1", 4)], partner="x2")
            grid.route("k_p", tree=strap_nodes[("k_p", 3)], partner="k_n")
            for net, partner in (("ld_p", "ld_n"), ("fa_p", "fa_n"), ("fb_p", "fb_n"), ("c1", "c2")):
                grid.route(net, partner=partner)
            for net in ("lb_p", "lb_n", "g", "sr", "nb", "nl", "nc", "nf", "vcc"):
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
        area = box.width() * box.height()

        # Count the device boxes once where they overlap, as the npn13G2 substrate rings of a row do
        used = devices.cover(self.top)

        # Print the sides to the 5 nm drawing grid, so that the area read from this line is the cell's own
        print(f"layout: wrote {path}, {box.width():.3f} x {box.height():.3f} um, {area:.0f} um2")
        print(f"layout: devices cover {used:.0f} um2, utilisation {100 * used / area:.1f}%")
        print("layout: quad block {:.3f} {:.3f} {:.3f} {:.3f} um".format(*self.quad_window))
        for name, part in self.parts:
            print("layout: part {} {:.3f} {:.3f} {:.3f} {:.3f} um".format(name.replace(" ", "_"), *part))


class QuadBlock:
    """The two-row quad, its LO band, the k and c straps and the cascodes, drawn by hand for symmetry."""

    # Row A above the band and row B below it, for each count of units per device. Each row is its own
    # mirror image with q3 and q5, q4 and q6 swapped, and holds k_p units on the left. For two and four
    # units row B is row A reversed, so every device has its centroid at the block's centre and each column's
    # two bases share an LO net. An odd count can't have a common centroid in two rows, so one and three
    # units take the arrangement of the least centroid error, with some columns split between lb_p above
    # and lb_n below. One unit puts q3 and q4, and q5 and q6, on the diagonals.
    PATTERNS = {
        1: (("q3", "q5"), ("q6", "q4")),
        2: (("q3", "q6", "q4", "q5"), ("q5", "q4", "q6", "q3")),
        3: (("q3", "q6", "q3", "q5", "q4", "q5"), ("q5", "q4", "q4", "q6", "q6", "q3")),
        4: (("q3", "q3", "q6", "q6", "q4", "q4", "q5", "q5"), ("q5", "q5", "q4", "q4", "q6", "q6", "q3", "q3")),
    }
    NETS = {"q3": ("k_p", "lb_p", "c1"), "q4": ("k_n", "lb_n", "c1"), "q5": ("k_n", "lb_p", "c2"),
            "q6": ("k_p", "lb_n", "c2")}

    # Offsets from a row centre in um
    ROW_SPACING = 6.66
    STRAP_OFFSET = 4.4
    CROSS_LOW = 5.5
    CROSS_HIGH = 6.5
    CASCODE_OFFSET = 11.0
    EMITTER_LANE = 0.45
    LANE_HALF = 0.17

    def __init__(self, mixer, bottom):
        self.mixer = mixer
        self.canvas = mixer.canvas
        sizing = mixer.sizing
        if sizing.q_lo.units not in self.PATTERNS:
            raise SystemExit(f"layout: the quad block is drawn for 1 to {max(self.PATTERNS)} units per quad device")
        if sizing.q_lo.nx > 2 or sizing.q_cascode.nx > 2 or sizing.q_cascode.units > 2:
            raise SystemExit("layout: the quad block is drawn for quad and cascode Nx of 1 or 2 and 1 or 2 cascode units")
        self.rows = self.PATTERNS[sizing.q_lo.units]
        self.device = devices.Npn(self.canvas, sizing.q_lo.nx)
        self.cascode = devices.Npn(self.canvas, sizing.q_cascode.nx)
        self.pitch = self.device.pitch
        count = len(self.rows[0])
        self.columns = [(index - (count + 1) / 2) * self.pitch for index in range(count + 2)]

        # Put the k risers between the outer units and the dummies, and the c risers just outside the
        # inner units' emitter plates, so that no riser cut lands on a cut of the units
        self.riser_x = sizing.q_lo.units * self.pitch
        self.c_riser_x = self.pitch / 2 + 1.0 + 1.85 * (sizing.q_lo.nx - 1)

        # Place the cascodes between quad columns, at the first gaps that their own pitch allows
        step = math.ceil(self.cascode.pitch / self.pitch - 1e-9) * self.pitch
        self.cascode_x = [self.pitch + index * step for index in range(sizing.q_cascode.units)]

        self.low = up(bottom + 5.75 + 0.5)
        self.band = up(self.low + self.ROW_SPACING / 2)
        self.low = self.band - self.ROW_SPACING / 2
        self.high = self.band + self.ROW_SPACING / 2

    def rect(self, layer, box, net=None):
        box = outward(box)
        self.canvas.rect(rules.METALS[layer], box)
        if net and layer in (3, 4):
            self.mixer.claim(net, layer, box)

    def cut(self, level, x, y):
        half = rules.V_A / 2
        self.canvas.rect(rules.VIAS[level], (x - half, y - half, x + half, y + half))

    def place(self, x, y, flipped, device=None):
        """One npn13G2 centred at (x, y), mirrored in x on the right half and in y in row B."""
        device = device or self.device
        mirrored = x > 0
        rotation = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                    (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[(mirrored, flipped)]
        origin = x + device.shift if mirrored else x - device.shift
        self.canvas.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(rotation, pya.DVector(origin, y))))
        sign = -1 if flipped else 1

        def flip(box):
            left, right = (-box[2], -box[0]) if mirrored else (box[0], box[2])
            return (x + left, y + min(sign * box[1], sign * box[3]), x + right, y + max(sign * box[1], sign * box[3]))

        return (flip(device.body), flip(device.collector_bar), flip(device.base_bar), flip(device.plate),
                [flip(c) for c in device.cuts])

    def draw(self):
        rows = []
        for centre, names, flipped in ((self.high, self.rows[0], False), (self.low, self.rows[1], True)):
            row = []
            for index, x in enumerate(self.columns):
                body, collector, base, plate, cuts = self.place(x, centre, flipped)
                name = names[index - 1] if 0 < index < len(self.columns) - 1 else "dummy"
                row.append((name, x, body, collector, base, plate, cuts))
            rows.append(row)
        self.dummies(rows)
        self.lo_band(rows)
        self.collectors(rows)
        self.emitters(rows)
        top = self.cascodes()
        boxes = [item[2] for row in rows for item in row]
        self.mixer.add(Placed((min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), top)), "Q3 to Q8")

        # Report the rows from strap to strap, the part of the block that the symmetry check reads
        self.mixer.quad_window = (min(b[0] for b in boxes), self.low - self.STRAP_OFFSET - 0.25,
                                  max(b[2] for b in boxes), self.high + self.STRAP_OFFSET + 0.25)
        return top

    def dummies(self, rows):
        """Short each dummy's terminals on Metal1 at its first emitter and leave its collector to the gnd router."""
        first = self.device.emitters[0]
        for row, up_side in zip(rows, (1, -1)):
            for name, x, body, collector, base, plate, cuts in row:
                if name != "dummy":
                    continue
                low = min(collector[1], base[1])
                high = max(collector[3], base[3])
                emitter = x - first if x > 0 else x + first
                self.rect(1, (emitter - 0.35, low, emitter + 0.35, high))
                y = (collector[1] + collector[3]) / 2
                self.mixer.add(Placed(body, [Access("gnd", 1, x, y, 0, up_side)]))

    def lo_band(self, rows):
        """Join the bases to lb_p on a Metal2 rail above the band centre and to lb_n below it.

        A column whose two bases share a net is joined across the band on Metal1. In a split column, lb_p
        above and lb_n below, each base drops to its own rail. lb_n is joined on Metal1 where its columns
        lie together about the axis, and on Metal2 otherwise.
        """
        units = range(1, len(self.columns) - 1)
        nets = {column: (self.NETS[rows[0][column][0]][1], self.NETS[rows[1][column][0]][1]) for column in units}
        for column in units:
            x = self.columns[column]
            upper, lower = rows[0][column][4], rows[1][column][4]
            above, below = nets[column]
            if above == below:
                self.rect(1, (x - 0.25, lower[1], x + 0.25, upper[3]))
            else:
                self.rect(1, (x - 0.25, self.band + 0.3, x + 0.25, upper[3]))
                self.rect(1, (x - 0.25, lower[1], x + 0.25, self.band - 0.3))
                self.cut(1, x, self.band - 0.5)

        # Join lb_p on Metal2 and run it out to the left past the dummy
        lb_p = [self.columns[column] for column in units if nets[column][0] == "lb_p"]
        feed = -snap(-self.columns[0] + self.pitch / 2 + 1.5 + self.device.shift)
        self.rect(2, (feed - 0.2, self.band + 0.3, max(lb_p) + 0.3, self.band + 0.7))
        for x in lb_p:
            self.cut(1, x, self.band + 0.5)

        # Join lb_n about the axis
        lb_n = [column for column in units if "lb_n" in nets[column]]
        together = all(nets[column] == ("lb_n", "lb_n") for column in lb_n) and lb_n == list(range(lb_n[0], lb_n[-1] + 1))
        left, right = self.columns[lb_n[0]], self.columns[lb_n[-1]]
        if together:
            self.rect(1, (left - 0.25, self.band - 0.7, right + 0.25, self.band - 0.3))
            self.cut(1, 0.0, self.band - 0.5)
            self.rect(2, (-0.2, self.band - 0.7, 0.65, self.band - 0.3))
        else:
            self.rect(2, (min(left - 0.3, -0.2), self.band - 0.7, max(right + 0.3, 0.65), self.band - 0.3))
            for column in lb_n:
                if nets[column] == ("lb_n", "lb_n"):
                    self.cut(1, self.columns[column], self.band - 0.5)

        # Lead lb_p out to the left on Metal3 and lb_n out to the right
        self.cut(2, feed, self.band + 0.5)
        self.rect(3, (feed - 0.2, self.band + 0.3, feed + 0.2, self.band + 0.7), "lb_p")
        self.cut(2, 0.45, self.band - 0.5)
        self.rect(3, (0.25, self.band - 0.65, -feed + 0.2, self.band - 0.35), "lb_n")
        self.mixer.hand_pins += [("lb_p", 3, feed, self.band + 0.5), ("lb_n", 3, -feed, self.band - 0.5)]

    def collectors(self, rows):
        """Strap the collectors above row A and below row B, and take row B's k_p and k_n up to the cascodes.

        Row A holds k_p on the left. Where row B holds it on the right, the risers cross above row A at two
        levels. Row A's straps reach over the cascodes' feeds.
        """
        feeds = {"k_p": [-x for x in self.cascode_x], "k_n": list(self.cascode_x)}
        sides = {}
        for row, side in zip(rows, (1, -1)):
            centre = self.high if side > 0 else self.low
            strap = centre + side * self.STRAP_OFFSET
            for name, x, body, collector, base, plate, cuts in row:
                if name == "dummy":
                    continue
                edge = collector[1] if side > 0 else collector[3]
                self.rect(1, (x - 0.3, min(edge, strap - 0.2), x + 0.3, max(edge, strap + 0.2)))
                self.cut(1, x, strap)
            for net in ("k_p", "k_n"):
                nets = [item for item in row if item[0] != "dummy" and self.NETS[item[0]][0] == net]
                xs = [item[1] for item in nets]
                left, right = min(xs) - 0.4, max(xs) + 0.4
                if side > 0:
                    left, right = min([left] + [x - 0.25 for x in feeds[net]]), max([right] + [x + 0.25 for x in feeds[net]])
                else:
                    sides[net] = -1 if xs[0] < 0 else 1
                    riser = sides[net] * self.riser_x
                    left, right = min(left, riser - 0.25), max(right, riser + 0.25)
                self.rect(2, (left, strap - 0.25, right, strap + 0.25))

        # Rise from row B's straps outside the units and cross above row A to the inner cascode's feed
        low_strap = self.low - self.STRAP_OFFSET
        high_strap = self.high + self.STRAP_OFFSET
        self.k_trees = {}
        for net, cross in (("k_p", self.CROSS_LOW), ("k_n", self.CROSS_HIGH)):
            riser = sides[net] * self.riser_x
            level = self.high + cross
            self.cut(2, riser, low_strap)
            self.rect(3, (riser - 0.25, low_strap - 0.25, riser + 0.25, low_strap + 0.8), net)
            self.cut(3, riser, low_strap + 0.55)
            self.rect(4, (riser - 0.25, low_strap + 0.3, riser + 0.25, level + 0.25), net)
            drop = feeds[net][0]
            self.rect(4, (min(riser, drop) - 0.25, level - 0.25, max(riser, drop) + 0.25, level + 0.25), net)
            self.cut(3, drop, level)
            for x in feeds[net]:
                self.cut(2, x, high_strap)
            self.k_trees[net] = (drop, high_strap, level)

    def emitter_cuts(self, x, y, plate, cuts):
        """Via2 cuts on an emitter plate along a lane, clear of the plate's Via1 cuts."""
        if self.device.nx == 1:
            for offset in (-0.6, 0.6):
                self.cut(2, x + offset, y)
            return
        half = self.LANE_HALF
        devices.cut_array(self.canvas, rules.VIA2, (plate[0] + 0.05, y - half, plate[2] - 0.05, y + half), avoid=cuts)

    def emitters(self, rows):
        """Strap the emitters in two lanes per row, and take c1 and c2 down on Metal5 either side of the axis."""
        lanes = {}
        plate_half = (self.device.plate[2] - self.device.plate[0]) / 2
        pad = plate_half + 0.575
        risers = {"c1": -self.c_riser_x, "c2": self.c_riser_x}
        for row, centre, order in ((rows[0], self.high, ("c1", "c2")), (rows[1], self.low, ("c2", "c1"))):
            for net, lane, layer in ((order[0], 1, 3), (order[1], -1, 4)):
                y = centre + lane * self.EMITTER_LANE
                lanes[(net, centre)] = (y, layer)
                items = [item for item in row if item[0] != "dummy" and self.NETS[item[0]][2] == net]
                xs = [item[1] for item in items]
                reach = plate_half + 0.275 if layer == 3 else pad
                riser = risers[net]
                left, right = min(min(xs) - reach, riser - 0.2), max(max(xs) + reach, riser + 0.2)
                self.rect(layer, (left, y - self.LANE_HALF, right, y + self.LANE_HALF), net)
                for _, x, body, collector, base, plate, cuts in items:
                    self.emitter_cuts(x, y, plate, cuts)
                    if layer == 4:
                        self.rect(3, (x - pad, y - self.LANE_HALF, x + pad, y + self.LANE_HALF), net)
                        for offset in (-pad + 0.2, pad - 0.2):
                            self.cut(3, x + offset, y)
        self.c_pins = {}
        bottom = math.floor((self.low - self.STRAP_OFFSET - 1.25) / rules.GRID) * rules.GRID
        for net, x in risers.items():
            ends = []
            for centre in (self.high, self.low):
                y, layer = lanes[(net, centre)]
                if layer == 4:
                    self.cut(4, x, y)
                    ends.append(y)
                else:
                    step = self.EMITTER_LANE
                    self.cut(3, x, y)
                    self.rect(4, (x - 0.25, y - self.LANE_HALF, x + 0.25, y + step + 0.25), net)
                    self.cut(4, x, y + step)
                    ends.append(y + step)
            top = max(ends) + 0.25
            self.rect(5, (x - 0.25, bottom - 0.25, x + 0.25, top))
            self.cut(4, x, bottom)
            pad_half = rules.VIA_PAD / 2
            self.rect(4, (x - pad_half, bottom - pad_half, x + pad_half, bottom + pad_half), net)
            self.mixer.hand_pins.append((net, 4, x, bottom))

    def cascodes(self):
        """Q7 and Q8 over the k_p and k_n halves, their bases joined on Metal1 and their emitters fed on Metal3."""
        centre = up(self.high + self.CASCODE_OFFSET)
        self.mixer.cascode_y = centre
        high_strap = self.high + self.STRAP_OFFSET
        top = centre
        for side, net, collector_net in ((-1, "k_p", "ld_p"), (1, "k_n", "ld_n")):
            for offset in self.cascode_x:
                x = side * offset
                body, collector, base, plate, cuts = self.place(x, centre, False, self.cascode)
                top = max(top, body[3])
                self.mixer.add(Placed(body, [Access(collector_net, 1, x, (collector[1] + collector[3]) / 2, 0, 1)]))
                devices.cut_array(self.canvas, rules.VIA2, plate, avoid=cuts)
                self.rect(3, (plate[0], plate[1], plate[2], plate[3]), net)
                self.rect(3, (x - 0.25, high_strap - 0.25, x + 0.25, plate[1] + 0.1), net)
                base_bar = base
                outer = body

        # Shunt k_p and k_n to gnd beside the cascodes
        side = self.mixer.sizing.ck.side
        inner = max(self.riser_x, outer[2])
        self.mixer.pair(self.mixer.cap(self.mixer.sizing.ck), inner + 2.5 + side, centre - side / 2,
                        ("k_p", "gnd"), ("k_n", "gnd"), ("CK1", "CK2"))
        left = -self.cascode_x[-1] - (base_bar[2] - base_bar[0]) / 2
        self.rect(1, (left, base_bar[1], -left, base_bar[3]))
        pin = centre - 1.75
        self.rect(1, (-0.2, pin - 0.2, 0.2, base_bar[1]))
        self.cut(1, 0.0, pin)
        self.rect(2, (-0.2, pin - 0.2, 0.65, pin + 0.2))
        self.cut(2, 0.45, pin)
        self.rect(3, (0.25, pin - 0.15, 0.65, pin + 0.15), "nc")
        self.mixer.hand_pins.append(("nc", 3, 0.5, pin))
        return top


def main():
    sizing = globals().get("sizing", "design/mixer.toml")
    output = globals().get("output", "build/gds/mixer.gds")

    # Print the reason and exit with status 1 on a failed build, since KLayout ends a script that raises
    # SystemExit with a message silently and with status 0
    try:
        mixer = Mixer(sizing)
        mixer.build()
    except SystemExit as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    mixer.write(output)


main()
