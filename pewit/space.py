# Optimiser search space

"""Reads a search space file and maps its points onto sizing tables.

A space file lists its variables, each with a range and a kind (integer, continuous or logarithmic), the
trial counts of both stages, and for the mixer the evaluation settings and the per-row margins. The
generic part (Variable, Space, unit-cube coding) also serves the RC toy of the tests. The mixer part
maps a point onto the fields of design/mixer.toml, and every field that no variable sets keeps the value
of the start sizing.
"""

import copy
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import design, hand, rows

KINDS = ("integer", "continuous", "logarithmic")
STAGE_COUNTS = ("seed", "tpe_trials", "tpe_batch", "nsga_population", "nsga_generations")

# First sizing's sink, whose W/L the sink area variable keeps: eight 10 um fingers at 0.5 um
FIRST_SINK_WIDTH = 80.0
FIRST_SINK_LENGTH = 0.5

# Capacitance on the filter's ground node beside CFB: the follower's base-collector capacitance (about
# 2 fF in the hand model) and about 4 fF of wiring. signoff's rc extraction of the committed layout in
# the clean-clone CI run of 2026-12-23 put 5.3 fF of wiring on fb_p and 3.8 fF on fb_n.
FILTER_GROUND_FF = 6.0

# Least RFA and RFB in ohm, about the least rppd that one straight segment of the kit's least length
# gives at 1 um of width. A pole pair that leaves less than this for each of them after RL is clipped.
FILTER_LEAST_OHMS = 200.0

# Largest VCE at fast_cold by hand, to which the LO common mode is clipped
VCE_LIMIT = 1.6
LO_CLIP_CORNER = "fast_cold"
SOLVE_CORNER = "tt"

# Brackets of the hand-model solves, in ohm
REFERENCE_OHMS = (1e3, 3e5)
BLEED_OHMS = (5e2, 1e8)
FOLLOWER_OHMS = (2e2, 1e7)
SOLVE_TOLERANCE = 1e-4
SOLVED = 0.01
UNSOLVED = 1e3

# Step in um by which RE and the filter resistors are widened until one straight segment reaches the
# kit's least length, and the widest they may get
WIDTH_STEP = 0.5
WIDEST = 100.0


class SpaceError(ValueError):
    """A space file or a point that can't be used, with the reason."""


def least_cmim():
    """The kit's least cmim in fF on the sizing file's 0.01 fF grid, the least that design.capacitor takes."""
    femtofarads = 1.0
    while femtofarads < 10:
        try:
            design.capacitor(femtofarads)
            return femtofarads
        except design.SizingError:
            femtofarads = round(femtofarads + 0.01, 2)
    raise SpaceError("design.capacitor takes no cmim under 10 fF")


# Kit's least cmim, 2.15 fF at 1.15 um square, since 1.14 um square is under the kit's least area
LEAST_CMIM_FF = least_cmim()


@dataclass(frozen=True)
class Variable:
    name: str
    kind: str
    low: float
    high: float
    fields: tuple = ()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SpaceError(f"variable {self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        for bound in (self.low, self.high):
            if not rows.finite(bound):
                raise SpaceError(f"variable {self.name}: bound {bound!r} is not a finite number")
        if not self.low < self.high:
            raise SpaceError(f"variable {self.name}: low {self.low} is not under high {self.high}")
        if self.kind == "integer" and (self.low != int(self.low) or self.high != int(self.high)):
            raise SpaceError(f"variable {self.name}: an integer range needs whole bounds")
        if self.kind == "logarithmic" and self.low <= 0:
            raise SpaceError(f"variable {self.name}: a logarithmic range needs a positive low bound")

    def decode(self, unit):
        """The value at a position from 0 to 1 along the range."""
        unit = min(max(float(unit), 0.0), 1.0)
        if self.kind == "integer":
            return int(min(self.low + math.floor(unit * (self.high - self.low + 1)), self.high))
        if self.kind == "logarithmic":
            return math.exp(math.log(self.low) + unit * (math.log(self.high) - math.log(self.low)))
        return self.low + unit * (self.high - self.low)

    def encode(self, value):
        """The position from 0 to 1 of a value, the middle of its step for an integer."""
        if self.kind == "integer":
            return (value - self.low + 0.5) / (self.high - self.low + 1)
        if self.kind == "logarithmic":
            return (math.log(value) - math.log(self.low)) / (math.log(self.high) - math.log(self.low))
        return (value - self.low) / (self.high - self.low)

    def clip(self, value):
        value = min(max(value, self.low), self.high)
        return int(round(value)) if self.kind == "integer" else float(value)


@dataclass(frozen=True)
class Space:
    path: Path
    variables: tuple
    stages: dict
    table: dict

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    def decode(self, units):
        return {variable.name: variable.decode(unit) for variable, unit in zip(self.variables, units)}

    def encode(self, point):
        return [variable.encode(point[variable.name]) for variable in self.variables]

    def clip(self, point):
        return {variable.name: variable.clip(point[variable.name]) for variable in self.variables}


def number(value, where):
    if not rows.finite(value):
        raise SpaceError(f"{where} is {value!r}, not a finite number")
    return value


def read(path):
    """A space file with its variables and the trial counts of both stages."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpaceError(f"{path}: no such space file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpaceError(f"{path}: not TOML: {error}") from None
    entries = table.get("variable")
    if not isinstance(entries, list) or not entries:
        raise SpaceError(f"{path}: no [[variable]] entries")
    variables = []
    for index, entry in enumerate(entries, start=1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SpaceError(f"{path}: variable {index} has no name")
        for key in ("kind", "low", "high"):
            if key not in entry:
                raise SpaceError(f"{path}: variable {name} has no {key}")
        fields = entry.get("fields", [])
        if not isinstance(fields, list) or not all(isinstance(item, str) for item in fields):
            raise SpaceError(f"{path}: variable {name}: fields must be a list of names")
        try:
            variables.append(Variable(name, entry["kind"], entry["low"], entry["high"], tuple(fields)))
        except SpaceError as error:
            raise SpaceError(f"{path}: {error}") from None
    names = [variable.name for variable in variables]
    if len(set(names)) != len(names):
        raise SpaceError(f"{path}: a variable is named twice")
    stages = table.get("stages")
    if not isinstance(stages, dict):
        raise SpaceError(f"{path}: no [stages] table")
    for key in STAGE_COUNTS:
        value = stages.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < (0 if key == "seed" else 1):
            raise SpaceError(f"{path}: stages.{key} is {value!r}, not a count")
    return Space(path, tuple(variables), dict(stages), table)


# Mixer mapping

FILTER_FIELDS = ("filter.first_ohms", "filter.second_ohms", "filter.width", "filter.feedback_femtofarads",
                 "filter.ground_femtofarads")

MIXER_FIELDS = {
    "transconductor_nx": ("transconductor.nx",),
    "transconductor_units": ("transconductor.units",),
    "quad_nx": ("quad.nx",),
    "quad_units": ("quad.units",),
    "cascode_nx": ("cascode.nx",),
    "cascode_units": ("cascode.units",),
    "tail_current_ma": ("reference.ohms",),
    "bleed_share": ("bleed.ohms",),
    "sink_area": ("sink.finger_width", "sink.length"),
    "load_ohms": ("load.ohms", "filter.first_ohms", "filter.second_ohms", "filter.width",
                  "filter.feedback_femtofarads"),
    "load_width": ("load.width",),
    "degeneration_ohms": ("degeneration.ohms", "degeneration.width"),
    "cascode_shunt_ff": ("cascode_shunt.femtofarads",),
    "filter_pole_ghz": FILTER_FIELDS,
    "filter_q": FILTER_FIELDS,
    "follower_current_ma": ("follower_bias.ohms",),
    "rf_coupling_ff": ("coupling.rf_femtofarads",),
    "lo_coupling_ff": ("coupling.lo_femtofarads",),
    "lo_common_mode": ("lo_divider.top_ohms", "lo_divider.bottom_ohms"),
}


def check_mixer(space):
    """A mixer space names every variable of the mapping once, with the fields that the mapping sets."""
    names = set(space.names)
    missing = sorted(set(MIXER_FIELDS) - names)
    unknown = sorted(names - set(MIXER_FIELDS))
    if missing or unknown:
        raise SpaceError(f"{space.path}: the mixer space lacks {missing} and has no mapping for {unknown}")
    for variable in space.variables:
        if variable.fields != MIXER_FIELDS[variable.name]:
            raise SpaceError(f"{space.path}: variable {variable.name} sets {list(MIXER_FIELDS[variable.name])}, "
                             f"not {list(variable.fields)}")
    return space


def start_table(space):
    """The sizing that the search starts from and whose other fields every candidate keeps."""
    start = space.table.get("start")
    if not isinstance(start, str):
        raise SpaceError(f"{space.path}: no start sizing")
    try:
        return design.read(start)
    except design.SizingError as error:
        raise SpaceError(str(error)) from None


def mixer_of(table, source="candidate"):
    try:
        return design.build(design.check(table, source), source)
    except design.SizingError as error:
        raise SpaceError(str(error)) from None


def operating(table, corner_name=SOLVE_CORNER):
    try:
        return hand.operating_point(mixer_of(table), hand.corner(corner_name))
    except hand.HandError as error:
        raise SpaceError(f"hand model: {error}") from None


def solve_ohms(table, group, name, bracket, figure, target, what):
    """Set table[group][name] to the resistance at which figure(operating point) equals target.

    Each figure falls as its resistance grows. The search runs on the logarithm of the resistance. A
    resistance at which the hand model can't solve counts as past the target on the side of the smaller
    resistance, as a bleed that takes the whole tail current does."""
    def excess(log_ohms):
        table[group][name] = math.exp(log_ohms)
        try:
            return (figure(operating(table)) - target) / target
        except SpaceError:
            return UNSOLVED

    low, high = (math.log(bound) for bound in bracket)
    if not (excess(low) > 0 > excess(high)):
        raise SpaceError(f"{what} of {target:.4g} lies outside what {group}.{name} from {bracket[0]:g} to "
                         f"{bracket[1]:g} ohm gives")
    found = brentq(excess, low, high, xtol=SOLVE_TOLERANCE)
    table[group][name] = round(math.exp(found), 1)
    if abs(excess(math.log(table[group][name]))) > SOLVED:
        raise SpaceError(f"no {group}.{name} gives {what} of {target:.4g} by hand")


def straight_width(values, width, what):
    """The least width from the start's width up, in steps of WIDTH_STEP, at which every rppd of values is
    one straight segment of at least the kit's least length."""
    def straight(ohms):
        try:
            return design.resistor("rppd", ohms, width).segments == 1
        except design.SizingError:
            return False

    while width <= WIDEST:
        if all(straight(ohms) for ohms in values):
            return width
        width = design.snap(width + WIDTH_STEP)
    raise SpaceError(f"{what} of {' and '.join(f'{ohms:g}' for ohms in values)} ohm is not one straight segment "
                     f"at any width up to {WIDEST:g} um")


def filter_capacitors(pole_ghz, q, load_ohms, first_ohms, second_ohms):
    """CFA and CFB in fF for a unity-gain Sallen-Key pole pair with the resistors given, RL in series with
    RFA and FILTER_GROUND_FF beside CFB. CFB may come out under the kit's least cmim, or negative.

    The textbook forms, with R1 = RL + RFA and R2 = RFB, are C2 = 1 / (w0 Q (R1 + R2)) and
    C1 = Q (R1 + R2) / (w0 R1 R2)."""
    omega = 2 * math.pi * pole_ghz * 1e9
    first = load_ohms + first_ohms
    ground = 1 / (omega * q * (first + second_ohms)) * 1e15
    feedback = q * (first + second_ohms) / (omega * first * second_ohms) * 1e15
    return feedback, ground - FILTER_GROUND_FF


def filter_parts(pole_ghz, q, load_ohms, width):
    """RFA = RFB in ohm, the filter width in um, CFA and CFB in fF for a pole pair at this RL.

    CFB is held at the kit's least cmim, so C2 = LEAST_CMIM_FF + FILTER_GROUND_FF and the resistor sum
    R1 + R2 = 1 / (w0 Q C2), with R1 = RL + RFA and R2 = RFB, is split equally between RFA and RFB. Where
    that leaves them under FILTER_LEAST_OHMS they are held at it, the textbook CFB falls under the least
    cmim and gets the least, and the pair comes out lower in frequency and Q. That happens only for a
    large RL with a high pole and a high Q. The width grows from width until both resistors are one
    straight segment."""
    omega = 2 * math.pi * pole_ghz * 1e9
    total = 1 / (omega * q * (LEAST_CMIM_FF + FILTER_GROUND_FF) * 1e-15)
    each = max(round((total - load_ohms) / 2, 1), FILTER_LEAST_OHMS)
    width = straight_width((each,), width, "RFA and RFB")
    feedback, ground = filter_capacitors(pole_ghz, q, load_ohms, each, each)
    return each, width, round(feedback, 2), max(round(ground, 2), LEAST_CMIM_FF)


def filter_pole(feedback_ff, ground_ff, load_ohms, first_ohms, second_ohms):
    """Pole frequency in GHz and Q of the filter's parts, the inverse of filter_capacitors."""
    first = load_ohms + first_ohms
    c1, c2 = feedback_ff * 1e-15, (ground_ff + FILTER_GROUND_FF) * 1e-15
    root = math.sqrt(first * second_ohms * c1 * c2)
    return 1 / (2 * math.pi * root) / 1e9, root / (c2 * (first + second_ohms))


def vce_at_clip(table):
    return operating(table, LO_CLIP_CORNER).vce_max


def mixer_sizing(point, start, lowest_common_mode=0.5):
    """The sizing table of a point, and the LO common mode and filter pole pair that it is drawn with.

    Two variables are clipped where the drawn circuit can't follow them. The LO common mode comes down,
    no lower than lowest_common_mode, until every VCE at fast_cold is at the limit by hand. A pole pair
    whose filter resistors would fall under FILTER_LEAST_OHMS gets them at the least with CFB at the
    kit's least cmim, which lowers its frequency and its Q (see filter_parts)."""
    table = copy.deepcopy(start)
    table.pop("chosen_by", None)

    # Set the counts
    for group in ("transconductor", "quad", "cascode"):
        for name in ("nx", "units"):
            table[group][name] = int(point[f"{group}_{name}"])

    # Scale the sink's gate at the first sizing's W/L
    scale = math.sqrt(point["sink_area"])
    table["sink"]["finger_width"] = design.snap(FIRST_SINK_WIDTH * scale / table["sink"]["fingers"])
    table["sink"]["length"] = design.snap(FIRST_SINK_LENGTH * scale)

    # Set the direct parts
    table["load"]["ohms"] = round(point["load_ohms"], 1)
    table["load"]["width"] = design.snap(point["load_width"])
    table["degeneration"]["ohms"] = round(point["degeneration_ohms"], 2)
    table["degeneration"]["width"] = straight_width((table["degeneration"]["ohms"],), table["degeneration"]["width"],
                                                    "RE")
    table["cascode_shunt"]["femtofarads"] = round(point["cascode_shunt_ff"], 2)
    table["coupling"]["rf_femtofarads"] = round(point["rf_coupling_ff"], 1)
    table["coupling"]["lo_femtofarads"] = round(point["lo_coupling_ff"], 1)

    # Map the pole pair onto the four filter parts at this RL
    ohms, width, feedback, ground = filter_parts(point["filter_pole_ghz"], point["filter_q"], table["load"]["ohms"],
                                                 table["filter"]["width"])
    table["filter"].update(first_ohms=ohms, second_ohms=ohms, width=width, feedback_femtofarads=feedback,
                           ground_femtofarads=ground)

    # Split the LO divider at the common mode, keeping its total
    total = table["lo_divider"]["top_ohms"] + table["lo_divider"]["bottom_ohms"]

    def split(fraction):
        table["lo_divider"]["bottom_ohms"] = round(total * fraction, 1)
        table["lo_divider"]["top_ohms"] = round(total - table["lo_divider"]["bottom_ohms"], 1)

    split(point["lo_common_mode"])

    # Solve the currents by hand at tt, the tail with the bleed open so that it can't take the whole tail
    def currents():
        table["bleed"]["ohms"] = BLEED_OHMS[1]
        solve_ohms(table, "reference", "ohms", REFERENCE_OHMS, lambda op: op.tail_current * 1e3,
                   point["tail_current_ma"], "a tail current in mA")
        solve_ohms(table, "bleed", "ohms", BLEED_OHMS, lambda op: op.bleed_share, point["bleed_share"],
                   "a bleed share")
        solve_ohms(table, "follower_bias", "ohms", FOLLOWER_OHMS, lambda op: op.follower_current * 1e3,
                   point["follower_current_ma"], "a follower current in mA")

    currents()

    # Clip the LO common mode so that the largest VCE at fast_cold stays at the limit by hand
    fraction = point["lo_common_mode"]
    if vce_at_clip(table) > VCE_LIMIT:
        split(lowest_common_mode)
        if vce_at_clip(table) > VCE_LIMIT:
            vce = operating(table, LO_CLIP_CORNER).vce
            highest, lowest = max(vce, key=vce.get), min(vce, key=vce.get)
            raise SpaceError(f"no LO common mode from {lowest_common_mode:g} of vcc up keeps every VCE at "
                             f"fast_cold at or under {VCE_LIMIT} V by hand. At {lowest_common_mode:g} the "
                             f"{highest} has {vce[highest]:.2f} V and the {lowest} {vce[lowest]:.2f} V")
        low, high = lowest_common_mode, fraction
        for _ in range(12):
            middle = 0.5 * (low + high)
            split(middle)
            low, high = (middle, high) if vce_at_clip(table) <= VCE_LIMIT else (low, middle)
        fraction = low
        split(fraction)
        currents()
    mixer_of(table)
    pole, q = filter_pole(table["filter"]["feedback_femtofarads"], table["filter"]["ground_femtofarads"],
                          table["load"]["ohms"], table["filter"]["first_ohms"], table["filter"]["second_ohms"])
    return table, {"lo_common_mode": fraction, "filter_pole_ghz": pole, "filter_q": q}


def mixer_point(table):
    """The point of a sizing table, the inverse of mixer_sizing where the table lies on the mapping."""
    op = operating(table)
    sink = table["sink"]
    pole, q = filter_pole(table["filter"]["feedback_femtofarads"], table["filter"]["ground_femtofarads"],
                          table["load"]["ohms"], table["filter"]["first_ohms"], table["filter"]["second_ohms"])
    divider = table["lo_divider"]
    return {
        "transconductor_nx": table["transconductor"]["nx"],
        "transconductor_units": table["transconductor"]["units"],
        "quad_nx": table["quad"]["nx"],
        "quad_units": table["quad"]["units"],
        "cascode_nx": table["cascode"]["nx"],
        "cascode_units": table["cascode"]["units"],
        "tail_current_ma": op.tail_current * 1e3,
        "bleed_share": op.bleed_share,
        "sink_area": sink["finger_width"] * sink["fingers"] * sink["length"] / (FIRST_SINK_WIDTH * FIRST_SINK_LENGTH),
        "load_ohms": table["load"]["ohms"],
        "load_width": table["load"]["width"],
        "degeneration_ohms": table["degeneration"]["ohms"],
        "cascode_shunt_ff": table["cascode_shunt"]["femtofarads"],
        "filter_pole_ghz": pole,
        "filter_q": q,
        "follower_current_ma": op.follower_current * 1e3,
        "rf_coupling_ff": table["coupling"]["rf_femtofarads"],
        "lo_coupling_ff": table["coupling"]["lo_femtofarads"],
        "lo_common_mode": divider["bottom_ohms"] / (divider["top_ohms"] + divider["bottom_ohms"]),
    }
