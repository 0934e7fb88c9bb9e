# Binding rows and the least-area pick

"""Judges optimiser candidates against the binding rows of a specification and picks the least-area one.

A row holds where its worst figure over every place it must be judged at (corners, mismatch seeds, the
layout) meets its required value, which is the limit moved by the row's margin. A margin is counted in
the row's own sense, so a positive margin is stricter than the limit. A row may carry other margins for
candidates whose variables take given values, such as a device family whose layout shift was measured. The
normalised margin of a row is its distance from the required value over the row's scale, positive where the
row holds.
"""

import dataclasses
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class RowError(ValueError):
    """A limits table or a candidate that can't be judged, with the reason."""


class NoFeasible(RuntimeError):
    """No candidate holds every binding row."""


@dataclass(frozen=True)
class Row:
    """One binding row, judged at each of its places."""

    name: str
    figure: str
    limit: float
    sense: str
    places: tuple
    margin: float = 0.0
    scale: float = 1.0
    by_values: tuple = ()

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise RowError(f"row {self.name}: sense {self.sense!r} is neither min nor max")
        if not self.places:
            raise RowError(f"row {self.name}: no place to judge it at")
        for name, value in (("limit", self.limit), ("margin", self.margin), ("scale", self.scale)):
            if not finite(value):
                raise RowError(f"row {self.name}: {name} is {value!r}, not a finite number")
        if self.scale <= 0:
            raise RowError(f"row {self.name}: scale {self.scale} must be positive")
        for match, margin in self.by_values:
            if not match:
                raise RowError(f"row {self.name}: a margin of by_values names no values")
            if not finite(margin):
                raise RowError(f"row {self.name}: margin {margin!r} for {dict(match)} is not a finite number")

    def for_values(self, values):
        """The row as judged for a candidate with these variables: the margin of the first entry of by_values
        whose every value the candidate takes, or else its own."""
        for match, margin in self.by_values:
            if all(name in values and values[name] == value for name, value in match):
                return dataclasses.replace(self, margin=margin, by_values=())
        return self

    @property
    def required(self):
        return self.limit + self.margin if self.sense == "min" else self.limit - self.margin

    def worst(self, values):
        """The least of the values for a min row and the greatest for a max row."""
        return min(values) if self.sense == "min" else max(values)

    def normalised(self, value):
        """Distance of a value from the required value over the scale, positive where it holds."""
        distance = value - self.required if self.sense == "min" else self.required - value
        return distance / self.scale

    def holds(self, value):
        return self.normalised(value) >= 0


@dataclass
class Candidate:
    """One evaluated point: its variables, area, figures {row: {place: [values]}}, why it failed, and
    what the log keeps beside."""

    count: int
    stage: str
    values: dict
    area: float = math.nan
    figures: dict = field(default_factory=dict)
    reason: str = ""
    details: dict = field(default_factory=dict)

    def add(self, row, place, value):
        self.figures.setdefault(row, {}).setdefault(place, []).append(value)


@dataclass(frozen=True)
class Verdict:
    """unseen counts the rows whose places lack a figure, each row by the share of its places that do."""

    feasible: bool
    worst_margin: float
    failures: tuple
    unseen: float = 0.0


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def judge(candidate, rows):
    """Whether a candidate holds every row at every place, its worst normalised margin over the figures it
    has, and a line for each failure. A missing, NaN or infinite figure fails its row."""
    failures = []
    margins = []
    unseen = 0.0
    if candidate.reason:
        failures.append(candidate.reason)
    if not finite(candidate.area):
        failures.append(f"area {candidate.area!r} is not a finite number")
    for row in for_values(rows, candidate.values):
        table = candidate.figures.get(row.name, {})
        values = []
        for place in row.places:
            found = table.get(place)
            if not found:
                failures.append(f"{row.name} has no figure at {place}")
                unseen += 1 / len(row.places)
                continue
            if not all(finite(value) for value in found):
                failures.append(f"{row.name} has a figure at {place} that is not a finite number")
                continue
            values += found
        if not values:
            continue
        worst = row.worst(values)
        margins.append(row.normalised(worst))
        if not row.holds(worst):
            failures.append(f"{row.name} {worst:.4g} against {row.required:.4g}")
    worst_margin = min(margins) if margins else -math.inf
    return Verdict(not failures, worst_margin, tuple(failures), unseen)


def for_values(rows, values):
    """The rows as judged for a candidate with these variables."""
    return [row.for_values(values) for row in rows]


def least_area(candidates, rows):
    """The least-area candidate that holds every row, the lowest count first among equal areas."""
    feasible = [candidate for candidate in candidates if judge(candidate, rows).feasible]
    if not feasible:
        raise NoFeasible(f"none of the {len(candidates)} candidates holds every binding row")
    return min(feasible, key=lambda candidate: (candidate.area, candidate.count))


# Limits table

def binding_specs(limits):
    """The binding [[spec]] entries of a limits file, each with the sense of its limit. Each must have a name, a
    figure and exactly one of min and max."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RowError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: not TOML: {error}") from None
    found = []
    for spec in table.get("spec", []):
        if spec.get("stretch"):
            continue
        senses = [sense for sense in ("min", "max") if sense in spec]
        if not isinstance(spec.get("name"), str) or len(senses) != 1 or not isinstance(spec.get("figure"), str):
            raise RowError(f"{path}: a binding row lacks a name, a figure or exactly one of min and max")
        found.append((spec, senses[0]))
    return found


def binding_rows(limits, places, margins, scales, by_values=None):
    """The binding rows of a limits file, each with its places, margin and scale.

    places(spec) gives the places of a row from its entry in the limits file. Every binding row must
    have a margin and a scale, and no other row may be named, so that a row added to the specification
    can't be left out of a search unseen. by_values gives a row's other margins as ((name, value) pairs,
    margin) entries."""
    by_values = by_values or {}
    path = Path(limits)
    found = []
    for spec, sense in binding_specs(path):
        name = spec["name"]
        for what, given in (("margin", margins), ("scale", scales)):
            if name not in given:
                raise RowError(f"binding row {name} of {path} is given no {what}")
        found.append(Row(name, spec["figure"], spec[sense], sense, tuple(places(spec)), margins[name], scales[name],
                         tuple(by_values.get(name, ()))))
    if not found:
        raise RowError(f"{path}: no binding rows")
    unknown = (set(margins) | set(scales) | set(by_values)) - {row.name for row in found}
    if unknown:
        raise RowError(f"{', '.join(sorted(unknown))} is not a binding row of {path}")
    return found
