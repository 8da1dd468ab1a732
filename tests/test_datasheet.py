# ==============================================================================
# test_datasheet.py
# Tests of the datasheet generator's readers
# ==============================================================================

import importlib.util
import shutil
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def case(name):
    return (CASES / name).read_text()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_values_give_each_place():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["converter_error"][datasheet.Place("ss_1v62_m20", ())][0] == 0.41
    sigma = datasheet.Place("tt_1v80_27", (("cm", 0.45),), 0, "sigma of 30")
    assert values["comparator_offset_sigma"][sigma] == (2.5, "mV", "configured")
    assert values["converter_ripple"][datasheet.Place("tt_1v80_27", (), 2)][0] == 0.007
    assert values["comparator_offset_drift"][datasheet.Place("tt_1v80_27", (("cm", 0.45),), 1)][0] == 1.25


def test_values_cut_in_a_line_fail(tmp_path):
    path = write(tmp_path, "values.csv", case("datasheet_values.csv")[:-12])
    with pytest.raises(datasheet.DatasheetError, match="cut short"):
        datasheet.read_values(path)


def test_values_line_without_netlist_fails(tmp_path):
    path = write(tmp_path, "values.csv", case("datasheet_values.csv").replace(",mV,configured", ",mV", 1))
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.read_values(path)


def test_values_garbled_place_fails(tmp_path):
    path = write(tmp_path, "values.csv", case("datasheet_values.csv").replace("sample 2", "sample two"))
    with pytest.raises(datasheet.DatasheetError, match="unparsed place"):
        datasheet.read_values(path)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv can't be read"):
        datasheet.read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Configuration and table.md
# ------------------------------------------------------------------------------

def test_sample_rows_expect_every_sample():
    row = datasheet.Row("fulsar", "ripple", "converter_ripple", "ripple_lsb", "max", 0.5, "LSB", "", False, 8, "",
                        ["tt_1v80_27"], {})
    places = datasheet.expected_places(row)
    assert [place.sample for place in places] == list(range(1, 9))


def test_table_matches_configuration():
    configuration = datasheet.read_configuration(CASES / "datasheet_limits.toml")
    assert list(configuration.corners) == ["tt_1v80_27", "ss_1v62_m20"]
    table = datasheet.read_table(CASES / "datasheet_table.md")
    status = datasheet.match_table("table.md", table, configuration.rows)
    assert status == {"converter_error": "met on the schematic", "model_sndr_stretch": "not measured (stretch)"}


def test_table_with_another_limit_fails():
    configuration = datasheet.read_configuration(CASES / "datasheet_limits.toml")
    configuration.rows[0].limit = 1.0
    with pytest.raises(datasheet.DatasheetError, match="is not converter_error"):
        datasheet.match_table("table.md", datasheet.read_table(CASES / "datasheet_table.md"), configuration.rows)


def test_table_cut_in_a_row_fails(tmp_path):
    path = write(tmp_path, "table.md", case("datasheet_table.md").rstrip()[:-30])
    with pytest.raises(datasheet.DatasheetError, match="unparsed row"):
        datasheet.read_table(path)


def test_pending_item_without_reason_fails(tmp_path):
    assert datasheet.read_pending(CASES / "datasheet_pending.txt")[1][0] == "model_sndr_stretch"
    path = write(tmp_path, "pending", case("datasheet_pending.txt") + "fulsar:spec:logic_route\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no reason"):
        datasheet.read_pending(path)


# ------------------------------------------------------------------------------
# Model bench printout
# ------------------------------------------------------------------------------

def test_model_corner_printout():
    run = datasheet.read_model_log(CASES / "datasheet_model_corner.log", mismatch=False)
    assert run.offsets_mv == {0.45: 0.02, 0.06: 0.018, 0.008: 0.016}
    assert run.noises_mv[0.008] == 0.13
    assert run.delays[0.01].times_ns == [30.0, 26.0, 23.0]
    assert run.delays[0.45].tau_ns == 0.9
    assert run.model_codes[-1] == 141
    assert run.figures["sndr_db"] == 48.5


def test_model_sample_printout():
    run = datasheet.read_model_log(CASES / "datasheet_model_sample.log", mismatch=True)
    assert run.figures == {"dnl_lsb": 0.2, "inl_lsb": 0.4}
    assert run.offsets_mv[0.45] == 2.5


def test_model_printout_cut_short_fails(tmp_path):
    text = case("datasheet_model_corner.log")
    path = write(tmp_path, "command.log", text[:text.index("enob_bits")])
    with pytest.raises(datasheet.DatasheetError, match="enob_bits 0 times"):
        datasheet.read_model_log(path, mismatch=False)


def test_model_printout_cut_before_figures_fails(tmp_path):
    text = case("datasheet_model_sample.log")
    path = write(tmp_path, "command.log", text[:text.index("Figures")])
    with pytest.raises(datasheet.DatasheetError, match="cut short"):
        datasheet.read_model_log(path, mismatch=True)


def test_model_garbled_line_fails(tmp_path):
    path = write(tmp_path, "command.log", case("datasheet_model_corner.log").replace("0.018 mV", "0.018 uV"))
    with pytest.raises(datasheet.DatasheetError, match="unparsed line"):
        datasheet.read_model_log(path, mismatch=False)


def test_model_missing_codes_fail(tmp_path):
    path = write(tmp_path, "command.log", case("datasheet_model_corner.log").replace(" 115 141", ""))
    with pytest.raises(datasheet.DatasheetError, match="8 codes on the model"):
        datasheet.read_model_log(path, mismatch=False)


# ------------------------------------------------------------------------------
# Converter bench
# ------------------------------------------------------------------------------

def converter_folder(tmp_path, run_text=None):
    write(tmp_path, "run.log", run_text if run_text is not None else case("datasheet_converter_run.log"))
    shutil.copy(CASES / "datasheet_converter_post.log", tmp_path / "post.log")
    return tmp_path


def test_converter_run(tmp_path):
    run = datasheet.read_converter(converter_folder(tmp_path))
    assert run.applied_lsb[:2] == [-114.5, 114.5]
    assert run.frame_codes[:2] == [13, 242]
    assert run.inputs_lsb[0] == -114.5 and run.codes[0] == 13
    assert (run.power_uw, run.logic_power_uw) == (2.5, 0.125)


def test_converter_run_cut_short_fails(tmp_path):
    text = case("datasheet_converter_run.log")
    folder = converter_folder(tmp_path, text[:text.index("frames_read")])
    with pytest.raises(datasheet.DatasheetError, match="cut short"):
        datasheet.read_converter(folder)


def test_converter_without_post_fails(tmp_path):
    folder = converter_folder(tmp_path)
    (folder / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="post.log can't be read"):
        datasheet.read_converter(folder)


# ------------------------------------------------------------------------------
# GDS size
# ------------------------------------------------------------------------------

def gds_record(kind, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, 0) + body


def gds_real(value):
    """Eight-byte GDS real of a positive value."""
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def small_gds():
    """One 43.6 um by 55.8 um box at a database unit of 1 nm."""
    box = struct.pack(">10i", 0, 0, 43600, 0, 43600, 55800, 0, 55800, 0, 0)
    return (gds_record(0x00, b"\x02\x58") + gds_record(0x01, bytes(24)) + gds_record(0x02, b"box\x00")
            + gds_record(0x03, gds_real(1e-3) + gds_real(1e-9)) + gds_record(0x05, bytes(24))
            + gds_record(0x06, b"flat") + gds_record(0x08) + gds_record(0x0D, b"\x00\x01")
            + gds_record(0x0E, b"\x00\x00") + gds_record(0x10, box) + gds_record(0x11)
            + gds_record(0x07) + gds_record(0x04))


def test_gds_size(tmp_path):
    path = tmp_path / "flat.gds"
    path.write_bytes(small_gds())
    width, height = datasheet.read_gds_size(path)
    assert width == pytest.approx(43.6) and height == pytest.approx(55.8)


def test_gds_cut_short_fails(tmp_path):
    path = tmp_path / "flat.gds"
    path.write_bytes(small_gds()[:-10])
    with pytest.raises(datasheet.DatasheetError, match="cut short|past the end"):
        datasheet.read_gds_size(path)


# ------------------------------------------------------------------------------
# Whole generator
# ------------------------------------------------------------------------------

def test_empty_run_folder_fails_and_names_the_file(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "values.csv can't be read" in error
    assert not (tmp_path / "doc" / "datasheet.rst").exists()
