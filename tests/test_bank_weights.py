# ==============================================================================
# test_bank_weights.py
# Tests of the bank weight measurement
# ==============================================================================

from pathlib import Path

import pytest

from fulsar import bank_weights

CASES = Path(__file__).parent / "cases"
NOMINAL = {"area_cap": 2e-15, "width_bias": 0.15}


def figures_of(case):
    ports, pairs = bank_weights.read_netlist((CASES / case).read_text(), **NOMINAL)
    return bank_weights.weights(ports, pairs)


def test_uniform_change_is_a_gain():
    figures = figures_of("bank_weights_uniform.spice")
    assert figures["weight_error_lsb"] < 1e-9
    assert figures["unit_ff"] == pytest.approx(1.005 * 75.645 + 4.3, rel=1e-5)
    assert figures["top_parasitic_pct"] == pytest.approx(100 * 32.1 / (128 * figures["unit_ff"]), rel=1e-4)


def test_unit_on_the_neighbouring_bus():
    figures = figures_of("bank_weights_moved_unit.spice")
    assert figures["weight_lsb_4"] - 16 == pytest.approx(1.0, abs=1e-9)
    assert figures["weight_lsb_3"] - 8 == pytest.approx(-1.0, abs=1e-9)
    assert figures["weight_error_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_weights_add_up_to_the_array():
    figures = figures_of("bank_weights_moved_unit.spice")
    total = sum(figures[f"weight_lsb_{label}"] for label in [6, 5, 4, 3, 2, 1, 0, "d"])
    assert total == pytest.approx(128, abs=1e-9)


@pytest.mark.parametrize("case, message", [("bank_weights_truncated.spice", "no .ends"),
                                           ("bank_weights_garbled.spice", "not a number")])
def test_broken_netlist_fails(case, message):
    with pytest.raises(bank_weights.WeightError, match=message):
        figures_of(case)


@pytest.mark.parametrize("case", ["bank_weights_truncated.spice", "bank_weights_garbled.spice"])
def test_command_exits_non_zero(case, capsys):
    assert bank_weights.main([str(CASES / case), "--cap", "nom"]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_prints_every_figure(capsys):
    assert bank_weights.main([str(CASES / "bank_weights_moved_unit.spice"), "--cap", "nom"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    names = [f"weight_lsb_{label}" for label in [6, 5, 4, 3, 2, 1, 0, "d"]] + ["weight_error_lsb", "top_parasitic_pct"]
    assert set(names) <= set(printed)
    assert float(printed["weight_error_lsb"]) == pytest.approx(1.0, abs=1e-5)


def test_kit_figures():
    assert bank_weights.kit_mim_figures("nom") == pytest.approx((2e-15, 0.15))
    high, low = bank_weights.kit_mim_figures("high"), bank_weights.kit_mim_figures("low")
    assert high[0] > 2e-15 > low[0]


def test_other_lines_fail():
    text = ".subckt cdac top b1 b0 bd vssa\nM1 top b0 vssa vssa nfet\n.ends cdac\n"
    with pytest.raises(bank_weights.WeightError, match="neither"):
        bank_weights.read_netlist(text, **NOMINAL)


def test_missing_cell_fails():
    with pytest.raises(bank_weights.WeightError, match="no subcircuit"):
        bank_weights.read_netlist("* nothing\n", **NOMINAL)
