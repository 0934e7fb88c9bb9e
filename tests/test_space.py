# Search space tests

import math
from pathlib import Path

import pytest

from pewit import design, hand, space

ROOT = Path(__file__).parent.parent
SPACE = ROOT / "design" / "space.toml"
SOLVED = {"reference.ohms", "bleed.ohms", "follower_bias.ohms"}

VALID = """
[stages]
seed = 1
tpe_trials = 10
tpe_batch = 2
nsga_population = 4
nsga_generations = 3

[[variable]]
name = "units"
kind = "integer"
low = 1
high = 4

[[variable]]
name = "r_ohms"
kind = "logarithmic"
low = 100
high = 1e4
"""

# A value for each variable away from the committed point, inside the region where the pole pair is
# drawn as asked
MOVES = {
    "transconductor_nx": 2,
    "transconductor_units": 3,
    "quad_nx": 2,
    "quad_units": 3,
    "cascode_nx": 2,
    "cascode_units": 2,
    "tail_current_ma": 0.5,
    "bleed_share": 0.3,
    "sink_area": 9.0,
    "load_ohms": 300.0,
    "load_width": 1.0,
    "degeneration_ohms": 20.0,
    "cascode_shunt_ff": 200.0,
    "filter_pole_ghz": 15.0,
    "filter_q": 0.6,
    "follower_current_ma": 0.15,
    "rf_coupling_ff": 400.0,
    "lo_coupling_ff": 400.0,
    "lo_common_mode": 0.6,
}

# Moves that run the real hand-model solves, since their variables act through them
SOLVED_MOVES = ("tail_current_ma", "bleed_share", "sink_area", "follower_current_ma")

real_sizings = {}


def write_space(tmp_path, text):
    path = tmp_path / "space.toml"
    path.write_text(text)
    return path


def changed_fields(table, baseline):
    before = design.fields(baseline)
    return {field for field, value in design.fields(table).items() if value != before[field]}


def straight(ohms, width):
    try:
        return design.resistor("rppd", ohms, width).segments == 1
    except design.SizingError:
        return False


def tt_point(table):
    return hand.operating_point(design.build(design.check(table, "moved"), "moved"), hand.corner("tt"))


@pytest.fixture(scope="module")
def committed(mapped_start):
    return mapped_start


def real_sizing(committed, name):
    """The sizing of the committed point with one variable moved, through the real solves, kept for reuse."""
    if name not in real_sizings:
        _, start, point, _ = committed
        print(f"mapping {name} = {MOVES[name]} with the real solves")
        real_sizings[name], _ = space.mixer_sizing(point | {name: MOVES[name]}, start)
    return real_sizings[name]


# Reading

def test_committed_space_reads():
    mixer_space = space.read(SPACE)
    print(f"{len(mixer_space.variables)} variables, stages {mixer_space.stages}")
    assert len(mixer_space.variables) == 19
    assert mixer_space.stages == {"seed": 1, "tpe_trials": 48, "tpe_batch": 8, "nsga_population": 16,
                                  "nsga_generations": 6}
    assert space.check_mixer(mixer_space) is mixer_space
    assert set(mixer_space.names) == set(MOVES)


def test_small_space_reads(tmp_path):
    small = space.read(write_space(tmp_path, VALID))
    print(f"small space: {small.names}")
    assert small.names == ["units", "r_ohms"]
    assert small.variables[1] == space.Variable("r_ohms", "logarithmic", 100, 1e4)


@pytest.mark.parametrize("old, new, message", [
    ("[stages]", "[stages", "not TOML"),
    ("[[variable]]", "[[unused]]", r"no \[\[variable\]\] entries"),
    ("kind = \"integer\"\n", "", "variable units has no kind"),
    ("kind = \"integer\"", "kind = \"linear\"", "kind 'linear' is not one of integer, continuous, logarithmic"),
    ("low = 1\nhigh = 4", "low = 4\nhigh = 1", "low 4 is not under high 1"),
    ("low = 1\nhigh = 4", "low = 4\nhigh = 4", "low 4 is not under high 4"),
    ("low = 100\n", "low = 0\n", "a logarithmic range needs a positive low bound"),
    ("high = 4", "high = 4.5", "an integer range needs whole bounds"),
    ("low = 100\n", "low = \"100\"\n", "variable r_ohms: bound '100' is not a finite number"),
    ("low = 1\n", "low = nan\n", "variable units: bound nan is not a finite number"),
    ("nsga_generations = 3\n", "", "stages.nsga_generations is None, not a count"),
    ("tpe_trials = 10", "tpe_trials = 0", "stages.tpe_trials is 0, not a count"),
    ("name = \"r_ohms\"", "name = \"units\"", "a variable is named twice"),
])
def test_bad_space_fails(tmp_path, old, new, message):
    assert old in VALID
    path = write_space(tmp_path, VALID.replace(old, new))
    print(f"space file expected to fail with: {message}")
    with pytest.raises(space.SpaceError, match=message):
        space.read(path)


def test_missing_space_file_fails(tmp_path):
    print("a space file that isn't there")
    with pytest.raises(space.SpaceError, match="no such space file"):
        space.read(tmp_path / "space.toml")


def test_mixer_space_without_a_variable_fails(tmp_path):
    parts = SPACE.read_text().split("[[variable]]")
    kept = [part for part in parts if "name = \"sink_area\"" not in part]
    assert len(kept) == len(parts) - 1
    path = write_space(tmp_path, "[[variable]]".join(kept))
    print("a mixer space without sink_area")
    with pytest.raises(space.SpaceError, match=r"lacks \['sink_area'\]"):
        space.check_mixer(space.read(path))


def test_mixer_space_with_other_fields_fails(tmp_path):
    text = SPACE.read_text()
    assert text.count("fields = [\"cascode_shunt.femtofarads\"]") == 1
    path = write_space(tmp_path, text.replace("fields = [\"cascode_shunt.femtofarads\"]",
                                              "fields = [\"cascode_shunt.femtofarads\", \"load.width\"]"))
    print("a mixer space whose cascode_shunt_ff also names load.width")
    with pytest.raises(space.SpaceError, match=r"cascode_shunt_ff sets \['cascode_shunt.femtofarads'\], not"):
        space.check_mixer(space.read(path))


# Unit-cube coding

@pytest.mark.parametrize("low, high", [(1, 4), (1, 2), (-3, 3), (0, 9)])
def test_integer_decode_gives_each_value_an_equal_share(low, high):
    variable = space.Variable("count", "integer", low, high)
    steps = 1000
    values = [variable.decode((index + 0.5) / steps) for index in range(steps)]
    shares = {value: values.count(value) for value in range(low, high + 1)}
    print(f"{low} to {high}: shares {shares}")
    assert set(values) == set(shares)
    assert max(shares.values()) - min(shares.values()) <= 1
    assert (variable.decode(0.0), variable.decode(1.0)) == (low, high)
    for value in range(low, high + 1):
        assert variable.decode(variable.encode(value)) == value
        assert isinstance(variable.decode(variable.encode(value)), int)


@pytest.mark.parametrize("kind, low, high, values", [
    ("continuous", 0.3, 1.0, [0.3, 0.5, 0.9026, 1.0]),
    ("continuous", -2.0, 5.0, [-2.0, 0.0, 1.7, 5.0]),
    ("logarithmic", 200, 2500, [200, 420, 1000, 2500]),
    ("logarithmic", 1, 16, [1, 4, 9, 16]),
])
def test_continuous_round_trip(kind, low, high, values):
    variable = space.Variable("value", kind, low, high)
    print(f"{kind} {low} to {high}: round trips of {values}")
    assert variable.decode(0.0) == pytest.approx(low, rel=1e-12)
    assert variable.decode(1.0) == pytest.approx(high, rel=1e-12)
    for value in values:
        assert 0.0 <= variable.encode(value) <= 1.0
        assert variable.decode(variable.encode(value)) == pytest.approx(value, rel=1e-12, abs=1e-12)


def test_logarithmic_midpoint_is_the_geometric_mean():
    variable = space.Variable("load_ohms", "logarithmic", 200, 2500)
    print(f"midpoint {variable.decode(0.5):.3f} ohm against sqrt(200 x 2500) = {math.sqrt(500000):.3f}")
    assert variable.decode(0.5) == pytest.approx(math.sqrt(200 * 2500), rel=1e-12)


# Filter

def test_least_cmim_is_the_least_that_the_sizing_takes():
    least = space.LEAST_CMIM_FF
    print(f"least cmim {least} fF, {design.capacitor(least).side} um square")
    assert design.capacitor(least).side >= design.CMIM_MIN_SIDE
    with pytest.raises(design.SizingError):
        design.capacitor(round(least - 0.01, 2))


def test_filter_capacitors_by_hand():
    # Work one point out by hand at 10 GHz, Q 0.7, RL 500, RFA = RFB = 450, so R1 = 950 and R2 = 450
    #   C2 = 1 / (2 pi 10 GHz x 0.7 x 1400) = 16.2403 fF, CFB = C2 - 6 fF = 10.2403 fF
    #   C1 = 0.7 x 1400 / (2 pi 10 GHz x 950 x 450) = 36.4846 fF
    feedback, ground = space.filter_capacitors(10.0, 0.7, 500.0, 450.0, 450.0)
    print(f"CFA {feedback:.4f} fF against 36.4846, CFB {ground:.4f} fF against 10.2403")
    assert feedback == pytest.approx(36.4846, rel=1e-5)
    assert ground == pytest.approx(10.2403, rel=1e-5)

    # Check the textbook pole and Q of the parts found
    c1, c2 = feedback * 1e-15, (ground + space.FILTER_GROUND_FF) * 1e-15
    root = math.sqrt(950 * 450 * c1 * c2)
    assert 1 / (2 * math.pi * root) == pytest.approx(10e9, rel=1e-9)
    assert root / (c2 * (950 + 450)) == pytest.approx(0.7, rel=1e-9)

    # Invert the parts
    pole, q = space.filter_pole(feedback, ground, 500.0, 450.0, 450.0)
    print(f"filter_pole gives {pole:.6f} GHz and Q {q:.6f}")
    assert (pole, q) == (pytest.approx(10.0, rel=1e-9), pytest.approx(0.7, rel=1e-9))


@pytest.mark.parametrize("pole, q, load", [(8.0, 0.5, 200.0), (19.86, 0.74, 420.0), (12.0, 1.2, 2500.0)])
def test_filter_pole_inverts_filter_capacitors(pole, q, load):
    found = space.filter_pole(*space.filter_capacitors(pole, q, load, 450.0, 450.0), load, 450.0, 450.0)
    print(f"{pole} GHz, Q {q}, RL {load}: back to {found[0]:.4f} GHz, Q {found[1]:.4f}")
    assert found == (pytest.approx(pole, rel=1e-9), pytest.approx(q, rel=1e-9))


def test_filter_parts_by_hand():
    # Work one point out by hand at 10 GHz, Q 0.7, RL 500, with C2 = 2.15 + 6 = 8.15 fF
    #   R1 + R2 = 1 / (2 pi 10 GHz x 0.7 x 8.15 fF) = 2789.74 ohm
    #   RFA = RFB = (2789.74 - 500) / 2 = 1144.87, drawn as 1144.9 ohm, so R1 = 1644.9 and R2 = 1144.9
    #   CFA = 0.7 x 2789.8 / (2 pi 10 GHz x 1644.9 x 1144.9) = 16.50 fF
    ohms, width, feedback, ground = space.filter_parts(10.0, 0.7, 500.0, 0.5)
    print(f"RFA = RFB {ohms} ohm at {width} um, CFA {feedback} fF, CFB {ground} fF")
    assert (ohms, width, feedback, ground) == (1144.9, 0.5, 16.5, space.LEAST_CMIM_FF)


@pytest.mark.parametrize("load", [200.0, 420.0, 1000.0])
@pytest.mark.parametrize("pole, q", [(8.0, 0.5), (8.0, 1.2), (14.0, 0.74), (20.0, 0.5), (11.0, 0.9)])
def test_pole_pair_is_reached_with_the_least_cmim(pole, q, load):
    bound = 1 / (2 * math.pi * (load + 2 * space.FILTER_LEAST_OHMS)
                 * (space.LEAST_CMIM_FF + space.FILTER_GROUND_FF) * 1e-15) / 1e9
    assert pole * q < bound
    ohms, width, feedback, ground = space.filter_parts(pole, q, load, 0.5)
    found = space.filter_pole(feedback, ground, load, ohms, ohms)
    print(f"{pole} GHz, Q {q}, RL {load}: RFA = RFB {ohms} ohm at {width} um, CFA {feedback} fF, CFB {ground} fF, "
          f"drawn {found[0]:.4f} GHz, Q {found[1]:.4f}")
    assert ground == space.LEAST_CMIM_FF
    assert ohms >= space.FILTER_LEAST_OHMS
    assert found == (pytest.approx(pole, rel=1e-3), pytest.approx(q, rel=1e-3))
    design.capacitor(feedback)
    assert design.resistor("rppd", ohms, width).segments == 1


@pytest.mark.parametrize("load, floored", [(413.4, False), (413.9, True)])
def test_filter_resistors_floor_just_past_the_limit(load, floored):
    # At 20 GHz and Q 1.2 the resistor sum is 813.68 ohm, so RL 413.4 leaves 200.14 ohm for each and
    # RL 413.9 leaves 199.89
    ohms, width, feedback, ground = space.filter_parts(20.0, 1.2, load, 0.5)
    pole, q = space.filter_pole(feedback, ground, load, ohms, ohms)
    print(f"RL {load}: RFA = RFB {ohms} ohm at {width} um, CFB {ground} fF, drawn {pole:.4f} GHz, Q {q:.5f}")
    assert ground == space.LEAST_CMIM_FF
    assert width == 1.0
    if floored:
        assert ohms == space.FILTER_LEAST_OHMS
        assert pole < 20.0 and q < 1.2
    else:
        assert ohms == 200.1
        assert (pole, q) == (pytest.approx(20.0, rel=1e-3), pytest.approx(1.2, rel=1e-3))


def test_pole_pair_past_the_floor_is_clipped():
    # RL 2500 leaves nothing for the filter resistors at 20 GHz and Q 1.2. The textbook C2 is
    # 1 / (2 pi 20 GHz x 1.2 x 2900 ohm) = 2.29 fF, under even the 6 fF beside CFB.
    ohms, width, feedback, ground = space.filter_parts(20.0, 1.2, 2500.0, 0.5)
    pole, q = space.filter_pole(feedback, ground, 2500.0, ohms, ohms)
    print(f"RL 2500: RFA = RFB {ohms} ohm at {width} um, CFA {feedback} fF, CFB {ground} fF, drawn {pole:.3f} GHz, "
          f"Q {q:.4f}")
    assert (ohms, width, ground) == (space.FILTER_LEAST_OHMS, 1.0, space.LEAST_CMIM_FF)
    assert pole == pytest.approx(10.60, abs=0.01) and q == pytest.approx(0.636, abs=0.001)


@pytest.mark.parametrize("values, start, width", [
    ((400.0,), 0.5, 0.5),
    ((380.0,), 0.5, 1.0),
    ((200.0,), 0.5, 1.0),
    ((400.0, 380.0), 0.5, 1.0),
    ((380.0, 400.0), 0.5, 1.0),
    ((200.0,), 1.5, 1.5),
    ((10.0,), 8.0, 20.0),
])
def test_straight_width_grows_from_the_start(values, start, width):
    found = space.straight_width(values, start, "part")
    print(f"{values} ohm from {start} um: {found} um against {width} um")
    assert found == width
    for ohms in values:
        assert design.resistor("rppd", ohms, found).segments == 1
    if found > start:
        assert not all(straight(ohms, found - space.WIDTH_STEP) for ohms in values)


def test_straight_width_without_a_width_fails():
    print("1 Mohm can't be one straight segment at any width")
    with pytest.raises(space.SpaceError, match="RFA and RFB of 1e\\+06 ohm is not one straight segment"):
        space.straight_width((1e6,), 0.5, "RFA and RFB")


# Mixer mapping

def test_committed_sizing_maps_back_to_itself(committed):
    _, start, point, baseline = committed
    before, after = design.fields(start), design.fields(baseline)
    assert set(after) == set(before)

    # Hold every field outside the filter
    kept = [field for field in before if not field.startswith("filter.")]
    worst = max(kept, key=lambda field: abs(after[field] - before[field]) / abs(before[field]))
    difference = abs(after[worst] - before[worst]) / abs(before[worst])
    print(f"largest relative difference outside the filter {difference:.2e} at {worst}, {before[worst]} against "
          f"{after[worst]}")
    assert difference < 1e-3

    # Draw the committed pole pair with the mapping's filter parts, which lie near the committed ones
    filter_ = baseline["filter"]
    print(f"filter drawn with RFA {filter_['first_ohms']}, RFB {filter_['second_ohms']} ohm at {filter_['width']} um, "
          f"CFA {filter_['feedback_femtofarads']} fF, CFB {filter_['ground_femtofarads']} fF, against "
          f"{start['filter']}")
    assert filter_["first_ohms"] == filter_["second_ohms"] == pytest.approx(start["filter"]["first_ohms"], rel=0.02)
    assert filter_["feedback_femtofarads"] == pytest.approx(start["filter"]["feedback_femtofarads"], rel=0.02)
    assert filter_["ground_femtofarads"] == space.LEAST_CMIM_FF
    assert filter_["width"] == start["filter"]["width"]
    again = space.mixer_point(baseline)
    for name in ("filter_pole_ghz", "filter_q"):
        assert again[name] == pytest.approx(point[name], rel=1e-3)


@pytest.mark.parametrize("name", MOVES)
def test_each_variable_sets_only_its_fields(committed, name, monkeypatch):
    mixer_space, start, point, baseline = committed
    variable = next(item for item in mixer_space.variables if item.name == name)
    assert variable.low <= MOVES[name] <= variable.high and MOVES[name] != pytest.approx(point[name])
    if name in SOLVED_MOVES:
        table = real_sizing(committed, name)
    else:
        # Put the committed sizing's solved values in place of the hand-model solves. Each real solve runs
        # the hand model a dozen times, and a solve writes only its own field, which every move may change.
        def keep_solved(table, group, field, *_):
            table[group][field] = baseline[group][field]

        monkeypatch.setattr(space, "solve_ohms", keep_solved)
        print(f"mapping {name} = {MOVES[name]} with the solved values held")
        table, _ = space.mixer_sizing(point | {name: MOVES[name]}, start)
    changed = changed_fields(table, baseline)
    print(f"{name} changed {sorted(changed)}, may change {sorted(set(variable.fields) | SOLVED)}")
    assert changed & set(variable.fields)
    assert changed <= set(variable.fields) | SOLVED


def test_tail_current_by_hand(committed):
    found = tt_point(real_sizing(committed, "tail_current_ma")).tail_current * 1e3
    print(f"tail current at tt by hand {found:.4f} mA against 0.5 mA")
    assert found == pytest.approx(0.5, rel=0.01)


def test_bleed_share_by_hand(committed):
    found = tt_point(real_sizing(committed, "bleed_share")).bleed_share
    print(f"bleed share at tt by hand {found:.4f} against 0.3")
    assert found == pytest.approx(0.3, rel=0.01)


def test_sink_area_scales_width_and_length(committed):
    sink = real_sizing(committed, "sink_area")["sink"]
    width = sink["finger_width"] * sink["fingers"]
    print(f"sink {width:.2f} um by {sink['length']:.2f} um against 3 x 80 um by 3 x 0.5 um")
    assert sink["finger_width"] == pytest.approx(3 * space.FIRST_SINK_WIDTH / sink["fingers"], abs=design.GRID / 2)
    assert sink["length"] == pytest.approx(3 * space.FIRST_SINK_LENGTH, abs=design.GRID / 2)


def held_sizing(committed, monkeypatch, values):
    """The sizing of the committed point with values set, and the committed sizing's solved values held."""
    _, start, point, baseline = committed

    def keep_solved(table, group, field, *_):
        table[group][field] = baseline[group][field]

    monkeypatch.setattr(space, "solve_ohms", keep_solved)
    return space.mixer_sizing(point | values, start)


@pytest.mark.parametrize("values", [
    {"filter_pole_ghz": 8.0, "filter_q": 0.5},
    {"filter_pole_ghz": 8.0, "filter_q": 1.2},
    {"filter_pole_ghz": 20.0, "filter_q": 0.5},
    {"filter_pole_ghz": 19.0, "filter_q": 1.2},
    {"load_ohms": 200.0},
    {"load_ohms": 900.0},
    {"load_ohms": 1000.0, "filter_pole_ghz": 12.0, "filter_q": 1.1},
])
def test_pole_pair_round_trip(committed, monkeypatch, values):
    _, _, point, _ = committed
    table, drawn = held_sizing(committed, monkeypatch, values)
    again = space.mixer_point(table)
    wanted = point | values
    print(f"{values}: drawn {drawn['filter_pole_ghz']:.4f} GHz, Q {drawn['filter_q']:.4f}, with {table['filter']}")
    assert table["filter"]["ground_femtofarads"] == space.LEAST_CMIM_FF
    assert table["filter"]["first_ohms"] == table["filter"]["second_ohms"] >= space.FILTER_LEAST_OHMS
    for name in ("filter_pole_ghz", "filter_q", "load_ohms"):
        assert drawn.get(name, again[name]) == pytest.approx(again[name], rel=1e-12)
        assert again[name] == pytest.approx(wanted[name], rel=1e-3)


def test_pole_pair_with_resistors_at_the_floor_is_clipped(committed, monkeypatch):
    _, start, _, _ = committed
    table, drawn = held_sizing(committed, monkeypatch, {"filter_pole_ghz": 20.0, "filter_q": 1.2})
    filter_ = table["filter"]
    print(f"20 GHz with Q 1.2 at RL {start['load']['ohms']} ohm is drawn with RFA = RFB {filter_['first_ohms']} ohm "
          f"at {filter_['width']} um, CFB {filter_['ground_femtofarads']} fF, {drawn['filter_pole_ghz']:.3f} GHz and "
          f"Q {drawn['filter_q']:.4f}")
    assert filter_["first_ohms"] == filter_["second_ohms"] == space.FILTER_LEAST_OHMS
    assert filter_["width"] == 1.0
    assert filter_["ground_femtofarads"] == space.LEAST_CMIM_FF
    assert drawn["filter_pole_ghz"] < 20.0 and drawn["filter_q"] < 1.2
    assert (drawn["filter_pole_ghz"], drawn["filter_q"]) == space.filter_pole(
        filter_["feedback_femtofarads"], filter_["ground_femtofarads"], table["load"]["ohms"],
        filter_["first_ohms"], filter_["second_ohms"])


def test_large_load_clips_the_committed_pole_pair(committed, monkeypatch):
    _, _, point, _ = committed
    table, drawn = held_sizing(committed, monkeypatch, {"load_ohms": 1500.0})
    print(f"RL 1500 ohm draws the committed pair of {point['filter_pole_ghz']:.2f} GHz and Q {point['filter_q']:.3f} "
          f"at {drawn['filter_pole_ghz']:.2f} GHz and Q {drawn['filter_q']:.3f}, with {table['filter']}")
    assert table["filter"]["first_ohms"] == space.FILTER_LEAST_OHMS
    assert drawn["filter_pole_ghz"] < point["filter_pole_ghz"] and drawn["filter_q"] < point["filter_q"]
