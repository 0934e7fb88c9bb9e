# Bench spectra

import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE = 0.5e-9
LEAKAGE_SETTLE = 1e-9
WINDOW = 1e-9
IF_SWEEP_WINDOW = 2e-9
STEP = 0.5e-12
IF_GHZ = 3
COHERENCE = 1e-6

# Compression sweep in dBm of available RF power, and its 1 dB drop. The sweep strides 4 dB while the gain
# is less than 0.25 dB down, 2 dB while it is less than 0.5 dB down, then 1 dB, on the 1 dB grid from -30 dBm.
COMPRESSION_RF_GHZ = 30
COMPRESSION_STEP = 0.25e-12
FIRST_POWER = -30
LAST_POWER = -5
STRIDES = ((0.25, 4), (0.5, 2), (math.inf, 1))
COMPRESSION = 1.0

# IF sweep in GHz with the LO fixed, and its -3 dB drop from the first point. Each group of IF points runs
# as one transient with one RF tone for each.
SWEEP_LO_GHZ = 47
IF_GROUPS = (
    (1, 4, 6.5, 18, 27),
    (2, 9, 9.5, 14, 22),
    (3, 8.5, 10, 15, 24),
    (5.5, 7.5, 12, 16),
    (7, 8, 11, 13),
    (5, 6, 20),
)
IF_POINTS = tuple(sorted(point for group in IF_GROUPS for point in group))
BANDWIDTH_DROP = 3.0
PRODUCT_ORDER = 3

# Collector and emitter vectors of each npn13G2 group, as the compression bench writes them
DEVICES = (
    ("Q1", "v(xdut.c1)", "v(xdut.e1)"),
    ("Q2", "v(xdut.c2)", "v(xdut.e2)"),
    ("Q3", "v(xdut.k_p)", "v(xdut.c1)"),
    ("Q4", "v(xdut.k_n)", "v(xdut.c1)"),
    ("Q5", "v(xdut.k_n)", "v(xdut.c2)"),
    ("Q6", "v(xdut.k_p)", "v(xdut.c2)"),
    ("Q7", "v(xdut.ld_p)", "v(xdut.k_p)"),
    ("Q8", "v(xdut.ld_n)", "v(xdut.k_n)"),
    ("Q9", "v(xdut.nf)", "v(if_p)"),
    ("Q10", "v(xdut.nf)", "v(if_n)"),
)


class SpectrumError(RuntimeError):
    """A waveform that can't be measured, with the reason."""


@dataclass(frozen=True)
class Plan:
    """The points of one bench: the RF frequency of each waveform file, in GHz."""

    files: str
    rf_ghz: tuple


PLANS = {
    "conversion": Plan("conversion_{rf}.txt", (20, 24, 28, 32, 36, 40, 44)),
    "supply": Plan("supply_{rf}.txt", (30,)),
    "leakage": Plan("leakage_{rf}.txt", (20, 32, 44)),
}
BENCHES = (*PLANS, "compression", "ifbw")


def read_wave(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SpectrumError(f"{path}: the first line is not a header that starts with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SpectrumError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpectrumError(f"{path}: line {number} holds a word that is not a number") from None
    if not rows:
        raise SpectrumError(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: a sample is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def window(wave, start=SETTLE, length=WINDOW, step=STEP):
    """The columns over [start, start + length), which must be evenly sampled at step."""
    time = wave["time"]
    count = int(round(length / step))
    first = int(np.searchsorted(time, start - step / 2))
    if first + count > len(time):
        raise SpectrumError(f"the waveform ends at {time[-1]:.4g} s, before the window ends at {start + length:.4g} s")
    taken = time[first:first + count]
    if abs(taken[0] - start) > step * 1e-3 or np.max(np.abs(np.diff(taken) - step)) > step * 1e-3:
        raise SpectrumError("the window is not evenly sampled at the bench's step; linearize the waveform first")
    return {name: values[first:first + count] for name, values in wave.items()}


def tone(samples, frequency, step=STEP):
    """Complex peak amplitude of a tone that falls on an FFT bin, as A cos(w t + phase) gives A e^(j phase)."""
    count = len(samples)
    place = frequency * count * step
    bin_index = int(round(place))
    if abs(place - bin_index) > COHERENCE or not 0 < bin_index < count / 2:
        raise SpectrumError(f"{frequency:.6g} Hz is not on a bin of a {count * step:.4g} s window")
    return 2 * np.fft.rfft(samples)[bin_index] / count


def decibels(ratio):
    if not ratio > 0:
        raise SpectrumError("a tone has no amplitude, so its level in dB is undefined")
    return 20 * math.log10(ratio)


def difference(wave, positive, negative):
    for name in (positive, negative):
        if name not in wave:
            raise SpectrumError(f"the waveform has no vector {name}")
    return wave[positive] - wave[negative]


def pin_differences(wave, length=WINDOW, step=STEP, start=SETTLE):
    """Differential IF and RF pin voltages over the window."""
    taken = window(wave, start, length, step)
    return difference(taken, "v(if_p)", "v(if_n)"), difference(taken, "v(rf_p)", "v(rf_n)")


def conversion_point(wave, rf_ghz, if_ghz=IF_GHZ, length=WINDOW, step=STEP):
    """Gain in dB and RF feedthrough in dBc at one RF point."""
    intermediate, radio = pin_differences(wave, length, step)
    output = abs(tone(intermediate, if_ghz * 1e9, step))
    gain = decibels(output / abs(tone(radio, rf_ghz * 1e9, step)))
    feedthrough = decibels(abs(tone(intermediate, rf_ghz * 1e9, step)) / output)
    return gain, feedthrough


def group_gains(wave, if_ghz, lo_ghz=SWEEP_LO_GHZ):
    """Gain in dB at each IF of one multi-tone run, each RF tone one IF below the LO, as {IF in GHz: gain}."""
    intermediate, radio = pin_differences(wave, IF_SWEEP_WINDOW)
    return {point: decibels(abs(tone(intermediate, point * 1e9)) / abs(tone(radio, (lo_ghz - point) * 1e9)))
            for point in if_ghz}


def collisions(if_ghz, lo_ghz=SWEEP_LO_GHZ, order=PRODUCT_ORDER):
    """The products of two to order RF tones, each tone one IF below the LO, that land on a measured IF or
    on the LO, as (product, where it lands) pairs.

    A product at p lands on the IF a at the IF pins if p = a, or through the LO if p = LO - a or LO + a.
    LO - a is also the RF tone of a at the RF pins. A product at p = LO lands on the LO."""
    radios = [lo_ghz - point for point in if_ghz]
    targets = {}
    for point in if_ghz:
        for place, words in ((point, "directly"), (lo_ghz - point, "through the LO"), (lo_ghz + point, "through the LO")):
            targets[round(place, 6)] = f"the IF {point:g} GHz {words}"
    targets[round(lo_ghz, 6)] = "the LO"
    found = set()
    for count in range(2, order + 1):
        for chosen in itertools.combinations_with_replacement(range(len(radios)), count):
            for signs in itertools.product((1, -1), repeat=count):
                weights = {}
                for index, sign in zip(chosen, signs):
                    weights[index] = weights.get(index, 0) + sign
                weights = {index: weight for index, weight in weights.items() if weight}
                product = round(sum(weight * radios[index] for index, weight in weights.items()), 6)

                # Skip the tones themselves and the negative image of each product
                if product <= 0 or (len(weights) == 1 and abs(next(iter(weights.values()))) == 1):
                    continue
                if product in targets:
                    name = " ".join(f"{weight:+d} x {radios[index]:g}" for index, weight in sorted(weights.items()))
                    found.add((f"{name} GHz", targets[product]))
    return sorted(found)


def leakage_point(wave, rf_ghz):
    """LO leakage and RF feedthrough at the IF pins in dBc of the IF tone, with the LO one IF above the RF."""
    intermediate, _ = pin_differences(wave, start=LEAKAGE_SETTLE)
    output = abs(tone(intermediate, IF_GHZ * 1e9))
    leakage = decibels(abs(tone(intermediate, (rf_ghz + IF_GHZ) * 1e9)) / output)
    feedthrough = decibels(abs(tone(intermediate, rf_ghz * 1e9)) / output)
    return leakage, feedthrough


def first_drop(position, level_db, drop, logarithmic=True):
    """The first position at which a level falls drop dB below its first value, or None if it never does.

    The position is interpolated between the two points that straddle the drop, on a log axis or a
    linear one."""
    position = np.asarray(position, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if position.ndim != 1 or position.shape != level_db.shape or len(position) < 2:
        raise SpectrumError("a drop needs two columns of the same length, at least two points long")
    if not np.all(np.isfinite(position)) or not np.all(np.isfinite(level_db)):
        raise SpectrumError("a drop needs finite positions and levels")
    if np.any(np.diff(position) <= 0) or (logarithmic and np.any(position <= 0)):
        raise SpectrumError("a drop needs its positions in rising order, and positive on a log axis")
    target = level_db[0] - drop
    below = np.nonzero(level_db <= target)[0]
    if len(below) == 0:
        return None
    after = below[0]
    before = after - 1
    share = (level_db[before] - target) / (level_db[before] - level_db[after])
    if logarithmic:
        return float(position[before] * (position[after] / position[before]) ** share)
    return float(position[before] + share * (position[after] - position[before]))


def corner_frequency(frequency, level_db, drop):
    """The first frequency at which a level falls drop dB below its first value, interpolated on a log axis."""
    found = first_drop(frequency, level_db, drop)
    if found is None:
        raise SpectrumError(f"the level does not fall {drop:g} dB by {np.max(frequency):.4g} Hz")
    return found


def largest_vce(wave, step=COMPRESSION_STEP):
    """The largest collector-emitter voltage of any npn13G2 over the window, and the device that has it."""
    taken = window(wave, step=step)
    found = [(float(np.max(difference(taken, collector, emitter))), name) for name, collector, emitter in DEVICES]
    return max(found)


def supply_current(wave):
    """Mean current drawn from vcc over the window, in mA."""
    taken = window(wave)
    if "i(vvcc)" not in taken:
        raise SpectrumError("the waveform has no vector i(vvcc)")
    return -float(np.mean(taken["i(vvcc)"])) * 1e3


def stride(drop):
    """The compression sweep's next step in dB after a point whose gain is drop dB down."""
    return next(step for below, step in STRIDES if drop < below)


def compression_sweep(folder):
    """The powers and gains of the compression sweep, walked as the deck walks them, and the wave of the
    first power whose gain is 1 dB or more down, or of the last power if none is.

    After a stride of more than 1 dB that lands 1 dB or more down, the deck goes back to 1 dB past the
    last point that was not, so the two powers that straddle the 1 dB drop are always 1 dB apart."""
    gains = {}
    power, step, below = FIRST_POWER, None, None
    while True:
        path = Path(folder) / f"compression_{power}.txt"
        print(f"spectrum: reading {path.name}", file=sys.stderr)
        wave = read_wave(path)
        gains[power] = conversion_point(wave, COMPRESSION_RF_GHZ, step=COMPRESSION_STEP)[0]
        drop = gains[FIRST_POWER] - gains[power]
        if drop >= COMPRESSION and step == 1:
            break
        if drop >= COMPRESSION:
            power, step = below + 1, 1
            continue
        if power >= LAST_POWER:
            break
        below, step = power, min(step or math.inf, stride(drop))
        power = min(power + step, LAST_POWER)
    powers = sorted(gains)
    return powers, [gains[point] for point in powers], wave, power


def compression(folder):
    """Input P1dB in dBm, or None if the gain never fell 1 dB, and the largest VCE at the largest drive.

    The largest drive is the first power whose gain is 1 dB or more down, or -5 dBm if none is."""
    powers, gains, wave, last = compression_sweep(folder)
    point = first_drop(powers, gains, COMPRESSION, logarithmic=False)
    if point is None:
        print(f"spectrum: the gain fell {gains[0] - gains[-1]:.3g} dB by {powers[-1]} dBm, less than "
              f"{COMPRESSION:g} dB, so no ip1db_dbm is printed", file=sys.stderr)
    vce, device = largest_vce(wave)
    print(f"spectrum: the largest VCE at {last} dBm is on {device}", file=sys.stderr)
    return point, vce


def if_bandwidth(folder):
    """The IF at which the gain first falls 3 dB below its value at the first IF point, in GHz, and
    whether that is only a floor because the sweep ended first."""
    gains = {}
    for number, group in enumerate(IF_GROUPS, start=1):
        path = Path(folder) / f"ifbw_group{number}.txt"
        print(f"spectrum: reading {path.name}", file=sys.stderr)
        gains.update(group_gains(read_wave(path), group))
    levels = [gains[point] for point in IF_POINTS]
    corner = first_drop(IF_POINTS, levels, BANDWIDTH_DROP)
    if corner is None:
        print(f"spectrum: the IF gain falls only {levels[0] - min(levels):.3g} dB by {IF_POINTS[-1]} GHz, so "
              f"if_bw_ghz = {IF_POINTS[-1]} is a floor, not a corner", file=sys.stderr)
        return float(IF_POINTS[-1]), True
    return corner, False


def measure(bench, folder):
    """The figures of one bench run as (name, value) pairs, in print order."""
    if bench not in BENCHES:
        raise SpectrumError(f"no bench {bench!r}; there are {', '.join(BENCHES)}")
    if bench == "compression":
        point, vce = compression(folder)
        return ([] if point is None else [("ip1db_dbm", point)]) + [("vce_max_v", vce)]
    if bench == "ifbw":
        return [("if_bw_ghz", if_bandwidth(folder)[0])]
    plan = PLANS[bench]
    figures = []
    for rf_ghz in plan.rf_ghz:
        path = Path(folder) / plan.files.format(rf=rf_ghz)
        print(f"spectrum: reading {path.name}", file=sys.stderr)
        wave = read_wave(path)
        if bench == "conversion":
            gain, feedthrough = conversion_point(wave, rf_ghz)
            figures += [("gain_db", gain), ("rf_feedthrough_dbc", feedthrough)]
        elif bench == "leakage":
            leakage, feedthrough = leakage_point(wave, rf_ghz)
            figures += [("lo_leakage_dbc", leakage), ("rf_feedthrough_dbc", feedthrough)]
        else:
            figures.append(("idd_ma", supply_current(wave)))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pewit.spectrum BENCH  (reads the run folder $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(argv[0], folder)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
