# Mixer sizing file

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Kit sheet values at the typical corner, from the kit's resistor and MIM models.
# The kit's resistor subcircuit widens w by xw and its r3_cmc model widens it by xw again,
# so the width offset here is twice the model's xw.
RPPD_SHEET = 260.0
RPPD_WIDTH_OFFSET = 0.012
RPPD_HEAD = 35.0
RSIL_SHEET = 7.0
RSIL_WIDTH_OFFSET = 0.02
RSIL_HEAD = 4.5
CMIM_AREA = 1.5
CMIM_EDGE = 0.04

GRID = 0.01
RPPD_MIN_WIDTH = 0.5
RSIL_MIN_WIDTH = 0.5
RESISTOR_MIN_LENGTH = 0.5
SEGMENT_MAX_LENGTH = 20.0
CMIM_MIN_SIDE = 1.14
CMIM_MIN_AREA = 1.30


class SizingError(ValueError):
    """A sizing file that can't be used, with the field at fault."""


@dataclass(frozen=True)
class Resistor:
    """A kit resistor drawn as equal straight segments in series, l being one segment's length."""

    model: str
    ohms: float
    w: float
    l: float
    segments: int = 1


@dataclass(frozen=True)
class Capacitor:
    farads: float
    side: float


@dataclass(frozen=True)
class Transistor:
    nx: int
    units: int


@dataclass(frozen=True)
class Mosfet:
    w: float
    l: float
    ng: int


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def resistor(model, ohms, width):
    """A kit resistor of this value and width, split into the fewest segments no longer than SEGMENT_MAX_LENGTH."""
    sheet, offset, head, least = {
        "rppd": (RPPD_SHEET, RPPD_WIDTH_OFFSET, RPPD_HEAD, RPPD_MIN_WIDTH),
        "rsil": (RSIL_SHEET, RSIL_WIDTH_OFFSET, RSIL_HEAD, RSIL_MIN_WIDTH),
    }[model]
    if width < least:
        raise SizingError(f"{model} width {width} um is under the kit's {least} um")
    segments = 1
    while True:
        length = snap((ohms / segments - 2 * head / width) * (width + offset) / sheet)
        if length <= SEGMENT_MAX_LENGTH:
            break
        segments += 1
    if length < RESISTOR_MIN_LENGTH:
        raise SizingError(f"{model} of {ohms} ohm at {width} um wide is shorter than {RESISTOR_MIN_LENGTH} um")
    return Resistor(model, ohms, width, length, segments)


def resistance(model, width, length, sheet=None):
    """Resistance of a straight kit resistor at a sheet value, the typical one by default."""
    typical, offset, head = {
        "rppd": (RPPD_SHEET, RPPD_WIDTH_OFFSET, RPPD_HEAD),
        "rsil": (RSIL_SHEET, RSIL_WIDTH_OFFSET, RSIL_HEAD),
    }[model]
    return (sheet or typical) * length / (width + offset) + 2 * head / width


def capacitor(femtofarads):
    """Side of a square cmim of this value."""
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE**2 + 4 * CMIM_AREA * femtofarads)) / (2 * CMIM_AREA)
    side = snap(side)
    if side < CMIM_MIN_SIDE:
        raise SizingError(f"cmim of {femtofarads} fF is under the kit's least side of {CMIM_MIN_SIDE} um")

    # Hold the kit's least area too, which a square at the least side misses by a hair
    if side * side < CMIM_MIN_AREA:
        raise SizingError(f"cmim of {femtofarads} fF is {side} um square, under the kit's least area of "
                          f"{CMIM_MIN_AREA} um2")
    return Capacitor(femtofarads * 1e-15, side)


def capacitance(side):
    """Capacitance of a square cmim in farads."""
    return (CMIM_AREA * side * side + CMIM_EDGE * 4 * side) * 1e-15


FIELDS = {
    "transconductor": ("nx", "units"),
    "quad": ("nx", "units"),
    "degeneration": ("ohms", "width"),
    "bridge": ("femtofarads",),
    "sink": ("finger_width", "length", "fingers"),
    "sink_degeneration": ("ohms", "width"),
    "reference": ("fingers", "ohms", "width"),
    "bleed": ("ohms", "width"),
    "base_divider": ("top_ohms", "bottom_ohms", "width"),
    "base_feed": ("ohms", "width"),
    "lo_divider": ("top_ohms", "bottom_ohms", "width"),
    "lo_feed": ("ohms", "width"),
    "load": ("ohms", "width"),
    "coupling": ("rf_femtofarads", "lo_femtofarads"),
    "cascode": ("nx", "units"),
    "cascode_shunt": ("femtofarads",),
    "cascode_divider": ("top_ohms", "bottom_ohms", "width"),
    "cascode_bypass": ("femtofarads",),
    "filter": ("first_ohms", "second_ohms", "width", "feedback_femtofarads", "ground_femtofarads"),
    "follower": ("nx", "units"),
    "follower_bias": ("ohms", "width"),
    "follower_collector": ("ohms", "width"),
    "output_shunt": ("femtofarads",),
}
COUNTS = {"nx", "units", "fingers"}


def read(path):
    """The sizing file as a table, with every field present, a number, and positive."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML: {error}") from None
    return check(table, path)


def check(table, path):
    """The table of a sizing, with every field present, a number, and positive; path names it in errors."""
    for group, names in FIELDS.items():
        if not isinstance(table.get(group), dict):
            raise SizingError(f"{path}: missing group [{group}]")
        for name in names:
            field = f"{group}.{name}"
            if name not in table[group]:
                raise SizingError(f"{path}: missing field {field}")
            value = table[group][name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: field {field} is {value!r}, not a number")
            if value <= 0:
                raise SizingError(f"{path}: field {field} is {value}, and must be positive")
            if name in COUNTS and value != int(value):
                raise SizingError(f"{path}: field {field} is {value}, and must be a whole count")
    if not all(1 <= table[group]["nx"] <= 10 for group in ("transconductor", "quad", "cascode", "follower")):
        raise SizingError(f"{path}: npn13G2 Nx must lie from 1 to 10")
    return table


def fields(table):
    """Every field of a sizing table as {"group.name": value}."""
    return {f"{group}.{name}": table[group][name] for group, names in FIELDS.items() for name in names}


def write(table, path, header):
    """Write a sizing table as a sizing file, with header lines at the top as comments."""
    lines = [f"# {line}".rstrip() for line in header]
    if "chosen_by" in table:
        lines += ["", f"chosen_by = {json.dumps(str(table['chosen_by']))}"]
    for group, names in FIELDS.items():
        lines += ["", f"[{group}]"]
        for name in names:
            value = table[group][name]
            lines.append(f"{name} = {int(value)}" if name in COUNTS else f"{name} = {float(value)!r}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass(frozen=True)
class Mixer:
    """Every device of the mixer, in kit parameters."""

    table: dict
    q_rf: Transistor
    q_lo: Transistor
    re: Resistor
    ce: Capacitor
    sink: Mosfet
    rs: Resistor
    reference: Mosfet
    rsr: Resistor
    rref: Resistor
    rbl: Resistor
    rb_top: Resistor
    rb_bottom: Resistor
    rb: Resistor
    rd_top: Resistor
    rd_bottom: Resistor
    rlo: Resistor
    rl: Resistor
    crf: Capacitor
    clo: Capacitor
    q_cascode: Transistor
    ck: Capacitor
    rc_top: Resistor
    rc_bottom: Resistor
    cc: Capacitor
    rfa: Resistor
    rfb: Resistor
    cfa: Capacitor
    cfb: Capacitor
    q_follower: Transistor
    rfe: Resistor
    rfc: Resistor
    cif: Capacitor

    @property
    def ratio(self):
        return self.sink.ng / self.reference.ng


def load(path):
    """Read and size a mixer from its sizing file."""
    return build(read(path), path)


def build(t, path):
    """Size a mixer from a checked sizing table t; path names it in errors."""
    sink = t["sink"]
    fingers = int(sink["fingers"])
    reference_fingers = int(t["reference"]["fingers"])
    if fingers % reference_fingers:
        raise SizingError(f"{path}: sink.fingers must be a multiple of reference.fingers")
    ratio = fingers // reference_fingers
    rs = t["sink_degeneration"]
    return Mixer(
        table=t,
        q_rf=Transistor(int(t["transconductor"]["nx"]), int(t["transconductor"]["units"])),
        q_lo=Transistor(int(t["quad"]["nx"]), int(t["quad"]["units"])),
        re=resistor("rppd", t["degeneration"]["ohms"], t["degeneration"]["width"]),
        ce=capacitor(t["bridge"]["femtofarads"]),
        sink=Mosfet(snap(sink["finger_width"] * fingers), snap(sink["length"]), fingers),
        rs=resistor("rppd", rs["ohms"], rs["width"]),
        reference=Mosfet(snap(sink["finger_width"] * reference_fingers), snap(sink["length"]), reference_fingers),
        rsr=resistor("rppd", rs["ohms"] * ratio, rs["width"]),
        rref=resistor("rppd", t["reference"]["ohms"], t["reference"]["width"]),
        rbl=resistor("rppd", t["bleed"]["ohms"], t["bleed"]["width"]),
        rb_top=resistor("rppd", t["base_divider"]["top_ohms"], t["base_divider"]["width"]),
        rb_bottom=resistor("rppd", t["base_divider"]["bottom_ohms"], t["base_divider"]["width"]),
        rb=resistor("rppd", t["base_feed"]["ohms"], t["base_feed"]["width"]),
        rd_top=resistor("rppd", t["lo_divider"]["top_ohms"], t["lo_divider"]["width"]),
        rd_bottom=resistor("rppd", t["lo_divider"]["bottom_ohms"], t["lo_divider"]["width"]),
        rlo=resistor("rppd", t["lo_feed"]["ohms"], t["lo_feed"]["width"]),
        rl=resistor("rsil", t["load"]["ohms"], t["load"]["width"]),
        crf=capacitor(t["coupling"]["rf_femtofarads"]),
        clo=capacitor(t["coupling"]["lo_femtofarads"]),
        q_cascode=Transistor(int(t["cascode"]["nx"]), int(t["cascode"]["units"])),
        ck=capacitor(t["cascode_shunt"]["femtofarads"]),
        rc_top=resistor("rppd", t["cascode_divider"]["top_ohms"], t["cascode_divider"]["width"]),
        rc_bottom=resistor("rppd", t["cascode_divider"]["bottom_ohms"], t["cascode_divider"]["width"]),
        cc=capacitor(t["cascode_bypass"]["femtofarads"]),
        rfa=resistor("rppd", t["filter"]["first_ohms"], t["filter"]["width"]),
        rfb=resistor("rppd", t["filter"]["second_ohms"], t["filter"]["width"]),
        cfa=capacitor(t["filter"]["feedback_femtofarads"]),
        cfb=capacitor(t["filter"]["ground_femtofarads"]),
        q_follower=Transistor(int(t["follower"]["nx"]), int(t["follower"]["units"])),
        rfe=resistor("rppd", t["follower_bias"]["ohms"], t["follower_bias"]["width"]),
        rfc=resistor("rppd", t["follower_collector"]["ohms"], t["follower_collector"]["width"]),
        cif=capacitor(t["output_shunt"]["femtofarads"]),
    )
