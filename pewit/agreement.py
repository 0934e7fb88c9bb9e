# Hand model against ngspice

"""Runs ngspice on a sizing at one corner and holds the hand model's figures against it.

Each case gets its own run folder with three decks: an operating point, one point of the conversion
bench at 20 GHz RF, and an .ac run of the IF chain with the quad frozen in one switching state, driven by
a differential current at the cascode emitters k_p and k_n. The rendered netlist is used as it is, with
zero-volt probes, the freeze and the drive added in the run folder's copy only.
"""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, hand, netlist, spectrum

ROOT = Path(__file__).parent.parent
CONVERSION = ROOT / "benches" / "conversion.sp"

# Largest ratio between the hand model and ngspice, either way, for every figure
RATIO = 1.2

RF_GHZ = 20
FREEZE_VOLTS = 0.4

# Sweep of the frozen .ac in Hz, from where the IF chain is flat to past the highest LO
AC_START = 1e8
AC_STOP = 1e11
RUN_SECONDS = 900
FIGURES = (
    ("tail_current", "A"),
    ("bleed_current", "A"),
    ("load_current", "A"),
    ("follower_current", "A"),
    ("supply_current", "A"),
    ("transconductor_vce", "V"),
    ("quad_vce", "V"),
    ("cascode_vce", "V"),
    ("follower_vce", "V"),
    ("gain", ""),
    ("if_pole", "Hz"),
)


class AgreementError(RuntimeError):
    """A case or a run that can't be compared, with the reason."""


class RunFailed(AgreementError):
    """An ngspice run that exited with an error or printed one."""


@dataclass(frozen=True)
class Case:
    path: Path
    mixer: design.Mixer
    conditions: hand.Conditions


def read_case(path):
    """A sizing file with a [case] table naming its corner and, optionally, a temperature in C."""
    path = Path(path)
    mixer = hand.load(path)
    table = tomllib.loads(path.read_text()).get("case")
    if not isinstance(table, dict) or not isinstance(table.get("corner"), str):
        raise AgreementError(f"{path}: missing field case.corner")
    temperature = table.get("temperature")
    if temperature is not None and (isinstance(temperature, bool) or not isinstance(temperature, (int, float))):
        raise AgreementError(f"{path}: field case.temperature is {temperature!r}, not a number")
    return Case(path, mixer, hand.corner(table["corner"], temperature))


# Predictions

def predict(case):
    """The hand model's figures for a case, on the schematic, so with no wiring capacitance."""
    result = hand.estimate(case.mixer, case.conditions, RF_GHZ * 1e9, wiring=0.0)
    op = result.op
    return dict(
        tail_current=op.tail_current,
        bleed_current=op.bleed_current,
        load_current=op.load_current,
        follower_current=op.follower_current,
        supply_current=op.supply_current,
        transconductor_vce=op.transconductor.vce,
        quad_vce=op.quad.vce,
        cascode_vce=op.cascode.vce,
        follower_vce=op.follower.vce,
        gain=result.gain,
        if_pole=result.if_pole,
    )


# Decks

def inside(text, lines):
    """The netlist with lines added at the end of the mixer subcircuit."""
    if "\n.ends mixer" not in text:
        raise AgreementError("the rendered netlist has no .ends mixer line")
    return text.replace("\n.ends mixer", "\n" + "\n".join(lines) + "\n.ends mixer")


def probed(text):
    """The rendered netlist with current probes on RS1, RBL1, RL1 and RFE1."""
    swaps = [
        (r"^(xrs1(?:_1)?) s1 ", r"\1 s1_probe ", "vprobe_tail s1 s1_probe 0"),
        (r"^(xrbl1(?:_1)?) vcc ", r"\1 vcc_bleed ", "vprobe_bleed vcc vcc_bleed 0"),
        (r"^(xrl1(?:_1)?) vcc ", r"\1 vcc_load ", "vprobe_load vcc vcc_load 0"),
        (r"^(xrfe1(?:_1)?) if_p ", r"\1 if_p_bias ", "vprobe_follower if_p if_p_bias 0"),
    ]
    extra = []
    for pattern, replacement, probe in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise AgreementError(f"the rendered netlist has no single line for {probe.split()[0]}")
        extra.append(probe)
    return inside(text, extra)


def frozen(text):
    """The rendered netlist with the quad held in one state and 0.5 A of AC driven into k_p and out of k_n.

    The drive stands for the quad's differential collector current, so v(if_p) - v(if_n) reads the
    transimpedance of one side of the IF chain. lb_p stays at the LO divider's bias and lb_n goes
    FREEZE_VOLTS below it. Holding the two bases symmetrically about the divider would lift c1 by nearly
    half of FREEZE_VOLTS, so the bleed would take less current and the cascodes would carry more than at
    the operating point, whose 1/gm sets the pole at k."""
    for node in ("k_p", "k_n"):
        if not re.search(rf"^x\S+ (?:\S+ )*{node} ", text, flags=re.M):
            raise AgreementError(f"the rendered netlist has no instance on node {node}")
    for name in ("xrlo1", "xrlo2"):
        text, count = re.subn(rf"^({name}(?:_1)?) nl ", r"\1 nl_freeze ", text, flags=re.M)
        if count != 1:
            raise AgreementError(f"the rendered netlist has no single line for {name}")
    return inside(text, [
        f"vfreeze_common nl nl_freeze {FREEZE_VOLTS / 2:g}",
        f"vfreeze lb_p lb_n {FREEZE_VOLTS:g}",
        "idrivep gnd k_p dc 0 ac 0.5",
        "idriven k_n gnd dc 0 ac 0.5",
    ])


def libraries(conditions, models):
    return "\n".join([
        f".lib {models}/cornerHBT.lib hbt_{conditions.hbt}",
        f".lib {models}/cornerRES.lib res_{conditions.res}",
        f".lib {models}/cornerCAP.lib cap_{conditions.cap}",
        f".lib {models}/cornerMOShv.lib mos_{conditions.mos}",
    ])


def bench_deck(conditions, models, title, body):
    return "\n".join([
        title,
        libraries(conditions, models),
        ".include mixer.spice",
        f".temp {conditions.celsius:g}",
        f"vvcc vcc 0 {conditions.vdd:g}",
        "rrfp rf_p 0 25",
        "rrfn rf_n 0 25",
        "rlop lo_p 0 25",
        "rlon lo_n 0 25",
        "xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0 mixer",
        body,
        "cifp if_p 0 10f",
        "cifn if_n 0 10f",
        ".end",
        "",
    ])


def op_deck(conditions, models):
    body = "\n".join([
        ".control",
        "op",
        "print i(v.xdut.vprobe_tail)",
        "print i(v.xdut.vprobe_bleed)",
        "print i(v.xdut.vprobe_load)",
        "print -i(vvcc)",
        "print i(v.xdut.vprobe_follower)",
        "print v(xdut.e1)",
        "print v(xdut.c1)",
        "print v(xdut.k_p)",
        "print v(xdut.ld_p)",
        "print v(xdut.nf)",
        "print v(if_p)",
        ".endc",
    ])
    return bench_deck(conditions, models, "* Mixer operating point", body)


def ac_deck(conditions, models):
    body = "\n".join([
        ".control",
        f"ac dec 100 {AC_START:g} {AC_STOP:g}",
        "wrdata ifchain.txt v(if_p)-v(if_n)",
        ".endc",
    ])
    return bench_deck(conditions, models, "* Mixer IF chain with the quad frozen", body)


def inline(bench, text):
    """The bench's text with each .include other than the mixer's netlist replaced by the file it names."""
    def included(match):
        path = Path(bench).parent / match.group(1)
        if not path.is_file():
            raise AgreementError(f"{bench}: there is no file {match.group(1)} to include")
        return path.read_text().rstrip("\n")

    return re.sub(r"^\.include (?!\S*mixer\.spice$)(\S+)$", included, text, flags=re.M)


def project_deck(bench, conditions, models, replacements=(), header=None):
    """A project bench with the case's corner, supply and temperature, and any further line replacements.

    header, where given, takes the place of the bench's model lines in place of the corner's libraries
    and temperature. Every other include of the bench, such as the stimulus, is written into the deck, as
    signoff writes it, so that the deck runs in a folder of its own."""
    text = inline(bench, Path(bench).read_text())
    replacements = [
        (r"^\.lib cornerHBT\.lib \w+\n\.lib cornerRES\.lib \w+\n\.lib cornerCAP\.lib \w+\n\.lib cornerMOShv\.lib \w+$",
         header or libraries(conditions, models) + f"\n.temp {conditions.celsius:g}"),
        (r"^\.include \S+mixer\.spice$", ".include mixer.spice"),
        (r"^\.param vdd=\S+$", f".param vdd={conditions.vdd:g}"),
        *replacements,
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M)
        if count != 1:
            raise AgreementError(f"{bench}: no single line matches {pattern!r}")
    return text


def conversion_deck(conditions, models, rf_ghz=RF_GHZ):
    """The project's conversion bench at one RF point, with the case's corner, supply and temperature."""
    return project_deck(CONVERSION, conditions, models, [(r"^foreach rf .*$", f"foreach rf {rf_ghz}")])


# Runs

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AgreementError("PDK_ROOT is not set")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (base / "models" / "cornerHBT.lib").is_file():
        raise AgreementError(f"no ihp-sg13g2 models under {base}")
    return base


def run(folder, name, deck):
    """Run one deck in batch mode with one thread and return its output."""
    base = kit()
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        f"osdi {base}/osdi/psp103.osdi",
        f"osdi {base}/osdi/psp103_nqs.osdi",
        f"osdi {base}/osdi/r3_cmc.osdi",
        "",
    ]))
    (folder / f"{name}.sp").write_text(deck)
    return batch(folder, name)


def batch(folder, name, seconds=RUN_SECONDS):
    """Run name.sp in folder by ngspice in batch mode with one thread, keep its output in name.out, and
    return the printed output. A run that fails raises RunFailed, a missing ngspice or a hang AgreementError."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=seconds, env=dict(os.environ, OMP_NUM_THREADS="1"),
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise AgreementError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AgreementError(f"{folder / name}.sp ran past {seconds} s") from None
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("errors: 0", ""):
        raise RunFailed(f"{folder / name}.sp failed; see {name}.out")
    return done.stdout


def printed(output, name):
    """A value printed by ngspice as 'name = value', as print and .meas write it."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, flags=re.M)
    if len(found) != 1:
        raise AgreementError(f"ngspice printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise AgreementError(f"ngspice printed {name} = {found[0]}, not a number") from None
    if not math.isfinite(value):
        raise AgreementError(f"ngspice printed {name} = {found[0]}")
    return value


def read_ac(path):
    """Frequency and magnitude columns of a wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise AgreementError(f"{path}: holds a word that is not a number") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise AgreementError(f"{path}: not frequency, real and imaginary columns")
    return data[:, 0], np.hypot(data[:, 1], data[:, 2])


def simulate(case, folder):
    """ngspice's figures for a case, run in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit() / "models"
    text = netlist.render(case.path)
    conditions = case.conditions

    print(f"agreement: {case.path.name}: operating point", flush=True)
    (folder / "mixer.spice").write_text(probed(text))
    output = run(folder, "op", op_deck(conditions, models))
    e1, c1, k, ld, nf, pin = (printed(output, f"v({node})") for node in (
        "xdut.e1", "xdut.c1", "xdut.k_p", "xdut.ld_p", "xdut.nf", "if_p"))
    figures = dict(
        tail_current=printed(output, "i(v.xdut.vprobe_tail)"),
        bleed_current=printed(output, "i(v.xdut.vprobe_bleed)"),
        load_current=printed(output, "i(v.xdut.vprobe_load)"),
        follower_current=printed(output, "i(v.xdut.vprobe_follower)"),
        supply_current=printed(output, "-i(vvcc)"),
        transconductor_vce=c1 - e1,
        quad_vce=k - c1,
        cascode_vce=ld - k,
        follower_vce=nf - pin,
    )

    print(f"agreement: {case.path.name}: conversion at {RF_GHZ} GHz", flush=True)
    (folder / "mixer.spice").write_text(text)
    run(folder, "conversion", conversion_deck(conditions, models))
    try:
        gain_db = spectrum.conversion_point(spectrum.read_wave(folder / f"conversion_{RF_GHZ}.txt"), RF_GHZ)[0]
    except spectrum.SpectrumError as error:
        raise AgreementError(f"{case.path.name}: {error}") from None
    figures["gain"] = 10 ** (gain_db / 20)

    print(f"agreement: {case.path.name}: IF chain with the quad frozen", flush=True)
    figures["if_pole"] = frozen_pole(folder, text, conditions)
    return figures


def frozen_response(folder, text, conditions):
    """Frequency and magnitude in ohm of the IF chain's transimpedance, by .ac with the quad frozen."""
    folder = Path(folder)
    (folder / "mixer.spice").write_text(frozen(text))
    run(folder, "ifchain", ac_deck(conditions, kit() / "models"))
    frequency, magnitude = read_ac(folder / "ifchain.txt")
    if not np.all(magnitude > 0):
        raise AgreementError(f"{folder}: the IF chain's transimpedance reaches zero")
    return frequency, magnitude


def frozen_pole(folder, text, conditions):
    """The -3 dB corner in Hz of the IF chain against its value at the sweep's first, lowest, frequency."""
    frequency, magnitude = frozen_response(folder, text, conditions)
    try:
        return spectrum.corner_frequency(frequency, 20 * np.log10(magnitude), 3.0)
    except spectrum.SpectrumError as error:
        raise AgreementError(f"{folder}: IF chain: {error}") from None


def transimpedance_at(frequency, magnitude, points):
    """The swept transimpedance at each of points in Hz, interpolated on log axes inside the sweep."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if np.any(points < frequency[0]) or np.any(points > frequency[-1]):
        raise AgreementError(f"a point of {points / 1e9} GHz lies outside the .ac sweep")
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(magnitude)))


# Comparison

@dataclass(frozen=True)
class Row:
    name: str
    hand: float
    simulated: float

    @property
    def ratio(self):
        return self.hand / self.simulated

    def holds(self, limit=RATIO):
        return 1 / limit <= self.ratio <= limit


def compare(predicted, simulated):
    """Rows of hand against ngspice, in the order of FIGURES. A missing, non-finite or non-positive figure fails."""
    rows = []
    for name, _ in FIGURES:
        for source, table in (("hand model", predicted), ("ngspice", simulated)):
            value = table.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise AgreementError(f"the {source} gave no figure {name}")
            if not math.isfinite(value) or value <= 0:
                raise AgreementError(f"the {source} gave {name} = {value}, which can't be compared as a ratio")
        rows.append(Row(name, float(predicted[name]), float(simulated[name])))
    return rows


def table(case, rows):
    lines = [f"agreement: {case.path.name} at {case.conditions.name}"]
    for row in rows:
        unit = dict(FIGURES)[row.name]
        verdict = "ok" if row.holds() else "DISAGREES"
        lines.append(f"  {row.name:<20} hand {row.hand:11.4g} {unit:<2} ngspice {row.simulated:11.4g} {unit:<2}"
                     f" ratio {row.ratio:6.3f}  {verdict}")
    return lines


def run_cases(cases, folder, workers=None):
    """Simulate and compare every case, spread over the cores, each in its own folder under folder."""
    workers = workers or max(1, min(len(cases), len(os.sched_getaffinity(0))))

    def one(case):
        return case, compare(predict(case), simulate(case, Path(folder) / case.path.stem))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, cases))
