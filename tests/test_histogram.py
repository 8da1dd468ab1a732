# ==============================================================================
# test_histogram.py
# Tests of the code density measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fulsar import histogram

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CODES = 256


def transitions(widths=None):
    """Transition levels in LSB, code k entered at k - 128 unless a code's width is given."""
    sizes = np.ones(CODES - 2)
    for code, width in (widths or {}).items():
        sizes[code - 1] = width
    return -127 + np.concatenate(([0], np.cumsum(sizes)))


def ramp(levels, step=1e-3, noise=0.0):
    inputs = np.arange(levels[0] - 1.7, levels[-1] + 1.3, step)
    if noise:
        inputs = inputs + np.random.default_rng(11).normal(0, noise, inputs.size)
    return np.searchsorted(levels, inputs, side="right")


def swap_bits(codes, first, second):
    difference = ((codes >> first) ^ (codes >> second)) & 1
    return codes ^ (difference << first) ^ (difference << second)


def test_ideal_ramp_is_flat():
    result = histogram.measure(ramp(transitions()))
    assert result.dnl_lsb.size == CODES - 2
    assert result.dnl_max_lsb < 0.003
    assert result.inl_max_lsb < 0.003
    assert result.missing_codes == []


def test_known_dnl():
    result = histogram.measure(ramp(transitions({100: 1.25, 101: 0.75})))
    assert result.dnl_lsb[99] == pytest.approx(0.25, abs=0.003)
    assert result.dnl_lsb[100] == pytest.approx(-0.25, abs=0.003)
    assert np.max(np.abs(np.delete(result.dnl_lsb, [99, 100]))) < 0.003
    assert result.inl_lsb[99] == pytest.approx(0.25, abs=0.003)
    assert result.dnl_max_lsb == pytest.approx(0.25, abs=0.003)
    assert result.inl_max_lsb == pytest.approx(0.25, abs=0.003)


def test_end_point_inl_of_spread_widths():
    result = histogram.measure(ramp(transitions({40: 1.3, 41: 1.2, 42: 0.5, 200: 0.6, 201: 1.4})))
    assert result.dnl_lsb[[39, 40, 41, 199, 200]] == pytest.approx([0.3, 0.2, -0.5, -0.4, 0.4], abs=0.003)
    assert result.inl_lsb[[39, 40, 41, 199, 200]] == pytest.approx([0.3, 0.5, 0.0, -0.4, 0.0], abs=0.005)
    assert result.inl_lsb[-1] == pytest.approx(0.0, abs=1e-9)


def test_missing_code_is_a_result():
    result = histogram.measure(ramp(transitions({50: 0.0, 51: 2.0})))
    assert result.dnl_lsb[49] == -1
    assert result.dnl_lsb[50] == pytest.approx(1.0, abs=0.003)
    assert result.missing_codes == [50]


def test_noise_flicker_is_allowed():
    codes = ramp(transitions({100: 1.25, 101: 0.75}), noise=0.3)
    assert np.any(np.diff(codes) < 0)
    result = histogram.measure(codes)
    assert result.dnl_lsb[99] == pytest.approx(0.25, abs=0.02)


@pytest.mark.parametrize("bits", [(0, 1), (6, 7), (3, 5)])
def test_swapped_bits_fail(bits):
    with pytest.raises(histogram.HistogramError, match="out of order"):
        histogram.measure(swap_bits(ramp(transitions()), *bits))


def test_falling_ramp_fails():
    with pytest.raises(histogram.HistogramError, match="out of order"):
        histogram.measure(ramp(transitions())[::-1])


def test_short_record_fails():
    with pytest.raises(histogram.HistogramError, match="fewer than 100"):
        histogram.measure(ramp(transitions(), step=1 / 99))
    assert histogram.measure(ramp(transitions(), step=1 / 101)).dnl_max_lsb < 0.02


def test_empty_record_fails():
    with pytest.raises(histogram.HistogramError, match="empty"):
        histogram.measure(np.array([], dtype=int))


@pytest.mark.parametrize("end", [0, 255])
def test_ramp_short_of_an_end_fails(end):
    codes = ramp(transitions())
    with pytest.raises(histogram.HistogramError, match=f"code {end} has no hits"):
        histogram.measure(codes[codes != end])


@pytest.mark.parametrize("codes", [np.array([0, 1, 256]), np.array([-1, 0, 1]), np.array([0.0, 1.0, 255.0])])
def test_code_outside_range_fails(codes):
    with pytest.raises(histogram.HistogramError, match="not an integer from 0 to 255"):
        histogram.measure(codes)


def test_plot_overlays_records(tmp_path):
    path = tmp_path / "linearity.png"
    records = [ramp(transitions({code: 1.2, code + 1: 0.8})) for code in (30, 130)]
    results = histogram.plot(records, path, labels=["sample 0", "sample 1"])
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert [result.dnl_max_lsb for result in results] == pytest.approx([0.2, 0.2], abs=0.003)


def test_command_prints_figures(tmp_path):
    png = tmp_path / "ramp.png"
    run = subprocess.run(
        [sys.executable, "-m", "fulsar.histogram", str(CASES / "record_ramp_known_dnl.txt"), "--png", str(png)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["dnl_lsb = 0.25", "inl_lsb = 0.25"]
    assert png.read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("case, message", [
    ("record_truncated.txt", "cut short"),
    ("record_garbled.txt", "not an integer code"),
    ("record_sine_bin383.txt", "code 0 has no hits"),
    ("no_such_record.txt", "No such file"),
])
def test_command_fails_on_bad_record(case, message, capsys):
    assert histogram.main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
