# Bench figures against second simulations

"""Runs the compression, IF bandwidth and leakage benches on the schematic and holds each figure against
a second simulation or a hand formula.

The benches run as signoff runs them, with the case's corner written into a copy of the deck. The second
simulations are a sweep of separate decks measured by ngspice's .four and .meas, an .ac run of the IF
chain with the quad frozen in one switching state, and the hand model.
"""

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import agreement, hand, netlist, spectrum
from .agreement import AgreementError

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"

# Largest differences that each comparison allows
FOUR_P1DB_DB = 0.2
HAND_P1DB_DB = 1.5
VCE_VOLTS = 0.005
POLE_RATIO = 1.15
MULTI_TONE_DB = 0.03
LEAKAGE_DB = 2.0


@dataclass(frozen=True)
class Check:
    """One figure of a bench against its second source."""

    name: str
    bench: float
    second: float
    source: str
    allowed: float
    ratio: bool = False

    @property
    def difference(self):
        return self.bench / self.second if self.ratio else self.bench - self.second

    def holds(self):
        if self.ratio:
            return 1 / self.allowed <= self.difference <= self.allowed
        return abs(self.difference) <= self.allowed

    def line(self):
        kind = f"ratio {self.difference:.3f}, at most {self.allowed:g}" if self.ratio else \
            f"apart {abs(self.difference):.3g}, at most {self.allowed:g}"
        verdict = "ok" if self.holds() else "DISAGREES"
        return f"  {self.name:<26} bench {self.bench:10.5g}  {self.source} {self.second:10.5g}  {kind}  {verdict}"


def prepare(folder, sizing, text=None):
    """A run folder holding the rendered netlist of a sizing, or the given netlist text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mixer.spice").write_text(netlist.render(sizing) if text is None else text)
    return folder


def models():
    return agreement.kit() / "models"


def measured(action, *arguments):
    try:
        return action(*arguments)
    except spectrum.SpectrumError as error:
        raise AgreementError(str(error)) from None


# Compression

def four_deck(conditions, power):
    """One step of the compression sweep as a batch deck measured by .four and .meas in place of its control block."""
    text = agreement.project_deck(BENCHES / "compression.sp", conditions, models(), [
        (r"^\.control$(?:.|\n)*^\.endc$", ""),
        (r"^\.param rf_emf=\S+ ", f".param rf_emf={0.02 * 10 ** ((power + 30) / 20):.9g} "),
    ])
    window = "from=0.5n to=1.5n"
    measures = [f".meas tran vce_{name.lower()} max par('{collector}-{emitter}') {window}"
                for name, collector, emitter in spectrum.DEVICES]
    lines = [
        "* One step of the compression sweep, measured by .four",
        ".options nfreqs=11 fourgridsize=1333",
        ".tran 0.25p 1.5n 0 0.25p",
        ".four 3e9 v(if_p,if_n) v(rf_p,rf_n)",
        *measures,
        ".end",
    ]
    return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n")


def fourier(output, vector):
    """Harmonic magnitudes {frequency in Hz: magnitude} of one vector in ngspice's .four printout."""
    match = re.search(rf"^Fourier analysis for {re.escape(vector)}:\s*$((?:.|\n)*?)(?=^Fourier analysis|\Z)",
                      output, flags=re.M)
    if not match:
        raise AgreementError(f"ngspice printed no Fourier analysis for {vector}")
    rows = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", match.group(1), flags=re.M)
    try:
        table = {float(frequency): float(magnitude) for frequency, magnitude in rows}
    except ValueError:
        raise AgreementError(f"the Fourier analysis for {vector} holds a word that is not a number") from None
    if not table:
        raise AgreementError(f"the Fourier analysis for {vector} has no harmonics")
    return table


def four_step(folder, sizing, conditions, power):
    """Gain in dB and the largest VCE of one sweep step, by .four and .meas, in a run folder of its own."""
    folder = prepare(Path(folder) / f"step_{power}", sizing)
    output = agreement.run(folder, "four", four_deck(conditions, power))
    intermediate = fourier(output, "v(if_p,if_n)").get(3e9)
    radio = fourier(output, "v(rf_p,rf_n)").get(spectrum.COMPRESSION_RF_GHZ * 1e9)
    if not intermediate or not radio:
        raise AgreementError(f"the .four printout of {power} dBm lacks the IF or the RF harmonic")
    vce = max(agreement.printed(output, f"vce_{name.lower()}") for name, _, _ in spectrum.DEVICES)
    return 20 * math.log10(intermediate / radio), vce


def compression(folder, sizing, conditions):
    """The compression bench, its .four sweep over the same powers, and the hand estimate."""
    bench_folder = prepare(Path(folder) / "bench", sizing)
    print(f"crosscheck: compression bench at {conditions.name}", flush=True)
    agreement.run(bench_folder, "compression", agreement.project_deck(BENCHES / "compression.sp", conditions,
                                                                      models()))
    point, vce = measured(spectrum.compression, bench_folder)
    if point is None:
        raise AgreementError("the compression bench found no 1 dB point, so there is nothing to compare")
    powers, _, _, last = measured(spectrum.compression_sweep, bench_folder)

    print(f"crosscheck: .four sweep of {len(powers)} steps", flush=True)
    workers = max(1, min(len(powers), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        steps = list(pool.map(lambda power: four_step(Path(folder) / "four", sizing, conditions, power), powers))
    gains = [gain for gain, _ in steps]
    four_point = measured(spectrum.first_drop, powers, gains, spectrum.COMPRESSION, False)
    if four_point is None:
        raise AgreementError("the .four sweep found no 1 dB point over the bench's powers")

    estimate = hand.compression(hand.load(sizing), conditions)
    return [
        Check("ip1db_dbm against .four", point, four_point, ".four", FOUR_P1DB_DB),
        Check("ip1db_dbm against hand", point, estimate.ip1db_dbm, "hand ", HAND_P1DB_DB),
        Check("vce_max_v against .meas", vce, steps[powers.index(last)][1], ".meas", VCE_VOLTS),
    ]


# IF bandwidth

def if_bandwidth(folder, sizing, conditions, parts=3):
    """The IF bandwidth bench, its groups split into parts that run side by side, against the frozen .ac pole."""
    folder = Path(folder)
    groups = [str(number) for number in range(1, len(spectrum.IF_GROUPS) + 1)]
    chunks = [groups[start::parts] for start in range(parts)]
    print(f"crosscheck: IF bandwidth bench at {conditions.name} in {parts} parts", flush=True)

    def part(index):
        part_folder = prepare(folder / f"part{index}", sizing)
        deck = agreement.project_deck(BENCHES / "ifbw.sp", conditions, models(),
                                      [(r"^foreach group .*$", "foreach group " + " ".join(chunks[index]))])
        agreement.run(part_folder, "ifbw", deck)
        return part_folder

    with ThreadPoolExecutor(max_workers=parts) as pool:
        folders = list(pool.map(part, range(parts)))
    merged = folder / "bench"
    merged.mkdir(exist_ok=True)
    for part_folder in folders:
        for path in part_folder.glob("ifbw_*.txt"):
            shutil.copy(path, merged / path.name)
    corner, floor = measured(spectrum.if_bandwidth, merged)
    if floor:
        raise AgreementError("the IF bandwidth bench printed its floor, so there is no corner to compare")

    print(f"crosscheck: IF chain .ac with the quad frozen at {conditions.name}", flush=True)
    ac_folder = folder / "ac"
    ac_folder.mkdir(exist_ok=True)
    pole = agreement.frozen_pole(ac_folder, netlist.render(sizing), conditions)
    return [Check("if_bw_ghz against .ac", corner, pole / 1e9, ".ac  ", POLE_RATIO, ratio=True)]



def tone_groups(folder, sizing, conditions, groups, name):
    """Gains in dB of the IF bandwidth bench run on these groups of IF points in place of its own, as
    {IF in GHz: gain}."""
    folder = prepare(Path(folder) / name, sizing)
    first = 100
    lines = [f"compose group{first + index} values " + " ".join(f"{point:g}" for point in group)
             for index, group in enumerate(groups)]
    numbers = " ".join(str(first + index) for index in range(len(groups)))
    deck = agreement.project_deck(BENCHES / "ifbw.sp", conditions, models(),
                                  [(r"^foreach group .*$", "\n".join(lines) + f"\nforeach group {numbers}")])
    agreement.run(folder, "ifbw", deck)
    gains = {}
    for index, group in enumerate(groups):
        wave = measured(spectrum.read_wave, folder / f"ifbw_group{first + index}.txt")
        gains.update(measured(spectrum.group_gains, wave, group))
    return gains


def multi_tone(folder, sizing, conditions, group, points):
    """The gain at some IF points of one multi-tone group against single-tone runs of the same deck."""
    print(f"crosscheck: IF group {group} at {conditions.name} against single tones at {points}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        together = pool.submit(tone_groups, folder, sizing, conditions, [group], "group")
        alone = pool.submit(tone_groups, folder, sizing, conditions, [(point,) for point in points], "single")
        together, alone = together.result(), alone.result()
    return [Check(f"gain at IF {point:g} GHz", together[point], alone[point], "alone", MULTI_TONE_DB)
            for point in points]


# Leakage

def planted(text, imbalance):
    """The rendered netlist with a DC current of imbalance amperes drawn from c1 to gnd."""
    return agreement.inside(text, [f"iplant c1 gnd dc {imbalance:.6g}"])


def leakage(folder, sizing, conditions, imbalance):
    """The leakage bench with a planted imbalance against (4/pi) x imbalance x |Z_IF(f_LO)| over the IF tone.

    Z_IF is the transimpedance from the quad's collector current to the IF pins, read at each LO frequency
    from the frozen .ac of the unplanted netlist."""
    folder = Path(folder)
    bench_folder = prepare(folder / "bench", sizing, planted(netlist.render(sizing), imbalance))
    print(f"crosscheck: leakage bench at {conditions.name} with {imbalance * 1e6:g} uA planted at c1", flush=True)
    agreement.run(bench_folder, "leakage", agreement.project_deck(BENCHES / "leakage.sp", conditions, models()))

    print(f"crosscheck: IF chain .ac with the quad frozen at {conditions.name}", flush=True)
    ac_folder = folder / "ac"
    ac_folder.mkdir(parents=True, exist_ok=True)
    frequency, magnitude = agreement.frozen_response(ac_folder, netlist.render(sizing), conditions)
    checks = []
    for rf_ghz in spectrum.PLANS["leakage"].rf_ghz:
        lo_ghz = rf_ghz + spectrum.IF_GHZ
        wave = measured(spectrum.read_wave, bench_folder / f"leakage_{rf_ghz}.txt")
        found, _ = measured(spectrum.leakage_point, wave, rf_ghz)
        intermediate, _ = measured(spectrum.pin_differences, wave, spectrum.WINDOW, spectrum.STEP,
                                   spectrum.LEAKAGE_SETTLE)
        if_tone = abs(measured(spectrum.tone, intermediate, spectrum.IF_GHZ * 1e9))
        impedance = agreement.transimpedance_at(frequency, magnitude, lo_ghz * 1e9)[0]
        expected = hand.imbalance_leakage(impedance, imbalance, if_tone)
        checks.append(Check(f"lo_leakage_dbc at LO {lo_ghz} GHz", found, expected, "formula", LEAKAGE_DB))
    return checks
