# ==============================================================================
# test_ripple.py
# Tests of the supply disturbance measurement
# ==============================================================================

from pathlib import Path

import pytest

from fulsar import converter_ripple_post, linearity, spicelog

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "ripple_known_changes.log"
SHIFTS = [0.3, -0.2, 0.7, -0.45, 0.1, -0.05, 1.3, 0.0, -0.6, 0.25]


def read_halves(text):
    values = spicelog.figures(text)
    return [
        [values[f"{half}_{kind}_{index}"][0] for index in range(10)]
        for half in ("clean", "disturbed") for kind in ("code", "residue")
    ]


def test_known_changes_across_flips():
    clean_codes, clean_residues, disturbed_codes, disturbed_residues = read_halves(KNOWN.read_text())
    changes = converter_ripple_post.changes(clean_codes, clean_residues, disturbed_codes, disturbed_residues)
    assert changes == pytest.approx(SHIFTS, abs=1e-9)


def test_estimate_is_continuous_when_d1_flips():
    # One input, 0.999 LSB into code 89, with d1 taken either way
    below = converter_ripple_post.input_estimate(89, 0.999)
    above = converter_ripple_post.input_estimate(91, -1.001)
    assert above - below == pytest.approx(0.0, abs=1e-9)


def test_post_gives_largest_change():
    figures = converter_ripple_post.measure(KNOWN.read_text())
    assert figures["ripple_lsb"] == pytest.approx(1.3, abs=1e-9)
    assert figures["ripple_code_change"] == 1


def test_parasitic_gain_is_taken_out():
    # With nominal bank steps the d1 flip would read 0.958 LSB
    figures = converter_ripple_post.measure((CASES / "ripple_parasitic_gain.log").read_text())
    assert figures["ripple_lsb"] == pytest.approx(0.9, abs=0.005)


def test_truncated_log_fails():
    with pytest.raises(spicelog.LogError, match="cut short"):
        converter_ripple_post.measure((CASES / "ripple_truncated.log").read_text())


def test_garbled_residue_fails():
    text = KNOWN.read_text().replace("disturbed_residue_4 = -0.4", "disturbed_residue_4 = nan")
    with pytest.raises(spicelog.LogError, match="disturbed_residue_4"):
        converter_ripple_post.measure(text)


def test_missing_half_fails():
    text = "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("disturbed_code_9"))
    with pytest.raises(spicelog.LogError, match="disturbed_code_9"):
        converter_ripple_post.measure(text)


def test_residue_out_of_range_fails():
    text = KNOWN.read_text().replace("clean_residue_3 = 0.5", "clean_residue_3 = 12.5")
    with pytest.raises(converter_ripple_post.RippleError, match="residue of input 3"):
        converter_ripple_post.measure(text)


def test_dead_converter_fails():
    text = KNOWN.read_text()
    for index in range(10):
        for half in ("clean", "disturbed"):
            text = "\n".join(
                f"{half}_code_{index} = 0" if line.startswith(f"{half}_code_{index} ") else line
                for line in text.splitlines()
            )
    with pytest.raises(linearity.LinearityError, match="rise strictly"):
        converter_ripple_post.measure(text)


def test_post_exits_non_zero_on_truncated_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "ripple_truncated.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter_ripple_post.main() == 1
    assert "ripple_lsb" not in capsys.readouterr().out
