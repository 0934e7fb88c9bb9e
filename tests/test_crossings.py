# Crossings report tests

import pytest

from pewit import crossings

HEADER = "row,where,value,unit,netlist"

# Figures of a crossings run that meets every row, one line for each figure at each crossing
MET = {
    "conversion_gain": ([8.2, 7.0], "dB"),
    "input_p1db": ([-11.5], "dBm"),
    "supply_current": ([2.4], "mA"),
    "if_bandwidth": ([8.0], "GHz"),
    "hbt_vce": ([1.2], "V"),
}


def lines(changes=None, netlist="layout"):
    """values.csv lines of a run that meets every row, with {(row, corner): [values]} put in."""
    found = [HEADER]
    for corner in crossings.CROSSINGS:
        for row, (values, unit) in MET.items():
            for value in (changes or {}).get((row, corner), values):
                found.append(f"{row},{corner},{value},{unit},{netlist}")
    return found


def write(tmp_path, text_lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(text_lines) + "\n")
    return path


def judged(tmp_path, changes=None):
    row_list, units = crossings.binding_rows()
    return crossings.judge(crossings.read_values(write(tmp_path, lines(changes))), row_list, units)


def status(entries, row, corner):
    return next(entry for entry in entries if entry.row.name == row and entry.place == corner)


def test_binding_rows_of_the_benches():
    row_list, units = crossings.binding_rows()
    names = [row.name for row in row_list]
    print(f"rows judged at the crossings: {names}")
    assert names == ["conversion_gain", "input_p1db", "supply_current", "if_bandwidth", "hbt_vce"]
    assert all(row.places == crossings.CROSSINGS and row.margin == 0 for row in row_list)
    assert units["input_p1db"] == "dBm"


def test_run_that_meets_every_row_passes(tmp_path):
    entries = judged(tmp_path)
    assert len(entries) == 5 * 4
    assert crossings.passed(entries)


@pytest.mark.parametrize("row, corner, value, expected", [
    ("input_p1db", "slow_cold", -12.3, "met"),
    ("input_p1db", "slow_cold", -12.301, "missed"),
    ("conversion_gain", "res_fast_hbt_slow", 5.0, "met"),
    ("conversion_gain", "res_fast_hbt_slow", 4.999, "missed"),
    ("supply_current", "fast_hot_low", 3.0, "met"),
    ("supply_current", "fast_hot_low", 3.001, "missed"),
    ("if_bandwidth", "res_slow_hbt_fast", 5.999, "missed"),
    ("hbt_vce", "slow_cold", 1.601, "missed"),
])
def test_figure_at_and_just_past_its_limit(tmp_path, row, corner, value, expected):
    print(f"{row} of {value} at {corner} must be {expected}")
    entries = judged(tmp_path, {(row, corner): [value]})
    assert status(entries, row, corner).status == expected
    assert crossings.passed(entries) == (expected == "met")


@pytest.mark.parametrize("values, worst", [([8.0, 4.9, 7.0], 4.9), ([4.9, 8.0, 7.0], 4.9), ([7.0, 8.0, 4.9], 4.9)])
def test_worst_gain_in_any_order(tmp_path, values, worst):
    entry = status(judged(tmp_path, {("conversion_gain", "slow_cold"): values}), "conversion_gain", "slow_cold")
    assert (entry.worst, entry.status) == (worst, "missed")


@pytest.mark.parametrize("values", [[2.9, 3.1], [3.1, 2.9]])
def test_greatest_current_in_either_order(tmp_path, values):
    entry = status(judged(tmp_path, {("supply_current", "slow_cold"): values}), "supply_current", "slow_cold")
    assert (entry.worst, entry.status) == (3.1, "missed")


def test_missing_figure_fails(tmp_path):
    entries = judged(tmp_path, {("input_p1db", "fast_hot_low"): []})
    entry = status(entries, "input_p1db", "fast_hot_low")
    assert (entry.worst, entry.status) == (None, "missing")
    assert not crossings.passed(entries)


def test_missing_crossing_fails(tmp_path):
    text = [line for line in lines() if ",res_slow_hbt_fast," not in line]
    row_list, units = crossings.binding_rows()
    entries = crossings.judge(crossings.read_values(write(tmp_path, text)), row_list, units)
    assert sum(entry.status == "missing" for entry in entries) == 5


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("-11.5", "-11.5x", 1), "not a number"),
    (lambda text: text.replace("-11.5", "nan", 1), "holds nan"),
    (lambda text: text.replace("GHz,layout", "GHz", 1), "fields"),
    (lambda text: text.replace("input_p1db,slow_cold", ",slow_cold", 1), "no row"),
    (lambda text: text.replace("hbt_vce,fast_hot_low,1.2,V,layout", "hbt_vce,fast_hot_low,1.2,V,schematic"),
     "schematic netlist"),
    (lambda text: text.replace(HEADER, "row,value"), "header"),
    (lambda text: "", "header"),
    (lambda text: HEADER + "\n", "no values"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "values.csv"
    path.write_text(change("\n".join(lines()) + "\n"))
    with pytest.raises(crossings.ValuesError, match=message):
        crossings.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(crossings.ValuesError, match="no such values file"):
        crossings.read_values(tmp_path / "values.csv")


def test_samples_are_named_as_the_optimiser_names_them(tmp_path):
    path = write(tmp_path, [HEADER, "lo_leakage,tt sample 14,-37.1,dBc,layout",
                            "lo_leakage,slow_hot sample 2,-40,dBc,layout"])
    assert crossings.read_values(path) == {"lo_leakage": {"seed 14": [-37.1], "slow_hot seed 2": [-40.0]}}


def test_limits_without_bench_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "core_area"\nfigure = "mixer.area_um2"\nmax = 48000\n')
    with pytest.raises(crossings.ValuesError, match="no binding row"):
        crossings.binding_rows(path)


def test_report_marks_the_miss(tmp_path):
    entries = judged(tmp_path, {("input_p1db", "slow_cold"): [-12.306]})
    text = crossings.report(entries, "values.csv")
    row = next(line for line in text if line.startswith("| input_p1db "))
    print(row)
    assert row == "| input_p1db | at least -12.3 dBm | -12.306 (missed) | -11.500 | -11.500 | -11.500 | missed |"


def test_command_exits_1_on_a_miss_and_0_when_met(tmp_path, capsys):
    assert crossings.main([str(write(tmp_path, lines()))]) == 0
    assert "20 of 20 figures met" in capsys.readouterr().out
    path = write(tmp_path, lines({("hbt_vce", "slow_cold"): [1.7]}))
    assert crossings.main([str(path), "-o", str(tmp_path / "report.md")]) == 1
    out = capsys.readouterr().out
    assert "crossings: hbt_vce at slow_cold: 1.700 V, at most 1.6 V, missed" in out
    assert (tmp_path / "report.md").is_file()


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "values.csv")]) == 1
    assert "no such values file" in capsys.readouterr().err
