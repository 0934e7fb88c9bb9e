# Sizing space check tests

import copy
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pewit import space_check
from pewit.space_check import CheckFailed, Outcome

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

NAME = "mixer-space_fixture"
FILES = {
    ROOT / "build/space/space_fixture/gds/mixer.gds": "1" * 64,
    ROOT / "build/space/space_fixture/netlist/mixer.spice": "2" * 64,
}
COMMITTED = (137.20, 200.70)


def case_report(name):
    return space_check.read_report(CASES / f"space_check_{name}.json")


def passing_report():
    return copy.deepcopy(case_report("pass"))


# Reading report.json

def test_passing_report_passes():
    report = case_report("pass")
    space_check.judged_files(report, NAME, FILES)
    found = space_check.signoff_outcomes(report)
    print(f"outcomes {found}")
    assert found == {"drc": ("pass", ""), "lvs": ("pass", "")}


def test_drc_failure_names_its_rules():
    found = space_check.signoff_outcomes(case_report("drc_fail"))
    print(f"outcomes {found}")
    state, reason = found["drc"]
    assert state == "fail"
    assert reason.startswith("drc fail: mixer/Gat.b: klayout: 2 of 'Gat.b'")
    assert "mixer/V1.c1" in reason and "and 1 more" in reason
    assert found["lvs"] == ("pass", "")


def test_missing_lvs_fails():
    found = space_check.signoff_outcomes(case_report("lvs_missing"))
    print(f"outcomes {found}")
    assert found["lvs"] == ("missing", "lvs: not in report.json")
    assert found["drc"] == ("pass", "")


def test_garbled_report_fails():
    print("a report.json cut off in the middle must fail")
    with pytest.raises(CheckFailed, match="not JSON"):
        case_report("garbled")


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckFailed, match="signoff wrote no"):
        space_check.read_report(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["[]", '{"name": "mixer-space_fixture"}', '{"checks": ["drc", "lvs"]}'])
def test_report_without_a_checks_table_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    print(f"{text!r} must fail")
    with pytest.raises(CheckFailed, match="no checks table"):
        space_check.read_report(path)


def edit_lvs(report, **changes):
    report["checks"]["lvs"].update(changes)
    return report


@pytest.mark.parametrize("changes, state, reason", [
    ({"status": "open"}, "open", "lvs open: no item says why"),
    ({"status": "error", "items": [{"name": "run", "status": "error", "text": "netgen crashed"}]}, "error",
     "lvs error: run: netgen crashed"),
    ({"status": "n/a", "items": [], "notes": ["no layout"]}, "n/a", "lvs: judged nothing, no layout"),
    ({"status": "pass", "items": []}, "garbled", "passed with 0 items"),
    ({"status": "pass", "items": [{"name": "mixer", "status": "fail", "text": "3 nets differ"}]}, "garbled",
     "of which 1 did not pass"),
    ({"status": "passed"}, "garbled", "no known status"),
    ({"items": "mixer"}, "garbled", "no list of items"),
    ({"items": [{"name": "mixer", "text": "88 devices and 8 ports match"}]}, "garbled", "an item has no known status"),
])
def test_lvs_that_did_not_pass_fails(changes, state, reason):
    print(f"lvs with {changes} must read {state}")
    found, why = space_check.check_outcome(edit_lvs(passing_report(), **changes), "lvs")
    print(f"  reason {why}")
    assert found == state
    assert reason in why


def test_report_of_another_run_fails():
    report = passing_report()
    report["name"] = "mixer"
    with pytest.raises(CheckFailed, match="of 'mixer', not 'mixer-space_fixture'"):
        space_check.judged_files(report, NAME, FILES)


def test_report_of_other_files_fails():
    report = passing_report()
    report["inputs"] = {"build/gds/mixer.gds": "1" * 64, "build/netlist/mixer.spice": "2" * 64}
    print(f"inputs {report['inputs']} must fail")
    with pytest.raises(CheckFailed, match="did not judge"):
        space_check.judged_files(report, NAME, FILES)


@pytest.mark.parametrize("inputs", [{}, None, ["build/space/space_fixture/gds/mixer.gds"]])
def test_report_without_inputs_fails(inputs):
    report = passing_report()
    report["inputs"] = inputs
    print(f"inputs {inputs!r} must fail")
    with pytest.raises(CheckFailed, match="lists no inputs"):
        space_check.judged_files(report, NAME, FILES)


def test_report_of_another_drawing_fails():
    report = passing_report()
    report["inputs"]["build/space/space_fixture/gds/mixer.gds"] = "3" * 64
    with pytest.raises(CheckFailed, match="another .*mixer.gds than the one drawn"):
        space_check.judged_files(report, NAME, FILES)


# Signoff exit

@pytest.mark.parametrize("returncode, stdout", [
    (0, "PASS  drc\nSIGNOFF PARTIAL mixer-space_fixture (not signed off): 2 passed\n"),
    (1, "FAIL  drc\nSIGNOFF FAIL mixer-space_fixture: drc\n\n"),
])
def test_signoff_with_its_verdict_ran(returncode, stdout):
    space_check.signoff_ran(returncode, stdout, "")


@pytest.mark.parametrize("returncode, stdout, stderr", [
    (1, "signoff 1.6c: mixer-space_fixture\n", "Traceback (most recent call last):\nKeyError: 'build'\n"),
    (2, "SIGNOFF ERROR: no such variable\n", ""),
    (1, "SIGNOFF PARTIAL mixer-space_fixture (not signed off): 2 passed\n", ""),
    (0, "SIGNOFF FAIL mixer-space_fixture: drc\n", ""),
    (-9, "PASS  lvs\n", ""),
    (0, "", ""),
])
def test_signoff_that_crashed_fails(returncode, stdout, stderr):
    print(f"exit {returncode} after {stdout!r} must fail")
    with pytest.raises(CheckFailed, match=f"signoff exited with {returncode}") as caught:
        space_check.signoff_ran(returncode, stdout, stderr)
    print(f"  reason {caught.value}")


# Areas

def test_generator_size_from_its_output():
    found = space_check.generator_size((CASES / "space_check_layout.out").read_text())
    print(f"generator size {found}")
    assert found == COMMITTED


@pytest.mark.parametrize("name, returncode", [
    ("space_check_layout_no_wrote.out", 0),
    ("space_check_layout_no_wrote.out", 1),
    ("space_check_layout.out", 1),
])
def test_generator_without_an_area_fails(name, returncode):
    text = (CASES / name).read_text()
    print(f"{name} with exit {returncode} must fail")
    with pytest.raises(CheckFailed, match=f"^layout: .*exit {returncode}"):
        space_check.generator_size(text, returncode)


@pytest.mark.parametrize("gds", [(100.0, 100.0101), (100.0, 99.9899), (100.0101, 100.0), (99.9899, 100.0)])
def test_area_just_past_the_limit_fails(gds):
    print(f"GDS {gds} against the generator's 100 x 100 um must fail")
    with pytest.raises(CheckFailed, match="past 1 um2") as caught:
        space_check.hold_area((100.0, 100.0), gds)
    print(f"  reason {caught.value}")


@pytest.mark.parametrize("gds", [(100.0, 100.0099), (100.0, 99.9901), (100.0099, 100.0), (99.9901, 100.0)])
def test_area_just_under_the_limit_holds(gds):
    difference = space_check.hold_area((100.0, 100.0), gds)
    print(f"GDS {gds} is {difference:+.4f} um2 off")
    assert 0.98 < abs(difference) < 1.0


def write_gds(path, box=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mixer")
    if box:
        top.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_gds_size_of_its_top_cell(tmp_path):
    found = space_check.gds_size(write_gds(tmp_path / "mixer.gds", (-68.6, -0.85, 68.6, 199.85)))
    print(f"GDS size {found}")
    assert found == pytest.approx(COMMITTED, abs=1e-9)


def test_empty_gds_fails(tmp_path):
    with pytest.raises(CheckFailed, match="is empty"):
        space_check.gds_size(write_gds(tmp_path / "mixer.gds"))


@pytest.mark.parametrize("content, message", [(None, "no such file"), (b"not a stream", "not a GDSII stream")])
def test_missing_or_garbled_gds_fails(tmp_path, content, message):
    path = tmp_path / "mixer.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(CheckFailed, match=message):
        space_check.gds_size(path)


# Verdict and report

def outcome(name, passed=True):
    found = Outcome(name, COMMITTED, 27536.04, 27536.04, {"drc": "pass", "lvs": "pass"})
    if not passed:
        found.checks["lvs"] = "fail"
        found.reasons.append("lvs fail: mixer: 3 nets differ")
    return found


def test_passing_outcome():
    assert outcome("space_a").passed


def test_unreached_check_fails():
    found = outcome("space_a")
    del found.checks["lvs"]
    print(f"{found} must fail")
    assert not found.passed
    assert "| not run | FAIL |" in space_check.row(found)


@pytest.mark.parametrize("names", [("space_a", "space_b"), ("space_b", "space_a")])
def test_rows_sorted_by_name(names):
    lines = space_check.report([outcome(name) for name in names], "make space-check")
    rows = [line for line in lines if line.startswith("| space_")]
    print("\n".join(rows))
    assert [row.split(" | ")[0] for row in rows] == ["| space_a", "| space_b"]


@pytest.mark.parametrize("passes", [(False, True), (True, False)])
def test_any_failure_fails_the_run(passes):
    outcomes = [outcome(name, passed) for name, passed in zip(("space_a", "space_b"), passes)]
    print(f"passes {passes} must fail the run")
    assert space_check.failed(outcomes)
    assert not space_check.failed([outcome("space_a"), outcome("space_b")])


def test_row_of_a_failed_sizing():
    text = space_check.row(outcome("space_a", passed=False))
    print(text)
    assert text == ("| space_a | 137.200 x 200.700 | 27536.04 | 27536.04 | +0.00 | pass | fail | FAIL "
                    "| lvs fail: mixer: 3 nets differ |")


@pytest.fixture
def out():
    """A folder for main's report inside the project, where main requires it, taken away afterwards."""
    folder = ROOT / "build" / "test_space_check"
    shutil.rmtree(folder, ignore_errors=True)
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


def test_unreadable_sizings_fail_and_are_reported(tmp_path, out, capsys):
    sizings = [str(tmp_path / "space_gone_b.toml"), str(tmp_path / "space_gone_a.toml")]
    status = space_check.main([*sizings, "--out", str(out), "--jobs", "2"])
    printed = capsys.readouterr().out
    text = (out / "report.md").read_text()
    with capsys.disabled():
        print(printed + text)
    assert status == 1
    assert printed.count(" FAIL, drc not run, lvs not run") == 2
    rows = [line for line in text.splitlines() if line.startswith("| space_gone")]
    assert [row.split(" | ")[0] for row in rows] == ["| space_gone_a", "| space_gone_b"]
    assert all("| FAIL | netlist: " in row and "no such sizing file" in row for row in rows)


def test_sizings_of_one_name_are_refused(tmp_path, out):
    status = space_check.main([str(tmp_path / "a" / "space_x.toml"), str(tmp_path / "b" / "space_x.toml"),
                               "--out", str(out)])
    assert status == 2
    assert not out.exists()


def test_folder_outside_the_project_is_refused(tmp_path, capsys):
    status = space_check.main([str(tmp_path / "space_x.toml"), "--out", str(tmp_path / "out")])
    print(capsys.readouterr().err)
    assert status == 2
    assert not (tmp_path / "out").exists()
