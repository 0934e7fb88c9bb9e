# Extraction comparison

"""Sets klayout-pex's extraction of the mixer beside Magic's.

`make kpex` extracts the built GDS with klayout-pex, whose nets come out numbered ($17) rather than named.
This module pairs them with the schematic's nets by comparing kpex's LVS netlist with the schematic in
KLayout's netlist comparer, and writes the RC netlist again with the schematic's names in signoff's style:
a net's main node carries the bare name and its other pieces NET__PIECE. It then reads that netlist and
signoff's Magic netlist and writes the comparison tables of the extraction document: the total capacitance of
each named net, the coupling of the LO bases to the IF and cascode nets, and the series resistance of the
emitter, ground and signal paths.

Commands, from the repository root:

    python -m pewit.extraction schematic NETLIST -o COPY
    python -m pewit.extraction name --lvs LVS.cir --rc RC.spice --schematic NETLIST -o NAMED
    python -m pewit.extraction order --kpex NAMED --like MAGIC --schematic NETLIST -o ORDERED
    python -m pewit.extraction compare --magic MAGIC --kpex NAMED -o TABLES

Each exits with status 1 on a line it can't read, a net or device it can't find, or a path that is open.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CELL = "mixer"
KIT_DEVICES = {"npn13g2": "bjt", "sg13_hv_nmos": "mos", "sg13_lv_nmos": "mos", "rppd": "resistor",
               "rsil": "resistor", "rhigh": "resistor", "cap_cmim": "capacitor"}
TERMINALS = {"bjt": ("C", "B", "E", "S"), "mos": ("D", "G", "S", "B"), "resistor": ("A", "B", "W"),
             "capacitor": ("A", "B")}

# The quad rows end in a dummy npn13G2 at each end, all terminals on gnd, which the schematic leaves out.
# klayout-pex counts devices of each class against its schematic, so its copy gets them back.
DUMMIES = 4

# Nets of the capacitance table, in signal order, and the coupling pairs
NETS = ("b1", "b2", "e1", "e2", "x1", "x2", "c1", "c2", "lb_p", "lb_n", "k_p", "k_n", "ld_p", "ld_n",
        "fa_p", "fa_n", "fb_p", "fb_n", "nf", "if_p", "if_n")
COUPLINGS = tuple((lo, other) for lo in ("lb_p", "lb_n") for other in ("if_p", "if_n", "k_p", "k_n"))

# A difference above this share is marked in the tables
DIFFERENCE = 0.20

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class ExtractionError(RuntimeError):
    """A netlist that can't be read, paired or measured, with the reason."""


@dataclass
class Device:
    """A kit device: its instance name, model, nodes in terminal order and parameters."""

    name: str
    model: str
    nodes: list
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        return KIT_DEVICES[self.model]


@dataclass
class Netlist:
    """The mixer subcircuit of one netlist: ports, kit devices and parasitic elements as (a, b, value)."""

    ports: list
    devices: list
    resistors: list
    capacitors: list


def number(text):
    """A SPICE number such as 2.5f, 1e-15 or 21.94 as a float."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractionError(f"'{text}' is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def node_name(text):
    """A node as ngspice reads it: lower case, without KLayout's escapes."""
    return text.replace("\\", "").lower()


def logical_lines(path):
    """The lines of a SPICE file with continuations joined, comments dropped, as (line number, text)."""
    joined = []
    for line_number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ExtractionError(f"{path}:{line_number}: a continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
            continue
        joined.append((line_number, text))
    return joined


def read_netlist(path, cell=CELL):
    """The subcircuit `cell` of a SPICE netlist, with kit devices named by model and R and C elements that
    carry a value read as parasitics. A line that fits neither fails."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist")
    ports, devices, resistors, capacitors = None, [], [], []
    inside = False
    for where, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ExtractionError(f"{path}:{where}: a .subckt line without a name")
            inside = words[1].lower() == cell
            if inside:
                ports = [node_name(word) for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        element = parse_element(words, f"{path}:{where}")
        if isinstance(element, Device):
            devices.append(element)
        elif head.startswith("r"):
            resistors.append(element)
        else:
            capacitors.append(element)
    if ports is None:
        raise ExtractionError(f"{path} has no subcircuit {cell}")
    if not devices:
        raise ExtractionError(f"{path}: the subcircuit {cell} holds no kit device")
    return Netlist(ports, devices, resistors, capacitors)


def parse_element(words, where):
    """One element line: a parasitic (a, b, value) for R or C with a value, else a kit device."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    letter = name[0].lower()
    if letter in "rc" and len(positional) == 3 and not parameters:
        try:
            value = number(positional[2])
        except ExtractionError:
            value = None
        if value is not None:
            if not value > 0 or not math.isfinite(value):
                raise ExtractionError(f"{where}: {name} has the value {positional[2]}")
            return node_name(positional[0]), node_name(positional[1]), value
    if letter not in "xrcqm" or len(positional) < 2:
        raise ExtractionError(f"{where}: can't read the line '{' '.join(words)}'")
    model = positional[-1].lower()
    if model not in KIT_DEVICES:
        raise ExtractionError(f"{where}: {name} has the model {positional[-1]}, which is no kit device")
    nodes = [node_name(word) for word in positional[:-1]]
    expected = len(TERMINALS[KIT_DEVICES[model]])
    if len(nodes) != expected:
        raise ExtractionError(f"{where}: {name} has {len(nodes)} nodes, where {model} has {expected}")
    return Device(name.lower(), model, nodes, parameters)


def fingers(device):
    """The devices that the layout's LVS extracts for one schematic device: ng for a MOS, else one."""
    return int(number(device.parameters.get("ng", "1"))) if device.kind == "mos" else 1


def net_of(node):
    """The net of a node in signoff's naming, where a net's other pieces are NET__PIECE."""
    return node.split("__")[0]


def raw_net_of(node):
    """The net of a node in klayout-pex's naming, where a net's pieces are NET.PIECE.LAYER."""
    return node.split(".")[0]


# Schematic copy for klayout-pex

def add_dummies(text, count=DUMMIES, cell=CELL):
    """The schematic text with `count` dummy npn13G2 on gnd added at the end of the subcircuit."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().split()[:2] == [".subckt", cell] for line in lines if line.strip()):
        raise ExtractionError(f"the schematic does not hold one subcircuit {cell}")
    dummies = [f"xdummy_{index} gnd gnd gnd gnd npn13G2 Nx=1" for index in range(1, count + 1)]
    return "\n".join(lines[:ends[0]] + ["* Quad row dummies, as drawn"] + dummies + lines[ends[0]:]) + "\n"


# Net pairing

def kdb_netlist(netlist, drop_shorted=False):
    """A KLayout netlist of the kit devices, with a pin for each port and a MOS of ng fingers drawn as ng
    devices, as the layout's LVS extracts them."""
    import klayout.db as kdb

    makers = {"bjt": kdb.DeviceClassBJT4Transistor, "mos": kdb.DeviceClassMOS4Transistor,
              "resistor": kdb.DeviceClassResistorWithBulk, "capacitor": kdb.DeviceClassCapacitor}
    result = kdb.Netlist()
    circuit = kdb.Circuit()
    circuit.name = CELL
    result.add(circuit)
    classes, nets = {}, {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in netlist.ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    for index, device in enumerate(netlist.devices):
        if drop_shorted and len(set(device.nodes)) == 1:
            continue
        if device.model not in classes:
            device_class = makers[device.kind]()
            device_class.name = device.model
            for definition in device_class.parameter_definitions():
                device_class.enable_parameter(definition.id(), False)
            result.add(device_class)
            classes[device.model] = device_class
        for finger in range(fingers(device)):
            made = circuit.create_device(classes[device.model], f"{index}_{finger}")
            for terminal, node in zip(TERMINALS[device.kind], device.nodes):
                made.connect_terminal(terminal, net(node))
    return result


def pair_nets(layout, schematic):
    """{layout net: schematic net} from KLayout's comparer. The layout's dummies, whose terminals all sit on
    one net, are left out, and a comparison that does not match fails with the nets left unpaired."""
    import klayout.db as kdb

    class Pairs(kdb.GenericNetlistCompareLogger):
        def __init__(self):
            super().__init__()
            self.nets = {}
            self.unpaired = []

        def match_nets(self, left, right):
            self.nets[left.name] = right.name

        def match_ambiguous_nets(self, left, right, message):
            self.nets[left.name] = right.name

        def net_mismatch(self, left, right, message):
            self.unpaired.append(left.name if left else right.name)

    left = kdb_netlist(layout, drop_shorted=True)
    right = kdb_netlist(schematic)
    pairs = Pairs()
    comparer = kdb.NetlistComparer(pairs)
    if not comparer.compare(left, right):
        unpaired = ", ".join(sorted(str(name) for name in pairs.unpaired)) or "none named"
        raise ExtractionError(f"the klayout-pex LVS netlist does not match the schematic (unpaired nets: {unpaired})")
    return pairs.nets


# Naming the RC netlist

def first_terminals(schematic):
    """For each schematic net, (model, nets of the device in terminal order, terminal position) of the first
    device line that reaches it."""
    first = {}
    for device in schematic.devices:
        for position, node in enumerate(device.nodes):
            first.setdefault(node, (device.model, tuple(device.nodes), position))
    return first


def device_key(device, nets_of):
    """A device's model and its terminals' nets, sorted where the terminals may swap."""
    nets = [nets_of(node) for node in device.nodes]
    if device.kind in ("resistor", "capacitor"):
        nets[:2] = sorted(nets[:2])
    elif device.kind == "mos":
        nets[0], nets[2] = sorted((nets[0], nets[2]))
    return device.model, tuple(nets)


def main_nodes(rc, pairs, schematic):
    """{schematic net: the RC node that takes its bare name}. A port keeps its own node. Any other net takes
    the node at the terminal of the first schematic device on it, as Magic ties device terminals to the bare
    name, else klayout-pex's own main node of the net."""
    def schematic_net(node):
        net = raw_net_of(node)
        return pairs.get(net, net)

    chosen = {port: port for port in rc.ports}
    for net, (model, nets, position) in first_terminals(schematic).items():
        if net in chosen:
            continue
        kind = KIT_DEVICES[model]
        wanted = device_key(Device("", model, list(nets)), lambda node: node)
        for device in rc.devices:
            if device_key(device, schematic_net) != wanted:
                continue
            if kind in ("resistor", "capacitor") and schematic_net(device.nodes[position]) != net:
                position = 1 - position
            if kind == "mos" and schematic_net(device.nodes[position]) != net:
                position = 2 - position
            chosen[net] = device.nodes[position]
            break
    return chosen


def name_nodes(rc, pairs, schematic):
    """{RC node: name in signoff's style} for every node of the RC netlist."""
    nodes = set(rc.ports)
    for device in rc.devices:
        nodes.update(device.nodes)
    for a, b, _ in rc.resistors + rc.capacitors:
        nodes.update((a, b))
    chosen = main_nodes(rc, pairs, schematic)
    for node in nodes:
        net = raw_net_of(node)
        if node == net:
            chosen.setdefault(pairs.get(net, net.replace("$", "kpex_")), node)
    main = {node: net for net, node in chosen.items()}
    names = {}
    for node in sorted(nodes):
        net = raw_net_of(node)
        named = pairs.get(net, net.replace("$", "kpex_"))
        if main.get(node) == named:
            names[node] = named
        else:
            piece = node[len(net):].strip(".").replace("$", "").replace(".", "_") or "main"
            names[node] = f"{named}__{piece}"
    if len(set(names.values())) != len(names):
        raise ExtractionError("two klayout-pex nodes would take one name")
    return names


def renamed(netlist, names):
    """The netlist with every node renamed."""
    devices = [Device(device.name, device.model, [names[node] for node in device.nodes], device.parameters)
               for device in netlist.devices]
    return Netlist([names[port] for port in netlist.ports], devices,
                   [(names[a], names[b], ohms) for a, b, ohms in netlist.resistors],
                   [(names[a], names[b], farads) for a, b, farads in netlist.capacitors])


def collapsed(netlist):
    """The devices of a netlist in signoff's naming with each node replaced by its net."""
    devices = [Device(device.name, device.model, [net_of(node) for node in device.nodes]) for device in netlist.devices]
    return Netlist(netlist.ports, devices, [], [])


def ordered(netlist, reference, nets_of=net_of):
    """The netlist with its devices in the order of the reference's devices, matched by model and terminal
    nets, where `nets_of` gives the reference's nets in the netlist's names. Parallel devices of one key
    follow their node names. ngspice draws each device's mismatch in netlist order, so two netlists in one
    order draw the same sample from one seed."""
    waiting = {}
    for device in sorted(netlist.devices, key=lambda item: item.nodes):
        waiting.setdefault(device_key(device, net_of), []).append(device)
    devices = []
    for device in reference.devices:
        key = device_key(device, nets_of)
        for _ in range(fingers(device)):
            if not waiting.get(key):
                raise ExtractionError(f"no device {key[0]} on {', '.join(key[1])} is left to match {device.name}")
            devices.append(waiting[key].pop(0))
    left = [device.name for group in waiting.values() for device in group]
    if left:
        raise ExtractionError(f"{len(left)} devices match nothing in the reference, {', '.join(left[:5])} first")
    return Netlist(netlist.ports, devices, netlist.resistors, netlist.capacitors)


def with_dummies(schematic):
    """The schematic's devices and the quad rows' dummies, as the layout holds them."""
    dummies = [Device(f"xdummy_{index}", "npn13g2", ["gnd"] * 4) for index in range(1, DUMMIES + 1)]
    return Netlist(schematic.ports, schematic.devices + dummies, [], [])


def netlist_text(netlist, title):
    """A netlist as SPICE text, parasitics sorted, so that one layout always gives one text. The parasitics
    are named Rw and Cw as in signoff's Magic netlists, which the studies' netlist edits read."""
    lines = [f"* {title}", f".subckt {CELL} " + " ".join(netlist.ports)]
    for device in netlist.devices:
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"x{device.name.lstrip('x')} " + " ".join(device.nodes) + f" {device.model} {parameters}".rstrip())
    for prefix, elements in (("Rw", netlist.resistors), ("Cw", netlist.capacitors)):
        for index, (a, b, value) in enumerate(sorted((min(a, b), max(a, b), value) for a, b, value in elements), 1):
            lines.append(f"{prefix}{index} {a} {b} {value:.9g}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# Figures of a named netlist

def net_capacitance(netlist, net):
    """The total parasitic capacitance in F from the pieces of `net` to every other net."""
    total = sum(farads for a, b, farads in netlist.capacitors if (net_of(a) == net) != (net_of(b) == net))
    if not any(net_of(node) == net for device in netlist.devices for node in device.nodes):
        raise ExtractionError(f"no device reaches the net {net}")
    return total


def coupling(netlist, first, second):
    """The parasitic capacitance in F between the pieces of two nets."""
    return sum(farads for a, b, farads in netlist.capacitors if {net_of(a), net_of(b)} == {first, second})


def path_resistance(netlist, net, starts, ends):
    """The resistance in ohm through the parasitic resistors of `net` from the nodes `starts`, tied, to the
    nodes `ends`, tied. A node that shares both sets gives 0, and a start that no resistor joins to an end
    fails."""
    starts, ends = set(starts), set(ends)
    if not starts or not ends:
        raise ExtractionError(f"the path on {net} has no {'start' if not starts else 'end'}")
    if starts & ends:
        return 0.0
    edges = [(a, b, ohms) for a, b, ohms in netlist.resistors if net_of(a) == net and net_of(b) == net and a != b]

    # Merge each set into one node
    def merged(node):
        return "<start>" if node in starts else "<end>" if node in ends else node

    nodes = sorted({merged(node) for a, b, _ in edges for node in (a, b)} | {"<start>", "<end>"})
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        i, j = index[merged(a)], index[merged(b)]
        if i == j:
            continue
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # Keep the part joined to the end, then drive 1 A into the start with the end grounded
    joined = reached(conductance, index["<end>"])
    if index["<start>"] not in joined:
        raise ExtractionError(f"no parasitic resistor joins {sorted(starts)[0]} to {sorted(ends)[0]} on {net}")
    keep = [node for node in sorted(joined) if node != index["<end>"]]
    reduced = conductance[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index["<start>"])] = 1.0
    voltages = np.linalg.solve(reduced, current)
    return float(voltages[keep.index(index["<start>"])])


def reached(conductance, start):
    """The nodes joined to `start` through nonzero conductances."""
    seen, queue = {start}, [start]
    while queue:
        node = queue.pop()
        for other in np.nonzero(conductance[node])[0]:
            if other not in seen:
                seen.add(int(other))
                queue.append(int(other))
    return seen


def terminals(netlist, model, pattern, position):
    """The nodes at terminal `position` of the devices of `model` whose terminal nets match `pattern`, where
    None matches any net."""
    found = []
    for device in netlist.devices:
        nets = [net_of(node) for node in device.nodes]
        if device.model == model and all(want is None or want == got for want, got in zip(pattern, nets)):
            found.append(device.nodes[position])
    return found


def resistor_ends(netlist, net, other):
    """The nodes on `net` of the resistors between `net` and `other`."""
    found = []
    for device in netlist.devices:
        if device.kind != "resistor":
            continue
        nets = [net_of(node) for node in device.nodes[:2]]
        if sorted(nets) == sorted((net, other)) and net != other:
            found.append(device.nodes[nets.index(net)])
    return found


def capacitor_ends(netlist, net, other):
    """The nodes on `net` of the kit capacitors between `net` and `other`."""
    found = []
    for device in netlist.devices:
        nets = [net_of(node) for node in device.nodes]
        if device.kind == "capacitor" and sorted(nets) == sorted((net, other)) and net != other:
            found.append(device.nodes[nets.index(net)])
    return found


def paths(netlist):
    """[(label, ohms)] of the series resistance of the emitter and ground paths, and of the signal paths
    into the transistors' other terminals."""
    found = []
    for side, (c, b, e, x) in enumerate((("c1", "b1", "e1", "x1"), ("c2", "b2", "e2", "x2")), 1):
        emitters = terminals(netlist, "npn13g2", (c, b, e), 2)
        heads = resistor_ends(netlist, e, x)
        found.append((f"Q{side} emitters to RE{side} on {e}", path_resistance(netlist, e, emitters, heads)))
    for side, (c, k) in enumerate((("c1", "k_p"), ("c1", "k_n"), ("c2", "k_n"), ("c2", "k_p")), 3):
        quad = terminals(netlist, "npn13g2", (k, None, c), 2)
        collectors = terminals(netlist, "npn13g2", (c, None, None), 0)
        found.append((f"Q{side} emitters to Q{1 if c == 'c1' else 2} collectors on {c}",
                      path_resistance(netlist, c, quad, collectors)))
    for side, s in enumerate(("s1", "s2"), 1):
        ends = resistor_ends(netlist, "gnd", s)
        found.append((f"RS{side} to the gnd pin", path_resistance(netlist, "gnd", ends, ["gnd"])))
    for side, (b, rf) in enumerate((("b1", "rf_p"), ("b2", "rf_n")), 1):
        bases = terminals(netlist, "npn13g2", (None, b, None), 1)
        found.append((f"CRF{side} to the Q{side} bases on {b}",
                      path_resistance(netlist, b, capacitor_ends(netlist, b, rf), bases)))
    for side, (lb, lo) in enumerate((("lb_p", "lo_p"), ("lb_n", "lo_n")), 1):
        bases = terminals(netlist, "npn13g2", (None, lb, None), 1)
        found.append((f"CLO{side} to the quad bases on {lb}",
                      path_resistance(netlist, lb, capacitor_ends(netlist, lb, lo), bases)))
    for side, (k, ld) in enumerate((("k_p", "ld_p"), ("k_n", "ld_n")), 7):
        quad = terminals(netlist, "npn13g2", (k, None, None), 0)
        cascode = terminals(netlist, "npn13g2", (ld, None, k), 2)
        found.append((f"Quad collectors to the Q{side} emitter on {k}", path_resistance(netlist, k, quad, cascode)))
    return found


def unit_paths(netlist):
    """[(label, [ohms of each unit alone, least first])] of the transconductor and quad emitter paths, where each
    unit is taken with the other units of its device left open."""
    found = []
    for side, (c, b, e, x) in enumerate((("c1", "b1", "e1", "x1"), ("c2", "b2", "e2", "x2")), 1):
        heads = resistor_ends(netlist, e, x)
        units = terminals(netlist, "npn13g2", (c, b, e), 2)
        found.append((f"Each Q{side} unit to RE{side} on {e}",
                      sorted(path_resistance(netlist, e, [unit], heads) for unit in units)))
    for side, (c, k) in enumerate((("c1", "k_p"), ("c1", "k_n"), ("c2", "k_n"), ("c2", "k_p")), 3):
        collectors = terminals(netlist, "npn13g2", (c, None, None), 0)
        units = terminals(netlist, "npn13g2", (k, None, c), 2)
        found.append((f"Each Q{side} unit to the Q{1 if c == 'c1' else 2} collectors on {c}",
                      sorted(path_resistance(netlist, c, [unit], collectors) for unit in units)))
    return found


# Comparison tables

def difference(magic, kpex):
    """klayout-pex's figure against Magic's, as a share of Magic's."""
    if magic == 0:
        return math.inf if kpex else 0.0
    return (kpex - magic) / magic


def compare(magic, kpex):
    """The three tables as lists of (label, Magic's figure, klayout-pex's figure) in fF and ohm."""
    for name, netlist in (("Magic", magic), ("klayout-pex", kpex)):
        nets = {net_of(node) for device in netlist.devices for node in device.nodes}
        missing = [net for net in NETS if net not in nets]
        if missing:
            raise ExtractionError(f"the {name} netlist has no net {', '.join(missing)}")
    capacitance = [(net, net_capacitance(magic, net) * 1e15, net_capacitance(kpex, net) * 1e15) for net in NETS]
    couplings = [(f"{first} to {second}", coupling(magic, first, second) * 1e15,
                  coupling(kpex, first, second) * 1e15) for first, second in COUPLINGS]
    magic_paths, kpex_paths = paths(magic), paths(kpex)
    resistance = [(label, ohms, other) for (label, ohms), (_, other) in zip(magic_paths, kpex_paths)]
    return capacitance, couplings, resistance


def table(title, unit, entries):
    """One reStructuredText list table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Item", f"     - Magic, {unit}", f"     - klayout-pex, {unit}", "     - Difference",
             "     - Over 20%"]
    for label, magic, kpex in entries:
        share = difference(magic, kpex)
        shown = "n/a" if math.isinf(share) else f"{share * 100:+.0f}%"
        lines += [f"   * - {label}", f"     - {magic:.3g}", f"     - {kpex:.3g}", f"     - {shown}",
                  f"     - {'yes' if abs(share) > DIFFERENCE else 'no'}"]
    return lines


def tables_text(magic, kpex, sources):
    capacitance, couplings, resistance = compare(magic, kpex)
    lines = [".. Generated by make extraction-compare with python -m pewit.extraction compare, from",
             f"   {sources}. Do not edit.", ""]
    lines += table("Total parasitic capacitance of each net", "fF", capacitance) + [""]
    lines += table("Coupling of the LO bases", "fF", couplings) + [""]
    lines += table("Series resistance of the emitter, ground and signal paths", "ohm", resistance) + [""]
    lines += [".. list-table:: Series resistance from each unit alone, least first", "   :header-rows: 1", "",
              "   * - Item", "     - Magic, ohm", "     - klayout-pex, ohm"]
    for (label, magic_units), (_, kpex_units) in zip(unit_paths(magic), unit_paths(kpex)):
        lines += [f"   * - {label}", "     - " + " / ".join(f"{ohms:.3g}" for ohms in magic_units),
                  "     - " + " / ".join(f"{ohms:.3g}" for ohms in kpex_units)]
    return "\n".join(lines) + "\n"


# Commands

def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m pewit.extraction")
    commands = parser.add_subparsers(dest="command", required=True)
    schematic = commands.add_parser("schematic", help="write klayout-pex's copy of the schematic")
    schematic.add_argument("netlist")
    schematic.add_argument("-o", "--output", required=True)
    name = commands.add_parser("name", help="name klayout-pex's nets after the schematic")
    name.add_argument("--lvs", required=True)
    name.add_argument("--rc", required=True)
    name.add_argument("--schematic", required=True)
    name.add_argument("-o", "--output", required=True)
    order = commands.add_parser("order", help="write a named netlist in another netlist's device order")
    order.add_argument("--kpex", required=True)
    order.add_argument("--like", required=True)
    order.add_argument("--schematic", required=True)
    order.add_argument("-o", "--output", required=True)
    tables = commands.add_parser("compare", help="write the comparison tables")
    tables.add_argument("--magic", required=True)
    tables.add_argument("--kpex", required=True)
    tables.add_argument("-o", "--output", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(sys.argv[1:] if argv is None else argv)
    output = Path(arguments.output)
    try:
        if arguments.command == "schematic":
            text = add_dummies(Path(arguments.netlist).read_text())
        elif arguments.command == "name":
            print(f"extraction: pairing the nets of {arguments.lvs} with {arguments.schematic}")
            schematic = read_netlist(arguments.schematic)
            pairs = pair_nets(read_netlist(arguments.lvs), schematic)
            rc = read_netlist(arguments.rc)
            print(f"extraction: {len(pairs)} nets paired, naming {arguments.rc}")
            named = ordered(renamed(rc, name_nodes(rc, pairs, schematic)), with_dummies(schematic), lambda net: net)
            text = netlist_text(named, f"{CELL}, extracted by klayout-pex, nets named after the schematic by "
                                       "pewit/extraction.py, devices in the schematic's order")
        elif arguments.command == "order":
            print(f"extraction: writing {arguments.kpex} in the device order of {arguments.like}")
            like = read_netlist(arguments.like)
            pairs = pair_nets(collapsed(like), read_netlist(arguments.schematic))
            named = ordered(read_netlist(arguments.kpex), like, lambda node: pairs.get(net_of(node), net_of(node)))
            text = netlist_text(named, f"{CELL}, extracted by klayout-pex, devices in the order of {arguments.like}")
        else:
            print(f"extraction: comparing {arguments.magic} with {arguments.kpex}")
            text = tables_text(read_netlist(arguments.magic), read_netlist(arguments.kpex),
                               "signoff's Magic netlist and the named klayout-pex netlist of the same layout")
    except (ExtractionError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"extraction: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
