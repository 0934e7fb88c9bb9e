# Leakage report tests

import pytest

from pewit import montecarlo

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, samples, corner="tt"):
    lines = [HEADER.strip()]
    for sample, values in samples.items():
        lines += [f"lo_leakage,{corner} sample {sample},{value},dBc,layout" for value in values]
    lines.append("conversion_gain,tt,9.4,dB,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("samples, worst, sample", [
    ({1: [-20.0, -40, -40], 2: [-30.0, -40, -40]}, -20.0, 1),
    ({1: [-30.0, -40, -40], 2: [-20.0, -40, -40]}, -20.0, 2),
])
def test_worst_sample_in_either_order(tmp_path, samples, worst, sample):
    print(f"samples {samples} must give {worst} dBc at sample {sample}")
    read, places = montecarlo.read_values(write_values(tmp_path / "values.csv", samples))
    assert places == ["tt on the layout netlist"]
    label, found, at, _, _ = montecarlo.summary(read)[0]
    assert (label, found, at) == ("LO 23 GHz", worst, sample)


def test_every_point_takes_each_sample_at_its_worst_point():
    rows = montecarlo.summary({1: [-40.0, -36.0, -30.0], 2: [-31.0, -45.0, -45.0], 3: [-50.0, -50.0, -50.0]})
    label, worst, sample, median, over = rows[-1]
    assert (label, worst, sample, median, over) == ("every LO point", -30.0, 1, -31.0, 2)


def test_count_just_past_the_limit():
    print("-35.00 dBc holds and -34.99 dBc does not")
    rows = montecarlo.summary({1: [-35.0, -35.01, -36.0], 2: [-34.99, -40.0, -40.0]})
    assert [row[4] for row in rows] == [1, 0, 0, 1]


def test_median_of_an_even_count():
    rows = montecarlo.summary({1: [-20.0] * 3, 2: [-30.0] * 3, 3: [-40.0] * 3, 4: [-50.0] * 3})
    assert rows[0][3] == pytest.approx(-35.0)


def test_report_names_its_source(tmp_path):
    path = write_values(tmp_path / "values.csv", {1: [-36.0, -37.0, -38.0]})
    lines = montecarlo.report(*montecarlo.read_values(path), path)
    assert str(path) in lines[2] and "1 samples at tt on the layout netlist" in lines[2]
    assert lines[-1] == "| every LO point | -36.0 | 1 | -36.0 | 0 of 1 |"


def test_missing_file_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="no such values file"):
        montecarlo.read_values(tmp_path / "values.csv")


def test_sample_short_of_a_point_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {1: [-36.0, -37.0, -38.0], 2: [-36.0, -37.0]})
    with pytest.raises(montecarlo.MonteCarloError, match="sample 2 has 2 values"):
        montecarlo.read_values(path)


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {1: [-36.0, -37.0, -38.0]})
    path.write_text(path.read_text().replace("-37.0", "-3x7"))
    with pytest.raises(montecarlo.MonteCarloError, match="line 3"):
        montecarlo.read_values(path)


def test_value_without_a_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "lo_leakage,tt,-40,dBc,layout\n")
    with pytest.raises(montecarlo.MonteCarloError, match="names no sample"):
        montecarlo.read_values(path)


def test_file_without_leakage_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "conversion_gain,tt,9.4,dB,layout\n")
    with pytest.raises(montecarlo.MonteCarloError, match="no lo_leakage values"):
        montecarlo.read_values(path)


def test_headerless_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("lo_leakage,tt sample 1,-40,dBc,layout\n")
    with pytest.raises(montecarlo.MonteCarloError, match="header"):
        montecarlo.read_values(path)


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    assert montecarlo.main([str(tmp_path / "values.csv")]) == 1
    assert "no such values file" in capsys.readouterr().err


def test_command_fails_when_samples_are_missing(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", {1: [-36.0, -37.0, -38.0], 2: [-36.0, -37.0, -38.0]})
    assert montecarlo.main([str(path), "--samples", "3"]) == 1
    assert "2 samples gave values, not 3" in capsys.readouterr().err
    assert montecarlo.main([str(path), "--samples", "2"]) == 0
