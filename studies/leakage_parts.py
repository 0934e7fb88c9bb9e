# LO leakage by device group

"""Finds which devices cause the LO-to-IF leakage under mismatch, and what the layout adds to it.

The study works on the netlists of the first sizing (commit 5835319), copied into build/study/landed,
and writes every run and its report, parts.md, under build/study/parts. It has three parts.

1. The schematic with mismatch in one group of devices at a time, every other instance given the kit's
   mm_ok=0, on the 40 fixed-seed samples that sign-off uses.
2. The quad's worst sample at LO 23 GHz, held against a DC current and a capacitance planted in the
   schematic without mismatch, by the phase and the frequency law of the IF-pin LO component, and the
   quad's 40 samples fitted on their devices' area factors.
3. The extracted netlist without mismatch, with its coupling capacitors dropped and its wire resistors
   shorted net by net.
"""

import argparse
import contextlib
import datetime
import io
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pewit import agreement, extraction, montecarlo, spectrum
from pewit.agreement import AgreementError

ROOT = Path(__file__).parent.parent
LANDED = ROOT / "build" / "study" / "landed"
OUT = ROOT / "build" / "study" / "parts"
CONFIG = ROOT / "signoff" / "mixer.toml"
LIMITS = "signoff/mixer.limits.toml"
BENCH = "leakage"
CORNER = "tt"
SAMPLES = 40
CORES = 4
LIMIT_DBC = montecarlo.LIMIT_DBC
CONTROL_SPREAD_DB = 0.01
RF_GHZ = spectrum.PLANS[BENCH].rf_ghz
LO_GHZ = montecarlo.LO_GHZ

# Kit devices of the netlist and their node counts
MODELS = {"npn13g2": 4, "sg13_hv_nmos": 4, "rppd": 3, "rsil": 3, "cap_cmim": 2}

# Wire resistors at or above this are substrate and well resistances, not wiring
WIRE_OHMS = 1e6
SHORT_OHMS = "0.001"

LO_NETS = ("lb_p", "lb_n")
IF_NETS = ("if_p", "if_n")
SWITCH_NETS = ("c1", "c2")
TABLE_NETS = (*LO_NETS, *IF_NETS, *SWITCH_NETS)
BIAS_NETS = ("g", "s1", "s2", "sr", "nb", "nl", "vcc")


class PartsError(RuntimeError):
    """An input, an edit or a run that the study can't use, with the reason."""


def say(text):
    # Write each progress line in one call, so that lines from parallel runs don't interleave.
    sys.stdout.write(f"leakage_parts: {text}\n")
    sys.stdout.flush()


# Schematic instances

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: tuple


def parse_instance(line, where):
    """One subcircuit call of a kit device: name, nodes, model, then only NAME=VALUE parameters."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise PartsError(f"{where}: not a subcircuit call: {line.strip()!r}")
    named = [index for index, word in enumerate(words) if "=" in word]
    first = named[0] if named else len(words)
    if any(index < first for index in named) or not all(re.fullmatch(r"\w+=\S+", word) for word in words[first:]):
        raise PartsError(f"{where}: parameters that are not NAME=VALUE: {line.strip()!r}")
    model = words[first - 1].lower() if first >= 2 else ""
    nodes = tuple(word.lower() for word in words[1:first - 1])
    if model not in MODELS or len(nodes) != MODELS[model]:
        raise PartsError(f"{where}: not an instance of a kit device that the study knows "
                         f"({', '.join(MODELS)}): {line.strip()!r}")
    parameters = tuple(word.split("=", 1)[0].lower() for word in words[first:])
    return Instance(words[0].lower(), nodes, model, parameters)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise PartsError(f"{path}: no such netlist")
    return path.read_text()


def instances(text, source):
    """The lines of a schematic netlist, each paired with its Instance or None for a line left as it is."""
    paired, subcircuits, ends = [], 0, 0
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            paired.append((line, None))
        elif lowered.startswith(".subckt "):
            subcircuits += 1
            paired.append((line, None))
        elif lowered.startswith(".ends"):
            ends += 1
            paired.append((line, None))
        else:
            paired.append((line, parse_instance(line, f"{source}: line {number}")))
    if subcircuits != 1 or ends != 1:
        raise PartsError(f"{source}: {subcircuits} .subckt and {ends} .ends lines, not one of each")
    return paired


# Device groups

@dataclass(frozen=True)
class Group:
    """Instances that keep their mismatch, chosen by name or by model. A control chooses none."""

    name: str
    label: str
    names: tuple = ()
    models: tuple = ()
    control: bool = False

    def holds(self, instance):
        return instance.model in self.models or any(re.fullmatch(pattern, instance.name) for pattern in self.names)


GROUPS = (
    Group("every", "every device", names=(r"x\w+",)),
    Group("sinks", "sg13_hv_nmos sinks and reference", names=(r"xmt\w*", r"xmr\w*")),
    Group("quad", "quad Q3 to Q6", names=(r"xq[3-6](_\w+)?",)),
    Group("transconductor", "transconductor Q1, Q2", names=(r"xq[12](_\w+)?",)),
    Group("resistors", "resistors (rppd, rsil)", models=("rppd", "rsil")),
    Group("capacitors", "capacitors (cap_cmim)", models=("cap_cmim",)),
    Group("none", "no device (control)", control=True),
)
QUAD = next(group for group in GROUPS if group.name == "quad")


def isolate(text, group, source="netlist"):
    """The netlist with mm_ok=0 on every instance outside the group, and the names of those kept."""
    lines, kept = [], []
    for line, instance in instances(text, source):
        if instance is None or group.holds(instance):
            lines.append(line)
            if instance is not None:
                kept.append(instance.name)
            continue
        if "mm_ok" in instance.parameters:
            raise PartsError(f"{source}: {instance.name} already sets mm_ok")
        lines.append(line.rstrip() + " mm_ok=0")
    if not kept and not group.control:
        raise PartsError(f"{source}: group {group.name} matches no instance")
    if kept and group.control:
        raise PartsError(f"{source}: control group {group.name} matches {', '.join(kept)}")
    return "\n".join(lines), kept


def quad_devices(text, source="netlist"):
    """The quad's instances, each with the side (c1 or c2) that its emitter sits on."""
    found = [instance for _, instance in instances(text, source) if instance is not None and QUAD.holds(instance)]
    sides = {instance.name: instance.nodes[2] for instance in found}
    if not found or set(sides.values()) != set(SWITCH_NETS):
        raise PartsError(f"{source}: the quad's emitters are on {sorted(set(sides.values()))}, not on c1 and c2")
    return sides


# Extracted netlist

def net(node):
    return node.split("__", 1)[0].lower()


def spice_number(word):
    try:
        return extraction.number(word)
    except extraction.ExtractionError:
        raise ValueError(word) from None


def elements(text, source):
    """The lines of an extracted netlist, each paired with (kind, name, net, net, value) for an R or a C line."""
    paired = []
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        words = stripped.split()
        if not stripped or stripped.startswith("*") or words[0].lower() in (".subckt", ".ends") \
                or words[0][0] in "xX":
            paired.append((line, None))
            continue
        if words[0][0] not in "rRcC" or len(words) != 4:
            raise PartsError(f"{source}: line {number} is not an R or C line of four fields: {stripped!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise PartsError(f"{source}: line {number} has the value {words[3]!r}, not a number") from None
        paired.append((line, (words[0][0].upper(), words[0], net(words[1]), net(words[2]), value)))
    return paired


def lo_if_pairs(first, second):
    return {first, second} in ({"lb_p", "if_p"}, {"lb_n", "if_n"})


def lo_if_or_switch(first, second):
    lo_to_if = {first, second} & set(LO_NETS) and {first, second} & set(IF_NETS)
    return bool(lo_to_if) or first in SWITCH_NETS or second in SWITCH_NETS


def two_nets(first, second):
    return first != second


def edit_extracted(text, drop=None, wires=None, source="netlist"):
    """The extracted netlist without the capacitors that drop(net, net) picks, and with the wire resistors
    of the nets in wires (or of every net, for "*") set to a milliohm. Returns the text and the counts."""
    lines, dropped, shorted = [], 0, 0
    for line, element in elements(text, source):
        if element is None:
            lines.append(line)
            continue
        kind, name, first, second, value = element
        if kind == "C" and drop is not None and drop(first, second):
            dropped += 1
            continue
        wire = kind == "R" and name.startswith("Rw") and value < WIRE_OHMS
        if wire and wires is not None and (wires == "*" or first in wires and second in wires):
            words = line.split()
            lines.append(" ".join(words[:3] + [SHORT_OHMS]))
            shorted += 1
            continue
        lines.append(line)
    if drop is not None and not dropped:
        raise PartsError(f"{source}: the edit drops no capacitor")
    if wires is not None and not shorted:
        raise PartsError(f"{source}: the edit shorts no wire resistor")
    return "\n".join(lines), dropped, shorted


def coupling(text, nets=TABLE_NETS, source="netlist"):
    """Summed capacitance in farads between each pair of the nets, keyed by the pair in the order of nets."""
    sums = {(first, second): 0.0 for index, first in enumerate(nets) for second in nets[index + 1:]}
    for _, element in elements(text, source):
        if element is None or element[0] != "C":
            continue
        _, _, first, second, value = element
        for pair in ((first, second), (second, first)):
            if pair in sums:
                sums[pair] += value
    return sums


@dataclass(frozen=True)
class LayoutCase:
    name: str
    label: str
    drop: object = None
    wires: object = None
    scratch: tuple = ()


LAYOUT_CASES = (
    LayoutCase("as_extracted", "as extracted", scratch=(-16.5, -14.7, -13.8)),
    LayoutCase("no_lo_if_pairs", "without the coupling capacitors lb_p to if_p and lb_n to if_n",
               drop=lo_if_pairs, scratch=(-25.1, -27.5, -29.9)),
    LayoutCase("no_lo_if_no_switch", "without every capacitor between an LO net and an IF net, and every "
               "capacitor on c1 or c2", drop=lo_if_or_switch, scratch=(-38.3, -41.1, -42.9)),
    LayoutCase("no_coupling", "without every capacitor between two different nets", drop=two_nets,
               scratch=(-37.0, -40.0, -42.1)),
    LayoutCase("no_coupling_bias_wires", "without every capacitor between two different nets, and the wire "
               "resistors of g, s1, s2, sr, nb, nl and vcc shorted", drop=two_nets, wires=BIAS_NETS,
               scratch=(-53.6, -56.7, -58.5)),
    LayoutCase("no_coupling_vcc_wires", "without every capacitor between two different nets, and the wire "
               "resistors of vcc alone shorted", drop=two_nets, wires=("vcc",), scratch=(-43.3, -46.2, -48.2)),
    LayoutCase("no_coupling_all_wires", "without every capacitor between two different nets, and the wire "
               "resistors of every net shorted", drop=two_nets, wires="*", scratch=(-65.4, -72.3, -77.2)),
)


# Sign-off runs

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def toml_string(value):
    return json.dumps(str(value))


def study_config(folder, name, schematic):
    """A configuration that holds the schematic copy to the leakage bench with sign-off's own settings."""
    if not CONFIG.is_file():
        raise PartsError(f"{CONFIG}: no such configuration")
    settings = tomllib.loads(CONFIG.read_text())
    cells = [cell for cell in settings.get("cell", []) if cell.get("name") == "mixer"]
    benches = [bench for bench in settings.get("bench", []) if bench.get("name") == BENCH]
    if len(cells) != 1 or len(benches) != 1 or "spice" not in settings:
        raise PartsError(f"{CONFIG}: needs one mixer cell, one {BENCH} bench and a [spice] table")
    lines = [
        "# LO leakage study, written by studies/leakage_parts.py",
        f"include = {toml_string(LIMITS)}",
        f"name = {toml_string(name)}",
        "",
        "[[cell]]",
        'name = "mixer"',
        f"schematic = {toml_string(relative(schematic))}",
        f"ports = {toml_string(cells[0]['ports'])}",
        "",
        "[[bench]]",
        *(f"{key} = {toml_string(value)}" for key, value in benches[0].items()),
        "",
        "[spice]",
        *(f"{key} = {json.dumps(value)}" for key, value in settings["spice"].items()),
        "",
    ]
    path = Path(folder) / f"{BENCH}.toml"
    path.write_text("\n".join(lines))
    return path


def signoff_sim(config, out, samples, cores):
    """Run signoff sim on the leakage bench at tt on the schematic. A missed row is expected, an error is not."""
    command = ["signoff", "sim", relative(config), BENCH, "--corner", CORNER, "--schematic",
               "--samples", str(samples), "-j", str(cores), "--out", relative(out)]
    log = Path(config).parent / "signoff.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PartsError("signoff is not on PATH") from None
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode not in (0, 1) or "SIGNOFF ERROR" in done.stdout:
        raise PartsError(f"signoff sim exited {done.returncode}; see {relative(log)}")
    return done


def measured(folder):
    """The leakage at each LO point of one run folder, measured as the bench's post script measures it."""
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            figures = spectrum.measure(BENCH, folder)
    except spectrum.SpectrumError as error:
        raise PartsError(f"{relative(folder)}: {error}") from None
    leakage = tuple(value for name, value in figures if name == "lo_leakage_dbc")
    if len(leakage) != len(RF_GHZ):
        raise PartsError(f"{relative(folder)}: {len(leakage)} leakage figures, not {len(RF_GHZ)}")
    return leakage


# Part 1, groups

@dataclass(frozen=True)
class GroupResult:
    group: Group
    folder: Path
    samples: dict


def run_group(group, schematic):
    folder = OUT / group.name
    folder.mkdir(parents=True, exist_ok=True)
    text, kept = isolate(read_netlist(schematic), group, relative(schematic))
    copy = folder / "mixer.spice"
    copy.write_text(text)
    config = study_config(folder, f"parts-{group.name}", copy)
    (folder / "run" / "spec" / "values.csv").unlink(missing_ok=True)
    say(f"group {group.name}: {len(kept)} instances keep their mismatch; {SAMPLES} samples on {CORES} cores")
    signoff_sim(config, folder / "run", SAMPLES, CORES)
    result = read_group(group)
    for label, worst, sample, median, held in group_rows(result.samples):
        say(f"  {label}: worst {worst:.1f} dBc at sample {sample}, median {median:.1f}, "
            f"{held} of {len(result.samples)} at or under {LIMIT_DBC:g}")
    return result


def read_group(group):
    """A group's figures from its run. signoff records no values for a row whose samples all read the same,
    so the control's samples are measured again from their waveforms, and must all agree."""
    folder = OUT / group.name
    run = folder / "run" / "spec"
    if group.control:
        samples = {}
        for sample in range(1, SAMPLES + 1):
            samples[sample] = list(measured(run / BENCH / f"{CORNER}_sample_{sample}"))
        spread = max(max(values) - min(values) for values in zip(*samples.values()))
        if spread > CONTROL_SPREAD_DB:
            raise PartsError(f"{relative(run)}: the samples of {group.name} differ by {spread:.3g} dB, so mm_ok=0 "
                             "leaves some mismatch")
    else:
        try:
            samples, _ = montecarlo.read_values(run / "values.csv")
        except montecarlo.MonteCarloError as error:
            raise PartsError(str(error)) from None
    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise PartsError(f"{relative(run)}: samples {sorted(samples)}, not 1 to {SAMPLES}")
    return GroupResult(group, folder, samples)


def group_rows(samples):
    """(label, worst, worst sample, median, count at or under the limit) at each LO point and at every point."""
    return [(label, worst, sample, median, len(samples) - over)
            for label, worst, sample, median, over in montecarlo.summary(samples, LIMIT_DBC)]


def worst_sample(samples, point=0):
    """The sample with the highest leakage at one LO point, as the summary picks it."""
    return group_rows(samples)[point][2]


# Part 2, the quad's mechanism

@dataclass(frozen=True)
class Plant:
    name: str
    label: str
    line: str = ""


PLANTS = (
    Plant("nothing", "no mismatch, nothing planted"),
    Plant("dc_1u", "1 uA DC from c1 to gnd", "iplant c1 gnd dc 1u"),
    Plant("dc_4u", "4 uA DC from c1 to gnd", "iplant c1 gnd dc 4u"),
    Plant("cap_0p1f", "0.1 fF from lb_p to if_p", "cplant lb_p if_p 0.1f"),
    Plant("cap_0p4f", "0.4 fF from lb_p to if_p", "cplant lb_p if_p 0.4f"),
)
DC_PLANT, CAP_PLANT = "dc_4u", "cap_0p4f"
DC_PLANT_AMPS, CAP_PLANT_FF = 4e-6, 0.4

DEVICE_FIELDS = ("ie", "area", "cbc")

# The kit's HBT mismatch section draws each instance's area factor with this sigma
AREA_SIGMA = 0.1

# Largest difference between a probed copy of a sample and signoff's own run of it
REPEAT_DB = 0.05

# Kit sections with mismatch in signoff's deck: MOSlv, MOShv, RES, CAP and HBT
MISMATCH_SECTIONS = 5


def device_vector(name, field):
    return f"@q.xdut.{name}.qnpn13g2[{field}]"


def device_prints(devices):
    return "\n".join(f"print {device_vector(name, field)}" for name in devices for field in DEVICE_FIELDS)


def substitute(deck, edits):
    for pattern, replacement, expected in edits:
        deck, count = re.subn(pattern, lambda match: match.expand(replacement), deck, flags=re.M | re.S)
        if count != expected:
            raise PartsError(f"signoff's leakage deck has {count} places matching {pattern!r}, not {expected}")
    return deck


def probe_deck(deck, devices, nominal=False):
    """A copy of one of signoff's leakage decks that first prints the quad's operating point. With nominal,
    the kit's sections without mismatch replace the _mismatch ones."""
    edits = [(r"^set wr_vecnames$", "set wr_vecnames\nop\n" + device_prints(devices), 1)]
    if nominal:
        edits += [(r"^(\.lib \S+ \w+)_mismatch$", r"\1", MISMATCH_SECTIONS),
                  (r"^\.option seed=\d+", ".option seed=1", 1)]
    deck = substitute(deck, edits)
    if nominal and "_mismatch" in deck:
        raise PartsError("signoff's leakage deck still names a _mismatch section")
    return deck


def operating_deck(deck, devices):
    """A copy of one of signoff's leakage decks that runs only the operating point."""
    return substitute(deck, [(r"^\.control$.*?^\.endc$", ".control\nop\n" + device_prints(devices) + "\n.endc", 1)])


def planted(text, line):
    if not line:
        return text
    try:
        return agreement.inside(text, [line])
    except AgreementError as error:
        raise PartsError(str(error)) from None


def lo_phasor(wave, rf_ghz):
    """The differential IF-pin component at the LO frequency over the IF tone's amplitude, with its phase taken
    from the LO source's EMF. Its magnitude in dB is the leakage in dBc."""
    taken = spectrum.window(wave)
    output = spectrum.difference(taken, "v(if_p)", "v(if_n)")
    lo = (rf_ghz + spectrum.IF_GHZ) * 1e9
    drive = spectrum.tone(np.sin(2 * np.pi * lo * taken["time"]), lo)
    return complex(spectrum.tone(output, lo) / abs(spectrum.tone(output, spectrum.IF_GHZ * 1e9)) / (drive / abs(drive)))


def run_phasors(folder):
    """The LO phasor at each LO point of one run folder."""
    found = []
    for rf_ghz in RF_GHZ:
        try:
            found.append(lo_phasor(spectrum.read_wave(folder / spectrum.PLANS[BENCH].files.format(rf=rf_ghz)), rf_ghz))
        except spectrum.SpectrumError as error:
            raise PartsError(f"{relative(folder)}: {error}") from None
    return tuple(found)


def operating_point(output, devices):
    try:
        return {device: {field: agreement.printed(output, device_vector(device, field)) for field in DEVICE_FIELDS}
                for device in devices}
    except AgreementError as error:
        raise PartsError(str(error)) from None


def ngspice(folder, name, deck, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    try:
        return agreement.run(folder, name, deck)
    except AgreementError as error:
        raise PartsError(str(error)) from None


@dataclass(frozen=True)
class Probe:
    """One probed run: the quad's operating point, and the leakage in dBc and the LO phasor at each LO point."""

    label: str
    folder: Path
    devices: dict
    leakage: tuple
    phasors: tuple

    def side_current(self, sides, side):
        """DC current out of the emitters of the quad pair on one side."""
        return sum(-self.devices[name]["ie"] for name, where in sides.items() if where == side)

    def difference(self, sides):
        return self.side_current(sides, "c1") - self.side_current(sides, "c2")


def probe(label, folder, deck, cells, devices):
    say(f"mechanism: {label}")
    output = ngspice(folder, "probe", deck, cells)
    return Probe(label, folder, operating_point(output, devices), measured(folder), run_phasors(folder))


def axis_angle(phasor, reference):
    """The angle in degrees between a phasor's line and a reference's, from 0 (in phase or opposed) to 90."""
    angle = abs(math.degrees(np.angle(phasor / reference)))
    return min(angle, 180.0 - angle)


def decompose(phasor, first, second):
    """Real a and b with phasor = a first + b second."""
    matrix = np.array([[first.real, second.real], [first.imag, second.imag]])
    if abs(np.linalg.det(matrix)) < 1e-9 * abs(first) * abs(second):
        raise PartsError("the two planted phasors lie on one line, so they can't split a third")
    a, b = np.linalg.solve(matrix, [phasor.real, phasor.imag])
    return float(a), float(b)


def fit(deviations, phasors):
    """Complex coefficients c of phasors = deviations c by least squares, and the residual's share of the phasors."""
    matrix = np.asarray(deviations, dtype=float)
    target = np.asarray(phasors, dtype=complex)
    if matrix.ndim != 2 or matrix.shape[0] != len(target) or matrix.shape[0] <= matrix.shape[1]:
        raise PartsError(f"a fit of {len(target)} phasors on {matrix.shape[-1]} deviations is not overdetermined")
    coefficients = np.linalg.lstsq(matrix.astype(complex), target, rcond=None)[0]
    residual = np.linalg.norm(target - matrix @ coefficients) / np.linalg.norm(target)
    return coefficients, float(residual)


@dataclass(frozen=True)
class Mechanism:
    sample: int
    sides: dict
    worst: Probe
    plants: dict
    trim: Probe
    trim_amps: float
    areas: dict
    phasors: dict


def split(worst, plants, sides, point):
    """The worst sample's phasor at one LO point as a c1 minus c2 pair current in A and a capacitance from lb_p
    to if_p in fF, by the planted cases."""
    dc, cap = plants[DC_PLANT], plants[CAP_PLANT]
    a, b = decompose(worst.phasors[point], dc.phasors[point], cap.phasors[point])
    return a * dc.difference(sides), b * CAP_PLANT_FF


def run_mechanism(quad, schematic):
    """Probe the quad group's worst sample at LO 23 GHz, the planted cases, a DC trim of the worst sample, and
    the operating point of every sample of the quad group."""
    sample = worst_sample(quad.samples, 0)
    runs = quad.folder / "run" / "spec" / BENCH
    decks = {}
    for number in quad.samples:
        source = runs / f"{CORNER}_sample_{number}"
        for needed in ("run.sp", "cells.spice"):
            if not (source / needed).is_file():
                raise PartsError(f"{relative(source / needed)}: no such file")
        decks[number] = ((source / "run.sp").read_text(), (source / "cells.spice").read_text())
    text = read_netlist(schematic)
    sides = quad_devices(text, relative(schematic))
    folder = OUT / "mechanism"
    deck, cells = decks[sample]
    jobs = [(f"quad sample {sample}", folder / f"quad_sample_{sample}", probe_deck(deck, sides), cells)]
    nominal = probe_deck(deck, sides, nominal=True)
    jobs += [(plant.label, folder / plant.name, nominal, planted(text, plant.line)) for plant in PLANTS]
    with ThreadPoolExecutor(CORES) as pool:
        probes = list(pool.map(lambda job: probe(*job, sides), jobs))
    worst, plants = probes[0], dict(zip((plant.name for plant in PLANTS), probes[1:]))
    for point, (ours, signoffs) in enumerate(zip(worst.leakage, quad.samples[sample])):
        if abs(ours - signoffs) > REPEAT_DB:
            raise PartsError(f"the probed copy of sample {sample} reads {ours:.2f} dBc at LO {LO_GHZ[point]:g} GHz, "
                             f"but signoff's run read {signoffs:.2f}, so it is not the same sample")

    # Trim the worst sample's DC part at LO 23 GHz away
    trim_amps = split(worst, plants, sides, 0)[0] / plants[DC_PLANT].difference(sides) * -DC_PLANT_AMPS
    trim = probe(f"quad sample {sample} with {trim_amps * 1e6:.2f} uA DC from c1 to gnd", folder / "trimmed",
                 probe_deck(deck, sides), planted(cells, f"itrim c1 gnd dc {trim_amps:.6e}"), sides)
    if any(abs(trim.devices[name]["area"] - worst.devices[name]["area"]) > 1e-9 for name in sides):
        raise PartsError(f"the trimmed copy of sample {sample} drew other area factors")

    # Read every quad sample's area factors and LO phasors
    say(f"mechanism: operating point of the {len(decks)} quad samples")

    def areas_of(number):
        output = ngspice(folder / "samples" / f"sample_{number}", "op", operating_deck(decks[number][0], sides),
                         decks[number][1])
        return {name: values["area"] for name, values in operating_point(output, sides).items()}

    with ThreadPoolExecutor(CORES) as pool:
        areas = dict(zip(decks, pool.map(areas_of, decks)))
    phasors = {number: run_phasors(runs / f"{CORNER}_sample_{number}") for number in decks}
    if any(abs(areas[sample][name] - worst.devices[name]["area"]) > 1e-9 for name in sides):
        raise PartsError(f"the operating point of sample {sample} drew other area factors than its probe")
    return Mechanism(sample, sides, worst, plants, trim, trim_amps, areas, phasors)


# Part 3, the layout's part

@dataclass(frozen=True)
class LayoutResult:
    case: LayoutCase
    folder: Path
    dropped: int
    shorted: int
    leakage: tuple


def run_layout_case(case, text, source):
    folder = OUT / "extracted" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    edited, dropped, shorted = edit_extracted(text, case.drop, case.wires, source)
    copy = folder / "mixer.spice"
    copy.write_text(edited)
    config = study_config(folder, f"parts-{case.name.replace('_', '-')}", copy)
    run = folder / "run" / "spec" / BENCH / CORNER
    shutil.rmtree(run, ignore_errors=True)
    say(f"extracted {case.name}: {dropped} capacitors dropped, {shorted} wire resistors shorted")
    signoff_sim(config, folder / "run", 0, 1)
    leakage = measured(run)
    say(f"extracted {case.name}: " + ", ".join(f"{value:.1f}" for value in leakage) + " dBc")
    return LayoutResult(case, folder, dropped, shorted, leakage)


def run_layout(extracted):
    text = read_netlist(extracted)
    source = relative(extracted)
    with ThreadPoolExecutor(CORES) as pool:
        results = list(pool.map(lambda case: run_layout_case(case, text, source), LAYOUT_CASES))
    total = sum(1 for _, element in elements(text, source) if element is not None and element[0] == "C")
    return results, coupling(text, source=source), total


# Report

def lo_heading(point):
    return f"LO {LO_GHZ[point]:g} GHz" if point < len(LO_GHZ) else "Every LO point"


def report(groups, mechanism, layout, sums, total, schematic, extracted, commit):
    lines = [
        "# LO leakage by device group",
        "",
        f"Made by studies/leakage_parts.py on {datetime.date.today().isoformat()} from {relative(schematic)} and "
        f"{relative(extracted)}, the schematic and the extracted netlist of commit {commit}. Each figure names "
        "the run folder under build/study/parts that made it.",
        "",
        "## Mismatch by group",
        "",
        f"Each group keeps the kit's mismatch and every other instance gets mm_ok=0. The runs are signoff sim "
        f"at {CORNER} on the schematic with {SAMPLES} fixed-seed samples, as sign-off draws them, and a sample "
        f"holds at {LIMIT_DBC:g} dBc or under. The kit skips the random draw of a device with mm_ok=0, so sample "
        "N of one group is not the same draw of its devices as sample N of another.",
    ]
    for point in range(len(LO_GHZ) + 1):
        lines += ["", f"### {lo_heading(point)}", "",
                  "| Mismatch in | Worst (dBc) | Worst sample | Median (dBc) | At or under the limit | Run folder |",
                  "|---|---|---|---|---|---|"]
        for result in groups:
            _, worst, sample, median, held = group_rows(result.samples)[point]
            sample = "all alike" if result.group.control else sample
            lines.append(f"| {result.group.label} | {worst:.1f} | {sample} | {median:.1f} | "
                         f"{held} of {len(result.samples)} | {relative(result.folder / 'run')} |")
    lines += mechanism_report(mechanism)
    lines += layout_report(layout, sums, total)
    return lines


def mechanism_report(mechanism):
    worst, plants, sides, trim = mechanism.worst, mechanism.plants, mechanism.sides, mechanism.trim
    dc, small_dc, cap = plants[DC_PLANT], plants["dc_1u"], plants[CAP_PLANT]
    difference = worst.difference(sides)
    expected = small_dc.leakage[0] + 20 * math.log10(abs(difference) / small_dc.difference(sides))
    lines = [
        "",
        "## The quad's mechanism",
        "",
        f"Sample {mechanism.sample} is the quad group's worst at LO {LO_GHZ[0]:g} GHz. Its probe deck is signoff's "
        f"own deck of that sample with an operating point in front, and it reads the same leakage as signoff's "
        f"run to within {REPEAT_DB:g} dB. The planted cases run the schematic with the kit's sections without "
        "mismatch. Every phase is that of the differential IF-pin component at the LO frequency against the LO "
        "source's EMF.",
        "",
        "### DC currents of the worst sample",
        "",
        f"Run folder {relative(worst.folder)}, operating point with the LO off.",
        "",
        "| Instance | Emitter on | Area factor | Emitter current (uA) | cbc at the operating point (fF) |",
        "|---|---|---|---|---|",
    ]
    for name, side in sides.items():
        device = worst.devices[name]
        lines.append(f"| {name} | {side} | {device['area']:.4f} | {-device['ie'] * 1e6:.3f} | "
                     f"{device['cbc'] * 1e15:.4f} |")
    lines += [
        "",
        f"The c1 pair carries {worst.side_current(sides, 'c1') * 1e6:.3f} uA and the c2 pair "
        f"{worst.side_current(sides, 'c2') * 1e6:.3f} uA, a difference of {difference * 1e6:+.3f} uA. Scaled "
        f"linearly from the 1 uA planted case, that difference alone would read {expected:.1f} dBc at LO "
        f"{LO_GHZ[0]:g} GHz, against {worst.leakage[0]:.1f} dBc for the sample.",
        "",
        f"### Phase at LO {LO_GHZ[0]:g} GHz",
        "",
        "An axis angle is the angle between the lines of two phasors, 0 degrees for in phase or opposed and 90 for "
        "quadrature.",
        "",
        "| Case | Leakage (dBc) | Phase (degrees) | Axis angle to the 4 uA case (degrees) | Axis angle to the "
        "0.4 fF case (degrees) | c1 minus c2 pair current (uA) | Run folder |",
        "|---|---|---|---|---|---|---|",
    ]
    for found in (worst, *plants.values(), trim):
        lines.append(f"| {found.label} | {found.leakage[0]:.1f} | {math.degrees(np.angle(found.phasors[0])):.1f} | "
                     f"{axis_angle(found.phasors[0], dc.phasors[0]):.1f} | "
                     f"{axis_angle(found.phasors[0], cap.phasors[0]):.1f} | {found.difference(sides) * 1e6:+.3f} | "
                     f"{relative(found.folder)} |")
    lines += [
        "",
        "### Scaling over the LO points",
        "",
        "| Case | " + " | ".join(f"LO {lo:g} GHz (dBc)" for lo in LO_GHZ)
        + f" | LO {LO_GHZ[-1]:g} less LO {LO_GHZ[0]:g} GHz (dB) | Run folder |",
        "|---|" + "---|" * len(LO_GHZ) + "---|---|",
    ]
    for found in (worst, cap, dc, trim):
        lines.append(f"| {found.label} | " + " | ".join(f"{value:.1f}" for value in found.leakage)
                     + f" | {found.leakage[-1] - found.leakage[0]:+.1f} | {relative(found.folder)} |")
    lines += [
        "",
        "### The worst sample split on the planted cases",
        "",
        "At each LO point the worst sample's phasor is the sum of a real multiple of the 4 uA phasor and a real "
        "multiple of the 0.4 fF phasor. Each part is given as the planted quantity that it equals, and with the "
        f"leakage that it would read alone. The trimmed run adds {mechanism.trim_amps * 1e6:.2f} uA from c1 to gnd "
        f"to the worst sample, the DC part at LO {LO_GHZ[0]:g} GHz with its sign reversed.",
        "",
        "| LO | DC part (uA) | DC part alone (dBc) | Capacitive part (fF) | Capacitive part alone (dBc) | "
        "Trimmed run (dBc) |",
        "|---|---|---|---|---|---|",
    ]
    for point, lo in enumerate(LO_GHZ):
        current, capacitance = split(worst, plants, sides, point)
        current_alone = dc.leakage[point] + 20 * math.log10(abs(current / dc.difference(sides)))
        capacitance_alone = cap.leakage[point] + 20 * math.log10(abs(capacitance / CAP_PLANT_FF))
        lines.append(f"| {lo:g} GHz | {current * 1e6:+.2f} | {current_alone:.1f} | {capacitance:+.3f} | "
                     f"{capacitance_alone:.1f} | {trim.leakage[point]:.1f} |")
    lines += samples_report(mechanism, dc, cap)
    return lines


def samples_report(mechanism, dc, cap):
    """The fits of every quad sample's LO phasor on its area factors."""
    sides, numbers = mechanism.sides, sorted(mechanism.areas)
    names = list(sides)
    deviations = [[mechanism.areas[number][name] - 1 for name in names] for number in numbers]
    pairs = [[sum(row[index] * (1 if sides[name] == "c1" else -1) for index, name in enumerate(names))]
             for row in deviations]
    lines = [
        "",
        f"### The {len(numbers)} quad samples against their area factors",
        "",
        f"Each sample's LO phasor, read from signoff's waveforms of the quad group, is fitted by least squares on "
        f"the deviations of the quad's area factors from 1, which the operating point of each sample reports "
        f"(run folders {relative(OUT / 'mechanism' / 'samples')}/sample_N). A coefficient is given as the leakage "
        f"of one instance {AREA_SIGMA:g} off in area, the kit's sigma, with its phase and its axis angles to the "
        "planted cases. The pair term is the sum of the c1 pair's deviations less the c2 pair's. The residual is "
        "the share of the phasors' norm that a fit leaves.",
        "",
        "| Fit | Term | " + " | ".join(f"LO {lo:g} GHz" for lo in LO_GHZ) + " |",
        "|---|---|" + "---|" * len(LO_GHZ),
    ]
    fits = [fit(deviations, [mechanism.phasors[number][point] for number in numbers]) for point in range(len(LO_GHZ))]
    pair_fits = [fit(pairs, [mechanism.phasors[number][point] for number in numbers]) for point in range(len(LO_GHZ))]

    def term(coefficient, point):
        level = 20 * math.log10(abs(coefficient) * AREA_SIGMA)
        angles = f"{axis_angle(coefficient, dc.phasors[point]):.0f} / {axis_angle(coefficient, cap.phasors[point]):.0f}"
        return f"{level:.1f} dBc, {math.degrees(np.angle(coefficient)):.0f} deg, {angles}"

    for index, name in enumerate(names):
        lines.append(f"| each instance | {name} ({sides[name]}) | "
                     + " | ".join(term(fits[point][0][index], point) for point in range(len(LO_GHZ))) + " |")
    lines.append("| each instance | residual | " + " | ".join(f"{found[1]:.1%}" for found in fits) + " |")
    lines.append("| pair against pair | c1 pair less c2 pair | "
                 + " | ".join(term(pair_fits[point][0][0], point) for point in range(len(LO_GHZ))) + " |")
    lines.append("| pair against pair | residual | " + " | ".join(f"{found[1]:.1%}" for found in pair_fits) + " |")
    lines += ["", "Each coefficient reads leakage, phase, and the axis angles to the 4 uA and to the 0.4 fF case."]
    return lines


def layout_report(layout, sums, total):
    lines = [
        "",
        "## The layout's part",
        "",
        f"The extracted netlist runs without mismatch at {CORNER}, as signoff sim with no samples. Capacitors are "
        "dropped by the nets of their two nodes, the part of a node name before \"__\" in lower case. Shorted "
        f"wire resistors are the Rw lines under {WIRE_OHMS / 1e6:g} Mohm, set to 1 mohm. The earlier column holds "
        f"the scratch runs that this part repeats. The netlist holds {total} capacitors.",
        "",
        "| Case | Capacitors dropped | Wire resistors shorted | " + " | ".join(f"LO {lo:g} GHz (dBc)" for lo in LO_GHZ)
        + " | Earlier scratch runs (dBc) | Run folder |",
        "|---|---|---|" + "---|" * len(LO_GHZ) + "---|---|",
    ]
    for result in layout:
        earlier = " / ".join(f"{value:.1f}" for value in result.case.scratch)
        lines.append(f"| {result.case.label} | {result.dropped} | {result.shorted} | "
                     + " | ".join(f"{value:.1f}" for value in result.leakage)
                     + f" | {earlier} | {relative(result.folder / 'run')} |")
    lines += [
        "",
        "### Coupling capacitance between the nets",
        "",
        "The sum of every capacitor between the two nets in the extracted netlist, in fF.",
        "",
        "| Net | " + " | ".join(TABLE_NETS[1:]) + " |",
        "|---|" + "---|" * (len(TABLE_NETS) - 1),
    ]
    for row, first in enumerate(TABLE_NETS[:-1]):
        cells = ["" if column <= row else f"{sums[(first, second)] * 1e15:.3f}"
                 for column, second in enumerate(TABLE_NETS[1:], start=1)]
        lines.append(f"| {first} | " + " | ".join(cells) + " |")
    straight = sums[("lb_p", "if_p")] + sums[("lb_n", "if_n")]
    crossed = sums[("lb_p", "if_n")] + sums[("lb_n", "if_p")]
    lines += ["", f"lb_p to if_p and lb_n to if_n add up to {straight * 1e15:.3f} fF, and lb_p to if_n and lb_n "
                  f"to if_p to {crossed * 1e15:.3f} fF. A differential LO reaches the IF pins through the difference "
                  f"of the two, {(straight - crossed) * 1e15:.3f} fF, as it does through the base-collector "
                  "capacitance of the quad's c1 pair against its c2 pair."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find which devices cause the LO leakage under mismatch.")
    parser.add_argument("--schematic", default=LANDED / "schematic.spice", type=Path)
    parser.add_argument("--extracted", default=LANDED / "extracted.spice", type=Path)
    parser.add_argument("-o", "--output", default=OUT / "parts.md", type=Path)
    args = parser.parse_args(argv)
    try:
        commit_file = args.schematic.parent / "commit"
        if not commit_file.is_file():
            raise PartsError(f"{commit_file}: no such file")
        commit = commit_file.read_text().strip()
        for path in (args.schematic, args.extracted):
            read_netlist(path)
        OUT.mkdir(parents=True, exist_ok=True)
        groups = [run_group(group, args.schematic) for group in GROUPS]
        quad = next(result for result in groups if result.group is QUAD)
        mechanism = run_mechanism(quad, args.schematic)
        layout, sums, total = run_layout(args.extracted)
        lines = report(groups, mechanism, layout, sums, total, args.schematic, args.extracted, commit)
    except PartsError as error:
        print(f"leakage_parts: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(text, end="")
    say(f"wrote {relative(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
