# ==============================================================================
# test_spectrum.py
# Tests of the SNDR measurement
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulsar import spectrum

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LENGTH = 4096
TONE = 383


def tone(amplitude, bin, length=LENGTH, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin * np.arange(length) / length + phase)


def test_known_spurs_give_exact_sndr():
    samples = 128 + tone(100, TONE) + tone(0.5, 2 * TONE, phase=1.1) + tone(0.2, 3 * TONE, phase=-0.7)
    figures = spectrum.measure(samples, TONE)
    expected = 10 * math.log10(100 ** 2 / (0.5 ** 2 + 0.2 ** 2))
    assert figures.sndr_db == pytest.approx(expected, abs=1e-6)
    assert figures.enob_bits == pytest.approx((expected - 1.76) / 6.02, abs=1e-6)
    assert figures.signal_dbfs == pytest.approx(20 * math.log10(100 / 128), abs=1e-6)


def test_white_noise_gives_its_sndr():
    length = 2 ** 16
    amplitude = 120.0
    sigma = amplitude / math.sqrt(2) / 10 ** (49 / 20)
    noise = np.random.default_rng(7).normal(0, sigma, length)
    figures = spectrum.measure(128 + tone(amplitude, 16 * TONE, length) + noise, 16 * TONE)
    assert figures.sndr_db == pytest.approx(49.0, abs=0.1)


def test_one_spur_gives_exact_sfdr():
    samples = tone(100, TONE) + tone(0.1, 3 * TONE, phase=2.0)
    assert spectrum.measure(samples, TONE).sfdr_db == pytest.approx(60.0, abs=1e-9)


def test_largest_spur_sets_sfdr():
    samples = tone(100, TONE) + tone(0.05, 2 * TONE) + tone(0.1, 5 * TONE) + tone(0.02, 7 * TONE)
    assert spectrum.measure(samples, TONE).sfdr_db == pytest.approx(60.0, abs=1e-9)


def test_tone_at_nyquist_counts_in_full():
    samples = tone(100, TONE, phase=0) + (-1.0) ** np.arange(LENGTH)
    assert spectrum.measure(samples, TONE).sndr_db == pytest.approx(10 * math.log10(5000), abs=1e-9)


def test_ideal_quantiser_near_theory():
    samples = np.floor(tone(128 * 10 ** (-0.5 / 20), TONE) + 128)
    figures = spectrum.measure(samples, TONE)
    assert figures.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.15)
    assert figures.signal_dbfs == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("signal_bin", [TONE - 1, TONE + 1, 2 * TONE])
def test_wrong_signal_bin_fails(signal_bin):
    with pytest.raises(spectrum.SpectrumError, match="not the signal bin"):
        spectrum.measure(tone(100, TONE) + tone(0.1, 2 * TONE), signal_bin)


def test_spur_above_signal_fails():
    with pytest.raises(spectrum.SpectrumError, match="largest bin is 766"):
        spectrum.measure(tone(1, TONE) + tone(2, 2 * TONE), TONE)


@pytest.mark.parametrize("signal_bin", [0, LENGTH // 2, LENGTH])
def test_signal_bin_out_of_range_fails(signal_bin):
    with pytest.raises(spectrum.SpectrumError, match="outside 1 to 2047"):
        spectrum.measure(tone(100, TONE), signal_bin)


@pytest.mark.parametrize("length", [4000, 4095, 4097, 2, 0])
def test_length_not_power_of_two_fails(length):
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.measure(tone(100, 1, length) if length else [], 1)


def test_pure_tone_fails():
    with pytest.raises(spectrum.SpectrumError, match="unbounded"):
        spectrum.measure([0.0, 1.0, 0.0, -1.0], 1)


def test_non_finite_sample_fails():
    samples = tone(100, TONE)
    samples[9] = math.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.measure(samples, TONE)


def test_plot_writes_png(tmp_path):
    path = tmp_path / "spectrum.png"
    figures = spectrum.plot(tone(100, TONE) + tone(0.1, 3 * TONE), TONE, path)
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert figures.sfdr_db == pytest.approx(60.0, abs=1e-9)


def test_command_prints_figures(tmp_path):
    png = tmp_path / "tone.png"
    run = subprocess.run(
        [sys.executable, "-m", "fulsar.spectrum", str(CASES / "record_sine_bin383.txt"), "--bin", "383", "--png", str(png)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(lines) == ["sndr_db", "sfdr_db", "enob_bits", "signal_dbfs"]
    assert float(lines["sndr_db"]) == pytest.approx(49.42, abs=0.15)
    assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("case, message", [
    ("record_truncated.txt", "cut short"),
    ("record_garbled.txt", "not an integer code"),
    ("record_ramp_known_dnl.txt", "power of two"),
    ("no_such_record.txt", "No such file"),
])
def test_command_fails_on_bad_record(case, message, capsys):
    assert spectrum.main([str(CASES / case), "--bin", "383"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_command_fails_on_wrong_bin(capsys):
    assert spectrum.main([str(CASES / "record_sine_bin383.txt"), "--bin", "384"]) == 1
    assert "not the signal bin 384" in capsys.readouterr().err
