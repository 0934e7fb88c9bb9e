# Corner set tests

from pathlib import Path

import pytest

from pewit import corners, design, space

ROOT = Path(__file__).parent.parent
SPACE = ROOT / "design" / "space.toml"
CASES = ROOT / "tests" / "cases"
SOLVED = {"reference.ohms", "bleed.ohms", "follower_bias.ohms"}
SOLVED_VARIABLES = {"tail_current_ma", "bleed_share", "follower_current_ma"}

# Corners whose bound is the committed value, so that their sizing is the committed point's
SKIPPED = {"transconductor_nx_low", "quad_nx_low", "cascode_nx_low", "cascode_units_low", "load_width_low"}

# Corner that the mapping can't bias, so that no file is written for it
UNMAPPED = "load_ohms_high"
UNMAPPED_MISS = ("listed miss miss:space_load_ohms_high in signoff/pending: RL 2500 ohm at the committed tail "
                 "current saturates the cascode by hand, so space.mixer_sizing refuses the corner")

# Corner whose filter resistors are at the floor, so that its pole pair is drawn lower
CLIPPED = "filter_high_high"

COUNT_FIELDS = {f"{group}.{name}" for group in ("transconductor", "quad", "cascode") for name in ("nx", "units")}
LOAD_FIELDS = {"load.ohms", "reference.ohms"} | set(space.FILTER_FIELDS) - {"filter.ground_femtofarads"}
JOINT = {"counts_low": COUNT_FIELDS, "counts_high": COUNT_FIELDS, "load_ohms_high_tail_low": LOAD_FIELDS,
         "quad_units_three": {"quad.units"}} | {
    f"filter_{pole}_{q}": set(space.FILTER_FIELDS) for pole in ("low", "high") for q in ("low", "high")}

# Ends of the joint corners that are not named by the last word of the corner
JOINT_ENDS = {("load_ohms_high_tail_low", "load_ohms"): "high", ("load_ohms_high_tail_low", "tail_current_ma"): "low"}


def written():
    """The corner files in tests/cases, by corner name."""
    found = {}
    for path in sorted(CASES.glob("space_*.toml")):
        if f"{corners.GENERATOR} generated this file" in path.read_text() and "_sample_" not in path.name:
            found[path.stem.removeprefix("space_")] = path
    return found


def header_of(path):
    return [line[2:] for line in path.read_text().splitlines() if line.startswith("# ")]


def tolerance(name):
    return 0.01 if name in SOLVED_VARIABLES else 2e-3


@pytest.fixture(scope="module")
def committed(mapped_start):
    """The space, its corner set, the committed point and the sizing that the point maps to."""
    mixer_space, _, point, baseline = mapped_start
    return mixer_space, corners.corners(mixer_space), point, baseline


def corner_named(committed, name):
    return next(corner for corner in committed[1] if corner.name == name)


# Set

def test_set_has_the_expected_names(committed):
    mixer_space, found, _, _ = committed
    names = [corner.name for corner in found]
    expected = [f"{name}_{end}" for name in mixer_space.names for end in ("low", "high")]
    expected += ["counts_low", "counts_high", "load_ohms_high_tail_low", "quad_units_three"]
    expected += ["filter_low_low", "filter_low_high", "filter_high_low", "filter_high_high"]
    print(f"{len(names)} corners, {len(SKIPPED)} skipped, {UNMAPPED} unmapped")
    assert names == expected
    assert len(names) == 2 * 19 + 4 + 4
    assert all(corner.file_name == f"space_{corner.name}.toml" for corner in found)


def test_corners_take_the_bounds(committed):
    mixer_space, found, _, _ = committed
    variables = {variable.name: variable for variable in mixer_space.variables}
    for corner in found:
        if corner.name == "quad_units_three":
            assert corner.values == {"quad_units": 3}
            continue
        for name, value in corner.values.items():
            end = JOINT_ENDS.get((corner.name, name), corner.name.rsplit("_", 1)[1])
            if corner.name.startswith("filter_") and corner.name in JOINT:
                end = corner.name.split("_")[1 if name == "filter_pole_ghz" else 2]
            assert value == getattr(variables[name], end), (corner.name, name)
            assert isinstance(value, int) == (variables[name].kind == "integer")
    counts = corner_named(committed, "counts_high").values
    print(f"counts at their highs: {counts}")
    assert counts == {"transconductor_nx": 4, "transconductor_units": 4, "quad_nx": 2, "quad_units": 4,
                      "cascode_nx": 2, "cascode_units": 2}


def test_written_files_are_the_set_without_the_skipped_and_unmapped(committed):
    names = {corner.name for corner in committed[1]}
    found = set(written())
    print(f"{len(found)} corner files in {CASES}")
    assert found == names - SKIPPED - {UNMAPPED}
    assert len(found) == 40


@pytest.mark.xfail(strict=True, reason=UNMAPPED_MISS)
def test_unmapped_corner_is_written():
    assert (CASES / f"space_{UNMAPPED}.toml").exists()


def test_unmapped_corner_is_refused_by_the_mapping(committed):
    mixer_space, _, point, _ = committed
    print(f"mapping {UNMAPPED}")
    with pytest.raises(space.SpaceError, match="no LO common mode from 0.5 of vcc up .* the cascode -"):
        space.mixer_sizing(point | corner_named(committed, UNMAPPED).values, space.start_table(mixer_space))


@pytest.mark.parametrize("name", sorted(SKIPPED))
def test_skipped_corners_sit_at_the_committed_point(committed, name):
    _, _, point, _ = committed
    corner = corner_named(committed, name)
    print(f"{name}: {corner.values} against the committed point")
    assert all(point[variable] == value for variable, value in corner.values.items())
    assert not (CASES / corner.file_name).exists()


# Files

@pytest.mark.parametrize("name", sorted(written()))
def test_file_reads_back(name):
    path = written()[name]
    table = design.read(path)
    design.build(table, path)
    header = header_of(path)
    print(f"{path.name}: {header[0]}")
    assert header[0].startswith(f"Corner {name} of the search space: ")
    assert any("pewit/corners.py generated this file from design/space.toml" in line for line in header)
    assert table["chosen_by"] == f"pewit/corners.py, corner set of design/space.toml, corner {name}"


@pytest.mark.parametrize("name", sorted(set(written()) - set(JOINT)))
def test_one_at_a_time_corner_sets_only_its_fields(committed, name):
    mixer_space, _, _, baseline = committed
    variable_name = next(iter(corner_named(committed, name).values))
    variable = next(item for item in mixer_space.variables if item.name == variable_name)
    table = design.read(written()[name])
    changed = {field for field, value in design.fields(table).items() if value != design.fields(baseline)[field]}
    print(f"{name} changed {sorted(changed)}, may change {sorted(set(variable.fields) | SOLVED)}")
    assert changed & set(variable.fields)
    assert changed <= set(variable.fields) | SOLVED


@pytest.mark.parametrize("name", sorted(JOINT))
def test_joint_corner_sets_only_its_fields(committed, name):
    _, _, _, baseline = committed
    fields = JOINT[name]
    table = design.read(written()[name])
    changed = {field for field, value in design.fields(table).items() if value != design.fields(baseline)[field]}
    print(f"{name} changed {sorted(changed)}")
    assert changed & fields
    assert changed <= fields | SOLVED


@pytest.mark.parametrize("name", sorted(written()))
def test_corner_gives_its_bounds_and_keeps_the_rest(committed, name):
    _, _, point, _ = committed
    corner = corner_named(committed, name)
    table = design.read(written()[name])
    found = space.mixer_point(table)
    print(f"{name}: " + ", ".join(f"{variable} {found[variable]:.5g} against {value}"
                                   for variable, value in corner.values.items()))

    # Check the corner's own variables, the clipped pair drawn lower
    for variable, value in corner.values.items():
        if name == CLIPPED:
            assert found[variable] < value
        else:
            assert found[variable] == pytest.approx(value, rel=tolerance(variable))

    # Check that every other variable stays at the committed point, but for the pole pair that the
    # greatest RL clips
    kept = set(point) - set(corner.values)
    if name == "load_ohms_high_tail_low":
        kept -= {"filter_pole_ghz", "filter_q"}
        assert found["filter_pole_ghz"] < point["filter_pole_ghz"] and found["filter_q"] < point["filter_q"]
    for variable in kept:
        assert found[variable] == pytest.approx(point[variable], rel=tolerance(variable)), variable

    # Check the drawn pole pair and LO common mode of the header
    drawn = next(line for line in header_of(written()[name]) if line.startswith("Drawn with"))
    assert f"{found['filter_pole_ghz']:.3f} GHz" in drawn and f"{found['lo_common_mode']:.4f} of vcc" in drawn


def test_clipped_corner_has_its_resistors_at_the_floor():
    table = design.read(written()[CLIPPED])
    filter_ = table["filter"]
    found = space.mixer_point(table)
    print(f"{CLIPPED}: {filter_}, drawn {found['filter_pole_ghz']:.3f} GHz and Q {found['filter_q']:.4f}")
    assert filter_["first_ohms"] == filter_["second_ohms"] == space.FILTER_LEAST_OHMS
    assert filter_["ground_femtofarads"] == space.LEAST_CMIM_FF
    assert filter_["width"] == 1.0


# Command line

def run(argv, capsys):
    status = corners.main([str(item) for item in argv])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.out, output.err


def test_missing_space_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status, _, error = run([tmp_path / "space.toml", "--out", tmp_path / "out"], capsys)
    assert status == 1
    assert "no such space file" in error
    assert not (tmp_path / "out").exists()


def test_garbled_space_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "space.toml"
    path.write_text(SPACE.read_text().replace("[stages]", "[stages", 1))
    status, _, error = run([path, "--out", tmp_path / "out"], capsys)
    assert status == 1
    assert "not TOML" in error
    assert not (tmp_path / "out").exists()


def test_space_without_a_variable_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    parts = SPACE.read_text().split("[[variable]]")
    path = tmp_path / "space.toml"
    path.write_text("[[variable]]".join(part for part in parts if "name = \"load_width\"" not in part))
    status, _, error = run([path, "--out", tmp_path / "out"], capsys)
    assert status == 1
    assert "lacks ['load_width']" in error


def test_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as stop:
        corners.main([str(SPACE), "--out", str(tmp_path), "--only", "nokit_low"])
    assert stop.value.code == 2
    assert "no corner named nokit_low" in capsys.readouterr().err


def test_failing_corner_is_reported_after_the_others(tmp_path, capsys, monkeypatch):
    # Garble the follower current's high bound to 20 mA, which no RFE in the solve's bracket gives, and
    # leave files of earlier runs for the failing and the skipped corner
    monkeypatch.chdir(ROOT)
    text = SPACE.read_text()
    old = "name = \"follower_current_ma\"\nkind = \"continuous\"\nlow = 0.05\nhigh = 0.3"
    assert text.count(old) == 1
    path = tmp_path / "space.toml"
    path.write_text(text.replace(old, old.replace("high = 0.3", "high = 20")))
    out = tmp_path / "out"
    out.mkdir()
    for name in ("follower_current_ma_high", "cascode_units_low"):
        (out / f"space_{name}.toml").write_text("# left by an earlier run\n")

    status, output, error = run([path, "--out", out, "--only", "follower_current_ma_high", "--only",
                                 "rf_coupling_ff_low", "--only", "cascode_units_low"], capsys)
    assert status == 1
    assert "follower_current_ma_high FAILED: no follower_bias.ohms gives a follower current in mA of 20" in output
    assert "FAILED follower_current_ma_high" in error
    assert "cascode_units_low skipped, identical to the committed point's sizing" in output
    assert "1 written, 1 skipped as identical to the committed point's sizing, 1 failed" in output
    assert output.count("which an earlier run wrote") == 2
    assert sorted(item.name for item in out.iterdir()) == ["space_rf_coupling_ff_low.toml"]

    # Hold the written corner against the committed one, the space named as given
    table = design.read(out / "space_rf_coupling_ff_low.toml")
    assert design.fields(table) == design.fields(design.read(CASES / "space_rf_coupling_ff_low.toml"))
    assert str(path) in table["chosen_by"]

    # Check the table's rows
    rows = [line for line in output.splitlines() if line.startswith("| ")]
    assert [row.split("|")[1].strip() for row in rows] == ["Corner", "committed point", "cascode_units_low",
                                                           "follower_current_ma_high", "rf_coupling_ff_low"]
    assert "| skipped " in rows[2] and "| failed " in rows[3] and "| written " in rows[4]


# Drawn points

def test_drawn_points_repeat_under_their_seed(committed):
    mixer_space = committed[0]
    first, again, other = (corners.samples(mixer_space, 3, seed) for seed in (1, 1, 2))
    print(f"seed 1 first point {first[0].values}")
    assert [corner.values for corner in first] == [corner.values for corner in again]
    assert [corner.values for corner in first] != [corner.values for corner in other]
    assert [corner.name for corner in first] == ["sample_01", "sample_02", "sample_03"]
    for corner in first:
        for variable in mixer_space.variables:
            assert variable.low <= corner.values[variable.name] <= variable.high


@pytest.mark.parametrize("path", sorted(CASES.glob("space_sample_*.toml")), ids=lambda path: path.stem)
def test_drawn_point_file_reads_back(committed, path):
    mixer_space = committed[0]
    table = design.read(path)
    design.build(table, path)
    header = header_of(path)
    number = int(path.stem.rsplit("_", 1)[1])
    drawn = corners.samples(mixer_space, 16, 1)[number - 1]
    print(f"{path.name}: {header[0]}")
    assert header[0].startswith(f"Point sample_{number:02d} of the search space, sample {number} of 16 drawn with seed 1")
    found = space.mixer_point(table)
    for name in ("transconductor_nx", "transconductor_units", "quad_nx", "quad_units", "cascode_nx", "cascode_units"):
        assert found[name] == drawn.values[name]
