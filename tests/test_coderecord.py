# ==============================================================================
# test_coderecord.py
# Tests of the code record reader
# ==============================================================================

from pathlib import Path

import pytest

from fulsar import coderecord

CASES = Path(__file__).parent / "cases"
GOOD = "record ramp 4\n0\n1\n254\n255\nend ramp 4\n"


def test_round_trip():
    text = coderecord.write("tone", [3, 0, 255, 128], comments=["model at tt_1v80_27"])
    name, codes = coderecord.read(text)
    assert name == "tone"
    assert codes.tolist() == [3, 0, 255, 128]


def test_generated_case_reads_whole():
    name, codes = coderecord.load(CASES / "record_sine_bin383.txt")
    assert name == "tone"
    assert codes.size == 4096
    assert 0 <= codes.min() and codes.max() <= 255


def test_truncated_case_fails():
    with pytest.raises(coderecord.RecordError, match="cut short"):
        coderecord.load(CASES / "record_truncated.txt")


def test_garbled_case_fails():
    with pytest.raises(coderecord.RecordError, match="line 7 .* not an integer code: '14 15'"):
        coderecord.load(CASES / "record_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no 'record NAME COUNT' header"),
    ("# comment only\n", "no 'record NAME COUNT' header"),
    ("0\n1\nend ramp 2\n", "not a 'record NAME COUNT' header"),
    ("record ramp 4\n0\n1\n254\n255\n", "cut short"),
    ("record ramp 4\nend ramp 4", "holds 0 lines"),
    ("record ramp 4\n0\n1\n254\n255\nend tone 4\n", "closes with 'end tone 4'"),
    ("record ramp 4\n0\n1\n254\n255\nend ramp 5\n", "closes with 'end ramp 5'"),
    ("record ramp 5\n0\n1\n254\n255\nend ramp 5\n", "announces 5 codes but holds 4"),
    ("record ramp 4\n0\n1\n\n255\nend ramp 4\n", "line 4 .* not an integer code"),
    ("record ramp 4\n0\n1.0\n254\n255\nend ramp 4\n", "line 3 .* not an integer code"),
    ("record ramp 4\n0\n1\n254\nnan\nend ramp 4\n", "line 5 .* not an integer code"),
    ("record ramp 4\n0\n1\n254\n256\nend ramp 4\n", "code 256 lies outside 0 to 255"),
    ("record ramp 4\n-1\n1\n254\n255\nend ramp 4\n", "code -1 lies outside 0 to 255"),
    ("record ramp 4\n0\n1\n254\n255\nend ramp 4\n7\n", "cut short"),
])
def test_bad_record_fails(text, message):
    with pytest.raises(coderecord.RecordError, match=message):
        coderecord.read(text)


def test_width_follows_bits():
    assert coderecord.read(GOOD.replace("255", "1023"), bits=10)[1].tolist() == [0, 1, 254, 1023]
    with pytest.raises(coderecord.RecordError, match="outside 0 to 255"):
        coderecord.read(GOOD.replace("255", "1023"))
