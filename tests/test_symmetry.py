# Quad block symmetry check tests

import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from pewit import evaluate
from pewit.layout import rules, symmetry

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "mixer.toml"
FAULT = ROOT / "tests" / "faults" / "quad_unit_shift.patch"

# Three corners of the search space that the generator draws and the check judges whole, one unit per
# quad device, four units, and Nx = 2
CASES = ROOT / "tests" / "cases"
DRAWN_SIZINGS = [CASES / "space_quad_units_low.toml", CASES / "space_quad_units_high.toml",
                 CASES / "space_quad_nx_high.toml"]

# Layouts drawn at once, within the machine's share of three cores
WORKERS = 3

# Toy quad in um: one row of four units between two dummies, wired as row A of the mixer
TOY_UNITS = (-9.0, -3.0, 3.0, 9.0)
TOY_DUMMIES = (-15.0, 15.0)
TOY_WINDOW = (-17.0, -4.0, 17.0, 4.5)
TOY_WINDOW_TEXT = "-17.000 -4.000 17.000 4.500"
GENERATOR_TEXT = ("layout: wrote build/gds/mixer.gds, 137.20 x 200.70 um, 27536 um2\n"
                  "layout: quad block -18.350 83.270 18.350 99.230 um\n")


# Drawings of the generator

@dataclass
class Drawn:
    """One run of the layout generator, or the reason it could not start."""

    gds: Path
    done: subprocess.CompletedProcess = None
    seconds: float = 0.0
    error: str = ""


def generate(sizing, folder, root=ROOT):
    began = time.monotonic()
    gds = folder / "mixer.gds"
    done = evaluate.generate(sizing, gds, root)
    return Drawn(gds, done, time.monotonic() - began)


def patched_copy(folder):
    """A copy of the package with the planted unit shift applied, or the patch's complaint."""
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "pewit", folder / "pewit", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return "" if done.returncode == 0 else f"patch exited with {done.returncode}: {done.stdout}{done.stderr}"


@pytest.fixture(scope="module")
def drawings(tmp_path_factory):
    """Every layout that the tests read, drawn side by side."""
    base = tmp_path_factory.mktemp("symmetry")
    jobs = {f"sizing {number}": (sizing, base / f"sizing_{number}", ROOT)
            for number, sizing in enumerate(DRAWN_SIZINGS, 1)}
    if COMMITTED not in DRAWN_SIZINGS:
        jobs["committed"] = (COMMITTED, base / "committed", ROOT)

    # Plant the unit shift in a copy, and draw the committed sizing with it
    copy = base / "patched"
    complaint = patched_copy(copy)
    if not complaint:
        jobs["patched"] = (COMMITTED, copy / "build", copy)

    print(f"drawing {len(jobs)} layouts, {WORKERS} at a time")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(generate, *job) for name, job in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    for name, drawn in found.items():
        print(f"  {name}: exit {drawn.done.returncode} after {drawn.seconds:.1f} s")
    if complaint:
        found["patched"] = Drawn(copy / "build" / "mixer.gds", error=complaint)
    if "committed" not in found:
        found["committed"] = found[f"sizing {DRAWN_SIZINGS.index(COMMITTED) + 1}"]
    return found


def judge_drawn(drawn, net_layers=symmetry.NET_LAYERS):
    """Check a drawing in its printed window. A drawing that failed fails the test, also under xfail."""
    if drawn.error:
        pytest.fail(drawn.error)
    if drawn.done.returncode != 0:
        pytest.fail(f"the generator exited with {drawn.done.returncode}: {drawn.done.stderr.strip()}")
    try:
        window = symmetry.window_from_text(drawn.done.stdout)
        finding = symmetry.check(drawn.gds, window, net_layers)
    except symmetry.SymmetryError as error:
        pytest.fail(f"the check could not run: {error}")
    for line in finding.lines:
        print(f"  {line}")
    return finding


# Whole layouts

@pytest.mark.parametrize("number", range(1, len(DRAWN_SIZINGS) + 1),
                         ids=[f"{number}_{sizing.stem}" for number, sizing in enumerate(DRAWN_SIZINGS, 1)])
def test_drawn_sizing_is_symmetric(drawings, number):
    drawn = drawings[f"sizing {number}"]
    print(f"{DRAWN_SIZINGS[number - 1].name} drawn in {drawn.seconds:.1f} s")
    finding = judge_drawn(drawn)
    assert finding.passed, finding.faults


def test_main_passes_the_committed_drawing_from_its_log(drawings, tmp_path, capsys):
    drawn = drawings["committed"]
    log = tmp_path / "mixer.out"
    log.write_text(drawn.done.stdout + drawn.done.stderr)
    assert symmetry.main([str(drawn.gds), "--log", str(log)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "symmetry-check: PASS"


def test_planted_unit_shift_fails(drawings):
    print(f"committed sizing drawn with {FAULT.name} applied")
    finding = judge_drawn(drawings["patched"])
    assert not finding.passed
    assert any(fault.startswith("npn13G2: 2 of ") for fault in finding.faults), finding.faults
    assert any(fault.startswith("Activ: ") for fault in finding.faults), finding.faults


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss miss:quad_upper_layers_mirror: above Metal2 row A carries c1 on Metal3 and c2 "
                          "on Metal4 and row B the other way, and lb_n leaves to the right on Metal3, so the c lanes, "
                          "their Via2 to Via4 cuts and the lb_n lead do not mirror onto their partner nets")
def test_upper_layers_mirror_by_net(drawings):
    drawn = drawings["committed"]
    if not judge_drawn(drawn).passed:
        pytest.fail("the committed drawing fails below Via2 already")
    print("the by-net rule on Via2 to Metal5 as well")
    finding = judge_drawn(drawn, symmetry.NET_LAYERS + symmetry.REPORT_LAYERS)
    assert finding.passed, finding.faults


# Toy layouts

@dataclass
class Toy:
    """A toy quad with each way of breaking its symmetry as an option."""

    shifts: dict = field(default_factory=dict)
    band_shift: float = 0.0
    unmirrored: bool = False
    k_self: bool = False
    lo_on_k: bool = False
    open_emitter: bool = False
    order: tuple = ("collector", "emitter", "base")


def box(layout, cell, pair, left, bottom, right, top):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))


def device_cell(layout, order):
    """An npn13G2 stand-in with its Metal1 bars drawn in the given order and an Activ tab on its left."""
    cell = layout.create_cell("npn13G2")
    bars = {"collector": (-0.9, 1.0, 0.9, 1.25), "emitter": (-0.35, -0.8, 0.35, 0.8),
            "base": (-0.95, -1.25, 0.95, -1.0)}
    for name in order:
        box(layout, cell, rules.METAL1, *bars[name])
    box(layout, cell, rules.ACTIV, -1.0, -1.5, 1.0, 1.5)
    box(layout, cell, rules.ACTIV, -1.6, -0.2, -1.0, 0.2)
    box(layout, cell, rules.VIA1, -0.1, -0.1, 0.1, 0.1)
    box(layout, cell, rules.METAL2, -0.9, -0.8, 0.9, 0.8)
    return cell


def draw_toy(path, toy=None):
    """Write the toy quad as a GDS and return its path."""
    toy = toy or Toy()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mixer")
    device = device_cell(layout, toy.order)

    def rect(pair, *coordinates):
        box(layout, top, pair, *coordinates)

    def cut(pair, x, y):
        rect(pair, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # Place the units, mirrored on the right
    for x in TOY_UNITS + TOY_DUMMIES:
        rotation = db.DTrans.M90 if x > 0 and not (toy.unmirrored and x == 9.0) else db.DTrans.R0
        origin = db.DVector(x + toy.shifts.get(x, 0.0), 0.0)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, origin)))

    # Short each dummy's terminals
    for x in TOY_DUMMIES:
        rect(rules.METAL1, x - 0.35, -1.25, x + 0.35, 1.25)

    # Join the collectors, k_p on the left and k_n on the right, or k_p outside and k_n inside
    if toy.k_self:
        for x in (-9.0, 9.0):
            rect(rules.METAL1, x - 0.3, 1.0, x + 0.3, 3.7)
            cut(rules.VIA1, x, 3.5)
        rect(rules.METAL2, -9.4, 3.3, 9.4, 3.7)
        for x in (-3.0, 3.0):
            rect(rules.METAL1, x - 0.3, 1.0, x + 0.3, 2.7)
        rect(rules.METAL1, -3.3, 2.3, 3.3, 2.7)
    else:
        for x in TOY_UNITS:
            rect(rules.METAL1, x - 0.3, 1.0, x + 0.3, 3.7)
            cut(rules.VIA1, x, 3.5)
        rect(rules.METAL2, -9.4, 3.3, -2.6, 3.7)
        rect(rules.METAL2, 2.6, 3.3, 11.0 if toy.lo_on_k else 9.4, 3.7)
    if toy.lo_on_k:
        rect(rules.METAL2, 10.5, -3.2, 11.0, 3.7)

    # Join the inner bases as lb_n on Metal1 and the outer ones as lb_p on Metal2
    shift = toy.band_shift
    for x in (-3.0, 3.0):
        rect(rules.METAL1, x - 0.25, -2.2, x + 0.25, -1.0)
    rect(rules.METAL1, -3.25 + shift, -2.2, 3.25 + shift, -1.8)
    for x in (-9.0, 9.0):
        rect(rules.METAL1, x - 0.25, -3.2, x + 0.25, -1.0)
        cut(rules.VIA1, x, -3.0)
    rect(rules.METAL2, -11.0 if toy.lo_on_k else -9.4, -3.2, 9.4, -2.8)

    # Lay c1 on a Metal3 lane and c2 on a Metal4 lane, as row A does
    rect(rules.METAL3, -9.5, 0.15, 3.5, 0.45)
    for x in (-9.0, 3.0):
        if not (toy.open_emitter and x == -9.0):
            cut(rules.VIA2, x, 0.3)
    rect(rules.METAL4, -3.5, -0.45, 9.5, -0.15)
    for x in (-3.0, 9.0):
        cut(rules.VIA2, x, -0.3)
        rect(rules.METAL3, x - 0.4, -0.45, x + 0.4, -0.15)
        cut(rules.VIA3, x, -0.3)
    layout.write(str(path))
    return path


def judge(tmp_path, toy=None, window=TOY_WINDOW):
    finding = symmetry.check(draw_toy(tmp_path / "toy.gds", toy), window)
    for line in finding.lines:
        print(f"  {line}")
    return finding


def test_symmetric_toy_passes_with_the_hand_figures(tmp_path):
    finding = judge(tmp_path)
    assert finding.passed, finding.faults
    assert "npn13G2: all 6 instances in the window have their mirror instance" in finding.lines
    assert "npn13G2: 4 quad units and 2 dummies, whose three terminals share one net" in finding.lines
    for name, x in (("lo_a", -9.0), ("lo_b", -3.0), ("k_a", -9.0), ("k_b", 3.0), ("c_a", -9.0), ("c_b", -3.0)):
        assert any(line.startswith(f"net {name}: ") and line.endswith(f"first on the unit at ({x:.3f}, 0.000)")
                   for line in finding.lines), name

    # Compare the reported areas off the partner net with the toy's own arithmetic
    lane, pads, cuts = 13.0 * 0.3, 2 * 0.8 * 0.3, 2 * 0.2 * 0.2
    expected = {("Metal3", "c_a"): (lane, lane), ("Metal3", "c_b"): (pads, pads), ("Metal4", "c_a"): (0.0, 0.0),
                ("Metal4", "c_b"): (lane, lane), ("Via2", "c_a"): (cuts, cuts), ("Via2", "c_b"): (cuts, cuts),
                ("Via3", "c_b"): (cuts, cuts), ("Metal3", "k_a"): (0.0, 0.0), ("Metal3", "lo_a"): (0.0, 0.0)}
    for key, value in expected.items():
        assert finding.report[key] == pytest.approx(value, abs=1e-9), key


def test_main_prints_pass_and_exits_zero(tmp_path, capsys):
    path = draw_toy(tmp_path / "toy.gds")
    assert symmetry.main([str(path), "--window", TOY_WINDOW_TEXT]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "symmetry-check: PASS"


@pytest.mark.parametrize("shift", [0.005, -0.005, 0.001], ids=["5nm_right", "5nm_left", "1nm_right"])
@pytest.mark.parametrize("x", [-3.0, 9.0], ids=["inner_left", "outer_right"])
def test_shifted_unit_fails(tmp_path, x, shift):
    print(f"unit at x = {x} moved by {shift * 1000:.0f} nm")
    finding = judge(tmp_path, Toy(shifts={x: shift}))
    assert "npn13G2: 2 of 6 instances in the window have no mirror image" in finding.faults
    assert any(fault.startswith("Activ: ") for fault in finding.faults)
    assert any(fault.startswith("Metal1: ") for fault in finding.faults)


@pytest.mark.parametrize("shift", [0.005, -0.005], ids=["right", "left"])
def test_shifted_band_fails_on_metal1_alone(tmp_path, shift):
    finding = judge(tmp_path, Toy(band_shift=shift))
    assert len(finding.faults) == 1 and finding.faults[0].startswith("Metal1: 2 pieces")
    assert "  Metal1: at (-3.255, -2.200; -3.250, -1.800)" in finding.lines
    assert "  Metal1: at (3.250, -2.200; 3.255, -1.800)" in finding.lines


def test_unmirrored_unit_fails(tmp_path):
    finding = judge(tmp_path, Toy(unmirrored=True))
    assert "npn13G2: 2 of 6 instances in the window have no mirror image" in finding.faults
    assert any(fault.startswith("Activ: ") for fault in finding.faults)


def test_k_net_mirrored_onto_itself_fails(tmp_path):
    print("k_p on the outer units and k_n on the inner ones, drawn mirror-symmetric")
    finding = judge(tmp_path, Toy(k_self=True))
    for layer in symmetry.EXACT_LAYERS:
        assert any(line.startswith(f"{layer}: ") and line.endswith("their own mirror image") for line in finding.lines)
    assert [fault.split(":")[0] for fault in finding.faults] == ["Metal1", "Metal2"]
    assert any(line.startswith("  Metal2: k_a at (-9.400, 3.300; 9.400, 3.700) mirrored lands on no k_b shape, "
                               "lands on k_a") for line in finding.lines)


def test_lo_lead_mirrored_onto_a_k_strap_fails(tmp_path):
    print("lb_p led out to the left and a k_n spur on the right, both on Metal2")
    finding = judge(tmp_path, Toy(lo_on_k=True))
    assert [fault.split(":")[0] for fault in finding.faults] == ["Metal2"]
    assert any(line.startswith("  Metal2: lo_a ") and line.endswith("lands on k_b") for line in finding.lines)
    assert any(line.startswith("  Metal2: k_b ") and line.endswith("lands on lo_a") for line in finding.lines)


def test_split_emitter_net_cannot_run(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="have 3 emitter nets, not two"):
        judge(tmp_path, Toy(open_emitter=True))


@pytest.mark.parametrize("order", [("collector", "emitter", "base"), ("base", "emitter", "collector"),
                                   ("emitter", "base", "collector")], ids=["top_first", "bottom_first", "plate_first"])
def test_terminals_take_the_highest_and_lowest_bar_in_any_order(order):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = device_cell(layout, order)
    collector, base, emitter = symmetry.terminals(layout, cell.cell_index())
    print(f"bars drawn {order}: collector {collector}, base {base}, emitter {emitter}")
    assert 1000 < collector.y < 1250 and -1250 < base.y < -1000 and -800 < emitter.y < 800


# Windows

def test_window_read_from_the_generator_text():
    assert symmetry.window_from_text(GENERATOR_TEXT) == (-18.35, 83.27, 18.35, 99.23)


@pytest.mark.parametrize("text", [
    "layout: wrote build/gds/mixer.gds, 137.20 x 200.70 um, 27536 um2\n",
    "",
    "layout: quad block -18.350 83.270 18.350 um\n",
    "layout: quad block -18.350 83.270 18.350 99.230\n",
    "layout: quad block -18.350 83.270 18.350 99.230 um extra\n",
    "layout: quad block -18.350 83.270 18.350 9x.230 um\n",
    "layout: quad block -18.350 83.270 18.350 nan um\n",
    "layout: quad block 18.350 83.270 -18.350 99.230 um\n",
    "layout: quad block -18.350 99.230 18.350 99.230 um\n",
    GENERATOR_TEXT + "layout: quad block -18.350 83.270 18.350 99.230 um\n",
], ids=["missing", "empty", "three_numbers", "no_unit", "trailing", "letter", "nan", "reversed_x", "flat_y", "twice"])
def test_missing_or_garbled_window_line_fails(text):
    with pytest.raises(symmetry.SymmetryError):
        symmetry.window_from_text(text)


@pytest.mark.parametrize("window, message", [
    ((-17.0, -4.0, 16.0, 4.5), "not centred on x = 0"),
    ((-16.0, -4.0, 17.0, 4.5), "not centred on x = 0"),
    ((-17.0005, -4.0, 17.0005, 4.5), "off the 0.001 um database grid"),
    ((-5.0, 10.0, 5.0, 12.0), "no npn13G2 instance in the window"),
], ids=["narrow_right", "narrow_left", "off_grid", "no_instances"])
def test_unusable_window_cannot_run(tmp_path, window, message):
    with pytest.raises(symmetry.SymmetryError, match=message):
        judge(tmp_path, window=window)


# Unreadable inputs

def test_missing_gds_fails(tmp_path, capsys):
    assert symmetry.main([str(tmp_path / "absent.gds"), "--window", TOY_WINDOW_TEXT]) == 1
    assert "no such file" in capsys.readouterr().out


def test_file_that_is_not_a_gds_fails(tmp_path, capsys):
    path = tmp_path / "toy.gds"
    path.write_text("layout: quad block -17.000 -4.000 17.000 4.500 um\n")
    assert symmetry.main([str(path), "--window", TOY_WINDOW_TEXT]) == 1
    assert "not a GDSII stream" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    ([], "no window"),
    (["--window", "-17 -4 17"], "3 fields"),
    (["--window", "-17 -4 17 four"], "not four numbers"),
    (["--log", "absent.out"], "unreadable"),
], ids=["no_window", "three_fields", "word", "missing_log"])
def test_main_without_a_usable_window_fails(tmp_path, capsys, arguments, message):
    path = draw_toy(tmp_path / "toy.gds")
    arguments = [str(tmp_path / value) if value.endswith(".out") else value for value in arguments]
    assert symmetry.main([str(path), *arguments]) == 1
    output = capsys.readouterr().out
    assert output.splitlines()[-1].startswith("symmetry-check: FAIL") and message in output


def test_main_reads_the_window_from_a_log(tmp_path):
    path = draw_toy(tmp_path / "toy.gds")
    log = tmp_path / "toy.out"
    log.write_text(f"layout: wrote toy.gds, 34.00 x 9.00 um, 306 um2\nlayout: quad block {TOY_WINDOW_TEXT} um\n")
    assert symmetry.main([str(path), "--log", str(log)]) == 0
