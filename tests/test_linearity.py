# ==============================================================================
# test_linearity.py
# Tests of the code error measurement
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from fulsar import converter_post, linearity, spicelog

CASES = Path(__file__).parent / "cases"
CODES = [13, 38, 64, 89, 115, 140, 166, 191, 217, 242]
INPUTS = [linearity.code_centre(code) for code in CODES]


def test_ideal_converter_has_no_error():
    result = linearity.fit(INPUTS, CODES)
    assert result.gain == pytest.approx(1.0, abs=1e-12)
    assert result.offset == pytest.approx(0.0, abs=1e-9)
    assert result.code_error_lsb < 1e-9


def test_gain_error_reads_as_quantisation():
    codes = linearity.ideal_codes(INPUTS, gain=1.03)
    assert codes.tolist() == [10, 35, 62, 88, 115, 140, 167, 193, 220, 245]
    result = linearity.fit(INPUTS, codes)
    assert result.gain == pytest.approx(1.029, abs=0.002)
    assert 0.40 <= result.code_error_lsb <= 0.49
    assert result.ideal_error_lsb == pytest.approx(result.code_error_lsb, abs=1e-9)


def test_one_code_slip_is_its_own_residual():
    codes = list(CODES)
    codes[4] += 1
    result = linearity.fit(INPUTS, codes)

    # A unit spike leaves 1 - h at its own point, h being the fit's leverage there
    x = np.asarray(INPUTS)
    leverage = 1 / x.size + (x[4] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    assert result.code_error_lsb == pytest.approx(1 - leverage, abs=1e-9)
    assert result.ideal_error_lsb < 0.2


def test_gain_outside_range_fails():
    codes = [128 + round(0.5 * value) for value in INPUTS]
    with pytest.raises(linearity.LinearityError, match="gain"):
        linearity.fit(INPUTS, codes)


def test_post_reads_alternating_order():
    figures = converter_post.measure((CASES / "converter_gain_error_3pct.log").read_text())
    assert [figures[f"code_{index}"] for index in range(10)] == [10, 35, 62, 88, 115, 140, 167, 193, 220, 245]
    assert 0.40 <= figures["code_error_lsb"] <= 0.49


def test_post_finds_one_code_slip():
    figures = converter_post.measure((CASES / "converter_one_code_slip.log").read_text())
    assert figures["code_4"] == 116
    assert 0.85 <= figures["code_error_lsb"] <= 0.95
    assert figures["ideal_error_lsb"] < 0.2


@pytest.mark.parametrize("case", ["converter_constant_codes.log", "converter_falling_code.log"])
def test_dead_or_falling_converter_fails(case):
    with pytest.raises(linearity.LinearityError, match="rise strictly"):
        converter_post.measure((CASES / case).read_text())


def test_truncated_log_fails():
    with pytest.raises(spicelog.LogError, match="cut short"):
        converter_post.measure((CASES / "converter_truncated.log").read_text())


def test_garbled_figure_fails():
    text = (CASES / "converter_one_code_slip.log").read_text().replace("frame_code_3 = 217", "frame_code_3 = nan")
    with pytest.raises(spicelog.LogError, match="frame_code_3"):
        converter_post.measure(text)


def test_post_exits_non_zero_on_truncated_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "converter_truncated.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter_post.main() == 1
    assert "code_error_lsb" not in capsys.readouterr().out
