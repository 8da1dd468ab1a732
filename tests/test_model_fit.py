# ==============================================================================
# test_model_fit.py
# Tests of the model fit and its deck composition
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from fulsar import decks, model_fit, spicelog

CASES = Path(__file__).parent / "cases"
VREF = 0.9
FRAMES = (model_fit.WARM_UP, *model_fit.FRAMES)


def synthetic_plates(parasitic=0.03, slope=0.0, droop_offset=0.0, droop_slope=0.0, gain=1.0, lag_ns=0.0, coupling=0.0):
    """Plate readings of an ideal array whose steps shrink by a top-plate parasitic."""
    plates = np.zeros((len(FRAMES), model_fit.DECISIONS, 4))
    for frame, (difference, rate) in enumerate(FRAMES):
        held = gain * difference - lag_ns * rate * 1e-3
        top = {"p": VREF / 2 + held / 2, "n": VREF / 2 - held / 2}
        inputs = {"p": VREF / 2 + difference / 2, "n": VREF / 2 - difference / 2}

        # Droop from the sampling instant to the first reading
        first_ns = (model_fit.READ_US - model_fit.SAMPLE_US) * 1e3
        for side in "pn":
            top[side] += (droop_offset + droop_slope * (inputs[side] - top[side])) * first_ns
        sides = model_fit.bank_sides(difference, VREF)
        for decision in range(model_fit.DECISIONS):
            plates[frame, decision] = [top["p"], top["n"], inputs["p"], inputs["n"]]
            if decision == model_fit.DECISIONS - 1:
                break
            bank = model_fit.BANKS - 1 - decision
            drifts = {side: (droop_offset + droop_slope * (inputs[side] - top[side])) * 1e3 for side in "pn"}
            moved = sides[decision]
            still = "n" if moved == "p" else "p"
            step = VREF * 2 ** bank / 128 / (1 + parasitic) * (1 + slope * (top[moved] - model_fit.PLATE_REF))
            top[moved] -= step
            top[still] -= coupling * step
            for side in "pn":
                top[side] += drifts[side]
    return plates


def test_known_parasitic_gives_its_weights():
    parameters, residual = model_fit.fit_dac(synthetic_plates(0.03)[1:], model_fit.FRAMES, VREF)
    for side in "pn":
        for bank in range(model_fit.BANKS):
            assert parameters[f"bank_{side}[{bank}]"] == pytest.approx(VREF * 2 ** bank / 128 / 1.03, rel=1e-9)
        assert parameters[f"bank_slope_{side}"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["sample_gain"] == pytest.approx(1.0, abs=1e-9)
    assert residual < 1e-9


def test_coupling_is_not_read_as_droop():
    parameters, _ = model_fit.fit_dac(synthetic_plates(0.03, coupling=4.5e-4)[1:], model_fit.FRAMES, VREF)
    assert parameters["bank_coupling"] == pytest.approx(4.5e-4, rel=1e-6)
    assert parameters["droop_slope"] == pytest.approx(0.0, abs=1e-15)
    assert parameters["bank_p[6]"] == pytest.approx(VREF / 2 / 1.03, rel=1e-9)


def test_parasitic_is_not_read_as_an_ideal_array():
    parameters, _ = model_fit.fit_dac(synthetic_plates(0.03)[1:], model_fit.FRAMES, VREF)
    assert parameters["bank_p[6]"] < 0.98 * VREF / 2


def test_voltage_dependence_droop_and_sampling_terms():
    plates = synthetic_plates(0.03, slope=0.02, droop_offset=-1e-7, droop_slope=2e-7, gain=1.002, lag_ns=40.0)
    parameters, residual = model_fit.fit_dac(plates[1:], model_fit.FRAMES, VREF)
    assert parameters["bank_slope_p"] == pytest.approx(0.02, rel=1e-3)
    assert parameters["droop_offset"] == pytest.approx(-1e-7, rel=1e-3)
    assert parameters["droop_slope"] == pytest.approx(2e-7, rel=1e-3)
    assert parameters["sample_gain"] == pytest.approx(1.002, rel=1e-5)
    assert parameters["sample_lag_ns"] == pytest.approx(40.0, rel=1e-3)
    assert parameters["bank_n[0]"] == pytest.approx(VREF / 128 / 1.03, rel=1e-3)


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------

def plate_log(plates, cut=None):
    lines = [f"plates {frame} {decision} " + " ".join(f"{value:.9g}" for value in plates[frame, decision])
             for frame in range(plates.shape[0]) for decision in range(plates.shape[1])]
    lines.append(f"plates_read = {plates.shape[0]}")
    return "\n".join(lines[:cut])


def test_plate_reader_reads_every_frame():
    plates = synthetic_plates()
    assert np.allclose(model_fit.read_plates(plate_log(plates), len(FRAMES)), plates, atol=1e-8)


def test_truncated_plate_log_fails():
    with pytest.raises(spicelog.LogError):
        model_fit.read_plates(plate_log(synthetic_plates(), cut=50), len(FRAMES))


def test_plate_log_with_a_failed_measurement_fails():
    plates = synthetic_plates()
    plates[3, 2, 0] = -10
    with pytest.raises(spicelog.LogError, match="outside"):
        model_fit.read_plates(plate_log(plates), len(FRAMES))


def test_offset_log_truncated_fails():
    text = (CASES / "model_offset_truncated.log").read_text()
    with pytest.raises(spicelog.LogError):
        spicelog.read(text, ["offset_mv", "drift_mv"], "drift_mv")


# ------------------------------------------------------------------------------
# Deck composition
# ------------------------------------------------------------------------------

def test_compose_drops_cells_and_writes_in_includes(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt core a b\n.ends\n")
    (tmp_path / "sources.inc").write_text("vsupply vdda 0 1.8\n.model shell d_cosim (simulation=\"$ROOT/build/x.so\")\n")
    (tmp_path / "bench.sp").write_text("title line\n.include core.spice\n.include sources.inc\nMARK\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\nr1 a b 1k\n.ends core\n")
    deck = decks.compose(tmp_path / "bench.sp", "header.spice", netlist, tmp_path, {"MARK": "r2 a 0 1"})
    assert deck.splitlines()[0] == "title line"
    assert "core.spice comes from the netlist" in deck
    assert "vsupply vdda 0 1.8" in deck
    assert f"{tmp_path.resolve()}/build/x.so" in deck and "$ROOT" not in deck
    assert "r2 a 0 1" in deck


def test_compose_needs_each_mark_once(tmp_path):
    (tmp_path / "bench.sp").write_text("title\nr1 a 0 1\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(decks.DeckError, match="MARK"):
        decks.compose(tmp_path / "bench.sp", "header", tmp_path / "cells.spice", tmp_path, {"MARK": "x"})


def test_ideal_sides_follow_a_conversion():
    assert model_fit.bank_sides(0.899, VREF) == ["p"] * 7
    assert model_fit.bank_sides(-0.899, VREF) == ["n"] * 7
    assert model_fit.bank_sides(0.3, VREF) == ["p", "n", "p", "n", "p", "n", "p"]
