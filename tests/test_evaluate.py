# Candidate evaluator tests

import csv
import json
import os
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pewit import evaluate, hand, netlist, rows, space
from pewit.agreement import AgreementError, inline
from pewit.evaluate import Rejected

ROOT = Path(__file__).parent.parent
SPACE = ROOT / "design" / "space.toml"
SIZING = ROOT / "design" / "mixer.toml"
CONFIG = ROOT / "signoff" / "mixer.toml"

CORNERS = ("tt", "slow_hot", "fast_cold")
ROW_NAMES = ("conversion_gain", "input_p1db", "supply_current", "if_bandwidth", "lo_leakage", "core_area", "hbt_vce")
SCREEN = {"conversion_gain": 1.0, "input_p1db": 2.5, "supply_current": 0.5, "if_bandwidth": 0.0, "hbt_vce": 0.0}

WROTE = "layout: wrote build/gds/mixer.gds, 137.20 x 200.70 um, 27536 um2"
QUAD_STOP = "layout: the quad block is drawn for 1 to 4 units per quad device"


def mixer_space():
    return space.read(SPACE)


def edited_space(folder, old, new):
    """The space file with one passage replaced, read back from folder."""
    text = SPACE.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {SPACE.name} exactly once"
    path = folder / "space.toml"
    path.write_text(text.replace(old, new))
    return space.read(path)


def row_named(found, name):
    return next(row for row in found if row.name == name)


def bare_evaluator():
    """An Evaluator with its rows and settings but without the kit, which __init__ looks up."""
    mixer = mixer_space()
    evaluator = object.__new__(evaluate.Evaluator)
    evaluator.rows = evaluate.mixer_rows(mixer)
    evaluator.settings = evaluate.settings(mixer)
    evaluator.seed_worst = {}
    return evaluator


# Layout area

def test_area_from_the_generator_line():
    text = f"some note\n{WROTE}\n"
    print(f"{WROTE!r} must give 137.20 x 200.70 um2")
    assert evaluate.layout_area(text) == 137.20 * 200.70


@pytest.mark.parametrize("text, returncode", [
    (f"{WROTE}\nsomething broke after the write", 1),
    ("layout: started\nlayout: placed the quad", 0),
    (f"{WROTE}\n{WROTE}", 0),
    ("layout: wrote mixer.gds, wide x 200.70 um, 27536 um2", 0),
    ("layout: wrote mixer.gds, 0.00 x 200.70 um, 0 um2", 0),
    ("", 0),
])
def test_area_rejects(text, returncode):
    print(f"return code {returncode} with {text!r} must reject")
    with pytest.raises(Rejected) as caught:
        evaluate.layout_area(text, returncode)
    print(f"  reason {caught.value}")
    assert str(caught.value).startswith("layout:")


def test_area_reason_is_the_generator_message():
    text = f"layout: reading the sizing\n{QUAD_STOP}\n\n"
    print(f"the reason must end with {QUAD_STOP!r}")
    with pytest.raises(Rejected) as caught:
        evaluate.layout_area(text, 1)
    assert str(caught.value).startswith("layout:")
    assert str(caught.value).endswith(QUAD_STOP)


# Printed figures

def test_figures_in_print_order():
    found = evaluate.printed_figures("gain_db = 8.9\nrf_feedthrough_dbc = -60\n", "", 0, "tt conversion")
    print(f"figures {found}")
    assert found == [("gain_db", 8.9), ("rf_feedthrough_dbc", -60.0)]


def test_figures_skip_blank_lines():
    found = evaluate.printed_figures("\ngain_db = 8.9\n\n   \nrf_feedthrough_dbc = -60\n\n", "", 0, "tt conversion")
    assert found == [("gain_db", 8.9), ("rf_feedthrough_dbc", -60.0)]


def test_failed_script_gives_the_last_stderr_line():
    stderr = "spectrum: reading supply_30.txt\nspectrum: the waveform ends at 1.5e-09 s\n\n"
    with pytest.raises(Rejected) as caught:
        evaluate.printed_figures("idd_ma = 2.5\n", stderr, 1, "tt supply")
    print(f"reason {caught.value}")
    assert str(caught.value) == "tt supply: spectrum: the waveform ends at 1.5e-09 s"


@pytest.mark.parametrize("stdout", [
    "spectrum: reading x\ngain_db = 8.9\n",
    "gain_db = nan\n",
    "gain_db = 1e400\n",
    "gain_db 8.9\n",
    "gain_db = 8.9\ngain_db = 8.9 dB\n",
])
def test_unparsed_line_rejects(stdout):
    print(f"stdout {stdout!r} must reject")
    with pytest.raises(Rejected, match="unparsed line"):
        evaluate.printed_figures(stdout, "", 0, "tt conversion")


@pytest.mark.parametrize("stdout", ["", "\n\n  \n"])
def test_no_figure_rejects(stdout):
    with pytest.raises(Rejected, match="printed no figures"):
        evaluate.printed_figures(stdout, "", 0, "tt conversion")


# Settings

def test_settings_of_the_space():
    found = evaluate.settings(mixer_space())
    print(f"settings {found}")
    assert found.corners == CORNERS
    assert (found.samples, found.seed_count) == (40, 40)
    assert (found.leakage_chunk, found.ifbw_parts) == (8, 4)
    assert found.screen == SCREEN
    assert found.least_vce == 0.3


def test_smoke_narrows_corners_and_seeds_but_not_the_rows():
    mixer = mixer_space()
    found = evaluate.settings(mixer, smoke=True)
    print(f"smoke settings {found}")
    assert found.corners == ("tt",)
    assert found.seed_count == 2
    assert found.screen == SCREEN
    judged = evaluate.mixer_rows(mixer)
    assert row_named(judged, "conversion_gain").places == CORNERS
    assert len(row_named(judged, "lo_leakage").places) == 40


@pytest.mark.parametrize("old, new, message", [
    ("[evaluation]\ncorners", "[checks]\ncorners", "no \\[evaluation\\] table"),
    ('corners = ["tt", "slow_hot", "fast_cold"]', 'corners = ["slow_hot", "tt", "fast_cold"]', "starts with tt"),
    ("leakage_chunk = 8", "leakage_chunk = 0", "evaluation.leakage_chunk is 0"),
    ("screen = 1.0", 'screen = "1.0"', "rows.conversion_gain.screen"),
])
def test_bad_settings_fail(tmp_path, old, new, message):
    print(f"{new!r} in place of {old!r} must fail")
    with pytest.raises(space.SpaceError, match=message):
        evaluate.settings(edited_space(tmp_path, old, new))


# Binding rows

def test_rows_and_their_places():
    found = evaluate.mixer_rows(mixer_space())
    for row in found:
        print(f"{row.name} {row.sense} {row.limit} required {row.required:g} at {len(row.places)} places")
    assert tuple(row.name for row in found) == ROW_NAMES
    assert row_named(found, "lo_leakage").places == tuple(f"seed {seed}" for seed in range(1, 41))
    assert row_named(found, "core_area").places == ("layout",)
    assert row_named(found, "conversion_gain").places == CORNERS
    assert row_named(found, "hbt_vce").places == CORNERS


@pytest.mark.parametrize("old, new, message", [
    ("[rows.hbt_vce]\nmargin = 0.09\nscale = 0.16\nscreen = 0.0\n", "", "hbt_vce"),
    ("# Variables\n", "[rows.noise_figure]\nmargin = 0.0\nscale = 1.0\n\n# Variables\n", "noise_figure"),
])
def test_rows_must_match_the_specification(tmp_path, old, new, message):
    print(f"rows {new or 'without hbt_vce'!r} must fail naming {message}")
    with pytest.raises(space.SpaceError, match=message):
        evaluate.mixer_rows(edited_space(tmp_path, old, new))


FAMILY = ("[[family]]\nvalues = { transconductor_units = 2, quad_units = 2 }\n"
          "margins = { conversion_gain = 1.5, if_bandwidth = 2.0 }\n\n# Variables\n")


def test_family_margins_apply_to_their_family_only(tmp_path):
    found = evaluate.mixer_rows(edited_space(tmp_path, "# Variables\n", FAMILY))
    gain, corner, current = (row_named(found, name) for name in ("conversion_gain", "if_bandwidth", "supply_current"))
    family = {"transconductor_nx": 1, "transconductor_units": 2, "quad_nx": 1, "quad_units": 2}
    other = family | {"quad_units": 4}
    print(f"gain required {gain.for_values(family).required:g} in the family and "
          f"{gain.for_values(other).required:g} outside it")
    assert gain.for_values(family).required == 5 + 1.5
    assert corner.for_values(family).required == 6 + 2.0
    assert gain.for_values(other).required == gain.required
    assert corner.for_values(other).required == corner.required
    assert current.for_values(family) == current


@pytest.mark.parametrize("new, message", [
    ("[[family]]\nvalues = { quad_units = 2 }\n", "must hold values and margins"),
    ("[[family]]\nvalues = { quad_units = 2 }\nmargins = { conversion_gain = 1.0 }\nnote = 1\n",
     "must hold values and margins"),
    ("[[family]]\nvalues = {}\nmargins = { conversion_gain = 1.0 }\n", "tables with entries"),
    ("[[family]]\nvalues = { quad_count = 2 }\nmargins = { conversion_gain = 1.0 }\n", "quad_count is not a variable"),
    ("[[family]]\nvalues = { quad_units = 5 }\nmargins = { conversion_gain = 1.0 }\n", "is not a value of"),
    ("[[family]]\nvalues = { quad_units = 0 }\nmargins = { conversion_gain = 1.0 }\n", "is not a value of"),
    ("[[family]]\nvalues = { quad_units = 2.5 }\nmargins = { conversion_gain = 1.0 }\n", "is not a value of"),
    ("[[family]]\nvalues = { quad_units = \"two\" }\nmargins = { conversion_gain = 1.0 }\n", "values.quad_units is .two., not a finite"),
    ("[[family]]\nvalues = { quad_units = 2 }\nmargins = { noise_figure = 1.0 }\n", "noise_figure"),
    ("[[family]]\nvalues = { quad_units = 2 }\nmargins = { conversion_gain = nan }\n", "not a finite number"),
])
def test_bad_family_fails(tmp_path, new, message):
    print(f"family entry {new!r} must fail naming {message}")
    with pytest.raises(space.SpaceError, match=message):
        evaluate.mixer_rows(edited_space(tmp_path, "# Variables\n", new + "\n# Variables\n"))


# Decks

def test_header_at_tt():
    text = evaluate.header(hand.corner("tt"), "MODELS")
    print(text)
    lines = text.split("\n")
    assert lines[:6] == [
        ".lib MODELS/cornerMOSlv.lib mos_tt",
        ".lib MODELS/cornerMOShv.lib mos_tt",
        ".lib MODELS/cornerRES.lib res_typ",
        ".lib MODELS/cornerCAP.lib cap_typ",
        ".lib MODELS/cornerHBT.lib hbt_typ",
        ".lib MODELS/cornerDIO.lib dio_tt",
    ]
    assert ".option seed=1 klu" in lines
    assert ".temp 27" in lines


def test_header_with_a_seed():
    lines = evaluate.header(hand.corner("tt"), "MODELS", 7).split("\n")
    print("\n".join(lines))
    assert all(line.endswith("_mismatch") for line in lines[:5])
    assert lines[5] == ".lib MODELS/cornerDIO.lib dio_tt"
    assert ".option seed=7 klu" in lines


def test_header_at_slow_hot():
    lines = evaluate.header(hand.corner("slow_hot"), "MODELS").split("\n")
    print("\n".join(lines))
    assert ".lib MODELS/cornerMOSlv.lib mos_ss" in lines
    assert ".lib MODELS/cornerRES.lib res_wcs" in lines
    assert ".lib MODELS/cornerHBT.lib hbt_wcs" in lines
    assert ".temp 85" in lines


def test_supply_deck_at_fast_cold():
    lines = evaluate.deck("supply", hand.corner("fast_cold"), "MODELS").split("\n")
    print("the supply deck at fast_cold must set vdd to 3.465 V and include mixer.spice")
    assert ".param vdd=3.465" in lines
    assert ".include mixer.spice" in lines
    assert ".option seed=1 klu" in lines


def test_deck_carries_the_stimulus():
    print("the supply deck must hold the stimulus include's sources in place of the include")
    lines = evaluate.deck("supply", hand.corner("tt"), "MODELS").split("\n")
    assert "vvcc vcc 0 {vdd}" in lines and "xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0 mixer" in lines
    assert not any(line.startswith(".include stimulus") for line in lines)


def test_include_that_is_missing_fails(tmp_path):
    print("a bench that includes nokit.sp, which is not there, must be refused")
    bench = tmp_path / "bench.sp"
    bench.write_text("* Bench\n.include ../build/netlist/mixer.spice\n.include nokit.sp\n.end\n")
    with pytest.raises(AgreementError, match="nokit.sp"):
        inline(bench, bench.read_text())
    (tmp_path / "nokit.sp").write_text("* Part\nr1 a 0 1k\n")
    assert inline(bench, bench.read_text()) == \
        "* Bench\n.include ../build/netlist/mixer.spice\n* Part\nr1 a 0 1k\n.end\n"


def test_ifbw_deck_with_its_own_groups():
    lines = evaluate.deck("ifbw", hand.corner("tt"), "MODELS", loop=("group", ["1", "5"])).split("\n")
    found = [line for line in lines if line.startswith("foreach ")]
    print(f"foreach lines {found}")
    assert found == ["foreach group 1 5"]


# Seed order

def test_seed_order_without_history():
    assert bare_evaluator().seed_order() == list(range(1, 41))


@pytest.mark.parametrize("worst", [{5: -30.0, 9: -20.0}, {9: -20.0, 5: -30.0}])
def test_worst_seeds_go_first(worst):
    evaluator = bare_evaluator()
    evaluator.seed_worst = dict(worst)
    order = evaluator.seed_order()
    print(f"worst {worst} gives {order[:8]} ...")
    assert order == [9, 5, 1, 2, 3, 4] + [seed for seed in range(6, 41) if seed != 9]


# Early stop

@pytest.mark.parametrize("name, step", [("conversion_gain", -0.001), ("supply_current", 0.001), ("hbt_vce", 0.001)])
def test_just_past_the_required_value_stops(name, step):
    evaluator = bare_evaluator()
    row = row_named(evaluator.rows, name)
    candidate = rows.Candidate(1, "tpe", {})
    candidate.add(name, "tt", row.required + step)
    print(f"{name} {row.required + step:.4g} at tt against {row.required:.4g} must stop")
    with pytest.raises(Rejected) as caught:
        evaluator.stop_if_missed(candidate, ("tt",))
    print(f"  reason {caught.value}")
    assert name in str(caught.value)


@pytest.mark.parametrize("name", ["conversion_gain", "supply_current", "hbt_vce"])
def test_exactly_the_required_value_goes_on(name):
    evaluator = bare_evaluator()
    row = row_named(evaluator.rows, name)
    candidate = rows.Candidate(1, "tpe", {})
    candidate.add(name, "tt", row.required)
    evaluator.stop_if_missed(candidate, ("tt",))


HAND_FAMILY = {"transconductor_nx": 1, "transconductor_units": 2, "quad_nx": 1, "quad_units": 2, "cascode_nx": 1,
               "cascode_units": 1}


@pytest.mark.parametrize("values, gain, stops", [
    (HAND_FAMILY, 8.0, False),
    (HAND_FAMILY, 7.999, True),
    (HAND_FAMILY | {"quad_units": 4}, 11.2, False),
    (HAND_FAMILY | {"quad_units": 4}, 11.199, True),
    (HAND_FAMILY | {"cascode_units": 2}, 11.6, False),
    (HAND_FAMILY | {"cascode_units": 2}, 11.599, True),
])
def test_early_stop_takes_the_family_margin(values, gain, stops):
    evaluator = bare_evaluator()
    candidate = rows.Candidate(1, "tpe", values)
    candidate.add("conversion_gain", "tt", gain)
    print(f"family {values}, gain {gain} at tt: {'stops' if stops else 'goes on'}")
    if stops:
        with pytest.raises(Rejected, match="conversion_gain"):
            evaluator.stop_if_missed(candidate, ("tt",))
    else:
        evaluator.stop_if_missed(candidate, ("tt",))


def test_figure_elsewhere_is_not_judged():
    evaluator = bare_evaluator()
    candidate = rows.Candidate(1, "tpe", HAND_FAMILY)
    candidate.add("conversion_gain", "tt", 9.0)
    candidate.add("conversion_gain", "slow_hot", 1.0)
    print("a gain of 1 dB at slow_hot must not stop a check at tt")
    evaluator.stop_if_missed(candidate, ("tt",))
    with pytest.raises(Rejected, match="conversion_gain"):
        evaluator.stop_if_missed(candidate, ("slow_hot",))


# Hand screen

PASSING = {"conversion_gain": 10.0, "input_p1db": -10.0, "supply_current": 2.5, "if_bandwidth": 12.0, "hbt_vce": 1.2,
           "least_vce": 0.8}


def screened(monkeypatch, corner, name, value):
    """Run the screen with fixed hand figures, one of them changed at one corner."""
    def figures(mixer, conditions):
        found = dict(PASSING)
        if conditions.name == corner:
            found[name] = value
        return found

    monkeypatch.setattr(evaluate, "hand_figures", figures)
    mixer = mixer_space()
    details = {}
    evaluate.screen(None, evaluate.mixer_rows(mixer), evaluate.settings(mixer), details)
    return details


def test_screen_rejects_a_gain_past_the_allowance(monkeypatch):
    print("a hand gain of 3.99 dB at slow_hot, under 5 - 1 dB, must be rejected")
    with pytest.raises(Rejected) as caught:
        screened(monkeypatch, "slow_hot", "conversion_gain", 3.99)
    print(f"  reason {caught.value}")
    assert str(caught.value).startswith("screen:")
    assert "slow_hot" in str(caught.value) and "conversion_gain" in str(caught.value)


def test_screen_passes_a_gain_inside_the_allowance(monkeypatch):
    print("a hand gain of 4.01 dB at slow_hot must pass")
    details = screened(monkeypatch, "slow_hot", "conversion_gain", 4.01)
    assert set(details["hand"]) == set(CORNERS)


def test_screen_rejects_a_current_past_the_allowance(monkeypatch):
    print("a hand supply current of 3.51 mA at fast_cold, over 3 + 0.5 mA, must be rejected")
    with pytest.raises(Rejected, match="screen: supply_current .* at fast_cold"):
        screened(monkeypatch, "fast_cold", "supply_current", 3.51)


def test_screen_rejects_a_device_near_saturation(monkeypatch):
    print("a least VCE of 0.29 V by hand at tt, under 0.3 V, must be rejected")
    with pytest.raises(Rejected, match="screen: the least VCE by hand at tt"):
        screened(monkeypatch, "tt", "least_vce", 0.29)


# Agreement with signoff and the GDS

AGREEMENT_BENCHES = ("supply", "leakage")
SAMPLES = 2
SIGNOFF_CORES = 3
CURRENT_TOLERANCE = 1e-4
LEAKAGE_TOLERANCE_DB = 0.01
NEIGHBOUR_DB = 3.0
AREA_TOLERANCE = 0.05

BOX_SCRIPT = """import pya
layout = pya.Layout()
layout.read(path)
box = layout.top_cell().dbbox()
print(box.width(), box.height())
"""


def quoted(value):
    return json.dumps(str(value))


def signoff_config(folder, schematic):
    """A configuration that holds the schematic to the supply and leakage benches with signoff's own settings."""
    settings = tomllib.loads(CONFIG.read_text())
    cell = next(cell for cell in settings["cell"] if cell["name"] == "mixer")
    benches = [bench for bench in settings["bench"] if bench["name"] in AGREEMENT_BENCHES]
    assert len(benches) == len(AGREEMENT_BENCHES)
    lines = [
        "# Evaluator agreement, written by tests/test_evaluate.py",
        f"include = {quoted('signoff/mixer.limits.toml')}",
        f"name = {quoted('evaluate_agreement')}",
        "",
        "[[cell]]",
        'name = "mixer"',
        f"schematic = {quoted(schematic)}",
        f"ports = {quoted(cell['ports'])}",
        "",
    ]
    for bench in benches:
        lines += ["[[bench]]", *(f"{key} = {quoted(value)}" for key, value in bench.items()), ""]
    lines += ["[spice]", *(f"{key} = {json.dumps(value)}" for key, value in settings["spice"].items()), ""]
    path = folder / "agreement.toml"
    path.write_text("\n".join(lines))
    return path


def run_signoff(config, out):
    """Run signoff sim on the schematic at tt. A missed row exits 1, which is expected."""
    command = ["signoff", "sim", str(config), *AGREEMENT_BENCHES, "--corner", "tt", "--schematic",
               "--samples", str(SAMPLES), "-j", str(SIGNOFF_CORES), "--out", str(out)]
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment,
                          stdin=subprocess.DEVNULL)
    log = config.parent / "signoff.log"
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    assert done.returncode in (0, 1) and "SIGNOFF ERROR" not in done.stdout, \
        f"signoff sim exited {done.returncode}; see {log}"
    found = {}
    with open(out / "spec" / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            found.setdefault((entry["row"], entry["where"]), []).append(float(entry["value"]))
    return found


def evaluator_supply(folder, text):
    models = evaluate.kit() / "models"
    run_folder = folder / "tt" / "supply"
    evaluate.ngspice(run_folder, "supply", evaluate.deck("supply", hand.corner("tt"), models,
                                                         options=evaluate.spice_options()), text)
    return evaluate.post("supply", run_folder, "tt")


def evaluator_leakage(folder, text, seed):
    models = evaluate.kit() / "models"
    run_folder = folder / f"seed_{seed}"
    deck = evaluate.deck(evaluate.LEAKAGE_BENCH, hand.corner("tt"), models, seed, evaluate.spice_options())
    evaluate.ngspice(run_folder, evaluate.LEAKAGE_BENCH, deck, text)
    return evaluate.post(evaluate.LEAKAGE_BENCH, run_folder, evaluate.seed_place(seed))


def gds_box(folder, gds):
    """Width and height in um of the GDS's top cell, read by KLayout on its own."""
    script = folder / "box.py"
    script.write_text(BOX_SCRIPT)
    done = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"path={gds}"], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, f"klayout could not read {gds}: {done.stderr.strip()}"
    width, height = (float(word) for word in done.stdout.split()[-2:])
    return width, height


def supply_and_layout(folder, text):
    supply = evaluator_supply(folder, text)
    gds = folder / "mixer.gds"
    area = evaluate.draw(SIZING, gds)
    return supply, area, gds_box(folder, gds)


def timed(label, job, *arguments):
    began = time.monotonic()
    found = job(*arguments)
    print(f"agreement: {label} done in {time.monotonic() - began:.0f} s")
    return found


@pytest.fixture(scope="module")
def agreement(tmp_path_factory):
    """The evaluator's runs of the committed sizing and signoff's runs of the same netlist, side by side."""
    began = time.monotonic()
    folder = tmp_path_factory.mktemp("evaluate")
    text = netlist.render(SIZING)
    schematic = folder / "mixer.spice"
    schematic.write_text(text)
    config = signoff_config(folder, schematic)
    print(f"\nagreement: running signoff sim and the evaluator in {folder}")

    # Queue three jobs on two workers, so that the supply run and the layout wait for a free worker.
    # signoff sim runs three processes of its own, and this keeps the count at four.
    with ThreadPoolExecutor(max_workers=2) as pool:
        signoff = pool.submit(timed, "signoff sim", run_signoff, config, folder / "signoff")
        leakage = pool.submit(timed, f"evaluator seed {SAMPLES}", evaluator_leakage, folder / "evaluator", text,
                              SAMPLES)
        rest = pool.submit(timed, "evaluator supply and layout", supply_and_layout, folder / "evaluator", text)
        found = signoff.result()
        supply, area, box = rest.result()
        leakage = leakage.result()

    seconds = time.monotonic() - began
    print(f"agreement: done in {seconds:.0f} s")
    return {"signoff": found, "supply": supply, "leakage": leakage, "area": area, "box": box, "seconds": seconds}


def test_supply_current_matches_signoff(agreement):
    current = [value for name, value in agreement["supply"] if name == "idd_ma"]
    expected = agreement["signoff"][("supply_current", "tt")]
    print(f"evaluator idd_ma at tt {current}, signoff supply_current at tt {expected}")
    assert len(current) == 1 and len(expected) == 1
    assert current[0] == pytest.approx(expected[0], rel=CURRENT_TOLERANCE)


def test_leakage_seed_matches_signoff_sample(agreement):
    leakage = [value for name, value in agreement["leakage"] if name == "lo_leakage_dbc"]
    expected = agreement["signoff"][("lo_leakage", f"tt sample {SAMPLES}")]
    neighbour = agreement["signoff"][("lo_leakage", "tt sample 1")]
    print(f"evaluator seed {SAMPLES} {leakage} dBc")
    print(f"signoff sample {SAMPLES} {expected} dBc, sample 1 {neighbour} dBc")
    assert len(leakage) == len(expected) == 3
    for value, wanted in zip(leakage, expected):
        assert abs(value - wanted) <= LEAKAGE_TOLERANCE_DB, f"{leakage} against {expected}"
    assert abs(leakage[0] - neighbour[0]) > NEIGHBOUR_DB


def test_area_matches_the_gds(agreement):
    width, height = agreement["box"]
    print(f"evaluator area {agreement['area']:.2f} um2, KLayout box {width:.3f} x {height:.3f} um = "
          f"{width * height:.2f} um2")
    assert abs(agreement["area"] - width * height) <= AREA_TOLERANCE
    assert (round(width, 2), round(height, 2)) == (86.70, 132.70)
    print(f"agreement: the runs took {agreement['seconds']:.0f} s")
