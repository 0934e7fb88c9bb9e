# Bench spectra

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE = 1e-9
WINDOW = 1e-9
STEP = 0.25e-12
IF_GHZ = 3
COHERENCE = 1e-6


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
}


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


def conversion_point(wave, rf_ghz):
    """Gain in dB and RF feedthrough in dBc at one RF point."""
    taken = window(wave)
    intermediate = difference(taken, "v(if_p)", "v(if_n)")
    radio = difference(taken, "v(rf_p)", "v(rf_n)")
    output = abs(tone(intermediate, IF_GHZ * 1e9))
    gain = decibels(output / abs(tone(radio, rf_ghz * 1e9)))
    feedthrough = decibels(abs(tone(intermediate, rf_ghz * 1e9)) / output)
    return gain, feedthrough


def corner_frequency(frequency, level_db, drop):
    """The first frequency at which a level falls drop dB below its first value, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != level_db.shape or len(frequency) < 2:
        raise SpectrumError("a corner needs two columns of the same length, at least two points long")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(level_db)):
        raise SpectrumError("a corner needs finite frequencies and levels")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("a corner needs positive frequencies in rising order")
    target = level_db[0] - drop
    below = np.nonzero(level_db <= target)[0]
    if len(below) == 0:
        raise SpectrumError(f"the level does not fall {drop:g} dB by {frequency[-1]:.4g} Hz")
    after = below[0]
    before = after - 1
    share = (level_db[before] - target) / (level_db[before] - level_db[after])
    return float(frequency[before] * (frequency[after] / frequency[before]) ** share)


def supply_current(wave):
    """Mean current drawn from vcc over the window, in mA."""
    taken = window(wave)
    if "i(vvcc)" not in taken:
        raise SpectrumError("the waveform has no vector i(vvcc)")
    return -float(np.mean(taken["i(vvcc)"])) * 1e3


def measure(bench, folder):
    """The figures of one bench run as (name, value) pairs, in print order."""
    if bench not in PLANS:
        raise SpectrumError(f"no bench {bench!r}; there are {', '.join(PLANS)}")
    plan = PLANS[bench]
    figures = []
    for rf_ghz in plan.rf_ghz:
        path = Path(folder) / plan.files.format(rf=rf_ghz)
        print(f"spectrum: reading {path.name}", file=sys.stderr)
        wave = read_wave(path)
        if bench == "conversion":
            gain, feedthrough = conversion_point(wave, rf_ghz)
            figures += [("gain_db", gain), ("rf_feedthrough_dbc", feedthrough)]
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
