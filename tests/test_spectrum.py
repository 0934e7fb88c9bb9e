# Spectrum measurement tests

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from pewit import spectrum

CASES = __import__("pathlib").Path(__file__).parent / "cases"
TIME = np.arange(8001) * spectrum.STEP


def write_wave(path, columns, time=TIME):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def mixer_wave(rf_ghz, if_amplitude=0.2, rf_amplitude=0.01, feed_amplitude=0.0, current=2e-3):
    """Pins of an ideal mixer: a differential IF tone, the RF tone and some RF at the IF pins."""
    intermediate = if_amplitude * np.cos(2 * np.pi * 3e9 * TIME + 0.4)
    feed = feed_amplitude * np.cos(2 * np.pi * rf_ghz * 1e9 * TIME)
    radio = rf_amplitude * np.cos(2 * np.pi * rf_ghz * 1e9 * TIME - 1.1)
    return {
        "v(if_p)": 2.7 + (intermediate + feed) / 2,
        "v(if_n)": 2.7 - (intermediate + feed) / 2,
        "v(rf_p)": radio / 2,
        "v(rf_n)": -radio / 2,
        "i(vvcc)": np.full_like(TIME, -current),
    }


# Sine of known amplitude

def test_tone_gives_amplitude_and_phase():
    print("reading a 0.3 V cosine at 3 GHz with a phase of 0.7 rad")
    wave = spectrum.window({"time": TIME, "v": 0.3 * np.cos(2 * np.pi * 3e9 * TIME + 0.7)})
    found = spectrum.tone(wave["v"], 3e9)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-9)


def test_conversion_point_gain_and_feedthrough(tmp_path):
    print("checking the gain of an ideal 0.2 V over 0.01 V mixer")
    wave = spectrum.read_wave(write_wave(tmp_path / "conversion_20.txt", mixer_wave(20, feed_amplitude=0.002)))
    gain, feedthrough = spectrum.conversion_point(wave, 20)
    assert gain == pytest.approx(20 * math.log10(20), abs=1e-6)
    assert feedthrough == pytest.approx(20 * math.log10(0.01), abs=1e-6)


def test_supply_current_sense(tmp_path):
    print("checking that a source current of -2 mA reads as 2 mA drawn")
    wave = spectrum.read_wave(write_wave(tmp_path / "supply_30.txt", mixer_wave(30, current=2e-3)))
    assert spectrum.supply_current(wave) == pytest.approx(2.0, rel=1e-9)


def test_measure_prints_every_conversion_point(tmp_path):
    print("measuring a folder with all seven conversion points")
    for rf in spectrum.PLANS["conversion"].rf_ghz:
        write_wave(tmp_path / f"conversion_{rf}.txt", mixer_wave(rf))
    figures = spectrum.measure("conversion", tmp_path)
    assert [name for name, _ in figures].count("gain_db") == 7
    assert all(value == pytest.approx(26.0206, abs=1e-3) for name, value in figures if name == "gain_db")


# Tone just past a bin

def test_tone_on_a_bin_within_rounding():
    samples = np.cos(2 * np.pi * 23e9 * TIME[:4000])
    assert abs(spectrum.tone(samples, 23e9 * (1 + 1e-12))) == pytest.approx(1.0, rel=1e-9)


def test_tone_just_past_a_bin_is_refused():
    print("asking for 3.001 GHz in a 1 ns window, which is not a bin")
    samples = np.cos(2 * np.pi * 3e9 * TIME[:4000])
    with pytest.raises(spectrum.SpectrumError, match="not on a bin"):
        spectrum.tone(samples, 3.001e9)


def test_window_one_step_short_is_refused():
    short = TIME[:-2]
    with pytest.raises(spectrum.SpectrumError, match="ends at"):
        spectrum.window({"time": short, "v": np.zeros_like(short)})


def test_uneven_steps_are_refused():
    uneven = TIME.copy()
    uneven[5000] += spectrum.STEP / 3
    with pytest.raises(spectrum.SpectrumError, match="evenly sampled"):
        spectrum.window({"time": uneven, "v": np.zeros_like(uneven)})


# Missing and garbled waveforms

def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no such waveform file"):
        spectrum.read_wave(tmp_path / "conversion_20.txt")


def test_missing_point_fails_the_bench(tmp_path, capsys, monkeypatch):
    print("leaving out the 44 GHz point of the conversion bench")
    for rf in spectrum.PLANS["conversion"].rf_ghz[:-1]:
        write_wave(tmp_path / f"conversion_{rf}.txt", mixer_wave(rf))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["conversion"]) == 1
    assert "gain_db" not in capsys.readouterr().out


def test_garbled_number_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(spectrum.SpectrumError, match="line 101"):
        spectrum.read_wave(path)


def test_cut_line_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(spectrum.SpectrumError, match="columns"):
        spectrum.read_wave(path)


def test_headerless_file_fails(tmp_path):
    path = write_wave(tmp_path / "supply_30.txt", mixer_wave(30))
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(spectrum.SpectrumError, match="header"):
        spectrum.read_wave(path)


def test_missing_vector_fails(tmp_path):
    columns = mixer_wave(30)
    del columns["v(if_n)"]
    wave = spectrum.read_wave(write_wave(tmp_path / "conversion_30.txt", columns))
    with pytest.raises(spectrum.SpectrumError, match="v\\(if_n\\)"):
        spectrum.conversion_point(wave, 30)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no bench"):
        spectrum.measure("nokit", tmp_path)


# Agreement with ngspice fourier

def fourier_table(text):
    """{harmonic frequency in Hz: (magnitude, phase in degrees)} from ngspice's fourier printout."""
    rows = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$", text)
    return {float(frequency): (float(magnitude), float(phase)) for frequency, magnitude, phase in rows}


def test_agrees_with_ngspice_fourier(tmp_path):
    print("running tests/cases/fourier_check.sp in ngspice")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "fourier_check.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "fourier_check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    table = fourier_table(done.stdout)
    wave = spectrum.window(spectrum.read_wave(tmp_path / "fourier_check.txt"))
    for frequency in (3e9, 6e9, 17e9, 20e9, 23e9):
        magnitude, phase = table[frequency]
        found = spectrum.tone(wave["v(out)"], frequency)
        print(f"{frequency / 1e9:g} GHz: fourier {magnitude:.6g} V at {phase:.2f} deg, spectrum {abs(found):.6g} V")
        assert abs(found) == pytest.approx(magnitude, rel=0.01)
        # ngspice gives the phase of a sine, and tone that of a cosine.
        turned = (math.degrees(np.angle(found)) + 90 - phase + 180) % 360 - 180
        assert abs(turned) < 1.0
